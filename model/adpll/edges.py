import argparse
import sys

import numpy as np

from adpll.waves import MeasureError, crossings, load


def periods(t, signals, level, skip=2):
    """Whole periods and mean period of each signal's rising crossings after the first skip.

    Returns a list of (count, mean) pairs; mean is 0.0 where a signal has no whole period.
    """
    result = []
    for v in signals:
        rises = crossings(t, v, level, "rise")[skip:]
        count = max(rises.size - 1, 0)
        mean = float((rises[-1] - rises[0]) / count) if count else 0.0
        result.append((count, mean))
    return result


def restart(t, clock, ref, rstb, out, taken, level, ratios, periods_after=0):
    """The divider's restart after each release, one run a ratio in ratios, in order.

    A run starts where rstb rises; its releasing edge is the first ref rise after that. taken is
    the divider's first retiming flop, which falls on the clock rise that takes ref high; that
    rise starts the count. For each run: lead (from the releasing ref rise to the next clock
    rise), first_count (clock rises before the first output rise, from the taking rise on, that
    rise included), offset (first output rise - ref rise - ratio clock periods, in clock
    periods), delay (first output rise less the clock rise before it), capture (offset less
    delay: the clock rise that raises the first output, less ratio clock periods, after the ref
    rise, in clock periods), and the clock rises and high share of each of periods_after whole
    output periods that follow, all before rstb falls again. A run with no output rise has
    first_count 0 and offset, delay and capture nan, and a period not seen counts 0. Raises
    MeasureError where a run has no reference edge or no take of it to judge.
    """
    clock_rises = crossings(t, clock, level, "rise")
    if clock_rises.size < 3:
        raise MeasureError("the clock does not toggle")
    period = float(np.median(np.diff(clock_rises)))
    releases = crossings(t, rstb, level, "rise")
    holds = crossings(t, rstb, level, "fall")
    ref_rises = crossings(t, ref, level, "rise")
    out_rises = crossings(t, out, level, "rise")
    out_falls = crossings(t, out, level, "fall")
    taken_falls = crossings(t, taken, level, "fall")
    if releases.size != len(ratios):
        raise MeasureError(f"{releases.size} releases for {len(ratios)} ratios")
    runs = []
    for start, ratio in zip(releases, ratios):
        later = holds[holds > start]
        end = later[0] if later.size else t[-1]
        refs = ref_rises[(ref_rises > start) & (ref_rises < end)]
        if refs.size == 0:
            raise MeasureError(f"no reference rise in the run released at {start:g}")
        edge = refs[0]
        takes = taken_falls[(taken_falls > edge) & (taken_falls < end)]
        if takes.size == 0:
            raise MeasureError(f"the retiming flop never takes the reference rise at {edge:g}")
        before = clock_rises[clock_rises < takes[0]]
        after = clock_rises[clock_rises > edge]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no clock rise around the reference rise at {edge:g}")
        rises = out_rises[(out_rises > edge) & (out_rises < end)]
        run = {"ratio": ratio, "lead": float(after[0] - edge), "first_count": 0,
               "offset": float("nan"), "delay": float("nan"), "capture": float("nan"),
               "counts": [], "shares": []}
        if rises.size:
            first = rises[0]
            run["first_count"] = int(np.count_nonzero((clock_rises >= before[-1]) & (clock_rises < first)))
            run["delay"] = float(first - clock_rises[clock_rises < first][-1])
            run["offset"] = float((first - edge - ratio * period) / period)
            run["capture"] = run["offset"] - run["delay"] / period
        # a divider that is stuck or slow leaves periods unseen: a count of 0, never an error
        for k in range(periods_after):
            if k + 1 < rises.size:
                a, b = rises[k], rises[k + 1]
                run["counts"].append(int(np.count_nonzero((clock_rises >= a) & (clock_rises < b))))
                inside = out_falls[(out_falls > a) & (out_falls < b)]
                run["shares"].append(float((inside[0] - a) / (b - a)) if inside.size == 1 else float("nan"))
            else:
                run["counts"].append(0)
                run["shares"].append(float("nan"))
        runs.append(run)
    return {"period": period, "runs": runs}


