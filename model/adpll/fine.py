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


def checked_bits(dt, bits, least):
    """Offsets and arbiter bits of at least least conversions, as arrays, or MeasureError."""
    dt = np.asarray(dt, float)
    bits = np.asarray(bits)
    if dt.ndim != 1 or dt.size < least or bits.shape != (dt.size, ARBITERS):
        raise MeasureError(f"need at least {least} conversions of {ARBITERS} bits, got dt {dt.shape}, bits {bits.shape}")
    if not np.all(np.isfinite(dt)) or not np.isin(bits, (0, 1)).all():
        raise MeasureError("offsets must be finite and bits 0 or 1")
    return dt, bits


def thresholds(dt, bits):
    """Flip point of each arbiter from offsets dt (one per conversion) and bits[conversion, arbiter].

    dt must rise by an even step; a straight line is fitted to it, because edge times read from a
    simulation with coarse time steps scatter by a few ps. A clean step from 0 to 1 gives the
    midpoint between the last 0 and the first 1; a ragged one gives the same count-based
    estimate (offset of the first conversion, plus one step for every 0, less half a step).
    """
    dt, bits = checked_bits(dt, bits, 4)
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


# CENTRING TRIM
# CTRIM4 low puts the magnitude CTRIM0..3 (units of the half stage) on the reference side, so
# REFF comes later and the thresholds move later (positive trim); high puts it on the DIV side.
TRIM_MAX = 15


def trim_code(trim):
    """CTRIM word (0..31) of a signed trim in units; zero trim is code 0."""
    trim = int(trim)
    if abs(trim) > TRIM_MAX:
        raise MeasureError(f"trim {trim} is outside +/-{TRIM_MAX} units")
    return trim if trim >= 0 else 16 - trim


def trim_value(code):
    """Signed trim in units of a CTRIM word."""
    code = int(code)
    if not 0 <= code <= 31:
        raise MeasureError(f"CTRIM word {code} is not 0..31")
    return code & 15 if code < 16 else -(code & 15)


def balances(hits, selected):
    """Per trim (signed units): the share of hits in bin s-1 with 0 < TF < 16 less that share
    in bin s+1. hits: (CTRIM word, coarse bin, TF count) rows taken with SEL held on bin s."""
    counts = {}
    for row in hits:
        if len(row) != 3:
            raise MeasureError(f"a hit is (ctrim, bin, tf), not {row!r}")
        code, level, count = (int(v) for v in row)
        if not 0 <= count <= ARBITERS:
            raise MeasureError(f"TF count {count} is not 0..{ARBITERS}")
        trim = trim_value(code)
        side = level - selected
        if side not in (-1, 1):
            continue
        entry = counts.setdefault(trim, {-1: [0, 0], 1: [0, 0]})
        entry[side][0] += 1
        entry[side][1] += int(0 < count < ARBITERS)
    result = {}
    for trim, entry in counts.items():
        if entry[-1][0] == 0 or entry[1][0] == 0:
            raise MeasureError(f"trim {trim}: no hits in bin {selected - 1} or {selected + 1}")
        result[trim] = entry[-1][1] / entry[-1][0] - entry[1][1] / entry[1][0]
    if not result:
        raise MeasureError(f"no hits in bins {selected - 1} and {selected + 1}")
    return result


def centring(hits, selected, per_unit=None):
    """Calibration of the centring trim: the CTRIM word that balances the fine stage's reach
    into bin s - 1 against its reach into bin s + 1 (hits with 0 < TF < 16 in each).

    A positive balance (more reach into s - 1) asks for a later REFF, a positive trim. With
    trims on both sides of the balance, the zero is interpolated between the two nearest that
    bracket it; with one trim, per_unit (the balance's change for one unit, negative) gives
    the step. Returns (CTRIM word, signed trim, {trim: balance}).
    """
    table = balances(hits, selected)
    trims = sorted(table)
    zero = None
    balanced = [t for t in trims if table[t] == 0]
    if balanced and (per_unit is None or len(trims) > 1):
        zero = min(balanced, key=abs)
    for low, high in zip(trims[:-1], trims[1:]):
        if zero is not None:
            break
        a, b = table[low], table[high]
        if a >= 0 >= b and a != b:
            zero = low + (high - low) * a / (a - b)
            break
    if zero is None:
        if per_unit is None or not per_unit < 0:
            raise MeasureError("the balances do not change sign over the trims given, and no "
                               f"negative step per unit was given: {table}")
        nearest = min(trims, key=lambda t: (abs(table[t]), abs(t)))
        zero = nearest - table[nearest] / per_unit
    trim = int(np.clip(np.floor(zero + 0.5), -TRIM_MAX, TRIM_MAX))
    return trim_code(trim), trim, table


