import json

import numpy as np
import pytest

from adpll import loopbench, tdc
from adpll.waves import MeasureError

TC = 80e-12


def log_line(cycle, load=0, error=0, code=3200, sel="00010000", tc="111100000", tf="0000000011111111", count=20, cnt=0,
             lock=0, lost=0, ready=1):
    return (f"cycle {cycle} load {load} error {error} code {code} sel {sel} tc {tc} tf {tf} count {count} cnt {cnt}"
            f" lock {lock} lost {lost} ready {ready}")


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_log_reads_and_tracks_after_the_load(tmp_path):
    lines = [log_line(0, load=1), log_line(1, load=1), log_line(2, error=0, code=3200),
             log_line(3, error=128, code=3200), log_line(4, error=64, code=3180), log_line(5, error=-10, code=3170)]
    records = loopbench.read_log(write_log(tmp_path / "a.log", lines))
    errors, codes = loopbench.tracked(records)
    # the line of rise c holds the error measured at rise c - 2 and the code it set: the first
    # measurement after the load (rise 2) is at line 4
    assert list(errors) == [64, -10]
    assert list(codes) == [3180, 3170]
    assert records[0]["ready"] == 1 and records[0]["lock"] == 0


def test_log_with_tables_not_ready_fails(tmp_path):
    lines = [log_line(0, load=1), log_line(1, ready=0), log_line(2), log_line(3, error=64), log_line(4, error=3)]
    with pytest.raises(MeasureError, match="tables"):
        loopbench.tracked(loopbench.read_log(write_log(tmp_path / "a.log", lines)))
    # before the load the tables may still fill
    lines[0:2] = [log_line(0, ready=0), log_line(1, load=1)]
    lines.append(log_line(5, error=-2))
    errors, _ = loopbench.tracked(loopbench.read_log(write_log(tmp_path / "b.log", lines)))
    assert list(errors) == [3, -2]


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopbench.read_log(write_log(tmp_path / "b.log", [log_line(0), "cycle 1 load 0 error x"]))
    with pytest.raises(MeasureError):
        loopbench.read_log(write_log(tmp_path / "c.log", [log_line(0), log_line(2)]))
    with pytest.raises(MeasureError):
        loopbench.read_log(str(tmp_path / "missing.log"))


def test_agreement_of_a_model_response_is_zero_and_catches_a_gain_of_two():
    from adpll import zloop
    run = zloop.step_response(0.15, 3.0, 40, latency=1.5)
    assert loopbench.agreement_pct(run, 0.15) == pytest.approx(0.0, abs=1e-9)
    assert loopbench.agreement_pct(zloop.step_response(0.30, 3.0, 40, latency=1.5), 0.15) > 20
    # the logic's latency is 1.5 cycles: a loop of one cycle's latency does not agree
    assert loopbench.agreement_pct(zloop.step_response(0.15, 3.0, 40, latency=1.0), 0.15) > 5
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
    lookup = np.linspace(-0.8, 0.9, 17) * TC
    shares = np.concatenate(([lookup[0] - 0.05 * TC], 0.5 * (lookup[:-1] + lookup[1:]), [lookup[-1] + 0.05 * TC]))
    calibration = {"tc": TC, "delays": [TC] * 8, "lookup": list(lookup), "shares": list(shares)}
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


def sweep_words(dts, thresholds, tc_edges):
    """Records of a calibration sweep: DIV at dts, arbiters at thresholds, TC4 and TC5 flipping
    at tc_edges."""
    records = []
    for dt in dts:
        # TC[8:0], most significant first: DIV before the late taps, after the early ones
        tc = "111" + str(int(dt < tc_edges[1])) + str(int(dt < tc_edges[0])) + "0000"
        tf = "".join(str(int(dt > threshold)) for threshold in reversed(thresholds))
        records.append({"tc": tc, "tf": tf})
    return records


def sweep_log(tmp_path, dts, thresholds, tc_edges, name="sweep.log"):
    """[(records, dts)] of one sweep, as calibrate takes it."""
    return [(sweep_words(dts, thresholds, tc_edges), np.asarray(dts))]


def sweep_wave(path, records, vdd=1.8, first_edge=2e-9, glitch=False):
    """A calibration run's waveform: REF_CLK high for 10 ns from each rise, and each word's bits
    set 1.5 ns after its REF rise and held until the next conversion's."""
    cycles = len(records)
    t = np.arange(0, first_edge + cycles * 20e-9 + 5e-9, 50e-12)
    rises = first_edge + 100e-12 + np.arange(cycles) * 20e-9
    ref = pulses(t, rises, 10e-9, vdd)
    columns = [t, ref]
    for bit in range(9 + 16):
        level = np.zeros_like(t)
        for k, record in enumerate(records):
            word = record["tc"][::-1] + record["tf"][::-1]
            value = int(word[bit])
            if glitch and k == 0 and bit == 9:
                value = 1 - value
            level = np.where(t >= rises[k] + 1.5e-9, value * vdd, level)
        columns += [t, level]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")
    return str(path)


