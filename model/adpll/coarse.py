import argparse
import sys

import numpy as np

STAGES = 8
CODES = 16
MID_CODE = 8
TREF_PS = 20000.0


class CalibrationError(ValueError):
    """Stage delays or hit counts that can't give the asked figure."""


class Line:
    """Eight stage delays as a function of each stage's trim code, from delays measured at a few
    trim words (all stages at the same code). Between measured codes the delay is linear."""

    def __init__(self, codes, delays):
        try:
            codes = np.asarray(codes, float)
            delays = np.asarray(delays, float)
        except (TypeError, ValueError):
            raise CalibrationError("trim codes and delays must form a table of numbers") from None
        if codes.ndim != 1 or codes.size < 2:
            raise CalibrationError("need delays at two trim codes or more")
        if delays.shape != (codes.size, STAGES):
            raise CalibrationError(f"need {STAGES} stage delays at each trim code, got shape {delays.shape}")
        if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
            raise CalibrationError("a trim code or delay is not a finite number")
        if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0):
            raise CalibrationError("trim codes must be whole numbers in rising order")
        if codes[0] != 0 or codes[-1] != CODES - 1:
            raise CalibrationError(f"trim codes must run from 0 to {CODES - 1}")
        if np.any(delays <= 0):
            raise CalibrationError("a stage delay is not positive")
        if np.any(np.diff(delays, axis=0) <= 0):
            raise CalibrationError("a stage does not slow down as its trim code rises")
        self.codes = codes
        self.delays = delays

    def stage_delays(self, trims):
        trims = np.asarray(trims, int)
        if trims.shape != (STAGES,) or np.any(trims < 0) or np.any(trims >= CODES):
            raise CalibrationError(f"a trim word is {STAGES} codes from 0 to {CODES - 1}")
        return np.array([np.interp(trims[i], self.codes, self.delays[:, i]) for i in range(STAGES)])

    def trim_range(self):
        """Smallest half-span of the trim over the stages, as a share of the mid-code delay."""
        low = self.stage_delays([0] * STAGES)
        high = self.stage_delays([CODES - 1] * STAGES)
        mid = self.stage_delays([MID_CODE] * STAGES)
        return float(np.min((high - low) / (2 * mid)))


def dnl(widths):
    """Worst |bin width / mean width - 1| over the bins, in coarse steps."""
    widths = np.asarray(widths, float)
    if widths.ndim != 1 or widths.size < 2 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise CalibrationError("bin widths must be two positive numbers or more")
    return float(np.max(np.abs(widths / widths.mean() - 1.0)))


def decode(levels):
    """Coarse code of one sampled word (TC0..TC8, DIV's level at each tap): the number of
    leading zeros of a rising pattern 0..01..1, from 0 (DIV before TAP0) to 9 (DIV after TAP8).
    Any other pattern, a falling DIV edge in the window among them, is no code: None."""
    bits = [int(b) for b in levels]
    if len(bits) != STAGES + 1 or any(b not in (0, 1) for b in bits):
        raise CalibrationError(f"a sampled word is {STAGES + 1} bits")
    zeros = bits.index(1) if 1 in bits else len(bits)
    if any(b != 1 for b in bits[zeros:]):
        return None
    return zeros


def taps_of(delays, start=0.0):
    """Tap times TAP0..TAP8 from the stage delays, TAP0 at start."""
    return start + np.concatenate([[0.0], np.cumsum(delays)])


def codes_of(taps, phases, duty, tref=TREF_PS):
    """Code of each reference cycle, with DIV rising at phase (after REF) and high for duty*tref.
    Returns an int array: 0..9 for rising patterns, -1 for any other pattern."""
    if not 0.0 < duty < 1.0:
        raise CalibrationError("DIV's duty cycle must lie between 0 and 1")
    taps = np.asarray(taps, float)
    phases = np.asarray(phases, float)
    since = np.mod(taps[None, :] - phases[:, None], tref)
    high = since < duty * tref
    first = np.where(high.any(axis=1), high.argmax(axis=1), STAGES + 1)
    rising = high.sum(axis=1) == STAGES + 1 - first
    return np.where(rising, first, -1)


def histogram(taps, phases, duty, tref=TREF_PS):
    """Hits in each code 0..9 (index 0..9) and in no code (index 10)."""
    codes = codes_of(taps, phases, duty, tref)
    counts = np.bincount(np.where(codes < 0, STAGES + 2, codes), minlength=STAGES + 3)
    return counts


