import numpy as np
import pytest

from adpll import tdc, twostep, zloop
from adpll.waves import MeasureError

TC = 80e-12
EVEN = np.full(8, TC)
SPREAD = np.linspace(-0.75, 0.75, 16) * TC


def converter(delays=EVEN, thresholds=SPREAD):
    return twostep.TwoStep(delays, thresholds)


def test_reads_the_fine_residue_in_the_selected_bin():
    c = converter()
    step = 1.5 * TC / 15
    for error in (-0.41 * TC, -0.1 * TC, 0.0, 0.23 * TC, 0.44 * TC):
        assert abs(c.read(error) - error) <= 0.5 * step + c.unit
    # DIV late reads positive, early negative
    assert c.read(0.3 * TC) > 0 > c.read(-0.3 * TC)


def test_coarse_alone_far_from_sel_and_saturated_outside_the_window():
    c = converter()
    decoded = c.convert(2.2 * TC, tdc.LOCK_BIN)
    assert not decoded.fine_used and decoded.coarse_bin == 7 and decoded.next_bin == 7
    assert c.read(2.2 * TC) == pytest.approx(2.0 * TC)
    # the same edge with SEL on its own bin uses the fine residue
    assert c.convert(2.2 * TC, 7).fine_used
    assert c.read(2.2 * TC, 7) == pytest.approx(2.2 * TC, abs=0.06 * TC)
    # beyond the window: bins 0 and 9, a nominal bin outside the line
    assert c.read(-6 * TC) == pytest.approx(-5.0 * TC)
    assert c.read(6 * TC) == pytest.approx(4.0 * TC)


def test_bin_weights_follow_the_stage_delays():
    delays = EVEN.copy()
    delays[4] = 1.3 * TC          # bin 5 wide
    c = converter(delays)
    # bin 6's middle lies 0.5 * (1.3 + 1) Tc after bin 5's, in units of the mean stage
    decoded = c.convert(1.15 * TC, tdc.LOCK_BIN)
    assert decoded.coarse_bin == 6
    assert c.read(1.15 * TC) == pytest.approx(1.15 * TC, abs=0.05 * TC)


def test_quantisation_of_even_thresholds_is_their_step_over_root_12():
    narrow = twostep.quantisation_sigma(converter())
    assert narrow == pytest.approx(0.1 * TC / np.sqrt(12), rel=0.1)
    wide = twostep.quantisation_sigma(converter(thresholds=2 * SPREAD))
    assert wide == pytest.approx(2 * narrow, rel=0.1)


def test_uneven_thresholds_quantise_worse():
    rng = np.random.default_rng(3)
    uneven = np.sort(rng.normal(0, 0.45 * TC, 16))
    uneven *= np.ptp(SPREAD) / np.ptp(uneven)
    assert twostep.quantisation_sigma(converter(thresholds=uneven)) > 1.1 * twostep.quantisation_sigma(converter())


def test_fine_step_response_follows_the_z_domain_loop_at_its_latency():
    c = converter(thresholds=np.linspace(-0.75, 0.75, 16) * TC)
    run = twostep.simulate(c, 0.15, 20, 0.34e-12, 3 * TC, 120, latency=1.5)
    model = zloop.step_response(0.15, 3 * TC, 120, latency=1.5)
    assert np.max(np.abs(run.error - model)) < 0.12 * TC
    other = zloop.step_response(0.15, 3 * TC, 120, latency=1.0)
    assert np.max(np.abs(run.error - other)) > 2 * np.max(np.abs(run.error - model))
    # the first code that acts holds from cycle 1.5: cycle 1 still sees the tracking state
    assert run.error[1] == pytest.approx(3 * TC, abs=1e-15)
    assert abs(run.error[-1]) < 0.25 * TC


def test_late_div_lowers_the_code_and_sel_follows_the_coarse_code():
    c = converter()
    run = twostep.simulate(c, 0.15, 20, 0.34e-12, 3 * TC, 40, latency=1.5, c0=128.37)
    assert run.codes[0] < 128.37
    assert run.selected[0] == tdc.LOCK_BIN and run.selected[1] == 8
    assert not run.fine_used[0] and run.fine_used[1]
    early = twostep.simulate(c, 0.15, 20, 0.34e-12, -3 * TC, 40, latency=1.5, c0=128.37)
    assert early.codes[0] > 128.37 and early.selected[1] == 2


def test_sigma_delta_codes_are_whole_and_average_the_lock_code():
    c = converter()
    run = twostep.simulate(c, 0.15, 20, 0.34e-12, 0.0, 400, latency=1.5, c0=128.37)
    assert np.all(run.codes == np.round(run.codes))
    assert np.mean(run.codes[100:]) == pytest.approx(128.37, abs=0.05)
    assert np.max(np.abs(run.error[100:])) < 0.25 * TC


@pytest.mark.parametrize("delays, thresholds", [
    (np.full(7, TC), SPREAD),
    (np.concatenate([EVEN[:7], [-TC]]), SPREAD),
    (EVEN, SPREAD[:15]),
    (EVEN, np.zeros(16)),
    (EVEN, np.concatenate([SPREAD[:15], [np.nan]])),
])
def test_garbled_draws_fail(delays, thresholds):
    with pytest.raises(MeasureError):
        twostep.TwoStep(delays, thresholds)


def test_bad_loop_parameters_fail():
    with pytest.raises(MeasureError):
        twostep.simulate(converter(), 0.0, 20, 0.34e-12, TC, 10)
    with pytest.raises(zloop.LoopError):
        twostep.simulate(converter(), 0.15, 20, 0.34e-12, TC, 10, latency=0.5)
    with pytest.raises(MeasureError):
        twostep.quantisation_sigma(converter(), 0.5, -0.5)