def test_sampled_records_read_each_word_at_ref_fall(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.array([-100e-12, -30e-12, 0.0, 45e-12, 100e-12])
    records = sweep_words(dts, thresholds, (-40e-12, 40e-12))
    wave = sweep_wave(tmp_path / "run.dat", records)
    assert loopbench.sampled_records(wave, 1.8, dts.size) == records
    # TF0 (bit 9 of the columns) of the first word read, not the next word's
    assert records[0]["tf"] == "0" * 16
    flipped = loopbench.sampled_records(sweep_wave(tmp_path / "g.dat", records, glitch=True), 1.8, dts.size)
    assert flipped[0]["tf"] == "0" * 15 + "1" and flipped[1:] == records[1:]
    with pytest.raises(MeasureError):
        loopbench.sampled_records(wave, 1.8, dts.size + 1)
    garbled = tmp_path / "bad.dat"
    garbled.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        loopbench.sampled_records(str(garbled), 1.8, 1)
    with pytest.raises(MeasureError):
        loopbench.sampled_records(str(tmp_path / "missing.dat"), 1.8, 1)


def test_sampled_parts_pair_waves_with_offsets(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 9)
    records = sweep_words(dts, thresholds, (-40e-12, 40e-12))
    wave = sweep_wave(tmp_path / "run.dat", records)
    offsets = tmp_path / "run.dts"
    offsets.write_text("\n".join(f"{dt:.6e}" for dt in dts) + "\n")
    (read, read_dts), = loopbench.sampled_parts([(wave, str(offsets))], 1.8)
    assert read == records
    assert read_dts == pytest.approx(dts)


def test_code_density_calibration(tmp_path):
    # even thresholds 10 ps apart from -75 to +75 ps, bin 5 from -40 to +40 ps: middle 0
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 241)
    result = loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-40e-12, 40e-12)))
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
    result = loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-20e-12, 60e-12)))
    assert result["middle"] == pytest.approx(20e-12, abs=1.5e-12)
    assert result["lookup"][8] == pytest.approx(-20e-12, abs=1.5e-12)


def test_calibration_too_narrow_fails(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-60e-12, 60e-12, 121)
    with pytest.raises(MeasureError):
        loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-40e-12, 40e-12)))