# The divider's first DIV rise comes ratio clock periods after the clock rise that took REF:
# ratio + 1 clock rises from that rise on, which the first count holds at every release phase.
FIRST_COUNT_EXTRA = 1
# The clock rise that raises the first DIV lies 0 to 1 clock period after ratio periods from its
# REF rise (the taking rise follows REF within a period). The first retiming flop samples after
# the divider's clock buffer, so a REF rise shortly after a clock rise is taken by that rise
# (in the div bench, 94 ps or 0.19 period after it at tt, 159 ps or 0.23 at slow, 91 ps or
# 0.25 at fast): the window reaches half a period before, and a quarter period after for a
# late resolve.
CAPTURE_WINDOW = (-0.5, 1.25)


def restart_summary(result, window=(80e-12, 170e-12), extra=FIRST_COUNT_EXTRA, capture=CAPTURE_WINDOW):
    """Verdicts on restart(): ok, first counts, offsets, leads and their coverage of a cycle.

    first_ok: every first count equals its ratio + extra, the same at every release phase;
    window_ok: every capture lies within capture (periods), so the first rise sits where the
    design puts it against its REF rise; ratio_ok: every later period counts its ratio with one
    fall inside; gap: the widest gap between leads around one clock cycle, in periods;
    in_window: a lead lies within window (seconds before the clock rise). A run with no output
    rise fails first_ok and window_ok.
    """
    runs = result["runs"]
    period = result["period"]
    leads = sorted(run["lead"] % period for run in runs)
    gaps = [b - a for a, b in zip(leads, leads[1:])] + [leads[0] + period - leads[-1]]
    shares = [s for run in runs for s in run["shares"]]
    delays = [run["delay"] for run in runs if run["delay"] == run["delay"]]
    first_ok = all(run["first_count"] == run["ratio"] + extra for run in runs)
    # False for a nan capture
    window_ok = all(capture[0] <= run["capture"] <= capture[1] for run in runs)
    ratio_ok = all(c == run["ratio"] for run in runs for c in run["counts"]) and all(s == s for s in shares)
    summary = {"first_ok": int(first_ok), "window_ok": int(window_ok), "ratio_ok": int(ratio_ok),
               "offset_min": float(np.nanmin([run["offset"] for run in runs] + [np.inf])),
               "offset_max": float(np.nanmax([run["offset"] for run in runs] + [-np.inf])),
               "capture_min": float(np.nanmin([run["capture"] for run in runs] + [np.inf])),
               "capture_max": float(np.nanmax([run["capture"] for run in runs] + [-np.inf])),
               "gap": max(gaps) / period,
               "in_window": int(any(window[0] <= lead <= window[1] for lead in leads)),
               "delay": float(np.mean(delays)) if delays else float("nan")}
    if shares and ratio_ok:
        summary["duty_min"] = min(shares)
        summary["duty_max"] = max(shares)
    return summary


def word(t, bits, level, at):
    """Binary word of bits (least significant first) sampled at each time in at."""
    value = np.zeros(len(at), dtype=int)
    for weight, bit in enumerate(bits):
        value += (np.interp(at, t, bit) >= level).astype(int) << weight
    return value


