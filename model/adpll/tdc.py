from collections import namedtuple

BINS = 8
TAPS = BINS + 1
ARBITERS = 16
NOMINAL_WEIGHT = 64  # errors in 64ths of the mean coarse step, as rtl/tdc_decode.sv; DIV late is positive
LOCK_BIN = 5
ERROR_BITS = 12
ERROR_MAX = (1 << (ERROR_BITS - 1)) - 1
ERROR_MIN = -(1 << (ERROR_BITS - 1))

Decoded = namedtuple("Decoded", "error coarse_bin valid fine_used next_bin")


class DecodeError(ValueError):
    """A TDC word or a preset that can't be decoded."""


def _bits(levels, width, name):
    if isinstance(levels, int):
        if not 0 <= levels < (1 << width):
            raise DecodeError(f"{name} {levels} does not fit {width} bits")
        return [(levels >> i) & 1 for i in range(width)]
    levels = list(levels)
    if len(levels) != width or any(bit not in (0, 1) for bit in levels):
        raise DecodeError(f"{name} must be {width} levels of 0 or 1, got {levels!r}")
    return levels


def to_int(levels):
    """Bit vector with levels[0] as bit 0."""
    return sum(bit << i for i, bit in enumerate(levels))


def check_presets(weights, lookup):
    weights = [int(w) for w in weights]
    lookup = [int(r) for r in lookup]
    if len(weights) != BINS or any(not 0 <= w <= 255 for w in weights):
        raise DecodeError(f"need {BINS} bin weights of 0..255, got {weights!r}")
    if len(lookup) != ARBITERS + 1 or any(not -128 <= r <= 127 for r in lookup):
        raise DecodeError(f"need {ARBITERS + 1} look-up entries of -128..127, got {lookup!r}")
    return weights, lookup


def coarse(tc):
    """(k, valid, ones) of TC[0..8]: k zeros before the ones in a rising pattern."""
    tc = _bits(tc, TAPS, "TC")
    ones = sum(tc)
    valid = all(tc[i] <= tc[i + 1] for i in range(TAPS - 1))
    return TAPS - ones, valid, ones


def middles(weights):
    """Twice the middle of bins 0..9 after tap 0; bins 0 and 9 are nominal bins outside the line."""
    weights, _ = check_presets(weights, [0] * (ARBITERS + 1))
    taps = [0]
    for w in weights:
        taps.append(taps[-1] + w)
    inside = [2 * taps[j - 1] + weights[j - 1] for j in range(1, BINS + 1)]
    return [-NOMINAL_WEIGHT] + inside + [2 * taps[BINS] + NOMINAL_WEIGHT]


def offsets(weights):
    """Twice each bin's middle less bin 5's, bins 0..9: the logic's table of bin offsets."""
    middle = middles(weights)
    return [m - middle[LOCK_BIN] for m in middle]


def pack(values, bits):
    """Two's-complement words packed with values[0] lowest."""
    return sum((int(v) & ((1 << bits) - 1)) << (bits * i) for i, v in enumerate(values))


def decode(tc, tf, selected, weights, lookup):
    """Phase error of one measurement.

    selected is the bin s that SEL held while the edge was measured (fine zero in its middle).
    A pattern that is not rising saturates early when it holds more ones than lock (5 or more),
    late otherwise. The fine residue is used when the pattern is a code, its count is 1..15 and
    the coarse bin is within one of s; otherwise the coarse bin's middle alone gives the error.
    """
    weights, lookup = check_presets(weights, lookup)
    if not 1 <= selected <= BINS:
        raise DecodeError(f"selected bin {selected} is not 1..{BINS}")
    k, valid, ones = coarse(tc)
    count = sum(_bits(tf, ARBITERS, "TF"))
    if not valid:
        k = 0 if ones >= TAPS - LOCK_BIN + 1 else TAPS
    middle = middles(weights)
    fine_used = valid and 0 < count < ARBITERS and abs(k - selected) <= 1
    if fine_used:
        twice = middle[selected] - middle[LOCK_BIN] + 2 * lookup[count]
    else:
        twice = middle[k] - middle[LOCK_BIN]
    error = min(max((twice + 1) >> 1, ERROR_MIN), ERROR_MAX)
    next_bin = min(max(k, 1), BINS) if valid else selected
    return Decoded(error, k, valid, fine_used, next_bin)


# IDEAL CONVERTER

def coarse_levels(div_time, taps):
    """TC levels for a DIV rising edge at div_time, taps the 9 tap times (same origin)."""
    if len(taps) != TAPS:
        raise DecodeError(f"need {TAPS} tap times")
    return [1 if div_time < tap else 0 for tap in taps]


def fine_levels(offset, thresholds):
    """TF levels for DIV offset after the fine zero: 1 where DIV is later than the threshold."""
    if len(thresholds) != ARBITERS:
        raise DecodeError(f"need {ARBITERS} thresholds")
    return [1 if offset > threshold else 0 for threshold in thresholds]


# PRESETS

def weights_from_delays(delays):
    """Bin weights from the 8 stage delays, scaled so that the mean stage weighs 64."""
    delays = [float(d) for d in delays]
    if len(delays) != BINS or min(delays) <= 0:
        raise DecodeError(f"need {BINS} positive stage delays, got {delays!r}")
    mean = sum(delays) / BINS
    weights = [round(NOMINAL_WEIGHT * d / mean) for d in delays]
    check_presets(weights, [0] * (ARBITERS + 1))
    return weights


def lookup_from_thresholds(thresholds, step):
    """17 residues from the 16 arbiter thresholds (seconds after the fine zero).

    A count c of 1..15 lies between the c-th and (c+1)-th lowest thresholds and reads as their
    midpoint; counts 0 and 16 (not used by the decode) sit half a mean spacing outside.
    step is the mean coarse step; residues are in units of step / 64.
    """
    if len(thresholds) != ARBITERS or step <= 0:
        raise DecodeError(f"need {ARBITERS} thresholds and a positive step")
    ordered = sorted(float(t) for t in thresholds)
    spacing = (ordered[-1] - ordered[0]) / (ARBITERS - 1)
    if spacing <= 0:
        raise DecodeError("the thresholds span no time")
    points = [ordered[0] - spacing / 2]
    points += [(ordered[c - 1] + ordered[c]) / 2 for c in range(1, ARBITERS)]
    points.append(ordered[-1] + spacing / 2)
    unit = step / NOMINAL_WEIGHT
    lookup = [round(p / unit) for p in points]
    check_presets([NOMINAL_WEIGHT] * BINS, lookup)
    return lookup
