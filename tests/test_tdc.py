import numpy as np
import pytest

from adpll import tdc

STEP = 80e-12
TAPS = [i * STEP for i in range(9)]
NOMINAL = [64] * 8
THRESHOLDS = [(-0.7 + 1.4 * i / 15) * STEP for i in range(16)]
LOOKUP = tdc.lookup_from_thresholds(THRESHOLDS, STEP)


def measure(delay, selected, weights=NOMINAL, thresholds=THRESHOLDS, lookup=LOOKUP):
    zero = (selected - 0.5) * STEP
    return tdc.decode(tdc.coarse_levels(delay, TAPS), tdc.fine_levels(delay - zero, thresholds),
                      selected, weights, lookup)


def test_lock_pattern_is_bin_five():
    tc = tdc.coarse_levels(4.5 * STEP, TAPS)
    assert tc == [0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert tdc.coarse(tc) == (5, True, 4)


@pytest.mark.parametrize("first, second", [(4.8, 4.2), (4.2, 4.8)])
def test_sign_early_and_late(first, second):
    a, b = measure(first * STEP, 5), measure(second * STEP, 5)
    for delay, decoded in ((first, a), (second, b)):
        truth = (delay - 4.5) * 64
        assert np.sign(decoded.error) == np.sign(truth)
        assert decoded.error == pytest.approx(truth, abs=4)


@pytest.mark.parametrize("delay, selected, expected", [
    (4.9, 6, 4.9),   # from bin 6 into bin 5: still late
    (5.1, 5, 5.1),   # from bin 5 into bin 6
    (4.1, 4, 4.1),   # from bin 4 into bin 5: still early
    (3.9, 5, 3.9),   # from bin 5 into bin 4
])
def test_bin_crossings_both_ways(delay, selected, expected):
    decoded = measure(delay * STEP, selected)
    truth = (expected - 4.5) * 64
    assert decoded.fine_used
    assert np.sign(decoded.error) == np.sign(truth)
    assert decoded.error == pytest.approx(truth, abs=4)
    # adding the new bin to the old bin's residue would be wrong by a whole step
    wrong = (decoded.coarse_bin - 5) * 64 + LOOKUP[sum(
        tdc.fine_levels((delay - selected + 0.5) * STEP, THRESHOLDS))]
    assert abs(wrong - truth) > 50


def test_ramp_has_unit_gain_across_the_window():
    delays = np.linspace(0.3, 7.7, 200) * STEP
    selected = 5
    errors = []
    for delay in delays:
        decoded = measure(delay, selected)
        errors.append(decoded.error)
        selected = decoded.next_bin
    truth = (delays / STEP - 4.5) * 64
    # the first point is four bins from SEL, so its fine word is not used: the bin middle stands
    assert errors[0] == -256
    assert np.max(np.abs(np.array(errors[1:]) - truth[1:])) <= 4


def test_saturation_and_falling_patterns():
    zero = [0] * 16
    assert tdc.decode([1] * 9, zero, 5, NOMINAL, LOOKUP).error == -320
    assert tdc.decode([0] * 9, zero, 5, NOMINAL, LOOKUP).error == 256
    falling_late = tdc.decode([1, 1, 1, 0, 0, 0, 0, 0, 0], zero, 5, NOMINAL, LOOKUP)
    falling_early = tdc.decode([1, 1, 1, 1, 1, 0, 0, 0, 0], zero, 5, NOMINAL, LOOKUP)
    assert (falling_late.error, falling_late.valid, falling_late.next_bin) == (256, False, 5)
    assert (falling_early.error, falling_early.valid) == (-320, False)


def test_weights_move_the_bin_middles():
    weights = [60, 70, 64, 58, 66, 72, 61, 65]
    assert tdc.middles(weights)[5] == 2 * (60 + 70 + 64 + 58) + 66
    decoded = tdc.decode([0] * 7 + [1] * 2, [1] * 16, 6, weights, LOOKUP)
    assert (decoded.coarse_bin, decoded.fine_used, decoded.error) == (7, False, 136)


def test_gaussian_thresholds_give_unit_gain():
    generator = np.random.default_rng(3)
    sigma = 0.45 * STEP
    thresholds = sorted(generator.normal(0, sigma, 16))
    lookup = tdc.lookup_from_thresholds(thresholds, STEP)
    inside = np.linspace(thresholds[0], thresholds[-1], 101)[1:-1]
    for offset in inside:
        count = sum(tdc.fine_levels(offset, thresholds))
        gap = max(b - a for a, b in zip(thresholds[:-1], thresholds[1:]))
        assert abs(lookup[count] * STEP / 64 - offset) <= gap / 2 + STEP / 128


def test_weights_from_delays():
    assert tdc.weights_from_delays([80e-12] * 8) == NOMINAL
    assert tdc.weights_from_delays([60e-12, 100e-12] * 4) == [48, 80] * 4


def test_bad_inputs_fail():
    with pytest.raises(tdc.DecodeError):
        tdc.decode([0] * 8, [0] * 16, 5, NOMINAL, LOOKUP)
    with pytest.raises(tdc.DecodeError):
        tdc.decode([0, 0, 0, 0, 0, 1, 1, 1, 2], [0] * 16, 5, NOMINAL, LOOKUP)
    with pytest.raises(tdc.DecodeError):
        tdc.decode([0] * 9, [0] * 16, 9, NOMINAL, LOOKUP)
    with pytest.raises(tdc.DecodeError):
        tdc.decode([0] * 9, [0] * 16, 5, NOMINAL[:7], LOOKUP)
    with pytest.raises(tdc.DecodeError):
        tdc.lookup_from_thresholds([0.0] * 16, STEP)
    with pytest.raises(tdc.DecodeError):
        tdc.weights_from_delays([80e-12] * 7 + [-1e-12])


def test_offsets_are_twice_the_middles_from_bin_five():
    # nominal bins of 64: middles 64 apart, twice that from bin 5's, bins 0 and 9 outside the line
    assert tdc.offsets([64] * 8) == [-640, -512, -384, -256, -128, 0, 128, 256, 384, 512]
    # a wide bin 6 moves bins 7 to 9 out by its excess, twice, and bin 6 by half of it, twice
    wide = tdc.offsets([64] * 5 + [96] + [64] * 2)
    assert wide[6] == 128 + 32 and wide[7] == 256 + 64 and wide[4] == -128
    with pytest.raises(tdc.DecodeError):
        tdc.offsets([64] * 7)


def test_pack_is_twos_complement_lowest_first():
    assert tdc.pack([1, -1, 2], 8) == 0x02FF01
    assert tdc.pack([-2], 15) == 0x7FFE
