import numpy as np
import pytest

from adpll import modelbench, zloop
from adpll.waves import MeasureError


def test_band_word_nearest_the_target_by_straight_lines():
    words = [32, 40, 48, 56, 63]
    periods = [0.80e-9, 0.90e-9, 1.00e-9, 1.10e-9, 1.20e-9]
    assert modelbench.choose_band(words, periods, 0.95e-9) == (44, True)
    assert modelbench.choose_band(words, periods, 1.0e-9) == (48, True)
    assert modelbench.choose_band(words, periods, 0.7e-9) == (32, False)
    assert modelbench.choose_band(words, periods, 1.3e-9) == (63, False)
    with pytest.raises(MeasureError):
        modelbench.choose_band(words, periods[::-1], 1e-9)
    with pytest.raises(MeasureError):
        modelbench.choose_band(words[::-1], periods, 1e-9)


def test_counted_period_takes_whole_cycles():
    reference = 1 / zloop.FREF
    assert modelbench.counted_period(1e-9, reference) == pytest.approx(1e-9)
    # 5119.7 cycles count as 5119
    period = 256 * reference / 5119.7
    assert modelbench.counted_period(period, reference) == pytest.approx(256 * reference / 5119)


def test_oscillator_gain_of_a_known_curve():
    codes = [64, 128, 192]
    t0, kt, bend = 0.95e-9, 0.35e-12, 2e-16
    periods = [t0 + kt * c + bend * c * c for c in codes]
    result = modelbench.oscillator_gain(codes, periods, 1.0e-9, periods[1] + 30e-12)
    code = result["code"]
    assert t0 + kt * code + bend * code ** 2 == pytest.approx(1.0e-9, rel=1e-9)
    assert result["kt"] == pytest.approx(kt + 2 * bend * code, rel=1e-6)
    # the counted chord is the tangent of a quadratic, to CNT's whole cycles
    assert result["kt_counted"] == pytest.approx(result["kt"], rel=0.02)
    assert result["band_step"] == pytest.approx(30e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        modelbench.oscillator_gain(codes, periods[::-1], 1.0e-9, 1e-9)


def ring_waves(period, kicks, delays, stop, vdd=1.8, step=2e-12):
    """Three ring nodes, 120 degrees apart, whose phase falls back by delays[j] after kicks[j]."""
    t = np.arange(0.0, stop, step)
    lag = np.zeros_like(t)
    for at, delay in zip(kicks, delays):
        lag += delay * np.clip((t - at) / 100e-12, 0, 1)
    phase = 2 * np.pi * (t - lag) / period
    return t, [vdd / 2 * (1 + np.sin(phase - k * 2 * np.pi / 3)) for k in range(3)]


def test_kick_plan_and_delays_of_a_known_ring():
    period = 1e-9
    t, signals = ring_waves(period, [], [], 16e-9)
    plan = modelbench.kick_plan(t, signals, 1.8, 4, 2e-15)
    assert plan["period"] == pytest.approx(period, rel=1e-4)
    times = [k["time"] for k in plan["kicks"]]
    assert len(times) == 12 and np.all(np.diff(times) > 1.5 * period)
    assert [k["node"] for k in plan["kicks"]] == [1] * 4 + [2] * 4 + [3] * 4
    assert len(plan["levels"]) == 4 and len(plan["levels"][0]) == 3
    # the levels at phase 0.125 after node 1's rising crossing
    assert plan["levels"][0][0] == pytest.approx(0.9 * (1 + np.sin(2 * np.pi * 0.125)), abs=0.01)
    delays = np.linspace(-3e-12, 4e-12, 12)
    t, signals = ring_waves(period, times, delays, plan["stop"])
    found = modelbench.kick_delays(t, signals, 1.8, plan)
    assert np.allclose(found, delays, atol=0.02e-12)
    # swapped: an advance reads negative
    t, signals = ring_waves(period, times, -delays, plan["stop"])
    assert np.allclose(modelbench.kick_delays(t, signals, 1.8, plan), -delays, atol=0.02e-12)


def test_a_ring_that_has_not_settled_fails():
    t = np.arange(0.0, 16e-9, 2e-12)
    period = 1e-9 * (1 + 0.05 * t / 16e-9)
    signals = [0.9 * (1 + np.sin(2 * np.pi * np.cumsum(2e-12 / period) - k)) for k in range(3)]
    with pytest.raises(MeasureError):
        modelbench.kick_plan(t, signals, 1.8, 4, 2e-15)


def write_raw(path, names, values):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(values, "<f8").tobytes())


