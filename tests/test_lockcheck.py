import numpy as np
import pytest

from adpll import lockcheck
from adpll.waves import MeasureError

TC = 80e-12
TREF = 20e-9


def decaying(step_tc=3.0, cycles=80, ratio=0.85):
    return step_tc * TC * ratio ** np.arange(cycles)


def test_settled_loop_is_locked():
    errors = decaying()
    verdict = lockcheck.judge(errors, np.full(errors.size, 20), 20, TC)
    assert verdict["locked"] == 1
    # 3 Tc * 0.85**k <= 0.25 Tc from k = 16
    assert verdict["settle_cycles"] == 16


def test_slow_loop_is_not_locked():
    errors = decaying(ratio=0.97)
    assert lockcheck.judge(errors, np.full(errors.size, 20), 20, TC)["locked"] == 0


def test_sign_does_not_matter_but_size_does():
    errors = -decaying()
    assert lockcheck.judge(errors, np.full(errors.size, 20), 20, TC)["locked"] == 1
    errors[-1] = 0.3 * TC
    assert lockcheck.judge(errors, np.full(errors.size, 20), 20, TC)["locked"] == 0


def test_wrong_count_breaks_lock():
    errors = decaying()
    counts = np.full(errors.size, 20)
    counts[-3] = 21
    assert lockcheck.judge(errors, counts, 20, TC)["locked"] == 0
    assert lockcheck.judge(errors, np.full(errors.size, 10), 20, TC)["locked"] == 0


def test_short_run_fails():
    with pytest.raises(MeasureError):
        lockcheck.judge(decaying(cycles=10), np.full(10, 20), 20, TC)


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


def test_final_error_is_the_worst_of_the_hold_in_both_orders():
    errors = np.zeros(40)
    errors[-15], errors[-5] = 0.1 * TC, -0.2 * TC
    counts = np.full(40, 20)
    forward = lockcheck.judge(errors, counts, 20, TC)
    errors[-15], errors[-5] = -0.2 * TC, 0.1 * TC
    backward = lockcheck.judge(errors, counts, 20, TC)
    assert forward["final_error_ps"] == pytest.approx(16.0)
    assert backward["final_error_ps"] == pytest.approx(16.0)


def test_settle_cycle_is_after_the_last_excursion():
    errors = np.full(30, 0.1 * TC)
    errors[:5] = 2 * TC
    errors[12] = -0.3 * TC
    assert lockcheck.settle_cycle(errors, TC) == 13
    errors[12], errors[3] = 0.1 * TC, -0.3 * TC
    assert lockcheck.settle_cycle(errors, TC) == 5