def latched_count(t, clock, ref, bits, level, sample=10e-9, width=None, slack=0):
    """Check a counter latched once a reference period.

    For every reference rise but the first, the word read at rise + sample, minus the word of
    the previous period, modulo 2**width, must equal the clock rises in the previous reference
    period, within slack counts, and their sum must equal the sum of those within slack too
    (a reference edge on the counter's retiming edge moves one count to the next period).
    Returns ok, the differences, the expected counts, and settle: the latest change of any bit
    after a reference rise, over every reference period.
    """
    width = len(bits) if width is None else width
    ref_rises = crossings(t, ref, level, "rise")
    ref_rises = ref_rises[ref_rises + sample <= t[-1]]
    if ref_rises.size < 3:
        raise MeasureError(f"only {ref_rises.size} reference periods with a read point")
    clock_rises = crossings(t, clock, level, "rise")
    words = word(t, bits, level, ref_rises + sample)
    differences = [int((b - a) % (1 << width)) for a, b in zip(words[:-1], words[1:])]
    expected = [int(np.count_nonzero((clock_rises >= a) & (clock_rises < b)))
                for a, b in zip(ref_rises[:-1], ref_rises[1:])]
    if min(expected) == 0:
        raise MeasureError("a reference period holds no clock rise")
    ends = np.append(ref_rises[1:], t[-1])
    settle = 0.0
    changes = [crossings(t, bit, level, "both") for bit in bits]
    for start, stop in zip(ref_rises[1:], ends[1:]):
        for edges in changes:
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size:
                settle = max(settle, float(inside[-1] - start))
    ok = int(all(abs(d - e) <= slack for d, e in zip(differences, expected))
             and abs(sum(differences) - sum(expected)) <= slack)
    return {"ok": ok, "differences": differences, "expected": expected, "settle": settle}


def runts(t, out, level, period, share=0.4, low=0.1, high=0.9):
    """Pulses of out, high or low, shorter than share of period, and swings that miss a rail.

    Returns runts (count of short pulses and partial swings), shortest (the shortest pulse as
    a share of period) and gaps (low stretches longer than 1.5 periods). Only pulses bounded
    by two crossings are judged, so the stretches cut by the run's ends are left out.
    """
    vdd = level * 2
    edges = crossings(t, out, level, "both")
    if edges.size < 4:
        raise MeasureError("the output has fewer than four edges")
    widths = np.diff(edges)
    short = int(np.count_nonzero(widths < share * period))
    starts_high = np.interp(edges[0] + widths[0] / 2, t, out) > level
    # a whole pulse crosses its guard level exactly twice; a bump or a missed rail changes that
    guards = [crossings(t, out, high * vdd, "both"), crossings(t, out, low * vdd, "both")]
    partial = 0
    for k, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        guard = guards[(k + (0 if starts_high else 1)) % 2]
        if np.count_nonzero((guard > start) & (guard < stop)) != 2:
            partial += 1
    lows = widths[1::2] if starts_high else widths[0::2]
    gaps = int(np.count_nonzero(lows > 1.5 * period))
    return {"runts": short + partial, "shortest": float(widths.min() / period), "gaps": gaps}


def transition(t, v, vdd, edge, low=0.2, high=0.8):
    """Mean 20-80 % rise or fall time over every whole edge."""
    a = crossings(t, v, low * vdd, edge)
    b = crossings(t, v, high * vdd, edge)
    start, stop = (a, b) if edge == "rise" else (b, a)
    times = []
    for s in start:
        after = stop[stop > s]
        if after.size:
            times.append(after[0] - s)
    if len(times) < 2:
        raise MeasureError(f"fewer than two whole {edge} edges")
    times = np.asarray(times)
    if np.any(times > 0.5 * np.median(np.diff(start))):
        raise MeasureError(f"a {edge} edge lasts longer than half a period")
    return float(times.mean())


