import numpy as np
from scipy.optimize import brentq

FREF = 50e6
BETA = 1.0 / 32
LATENCY = 1.0
# u = e + beta * sum(e), the sum including the current error. The code computed from e[k] is
# applied from k + latency to k + latency + 1 reference cycles. The loop budget's frequency-domain
# loop takes the delay as z^-latency:
#   L(z) = alpha * (1 + beta * z / (z - 1)) * z^-latency / (z - 1).
# In the time domain a latency m + f (m whole, 0 <= f < 1) splits cycle k to k + 1 between two
# codes: e[k+1] = e[k] - alpha * ((1 - f) * u[k-m] + f * u[k-m-1]). At latency 1 both are
# e[k+1] = e[k] - alpha * u[k-1].


class LoopError(ValueError):
    """Loop parameters with no answer (unstable, no crossover, no bandwidth)."""


def _split(latency):
    """Whole cycles m and fraction f of a latency; m >= 1, since the decision takes a cycle."""
    latency = float(latency)
    if not np.isfinite(latency) or latency < 1.0:
        raise LoopError(f"latency {latency} must be at least one reference cycle")
    whole = int(np.floor(latency + 1e-12))
    return whole, max(latency - whole, 0.0)


def open_loop(alpha, f, beta=BETA, fref=FREF, latency=LATENCY):
    """L = alpha * (1 + beta * z / (z - 1)) * z^-latency / (z - 1) on the unit circle at f."""
    _split(latency)
    theta = 2 * np.pi * np.asarray(f, float) / fref
    z = np.exp(1j * theta)
    return alpha * (1 + beta * z / (z - 1)) * np.exp(-1j * latency * theta) / (z - 1)


def closed_loop(alpha, f, beta=BETA, fref=FREF, latency=LATENCY):
    """Output phase over reference phase."""
    loop = open_loop(alpha, f, beta, fref, latency)
    return loop / (1 + loop)


def sampled_open_loop(alpha, f, beta=BETA, fref=FREF, latency=LATENCY):
    """The open loop of step_response: the delay as (1 - f) z^-m + f z^-(m+1)."""
    whole, frac = _split(latency)
    z = np.exp(2j * np.pi * np.asarray(f, float) / fref)
    delay = (1 - frac) * z ** -whole + frac * z ** -(whole + 1)
    return alpha * (1 + beta * z / (z - 1)) * delay / (z - 1)


def poles(alpha, beta=BETA, latency=LATENCY):
    """Roots of (z - 1)^2 z^m + alpha ((1 + beta) z - 1) at a whole latency m, and of
    (z - 1)^2 z^(m+1) + alpha ((1 + beta) z - 1) ((1 - f) z + f) at latency m + f."""
    whole, frac = _split(latency)
    controller = np.array([alpha * (1 + beta), -alpha])
    if frac == 0.0:
        plant = np.polymul([1.0, -2.0, 1.0], np.concatenate([[1.0], np.zeros(whole)]))
        hold = np.array([1.0])
    else:
        plant = np.polymul([1.0, -2.0, 1.0], np.concatenate([[1.0], np.zeros(whole + 1)]))
        hold = np.array([1 - frac, frac])
    return np.roots(np.polyadd(plant, np.polymul(controller, hold)))


def _check(alpha, beta, latency):
    if alpha <= 0 or beta < 0:
        raise LoopError(f"alpha {alpha} and beta {beta} must be positive")
    if np.max(np.abs(poles(alpha, beta, latency))) >= 1:
        raise LoopError(f"alpha {alpha}, beta {beta}, latency {latency}: the loop is unstable")


def _first_crossing(function, fref, points=4000):
    grid = np.geomspace(fref * 1e-6, fref / 2, points)
    values = function(grid)
    index = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if index.size == 0:
        raise LoopError("no crossing below half the reference frequency")
    i = index[0]
    return brentq(function, grid[i], grid[i + 1], xtol=1e-3)


def bandwidth(alpha, beta=BETA, fref=FREF, latency=LATENCY):
    """Closed-loop -3 dB frequency: where |H| first falls below 1/sqrt(2)."""
    _check(alpha, beta, latency)
    return _first_crossing(
        lambda f: np.abs(closed_loop(alpha, f, beta, fref, latency)) - np.sqrt(0.5), fref)


def phase_margin(alpha, beta=BETA, fref=FREF, latency=LATENCY):
    """180 degrees plus the open-loop phase where |L| = 1, in degrees."""
    _check(alpha, beta, latency)
    crossover = _first_crossing(
        lambda f: np.abs(open_loop(alpha, f, beta, fref, latency)) - 1.0, fref)
    return 180.0 + np.degrees(np.angle(open_loop(alpha, crossover, beta, fref, latency)))


def kp_from_alpha(alpha, tdc_step, divide, period_step):
    """Proportional gain in fine codes per TDC step: alpha * tdc_step / (N * period_step)."""
    if tdc_step <= 0 or divide <= 0 or period_step <= 0:
        raise LoopError("TDC step, divide ratio and period step must be positive")
    return alpha * tdc_step / (divide * period_step)


def alpha_from_kp(kp, tdc_step, divide, period_step):
    if tdc_step <= 0 or divide <= 0 or period_step <= 0:
        raise LoopError("TDC step, divide ratio and period step must be positive")
    return kp * divide * period_step / tdc_step


def step_response(alpha, start, cycles, beta=BETA, latency=LATENCY):
    """Phase error after a step of size start at cycle 0 (no quantisation). The code computed
    from e[k] holds from k + latency to k + latency + 1: at latency 1.5 it changes on REF's fall,
    half a cycle after the decision, and each cycle sees half of two codes."""
    whole, frac = _split(latency)
    error = np.zeros(cycles)
    error[0] = start
    codes = np.zeros(cycles)
    integral = 0.0
    for k in range(cycles - 1):
        integral += error[k]
        codes[k] = error[k] + beta * integral
        late = codes[k - whole] if k - whole >= 0 else 0.0
        later = codes[k - whole - 1] if k - whole - 1 >= 0 else 0.0
        error[k + 1] = error[k] - alpha * ((1 - frac) * late + frac * later)
    return error
