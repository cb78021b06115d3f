import numpy as np

from .waves import MeasureError

# The settling run holds its tracking state in lock for PRE_STEP_CYCLES, which gives the locked
# phase, and then steps REF. It is locked when the logic's own LOCK is high over the last
# HOLD_CYCLES and DIV - REF lies within PHASE_TOLERANCE_TC of that locked phase over them.
PRE_STEP_CYCLES = 8
HOLD_CYCLES = 16
PHASE_TOLERANCE_TC = 0.1
# the lock detector's window, for the plot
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


def held_from(flags):
    """First index from which every flag to the end is true; None where the last is false."""
    flags = np.asarray(flags, bool)
    if flags.size == 0 or not flags[-1]:
        return None
    off = np.flatnonzero(~flags)
    return int(off[-1] + 1) if off.size else 0


def judge(errors, lock, counts, n, tc, pre=PRE_STEP_CYCLES, hold=HOLD_CYCLES, tolerance=PHASE_TOLERANCE_TC):
    """Lock of a settling run: errors (s) are DIV - REF less the calibrated lock offset, one a
    cycle, the first pre of them before the step; lock is the logic's LOCK and counts the DCO
    cycles of each cycle.

    Locked when LOCK is high at each of the last hold cycles, every one of their errors lies
    within tolerance * tc of the locked phase (the mean over the pre-step cycles), and their
    counts are n: a DCO edge that crosses a REF edge and back (n - 1 then n + 1, or the other
    way) leaves the running count within one of k * n and is allowed, a lone n +/- 1 is not.
    """
    errors = np.asarray(errors, float)
    lock = np.asarray(lock, int)
    counts = np.asarray(counts, int)
    if counts.shape != errors.shape:
        raise MeasureError(f"{counts.size} counts against {errors.size} errors")
    if tc <= 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("Tc must be positive and every error finite")
    if errors.shape != lock.shape:
        raise MeasureError(f"{errors.size} errors against {lock.size} LOCK flags")
    if pre < 1 or errors.size < pre + hold:
        raise MeasureError(f"{errors.size} cycles; {pre} before the step and {hold} held are needed")
    if np.any((lock != 0) & (lock != 1)):
        raise MeasureError("LOCK flags must be 0 or 1")
    phase = float(errors[:pre].mean())
    deviation = errors - phase
    within = np.abs(deviation) <= tolerance * tc
    lock_held = bool(np.all(lock[-hold:] == 1))
    phase_held = bool(np.all(within[-hold:]))
    running = np.cumsum(counts[-hold:] - n)
    count_held = bool(np.all(np.abs(running) <= 1) and running[-1] == 0)
    after = lock[pre:]
    lock_from = held_from(after == 1)
    phase_from = held_from(within[pre:])
    return {
        "locked": int(lock_held and phase_held and count_held),
        "lock_held": int(lock_held),
        "phase_held": int(phase_held),
        "count_held": int(count_held),
        "locked_phase": phase,
        "pre_spread": float(np.ptp(errors[:pre])),
        "final_deviation": float(np.max(np.abs(deviation[-hold:]))),
        "lock_cycle": -1 if lock_from is None else lock_from,
        "phase_cycle": -1 if phase_from is None else phase_from,
    }


def run_cycles(step_response, hold=HOLD_CYCLES, tolerance=PHASE_TOLERANCE_TC, margin=0.6):
    """Cycles after a step that a settling run needs: until the modelled response (in Tc) stays
    within margin * tolerance of lock, then hold cycles more. The margin leaves room for the
    TDC's fine step, which a linear model does not show, and for a loop slower than the model
    (tt, seed 11: the readings' gain came out 0.83, and the tail reached 0.085 Tc 58 cycles
    after the step)."""
    response = np.abs(np.asarray(step_response, float))
    inside = held_from(response <= margin * tolerance)
    if inside is None:
        raise MeasureError("the modelled response does not settle within its length")
    return inside + hold
