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
    assert edges.main(["count", "--vdd", "1.8", str(garbled)]) == 1
    assert edges.main(["count", "--vdd", "1.8", str(tmp_path / "missing.dat")]) == 1
    two = tmp_path / "two.dat"
    two.write_text("0 0\n1e-9 1\n2e-9 0\n")
    assert edges.main(["count", "--vdd", "1.8", str(two)]) == 1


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


def test_periods_counts_and_means_each_signal():
    t = np.arange(0, 20e-9, STEP)
    fast, slow = clock(t, 0.5e-9), clock(t, 2e-9)
    found = edges.periods(t, [fast, slow], VDD / 2, skip=2)
    assert found[0][0] == 37 and found[0][1] == pytest.approx(0.5e-9, abs=1e-12)
    assert found[1][0] == 7 and found[1][1] == pytest.approx(2e-9, abs=2e-12)
    # a signal that never toggles has no whole period
    assert edges.periods(t, [np.zeros_like(t)], VDD / 2)[0] == (0, 0.0)


def test_periods_command_line_picks_both_extremes_in_either_order(tmp_path, capsys):
    t = np.arange(0, 20e-9, STEP)
    for order in ((0.5e-9, 2e-9), (2e-9, 0.5e-9)):
        path = tmp_path / "periods.dat"
        columns = [t]
        for p in order:
            columns += [clock(t, p), t]
        np.savetxt(path, np.column_stack(columns[:-1]))
        assert edges.main(["periods", "--vdd", "1.8", str(path)]) == 0
        text = capsys.readouterr().out
        assert "fewest_periods = 7" in text
        assert "shortest_ns = 0.500" in text and "longest_ns = 2.000" in text


PERIOD = 0.5e-9
RUNS = [(1.0e-9, 2.43e-9, 12, 0), (20.0e-9, 21.71e-9, 13, 0), (40.0e-9, 41.55e-9, 14, 0)]


def restart_waves(t, runs, delay=100e-12):
    """Clock, reference, reset, divider output and retiming flop for a list of runs.

    Each run is (release, ref_rise, ratio, slip): DIV_RSTB rises at release and falls at the
    next run's release less 3 periods; the first flop falls at the first clock rise after
    ref_rise; DIV, high while held, falls after the shortened first stretch and rises delay
    after the clock rise ratio + slip periods after the taking rise, then divides by ratio.
    """
    clk = clock(t, PERIOD)
    ref_times, ref_levels = [], [0.0]
    rst_times, rst_levels = [], [0.0]
    sa_times, sa_levels = [], [VDD]
    div_times, div_levels = [], [VDD]
    ends = [r[0] - 3 * PERIOD for r in runs[1:]] + [t[-1] - PERIOD]
    for (release, ref_rise, ratio, slip), end in zip(runs, ends):
        rst_times += [release, end]
        rst_levels += [VDD, 0.0]
        ref_times += [ref_rise, ref_rise + 3 * PERIOD]
        ref_levels += [VDD, 0.0]
        take = np.ceil(ref_rise / PERIOD) * PERIOD
        sa_times += [take + 20e-12, take + 4 * PERIOD]
        sa_levels += [0.0, VDD]
        first = take + (ratio + slip) * PERIOD + delay
        high = (ratio + 1) // 2
        div_times += [first - (ratio // 2) * PERIOD, first, first + high * PERIOD,
                      first + ratio * PERIOD, end]
        div_levels += [0.0, VDD, 0.0, VDD, VDD]
    ramp_of = lambda times, levels: ramp(t, times, levels)
    return clk, ramp_of(ref_times, ref_levels), ramp_of(rst_times, rst_levels), \
        ramp_of(div_times, div_levels), ramp_of(sa_times, sa_levels)


def test_restart_known_answer():
    t = np.arange(0, 60e-9, STEP)
    result = edges.restart(t, *restart_waves(t, RUNS), VDD / 2, [12, 13, 14], periods_after=1)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-3)
    got = result["runs"]
    # N periods from the taking rise: N + 1 clock rises, that rise included
    assert [run["first_count"] for run in got] == [13, 14, 15]
    assert [run["counts"] for run in got] == [[12], [13], [14]]
    # leads: 2.5 - 2.43, 22.0 - 21.71, 42.0 - 41.55 ns, less the 10 ps to mid-ramp
    assert [run["lead"] for run in got] == pytest.approx([60e-12, 280e-12, 440e-12], abs=2e-12)
    # first rise at take + N T + 100 ps (+10 ps to mid-ramp): offset = (lead + 110 ps) / T,
    # and the capture, less the delay, is the lead alone
    assert [run["offset"] for run in got] == pytest.approx([0.34, 0.78, 1.10], abs=0.01)
    assert [run["capture"] for run in got] == pytest.approx([0.12, 0.56, 0.88], abs=0.01)
    assert got[1]["shares"][0] == pytest.approx(7 / 13, abs=0.003)
    summary = edges.restart_summary(result)
    assert summary["first_ok"] == summary["window_ok"] == summary["ratio_ok"] == 1
    assert summary["in_window"] == 0
    assert summary["delay"] == pytest.approx(110e-12, abs=2e-12)
    assert summary["duty_min"] == pytest.approx(0.5, abs=0.003)
    assert summary["duty_max"] == pytest.approx(7 / 13, abs=0.003)


