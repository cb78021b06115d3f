import numpy as np
import pytest

from adpll import edges
from adpll.waves import MeasureError

VDD = 1.8
STEP = 1e-12


def ramp(t, times, levels, rise=20e-12):
    """Piecewise signal that moves to levels[k] at times[k] with a linear edge."""
    v = np.full_like(t, levels[0], dtype=float)
    for when, level, before in zip(times, levels[1:], levels[:-1]):
        share = np.clip((t - when) / rise, 0.0, 1.0)
        v = np.where(t >= when, before + (level - before) * share, v)
    return v


def clock(t, period, delay=0.0, duty=0.5):
    phase = ((t - delay) / period) % 1.0
    v = np.where((phase < duty) & (t >= delay), VDD, 0.0)
    width = 20
    return np.convolve(v, np.ones(width) / width, mode="same")


def divided(t, period, ratio, high, delay, start=1):
    """Output rising every ratio clock periods, high for high periods, delay after a clock fall."""
    times, levels = [], [0.0]
    k = start
    while (k + ratio) * period < t[-1]:
        rise = k * period + period / 2 + delay
        times += [rise, rise + high * period]
        levels += [VDD, 0.0]
        k += ratio
    return ramp(t, times, levels)


def test_divide_known_ratio_duty_and_delay():
    period = 1e-9
    t = np.arange(0, 90e-9, STEP)
    clk = clock(t, period)
    out = divided(t, period, 13, 7, 150e-12)
    result = edges.divide(t, clk, out, VDD / 2, 13)
    assert result["ratio_ok"] == 1
    assert result["duty_min"] == pytest.approx(7 / 13, abs=0.002)
    assert result["duty_max"] == pytest.approx(7 / 13, abs=0.002)
    # the output's 20 ps ramp crosses mid-rail 10 ps after its start
    assert result["delay"] == pytest.approx(160e-12, abs=3e-12)


def test_divide_wrong_ratio_fails_either_way():
    period = 1e-9
    t = np.arange(0, 90e-9, STEP)
    clk = clock(t, period)
    assert edges.divide(t, clk, divided(t, period, 12, 6, 100e-12), VDD / 2, 13)["ratio_ok"] == 0
    assert edges.divide(t, clk, divided(t, period, 14, 7, 100e-12), VDD / 2, 13)["ratio_ok"] == 0
    assert edges.divide(t, clk, divided(t, period, 6, 3, 100e-12), VDD / 2, 12)["ratio_ok"] == 0


def test_divide_one_odd_period_is_caught():
    period = 1e-9
    t = np.arange(0, 90e-9, STEP)
    clk = clock(t, period)
    times, levels = [], [0.0]
    for rise in (1.6e-9, 21.6e-9, 40.6e-9, 60.6e-9, 80.6e-9):
        times += [rise, rise + 10e-9]
        levels += [VDD, 0.0]
    result = edges.divide(t, clk, ramp(t, times, levels), VDD / 2, 20)
    assert result["counts"] == [19, 20, 20]
    assert result["ratio_ok"] == 0


def test_divide_stuck_output_is_a_wrong_ratio():
    t = np.arange(0, 40e-9, STEP)
    result = edges.divide(t, clock(t, 1e-9), np.zeros_like(t), VDD / 2, 12)
    assert result["ratio_ok"] == 0


def test_divide_duty_picks_the_extremes_in_both_orders():
    period = 1e-9
    t = np.arange(0, 70e-9, STEP)
    clk = clock(t, period)
    for highs in ((5, 7), (7, 5)):
        times, levels = [], [0.0]
        for k, high in enumerate((6,) + highs + (6, 6)):
            rise = (1 + 12 * k) * period + period / 2 + 100e-12
            times += [rise, rise + high * period]
            levels += [VDD, 0.0]
        result = edges.divide(t, clk, ramp(t, times, levels), VDD / 2, 12)
        assert result["ratio_ok"] == 1
        assert result["duty_min"] == pytest.approx(5 / 12, abs=0.002)
        assert result["duty_max"] == pytest.approx(7 / 12, abs=0.002)


