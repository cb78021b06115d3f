import csv
import math
import sys

import numpy as np

from adpll import waves
from adpll.waves import MeasureError

FINE_CODES = 256
FINE_MAX = FINE_CODES - 1
# the band word: BAND0..4 and SPEED as its top bit
BANDS = 32
WORDS = 2 * BANDS
HEADER = ["band", "code", "frequency_ghz"]


# ONE CODE POINT

def measure(path, level, skip=2, least=8):
    """Period (s) and mean supply current (A, positive) of one wrdata file holding v(OUT) and the
    supply source's current, over whole periods after the first skip rising edges."""
    t, (v, i) = waves.load(path, columns=2)
    edges = waves.crossings(t, v, level, "rise")[skip:]
    if edges.size < least + 1:
        raise MeasureError(f"{path}: {edges.size} rising edges after {skip} skipped; need {least + 1}")
    start, stop = edges[0], edges[-1]
    period = (stop - start) / (edges.size - 1)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    currents = np.interp(times, t, i)
    charge = np.trapezoid(currents, times) if hasattr(np, "trapezoid") else np.trapz(currents, times)
    # ngspice gives a source delivering power a negative current
    return period, -charge / (stop - start)


def standby(path, level, off, settled):
    """OUT's crossings of level (either way) before off, those after settled, and the mean
    supply current (A, positive) after settled, from a wrdata file of v(OUT) and the supply
    source's current: EN falls at off and the ring must have stopped by settled."""
    t, (v, i) = waves.load(path, columns=2)
    if not t[0] < off < settled < t[-1]:
        raise MeasureError(f"{path}: the run ({t[0]:g} .. {t[-1]:g} s) does not hold EN's fall at {off:g} s "
                           f"and the settled time {settled:g} s")
    edges = waves.crossings(t, v, level, "both")
    after = (t >= settled)
    current = np.trapezoid(i[after], t[after]) if hasattr(np, "trapezoid") else np.trapz(i[after], t[after])
    return int(np.sum(edges < off)), int(np.sum(edges > settled)), -current / (t[-1] - settled)


# TUNING TABLE

