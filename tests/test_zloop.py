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


# The architecture's loop budget (beta 1/32, 50 MHz): latency 1.5 cycles, and 1 cycle in brackets.
BUDGET = [(1.5, 0.105, 1.40e6, 61.8), (1.5, 0.12, 1.63e6, 61.9), (1.5, 0.15, 2.19e6, 61.0),
          (1.5, 0.195, 3.26e6, 58.3), (1.0, 0.105, 1.30e6, 65.0), (1.0, 0.12, 1.49e6, 65.5),
          (1.0, 0.15, 1.93e6, 65.5), (1.0, 0.195, 2.73e6, 64.1)]


@pytest.mark.parametrize("latency, alpha, bandwidth, margin", BUDGET)
def test_loop_budget_table(latency, alpha, bandwidth, margin):
    # within the table's rounding: 0.01 MHz and 0.1 degree
    assert zloop.bandwidth(alpha, latency=latency) == pytest.approx(bandwidth, abs=0.005e6)
    assert zloop.phase_margin(alpha, latency=latency) == pytest.approx(margin, abs=0.05)


def test_default_latency_is_one_cycle():
    assert zloop.bandwidth(0.15) == zloop.bandwidth(0.15, latency=1.0)
    assert np.allclose(zloop.step_response(0.15, 3.0, 50), zloop.step_response(0.15, 3.0, 50, latency=1))
    assert np.sort_complex(zloop.poles(0.15)).size == 3


def test_more_latency_widens_and_costs_margin():
    assert zloop.bandwidth(0.15, latency=2.0) > zloop.bandwidth(0.15, latency=1.5) > zloop.bandwidth(0.15)
    assert zloop.phase_margin(0.15, latency=2.0) < zloop.phase_margin(0.15, latency=1.5) < zloop.phase_margin(0.15)


def test_half_cycle_latency_moves_half_a_code_first():
    # the code from e[0] holds from cycle 1.5: cycle 1 to 2 sees half of it
    alpha, beta = 0.15, zloop.BETA
    first = 1.0 + beta
    one = zloop.step_response(alpha, 1.0, 4, latency=1.0)
    half = zloop.step_response(alpha, 1.0, 4, latency=1.5)
    assert one[1] == half[1] == 1.0
    assert one[2] == pytest.approx(1.0 - alpha * first)
    assert half[2] == pytest.approx(1.0 - 0.5 * alpha * first)
    two = zloop.step_response(alpha, 1.0, 4, latency=2.0)
    assert two[2] == 1.0 and two[3] == pytest.approx(1.0 - alpha * first)


def test_half_cycle_step_response_matches_its_sampled_loop():
    alpha, latency = 0.15, 1.5
    error = zloop.step_response(alpha, 1.0, 4096, latency=latency)
    spectrum = np.fft.rfft(np.diff(np.concatenate([[0.0], error])))
    f = np.fft.rfftfreq(4096, 1 / zloop.FREF)[1:200]
    loop = zloop.sampled_open_loop(alpha, f, latency=latency)
    assert np.allclose(spectrum[1:200], 1 / (1 + loop), atol=1e-6)
    # and the budget's z^-1.5 is within 2 % of it in bandwidth
    grid = np.geomspace(1e5, 20e6, 40000)
    sampled = np.abs(1 - 1 / (1 + zloop.sampled_open_loop(alpha, grid, latency=latency)))
    assert grid[np.argmax(sampled < np.sqrt(0.5))] == pytest.approx(
        zloop.bandwidth(alpha, latency=latency), rel=0.02)


def test_stability_bound_falls_with_latency():
    # the sampled loop's poles: stable at 0.7 with 1.5 cycles, unstable at 0.85 (1 cycle: up to 1)
    assert np.max(np.abs(zloop.poles(0.7, latency=1.5))) < 1
    assert np.max(np.abs(zloop.poles(0.85, latency=1.5))) > 1
    assert np.max(np.abs(zloop.poles(0.85, latency=1.0))) < 1
    with pytest.raises(zloop.LoopError):
        zloop.bandwidth(0.85, latency=1.5)
    assert np.max(np.abs(zloop.poles(0.55, latency=2.0))) < 1
    assert np.max(np.abs(zloop.poles(0.65, latency=2.0))) > 1


@pytest.mark.parametrize("latency", [0.5, -1.0, float("nan")])
def test_latency_below_a_cycle_fails(latency):
    with pytest.raises(zloop.LoopError):
        zloop.bandwidth(0.15, latency=latency)
    with pytest.raises(zloop.LoopError):
        zloop.step_response(0.15, 1.0, 10, latency=latency)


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