def counter_waves(t, period, reference, ratio, settle, start=5, slip=None):
    """Clock, reference and six bits of a counter latched settle after each reference rise."""
    clk = clock(t, period)
    ref = clock(t, reference, delay=0.3 * period, duty=0.5)
    value = start
    times, words = [], [start]
    for k in range(1, int(t[-1] / reference) + 1):
        value += ratio + (1 if slip == k else 0)
        times.append(k * reference + 0.3 * period + settle)
        words.append(value % 64)
    bits = [ramp(t, times, [(w >> b) & 1 and VDD for w in words]) for b in range(6)]
    return clk, ref, bits


def test_latched_count_known_answer():
    t = np.arange(0, 75e-9, 2 * STEP)
    clk, ref, bits = counter_waves(t, 1e-9, 20e-9, 20, 2.5e-9, start=50)
    result = edges.latched_count(t, clk, ref, bits, VDD / 2)
    assert result["ok"] == 1
    assert result["differences"] == [20, 20, 20]
    assert result["expected"] == [20, 20, 20]
    assert result["settle"] == pytest.approx(2.5e-9 + 20e-12, abs=30e-12)


def test_latched_count_off_by_one_fails_both_ways():
    t = np.arange(0, 75e-9, 2 * STEP)
    for ratio in (19, 21):
        clk, ref, bits = counter_waves(t, 1e-9, 20e-9, ratio, 2e-9)
        assert edges.latched_count(t, clk, ref, bits, VDD / 2)["ok"] == 0
    clk, ref, bits = counter_waves(t, 1e-9, 20e-9, 20, 2e-9, slip=2)
    result = edges.latched_count(t, clk, ref, bits, VDD / 2)
    assert result["differences"] == [20, 21, 20]
    assert result["ok"] == 0


def test_latched_count_settle_is_the_latest_change():
    t = np.arange(0, 75e-9, 2 * STEP)
    clk, ref, bits = counter_waves(t, 1e-9, 20e-9, 20, 1e-9)
    late = ramp(t, [44e-9, 44.5e-9], [0.0, VDD, 0.0])
    # bit 1 is low in that period (word 45), so the pulse is a change
    bits[1] = np.maximum(bits[1], late)
    result = edges.latched_count(t, clk, ref, bits, VDD / 2)
    assert result["settle"] == pytest.approx(44.5e-9 + 10e-12 - 40.3e-9, abs=30e-12)


def test_latched_count_too_short_fails():
    t = np.arange(0, 35e-9, 2 * STEP)
    clk, ref, bits = counter_waves(t, 1e-9, 20e-9, 20, 1e-9)
    with pytest.raises(MeasureError):
        edges.latched_count(t, clk, ref, bits, VDD / 2)


def test_runts_clean_gate_and_a_short_pulse():
    period = 1e-9
    t = np.arange(0, 30e-9, STEP)
    times, levels = [], [0.0]
    for k in list(range(2, 8)) + list(range(15, 25)):
        times += [k * period, k * period + period / 2]
        levels += [VDD, 0.0]
    clean = edges.runts(t, ramp(t, times, levels), VDD / 2, period)
    assert clean["runts"] == 0 and clean["gaps"] == 1
    assert clean["shortest"] == pytest.approx(0.5, abs=0.01)
    times[-3] = times[-4] + 0.2 * period
    short = edges.runts(t, ramp(t, times, levels), VDD / 2, period)
    assert short["runts"] >= 1
    assert short["shortest"] == pytest.approx(0.2, abs=0.03)


def test_runts_partial_swing_counts():
    period = 1e-9
    t = np.arange(0, 12e-9, STEP)
    times, levels = [], [0.0]
    for k in range(1, 10):
        times += [k * period, k * period + period / 2]
        levels += [VDD, 0.0]
    v = ramp(t, times, levels)
    assert edges.runts(t, v, VDD / 2, period)["runts"] == 0
    # a bump to 0.5 V inside a low stretch
    bump = np.maximum(v, ramp(t, [5.7e-9, 5.75e-9], [0.0, 0.5, 0.0]))
    assert edges.runts(t, bump, VDD / 2, period)["runts"] == 1
    # a high pulse that stops at 1.5 V, short of the 90 % guard
    levels[5] = 1.5
    assert edges.runts(t, ramp(t, times, levels), VDD / 2, period)["runts"] == 1


