import numpy as np
import pytest

from adpll import fine
from adpll.waves import MeasureError

# 16 draws of a Gaussian with sigma 36 ps around +4 ps, rounded to 0.1 ps
GAUSSIAN_PS = [12.3, -41.7, 55.0, -8.9, 27.4, -66.2, 3.1, 88.6,
               -23.5, 40.8, -2.2, 19.7, -51.3, 66.9, -14.6, 31.2]


def sweep_bits(levels, dt):
    """Bits of arbiters with the given thresholds: 1 when DIVF came later than the threshold."""
    return (np.asarray(dt)[:, None] > np.asarray(levels)[None, :]).astype(int)


def test_lookup_is_midpoints_of_sorted_thresholds():
    table = fine.lookup(GAUSSIAN_PS)
    ordered = np.sort(GAUSSIAN_PS)
    assert table.shape == (17,)
    assert table[1:16] == pytest.approx(0.5 * (ordered[:-1] + ordered[1:]), abs=1e-9)
    step = (ordered[-1] - ordered[0]) / 15
    assert table[0] == pytest.approx(ordered[0] - step / 2)
    assert table[16] == pytest.approx(ordered[-1] + step / 2)
    assert np.all(np.diff(table) > 0)


def test_lookup_from_counts_matches_thresholds():
    rng = np.random.default_rng(7)
    ordered = np.sort(GAUSSIAN_PS)
    dt = rng.uniform(ordered[0], ordered[-1], 200000)
    counts = np.searchsorted(ordered, dt)
    histogram = np.bincount(counts, minlength=17)
    table = fine.density_lookup(histogram, ordered[0], ordered[-1])
    assert table[1:16] == pytest.approx(0.5 * (ordered[:-1] + ordered[1:]), abs=0.5)


def test_span_and_step_in_both_orders():
    values = [30.0, -90.0, 10.0] + [0.0] * 13
    assert fine.span(values) == pytest.approx(120.0)
    assert fine.span(values[::-1]) == pytest.approx(120.0)
    assert fine.span([-v for v in values]) == pytest.approx(120.0)
    assert fine.mean_step(values) == pytest.approx(8.0)
    assert fine.centre(GAUSSIAN_PS) == pytest.approx(np.mean(GAUSSIAN_PS))


def test_thresholds_from_a_sweep():
    dt = np.linspace(-150, 150, 41)
    found = fine.thresholds(dt, sweep_bits(GAUSSIAN_PS, dt))
    assert found == pytest.approx(GAUSSIAN_PS, abs=3.75 + 1e-9)
    assert fine.span(found) == pytest.approx(fine.span(GAUSSIAN_PS), abs=7.5)


def test_swapped_inputs_fail():
    dt = np.linspace(-150, 150, 41)
    with pytest.raises(MeasureError):
        fine.thresholds(dt, 1 - sweep_bits(GAUSSIAN_PS, dt))


def test_threshold_outside_the_sweep_fails():
    dt = np.linspace(-50, 50, 21)
    with pytest.raises(MeasureError):
        fine.thresholds(dt, sweep_bits(GAUSSIAN_PS, dt))


def test_garbled_sweep_fails():
    dt = np.linspace(-150, 150, 41)
    bits = sweep_bits(GAUSSIAN_PS, dt)
    with pytest.raises(MeasureError):
        fine.thresholds(dt[:-1], bits)
    with pytest.raises(MeasureError):
        fine.thresholds(dt, bits[:, :15])
    uneven = dt.copy()
    uneven[20] += 6.0
    with pytest.raises(MeasureError):
        fine.thresholds(uneven, bits)
    with pytest.raises(MeasureError):
        fine.thresholds(dt, bits * 2)
    with pytest.raises(MeasureError):
        fine.lookup(GAUSSIAN_PS[:15])
    with pytest.raises(MeasureError):
        fine.lookup(GAUSSIAN_PS[:15] + [float("nan")])