def read_hits(path):
    """Rows 'ctrim bin tf' of a hit file ('#' starts a comment)."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 3:
            raise MeasureError(f"{path}:{number}: expected 'ctrim bin tf', got {line!r}")
        try:
            rows.append(tuple(int(v) for v in text))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not integers: {line!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no hits")
    return rows


# THE STAGE THROUGH THE SELECTOR
# Columns of a stage file (wrdata with one time column), in the order the bench writes them.
STAGE_COLUMNS = ["tap", "div", "reff", "divf", "rampref", "rampdiv", "clkr", "clkrb"] + \
    [f"tf{i}" for i in range(ARBITERS)] + [f"won{i}" for i in range(ARBITERS)]
SELECTED = 5
GRID = 300


def read_plan(path):
    """Rows 'kind slope ctrim dt_ps' of a run plan, one a conversion; kind is full, ramp, unit or
    sweep, and dt_ps the planned DIV offset from the middle of bin 5."""
    plan = []
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 4 or parts[0] not in ("full", "ramp", "unit", "sweep"):
            raise MeasureError(f"not a plan row: {line!r}")
        try:
            plan.append((parts[0], int(parts[1]), int(parts[2]), float(parts[3])))
        except ValueError:
            raise MeasureError(f"not a plan row: {line!r}") from None
    if not plan:
        raise MeasureError(f"{path} holds no conversions")
    return plan


def read_stage(path):
    try:
        data = np.array(open(path).read().split(), float)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    width = len(STAGE_COLUMNS) + 1
    if data.size < 2 * width or data.size % width:
        raise MeasureError(f"{path} does not hold rows of {width} numbers")
    data = data.reshape(-1, width)
    t = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path} has a non-finite value or a time that does not rise")
    return t, dict(zip(STAGE_COLUMNS, data[:, 1:].T))


def _one(times, low, high, what):
    inside = times[(times > low) & (times < high)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} {what} edges in one conversion, expected 1")
    return float(inside[0])


def stage_conversions(t, signals, plan, vdd):
    """Per conversion: edge times, ramp time, the arbiters' decisions at the end of the high
    phase, and for full conversions CLKR, CLKRB and TF. Every arbiter must have decided."""
    half = vdd / 2
    rises = waves.crossings(t, signals["tap"], half, "rise")
    falls = waves.crossings(t, signals["tap"], half, "fall")
    if rises.size != len(plan) or falls.size != len(plan):
        raise MeasureError(f"{rises.size} tap edges for a plan of {len(plan)} conversions")
    edge = {name: waves.crossings(t, signals[name], half, "rise") for name in ("div", "reff", "divf")}
    div_falls = waves.crossings(t, signals["div"], half, "fall")
    clock_rise = waves.crossings(t, signals["clkr"], half, "rise")
    clock_fall = waves.crossings(t, signals["clkr"], half, "fall")
    bar_rise = waves.crossings(t, signals["clkrb"], half, "rise")
    bar_fall = waves.crossings(t, signals["clkrb"], half, "fall")
    out = []
    for k, (kind, slope, ctrim, planned) in enumerate(plan):
        start, stop = rises[k], falls[k]
        end = rises[k + 1] if k + 1 < len(plan) else t[-1]
        row = {"kind": kind, "slope": slope, "ctrim": ctrim, "planned": planned * 1e-12, "tap": start}
        for name in ("div", "reff", "divf"):
            row[name] = _one(edge[name], start - 2e-9, stop, name)
        ramp = []
        for name in ("rampref", "rampdiv"):
            window = (t > start) & (t < stop)
            low = waves.crossings(t[window], signals[name][window], 0.3 * vdd, "rise")
            mid = waves.crossings(t[window], signals[name][window], 0.5 * vdd, "rise")
            if low.size != 1 or mid.size != 1:
                raise MeasureError(f"{name} does not ramp once in conversion {k}")
            ramp.append(mid[0] - low[0])
        row["ramp"] = float(np.mean(ramp))
        # the arbiters hold their decisions until DIV falls
        ends = div_falls[(div_falls > row["div"]) & (div_falls < end)]
        if ends.size == 0:
            raise MeasureError(f"DIV does not fall in conversion {k}")
        hold = min(stop, float(ends[0]))
        at = hold - 0.05e-9
        bits = []
        latest = -np.inf
        window = (t > start) & (t < hold)
        for i in range(ARBITERS):
            won = signals[f"won{i}"]
            level = np.interp(at, t, won)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"arbiter {i} has not decided at the end of conversion {k}")
            bits.append(int(level > half))
            changes = waves.crossings(t[window], won[window], half, "both")
            if changes.size:
                latest = max(latest, float(changes.max()))
        row["bits"] = bits
        row["latest"] = latest
        if kind == "full":
            up = _one(clock_rise, start, stop, "CLKR rising")
            down = _one(bar_fall, start, stop, "CLKRB falling")
            back = _one(clock_fall, stop, end, "CLKR falling")
            again = _one(bar_rise, stop, end, "CLKRB rising")
            row["clkr"] = up
            row["skew"] = max(abs(up - down), abs(back - again))
            for i in range(ARBITERS):
                decided = np.interp(up - 0.05e-9, t, signals[f"won{i}"]) > half
                captured = np.interp(up + 0.5e-9, t, signals[f"tf{i}"]) > half
                held = np.interp(end - 0.1e-9, t, signals[f"tf{i}"]) > half
                if captured != decided or held != decided:
                    raise MeasureError(f"TF{i} in conversion {k} does not hold the arbiter's decision")
        out.append(row)
    return out


# SWEEPS WITH UNEVEN OFFSETS
# Only the lowest and highest thresholds set the span, the step, the cover and the centring trim
# (a hit with 0 < TF < 16 lies between them), so a run resolves those two to RESOLUTION_TC and
# leaves the others at the spacing of the conversions that bracket them.
RESOLUTION_TC = 0.15
MARGIN_TC = 0.2


def brackets(dt, bits):
    """Each arbiter's threshold from conversions at distinct offsets dt, in any order: with its
    conversions sorted by offset, the arbiter reads 0 in the first z of them, and the threshold
    is the midpoint of offsets z - 1 and z (on an even grid, the estimate of thresholds()).
    Returns (thresholds, bracket widths). The lowest offset must read 0 and the highest 1."""
    dt, bits = checked_bits(dt, bits, 2)
    order = np.argsort(dt)
    dt, bits = dt[order], bits[order].astype(int)
    if np.any(np.diff(dt) <= 0):
        raise MeasureError("two conversions share an offset")
    found, widths = [], []
    for i in range(ARBITERS):
        column = bits[:, i]
        if column[0] != 0 or column[-1] != 1:
            raise MeasureError(f"arbiter {i} does not flip inside the sweep "
                               f"({dt[0]:.4g} to {dt[-1]:.4g}): widen it")
        zeros = int(np.count_nonzero(column == 0))
        found.append(0.5 * (dt[zeros - 1] + dt[zeros]))
        widths.append(dt[zeros] - dt[zeros - 1])
    return np.array(found), np.array(widths)


def refine(dt, bits, step, reach):
    """Offsets the next run at one code needs: below the lowest offset (over reach, at step)
    while an arbiter reads 1 there, above the highest while one reads 0 there, else inside the
    bracket of the lowest and of the highest threshold where it is wider than step (in thirds
    when it is wider than three steps). An empty list: both are resolved."""
    dt = np.asarray(dt, float)
    bits = np.asarray(bits)
    if not step > 0 or not reach >= step:
        raise MeasureError("the step must be positive and the reach at least one step")
    count = int(np.ceil(reach / step - 1e-9))
    low, high = int(np.argmin(dt)), int(np.argmax(dt))
    new = []
    if bits[low].any():
        new += [dt[low] - step * k for k in range(1, count + 1)]
    if not bits[high].all():
        new += [dt[high] + step * k for k in range(1, count + 1)]
    if new:
        return sorted(new)
    found, widths = brackets(dt, bits)
    for i in sorted({int(np.argmin(found)), int(np.argmax(found))}):
        if widths[i] > step * (1 + 1e-9):
            # a bracket wider than three steps is cut in thirds first, so that a threshold
            # between two far conversions costs two more a run, not one a step
            parts = min(3, int(np.ceil(widths[i] / step - 1e-9)))
            below = found[i] - 0.5 * widths[i]
            new += [below + widths[i] * j / parts for j in range(1, parts)]
    return sorted(new)


def window(found, widths, ratio, step, margin, pivot):
    """First offsets at a code whose thresholds are those of a swept code scaled by ratio (the
    ramp ratio) about pivot, the offset at which REFF and DIVF reach the slope buffers together:
    over the scaled brackets of the lowest and highest threshold, widened by margin times
    |ratio - 1| plus a fifth of a step, at step."""
    found = np.asarray(found, float)
    widths = np.asarray(widths, float)
    if not ratio > 0 or not step > 0:
        raise MeasureError("the ramp ratio and the step must be positive")
    points = []
    for i in (int(np.argmin(found)), int(np.argmax(found))):
        ends = pivot + (np.array([found[i] - 0.5 * widths[i], found[i] + 0.5 * widths[i]]) - pivot) * ratio
        wide = margin * abs(ratio - 1) + 0.2 * step
        low, high = ends.min() - wide, ends.max() + wide
        parts = max(1, int(np.ceil((high - low) / step - 1e-9)))
        points += [low + (high - low) * j / parts for j in range(parts + 1)]
    points = np.unique(np.round(np.array(points) * 1e15) / 1e15)
    return [float(p) for p in points]


def stage_rows(runs, vdd, tc):
    """Conversions of every (wave, plan) run, with each sweep row's DIV offset from the middle of
    bin 5. The measured offsets are fitted against the planned ones (edge times read from the
    simulation scatter by a few ps); a fit far from the plan fails. Returns (rows, (gain,
    offset)), the fit measured = offset + gain * planned."""
    if not runs:
        raise MeasureError("no runs")
    rows = []
    for path, plan_path in runs:
        plan = read_plan(plan_path)
        t, signals = read_stage(path)
        rows += stage_conversions(t, signals, plan, vdd)
    sweep = [r for r in rows if r["kind"] == "sweep"]
    if len(sweep) < 4:
        raise MeasureError("the runs need 4 swept conversions or more")
    planned = np.array([r["planned"] for r in sweep])
    measured = np.array([r["div"] - r["tap"] - 0.5 * tc for r in sweep])
    if np.ptp(planned) <= 0:
        raise MeasureError("the swept offsets are all the same")
    gain, offset = np.polyfit(planned, measured, 1)
    fitted = offset + gain * planned
    if not 0.8 < gain < 1.25 or np.max(np.abs(measured - fitted)) > 0.1 * tc:
        raise MeasureError(f"DIV offsets do not follow the plan (gain {gain:.3g}, "
                           f"worst residual {np.max(np.abs(measured - fitted)) * 1e12:.3g} ps)")
    for r, value in zip(sweep, fitted):
        r["dt"] = float(value)
    return rows, (gain, offset)


def swept_codes(rows):
    """dict code -> (offsets, bits) of the sweep rows at zero trim."""
    codes = {}
    for r in rows:
        if r["kind"] != "sweep":
            continue
        if r["ctrim"] != 0:
            raise MeasureError("a sweep conversion must be at zero trim")
        codes.setdefault(r["slope"], ([], []))
        codes[r["slope"]][0].append(r["dt"])
        codes[r["slope"]][1].append(r["bits"])
    return {c: (np.array(d), np.array(b)) for c, (d, b) in codes.items()}


def ramp_fit(rows):
    """Ramp time at every code from a straight line over the codes converted."""
    codes = [r["slope"] for r in rows]
    ramps = [r["ramp"] for r in rows]
    if len(set(codes)) < 2:
        raise MeasureError("ramp times at two slope codes or more are needed")
    gain, offset = np.polyfit(codes, ramps, 1)
    at = {c: offset + gain * c for c in range(8)}
    if min(at.values()) <= 0:
        raise MeasureError("a ramp time fitted over the codes is not positive")
    return at


def survey(runs, vdd, tc_ps, code=None, source=None):
    """The state of a calibration in progress. source: the swept code whose thresholds predict
    the others (default: the code of the first run's sweep); code: the code being resolved
    (default: the one predicted nearest 1.5 Tc). Returns the choice, the code, the offsets (s)
    its next run needs (empty when resolved) and, once resolved, its span and the code that
    its span and the ramps predict nearest 1.5 Tc."""
    if not tc_ps > 0:
        raise MeasureError("the coarse step must be positive")
    tc = tc_ps * 1e-12
    rows, (gain, offset) = stage_rows(runs, vdd, tc)
    codes = swept_codes(rows)
    at = ramp_fit(rows)
    if source is None:
        source = next(r["slope"] for r in rows if r["kind"] == "sweep")
    if source not in codes:
        raise MeasureError(f"slope code {source} was not swept")
    step = RESOLUTION_TC * tc
    if code is not None and int(code) == source:
        # the code that predicts the others is being resolved: it may not yet bracket them all
        lowest, highest = codes[source][1][np.argmin(codes[source][0])], codes[source][1][np.argmax(codes[source][0])]
        if lowest.any() or not highest.all():
            new = refine(*codes[source], step, 2 * step)
            return {"slope_target": source, "next": [(value - offset) / gain for value in new]}
    found, widths = brackets(*codes[source])
    predicted = {c: span(found) * at[c] / at[source] for c in range(8)}
    choice, _ = choose_code(predicted, tc)
    target = choice if code is None else int(code)
    result = {"slope_choice": choice, "slope_target": target, "source_span_ps": span(found) * 1e12}
    if target in codes:
        new = refine(*codes[target], step, 2 * step)
    else:
        sweep = [r for r in rows if r["kind"] == "sweep"]
        pivot = float(np.mean([(r["reff"] - r["tap"]) - (r["divf"] - r["div"]) for r in sweep])) - 0.5 * tc
        new = window(found, widths, at[target] / at[source], step, MARGIN_TC * tc, pivot)
    # the next run's offsets as planned, which its sources are written from
    result["next"] = [(value - offset) / gain for value in new]
    if not new:
        found, widths = brackets(*codes[target])
        result["span_ps"] = span(found) * 1e12
        nearest, _ = choose_code({c: span(found) * at[c] / at[target] for c in range(8)}, tc)
        result["slope_nearest"] = nearest
    return result


def stage(runs, vdd, tc_ps, code):
    """Figures of the runs through the selector at the swept slope code that calibration chose:
    its thresholds, the centring trim from its hits in bins s - 1 and s + 1, and CLKR."""
    if not tc_ps > 0:
        raise MeasureError("the coarse step must be positive")
    tc = tc_ps * 1e-12
    rows, _ = stage_rows(runs, vdd, tc)
    full = [r for r in rows if r["kind"] == "full"]
    if not full:
        raise MeasureError("the runs need a full conversion")
    codes = swept_codes(rows)
    if code not in codes:
        raise MeasureError(f"slope code {code} was not swept")
    dt, bits = codes[code]
    found, widths = brackets(dt, bits)
    ends = [int(np.argmin(found)), int(np.argmax(found))]
    # centring trim: REFF - DIVF skew at the unit conversions gives the unit
    def skew(r):
        return (r["reff"] - r["tap"]) - (r["divf"] - r["div"])
    sweep = [r for r in rows if r["kind"] == "sweep"]
    base = float(np.mean([skew(r) for r in sweep]))
    units = {}
    for r in rows:
        trim = trim_value(r["ctrim"])
        if r["kind"] != "sweep" and trim != 0:
            units.setdefault(trim > 0, []).append((skew(r) - base) / trim)
    if set(units) != {True, False}:
        raise MeasureError("the conversions outside the sweep need a trim of each sign")
    unit_pos = float(np.mean(units[True]))
    unit_neg = float(np.mean(units[False]))
    if not (unit_pos > 0 and unit_neg > 0):
        raise MeasureError(f"the trim moves the wrong way: {unit_pos:.3g} and {unit_neg:.3g} s a unit")
    # The calibration's hits at every trim: an even DIV grid over bins s - 1 to s + 1 read
    # against the swept thresholds moved by the trim's measured shift.
    grid = (np.arange(GRID) + 0.5) / GRID * 3 * tc - 1.5 * tc
    levels = np.where(grid < -0.5 * tc, SELECTED - 1, np.where(grid > 0.5 * tc, SELECTED + 1, SELECTED))
    hits = []
    for trim in range(-TRIM_MAX, TRIM_MAX + 1):
        moved = found + trim * (unit_pos if trim > 0 else unit_neg)
        counts = np.sum(grid[:, None] > moved[None, :], axis=1)
        hits += [(trim_code(trim), int(b), int(c)) for b, c in zip(levels, counts)]
    ctrim, trim, table = centring(hits, SELECTED)
    shift = trim * (unit_pos if trim > 0 else unit_neg)
    clock = full[0]
    latest = max(r["latest"] - r["reff"] for r in rows if np.isfinite(r["latest"]))
    span_found = span(found)
    figures = {
        "slope_swept": code,
        "span_ps": span_found * 1e12,
        "step_mean_ps": mean_step(found) * 1e12,
        "span_coarse": span_found / tc,
        "resolution_tc": float(max(widths[i] for i in ends)) / tc,
        "conversions": len(rows),
        "centre_raw_ps": centre(found) * 1e12,
        "cover_low_raw_tc": float(found.min()) / tc,
        "cover_high_raw_tc": float(found.max()) / tc,
        "balance_raw": table[0],
        "ctrim_code": ctrim,
        "ctrim_trim": trim,
        "trim_unit_pos_ps": unit_pos * 1e12,
        "trim_unit_neg_ps": unit_neg * 1e12,
        "trim_reach_tc": 15 * min(unit_pos, unit_neg) / tc,
        "trim_step_tc": max(unit_pos, unit_neg) / tc,
        "centre_ps": (centre(found) + shift) * 1e12,
        "cover_low_tc": (float(found.min()) + shift) / tc,
        "cover_high_tc": (float(found.max()) + shift) / tc,
        "clkr_after_reff_ns": (clock["clkr"] - clock["reff"]) * 1e9,
        "clkr_after_tap_ns": (clock["clkr"] - clock["tap"]) * 1e9,
        "clkr_margin_ns": ((clock["clkr"] - clock["reff"]) - latest) * 1e9,
        "clkr_skew_ps": max(r["skew"] for r in full) * 1e12,
        "dt_first_ps": float(dt.min()) * 1e12,
        "dt_last_ps": float(dt.max()) * 1e12,
    }
    for i, value in enumerate(found):
        figures[f"threshold_ps_{i}"] = value * 1e12
    return figures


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
    centre_cmd = commands.add_parser("centring", help="CTRIM word from hits with SEL held on bin s")
    centre_cmd.add_argument("hits", help="file of 'ctrim bin tf' rows")
    centre_cmd.add_argument("--sel", type=int, required=True, help="bin s that SEL held, 1..8")
    centre_cmd.add_argument("--per-unit", type=float, default=None,
                            help="balance change for one trim unit (negative), for one trim alone")
    for name, text in (("survey", "the next offsets of a calibration through the selector"),
                       ("stage", "figures of runs through the selector")):
        cmd = commands.add_parser(name, help=text)
        cmd.add_argument("--run", nargs=2, action="append", required=True, metavar=("WAVE", "PLAN"))
        cmd.add_argument("--vdd", type=float, required=True)
        cmd.add_argument("--tc", type=float, required=True, help="coarse step (ps)")
        cmd.add_argument("--code", type=int, default=None, help="slope code (stage: required)")
        if name == "survey":
            cmd.add_argument("--source", type=int, default=None, help="swept code that predicts the others")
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
        elif args.command == "centring":
            code, trim, table = centring(read_hits(args.hits), args.sel, args.per_unit)
            for t in sorted(table):
                print(f"balance {t:+d} {table[t]:.6g}")
            _print("ctrim_code", code)
            _print("ctrim_trim", trim)
        elif args.command == "survey":
            result = survey(args.run, args.vdd, args.tc, args.code, args.source)
            for name, value in result.items():
                if name != "next":
                    _print(name, value)
            _print("next_count", len(result["next"]))
            for value in result["next"]:
                _print("next_ps", value * 1e12)
        elif args.command == "stage":
            if args.code is None:
                raise MeasureError("stage needs --code")
            for name, value in stage(args.run, args.vdd, args.tc, args.code).items():
                _print(name, value)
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