def pulses(t, rises, width, vdd=1.8, edge=20e-12):
    """A waveform high for width after each rise, with linear edges of the given time."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - t) / edge + 0.5, 0, 1))
    return v * vdd


STEP_EDGE = 9


def settling_files(tmp_path, errors, readings=None, lock=None, coarse=(), extra_cycle=None, step=2 * TC):
    """A settling run: errors (s) of each cycle after the load (entry k at REF edge k + 1), REF
    stepped earlier by step from edge STEP_EDGE, readings (64ths of Tc) of the same cycles
    (the errors' by default), the logic's LOCK at each and the cycles in coarse read with no
    arbiter set."""
    first_edge, lock_offset, cycles = 2e-9, 0.8e-9, errors.size + 2
    t = np.arange(0, first_edge + (cycles + 0.6) * 20e-9, 10e-12)
    sources = loopbench.reference_edges(first_edge, cycles, STEP_EDGE, step)
    ref = pulses(t, sources + 150e-12, 10e-9)
    offsets = np.concatenate(([errors[0]], errors, [errors[-1]]))
    ideal = pulses(t, sources + lock_offset + offsets, 10e-9)
    phase = np.full_like(t, 0.3)
    if extra_cycle is not None:
        phase = np.where(t > sources[extra_cycle] + 1e-9, 1.3, 0.3)
    wave = tmp_path / "settling.dat"
    np.savetxt(wave, np.column_stack([t, ref, t, phase, t, ideal]))
    if readings is None:
        readings = [int(round(64 * e / TC)) for e in errors]
    if lock is None:
        lock = np.ones(errors.size, int)
    # the load at line 0; the reading of rise 1 at line 3, its words at line 2
    tf = ["0000000011111111"] * (cycles + 1)
    for k in coarse:
        tf[2 + k] = "0" * 16
    lines = [log_line(0, load=1, tf=tf[0]), log_line(1, tf=tf[1]), log_line(2, tf=tf[2])]
    lines += [log_line(3 + k, error=reading, lock=int(lock[k]), tf=tf[3 + k]) for k, reading in enumerate(readings)]
    lines = lines[:cycles]
    log = write_log(tmp_path / "settling.log", lines)
    return log, str(wave), first_edge, lock_offset


def model_run(alpha=0.15, offset_tc=0.0, phase_tc=0.02):
    from adpll import lockcheck, zloop
    response = zloop.step_response(alpha, 2.0, 400, latency=1.5)
    after = lockcheck.run_cycles(zloop.step_response(0.15, 2.0, 400, latency=1.5))
    return (np.concatenate((np.zeros(8), response[:after] + offset_tc)) + phase_tc) * TC


def settle(tmp_path, errors, **options):
    log, wave, first_edge, lock_offset = settling_files(tmp_path, errors, **options)
    return loopbench.settling(log, wave, TC, 20, 0.15, 1.8, first_edge, lock_offset, STEP_EDGE, 2 * TC)


def test_settling_of_a_model_loop_is_locked(tmp_path):
    errors = model_run()
    figures = settle(tmp_path, errors)
    assert figures["locked_settling"] == 1
    assert figures["pre_step_cycles"] == 8
    assert figures["locked_phase_tc"] == pytest.approx(0.02, abs=0.002)
    assert figures["step_tc"] == pytest.approx(2.0, abs=0.02)
    assert figures["count_min"] == figures["count_max"] == 20
    assert figures["model_error_pct"] < 1
    assert figures["tdc_error_tc"] < 0.01 and figures["tdc_gain"] == pytest.approx(1.0, abs=0.01)


def test_settling_never_locked_or_lost_in_the_hold(tmp_path):
    errors = model_run()
    assert settle(tmp_path, errors, lock=np.zeros(errors.size, int))["locked_settling"] == 0
    lock = np.ones(errors.size, int)
    lock[-2] = 0
    figures = settle(tmp_path, errors, lock=lock)
    assert figures["locked_settling"] == 0 and figures["lock_held"] == 0 and figures["phase_held"] == 1


def test_settling_with_a_standing_offset_is_not_locked(tmp_path):
    figures = settle(tmp_path, model_run(offset_tc=0.15))
    assert figures["locked_settling"] == 0 and figures["phase_held"] == 0 and figures["lock_held"] == 1


def test_settling_with_a_slipped_cycle_is_not_locked(tmp_path):
    errors = model_run()
    figures = settle(tmp_path, errors, extra_cycle=errors.size - 4)
    assert figures["locked_settling"] == 0 and figures["count_held"] == 0
    assert figures["count_max"] == 21


def test_settling_of_a_loop_with_twice_the_gain_misses_the_model(tmp_path):
    figures = settle(tmp_path, model_run(alpha=0.30))
    assert figures["model_error_pct"] > 20


def test_settling_step_outside_the_run_fails(tmp_path):
    errors = model_run()[:5]
    log, wave, first_edge, lock_offset = settling_files(tmp_path, model_run())
    with pytest.raises(MeasureError):
        loopbench.settling(log, wave, TC, 20, 0.15, 1.8, first_edge, lock_offset, 400, 2 * TC)
    assert errors.size == 5


def test_settling_tdc_scaled_twice_or_a_cycle_late_fails_its_row(tmp_path):
    errors = model_run()
    exact = np.array([int(round(64 * e / TC)) for e in errors])
    assert settle(tmp_path, errors, readings=list(exact))["tdc_error_tc"] < 0.01
    doubled = settle(tmp_path, errors, readings=list(2 * exact))
    assert doubled["tdc_gain"] == pytest.approx(2.0, abs=0.05) and doubled["tdc_error_tc"] > 0.1
    late = np.concatenate(([exact[0]], exact[:-1]))
    assert settle(tmp_path, errors, readings=list(late))["tdc_error_tc"] > 0.1
    early = np.concatenate((exact[1:], [exact[-1]]))
    assert settle(tmp_path, errors, readings=list(early))["tdc_error_tc"] > 0.1


def test_settling_coarse_readings_are_judged_by_their_bin(tmp_path):
    errors = model_run()
    exact = [int(round(64 * e / TC)) for e in errors]
    # the step's first two readings from the coarse bin alone: 2 Tc reads as bin 7's middle,
    # then 0.4 Tc off still lies in its bin
    readings = list(exact)
    readings[8], readings[9] = 128, 128 + 26
    figures = settle(tmp_path, errors, readings=readings, coarse=(8, 9))
    assert figures["tdc_bin_misses"] == 0 and figures["tdc_error_tc"] < 0.01
    # 0.7 Tc off is outside the bin and counts by its excess; as a fine reading it counts whole
    readings[9] = 128 + 45
    figures = settle(tmp_path, errors, readings=readings, coarse=(8, 9))
    assert figures["tdc_bin_misses"] == 1
    fine = settle(tmp_path, errors, readings=readings, coarse=(8,))
    assert figures["tdc_error_worst_tc"] == pytest.approx(0.68 - 0.5, abs=0.02)
    assert fine["tdc_error_worst_tc"] > 0.45


# MERGED SWEEPS AND WIDENING

def test_a_widened_sweep_calibrates_as_one(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 241)
    whole = loopbench.calibrate(sweep_log(tmp_path, dts, thresholds, (-40e-12, 40e-12)))
    # the same grid run as a short sweep and a widening on its early side, in that order
    parts = sweep_log(tmp_path, dts[100:], thresholds, (-40e-12, 40e-12), "late.log") + \
        sweep_log(tmp_path, dts[:100], thresholds, (-40e-12, 40e-12), "early.log")
    merged = loopbench.calibrate(parts)
    assert merged["lookup"] == pytest.approx(whole["lookup"], abs=1e-15)
    assert merged["middle"] == pytest.approx(whole["middle"], abs=1e-15)
    # the last offset with no arbiter set, and the first with all set
    assert merged["reach_low"] == pytest.approx(-75e-12, abs=1.5e-12)
    assert merged["reach_high"] == pytest.approx(76e-12, abs=1.5e-12)


def test_sweep_ends_name_the_short_side(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 49)
    full = sweep_log(tmp_path, dts, thresholds, (-40e-12, 40e-12), "full.log")
    assert loopbench.sweep_ends(full) == {"low_ok": 1, "high_ok": 1}
    early = sweep_log(tmp_path, dts[dts < 60e-12], thresholds, (-40e-12, 40e-12), "early.log")
    assert loopbench.sweep_ends(early) == {"low_ok": 1, "high_ok": 0}
    late = sweep_log(tmp_path, dts[dts > -60e-12], thresholds, (-40e-12, 40e-12), "late.log")
    assert loopbench.sweep_ends(late) == {"low_ok": 0, "high_ok": 1}
    # the fine word covers the sweep but TC5 has not flipped at its late end
    tc_late = sweep_log(tmp_path, dts, thresholds, (-40e-12, 130e-12), "tc.log")
    assert loopbench.sweep_ends(tc_late) == {"low_ok": 1, "high_ok": 0}


def test_sweep_offsets_read_and_garbled_fail(tmp_path):
    path = tmp_path / "a.dts"
    path.write_text("-1e-11\n0\n1e-11\n")
    assert list(loopbench.read_dts(path)) == pytest.approx([-1e-11, 0, 1e-11])
    path.write_text("-1e-11\nnan\n")
    with pytest.raises(MeasureError):
        loopbench.read_dts(path)
    with pytest.raises(MeasureError):
        loopbench.read_dts(tmp_path / "missing.dts")


def test_sweep_with_too_few_words_fails(tmp_path):
    thresholds = np.linspace(-75e-12, 75e-12, 16)
    dts = np.linspace(-120e-12, 120e-12, 49)
    (records, _), = sweep_log(tmp_path, dts[:20], thresholds, (-40e-12, 40e-12))
    with pytest.raises(MeasureError):
        loopbench.calibrate([(records, dts)])


# TDC READING ERROR

def test_tdc_error_fits_an_offset_and_sees_scatter():
    errors = np.linspace(-0.5, 2.0, 26) * TC
    exact = np.round(64 * errors / TC)
    fine = np.ones(26, bool)
    figures = loopbench.tdc_error(exact + 10, errors, fine, TC)
    assert figures["rms"] < 0.01 and figures["gain"] == pytest.approx(1.0, abs=0.01)
    scatter = exact + np.where(np.arange(26) % 2, 6.4, -6.4)
    assert loopbench.tdc_error(scatter, errors, fine, TC)["rms"] == pytest.approx(0.1, abs=0.01)
    # a gain of 1.05 is the TDC's own and passes; 1.5 is held to 1.1 and leaves error
    assert loopbench.tdc_error(np.round(1.05 * exact), errors, fine, TC)["rms"] < 0.01
    half = loopbench.tdc_error(np.round(1.5 * exact), errors, fine, TC)
    assert half["gain"] == pytest.approx(1.5, abs=0.01) and half["rms"] > 0.1
    assert loopbench.tdc_error(np.round(0.5 * exact), errors, fine, TC)["rms"] > 0.1
    with pytest.raises(MeasureError):
        loopbench.tdc_error(exact[:-1], errors, fine, TC)
    with pytest.raises(MeasureError):
        loopbench.tdc_error(exact, errors, np.zeros(26, bool), TC)


def test_tdc_error_worst_in_both_orders():
    errors = np.linspace(0, 1, 10) * TC
    readings = np.round(64 * errors / TC)
    readings[2] += 32
    readings[7] -= 16
    fine = np.ones(10, bool)
    forward = loopbench.tdc_error(readings, errors, fine, TC)
    backward = loopbench.tdc_error(readings[::-1], errors[::-1], fine, TC)
    assert forward["worst"] == pytest.approx(backward["worst"])
    assert forward["rms"] == pytest.approx(backward["rms"])
    assert 0.35 < forward["worst"] < 0.5


# OSCILLATOR FIT RUN

def clock_edges(start, stop, period_at):
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + period_at(edges[-1]))
    return np.array(edges)


def square_wave(t, rises, high, vdd=1.8, edge=20e-12):
    return pulses(t, rises - edge / 2 + edge / 2, high, vdd, edge)


def test_oscillator_periods_and_divider_delay(tmp_path):
    t = np.arange(0, 40e-9, 2e-12)
    segments = [(2e-9, 20e-9), (20e-9, 38e-9)]
    rises = clock_edges(1e-9, 40e-9, lambda at: 1.00e-9 if at < 20e-9 else 1.02e-9)
    dco = pulses(t, rises, 0.5e-9)
    # DIV 150 ps after the DCO's 12th rise and again 20 rises later
    divs = rises[[12, 32]] + 150e-12
    div = pulses(t, divs, 10e-9 / 2)
    path = tmp_path / "osc.dat"
    np.savetxt(path, np.column_stack([t, dco, t, div]))
    result = loopbench.oscillator(path, 1.8, segments, release=3e-9)
    assert result["periods"][0] == pytest.approx(1.00e-9, rel=2e-4)
    assert result["periods"][1] == pytest.approx(1.02e-9, rel=2e-4)
    assert result["divider_delay"] == pytest.approx(150e-12, abs=2e-12)
    assert result["latency"] == pytest.approx(divs[0] - 3e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        loopbench.oscillator(path, 1.8, segments, release=39e-9)
    with pytest.raises(MeasureError):
        loopbench.oscillator(path, 1.8, [(2e-9, 5e-9)], release=3e-9)


# PLACING

def core_wave(path, t, ref_rises, div_rises, clock_rises, current=-5e-3, dco_rises=None, dco=True):
    """A core deck's wave: REF_CLK, DIV, CLK_OUT, i(vdd) and, for the start run, the DCO node."""
    ref = pulses(t, ref_rises, 10e-9)
    div = pulses(t, div_rises, 8e-9)
    clock = pulses(t, clock_rises, 0.45e-9)
    columns = [t, ref, t, div, t, clock, t, np.full_like(t, current)]
    if dco:
        columns += [t, pulses(t, clock_rises if dco_rises is None else dco_rises, 0.45e-9)]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")
    return path


def test_place_reads_the_first_div_edge_the_period_and_the_capture_phase(tmp_path):
    t = np.arange(0, 50e-9, 2e-12)
    clock = clock_edges(10.3e-9, 50e-9, lambda at: 1.003e-9)
    # REF's rise at 26.3 ns releases the divider; the DCO rise that took it is the one 20 rises
    # before the rise that raised DIV's first edge, 0.3 ns before DIV
    raised = clock[clock < 46.9e-9][-1]
    taken = clock[clock < 46.9e-9][-21]
    path = core_wave(tmp_path / "place.dat", t, np.array([6.3e-9, 26.3e-9, 46.3e-9]), np.array([0.0, 46.9e-9]), clock)
    result = loopbench.place(path, 1.8, after=13e-9, released_after=15e-9, divide=20)
    assert result["first_div"] == pytest.approx(46.9e-9, abs=2e-12)
    assert result["period"] == pytest.approx(1.003e-9, rel=1e-4)
    assert result["capture_phase"] == pytest.approx(taken - 26.3e-9, abs=3e-12)
    assert raised - taken == pytest.approx(20 * 1.003e-9, rel=1e-6)
    # counted at N = 19, the taking rise is one later: a count off by one moves the phase a period
    other = loopbench.place(path, 1.8, after=13e-9, released_after=15e-9, divide=19)
    assert other["capture_phase"] - result["capture_phase"] == pytest.approx(1.003e-9, abs=3e-12)
    empty = core_wave(tmp_path / "none.dat", t, np.array([6.3e-9]), np.array([]), clock)
    with pytest.raises(MeasureError):
        loopbench.place(empty, 1.8, after=13e-9, released_after=15e-9, divide=20)
    with pytest.raises(MeasureError):
        loopbench.place(path, 1.8, after=13e-9, released_after=47e-9, divide=20)
    with pytest.raises(MeasureError):
        loopbench.place(path, 1.8, after=13e-9, released_after=15e-9, divide=40)


def test_tooth_margin_follows_the_ref_shift():
    period = 1e-9
    # the taking rise 400 ps after REF; REF moved 100 ps later: 300 ps, 0.39 from the early end
    # (lag 0.09) and 0.46 from the late one (lag 0.24)
    assert loopbench.tooth_margin(400e-12, 100e-12, period) == pytest.approx(0.39)
    # moved 200 ps earlier: 600 ps, 0.16 from the late end
    assert loopbench.tooth_margin(400e-12, -200e-12, period) == pytest.approx(0.16)
    # a rise 50 ps before REF still takes it within the lag
    assert loopbench.tooth_margin(-50e-12, 0.0, period) == pytest.approx(0.04)
    # past either end: no margin
    assert loopbench.tooth_margin(400e-12, 500e-12, period) == 0.0
    assert loopbench.tooth_margin(400e-12, -400e-12, period) == 0.0
    with pytest.raises(MeasureError):
        loopbench.tooth_margin(400e-12, 0.0, 0.0)


def test_shift_moves_ref_with_a_late_div():
    lock = 0.65e-9
    aim = 6e-9 + 100e-12 + 2 / 50e6 + lock + 16e-12
    assert loopbench.shift(aim, 2, 6e-9, lock, 16e-12) == pytest.approx(0.0, abs=1e-18)
    assert loopbench.shift(aim + 100e-12, 2, 6e-9, lock, 16e-12) == pytest.approx(100e-12)
    assert loopbench.shift(aim - 30e-12, 2, 6e-9, lock, -16e-12) == pytest.approx(2e-12)


def test_wanted_code_follows_the_period_both_ways():
    # 0.36 ps a code: 0.72 ps too long asks for two codes less, 0.36 ps too short for one more
    assert loopbench.wanted_code(1.00072e-9, 150, 1e-9, 0.36e-12) == pytest.approx(148.0)
    assert loopbench.wanted_code(0.99964e-9, 150, 1e-9, 0.36e-12) == pytest.approx(151.0)
    with pytest.raises(MeasureError):
        loopbench.wanted_code(1e-9, 150, 1e-9, 0.0)


def test_preset_code_stays_within_the_loaded_code():
    # 1.0001 ns at code 150, 0.36 ps a code: 1 ns needs 0.28 codes less, so 150 is kept
    assert loopbench.preset_code(1.0001e-9, 150, 1e-9, 0.36e-12) == pytest.approx(150.0)
    # 0.9999 ns: 0.28 codes more
    assert loopbench.preset_code(0.9999e-9, 150, 1e-9, 0.36e-12) == pytest.approx(150 + 0.1e-12 / 0.36e-12)
    assert loopbench.preset_code(0.99e-9, 150, 1e-9, 0.36e-12) == pytest.approx(150 + 15 / 16)
    with pytest.raises(MeasureError):
        loopbench.preset_code(1e-9, 150, 1e-9, -0.36e-12)


# TEN-CYCLE RUN

FIRST = 6e-9
LOCK = 0.65e-9


def ten_cycle_files(tmp_path, gaps, periods, codes, readings, words=None, drop_clock=None):
    """A run with LOAD over rises 0 and 1, measurements at rises 2..11: DIV at lock + gaps[k]
    after REF edge 2 + k, the DCO period periods[k] from REF_CLK rise 2 + k on."""
    cycles = len(gaps)
    sources = FIRST + 100e-12 + np.arange(cycles + 3) / 50e6
    ref_clk = sources + 0.2e-9
    stop = sources[-1] + 1e-9
    t = np.arange(0, stop, 4e-12)
    divs = sources[2:2 + cycles] + LOCK + np.asarray(gaps)

    def period_at(at):
        index = np.searchsorted(ref_clk, at, side="right") - 3
        return periods[min(max(index, 0), cycles - 1)]
    clock = clock_edges(ref_clk[0] + 0.37e-9, stop, period_at)
    if drop_clock is not None:
        clock = np.delete(clock, np.argmin(np.abs(clock - drop_clock)))
    wave = core_wave(tmp_path / "core.dat", t, ref_clk, divs, clock, dco=False)
    if words is None:
        words = [(7 + 20 * k) % 64 for k in range(cycles + 4)]
    lines = [log_line(0, load=1, cnt=words[0]), log_line(1, load=1, cnt=words[1]),
             log_line(2, code=codes[0], cnt=words[2]), log_line(3, code=codes[0], cnt=words[3])]
    for k in range(cycles):
        # the line of rise 4 + k holds the reading made at rise 2 + k and the code it set, which
        # codes gives as the code before the next reading's correction
        lines.append(log_line(4 + k, error=readings[k], code=codes[min(k + 1, cycles - 1)], cnt=words[4 + k]))
    return write_log(tmp_path / "core.logic", lines), str(wave)


def run_ten(tmp_path, gaps, periods, codes, readings, preset=1.0e-9, fine_step=0.1, **options):
    log, wave = ten_cycle_files(tmp_path, gaps, periods, codes, readings, **options)
    return loopbench.transistors(log, wave, 1.8, TC, 20, len(gaps), FIRST, LOCK, preset, 0.15, fine_step)


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycles_corrected_either_way(tmp_path, sign):
    gaps = sign * np.array([16, 14, 12, 10.5, 9, 8, 7, 6, 5.5, 5]) * 1e-12
    periods = [1e-9] + [1e-9 - sign * 0.1e-12] * 9
    codes = [3200 - sign * 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, periods, codes, readings)
    assert figures["count_ok"] == 1
    assert figures["sign_ok"] == 1
    assert figures["start_error_tc"] == pytest.approx(sign * 0.2, abs=0.002)
    assert figures["end_error_tc"] == pytest.approx(sign * 5e-12 / TC, abs=0.002)
    assert figures["period_shift_ps"] == pytest.approx(-sign * 0.1, abs=0.01)
    assert figures["power_analog_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["clk_out_ghz"] == pytest.approx(1.0, rel=1e-3)


def test_ten_cycles_period_moving_with_the_error_fails(tmp_path):
    gaps = np.array([16, 14, 12, 10.5, 9, 8, 7, 6, 5.5, 5]) * 1e-12
    codes = [3200 - 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, [1e-9] + [1.0001e-9] * 9, codes, readings)
    assert figures["sign_logic_ok"] == 1
    assert figures["sign_wave_ok"] == 0
    assert figures["sign_ok"] == 0


def test_ten_cycles_growing_error_fails(tmp_path):
    gaps = np.array([5, 5.5, 6, 7, 8, 9, 10.5, 12, 14, 16]) * 1e-12
    codes = [3200 - 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, [1e-9] + [0.9999e-9] * 9, codes, readings)
    assert figures["sign_wave_ok"] == 0
    assert figures["sign_logic_ok"] == 0
    assert figures["sign_ok"] == 0


def test_ten_cycles_codes_moving_the_wrong_way_fail(tmp_path):
    gaps = np.array([16, 14, 12, 10.5, 9, 8, 7, 6, 5.5, 5]) * 1e-12
    codes = [3200 + 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, [1e-9] + [0.9999e-9] * 9, codes, readings)
    assert figures["sign_logic_ok"] == 0
    assert figures["sign_wave_ok"] == 1
    assert figures["sign_ok"] == 0


def test_ten_cycles_wrong_count_in_the_counter_or_the_clock(tmp_path):
    gaps = np.array([16, 14, 12, 10.5, 9, 8, 7, 6, 5.5, 5]) * 1e-12
    codes = [3200 - 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    periods = [1e-9] + [0.9999e-9] * 9
    words = [(7 + 20 * k) % 64 for k in range(14)]
    words[8] = (words[8] + 1) % 64
    assert run_ten(tmp_path, gaps, periods, codes, readings, words=words)["count_ok"] == 0
    missing = FIRST + 100e-12 + 5 / 50e6 + 5.5e-9
    assert run_ten(tmp_path, gaps, periods, codes, readings, drop_clock=missing)["count_ok"] == 0


def test_ten_cycles_short_or_unpaired_run_fails(tmp_path):
    gaps = np.array([16, 14, 12, 10.5, 9, 8, 7, 6, 5.5, 5]) * 1e-12
    codes = [3200 - 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    log, wave = ten_cycle_files(tmp_path, gaps, [1e-9] * 10, codes, readings)
    with pytest.raises(MeasureError):
        loopbench.transistors(log, wave, 1.8, TC, 20, 11, FIRST, LOCK, 1e-9, 0.15, 0.1)
    # DIV measured against the wrong REF edges: 12 ns off, no DIV within half a period of some
    with pytest.raises(MeasureError):
        loopbench.transistors(log, wave, 1.8, TC, 20, 10, FIRST + 12e-9, LOCK, 1e-9, 0.15, 0.1)


# TAPS AND STAGE DELAYS

def taps_file(tmp_path, delays, div_lag=70e-12, cycles=2, first_edge=2e-9):
    t = np.arange(0, first_edge + cycles * 20e-9, 2e-12)
    sources = first_edge + 100e-12 + np.arange(cycles) * 20e-9
    starts = sources + 0.3e-9
    taps = [starts + np.sum(delays[:k]) for k in range(9)]
    ideal = sources + 0.8e-9
    data = []
    for edges in taps:
        data += [t, pulses(t, edges, 9e-9)]
    data += [t, pulses(t, ideal + div_lag, 8e-9), t, pulses(t, ideal, 8e-9)]
    path = tmp_path / "taps.dat"
    np.savetxt(path, np.column_stack(data), fmt="%.6e")
    return path


def test_taps_give_stage_delays_middle_and_div_delay(tmp_path):
    delays = np.array([78, 80, 82, 79, 81, 90, 76, 74]) * 1e-12
    result = loopbench.taps(taps_file(tmp_path, delays), 1.8, 2e-9)
    assert result["delays"] == pytest.approx(list(delays), abs=0.5e-12)
    assert result["tc"] == pytest.approx(delays.mean(), abs=0.2e-12)
    # TAP4 and TAP5 lie 0.3 ns + 319 ps and + 400 ps after the source
    assert result["tap_middle"] == pytest.approx(0.3e-9 + 319e-12 + 40.5e-12, abs=0.5e-12)
    assert result["div_delay"] == pytest.approx(70e-12, abs=0.5e-12)


def test_stage_delays_follow_the_taps_in_both_orders(tmp_path):
    t = np.arange(0, 5e-9, 1e-12)
    forward = np.array([70, 90, 80, 80, 80, 80, 80, 60]) * 1e-12
    for delays in (forward, forward[::-1]):
        starts = 1e-9 + np.concatenate(([0], np.cumsum(delays)))
        taps = [pulses(t, np.array([start]), 2e-9) for start in starts]
        assert loopbench.stage_delays(t, taps, 1.8) == pytest.approx(delays, abs=0.5e-12)
    # taps in the wrong order give a stage of negative delay
    with pytest.raises(MeasureError):
        loopbench.stage_delays(t, taps[::-1], 1.8)
    with pytest.raises(MeasureError):
        loopbench.stage_delays(t, taps[:8], 1.8)


def test_taps_leave_out_a_power_up_flick_and_no_later_one(tmp_path):
    # a run from power-up (uic): TAP7 flicks high at 0.18 ns, before REF's first edge at 2 ns
    delays = np.array([78, 80, 82, 79, 81, 90, 76, 74]) * 1e-12
    path = taps_file(tmp_path, delays)
    data = np.loadtxt(path)
    t = data[:, 0]
    flick = (t > 0.17e-9) & (t < 0.22e-9)
    data[flick, 15] = 1.8
    np.savetxt(path, data, fmt="%.6e")
    result = loopbench.taps(path, 1.8, 2e-9)
    assert result["delays"] == pytest.approx(list(delays), abs=0.5e-12)
    # the same flick 13 ns after REF's first edge, while TAP7 is low, is an extra edge, which fails
    late = (t > 15.17e-9) & (t < 15.22e-9)
    data[late, 15] = 1.8
    np.savetxt(path, data, fmt="%.6e")
    with pytest.raises(MeasureError):
        loopbench.taps(path, 1.8, 2e-9)


def test_taps_of_a_garbled_file_fail(tmp_path):
    path = tmp_path / "taps.dat"
    path.write_text("0 0 0 0\n1e-9 x 1e-9 1\n")
    with pytest.raises(MeasureError):
        loopbench.taps(path, 1.8, 2e-9)


def test_ten_cycles_readings_held_by_a_wide_step_still_pass(tmp_path):
    # the look-up reads +/-0.125 Tc near lock: the readings keep their size, the code moves down
    gaps = np.array([16, 14, 12, 10.5, 9, 8, 7, 6, 5.5, 5]) * 1e-12
    codes = [3200, 3196, 3196, 3195, 3195, 3194, 3194, 3194, 3193, 3193]
    readings = [8, 8, -8, 8, 8, -8, 8, 8, 8, 8]
    figures = run_ten(tmp_path, gaps, [1e-9] + [0.9999e-9] * 9, codes, readings)
    assert figures["sign_logic_ok"] == 1
    assert figures["sign_ok"] == 1
    # the same run with the first correction the wrong way
    codes[1] = 3204
    assert run_ten(tmp_path, gaps, [1e-9] + [0.9999e-9] * 9, codes, readings)["sign_logic_ok"] == 0


def test_ten_cycles_start_window_and_correction_beside_the_model(tmp_path):
    from adpll import zloop
    # a start 0.4 Tc late corrected as the model corrects it
    model = zloop.step_response(0.15, 0.4, 10, latency=1.5)
    gaps = model * TC
    codes = [3200 - 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, [1e-9] + [0.9999e-9] * 9, codes, readings)
    assert figures["start_ok"] == 1 and figures["sign_ok"] == 1
    assert figures["correction_tc"] == pytest.approx(figures["model_correction_tc"], abs=0.002)
    assert figures["model_correction_tc"] == pytest.approx(0.4 - model[-1], abs=1e-6)
    # the same start with a fine step of 0.25 Tc is within two steps of lock
    assert run_ten(tmp_path, gaps, [1e-9] + [0.9999e-9] * 9, codes, readings, fine_step=0.25)["start_ok"] == 0


@pytest.mark.parametrize("start", [0.2, 0.6, -0.2, -0.6])
def test_ten_cycles_start_outside_the_window_fails(tmp_path, start):
    gaps = start * TC * 0.95 ** np.arange(10)
    sign = np.sign(start)
    codes = [3200 - int(sign) * 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, [1e-9] + [1e-9 - sign * 0.1e-12] * 9, codes, readings)
    assert figures["sign_ok"] == 1 and figures["start_ok"] == 0


@pytest.mark.parametrize("start", [0.35, -0.45])
def test_ten_cycles_start_inside_the_window_either_way(tmp_path, start):
    gaps = start * TC * 0.95 ** np.arange(10)
    sign = np.sign(start)
    codes = [3200 - int(sign) * 5 * k for k in range(10)]
    readings = [int(round(64 * g / TC)) for g in gaps]
    figures = run_ten(tmp_path, gaps, [1e-9] + [1e-9 - sign * 0.1e-12] * 9, codes, readings)
    assert figures["start_ok"] == 1 and figures["start_error_tc"] == pytest.approx(start, abs=0.002)


def test_zero_offset_from_the_look_up():
    # counts 0.1 Tc apart with the middle on count 8, which reads 0: the loop comes back from
    # early DIV and stops at the bound below count 8's share
    values = (np.arange(17) - 8) * 0.1
    shares = np.concatenate(([values[0] - 0.05], 0.5 * (values[:-1] + values[1:]), [values[-1] + 0.05])) * TC
    words = [int(round(64 * value)) for value in values]
    assert loopbench.zero_offset(words, shares) == pytest.approx(-0.05 * TC)
    # the zero word on count 6: the bound below its share, 0.25 Tc early
    early = [word - words[6] for word in words]
    assert loopbench.zero_offset(early, shares) == pytest.approx(-0.25 * TC)
    late = [word - words[10] for word in words]
    assert loopbench.zero_offset(late, shares) == pytest.approx(0.15 * TC)
    # no zero word: the bound where the readings change sign
    odd = [word + 3 for word in words]
    assert odd[7] < 0 < odd[8]
    assert loopbench.zero_offset(odd, shares) == pytest.approx(shares[8])
    with pytest.raises(MeasureError):
        loopbench.zero_offset([5] * 17, shares)
    with pytest.raises(MeasureError):
        loopbench.zero_offset(words[::-1], shares)