def sweep(step, tref=TREF_PS, start=0.0):
    """DIV's rising phase over one full slide across the reference period, step a cycle."""
    if step <= 0 or step > tref:
        raise CalibrationError("the slide step must be positive and below the reference period")
    cycles = int(round(tref / step))
    return np.mod(start + step * np.arange(cycles), tref)


def tc_from_hits(bounded_hits, cycles, tref=TREF_PS):
    """Tc from the in-window hit rate: hits in the eight bounded bins over all cycles."""
    if cycles <= 0 or bounded_hits < 0 or bounded_hits > cycles:
        raise CalibrationError("hits must lie between 0 and the number of cycles, cycles above 0")
    if bounded_hits == 0:
        raise CalibrationError("no hit in the window: Tc can't be estimated")
    return bounded_hits / cycles * tref / STAGES


def calibrate(line, tc_nominal=80.0, hits_per_bin=400, duty=0.5, deadband=0.02, passes=16,
              tref=TREF_PS, start=0.0):
    """Balanced-mean counters: each pass DIV slides once over the reference period, and every
    stage whose bin count lies outside mean*(1 +- deadband) moves its trim one code toward the
    mean. Stops when a pass moves nothing. Returns (trims, passes run, counts of the last pass)."""
    trims = np.full(STAGES, MID_CODE, int)
    phases = sweep(tc_nominal / hits_per_bin, tref, start)
    counts = None
    for run in range(1, passes + 1):
        counts = histogram(taps_of(line.stage_delays(trims)), phases, duty, tref)
        bins = counts[1:STAGES + 1].astype(float)
        mean = bins.mean()
        move = np.where(bins > mean * (1 + deadband), -1, np.where(bins < mean * (1 - deadband), 1, 0))
        moved = np.clip(trims + move, 0, CODES - 1)
        if np.array_equal(moved, trims):
            return trims, run, counts
        trims = moved
    return trims, passes, counts


def read_delays(path):
    """A delay table: a header line, then one line a trim code: code, then the 8 stage delays in ps."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise CalibrationError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise CalibrationError(f"{path} holds no delay table")
    header = [field.strip() for field in lines[0].split(",")]
    if header != ["trim"] + [f"stage{i}" for i in range(1, STAGES + 1)]:
        raise CalibrationError(f"{path}: unexpected header {lines[0]!r}")
    codes, delays = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != STAGES + 1:
            raise CalibrationError(f"{path}:{number}: {len(fields)} fields, expected {STAGES + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CalibrationError(f"{path}:{number}: not a number in {line!r}") from None
        codes.append(values[0])
        delays.append(values[1:])
    return Line(codes, delays)


def report(line, tc_nominal, hits_per_bin, duty, tref=TREF_PS):
    """The bench's figures, as a dict, and the calibrated trim word."""
    raw = line.stage_delays([MID_CODE] * STAGES)
    trims, runs, _ = calibrate(line, tc_nominal, hits_per_bin, duty, tref=tref)
    calibrated = line.stage_delays(trims)
    phases = sweep(tc_nominal / hits_per_bin, tref)
    counts = histogram(taps_of(calibrated), phases, duty, tref)
    figures = {
        "dnl_raw_lsb": dnl(raw),
        "dnl_cal_lsb": dnl(calibrated),
        "tc_ps": float(raw.mean()),
        "tc_hits_ps": tc_from_hits(int(counts[1:STAGES + 1].sum()), phases.size, tref),
        "trim_range_pct": 100.0 * line.trim_range(),
        "cal_passes": runs,
    }
    return figures, trims


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adpll.coarse",
                                     description="Code-density calibration of the coarse TDC line, from its measured stage delays.")
    parser.add_argument("table", help="CSV: trim,stage1..stage8 (ps), one line a trim code, codes 0 to 15")
    parser.add_argument("--tc-nominal", type=float, default=80.0, help="Tc the slide step is set for (ps)")
    parser.add_argument("--hits", type=int, default=400, help="hits a bin a pass at the nominal Tc")
    parser.add_argument("--duty", type=float, default=0.5, help="DIV's duty cycle")
    args = parser.parse_args(argv)
    try:
        figures, trims = report(read_delays(args.table), args.tc_nominal, args.hits, args.duty)
    except CalibrationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("trims: " + " ".join(str(int(code)) for code in trims))
    return 0


if __name__ == "__main__":
    sys.exit(main())
