import numpy as np

from .waves import MeasureError

HOLD_CYCLES = 20
WINDOW_TC = 0.25


def pair_edges(ref_edges, div_edges, tref):
    """DIV's rising edge nearest each REF edge, within half a reference period, as DIV - REF."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no REF or no DIV edges")
    gaps = []
    for ref in ref_edges:
        near = div_edges[np.abs(div_edges - ref) < tref / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} DIV edges within half a period of the REF edge at {ref:.4g} s")
        gaps.append(near[0] - ref)
    return np.array(gaps)


def counts_from_phase(cycles_at_ref):
    """DCO rising edges between successive REF edges, from the DCO's total phase in cycles at each."""
    cycles = np.asarray(cycles_at_ref, float)
    if cycles.size < 2 or np.any(np.diff(cycles) <= 0):
        raise MeasureError("the DCO phase must rise from one REF edge to the next")
    return np.diff(np.floor(cycles)).astype(int)


def counts_modulo(words, bits=6):
    """Differences of successive latched counter words, modulo 2**bits."""
    words = np.asarray(words, int)
    if words.size < 2 or np.any(words < 0) or np.any(words >= 2**bits):
        raise MeasureError(f"need two or more words of {bits} bits")
    return np.mod(np.diff(words), 2**bits)


def settle_cycle(errors, tc, window=WINDOW_TC):
    """First cycle from which every error stays within +/- window * tc; None if the last one is outside."""
    inside = np.abs(np.asarray(errors, float)) <= window * tc
    if inside.size == 0 or not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return int(outside[-1] + 1) if outside.size else 0


def judge(errors, counts, n, tc, hold=HOLD_CYCLES, window=WINDOW_TC):
    """Locked when the last `hold` errors lie within +/- window * tc and each of their counts is n."""
    errors = np.asarray(errors, float)
    counts = np.asarray(counts, int)
    if tc <= 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("Tc must be positive and every error finite")
    if errors.size < hold or counts.size < hold:
        raise MeasureError(f"{errors.size} errors and {counts.size} counts; lock needs {hold} of each")
    last = errors[-hold:]
    locked = bool(np.all(np.abs(last) <= window * tc) and np.all(counts[-hold:] == n))
    return {
        "locked": int(locked),
        "settle_cycles": settle_cycle(errors, tc, window),
        "final_error_ps": float(np.max(np.abs(last)) * 1e12),
    }
