"""Phase noise of the locked loop by source, and its random jitter.

Random jitter here is an estimate from simulated sensitivities and device noise: the ring's
impulse sensitivity function from small charge kicks in a transient, each device's white and
flicker current from .noise with the ring frozen at points of its cycle, the TDC's quantisation
with the measured thresholds, and the reference buffer's output noise over its edge slope.

The oscillator's phase noise follows the linear time-variant model of "A General Theory of
Phase Noise in Electrical Oscillators" (Hajimiri and Lee), sections on the impulse sensitivity
function and cyclostationary noise sources. For node n with the ring frozen at K points x:
    g_n(x) = -2 pi dt_n(x) / (T dq)            phase per unit charge (rad/C), dt the edge's delay
    L_white(f) = sum_n mean_x[g_n(x)^2 S_n,white(x)] / (8 pi^2 f^2)
    L_flicker(f) = sum_n (mean_x[g_n(x) sqrt(S_n,flicker(x, f))])^2 / (8 pi^2 f^2)
g is Gamma / q_max, so q_max cancels. The loop shapes the oscillator and the sigma-delta's
quantisation by |1 - H|^2, and what is sampled at the reference (TDC quantisation, the
reference path's jitter, sigma_t each conversion) by |H|^2:
    L_sampled(f) = (2 pi f0)^2 sigma_t^2 / fref
    L_sd(f) = (1/12) (df / f)^2 (1 / fref) 4 sin^2(pi f / fref)    df: the fine LSB in Hz
and RJ = sqrt(2 * integral of L df) / (2 pi f0) over the band.
"""
import numpy as np

from . import zloop
from .waves import MeasureError

BAND = (10e3, 25e6)
F0 = 1.0e9
POINTS = 400


def offsets(band=BAND, points=POINTS):
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"the band {band} is empty")
    return np.geomspace(low, high, points)


def integrate(f, values):
    f = np.asarray(f, float)
    values = np.asarray(values, float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(f)))


def rj(f, phase_noise, f0=F0):
    """RMS jitter (s) of a single-sideband phase noise L(f) (1/Hz) over the frequencies f."""
    phase_noise = np.asarray(phase_noise, float)
    if phase_noise.shape != np.shape(f) or np.any(phase_noise < 0) or not np.all(np.isfinite(phase_noise)):
        raise MeasureError("phase noise must be finite, non-negative and one value a frequency")
    return float(np.sqrt(2.0 * integrate(f, phase_noise)) / (2 * np.pi * f0))


# THE RING

def sensitivity(delays, charge, period):
    """g(x) (rad/C) from the edge delays dt (s) that kicks of charge dq (C) gave."""
    if not charge > 0 or not period > 0:
        raise MeasureError("the kick's charge and the period must be positive")
    return -2 * np.pi * np.asarray(delays, float) / (period * charge)


def ring_white(f, isf, white):
    """L(f) of the ring's white device noise: isf and white are (nodes, K) arrays of g (rad/C)
    and single-sided current noise (A^2/Hz) at the same points of the cycle."""
    isf, white = _pair(isf, white)
    total = float(np.sum(np.mean(isf ** 2 * white, axis=1)))
    return total / (8 * np.pi ** 2 * np.asarray(f, float) ** 2)


def ring_flicker(f, isf, flicker_ref, f_ref, exponent=1.0):
    """L(f) of the ring's flicker noise: flicker_ref (nodes, K) is each point's flicker current
    noise (A^2/Hz) at f_ref, falling as f^-exponent; the sum carries the mean of g, not its rms."""
    isf, flicker_ref = _pair(isf, flicker_ref)
    if not f_ref > 0 or not 0.5 <= exponent <= 1.5:
        raise MeasureError(f"flicker at {f_ref} Hz with exponent {exponent} is not a flicker spectrum")
    weight = float(np.sum(np.mean(isf * np.sqrt(flicker_ref), axis=1) ** 2))
    f = np.asarray(f, float)
    return weight * (f_ref / f) ** exponent / (8 * np.pi ** 2 * f ** 2)


def _pair(isf, noise):
    isf = np.asarray(isf, float)
    noise = np.asarray(noise, float)
    if isf.ndim != 2 or isf.shape != noise.shape or isf.shape[1] < 2:
        raise MeasureError(f"ISF {isf.shape} and noise {noise.shape} must be equal (nodes, points) arrays")
    if np.any(noise < 0) or not np.all(np.isfinite(noise)) or not np.all(np.isfinite(isf)):
        raise MeasureError("noise must be finite and non-negative, the ISF finite")
    return isf, noise


# QUANTISATION AND SAMPLED NOISE

def sigma_delta(f, lsb_hz, fref=zloop.FREF):
    """L(f) of a first-order sigma-delta at fref into a fine LSB of lsb_hz."""
    if not lsb_hz > 0:
        raise MeasureError("the fine LSB must be positive")
    f = np.asarray(f, float)
    return (lsb_hz / f) ** 2 / 12 / fref * 4 * np.sin(np.pi * f / fref) ** 2


def sampled(f, sigma, f0=F0, fref=zloop.FREF):
    """L(f) of white timing noise of sigma (s rms) sampled once a reference cycle."""
    if not sigma >= 0:
        raise MeasureError("sigma must be non-negative")
    return np.full(np.shape(f), (2 * np.pi * f0) ** 2 * sigma ** 2 / fref)


def edge_jitter(noise_v2, slopes):
    """Edge jitter (s rms) of a chain: each stage's integrated output noise (V^2) over its
    output's slope (V/s) where it crosses VDD/2, stages independent."""
    noise_v2 = np.asarray(noise_v2, float)
    slopes = np.abs(np.asarray(slopes, float))
    if noise_v2.shape != slopes.shape or noise_v2.size == 0 or np.any(noise_v2 < 0) or np.any(slopes <= 0):
        raise MeasureError("need one non-negative noise and one non-zero slope for each stage")
    return float(np.sqrt(np.sum(noise_v2 / slopes ** 2)))


# THE LOOP

SOURCES = ("dco_flicker", "dco_white", "sigma_delta", "tdc", "reference")


def budget(alpha, isf, white, flicker_ref, f_flicker, exponent, lsb_hz, tdc_sigma, ref_sigma,
           f0=F0, fref=zloop.FREF, latency=1.5, band=BAND, beta=zloop.BETA):
    """Phase noise of each source through the loop over the band, and RJ of each and of all.
    Returns (f, {source: L(f)}, {source: rj (s)}, total rj (s))."""
    f = offsets(band)
    closed = zloop.closed_loop(alpha, f, beta, fref, latency)
    zloop._check(alpha, beta, latency)
    high = np.abs(1 - closed) ** 2
    low = np.abs(closed) ** 2
    shaped = {
        "dco_flicker": ring_flicker(f, isf, flicker_ref, f_flicker, exponent) * high,
        "dco_white": ring_white(f, isf, white) * high,
        "sigma_delta": sigma_delta(f, lsb_hz, fref) * high,
        "tdc": sampled(f, tdc_sigma, f0, fref) * low,
        "reference": sampled(f, ref_sigma, f0, fref) * low,
    }
    each = {name: rj(f, values, f0) for name, values in shaped.items()}
    total = rj(f, sum(shaped.values()), f0)
    return f, shaped, each, total
