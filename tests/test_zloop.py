import numpy as np
import pytest

from adpll import zloop

# Closed-loop bandwidth and phase margin of the loop budget, for beta = 1/32 at 50 MHz.
PLAN = [(0.10, 1.24e6, 64.7), (0.12, 1.49e6, 65.5), (0.15, 1.93e6, 65.5), (0.18, 2.44e6, 64.7),
        (0.20, 2.83e6, 63.8), (0.22, 3.27e6, 62.9)]


@pytest.mark.parametrize("alpha, bandwidth, margin", PLAN)
def test_plan_table(alpha, bandwidth, margin):
    assert zloop.bandwidth(alpha) == pytest.approx(bandwidth, rel=0.02)
    assert zloop.phase_margin(alpha) == pytest.approx(margin, rel=0.02)


def test_delayed_integrator_is_a_different_loop():
    # An integrator that sums only past errors gives 1.87 MHz at alpha 0.15; the table's 1.93 MHz
    # needs the current error in the sum.
    f = np.geomspace(1e4, 25e6, 20000)
    z = np.exp(2j * np.pi * f / zloop.FREF)
    delayed = 0.15 * (1 + zloop.BETA / (z - 1)) / (z * (z - 1))
    closed = np.abs(delayed / (1 + delayed))
    assert f[np.argmax(closed < np.sqrt(0.5))] == pytest.approx(1.87e6, rel=0.01)
    assert zloop.bandwidth(0.15) == pytest.approx(1.93e6, rel=0.005)


def test_bandwidth_grows_with_alpha():
    values = [zloop.bandwidth(a) for a in (0.1, 0.15, 0.22)]
    assert values == sorted(values)
    assert values[-1] > 2 * values[0]


def test_step_response_settles_with_the_right_sign():
    error = zloop.step_response(0.15, 240.0, 200)
    assert error[1] == 240.0 and error[2] < error[1]
    assert abs(error[-1]) < 1.0
    assert np.min(error) < 0  # type-2 loop overshoots a phase step


def test_step_response_matches_the_transfer_function():
    # the response to a phase step is 1 - H at the reference; compare by the DFT of a long run
    alpha = 0.15
    error = zloop.step_response(alpha, 1.0, 4096)
    spectrum = np.fft.rfft(np.diff(np.concatenate([[0.0], error])))
    f = np.fft.rfftfreq(4096, 1 / zloop.FREF)[1:200]
    expected = 1 - zloop.closed_loop(alpha, f)
    assert np.allclose(spectrum[1:200], expected, atol=1e-6)


def test_kp_from_alpha():
    kp = zloop.kp_from_alpha(0.15, 1.25e-12, 20, 0.55e-12)
    assert kp == pytest.approx(0.15 * 1.25 / (20 * 0.55))
    assert zloop.alpha_from_kp(kp, 1.25e-12, 20, 0.55e-12) == pytest.approx(0.15)
    assert zloop.kp_from_alpha(0.15, 1.25e-12, 12, 0.55e-12) > kp


def test_unstable_or_bad_parameters_fail():
    with pytest.raises(zloop.LoopError):
        zloop.bandwidth(1.2)
    with pytest.raises(zloop.LoopError):
        zloop.phase_margin(-0.1)
    with pytest.raises(zloop.LoopError):
        zloop.kp_from_alpha(0.15, 1.25e-12, 0, 0.55e-12)
