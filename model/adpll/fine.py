"""Fine TDC: arbiter thresholds from a swept-offset transient, calibration choice and look-up."""

import argparse
import sys

import numpy as np

from adpll import waves
from adpll.waves import MeasureError

ARBITERS = 16
SPAN_TARGET_TC = 1.5
SPAN_WINDOW_TC = (1.2, 1.8)

# Columns of a sweep file, in the order the bench writes them.
SWEEP_COLUMNS = ["reff", "divf", "clkr", "rampref", "rampdiv"] + \
    [f"tf{i}" for i in range(ARBITERS)] + [f"won{i}" for i in range(ARBITERS)]


def thresholds(dt, bits):
    """Flip point of each arbiter from offsets dt (one per conversion) and bits[conversion, arbiter].

    dt must rise by an even step; a straight line is fitted to it, because edge times read from a
    simulation with coarse time steps scatter by a few ps. A clean step from 0 to 1 gives the
    midpoint between the last 0 and the first 1; a ragged one gives the same count-based
    estimate (offset of the first conversion, plus one step for every 0, less half a step).
    """
    dt = np.asarray(dt, float)
    bits = np.asarray(bits)
    if dt.ndim != 1 or dt.size < 4 or bits.shape != (dt.size, ARBITERS):
        raise MeasureError(f"need at least 4 conversions of {ARBITERS} bits, got dt {dt.shape}, bits {bits.shape}")
    if not np.all(np.isfinite(dt)) or not np.isin(bits, (0, 1)).all():
        raise MeasureError("offsets must be finite and bits 0 or 1")
    index = np.arange(dt.size)
    step, first = np.polyfit(index, dt, 1)
    if step <= 0 or np.max(np.abs(dt - (first + step * index))) > 0.4 * step:
        raise MeasureError("offsets do not rise by an even step")
    dt = first + step * index
    found = []
    for i in range(ARBITERS):
        column = bits[:, i].astype(int)
        if column[0] != 0 or column[-1] != 1:
            raise MeasureError(f"arbiter {i} does not flip inside the sweep "
                               f"({dt[0]:.4g} to {dt[-1]:.4g}): widen it")
        zeros = int(np.count_nonzero(column == 0))
        found.append(dt[0] + step * (zeros - 0.5))
    return np.array(found)


def span(values):
    values = np.asarray(values, float)
    return float(values.max() - values.min())


def mean_step(values):
    return span(values) / (ARBITERS - 1)


def centre(values):
    return float(np.mean(values))


def choose_code(spans, tc):
    """Calibration choice: the slope code whose span is closest to 1.5 Tc.

    spans maps code -> span. Returns (code, within) with within True when that span lies
    inside 1.2 to 1.8 Tc.
    """
    if tc <= 0 or not spans:
        raise MeasureError("need a positive Tc and at least one span")
    code = min(spans, key=lambda c: (abs(spans[c] - SPAN_TARGET_TC * tc), c))
    low, high = SPAN_WINDOW_TC
    return code, bool(low * tc <= spans[code] <= high * tc)


def density_lookup(histogram, low, high):
    """17-entry look-up from a histogram of TF counts for an offset uniform over [low, high].

    Code c spans the offsets between the cumulative shares before and after it; its value is
    the middle of that range. Counts that never occur below the first count seen, or above the
    last (0 and 16 inside the span), are put half a mean step beyond the ends; one that never
    occurs between two seen counts (thresholds that tie) stands where the tie is.
    """
    histogram = np.asarray(histogram, float)
    if histogram.shape != (ARBITERS + 1,) or np.any(histogram < 0) or histogram.sum() <= 0:
        raise MeasureError(f"histogram must hold {ARBITERS + 1} non-negative counts")
    if not high > low:
        raise MeasureError("the offset range is empty")
    edges = low + (high - low) * np.concatenate(([0.0], np.cumsum(histogram))) / histogram.sum()
    values = 0.5 * (edges[:-1] + edges[1:])
    half = 0.5 * (high - low) / (ARBITERS - 1)
    seen = np.flatnonzero(histogram > 0)
    values[:seen[0]] = low - half
    values[seen[-1] + 1:] = high + half
    return values


def lookup(values):
    """Look-up for a known set of thresholds: the histogram of counts over their span."""
    ordered = np.sort(np.asarray(values, float))
    if ordered.shape != (ARBITERS,) or not np.all(np.isfinite(ordered)):
        raise MeasureError(f"need {ARBITERS} finite thresholds")
    histogram = np.zeros(ARBITERS + 1)
    histogram[1:ARBITERS] = np.diff(ordered)
    return density_lookup(histogram, ordered[0], ordered[-1])


def read_sweep(path):
    t, signals = waves.load(path, columns=len(SWEEP_COLUMNS))
    return t, dict(zip(SWEEP_COLUMNS, signals))


def conversions(t, signals, vdd, count):
    """Per conversion: REFF and DIVF rise times at VDD/2 and CLKR's rise after REFF."""
    half = vdd / 2
    ref = waves.crossings(t, signals["reff"], half, "rise")
    div = waves.crossings(t, signals["divf"], half, "rise")
    clock = waves.crossings(t, signals["clkr"], half, "rise")
    if ref.size != count or div.size != count:
        raise MeasureError(f"expected {count} REFF and DIVF edges, found {ref.size} and {div.size}")
    clocks = []
    for k in range(count):
        after = clock[clock > ref[k]]
        if after.size == 0 or (k + 1 < count and after[0] > ref[k + 1]):
            raise MeasureError(f"no CLKR edge in conversion {k}")
        clocks.append(after[0])
    return ref, div, np.array(clocks)