def duty_share(t, v, level):
    """Mean share of the period spent high, over the whole periods of a clean clock."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    shares = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise MeasureError("the stretch is not a clean clock")
        shares.append((inside[0] - a) / (b - a))
    if not shares:
        raise MeasureError("the stretch holds no whole period")
    return float(np.mean(shares))


def _window(t, values, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return t[keep], [v[keep] for v in values]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adpll.edges")
    sub = parser.add_subparsers(dest="check", required=True)
    two = sub.add_parser("count", help="file: clock, reference, bits least significant first")
    two.add_argument("--sample", type=float, default=10e-9)
    two.add_argument("--slack", type=int, default=0, help="counts a period may move to the next")
    four = sub.add_parser("periods", help="file: one or more clocks")
    four.add_argument("--skip", type=int, default=2)
    five = sub.add_parser("restart", help="file: clock, reference, reset, divider output, first retiming flop")
    five.add_argument("--ratios", type=int, nargs="+", required=True, help="the ratio of each run, in order")
    five.add_argument("--periods", type=int, default=0, help="whole output periods judged after the first rise")
    three = sub.add_parser("gate", help="file: clock in, gated clock out")
    three.add_argument("--from", dest="start", type=float, default=0.0)
    three.add_argument("--steady", type=float, nargs=2, required=True,
                       help="start and stop of a stretch with the gate open, for edges and duty")
    for each in (two, three, four, five):
        each.add_argument("--vdd", type=float, required=True)
        each.add_argument("file")
    args = parser.parse_args(argv)
    level = args.vdd / 2
    try:
        if args.check == "periods":
            t, signals = load(args.file)
            found = periods(t, signals, level, args.skip)
            for index, (count, mean) in enumerate(found):
                print(f"signal {index}: {count} periods, mean {1e9 * mean:.5f} ns")
            fewest = min(count for count, _ in found)
            means = [mean for _, mean in found]
            print(f"fewest_periods = {fewest}")
            print(f"shortest_ns = {1e9 * min(means):.6f}" if fewest else "shortest_ns = 0")
            print(f"longest_ns = {1e9 * max(means):.6f}" if fewest else "longest_ns = 0")
        elif args.check == "restart":
            t, signals = load(args.file, 5)
            result = restart(t, *signals, level, args.ratios, args.periods)
            for index, run in enumerate(result["runs"]):
                print(f"run {index}: N {run['ratio']} lead {1e12 * run['lead']:.1f} ps first count "
                      f"{run['first_count']} offset {run['offset']:+.3f} capture {run['capture']:+.3f} periods counts "
                      + " ".join(str(c) for c in run["counts"])
                      + " duty " + " ".join(f"{100 * s:.2f}" for s in run["shares"]))
            summary = restart_summary(result)
            print(f"clock_period_ps = {1e12 * result['period']:.3f}")
            for key in ("first_ok", "window_ok", "ratio_ok", "in_window"):
                print(f"{key} = {summary[key]}")
            print(f"offset_min = {summary['offset_min']:.4f}")
            print(f"offset_max = {summary['offset_max']:.4f}")
            print(f"capture_min = {summary['capture_min']:.4f}")
            print(f"capture_max = {summary['capture_max']:.4f}")
            print(f"lead_gap = {summary['gap']:.4f}")
            if summary["delay"] == summary["delay"]:
                print(f"clk_to_div_ps = {1e12 * summary['delay']:.2f}")
            if "duty_min" in summary:
                print(f"duty_min_pct = {100 * summary['duty_min']:.3f}")
                print(f"duty_max_pct = {100 * summary['duty_max']:.3f}")
        elif args.check == "count":
            t, signals = load(args.file)
            if len(signals) < 3:
                raise MeasureError(f"{args.file} holds {len(signals)} signals, expected clock, reference and bits")
            result = latched_count(t, signals[0], signals[1], signals[2:], level, args.sample,
                                   slack=args.slack)
            print("differences " + " ".join(str(c) for c in result["differences"]))
            print("expected " + " ".join(str(c) for c in result["expected"]))
            print(f"count_ok = {result['ok']}")
            print(f"cnt_settle_ns = {1e9 * result['settle']:.4f}")
        else:
            t, (clock, out) = load(args.file, 2)
            t, (clock, out) = _window(t, [clock, out], args.start, t[-1])
            rises = crossings(t, clock, level, "rise")
            if rises.size < 3:
                raise MeasureError("the input clock has fewer than three rises")
            period = float(np.median(np.diff(rises)))
            result = runts(t, out, level, period)
            print(f"runts = {result['runts']}")
            print(f"shortest_pulse_pct = {100 * result['shortest']:.3f}")
            print(f"gaps = {result['gaps']}")
            ts, (steady_in, steady) = _window(t, [clock, out], *args.steady)
            print(f"rise_ps = {1e12 * transition(ts, steady, args.vdd, 'rise'):.2f}")
            print(f"fall_ps = {1e12 * transition(ts, steady, args.vdd, 'fall'):.2f}")
            print(f"duty_pct = {100 * duty_share(ts, steady, level):.3f}")
            print(f"duty_in_pct = {100 * duty_share(ts, steady_in, level):.3f}")
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
