import json

import numpy as np
import pytest

from adpll import loopbench, tdc
from adpll.waves import MeasureError

TC = 80e-12


def log_line(cycle, load=0, error=0, code=3200, sel="00010000", tc="111100000", tf="0000000011111111", count=20, cnt=0):
    return f"cycle {cycle} load {load} error {error} code {code} sel {sel} tc {tc} tf {tf} count {count} cnt {cnt}"


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_log_reads_and_tracks_after_the_load(tmp_path):
    lines = [log_line(0, load=1), log_line(1, load=1), log_line(2, error=128, code=3200),
             log_line(3, error=64, code=3180), log_line(4, error=-10, code=3170)]
    errors, codes = loopbench.tracked(loopbench.read_log(write_log(tmp_path / "a.log", lines)))
    # the line of rise c holds the error measured at rise c - 1: the first after the load is at line 3
    assert list(errors) == [64, -10]
    assert list(codes) == [3180, 3170]


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopbench.read_log(write_log(tmp_path / "b.log", [log_line(0), "cycle 1 load 0 error x"]))
    with pytest.raises(MeasureError):
        loopbench.read_log(write_log(tmp_path / "c.log", [log_line(0), log_line(2)]))
    with pytest.raises(MeasureError):
        loopbench.read_log(str(tmp_path / "missing.log"))


def test_agreement_of_a_model_response_is_zero_and_catches_a_gain_of_two():
    from adpll import zloop
    run = zloop.step_response(0.15, 3.0, 40)
    assert loopbench.agreement_pct(run, 0.15) == pytest.approx(0.0, abs=1e-9)
    assert loopbench.agreement_pct(zloop.step_response(0.30, 3.0, 40), 0.15) > 20
    with pytest.raises(MeasureError):
        loopbench.agreement_pct([0.0, 0.0], 0.15)


def test_trims_bring_stages_to_the_mean():
    low = np.full(8, 60e-12)
    high = np.full(8, 100e-12)
    low[2] = 70e-12     # a slow stage needs less trim
    high[2] = 110e-12
    trims = loopbench.trims_for(low, high)
    assert trims[2] < trims[0]
    assert trims[0] == 8
    assert loopbench.trims_for(low[::-1], high[::-1])[5] == trims[2]
    with pytest.raises(MeasureError):
        loopbench.trims_for(high, low)


def test_presets_sign_and_fine_code():
    calibration = {"tc": TC, "delays": [TC] * 8,
                   "lookup": list(np.linspace(-0.8, 0.9, 17) * TC)}
    # T = 0.9 ns + 0.5 ps * F: N * Tref = 20 ns needs F = 200
    result = loopbench.loop_presets(calibration, 0.9e-9, 0.5e-12, 20, 0.15, 6)
    assert result["fine_code"] == pytest.approx(200.0)
    assert result["weights"] == [64] * 8
    assert result["lookup"][1] < 0 < result["lookup"][15]
    # kp = alpha * (Tc / 64) / (N * dT): 0.15 * 1.25 ps / 10 ps
    assert result["kp"] == pytest.approx(0.01875)
    with pytest.raises(MeasureError):
        loopbench.loop_presets(calibration, 0.999e-9, 0.5e-12, 20, 0.15, 6)


def test_flip_of_a_falling_bit():
    dts = np.arange(10) * 10e-12
    levels = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0]
    assert loopbench.flip(dts, levels, falling=True) == pytest.approx(35e-12)


def sweep_log(tmp_path, dts, thresholds, tc_edges):
    """A calibration log: DIV at dts, arbiters at thresholds, TC4 and TC5 flipping at tc_edges."""
    lines = [log_line(0, load=1)]
    for index, dt in enumerate(dts, 1):
        # TC[8:0], most significant first: DIV before the late taps, after the early ones
        tc = "111" + str(int(dt < tc_edges[1])) + str(int(dt < tc_edges[0])) + "0000"
        tf = "".join(str(int(dt > threshold)) for threshold in reversed(thresholds))
        lines.append(log_line(index, load=1, tc=tc, tf=tf))
    return write_log(tmp_path / "sweep.log", lines)