def test_restart_count_off_by_one_fails_both_ways():
    t = np.arange(0, 60e-9, STEP)
    for index, slip, window_ok in ((0, -1, 0), (1, 1, 0), (1, -1, 1), (0, 1, 1)):
        runs = list(RUNS)
        runs[index] = RUNS[index][:3] + (slip,)
        result = edges.restart(t, *restart_waves(t, runs), VDD / 2, [12, 13, 14], periods_after=1)
        assert result["runs"][index]["first_count"] == 13 + index + slip
        # leads of 0.12 and 0.56 periods
        assert result["runs"][index]["capture"] == pytest.approx([0.12, 0.56][index] + slip, abs=0.01)
        summary = edges.restart_summary(result)
        assert summary["first_ok"] == 0
        # -0.88 and 1.56 lie outside -0.5 to 1.25; -0.44 and 1.12 inside, where only the count
        # shows the slip
        assert summary["window_ok"] == window_ok
    # the earlier design's first rise, N - 1 periods after the take, fails the count it now
    # has, and passes when judged by the count it had
    runs = [run[:3] + (-1,) for run in RUNS]
    result = edges.restart(t, *restart_waves(t, runs), VDD / 2, [12, 13, 14], periods_after=1)
    assert edges.restart_summary(result)["first_ok"] == 0
    assert edges.restart_summary(result, extra=0)["first_ok"] == 1


def test_restart_offsets_picked_in_either_order():
    t = np.arange(0, 60e-9, STEP)
    # the same leads, 60, 280 and 440 ps, in the opposite order of runs
    backwards = [(1.0e-9, 2.05e-9, 12, 0), (20.0e-9, 21.71e-9, 13, 0), (40.0e-9, 41.93e-9, 14, 0)]
    for runs in (RUNS, backwards):
        result = edges.restart(t, *restart_waves(t, runs), VDD / 2, [12, 13, 14], periods_after=1)
        summary = edges.restart_summary(result)
        assert summary["offset_min"] == pytest.approx(0.34, abs=0.01)
        assert summary["offset_max"] == pytest.approx(1.10, abs=0.01)
        assert summary["capture_min"] == pytest.approx(0.12, abs=0.01)
        assert summary["capture_max"] == pytest.approx(0.88, abs=0.01)


def test_restart_wrong_ratio_and_coverage():
    t = np.arange(0, 60e-9, STEP)
    runs = list(RUNS)
    result = edges.restart(t, *restart_waves(t, runs), VDD / 2, [12, 13, 15], periods_after=1)
    summary = edges.restart_summary(result)
    assert summary["ratio_ok"] == 0 and "duty_min" not in summary
    # leads 60, 280 and 440 ps of a 500 ps period: the widest gap is 220 ps
    assert summary["gap"] == pytest.approx(0.44, abs=0.01)
    runs[0] = (1.0e-9, 2.37e-9, 12, 0)
    summary = edges.restart_summary(edges.restart(t, *restart_waves(t, runs), VDD / 2, [12, 13, 14], 1))
    assert summary["in_window"] == 1


def test_restart_missing_runs_and_edges_fail(tmp_path, capsys):
    t = np.arange(0, 60e-9, STEP)
    waves = restart_waves(t, RUNS)
    with pytest.raises(MeasureError):
        edges.restart(t, *waves, VDD / 2, [12, 13], periods_after=1)
    # a stuck output is a wrong ratio, not an error
    stuck = list(waves)
    stuck[3] = np.full_like(t, VDD)
    result = edges.restart(t, *stuck, VDD / 2, [12, 13, 14], periods_after=1)
    assert [run["first_count"] for run in result["runs"]] == [0, 0, 0]
    summary = edges.restart_summary(result)
    assert summary["first_ok"] == summary["window_ok"] == summary["ratio_ok"] == 0
    # no retiming take of the reference is an error
    untaken = list(waves)
    untaken[4] = np.full_like(t, VDD)
    with pytest.raises(MeasureError):
        edges.restart(t, *untaken, VDD / 2, [12, 13, 14], periods_after=1)
    path = tmp_path / "four.dat"
    np.savetxt(path, np.column_stack([t, waves[0], t, waves[1], t, waves[2], t, waves[3]]))
    assert edges.main(["restart", "--ratios", "12", "13", "14", "--vdd", "1.8", str(path)]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 1.8 1e-9 x 1e-9 0 1e-9 1.8 1e-9 1.8\n")
    assert edges.main(["restart", "--ratios", "12", "--vdd", "1.8", str(garbled)]) == 1
    assert edges.main(["restart", "--ratios", "12", "--vdd", "1.8", str(tmp_path / "missing.dat")]) == 1
    whole = tmp_path / "five.dat"
    np.savetxt(whole, np.column_stack([c for wave in waves for c in (t, wave)]))
    assert edges.main(["restart", "--ratios", "12", "13", "14", "--periods", "1", "--vdd", "1.8", str(whole)]) == 0
    text = capsys.readouterr().out
    assert "first_ok = 1" in text and "window_ok = 1" in text
    assert "capture_min = 0.12" in text and "capture_max = 0.88" in text


def test_latched_count_slack_takes_one_count_not_two():
    t = np.arange(0, 75e-9, 2 * STEP)
    clk, ref, bits = counter_waves(t, 1e-9, 20e-9, 20, 2e-9, slip=2)
    assert edges.latched_count(t, clk, ref, bits, VDD / 2)["ok"] == 0
    # one count moved to the next period: each within one, and the sum off by one
    assert edges.latched_count(t, clk, ref, bits, VDD / 2, slack=1)["ok"] == 1
    for ratio in (18, 22):
        clk, ref, bits = counter_waves(t, 1e-9, 20e-9, ratio, 2e-9)
        assert edges.latched_count(t, clk, ref, bits, VDD / 2, slack=1)["ok"] == 0