def read_table(path):
    """A tuning table: CSV with columns band, code, frequency_ghz. Returns {(band, code): Hz}."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise MeasureError(f"{path}: the first line must be {','.join(HEADER)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise MeasureError(f"{path} line {number}: expected 3 fields, got {len(row)}")
        try:
            band, code, ghz = int(row[0]), int(row[1]), float(row[2])
        except ValueError:
            raise MeasureError(f"{path} line {number}: can't read {row}") from None
        if band < 0 or not 0 <= code <= FINE_MAX or not math.isfinite(ghz) or ghz <= 0:
            raise MeasureError(f"{path} line {number}: value out of range in {row}")
        if (band, code) in table:
            raise MeasureError(f"{path} line {number}: band {band} code {code} given twice")
        table[(band, code)] = ghz * 1e9
    if not table:
        raise MeasureError(f"{path} holds no rows")
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for (band, code), hertz in sorted(table.items()):
            writer.writerow([band, code, f"{hertz / 1e9:.9g}"])


def band_ranges(table):
    """{band: (lowest Hz, highest Hz)} over each band's whole fine code. Every band from 0 to the
    highest must be there, each with codes 0 and 255."""
    bands = sorted({band for band, _ in table})
    if bands != list(range(bands[-1] + 1)):
        missing = sorted(set(range(bands[-1] + 1)) - set(bands))
        raise MeasureError(f"bands {missing} are missing from the table")
    ranges = {}
    for band in bands:
        if (band, 0) not in table or (band, FINE_MAX) not in table:
            raise MeasureError(f"band {band} lacks code 0 or {FINE_MAX}")
        values = [hertz for (b, _), hertz in table.items() if b == band]
        ranges[band] = (min(values), max(values))
    return ranges


def f_min(table):
    band_ranges(table)
    return min(table.values())


def f_max(table):
    band_ranges(table)
    return max(table.values())


def overlap_pct(one, other):
    """Overlap of two frequency ranges as a share (%) of the narrower; negative for a gap."""
    width = min(one[1] - one[0], other[1] - other[0])
    if width <= 0:
        raise MeasureError(f"a band has no fine range: {one} {other}")
    return 100.0 * (min(one[1], other[1]) - max(one[0], other[0])) / width


def overlap_shares(table, low=0.6e9, high=1.0e9):
    """Overlap (%) of each pair of adjacent band codes whose hand-over lies in low..high, in band
    order. The hand-over is the overlap of the two ranges, or the gap between them; a pair whose
    hand-over lies wholly outside low..high does not count. Either order of band codes works."""
    ranges = band_ranges(table)
    shares = []
    for band in range(len(ranges) - 1):
        one, other = ranges[band], ranges[band + 1]
        lower, upper = sorted((one, other))
        edges = sorted((upper[0], lower[1]))
        if edges[1] >= low and edges[0] <= high:
            shares.append(overlap_pct(one, other))
    return shares


def overlap_min_pct(table, low=0.6e9, high=1.0e9):
    """Least overlap of adjacent band codes whose hand-over lies in low..high (overlap_shares)."""
    shares = overlap_shares(table, low, high)
    if not shares:
        raise MeasureError(f"no pair of adjacent bands hands over between {low:g} and {high:g} Hz")
    return min(shares)


def fine_curve(table, band):
    """[(code, Hz)] of one band, in code order."""
    curve = sorted((code, hertz) for (b, code), hertz in table.items() if b == band)
    if len(curve) < 2:
        raise MeasureError(f"band {band} has fewer than two codes")
    return curve


def nearest_band(table, target=1.0e9):
    """The band whose fine range holds target nearest its middle; failing that, the band with
    an end nearest target."""
    ranges = band_ranges(table)

    def distance(band):
        low, high = ranges[band]
        if low <= target <= high:
            return abs(target - 0.5 * (low + high)) / (high - low)
        return 1.0 + min(abs(target - low), abs(target - high)) / target

    return min(ranges, key=distance)


def lsb_near(table, band, target=1.0e9, spacing=16):
    """Mean frequency step of one fine code (Hz, positive when more code lowers frequency), over
    the segment of codes at least spacing apart that holds target or lies nearest it."""
    curve = fine_curve(table, band)
    coarse = [curve[0]]
    for code, hertz in curve[1:]:
        if code - coarse[-1][0] >= spacing or code == curve[-1][0]:
            coarse.append((code, hertz))
    if len(coarse) < 2:
        raise MeasureError(f"band {band} has no codes {spacing} apart")

    def distance(pair):
        (_, first), (_, second) = pair
        low, high = sorted((first, second))
        return 0.0 if low <= target <= high else min(abs(target - low), abs(target - high))

    (code_a, hertz_a), (code_b, hertz_b) = min(zip(coarse[:-1], coarse[1:]), key=distance)
    return (hertz_a - hertz_b) / (code_b - code_a)


def smallest_step(table, band):
    """Least frequency drop per code between neighbouring measured codes of one band (Hz);
    negative where the fine code is not monotonic."""
    curve = fine_curve(table, band)
    return min((first - second) / (code_b - code_a)
               for (code_a, first), (code_b, second) in zip(curve[:-1], curve[1:]))


def range_figures(table, target=1.0e9):
    """The figures of one SPEED range (bands numbered from 0), in the units they are printed in.
    The fine figures are taken at the band nearest target and need its fine curve."""
    band = nearest_band(table, target)
    ranges = band_ranges(table)
    curve = dict(fine_curve(table, band))
    if len(curve) < 3:
        raise MeasureError(f"band {band} has no fine curve between codes 0 and {FINE_MAX}")
    period_0, period_max = 1 / curve[0], 1 / curve[FINE_MAX]
    figures = {
        "f_min_ghz": f_min(table) / 1e9,
        "f_max_ghz": f_max(table) / 1e9,
        "overlap_min_pct": overlap_min_pct(table),
        "band_1ghz": band,
        "fine_lsb_mhz": lsb_near(table, band, target) / 1e6,
        "fine_min_step_mhz": smallest_step(table, band) / 1e6,
        "fine_range_ps": (period_max - period_0) * 1e12,
        "kdco_ps_per_lsb": (period_max - period_0) / FINE_MAX * 1e12,
    }
    # band step in period at code 0 towards the next band on the low-frequency side
    neighbours = [b for b in (band - 1, band + 1) if b in ranges and (b, 0) in table]
    slower = [b for b in neighbours if table[(b, 0)] < curve[0]]
    if not slower:
        raise MeasureError(f"band {band} has no neighbour of lower frequency")
    figures["band_step_ps"] = (1 / table[(slower[0], 0)] - period_0) * 1e12
    figures["step_ratio"] = figures["band_step_ps"] / figures["fine_range_ps"]
    return figures


def speed_tables(table):
    """{SPEED: table of that range with bands 0..31} from a table of band words 0..63 (SPEED is
    the word's top bit). A table of words below 32 alone is one range, SPEED 0."""
    words = sorted({word for word, _ in table})
    if words[-1] >= WORDS:
        raise MeasureError(f"band word {words[-1]} is above {WORDS - 1}")
    if words[-1] >= BANDS and BANDS - 1 not in words:
        raise MeasureError(f"the table holds SPEED 1 but not all of SPEED 0's {BANDS} bands")
    halves = {}
    for (word, code), hertz in table.items():
        halves.setdefault(word // BANDS, {})[(word % BANDS, code)] = hertz
    return halves


def holds(table, target=1.0e9):
    """Whether some band's fine range holds target."""
    return any(low <= target <= high for low, high in band_ranges(table).values())


def nearest_words(table, target=1.0e9):
    """{SPEED: band word} of the band nearest target in each SPEED range that holds target."""
    words = {}
    for speed, half in speed_tables(table).items():
        if holds(half, target):
            words[speed] = BANDS * speed + nearest_band(half, target)
    if not words:
        raise MeasureError(f"no SPEED range holds {target:g} Hz")
    return words


def fine_word(table, target=1.0e9):
    """The band word whose fine curve is measured: the band nearest target with SPEED high,
    lightly starved, where that range holds target; else with SPEED low."""
    words = nearest_words(table, target)
    return words[max(words)]


def speed_overlap_pct(table):
    """Overlap of the two SPEED ranges, as a share (%) of the narrower."""
    halves = speed_tables(table)
    if len(halves) != 2:
        raise MeasureError("the table holds one SPEED range only")
    spans = [(f_min(halves[speed]), f_max(halves[speed])) for speed in (0, 1)]
    return overlap_pct(*spans)


def figures(table, target=1.0e9):
    """The bench's figures from a whole table of band words, in the units they are printed in.
    Range and overlap cover every SPEED range; the fine figures, each SPEED range that holds
    target and has a fine curve at its band nearest target (fine_word's must), as sN_NAME for
    SPEED N and unprefixed as the worst of them."""
    halves = speed_tables(table)
    figures = {"f_min_ghz": f_min(table) / 1e9, "f_max_ghz": f_max(table) / 1e9}
    overlaps = []
    fine = {}
    for speed, half in sorted(halves.items()):
        figures[f"s{speed}_f_min_ghz"] = f_min(half) / 1e9
        figures[f"s{speed}_f_max_ghz"] = f_max(half) / 1e9
        shares = overlap_shares(half)
        if shares:
            figures[f"s{speed}_overlap_min_pct"] = min(shares)
            overlaps.append(min(shares))
        if holds(half, target) and len(fine_curve(half, nearest_band(half, target))) > 2:
            fine[speed] = range_figures(half, target)
            for name, value in fine[speed].items():
                figures[f"s{speed}_{name}"] = value + BANDS * speed if name == "band_1ghz" else value
    if not overlaps:
        raise MeasureError("no pair of adjacent bands hands over between 0.6 and 1.0 GHz")
    if fine_word(table, target) // BANDS not in fine:
        raise MeasureError(f"band word {fine_word(table, target)} has no fine curve")
    figures["overlap_min_pct"] = min(overlaps)
    if len(halves) == 2:
        figures["speed_overlap_pct"] = speed_overlap_pct(table)
    worst = {"fine_lsb_mhz": max, "fine_min_step_mhz": min, "step_ratio": max}
    for name, pick in worst.items():
        figures[name] = pick(values[name] for values in fine.values())
    return figures


# PLOT

def plot(out, paths):
    """Tuning curves of one or more corners (one CSV a corner, named CORNER.csv or
    .../CORNER/tuning.csv) into a small PNG."""
    import os
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    names = []
    for number, path in enumerate(paths):
        table = read_table(path)
        ranges = band_ranges(table)
        base = os.path.basename(path)
        name = os.path.splitext(base)[0] if base != "tuning.csv" else os.path.basename(os.path.dirname(os.path.abspath(path)))
        names.append(name)
        colour = f"C{number}"
        for band in ranges:
            curve = fine_curve(table, band)
            codes = [code for code, _ in curve]
            axes.plot([band + code / FINE_CODES for code in codes], [hertz / 1e9 for _, hertz in curve],
                      color=colour, linewidth=0.9, label=name if band == 0 else None)
    axes.axhspan(0.6, 1.0, color="0.9", zorder=0)
    axes.set_xlabel("band word (32 SPEED + BAND) + fine code / 256")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, schematic with wire estimates ({', '.join(names)}; make dco-plot)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# COMMAND LINE

def main(argv):
    usage = ("usage: python3 -m adpll.tuning measure LEVEL SKIP LEAST FILE... | standby LEVEL OFF SETTLED FILE"
             " | nearest CSV | figures CSV"
             " | plot OUT.png CSV...")
    if len(argv) < 2:
        raise SystemExit(usage)
    command, rest = argv[0], argv[1:]
    if command == "measure" and len(rest) >= 4:
        level, skip, least = float(rest[0]), int(rest[1]), int(rest[2])
        for number, path in enumerate(rest[3:]):
            period, current = measure(path, level, skip, least)
            print(f"period_{number} = {period:.9e}")
            print(f"idd_{number} = {current:.6e}")
    elif command == "standby" and len(rest) == 4:
        on, off, current = standby(rest[3], float(rest[0]), float(rest[1]), float(rest[2]))
        print(f"crossings_on = {on}")
        print(f"crossings_off = {off}")
        print(f"idd_off = {current:.6e}")
    elif command == "nearest" and len(rest) == 1:
        print(f"word = {fine_word(read_table(rest[0]))}")
    elif command == "figures" and len(rest) == 1:
        for name, value in figures(read_table(rest[0])).items():
            print(f"{name} = {value:.9g}")
    elif command == "plot" and len(rest) >= 2:
        plot(rest[0], rest[1:])
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
