import numpy as np
from scipy.optimize import brentq

FREF = 50e6
BETA = 1.0 / 32
# e[k+1] = e[k] - alpha * u[k-1], u = e + beta * sum(e), the sum including the current error


class LoopError(ValueError):
    """Loop parameters with no answer (unstable, no crossover, no bandwidth)."""


def open_loop(alpha, f, beta=BETA, fref=FREF):
    """L(z) = alpha * (1 + beta * z / (z - 1)) / (z * (z - 1)) on the unit circle at f."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / fref)
    return alpha * (1 + beta * z / (z - 1)) / (z * (z - 1))


def closed_loop(alpha, f, beta=BETA, fref=FREF):
    """Output phase over reference phase."""
    loop = open_loop(alpha, f, beta, fref)
    return loop / (1 + loop)


def poles(alpha, beta=BETA):
    """Roots of z (z - 1)^2 + alpha ((1 + beta) z - 1)."""
    return np.roots([1.0, -2.0, 1.0 + alpha * (1 + beta), -alpha])


def _check(alpha, beta):
    if alpha <= 0 or beta < 0:
        raise LoopError(f"alpha {alpha} and beta {beta} must be positive")
    if np.max(np.abs(poles(alpha, beta))) >= 1:
        raise LoopError(f"alpha {alpha}, beta {beta}: the loop is unstable")


def _first_crossing(function, fref, points=4000):
    grid = np.geomspace(fref * 1e-6, fref / 2, points)
    values = function(grid)
    index = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if index.size == 0:
        raise LoopError("no crossing below half the reference frequency")
    i = index[0]
    return brentq(function, grid[i], grid[i + 1], xtol=1e-3)


def bandwidth(alpha, beta=BETA, fref=FREF):
    """Closed-loop -3 dB frequency: where |H| first falls below 1/sqrt(2)."""
    _check(alpha, beta)
    return _first_crossing(
        lambda f: np.abs(closed_loop(alpha, f, beta, fref)) - np.sqrt(0.5), fref)


def phase_margin(alpha, beta=BETA, fref=FREF):
    """180 degrees plus the open-loop phase where |L| = 1, in degrees."""
    _check(alpha, beta)
    crossover = _first_crossing(lambda f: np.abs(open_loop(alpha, f, beta, fref)) - 1.0, fref)
    return 180.0 + np.degrees(np.angle(open_loop(alpha, crossover, beta, fref)))


def kp_from_alpha(alpha, tdc_step, divide, period_step):
    """Proportional gain in fine codes per TDC step: alpha * tdc_step / (N * period_step)."""
    if tdc_step <= 0 or divide <= 0 or period_step <= 0:
        raise LoopError("TDC step, divide ratio and period step must be positive")
    return alpha * tdc_step / (divide * period_step)


def alpha_from_kp(kp, tdc_step, divide, period_step):
    if tdc_step <= 0 or divide <= 0 or period_step <= 0:
        raise LoopError("TDC step, divide ratio and period step must be positive")
    return kp * divide * period_step / tdc_step


def step_response(alpha, start, cycles, beta=BETA):
    """Phase error after a step of size start at cycle 0 (no quantisation)."""
    error = np.zeros(cycles)
    error[0] = start
    integral = 0.0
    previous = 0.0
    for k in range(cycles - 1):
        integral += error[k]
        error[k + 1] = error[k] - alpha * previous
        previous = error[k] + beta * integral
    return error
