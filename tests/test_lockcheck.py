import numpy as np
import pytest

from adpll import lockcheck
from adpll.waves import MeasureError

TC = 80e-12
TREF = 20e-9


def stepped(alpha=0.15, step_tc=2.0, phase_tc=0.03, offset_tc=0.0):
    """A settling run as the model gives it: 8 cycles on the locked phase, a step, and the
    cycles that lockcheck.run_cycles asks for; offset_tc is added after the step."""
    from adpll import zloop
    response = zloop.step_response(alpha, step_tc, 400, latency=1.5)
    after = lockcheck.run_cycles(response)
    errors = np.concatenate((np.zeros(8), response[:after] + offset_tc)) + phase_tc
    return errors * TC


def model_lock(errors, window=0.25):
    """LOCK as lock_detect raises it: the mean |e| of the last 16 within the window (from the
    locked phase, which the logic reads as zero)."""
    size = np.abs(errors / TC - errors[0] / TC)
    flags = np.zeros(size.size, int)
    for k in range(15, size.size):
        mean = size[k - 15:k + 1].mean()
        flags[k] = int(mean <= window or (flags[k - 1] == 1 and mean <= 0.75))
    return flags


def test_model_loop_after_a_step_is_locked():
    errors = stepped()
    verdict = lockcheck.judge(errors, model_lock(errors), np.full(errors.size, 20), 20, TC)
    assert verdict["locked"] == 1
    assert verdict["locked_phase"] == pytest.approx(0.03 * TC)
    assert verdict["final_deviation"] < 0.1 * TC
    # LOCK rises mid-undershoot, about 23 cycles after the step, well before the phase holds
    assert 18 <= verdict["lock_cycle"] <= 30
    assert verdict["phase_cycle"] > verdict["lock_cycle"] + 20


def test_never_locked_or_lock_lost_before_the_hold_ends():
    errors = stepped()
    counts = np.full(errors.size, 20)
    assert lockcheck.judge(errors, np.zeros(errors.size, int), counts, 20, TC)["locked"] == 0
    flags = model_lock(errors)
    flags[-3] = 0
    verdict = lockcheck.judge(errors, flags, counts, 20, TC)
    assert verdict["locked"] == 0 and verdict["lock_held"] == 0 and verdict["phase_held"] == 1


def test_standing_offset_fails_though_lock_is_held():
    # LOCK's window of 0.25 Tc passes a phase left 0.15 Tc from the locked phase; the waveform
    # check against the pre-step phase does not, in either direction
    for offset in (0.15, -0.15):
        errors = stepped(offset_tc=offset)
        verdict = lockcheck.judge(errors, np.ones(errors.size, int), np.full(errors.size, 20), 20, TC)
        assert verdict["lock_held"] == 1 and verdict["phase_held"] == 0 and verdict["locked"] == 0


def test_a_run_cut_short_is_not_locked():
    # the undershoot still lies 0.3 Tc out 20 cycles after the step
    errors = stepped()[:8 + 36]
    verdict = lockcheck.judge(errors, np.ones(errors.size, int), np.full(errors.size, 20), 20, TC)
    assert verdict["phase_held"] == 0


def test_a_count_of_19_or_21_in_the_hold_breaks_lock():
    errors = stepped()
    for slip in (19, 21):
        counts = np.full(errors.size, 20)
        counts[-5] = slip
        verdict = lockcheck.judge(errors, model_lock(errors), counts, 20, TC)
        assert verdict["locked"] == 0 and verdict["count_held"] == 0
        # a REF edge on a DCO edge moves one count to the next cycle and back
        counts[-4] = 40 - slip
        assert lockcheck.judge(errors, model_lock(errors), counts, 20, TC)["locked"] == 1
        counts[-4] = slip
        assert lockcheck.judge(errors, model_lock(errors), counts, 20, TC)["locked"] == 0


def test_short_or_unequal_series_fail():
    errors = stepped()
    with pytest.raises(MeasureError):
        lockcheck.judge(errors[:20], np.ones(20, int), np.full(20, 20), 20, TC)
    with pytest.raises(MeasureError):
        lockcheck.judge(errors, np.ones(errors.size - 1, int), np.full(errors.size, 20), 20, TC)
    with pytest.raises(MeasureError):
        lockcheck.judge(errors, np.full(errors.size, 2), np.full(errors.size, 20), 20, TC)


def test_run_length_follows_alpha():
    from adpll import zloop
    slow = lockcheck.run_cycles(zloop.step_response(0.105, 2.0, 400, latency=1.5))
    nominal = lockcheck.run_cycles(zloop.step_response(0.15, 2.0, 400, latency=1.5))
    fast = lockcheck.run_cycles(zloop.step_response(0.19, 2.0, 400, latency=1.5))
    assert slow > nominal > fast
    # within 0.06 Tc from 67 cycles after the step at alpha 0.15, then 16 held
    assert nominal == 83
    with pytest.raises(MeasureError):
        lockcheck.run_cycles(zloop.step_response(0.15, 2.0, 30, latency=1.5))


def test_pairing_sign_and_missing_edge():
    refs = np.arange(5) * TREF + 1e-9
    divs = refs + 0.36e-9
    assert lockcheck.pair_edges(refs, divs, TREF) == pytest.approx(np.full(5, 0.36e-9))
    assert lockcheck.pair_edges(refs, refs - 0.2e-9, TREF) == pytest.approx(np.full(5, -0.2e-9))
    with pytest.raises(MeasureError):
        lockcheck.pair_edges(refs, divs[:-1], TREF)


def test_counts_from_phase():
    cycles = np.array([0.3, 20.3, 40.1, 60.9, 81.0])
    assert list(lockcheck.counts_from_phase(cycles)) == [20, 20, 20, 21]
    with pytest.raises(MeasureError):
        lockcheck.counts_from_phase([5.0, 4.0])


def test_counts_modulo_wraps():
    assert list(lockcheck.counts_modulo([50, 6, 26, 46])) == [20, 20, 20]
    assert list(lockcheck.counts_modulo([6, 50])) == [44]
    with pytest.raises(MeasureError):
        lockcheck.counts_modulo([3, 64])


def test_final_deviation_is_the_worst_of_the_hold_in_both_orders():
    errors = np.zeros(40)
    errors[-15], errors[-5] = 0.05 * TC, -0.08 * TC
    counts = np.full(40, 20)
    forward = lockcheck.judge(errors, np.ones(40, int), counts, 20, TC)
    errors[-15], errors[-5] = -0.08 * TC, 0.05 * TC
    backward = lockcheck.judge(errors, np.ones(40, int), counts, 20, TC)
    assert forward["final_deviation"] == pytest.approx(0.08 * TC)
    assert backward["final_deviation"] == pytest.approx(0.08 * TC)
    assert forward["locked"] == backward["locked"] == 1


def test_held_from_is_after_the_last_miss():
    assert lockcheck.held_from([1, 0, 1, 1, 0, 1, 1]) == 5
    assert lockcheck.held_from([1, 1, 1]) == 0
    assert lockcheck.held_from([1, 1, 0]) is None