def test_transition_rise_and_fall_not_swapped():
    period = 1e-9
    t = np.arange(0, 8e-9, 0.5e-12)
    times, levels = [], [0.0]
    for k in range(1, 7):
        times += [k * period, k * period + period / 2]
        levels += [VDD, 0.0]
    v = np.full_like(t, 0.0)
    # linear 100 ps rise and 50 ps fall: 20-80 % takes 60 and 30 ps
    for k in range(1, 7):
        up = np.clip((t - k * period) / 100e-12, 0, 1)
        down = np.clip((t - k * period - period / 2) / 50e-12, 0, 1)
        v = np.where((t >= k * period) & (t < k * period + period / 2), VDD * up, v)
        v = np.where((t >= k * period + period / 2) & (t < (k + 1) * period), VDD * (1 - down), v)
    assert edges.transition(t, v, VDD, "rise") == pytest.approx(60e-12, abs=2e-12)
    assert edges.transition(t, v, VDD, "fall") == pytest.approx(30e-12, abs=2e-12)


def test_command_line_fails_on_garbled_and_missing_files(tmp_path, capsys):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 0\n1e-9 x 1e-9 1\n")
    assert edges.main(["divide", "--ratio", "12", "--vdd", "1.8", str(garbled)]) == 1
    assert edges.main(["count", "--vdd", "1.8", str(tmp_path / "missing.dat")]) == 1
    two = tmp_path / "two.dat"
    two.write_text("0 0\n1e-9 1\n2e-9 0\n")
    assert edges.main(["count", "--vdd", "1.8", str(two)]) == 1


def test_command_line_prints_the_divider_figures(tmp_path, capsys):
    period = 1e-9
    t = np.arange(0, 60e-9, 2 * STEP)
    clk = clock(t, period)
    out = divided(t, period, 12, 6, 200e-12)
    path = tmp_path / "div.dat"
    np.savetxt(path, np.column_stack([t, clk, t, out]))
    assert edges.main(["divide", "--ratio", "12", "--vdd", "1.8", str(path)]) == 0
    text = capsys.readouterr().out
    assert "ratio_ok = 1" in text
    assert "duty_min_pct = 50.0" in text
    delay = float(text.split("clk_to_div_ps = ")[1].split()[0])
    assert delay == pytest.approx(210, abs=3)


def test_duty_share_known_answer_and_its_complement():
    t = np.arange(0, 10e-9, STEP)
    v = clock(t, 1e-9, duty=0.3)
    assert edges.duty_share(t, v, VDD / 2) == pytest.approx(0.3, abs=0.005)
    assert edges.duty_share(t, VDD - v, VDD / 2) == pytest.approx(0.7, abs=0.005)


def test_command_line_gate_figures(tmp_path, capsys):
    period = 1e-9
    t = np.arange(0, 30e-9, STEP)
    clk = clock(t, period, duty=0.5)
    times, levels = [], [0.0]
    for k in list(range(3, 10)) + list(range(15, 25)):
        times += [k * period + 0.2e-9, k * period + 0.2e-9 + 0.45 * period]
        levels += [VDD, 0.0]
    path = tmp_path / "gate.dat"
    np.savetxt(path, np.column_stack([t, clk, t, ramp(t, times, levels)]))
    assert edges.main(["gate", "--vdd", "1.8", "--steady", "4e-9", "9e-9", str(path)]) == 0
    text = capsys.readouterr().out
    assert "runts = 0" in text and "gaps = 1" in text
    assert "duty_pct = 45.0" in text
    assert "duty_in_pct = 50.0" in text
    # the 20 ps ramp gives 12 ps from 20 to 80 %
    assert "rise_ps = 12.00" in text
