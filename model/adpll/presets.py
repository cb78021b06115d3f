import math

import numpy as np

from .waves import MeasureError

KP_SCALE = 2**16
KI_SCALE = 2**20
FRACTION = 16
BETA = 1 / 32


def gain_words(kp, beta=BETA):
    """KP and KI words of loop_core (kp times 2^16, ki = beta * kp times 2^20)."""
    kp_word = round(kp * KP_SCALE)
    ki_word = round(beta * kp * KI_SCALE)
    if not 0 < kp_word < 2**16 or not 0 < ki_word < 2**16:
        raise MeasureError(f"kp = {kp:g} does not fit the 16-bit gain words")
    return kp_word, ki_word


def verilog(presets):
    """Verilog literals of the words: weights packed bin 1 lowest, look-up count 0 lowest."""
    weights = sum(word << (8 * index) for index, word in enumerate(presets["weights"]))
    lookup = sum((word & 0xFF) << (8 * index) for index, word in enumerate(presets["lookup"]))
    fine = round(presets["fine"] * FRACTION)
    if not 0 <= fine < 4096:
        raise MeasureError(f"fine code {presets['fine']} is outside 0..255")
    if not 12 <= presets["divide"] <= 20:
        raise MeasureError(f"divide ratio {presets['divide']} is outside 12..20")
    kp_word, ki_word = gain_words(presets["kp"])
    return {
        "WEIGHTS": f"64'h{weights:016x}",
        "LOOKUP": f"136'h{lookup:034x}",
        "KP": f"16'd{kp_word}",
        "KI": f"16'd{ki_word}",
        "BAND": f"5'd{presets['band']}",
        "FINE": f"12'd{fine}",
        "INTEGRATOR": f"12'd{fine}",
        "BIN": f"4'd{presets.get('bin', 5)}",
        "CLK_EN": f"1'b{presets.get('clk_en', 1)}",
        "DIVIDE": f"5'd{presets['divide']}",
    }


def fit_line(codes, periods):
    """Least-squares T = t0 + kt * F over the fine codes; returns (t0, kt, worst residual)."""
    if len(codes) != len(periods) or len(codes) < 2:
        raise MeasureError("two or more fine codes with their periods are needed")
    count = len(codes)
    mean_code = sum(codes) / count
    mean_period = sum(periods) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        raise MeasureError("the fine codes must differ")
    kt = sum((code - mean_code) * (period - mean_period) for code, period in zip(codes, periods)) / spread
    t0 = mean_period - kt * mean_code
    worst = max(abs(period - t0 - kt * code) for code, period in zip(codes, periods))
    if not math.isfinite(kt) or kt <= 0:
        raise MeasureError(f"the period must rise with the fine code (slope {kt:g} s per LSB)")
    return t0, kt, worst


def fit_tangent(codes, periods, target):
    """Quadratic fit of the period over the fine codes, and its tangent T = t0 + kt * F at the
    code whose period is target. Returns (t0, kt, code, worst residual of the quadratic)."""
    if len(codes) != len(periods) or len(codes) < 3 or len(set(codes)) < 3:
        raise MeasureError("three or more distinct fine codes with their periods are needed")
    curve = np.polyfit(np.asarray(codes, float), np.asarray(periods, float), 2)
    worst = float(np.max(np.abs(np.polyval(curve, codes) - np.asarray(periods, float))))
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and min(codes) - 64 <= root.real <= max(codes) + 64]
    slopes = [2 * curve[0] * root + curve[1] for root in real]
    found = [(root, slope) for root, slope in zip(real, slopes) if slope > 0]
    if len(found) != 1:
        raise MeasureError(f"the fitted period reaches {target:.4g} s at no single code near the ones measured")
    code, kt = found[0]
    return float(target - kt * code), float(kt), float(code), worst
