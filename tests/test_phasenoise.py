import numpy as np
import pytest

from adpll import phasenoise, zloop
from adpll.waves import MeasureError


def test_flat_phase_noise_gives_its_known_jitter():
    f = np.linspace(1e4, 25e6, 2001)
    level = 1e-12
    expected = np.sqrt(2 * level * (25e6 - 1e4)) / (2 * np.pi * 1e9)
    assert phasenoise.rj(f, np.full(f.shape, level)) == pytest.approx(expected, rel=1e-9)
    # four times the noise is twice the jitter
    assert phasenoise.rj(f, np.full(f.shape, 4 * level)) == pytest.approx(2 * expected, rel=1e-9)


def test_sampled_white_noise_over_half_the_reference_is_its_sigma():
    f = np.linspace(1.0, zloop.FREF / 2, 20001)
    sigma = 2e-12
    assert phasenoise.rj(f, phasenoise.sampled(f, sigma)) == pytest.approx(sigma, rel=1e-3)


def test_sigma_delta_term_matches_the_jitter_budget():
    # the architecture's jitter budget: 2.9 ps at a 0.54 MHz fine LSB, first-order sigma-delta at fref
    f = phasenoise.offsets()
    closed = zloop.closed_loop(0.15, f, latency=1.5)
    shaped = phasenoise.sigma_delta(f, 0.54e6) * np.abs(1 - closed) ** 2
    assert phasenoise.rj(f, shaped) * 1e12 == pytest.approx(2.94, abs=0.03)
    # it grows with the LSB in proportion
    doubled = phasenoise.sigma_delta(f, 1.08e6) * np.abs(1 - closed) ** 2
    assert phasenoise.rj(f, doubled) == pytest.approx(2 * phasenoise.rj(f, shaped), rel=1e-9)


def test_ring_white_noise_carries_the_rms_and_flicker_the_mean_of_the_isf():
    points = 24
    x = (np.arange(points) + 0.5) / points
    odd = np.sin(2 * np.pi * x)[None, :] * 1e15          # zero mean
    shifted = (0.5 + np.sin(2 * np.pi * x))[None, :] * 1e15
    noise = np.full((1, points), 1e-22)
    f = np.array([1e6])
    white = phasenoise.ring_white(f, odd, noise)
    assert white[0] == pytest.approx(np.mean(odd ** 2) * 1e-22 / (8 * np.pi ** 2 * 1e12), rel=1e-9)
    assert phasenoise.ring_flicker(f, odd, noise, 1e6)[0] == pytest.approx(0.0, abs=1e-30)
    flicker = phasenoise.ring_flicker(f, shifted, noise, 1e6)
    assert flicker[0] == pytest.approx((0.5e15) ** 2 * 1e-22 / (8 * np.pi ** 2 * 1e12), rel=1e-6)
    # flicker falls a decade faster than white over a decade
    assert phasenoise.ring_flicker(np.array([1e7]), shifted, noise, 1e6)[0] == pytest.approx(flicker[0] / 1000, rel=1e-9)


def test_nodes_add():
    g = np.ones((1, 4)) * 1e15
    s = np.ones((1, 4)) * 1e-22
    one = phasenoise.ring_white(1e6, g, s)
    two = phasenoise.ring_white(1e6, np.vstack([g, g]), np.vstack([s, 3 * s]))
    assert two == pytest.approx(4 * one)


def test_sensitivity_sign_and_scale():
    g = phasenoise.sensitivity([1e-12, -2e-12], 2e-15, 1e-9)
    assert g[0] < 0 < g[1]
    assert g[0] == pytest.approx(-2 * np.pi * 1e-3 / 2e-15)
    assert g[1] == pytest.approx(-2 * g[0])


def test_edge_jitter_of_stages():
    assert phasenoise.edge_jitter([1e-6, 4e-6], [1e9, 2e9]) == pytest.approx(np.sqrt(2) * 1e-12)
    assert phasenoise.edge_jitter([1e-6], [-1e9]) == pytest.approx(1e-12)


def test_budget_adds_its_sources_and_shapes_them_by_the_loop():
    g = np.full((3, 8), 1e14)
    white = np.full((3, 8), 1e-23)
    flicker = np.full((3, 8), 1e-21)
    f, curves, each, total = phasenoise.budget(0.15, g, white, flicker, 1e6, 1.0, 0.3e6, 1.5e-12, 0.5e-12)
    assert set(each) == set(phasenoise.SOURCES)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in each.values())), rel=1e-9)
    # in-band the TDC passes and the oscillator is suppressed; out of band the other way round
    assert curves["tdc"][0] > 0.9 * phasenoise.sampled(f[:1], 1.5e-12)[0]
    assert curves["dco_white"][0] < 0.01 * phasenoise.ring_white(f[:1], g, white)[0]
    assert curves["tdc"][-1] < 0.1 * phasenoise.sampled(f[-1:], 1.5e-12)[0]
    # more TDC noise, more jitter from it alone
    _, _, more, _ = phasenoise.budget(0.15, g, white, flicker, 1e6, 1.0, 0.3e6, 3e-12, 0.5e-12)
    assert more["tdc"] == pytest.approx(2 * each["tdc"])
    assert more["dco_white"] == each["dco_white"]


@pytest.mark.parametrize("isf, noise", [
    (np.ones((3, 8)), np.ones((3, 7))),
    (np.ones((3, 8)), -np.ones((3, 8))),
    (np.ones(8), np.ones(8)),
    (np.full((3, 8), np.nan), np.ones((3, 8))),
])
def test_garbled_ring_inputs_fail(isf, noise):
    with pytest.raises(MeasureError):
        phasenoise.ring_white(1e6, isf, noise)


def test_other_bad_inputs_fail():
    f = phasenoise.offsets()
    with pytest.raises(MeasureError):
        phasenoise.rj(f, -np.ones(f.shape))
    with pytest.raises(MeasureError):
        phasenoise.rj(f, np.ones(3))
    with pytest.raises(MeasureError):
        phasenoise.sigma_delta(f, 0.0)
    with pytest.raises(MeasureError):
        phasenoise.edge_jitter([1e-6], [0.0])
    with pytest.raises(MeasureError):
        phasenoise.ring_flicker(f, np.ones((1, 4)), np.ones((1, 4)), 1e6, exponent=3.0)
    with pytest.raises(MeasureError):
        phasenoise.offsets((1e6, 1e4))
    with pytest.raises(zloop.LoopError):
        phasenoise.budget(1.5, np.ones((1, 4)), np.ones((1, 4)), np.ones((1, 4)), 1e6, 1.0, 1e5, 1e-12, 1e-12)