def test_choose_code_closest_to_one_and_a_half_steps():
    tc = 80.0
    spans = {0: 70.0, 1: 95.0, 2: 118.0, 3: 150.0, 4: 175.0}
    assert fine.choose_code(spans, tc) == (2, True)
    reordered = dict(reversed(list(spans.items())))
    assert fine.choose_code(reordered, tc) == (2, True)
    assert fine.choose_code({5: 100.0, 6: 130.0}, tc) == (6, True)
    assert fine.choose_code({6: 130.0, 5: 100.0}, tc) == (6, True)
    assert fine.choose_code({0: 160.0, 1: 200.0}, tc) == (0, False)
    with pytest.raises(MeasureError):
        fine.choose_code(spans, 0.0)


def write_sweep(path, levels_ps, dt_ps, vdd=1.8, hold=True):
    """A wrdata file of a sweep: REFF, DIVF, CLKR, ramps, TF and arbiter outputs."""
    period, step = 20e-9, 20e-12
    t = np.arange(0, len(dt_ps) * period + 4e-9, step)
    count = len(dt_ps)

    def pulse(starts, width):
        v = np.zeros_like(t)
        for s in starts:
            v = np.maximum(v, np.clip((t - s) / step, 0, 1) * np.clip((s + width - t) / step, 0, 1))
        return vdd * v

    ref = [2e-9 + k * period for k in range(count)]
    div = [r + d * 1e-12 for r, d in zip(ref, dt_ps)]
    clock = [r + 3e-9 for r in ref]
    columns = [pulse(ref, 10e-9), pulse(div, 8e-9), pulse(clock, 8e-9), pulse(ref, 10e-9), pulse(div, 8e-9)]
    bits = sweep_bits(levels_ps, dt_ps)
    won = []
    tf = []
    for i in range(16):
        won.append(pulse([r + 0.6e-9 for r, b in zip(ref, bits[:, i]) if b], 8e-9))
        level = np.zeros_like(t)
        for k in range(count):
            level[t >= clock[k]] = bits[k, i]
        if not hold:
            level[(t > ref[count // 2] + 8e-9) & (t < clock[count // 2 + 1])] = 0
        tf.append(vdd * level)
    signals = columns + tf + won
    data = np.empty((t.size, 2 * len(signals)))
    for j, v in enumerate(signals):
        data[:, 2 * j] = t
        data[:, 2 * j + 1] = v
    np.savetxt(path, data, fmt="%.6e")


def test_sweep_file_gives_thresholds_and_margin(tmp_path):
    dt = list(np.linspace(-120, 120, 25))
    path = tmp_path / "sweep.dat"
    write_sweep(path, GAUSSIAN_PS, dt)
    result = fine.sweep(str(path), 1.8, len(dt))
    assert result["thresholds"] * 1e12 == pytest.approx(GAUSSIAN_PS, abs=5.1)
    assert result["margin"] == pytest.approx(3e-9 - 0.6e-9, abs=0.05e-9)


def test_sweep_file_with_lost_tf_fails(tmp_path):
    dt = [float(d) for d in np.linspace(-120, 120, 25)]
    path = tmp_path / "sweep.dat"
    write_sweep(path, [-100.0] * 16, dt, hold=False)
    with pytest.raises(MeasureError):
        fine.sweep(str(path), 1.8, len(dt))


def test_missing_or_short_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        fine.sweep(str(tmp_path / "absent.dat"), 1.8, 25)
    path = tmp_path / "short.dat"
    path.write_text("0 0 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        fine.sweep(str(path), 1.8, 25)
    dt = list(np.linspace(-120, 120, 25))
    write_sweep(tmp_path / "sweep.dat", GAUSSIAN_PS, dt)
    with pytest.raises(MeasureError):
        fine.sweep(str(tmp_path / "sweep.dat"), 1.8, 24)


def test_lookup_with_tied_thresholds_stays_in_order():
    # two pairs of equal thresholds, as a swept measurement with a coarse step gives
    values = [-40.0, -20.0, -20.0, -10.0, 0.0, 0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 60.0]
    table = fine.lookup(values)
    assert np.all(np.diff(table) >= 0)
    # count 2 lies between the tied thresholds -20 and -20, count 5 between 0 and 0
    assert table[2] == pytest.approx(-20.0)
    assert table[5] == pytest.approx(0.0)
    assert table[0] < -40.0 and table[16] > 60.0


# CENTRING TRIM

def sweep_hits(lo, hi, trim, unit, tc=1.0, points=200, selected=5, code=None):
    """Hits of a uniform DIV sweep over bins s-1..s+1 for thresholds spread evenly over
    [lo, hi] (in Tc, about the middle of bin s), moved by trim units of unit Tc."""
    levels = np.linspace(lo, hi, 16) + trim * unit
    rows = []
    for d in np.linspace(-1.5 * tc, 1.5 * tc, points, endpoint=False) + 1.5 * tc / points:
        level = selected - 1 if d < -0.5 * tc else selected + 1 if d > 0.5 * tc else selected
        rows.append((fine.trim_code(trim) if code is None else code, level, int(np.sum(d > levels))))
    return rows


def test_trim_code_round_trip():
    assert fine.trim_code(0) == 0
    assert fine.trim_code(5) == 5
    assert fine.trim_code(-5) == 21
    assert fine.trim_value(21) == -5
    assert fine.trim_value(16) == 0
    assert [fine.trim_value(fine.trim_code(t)) for t in range(-15, 16)] == list(range(-15, 16))
    with pytest.raises(MeasureError):
        fine.trim_code(16)
    with pytest.raises(MeasureError):
        fine.trim_value(32)


def test_centring_known_answer():
    # thresholds centred 0.3 Tc late: the trim must move them 0.3 Tc earlier, -4 units of 0.075
    hits = []
    for trim in range(-8, 3):
        hits += sweep_hits(-0.45, 1.05, trim, 0.075, points=600)
    code, trim, table = fine.centring(hits, 5)
    assert trim == -4
    assert code == 20
    assert table[0] < 0 < table[-8]
    # the other way round, and with the rows in reverse order
    hits = []
    for trim in range(-2, 9):
        hits += sweep_hits(-1.05, 0.45, trim, 0.075, points=600)
    assert fine.centring(hits[::-1], 5)[1] == 4


def test_centring_from_one_trim_and_its_step():
    # both reaches inside their bins: the balance falls by 2 * unit a unit
    hits = sweep_hits(-0.6, 1.0, 0, 0.075, points=2000)
    code, trim, table = fine.centring(hits, 5, per_unit=-2 * 0.075)
    assert trim == -3
    hits = sweep_hits(-1.0, 0.6, 0, 0.075, points=2000)
    assert fine.centring(hits, 5, per_unit=-2 * 0.075)[1] == 3
    with pytest.raises(MeasureError):
        fine.centring(hits, 5)
    with pytest.raises(MeasureError):
        fine.centring(hits, 5, per_unit=0.15)


def test_centring_reads_bins_of_the_selected_one():
    hits = sweep_hits(-0.45, 1.05, 0, 0.075, selected=3)
    table = fine.balances(hits, 3)
    assert table[0] < 0
    with pytest.raises(MeasureError):
        fine.balances(hits, 6)


def test_centring_garbled_or_missing_hits_fail(tmp_path):
    with pytest.raises(MeasureError):
        fine.centring([], 5)
    with pytest.raises(MeasureError):
        fine.centring([(0, 4, 3, 1)], 5)
    with pytest.raises(MeasureError):
        fine.centring([(0, 4, 17), (0, 6, 3)], 5)
    with pytest.raises(MeasureError):
        fine.centring([(40, 4, 3), (40, 6, 3)], 5)
    with pytest.raises(MeasureError):
        fine.centring([(0, 4, 3), (0, 5, 3)], 5)
    with pytest.raises(MeasureError):
        fine.read_hits(str(tmp_path / "absent.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("0 4 three\n")
    with pytest.raises(MeasureError):
        fine.read_hits(str(bad))
    good = tmp_path / "good.txt"
    good.write_text("# ctrim bin tf\n0 4 3\n0 6 16\n0 4 0\n0 6 5\n")
    assert fine.read_hits(str(good)) == [(0, 4, 3), (0, 6, 16), (0, 4, 0), (0, 6, 5)]
    assert fine.balances(fine.read_hits(str(good)), 5) == {0: pytest.approx(0.0)}
    assert fine.main(["centring", str(good), "--sel", "5"]) == 0
    assert fine.main(["centring", str(bad), "--sel", "5"]) == 1


def test_plan_rows(tmp_path):
    plan = tmp_path / "run.plan"
    plan.write_text("full 3 0 0\nsweep 3 0 -12.5\n")
    assert fine.read_plan(str(plan)) == [("full", 3, 0, 0.0), ("sweep", 3, 0, -12.5)]
    plan.write_text("full 3 0\n")
    with pytest.raises(MeasureError):
        fine.read_plan(str(plan))
    plan.write_text("full 3 0 early\n")
    with pytest.raises(MeasureError):
        fine.read_plan(str(plan))
    plan.write_text("fast 3 0\n")
    with pytest.raises(MeasureError):
        fine.read_plan(str(plan))


def write_stage(path, plan, levels_ps, tc_ps=80.0, unit_ps=6.0, vdd=1.8, swap=False, decide=None, lag_ps=0.0):
    """A stage file: tap, DIV, REFF, DIVF, ramps, CLKR, CLKRB, TF and arbiter outputs, with
    arbiter thresholds levels_ps about the middle of bin 5 and a trim unit of unit_ps."""
    step = 5e-12
    starts, t0 = [], 2e-9
    for kind, _, _, _ in plan:
        starts.append(t0)
        t0 += 18e-9 if kind == "full" else 5e-9
    t = np.arange(0, t0, step)
    tc = tc_ps * 1e-12

    def pulses(edges, width):
        v = np.zeros_like(t)
        for s, w in zip(edges, width):
            v = np.maximum(v, np.clip((t - s) / 50e-12, 0, 1) * np.clip((s + w - t) / 50e-12, 0, 1))
        return vdd * v

    highs = [10e-9 if p[0] == "full" else 2.5e-9 for p in plan]
    divs = [s + 0.5 * tc + p[3] + lag_ps * 1e-12 for s, p in zip(starts, plan)]
    trims = [fine.trim_value(p[2]) * unit_ps * 1e-12 for p in plan]
    reffs = [s + 0.3e-9 + x for s, x in zip(starts, trims)]
    divfs = [d + 0.3e-9 for d in divs]
    ramp = []
    for edges, slope_of in ((reffs, plan), (divfs, plan)):
        v = np.zeros_like(t)
        for e, p, h, s in zip(edges, slope_of, highs, starts):
            rate = vdd / (0.4e-9 * (1 + p[1] / 7.0))
            inside = (t >= e) & (t < s + h)
            v[inside] = np.minimum(vdd, (t[inside] - e) * rate)
        ramp.append(v)
    full = [s for s, p in zip(starts, plan) if p[0] == "full"]
    clkr = pulses([s + 4e-9 for s in full], [10e-9 for _ in full])
    clkrb = vdd - clkr
    bits = [[int((d - s - 0.5 * tc) - x > lv * 1e-12) for lv in levels_ps]
            for d, s, x in zip(divs, starts, trims)]
    decide = decide or [0.8e-9] * len(plan)
    won, tf = [], []
    for i in range(16):
        won.append(pulses([s + w for s, w, b in zip(starts, decide, bits) if b[i]],
                          [h - w - 0.1e-9 for h, w, b in zip(highs, decide, bits) if b[i]]))
        level = np.zeros_like(t)
        for s, b in zip(full, [b for b, p in zip(bits, plan) if p[0] == "full"]):
            level[t >= s + 4e-9] = b[i] * vdd
        tf.append(level)
    columns = [pulses(starts, highs), pulses(divs, [s + h - 0.2e-9 - d for s, h, d in zip(starts, highs, divs)]),
               pulses(reffs, highs), pulses(divfs, highs), ramp[0], ramp[1], clkr, clkrb] + tf + won
    if swap:
        columns[2], columns[3] = columns[3], columns[2]
    np.savetxt(path, np.column_stack([t] + columns), fmt="%.6e")
    plan_path = path.with_suffix(".plan")
    plan_path.write_text("".join(f"{p[0]} {p[1]} {p[2]} {p[3] * 1e12:.4f}\n" for p in plan))
    return str(plan_path)


def stage_plan(tc_ps=80.0, count=30):
    plan = [("full", 3, 8, 0.0), ("ramp", 7, 24, 0.0), ("ramp", 0, 0, 0.0)]
    return plan + [("sweep", 3, 0, (-1.7 + 3.4 * k / (count - 1)) * tc_ps * 1e-12) for k in range(count)]


def test_stage_known_answer(tmp_path):
    # thresholds evenly from -40 to +80 ps (centre +20 ps, a quarter Tc late): trim -3 or -4
    levels = list(np.linspace(-40, 80, 16))
    plan_path = write_stage(tmp_path / "run.dat", stage_plan(), levels)
    figures = fine.stage([(str(tmp_path / "run.dat"), plan_path)], 1.8, 80.0, 3)
    assert figures["span_ps"] == pytest.approx(120, abs=10)
    assert figures["trim_unit_pos_ps"] == pytest.approx(6.0, abs=0.5)
    assert figures["trim_unit_neg_ps"] == pytest.approx(6.0, abs=0.5)
    assert figures["ctrim_trim"] in (-3, -4)
    assert figures["ctrim_code"] == 16 - figures["ctrim_trim"]
    assert figures["cover_low_tc"] == pytest.approx(-figures["cover_high_tc"], abs=0.15)
    assert figures["clkr_skew_ps"] < 1.0
    assert figures["clkr_after_reff_ns"] == pytest.approx(3.7, abs=0.05)


def test_stage_swapped_or_garbled_fails(tmp_path):
    levels = list(np.linspace(-40, 80, 16))
    plan_path = write_stage(tmp_path / "run.dat", stage_plan(), levels, swap=True)
    with pytest.raises(MeasureError):
        fine.stage([(str(tmp_path / "run.dat"), plan_path)], 1.8, 80.0, 3)
    plan_path = write_stage(tmp_path / "run.dat", stage_plan(), levels)
    (tmp_path / "short.plan").write_text("full 3 0 0\n")
    with pytest.raises(MeasureError):
        fine.stage([(str(tmp_path / "run.dat"), str(tmp_path / "short.plan"))], 1.8, 80.0, 3)
    with pytest.raises(MeasureError):
        fine.stage([(str(tmp_path / "absent.dat"), plan_path)], 1.8, 80.0, 3)
    with pytest.raises(MeasureError):
        fine.stage([(str(tmp_path / "run.dat"), plan_path)], 1.8, 0.0, 3)
    with pytest.raises(MeasureError):
        fine.stage([(str(tmp_path / "run.dat"), plan_path)], 1.8, 80.0, 5)


def test_stage_margin_takes_the_latest_decision_in_either_order(tmp_path):
    levels = list(np.linspace(-40, 80, 16))
    plan = stage_plan()
    margins = []
    for late in (20, len(plan) - 1):
        decide = [0.8e-9] * len(plan)
        decide[late] = 1.6e-9
        plan_path = write_stage(tmp_path / "run.dat", plan, levels, decide=decide)
        margins.append(fine.stage([(str(tmp_path / "run.dat"), plan_path)], 1.8, 80.0, 3)["clkr_margin_ns"])
    # CLKR 4 ns after the tap and REFF 0.348 ns (trim +8) in the full conversion; the late
    # arbiter crosses 1.625 ns after the tap, 1.325 ns after its REFF: 3.652 - 1.325 ns
    assert margins[0] == pytest.approx(2.33, abs=0.05)
    assert margins[1] == pytest.approx(2.33, abs=0.05)


def test_brackets_on_an_uneven_grid_in_either_order():
    dt = np.array([-150.0, -70.0, -60.0, -45.0, 0.0, 60.0, 80.0, 95.0, 150.0])
    for order in (slice(None), slice(None, None, -1)):
        found, widths = fine.brackets(dt[order], sweep_bits(GAUSSIAN_PS, dt[order]))
        # lowest -66.2 between -70 and -60; highest 88.6 between 80 and 95
        assert found.min() == pytest.approx(-65.0)
        assert found.max() == pytest.approx(87.5)
        assert widths[int(np.argmin(found))] == pytest.approx(10.0)
        assert widths[int(np.argmax(found))] == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        fine.brackets(dt, 1 - sweep_bits(GAUSSIAN_PS, dt))
    with pytest.raises(MeasureError):
        fine.brackets(dt[1:], sweep_bits(GAUSSIAN_PS, dt))
    with pytest.raises(MeasureError):
        fine.brackets(np.array([0.0, 0.0]), sweep_bits(GAUSSIAN_PS, [-100.0, 100.0]))


def test_refine_widens_then_narrows_the_two_ends():
    # an arbiter already reads 1 at the lowest offset: go below it, by reach at step
    dt = np.array([-50.0, 0.0, 100.0])
    assert fine.refine(dt, sweep_bits(GAUSSIAN_PS, dt), 10.0, 30.0) == pytest.approx([-80.0, -70.0, -60.0])
    # one still reads 0 at the highest: go above it
    dt = np.array([-100.0, 0.0, 50.0])
    assert fine.refine(dt, sweep_bits(GAUSSIAN_PS, dt), 10.0, 30.0) == pytest.approx([60.0, 70.0, 80.0])
    # both ends bracketed by 40 ps: cut in thirds; then by 13.3 ps: halved at a 10 ps step
    dt = np.array([-100.0, -60.0, 60.0, 100.0])
    new = fine.refine(dt, sweep_bits(GAUSSIAN_PS, dt), 10.0, 30.0)
    assert new == pytest.approx([-260 / 3, -220 / 3, 220 / 3, 260 / 3])
    dt = np.sort(np.concatenate([dt, new]))
    new = fine.refine(dt, sweep_bits(GAUSSIAN_PS, dt), 10.0, 30.0)
    # -66.2 lies in -220/3..-60, 88.6 in 260/3..100
    assert new == pytest.approx([-200 / 3, 280 / 3])
    # a bracket of 25 ps, between two and three steps: thirds again
    dt2 = np.array([-100.0, -75.0, -50.0, 60.0, 75.0, 100.0])
    assert fine.refine(dt2, sweep_bits(GAUSSIAN_PS, dt2), 10.0, 30.0)[:2] == pytest.approx([-75 + 25 / 3, -75 + 50 / 3])
    dt = np.sort(np.concatenate([dt, new]))
    # resolved to 10 ps at both ends: nothing more, whatever the middle's spacing
    assert fine.refine(dt, sweep_bits(GAUSSIAN_PS, dt), 10.0, 30.0) == []
    with pytest.raises(MeasureError):
        fine.refine(dt, sweep_bits(GAUSSIAN_PS, dt), 0.0, 30.0)


def test_window_scales_the_brackets_about_the_pivot():
    found = np.array([-60.0, 0.0, 100.0])
    widths = np.array([10.0, 50.0, 20.0])
    # ratio 1: each bracket widened by a fifth of a step only
    points = fine.window(found, widths, 1.0, 5.0, 30.0, 20.0)
    assert min(points) == pytest.approx(-66.0) and max(points) == pytest.approx(111.0)
    # ratio 1.5 about 20 ps: -65..-55 goes to -107.5..-92.5, 90..110 to 125..155, each
    # widened by 30 * 0.5 + 1 ps
    points = fine.window(found, widths, 1.5, 5.0, 30.0, 20.0)
    assert min(points) == pytest.approx(-107.5 - 16)
    assert max(points) == pytest.approx(155 + 16)
    assert not any(-76 < p < 109 for p in points)
    assert np.max(np.diff(points)[np.diff(points) < 50]) <= 5.0 + 1e-9
    # the same ratio about -60 ps: the lowest threshold stays put, the highest moves out further
    points = fine.window(found, widths, 1.5, 5.0, 30.0, -60.0)
    assert min(points) == pytest.approx(-67.5 - 16)
    assert max(points) == pytest.approx(195 + 16)
    with pytest.raises(MeasureError):
        fine.window(found, widths, 0.0, 5.0, 30.0, 0.0)


def test_survey_resolves_a_coarse_sweep_in_later_runs(tmp_path):
    levels = list(np.linspace(-40, 80, 16))
    tc = 80.0
    plan = [("full", 3, 8, 0.0), ("ramp", 7, 24, 0.0), ("ramp", 0, 0, 0.0)]
    plan += [("sweep", 3, 0, (-1.9 + 3.8 * k / 11) * tc * 1e-12) for k in range(12)]
    runs = [(str(tmp_path / "run0.dat"), write_stage(tmp_path / "run0.dat", plan, levels))]
    # span 120 ps is 1.5 Tc at code 3; the coarse step (0.35 Tc) reads it short, so the
    # prediction may name code 4; code 3 is refined inside its brackets
    assert fine.survey(runs, 1.8, tc)["slope_choice"] in (3, 4)
    state = fine.survey(runs, 1.8, tc, code=3)
    assert state["slope_target"] == 3
    assert 0 < len(state["next"]) <= 6
    for k in range(1, 4):
        if not state["next"]:
            break
        more = [("sweep", 3, 0, dt) for dt in state["next"]]
        runs.append((str(tmp_path / f"run{k}.dat"), write_stage(tmp_path / f"run{k}.dat", more, levels)))
        state = fine.survey(runs, 1.8, tc, code=3)
    assert state["next"] == []
    assert state["span_ps"] == pytest.approx(120, abs=0.12 * tc)
    figures = fine.stage(runs, 1.8, tc, 3)
    assert figures["span_ps"] == pytest.approx(120, abs=0.12 * tc)
    assert figures["resolution_tc"] <= 0.12 + 1e-9
    assert figures["ctrim_trim"] in (-3, -4)
    # another code starts from code 3's brackets scaled by the ramps
    state = fine.survey(runs, 1.8, tc, code=5)
    assert state["slope_target"] == 5 and len(state["next"]) >= 4
    with pytest.raises(MeasureError):
        fine.survey(runs, 1.8, tc, source=6)


def test_offsets_fitted_to_the_plan_and_next_offsets_planned(tmp_path):
    levels = list(np.linspace(-40, 80, 16))
    tc = 80.0
    plan = [("full", 3, 8, 0.0), ("ramp", 7, 24, 0.0)]
    plan += [("sweep", 3, 0, (-1.9 + 3.8 * k / 9) * tc * 1e-12) for k in range(10)]
    for lag in (0.0, 12.0):
        path = tmp_path / f"lag{int(lag)}.dat"
        runs = [(str(path), write_stage(path, plan, levels, lag_ps=lag))]
        rows, (gain, offset) = fine.stage_rows(runs, 1.8, tc * 1e-12)
        assert gain == pytest.approx(1.0, abs=0.02)
        assert offset * 1e12 == pytest.approx(lag, abs=1.0)
        # the lowest threshold, -40 ps, is reached at the planned offset -40 - lag; the next
        # offsets split the planned grid's bracket around it (without the lag's correction the
        # second would fall on or past its upper end)
        grid = np.array([p[3] for p in plan[2:]]) * 1e12
        above = grid[grid > -40 - lag].min()
        below = grid[grid < -40 - lag].max()
        state = fine.survey(runs, 1.8, tc, code=3)
        low = sorted(v * 1e12 for v in state["next"])[:2]
        assert below < low[0] < low[1] < above - 1.0


def test_survey_widens_the_first_code_before_it_predicts(tmp_path):
    # the highest threshold, 130 ps, lies past the first run's last offset (1.5 Tc = 120 ps)
    levels = list(np.linspace(-40, 130, 16))
    tc = 80.0
    plan = [("full", 3, 8, 0.0), ("ramp", 7, 24, 0.0)]
    plan += [("sweep", 3, 0, (-1.5 + 3.0 * k / 7) * tc * 1e-12) for k in range(8)]
    runs = [(str(tmp_path / "run0.dat"), write_stage(tmp_path / "run0.dat", plan, levels))]
    state = fine.survey(runs, 1.8, tc, code=3, source=3)
    assert "slope_choice" not in state
    assert min(state["next"]) * 1e12 > 120 and len(state["next"]) == 2
    with pytest.raises(MeasureError):
        fine.survey(runs, 1.8, tc)