def test_code_density_calibration(tmp_path):
    # even thresholds 10 ps apart from -75 to +75 ps, bin 5 from -40 to +40 ps: middle 0
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 241)
    result = loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-40e-12, 40e-12)), dts)
    assert result["middle"] == pytest.approx(0.0, abs=1.5e-12)
    lookup = np.array(result["lookup"])
    # count c sits between thresholds c-1 and c: the middle of that gap
    assert lookup[8] == pytest.approx(0.0, abs=1.5e-12)
    assert lookup[1] == pytest.approx(-70e-12, abs=1.5e-12)
    assert lookup[15] == pytest.approx(70e-12, abs=1.5e-12)
    assert result["cover_low"] == pytest.approx(-75e-12, abs=1.5e-12)
    assert result["cover_high"] == pytest.approx(75e-12, abs=1.5e-12)


def test_calibration_follows_a_shift_of_bin_five(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 241)
    result = loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-20e-12, 60e-12)), dts)
    assert result["middle"] == pytest.approx(20e-12, abs=1.5e-12)
    assert result["lookup"][8] == pytest.approx(-20e-12, abs=1.5e-12)


def test_calibration_too_narrow_fails(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-60e-12, 60e-12, 121)
    with pytest.raises(MeasureError):
        loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-40e-12, 40e-12)), dts)


def pulses(t, rises, width, vdd=1.8, edge=20e-12):
    """A waveform high for width after each rise, with linear edges of the given time."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - t) / edge + 0.5, 0, 1))
    return v * vdd


def settling_files(tmp_path, errors, extra_cycle=None):
    first_edge, lock_offset, cycles = 2e-9, 0.8e-9, errors.size + 2
    t = np.arange(0, first_edge + (cycles + 0.6) * 20e-9, 10e-12)
    sources = first_edge + 100e-12 + np.arange(cycles) * 20e-9
    ref = pulses(t, sources + 150e-12, 10e-9)
    offsets = np.concatenate(([errors[0]], errors, [errors[-1]]))
    ideal = pulses(t, sources + lock_offset + offsets, 10e-9)
    phase = np.full_like(t, 0.3)
    if extra_cycle is not None:
        phase = np.where(t > sources[extra_cycle] + 1e-9, 1.3, 0.3)
    wave = tmp_path / "settling.dat"
    np.savetxt(wave, np.column_stack([t, ref, t, phase, t, ideal]))
    lines = [log_line(0, load=1)] + [log_line(k, error=int(round(64 * e / TC))) for k, e in enumerate(errors, 1)]
    lines = lines[:cycles]
    log = write_log(tmp_path / "settling.log", lines)
    return log, str(wave), first_edge, lock_offset


def test_settling_of_a_model_loop_is_locked(tmp_path):
    from adpll import zloop
    errors = zloop.step_response(0.15, 3.0, 66) * TC
    log, wave, first_edge, lock_offset = settling_files(tmp_path, errors)
    figures = loopbench.settling(log, wave, TC, 20, 0.15, 1.8, first_edge, lock_offset)
    assert figures["settled"] == 1
    assert figures["step_tc"] == pytest.approx(3.0, abs=0.02)
    assert figures["count_min"] == figures["count_max"] == 20
    assert figures["model_error_pct"] < 1
    assert 35 <= figures["settle_cycles"] <= 45


def test_settling_with_a_slipped_cycle_is_not_locked(tmp_path):
    from adpll import zloop
    errors = zloop.step_response(0.15, 3.0, 66) * TC
    log, wave, first_edge, lock_offset = settling_files(tmp_path, errors, extra_cycle=60)
    figures = loopbench.settling(log, wave, TC, 20, 0.15, 1.8, first_edge, lock_offset)
    assert figures["settled"] == 0
    assert figures["count_max"] == 21


def test_settling_of_a_loop_with_twice_the_gain_misses_the_model(tmp_path):
    from adpll import zloop
    errors = zloop.step_response(0.30, 3.0, 66) * TC
    log, wave, first_edge, lock_offset = settling_files(tmp_path, errors)
    figures = loopbench.settling(log, wave, TC, 20, 0.15, 1.8, first_edge, lock_offset)
    assert figures["model_error_pct"] > 20