def test_node_noise_splits_white_and_flicker(tmp_path):
    f = np.array([1e5, 1e6, 1e7])
    white_a, flicker_a = 4e-24, 1e-19 / f
    white_b = 1e-24
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xa.mn", "onoise.m.xa.mn.1overf", "onoise.m.xa.mn.id", "onoise.r.xb.r1"]
    total_a = white_a + flicker_a
    columns = [f, np.ones(3), np.sqrt(total_a + white_b), np.sqrt(total_a), np.sqrt(flicker_a),
               np.full(3, np.sqrt(white_a)), np.full(3, np.sqrt(white_b))]
    path = tmp_path / "n.raw"
    write_raw(path, names, np.array(columns).T)
    freq, white, flicker, each_white, each_flicker = modelbench.node_noise(str(path))
    assert np.allclose(freq, f)
    assert np.allclose(white, white_a + white_b)
    assert np.allclose(flicker, flicker_a)
    assert np.allclose(each_flicker["m.xa.mn"], flicker_a) and np.allclose(each_white["r.xb.r1"], white_b)
    assert modelbench.flicker_fit(f, flicker) == pytest.approx(1.0)
    # a total that the devices don't add up to fails
    columns[2] = 2 * columns[2]
    write_raw(path, names, np.array(columns).T)
    with pytest.raises(MeasureError):
        modelbench.node_noise(str(path))


def test_garbled_raw_files_fail(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n\t0\tfrequency\tf\n\t1\tv\tv\nBinary:\n" + b"\0" * 10)
    with pytest.raises(MeasureError):
        modelbench.read_raw(str(path))
    path.write_text("Title: x\nValues:\n")
    with pytest.raises(MeasureError):
        modelbench.read_raw(str(path))
    with pytest.raises(MeasureError):
        modelbench.read_raw(str(tmp_path / "missing.raw"))


def test_tied_thresholds_spread_over_their_bracket():
    found = np.array([1.0, 1.0, 3.0, 1.0]) * 1e-12
    widths = np.array([2.0, 2.0, 2.0, 2.0]) * 1e-12
    spread = modelbench.spread_ties(found, widths)
    assert np.allclose(np.sort(spread[[0, 1, 3]]), np.array([1 / 3, 1.0, 5 / 3]) * 1e-12)
    assert spread[2] == found[2]


def test_plot_of_a_report(tmp_path):
    from adpll import phasenoise
    f = phasenoise.offsets()
    curves = {name: (1e-12 * (k + 1) * 1e6 / f).tolist() for k, name in enumerate(phasenoise.SOURCES)}
    figures = {"rj_ps": 5.0, "rj_dco_flicker_ps": 1.0, "rj_dco_white_ps": 1.0, "rj_sd_ps": 2.0, "rj_tdc_ps": 3.0, "rj_ref_ps": 0.1}
    path = tmp_path / "pn.png"
    modelbench.plot(str(path), {"f": f.tolist(), "curves": curves, "figures": figures}, "test")
    assert path.read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(KeyError):
        modelbench.plot(str(path), {"f": f.tolist(), "curves": {}, "figures": figures}, "test")


def report_inputs():
    gain = {"kt": 0.33e-12, "kt_counted": 0.30e-12, "band_step": 33e-12, "code": 171.7}
    isf = {"isf": (np.ones((3, 8)) * 1e12).tolist()}
    noise = {"white": np.full((3, 8), 5e-23).tolist(), "flicker": np.full((3, 8), 7e-22).tolist(),
             "f_flicker": 1e6, "exponent": 1.1}
    fine_result = {"thresholds": (np.linspace(-0.75, 0.75, 16) * 80e-12).tolist(), "code": 2, "resolution": 9e-12}
    ref = {"noise_v2": [1e-5], "slopes": [2e10]}
    return gain, isf, noise, fine_result, [80e-12] * 8, ref


def test_report_takes_alpha_from_the_counted_gain_and_the_sigma_delta_from_the_lsb_step():
    args = report_inputs()
    figures, f, curves = modelbench.report(*args, 20, 0.34e-12, 2e-3)
    assert figures["alpha"] == pytest.approx(0.15 * 0.33 / 0.30)
    assert figures["bw_mhz"] == pytest.approx(zloop.bandwidth(0.165, latency=1.5) / 1e6)
    assert figures["pm_deg"] == pytest.approx(zloop.phase_margin(0.165, latency=1.5))
    assert figures["fine_lsb_mhz"] == pytest.approx(0.34)
    # a step of the other sign (a code that lowers the period) dithers as much; twice the step, twice the term
    other, _, _ = modelbench.report(*args, 20, -0.34e-12, 2e-3)
    assert other["rj_sd_ps"] == pytest.approx(figures["rj_sd_ps"])
    double, _, _ = modelbench.report(*args, 20, 0.68e-12, 2e-3)
    assert double["rj_sd_ps"] == pytest.approx(2 * figures["rj_sd_ps"])
    assert double["rj_ps"] > figures["rj_ps"]
    # twice the power at the same noise: a figure of merit 3 dB worse
    more, _, _ = modelbench.report(*args, 20, 0.34e-12, 4e-3)
    assert more["dco_fom_db"] == pytest.approx(figures["dco_fom_db"] + 10 * np.log10(2))
    assert set(curves) == {"dco_flicker", "dco_white", "sigma_delta", "tdc", "reference"}


@pytest.mark.parametrize("lsb, power", [(0.0, 2e-3), (float("nan"), 2e-3), (0.34e-12, 0.0)])
def test_report_refuses_a_missing_step_or_power(lsb, power):
    with pytest.raises(MeasureError):
        modelbench.report(*report_inputs(), 20, lsb, power)
