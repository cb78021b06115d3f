"""Time-domain loop with the two-step TDC's quantisation.

The coarse line's taps come from the eight stage delays; DIV's rising edge after REF gives the
coarse word TC (tdc.coarse_levels), the fine stage counts the thresholds that DIV passes after
its zero in the bin that SEL holds (tdc.fine_levels), and tdc.decode reads the error from the
bin weights and the fine look-up, as the logic does: the fine residue where the fine word is
not saturated and the coarse bin lies within one of SEL's, the coarse bin's middle otherwise,
and SEL for the next conversion from this coarse code. The weights and the look-up are those
that the code-density calibration gives for these delays and thresholds.

Errors are DIV's edge after lock (the middle of bin 5), DIV late positive, in seconds. The
loop is the PI filter of zloop with the integrator in fine-code units, a first-order
sigma-delta on the fractional bits into the fine code, and the latency of zloop:
    c[k] = I[k] - kp * e_read[k],  I[k] = I[k-1] - beta * kp * e_read[k]   (fine codes)
    n[k] = the sigma-delta's whole code for c[k] on fraction_bits bits
    e[k+1] = e[k] + N * kt * ((1 - f) n[k - m] + f n[k - m - 1] - c0)   latency m + f
with e_read in 64ths of the mean stage delay, so that alpha = kp * N * kt / (Tc / 64).
The converter follows "A Digital PLL with a Calibrated Coarse TDC and a Stochastic Fine TDC",
section II (coarse line and stochastic fine stage), and the loop its section IV (z-domain
model), with this design's latency.
"""
from collections import namedtuple

import numpy as np

from . import tdc, zloop
from .waves import MeasureError

Run = namedtuple("Run", "error read codes selected fine_used")


class TwoStep:
    """The converter of one draw: stage delays (s, 8) and arbiter thresholds (s, 16, from the
    fine zero; the centring trim is taken to put their mean at the middle of bin 5)."""

    def __init__(self, delays, thresholds):
        delays = np.asarray(delays, float)
        thresholds = np.asarray(thresholds, float)
        if delays.shape != (tdc.BINS,) or np.any(delays <= 0) or not np.all(np.isfinite(delays)):
            raise MeasureError(f"need {tdc.BINS} positive stage delays")
        if thresholds.shape != (tdc.ARBITERS,) or not np.all(np.isfinite(thresholds)):
            raise MeasureError(f"need {tdc.ARBITERS} finite thresholds")
        if np.ptp(thresholds) <= 0:
            raise MeasureError("the thresholds span no time")
        self.delays = delays
        self.tc = float(np.mean(delays))
        self.unit = self.tc / tdc.NOMINAL_WEIGHT
        self.thresholds = thresholds - np.mean(thresholds)
        self.taps = np.concatenate(([0.0], np.cumsum(delays)))
        self.lock = 0.5 * (self.taps[tdc.LOCK_BIN - 1] + self.taps[tdc.LOCK_BIN])
        # the half stage puts the fine zero half a mean stage into the bin; the centring trim
        # moves it by the one offset that centres it in bin 5
        self.trim = 0.5 * (delays[tdc.LOCK_BIN - 1] - self.tc)
        self.weights = tdc.weights_from_delays(delays)
        self.lookup = tdc.lookup_from_thresholds(self.thresholds, self.tc)

    def zero(self, selected):
        """Time of the fine zero after tap 0 with SEL on bin selected."""
        return self.taps[selected - 1] + 0.5 * self.tc + self.trim

    def convert(self, error, selected):
        """Decoded (tdc.decode) for DIV error seconds after lock with SEL on bin selected."""
        div = self.lock + error
        tc_word = tdc.coarse_levels(div, self.taps)
        tf_word = tdc.fine_levels(div - self.zero(selected), self.thresholds)
        return tdc.decode(tc_word, tf_word, selected, self.weights, self.lookup)

    def read(self, error, selected=tdc.LOCK_BIN):
        """The error as the logic reads it, in seconds."""
        return self.convert(error, selected).error * self.unit


def quantisation_sigma(converter, low=-0.5, high=0.5, points=4001, selected=tdc.LOCK_BIN):
    """RMS of read less true error (s) for an error uniform over low..high mean stages around
    lock with SEL on bin selected: the converter's quantisation with its look-up's rounding."""
    if not high > low or points < 100:
        raise MeasureError("need a range and 100 points or more")
    errors = np.linspace(low, high, points) * converter.tc
    gaps = np.array([converter.read(e, selected) - e for e in errors])
    return float(np.sqrt(np.mean(gaps ** 2)))


def simulate(converter, alpha, divide, kt, start, cycles, latency=1.5, beta=zloop.BETA,
             c0=128.37, fraction_bits=4, period_noise=None):
    """The loop from a phase step: DIV start seconds after lock at cycle 0, the tracking state
    at code c0 and SEL on bin 5. period_noise: seconds added to each cycle's N periods, or None.
    Returns Run (true and read errors in s, whole codes applied, SEL and fine use per cycle)."""
    whole, frac = zloop._split(latency)
    if not alpha > 0 or divide < 1 or not kt > 0 or cycles < 2 or fraction_bits < 0:
        raise MeasureError("alpha, N, kt and the cycle count must be positive")
    kp = alpha * converter.unit / (divide * kt)
    scale = 2 ** fraction_bits
    error = np.zeros(cycles)
    read = np.zeros(cycles)
    codes = np.zeros(cycles)
    selected = np.zeros(cycles, int)
    used = np.zeros(cycles, bool)
    error[0] = start
    integrator = c0
    accumulator = 0.0
    sel = tdc.LOCK_BIN
    # the code before the loop acts: the tracking state's whole code, the fraction in the
    # sigma-delta's accumulator
    initial = float(c0)
    for k in range(cycles):
        decoded = converter.convert(error[k], sel)
        selected[k] = sel
        used[k] = decoded.fine_used
        read[k] = decoded.error * converter.unit
        sel = decoded.next_bin
        units = decoded.error
        integrator -= beta * kp * units
        target = integrator - kp * units
        target = np.round(target * scale) / scale
        code = np.floor(target + accumulator)
        accumulator += target - code
        codes[k] = code
        if k + 1 < cycles:
            late = codes[k - whole] if k - whole >= 0 else initial
            later = codes[k - whole - 1] if k - whole - 1 >= 0 else initial
            applied = (1 - frac) * late + frac * later
            error[k + 1] = error[k] + divide * kt * (applied - c0)
            if period_noise is not None:
                error[k + 1] += period_noise[k]
    return Run(error, read, codes, selected, used)