def retimed(t, signals, ref, clock, vdd):
    """Bits each conversion leaves in TF, checked against the arbiters, and the latest decision.

    TF must equal the arbiter's decision just before CLKR, right after CLKR and just before the
    next REFF edge; any other TF fails. Returns bits[conversion, arbiter] and the least time
    from an arbiter's last change to CLKR (negative when one changed after CLKR).
    """
    half = vdd / 2
    count = ref.size
    period = float(np.median(np.diff(ref))) if count > 1 else 20e-9
    bits = np.zeros((count, ARBITERS), int)
    latest = -np.inf
    for k in range(count):
        held_at = ref[k + 1] - 0.1e-9 if k + 1 < count else ref[k] + period - 0.1e-9
        window = (t > ref[k]) & (t < clock[k] + 0.5e-9)
        for i in range(ARBITERS):
            won = signals[f"won{i}"]
            decided = np.interp(clock[k] - 0.05e-9, t, won) > half
            captured = np.interp(clock[k] + 0.5e-9, t, signals[f"tf{i}"]) > half
            held = np.interp(held_at, t, signals[f"tf{i}"]) > half
            if captured != decided or held != decided:
                raise MeasureError(f"TF{i} in conversion {k} does not hold the arbiter's decision")
            bits[k, i] = int(held)
            edges = waves.crossings(t[window], won[window], half, "both")
            if edges.size:
                latest = max(latest, float(edges.max() - clock[k]))
    return bits, (-latest if np.isfinite(latest) else None)


def sweep(path, vdd, count):
    """Thresholds (s), offsets, CLKR margin and CLKR timing of one sweep file."""
    t, signals = read_sweep(path)
    ref, div, clock = conversions(t, signals, vdd, count)
    bits, margin = retimed(t, signals, ref, clock, vdd)
    dt = div - ref
    return {"dt": dt, "thresholds": thresholds(dt, bits), "margin": margin, "clock": clock - ref}


def ramps(path, vdd, count):
    """Ramp time from 30 % to 50 % of VDD on both slope buffers, one value per conversion."""
    t, signals = read_sweep(path)
    ref, div, clock = conversions(t, signals, vdd, count)
    retimed(t, signals, ref, clock, vdd)
    times = {}
    for name in ("rampref", "rampdiv"):
        low = waves.crossings(t, signals[name], 0.3 * vdd, "rise")
        mid = waves.crossings(t, signals[name], 0.5 * vdd, "rise")
        if low.size != count or mid.size != count:
            raise MeasureError(f"{name} crosses {low.size} and {mid.size} times, expected {count}")
        times[name] = mid - low
    return 0.5 * (times["rampref"] + times["rampdiv"]), clock - ref


def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adpll.fine")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sweep", help="thresholds of one swept-offset transient")
    one.add_argument("path")
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--conversions", type=int, required=True)
    ramp = commands.add_parser("ramps", help="ramp time of each conversion")
    ramp.add_argument("path")
    ramp.add_argument("--vdd", type=float, required=True)
    ramp.add_argument("--conversions", type=int, required=True)
    table = commands.add_parser("lookup", help="17-entry look-up from 16 thresholds (ps)")
    table.add_argument("thresholds", type=float, nargs="+")
    choose = commands.add_parser("choose", help="slope code from spans (ps), one per code")
    choose.add_argument("--tc", type=float, required=True)
    choose.add_argument("spans", nargs="+", help="CODE=SPAN")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            result = sweep(args.path, args.vdd, args.conversions)
            for i, value in enumerate(result["thresholds"]):
                _print(f"threshold_ps_{i}", value * 1e12)
            values = result["thresholds"] * 1e12
            _print("span_ps", span(values))
            _print("step_mean_ps", mean_step(values))
            _print("centre_ps", centre(values))
            _print("dt_first_ps", result["dt"][0] * 1e12)
            _print("dt_last_ps", result["dt"][-1] * 1e12)
            _print("clkr_after_reff_ns", float(np.min(result["clock"])) * 1e9)
            if result["margin"] is None:
                raise MeasureError("no arbiter decided in the sweep")
            _print("clkr_margin_ns", result["margin"] * 1e9)
        elif args.command == "ramps":
            times, clock = ramps(args.path, args.vdd, args.conversions)
            for k, value in enumerate(times):
                _print(f"ramp_ps_{k}", value * 1e12)
            for k, value in enumerate(clock):
                _print(f"clkr_after_reff_ns_{k}", value * 1e9)
        elif args.command == "lookup":
            for c, value in enumerate(lookup(args.thresholds)):
                _print(f"lookup_ps_{c}", value)
        elif args.command == "choose":
            spans = {}
            for item in args.spans:
                code, _, value = item.partition("=")
                try:
                    spans[int(code)] = float(value)
                except ValueError:
                    raise MeasureError(f"not CODE=SPAN: {item!r}") from None
            code, within = choose_code(spans, args.tc)
            _print("slope_code", code)
            _print("slope_within", int(within))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
