import argparse
import json
import pathlib
import re
import sys

import numpy as np

from . import fine, lockcheck, presets, tdc, waves, zloop
from .edges import word
from .waves import MeasureError

FREF = 50e6
# loop_core takes a measurement's words at REF's fall after it and sets the codes at the next
# fall: a code computed from the error of rise k holds from k + 1.5 to k + 2.5 cycles
LATENCY = 1.5
LINE = re.compile(
    r"cycle (\d+) load ([01]) error (-?\d+) code (\d+) sel ([01]{8}) tc ([01]{9}) tf ([01]{16}) count (\d+) cnt (\d+)"
    r" lock ([01]) lost ([01]) ready ([01])$")


def read_log(path):
    """Records of the logic's log, one a REF rise; any other line, or none, fails."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read the logic's log: {error}") from None
    records = []
    for number, line in enumerate(lines, 1):
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a log line: {line[:80]!r}")
        cycle, load, error, code, sel, tc, tf, count, cnt, lock, lost, ready = match.groups()
        records.append({"cycle": int(cycle), "load": int(load), "error": int(error), "code": int(code),
                        "sel": sel, "tc": tc, "tf": tf, "count": int(count), "cnt": int(cnt),
                        "lock": int(lock), "lost": int(lost), "ready": int(ready)})
    if not records:
        raise MeasureError(f"{path} is empty")
    if [record["cycle"] for record in records] != list(range(len(records))):
        raise MeasureError(f"{path}: cycles are not numbered 0, 1, 2, ...")
    return records


def tracked_start(records):
    """Index of the line that holds the first measurement after the load.

    The line of rise c holds the error measured at rise c - 2 (its words taken at the fall
    after that rise and decoded over the next cycle) and the code that error set at the fall
    before rise c. The load is taken at the fall after the last line with load 1, and the
    measurement at the rise after it is the first of the loaded state. The gain tables must be
    filled from the load on, or the loop was held.
    """
    loaded = [index for index, record in enumerate(records) if record["load"]]
    if not loaded:
        raise MeasureError("the log shows no load of the tracking state")
    start = loaded[-1] + 3
    if len(records) - start < 2:
        raise MeasureError("the log ends before the loop has run")
    held = [record["cycle"] for record in records[loaded[-1]:] if not record["ready"]]
    if held:
        raise MeasureError(f"the logic's gain tables were not ready at the load or after it (cycle {held[0]})")
    return start


def tracked(records):
    """Errors (64ths of Tc) of each measurement after the load, and the codes (16ths of an LSB)
    that each of them set."""
    start = tracked_start(records)
    errors = np.array([record["error"] for record in records[start:]])
    codes = np.array([record["code"] for record in records[start:]])
    return errors, codes


def agreement_pct(errors, alpha, beta=zloop.BETA, latency=LATENCY):
    """Largest gap between the run's errors and the z-domain model's step response at the
    logic's latency, as % of the step."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or errors[0] == 0:
        raise MeasureError("the run must start with a non-zero step")
    model = zloop.step_response(alpha, errors[0], errors.size, beta, latency=latency)
    return float(np.max(np.abs(errors - model)) / abs(errors[0]) * 100)


def fine_used(records, start, length):
    """Whether each reading from line start on used the fine word: the words of the conversion
    that line start + j reports are those logged one line before (TC and TF hold until the next
    conversion's flops switch, after the REF rise that logs them), and the bin that SEL held
    during it is the one logged two lines before. The fine residue is used where the coarse
    pattern is a code, 1 to 15 arbiters are set and the coarse bin lies within one of SEL's, as
    rtl/tdc_decode.sv decodes it."""
    if start < 2:
        raise MeasureError("the readings must start two lines or more into the log")
    used = []
    for index in range(start, start + length):
        words, during = records[index - 1], records[index - 2]
        k, valid, _ = tdc.coarse([int(bit) for bit in reversed(words["tc"])])
        sel = [int(bit) for bit in reversed(during["sel"])]
        if sum(sel) != 1:
            raise MeasureError(f"SEL {during['sel']} at cycle {during['cycle']} is not one-hot")
        count = words["tf"].count("1")
        used.append(bool(valid and 0 < count < fine.ARBITERS and abs(k - (sel.index(1) + 1)) <= 1))
    return np.array(used)


def reference_edges(first_edge, cycles, step_edge=None, step=0.0):
    """The REF source's 50 % points: first_edge + 100 ps + k / fref, moved earlier by step from
    edge step_edge on (a REF step of +step makes DIV that much late)."""
    sources = first_edge + 100e-12 + np.arange(cycles) / FREF
    if step_edge is not None:
        sources[step_edge:] -= step
    return sources


def settling_series(log, wave, divide, vdd, first_edge, lock_offset, step_edge=None, step=0.0):
    """Per-cycle phase errors (s), DCO counts, TDC readings (64ths of Tc), the logic's LOCK and
    whether each reading used the fine word, from the first cycle after the load.

    The phase error of each cycle is DIV's ideal edge against the REF source's 50 % point
    (reference_edges), less lock_offset, the calibrated middle of bin 5. The count of each
    cycle comes from the oscillator's phase at REF_CLK's edges. wave holds v(REF_CLK), v(phd)
    and DIV's ideal edge. The series are cut to one length: entry k is the REF edge k after
    the load's, the reading made there and the count up to the next. pre is the number of
    entries before the step edge.
    """
    records = read_log(log)
    loaded = max(index for index, record in enumerate(records) if record["load"])
    readings, codes = tracked(records)
    start = tracked_start(records)
    t, (ref, phase, ideal) = waves.load(wave, columns=3)
    level = vdd / 2
    refs = waves.crossings(t, ref, level, "rise")
    refs = refs[refs < t[-1] - 1 / FREF / 2]
    cycles = np.interp(refs, t, phase) + refs * divide * FREF
    counts = lockcheck.counts_from_phase(cycles)
    sources = reference_edges(first_edge, refs.size, step_edge, step)
    errors = lockcheck.pair_edges(sources, waves.crossings(t, ideal, level, "rise"), 1 / FREF) - lock_offset
    first = loaded + 1
    length = min(errors.size - first, counts.size - first, readings.size)
    pre = length if step_edge is None else step_edge - first
    if step_edge is not None and not 1 <= pre < length:
        raise MeasureError(f"the step at REF edge {step_edge} is not inside the run's {length} cycles after the load")
    if length < lockcheck.HOLD_CYCLES + 2:
        raise MeasureError(f"{length} cycles after the load; lock needs {lockcheck.HOLD_CYCLES + 2}")
    lock = np.array([record["lock"] for record in records[start:start + length]])
    return {"errors": errors[first:first + length], "counts": counts[first:first + length],
            "readings": readings[:length], "lock": lock, "fine": fine_used(records, start, length), "pre": pre}


GAIN_TOLERANCE = 0.1


def tdc_error(readings, errors, fine_cycles, tc, tolerance=GAIN_TOLERANCE):
    """The TDC's readings (64ths of Tc) against the waveform's errors (s) over a run, in Tc.

    The readings' gain and offset are fitted over the cycles that used the fine word, the gain
    held within tolerance of 1, and each of those cycles leaves its residual. A cycle read by
    its coarse bin alone leaves only what lies outside that bin (half a Tc either side of the
    reading). Returns the fitted gain (before holding it), the rms and the worst residual over
    every cycle, and the number of coarse cycles outside their bin.
    """
    readings = np.asarray(readings, float) / tdc.NOMINAL_WEIGHT
    errors = np.asarray(errors, float) / tc if tc > 0 else None
    fine_cycles = np.asarray(fine_cycles, bool)
    if errors is None or readings.shape != errors.shape or fine_cycles.shape != errors.shape:
        raise MeasureError("readings, errors and fine flags must be equal series, and Tc positive")
    if np.count_nonzero(fine_cycles) < 3 or np.ptp(errors[fine_cycles]) <= 0:
        raise MeasureError("the gain needs three or more fine readings over more than one error")
    gain, offset = np.polyfit(errors[fine_cycles], readings[fine_cycles], 1)
    held = float(np.clip(gain, 1 - tolerance, 1 + tolerance))
    offset = float(np.mean(readings[fine_cycles] - held * errors[fine_cycles]))
    residual = readings - held * errors - offset
    coarse_gap = readings - offset - errors
    outside = np.sign(coarse_gap) * np.maximum(np.abs(coarse_gap) - 0.5, 0)
    residual = np.where(fine_cycles, residual, outside)
    return {"gain": float(gain), "offset": offset, "rms": float(np.sqrt(np.mean(residual ** 2))),
            "worst": float(np.max(np.abs(residual))),
            "bin_misses": int(np.count_nonzero(~fine_cycles & (outside != 0))),
            "fine_cycles": int(np.count_nonzero(fine_cycles))}


def settling(log, wave, tc, divide, alpha, vdd, first_edge, lock_offset, step_edge, step):
    """Figures of the settling run: lock as lockcheck.judge, the TDC's readings against the
    waveform over the whole run, and the gap to the z-domain model's response to the step,
    taken from the locked phase."""
    series = settling_series(log, wave, divide, vdd, first_edge, lock_offset, step_edge, step)
    errors, pre = series["errors"], series["pre"]
    verdict = lockcheck.judge(errors, series["lock"], series["counts"], divide, tc, pre=pre)
    reading = tdc_error(series["readings"], errors, series["fine"], tc)
    response = (errors[pre:] - verdict["locked_phase"]) / tc
    hold = lockcheck.HOLD_CYCLES
    return {
        "locked_settling": verdict["locked"],
        "lock_held": verdict["lock_held"],
        "phase_held": verdict["phase_held"],
        "count_held": verdict["count_held"],
        "lock_cycle": verdict["lock_cycle"],
        "phase_cycle": verdict["phase_cycle"],
        "settling_cycles_run": errors.size,
        "pre_step_cycles": pre,
        "locked_phase_tc": verdict["locked_phase"] / tc,
        "pre_spread_tc": verdict["pre_spread"] / tc,
        "final_deviation_tc": verdict["final_deviation"] / tc,
        "step_tc": float(response[0]),
        "count_min": int(series["counts"][-hold:].min()),
        "count_max": int(series["counts"][-hold:].max()),
        "tdc_gain": reading["gain"],
        "tdc_offset_tc": reading["offset"],
        "tdc_error_tc": reading["rms"],
        "tdc_error_worst_tc": reading["worst"],
        "tdc_bin_misses": reading["bin_misses"],
        "tdc_fine_cycles": reading["fine_cycles"],
        "model_error_pct": agreement_pct(response, alpha),
    }


def plot(out, log, wave, tc, divide, alpha, vdd, first_edge, lock_offset, step_edge, step, title):
    """The settling run's phase error per cycle beside the model's response to its step, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    series = settling_series(log, wave, divide, vdd, first_edge, lock_offset, step_edge, step)
    errors, pre = series["errors"] / tc, series["pre"]
    phase = errors[:pre].mean()
    cycles = np.arange(errors.size) - pre
    model = zloop.step_response(alpha, errors[pre] - phase, errors.size - pre, latency=LATENCY)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.plot(cycles, errors - phase, "o-", markersize=3, label="DIV edge (schematic TDC and logic, fitted DCO)")
    axes.plot(cycles, series["readings"] / tdc.NOMINAL_WEIGHT - phase, ".", color="grey", label="TDC reading")
    axes.plot(cycles[pre:], model, "--", label=f"z-domain model, alpha {alpha}, latency {LATENCY} cycles")
    axes.axhspan(-lockcheck.PHASE_TOLERANCE_TC, lockcheck.PHASE_TOLERANCE_TC, color="0.9")
    axes.axvspan(cycles[-lockcheck.HOLD_CYCLES], cycles[-1], color="0.95")
    axes.set_xlabel("reference cycle after the step")
    axes.set_ylabel("phase error from the locked phase (Tc)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def stage_delays(t, taps, vdd, after=None):
    """Mean delay of each of the eight stages from the tap waveforms, over every REF edge.

    Rises before after (s), where given, are left out: a run started from power-up (uic) can
    flick a tap before the reference's first edge.
    """
    if len(taps) != tdc.TAPS:
        raise MeasureError(f"need {tdc.TAPS} tap waveforms")
    edges = [waves.crossings(t, tap, vdd / 2, "rise") for tap in taps]
    if after is not None:
        edges = [edge[edge > after] for edge in edges]
    count = min(edge.size for edge in edges)
    if count == 0 or max(edge.size for edge in edges) != count:
        raise MeasureError("the taps do not all show the same REF edges")
    delays = np.array([np.mean(edges[i + 1] - edges[i]) for i in range(tdc.BINS)])
    if np.any(delays <= 0):
        raise MeasureError("a stage delay is not positive")
    return delays


def flip(dt, levels, falling=False):
    """Offset at which one bit flips over a sweep (count-based, as fine.thresholds)."""
    bits = np.asarray(levels, int)
    if falling:
        bits = 1 - bits
    return fine.thresholds(dt, np.tile(bits[:, None], (1, fine.ARBITERS)))[0]


def taps(wave, vdd, first_edge):
    """Stage delays, Tc, and where bin 5's middle lies from a run's waveforms.

    wave holds the nine taps, DIV and the divider's ideal edge. tap_middle is the mean of TAP4
    and TAP5 after the REF source's 50 % point (first_edge + 100 ps + k / fref); div_delay is
    DIV after its ideal edge. Tap rises before first_edge are the power-up's, and left out.
    """
    t, signals = waves.load(wave, columns=tdc.TAPS + 2)
    tap_waves, div, ideal = signals[:tdc.TAPS], signals[-2], signals[-1]
    delays = stage_delays(t, tap_waves, vdd, after=first_edge)
    level = vdd / 2
    tap4 = waves.crossings(t, tap_waves[4], level, "rise")
    tap5 = waves.crossings(t, tap_waves[5], level, "rise")
    tap4, tap5 = tap4[tap4 > first_edge], tap5[tap5 > first_edge]
    sources = first_edge + 100e-12 + np.arange(tap4.size) / FREF
    div_edges = waves.crossings(t, div, level, "rise")
    ideal_edges = waves.crossings(t, ideal, level, "rise")
    if div_edges.size == 0 or div_edges.size != ideal_edges.size:
        raise MeasureError("DIV and its ideal edge do not pair up")
    return {"delays": delays.tolist(), "tc": float(delays.mean()),
            "tap_middle": float(np.mean(0.5 * (tap4 + tap5) - sources)),
            "div_delay": float(np.mean(div_edges - ideal_edges))}


def read_dts(path):
    """Offsets of one sweep (s), one a line."""
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the sweep's offsets: {error}") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds no offsets")
    return values


def sampled_records(wave, vdd, count):
    """The TDC's words of a calibration run, read from its waveform where the logic reads them.

    wave holds v(REF_CLK), TC0..TC8 and TF0..TF15. The words of the conversion at REF rise k
    are read at REF_CLK's fall k, as loop_core registers them, and given as the logic's log
    gives them: TC and TF as bit strings, most significant first. count conversions must be
    there.
    """
    t, signals = waves.load(wave, columns=1 + tdc.TAPS + fine.ARBITERS)
    level = vdd / 2
    falls = waves.crossings(t, signals[0], level, "fall")
    if falls.size < count:
        raise MeasureError(f"{falls.size} REF_CLK falls in {wave}, {count} conversions needed")
    at = falls[:count]
    tc = word(t, signals[1:1 + tdc.TAPS], level, at)
    tf = word(t, signals[1 + tdc.TAPS:], level, at)
    return [{"tc": format(int(c), f"0{tdc.TAPS}b"), "tf": format(int(f), f"0{fine.ARBITERS}b")}
            for c, f in zip(tc, tf)]


def sweep_records(parts):
    """Offsets and records of one or more sweeps of the same deck, merged in offset order.

    parts is a list of (records, dts): record k holds the words read at offset dts[k].
    """
    dts, measured = [], []
    for records, offsets in parts:
        offsets = np.asarray(offsets, float)
        if len(records) != offsets.size:
            raise MeasureError(f"{len(records)} conversions for {offsets.size} offsets")
        dts.extend(offsets)
        measured.extend(records)
    dts = np.asarray(dts, float)
    order = np.argsort(dts, kind="stable")
    return dts[order], [measured[index] for index in order]


def sampled_parts(sweeps, vdd):
    """(records, dts) of each (wave, dts file) pair of a calibration run."""
    parts = []
    for wave, path in sweeps:
        dts = read_dts(path)
        parts.append((sampled_records(wave, vdd, dts.size), dts))
    return parts


def sweep_ends(parts):
    """Whether a sweep reaches far enough: low (no arbiter set at its lowest offset, and TC4
    and TC5 already set there), high (every arbiter set at its highest, TC4 and TC5 clear)."""
    dts, measured = sweep_records(parts)
    counts = [record["tf"].count("1") for record in measured]
    tc4 = [record["tc"][-5] for record in measured]
    tc5 = [record["tc"][-6] for record in measured]
    return {"low_ok": int(counts[0] == 0 and tc4[0] == "1" and tc5[0] == "1"),
            "high_ok": int(counts[-1] == fine.ARBITERS and tc4[-1] == "0" and tc5[-1] == "0")}


def calibrate(parts):
    """The in-loop code-density run: DIV stepped evenly by dts (s, one a REF edge), SEL on bin 5.

    parts is a list of (log, dts), the sweep and any widenings on the same grid. The middle of
    bin 5 lies between the flips of TC4 and TC5. The fine look-up comes from the histogram of
    TF counts over the even sweep, as the code-density calibration takes it: each count owns a
    share of the sweep equal to its share of the conversions, and reads as the middle of that
    share. Positions are given from the middle of bin 5. span is the part of the sweep where
    the count lies between 1 and 15; reach_low is the last offset with no arbiter set and
    reach_high the first with all set.
    """
    dts, measured = sweep_records(parts)
    if dts.size < 8 or np.any(np.diff(dts) <= 0):
        raise MeasureError("the sweep needs 8 or more distinct rising offsets")
    tc_bits = np.array([[int(bit) for bit in reversed(record["tc"])] for record in measured])
    counts = np.array([record["tf"].count("1") for record in measured])
    middle = 0.5 * (flip(dts, tc_bits[:, 4], falling=True) + flip(dts, tc_bits[:, 5], falling=True))
    if counts[0] != 0 or counts[-1] != fine.ARBITERS:
        raise MeasureError(f"the sweep must start with no arbiter set and end with all ({counts[0]}, {counts[-1]}): widen it")
    step = (dts[-1] - dts[0]) / (dts.size - 1)
    low, high = dts[0] - step / 2, dts[-1] + step / 2
    histogram = np.bincount(counts, minlength=fine.ARBITERS + 1).astype(float)
    edges = low + (high - low) * np.concatenate(([0.0], np.cumsum(histogram))) / histogram.sum()
    lookup = fine.density_lookup(histogram, low, high) - middle
    reach_low = dts[np.flatnonzero(counts > 0)[0] - 1]
    reach_high = dts[np.flatnonzero(counts < fine.ARBITERS)[-1] + 1]
    return {"middle": float(middle), "lookup": lookup.tolist(), "shares": (edges - middle).tolist(),
            "cover_low": float(edges[1] - middle), "cover_high": float(edges[fine.ARBITERS] - middle),
            "reach_low": float(reach_low - middle), "reach_high": float(reach_high - middle),
            "step": float(step)}


def oscillator(wave, vdd, segments, release, skip=2, least=4):
    """Periods of the oscillator at each code of a stepped run, and the divider's delay.

    wave holds the DCO node and DIV of clock_core. segments lists (start, stop) of each code's
    hold; the first skip periods after a change are left out, and at least least periods must
    follow. The divider's delay is DIV's rise after the last DCO rise before it (mean over
    DIV's rises); latency is the first DIV rise after release, the divider's reset release.
    """
    t, (dco, div) = waves.load(wave, columns=2)
    level = vdd / 2
    rises = waves.crossings(t, dco, level, "rise")
    periods = []
    for start, stop in segments:
        inside = rises[(rises > start) & (rises < stop)][skip:]
        if inside.size < least + 1:
            raise MeasureError(f"{inside.size} DCO edges from {start:.4g} to {stop:.4g} s, {least + 1} needed")
        periods.append(float((inside[-1] - inside[0]) / (inside.size - 1)))
    divs = waves.crossings(t, div, level, "rise")
    divs = divs[divs > release]
    if divs.size == 0:
        raise MeasureError("the divider gave no rising edge after its release")
    delays = []
    for edge in divs:
        before = rises[rises < edge]
        if before.size == 0:
            raise MeasureError(f"no DCO edge before DIV's rise at {edge:.4g} s")
        delays.append(edge - before[-1])
    return {"periods": periods, "divider_delay": float(np.mean(delays)),
            "latency": float(divs[0] - release)}


# The ten-cycle run starts this far from lock (Tc), inside the lock window.
START_WINDOW_TC = (0.3, 0.5)

# The divider's first retiming flop samples REF after its clock pin's DCO rise by 0.09 to 0.24 of
# a period over the corners (div bench, restart runs): a REF rise up to that lag after a DCO
# rise is still taken by it.
LAG_MIN = 0.09
LAG_MAX = 0.24


def place(wave, vdd, after, released_after, divide):
    """The first DIV edge, the oscillator's period and the release's capture phase in the
    placing run.

    wave holds v(REF_CLK), v(DIV), v(CLK_OUT), i(vdd) and the DCO node, as the ten-cycle run
    writes them; the period is the mean over the DCO's rises from after (s) to the end, and
    DIV's first rise is the first after after. The divider leaves reset at the first REF_CLK
    rise after released_after (s); the DCO rise that took it is the one divide rises before the
    rise that raised DIV's first edge, and the capture phase is that rise less the REF_CLK rise
    (negative where the rise came first, within the flop's lag).
    """
    t, (ref, div, clock, current, dco) = waves.load(wave, columns=5)
    level = vdd / 2
    edges = waves.crossings(t, div, level, "rise")
    edges = edges[edges > after]
    if edges.size < 1:
        raise MeasureError("the divider gave no rising edge in the placing run")
    rises = waves.crossings(t, dco, level, "rise")
    counted = rises[rises > after]
    if counted.size < 9:
        raise MeasureError(f"{counted.size} DCO edges after {after:.4g} s in the placing run, 9 needed")
    refs = waves.crossings(t, ref, level, "rise")
    refs = refs[refs > released_after]
    if refs.size < 1:
        raise MeasureError(f"no REF_CLK rise after {released_after:.4g} s releases the divider")
    before = np.flatnonzero(rises < edges[0])
    if before.size <= divide:
        raise MeasureError(f"fewer than {divide + 1} DCO rises before DIV's first rise")
    taken = rises[before[-1] - divide]
    return {"first_div": float(edges[0]), "period": float((counted[-1] - counted[0]) / (counted.size - 1)),
            "capture_phase": float(taken - refs[0])}


def tooth_margin(capture_phase, shift, period):
    """How far the releasing REF edge sits from the edges of the span in which the same DCO rise
    takes it, once REF moves by shift (s), in periods, for any lag of the flop from LAG_MIN to
    LAG_MAX. That rise takes REF while it lies between (1 - lag) of a period before the rise
    and lag after; near either end, the ten-cycle run's release could be taken by the next or
    the last rise, and DIV would move by a whole period. Zero outside."""
    if period <= 0:
        raise MeasureError("the period must be positive")
    phase = (capture_phase - shift) / period
    early = phase + LAG_MIN
    late = 1 - LAG_MAX - phase
    return float(max(0.0, min(early, late)))


def shift(first_div, edge, first_edge, lock_offset, offset):
    """Time by which the REF source and the controls timed from it move, so that DIV's first
    edge comes offset (s) after lock at REF edge number edge (the source's first edge at
    first_edge, its 50 % point 100 ps later)."""
    return first_div - (first_edge + 100e-12 + edge / FREF + lock_offset + offset)


def wanted_code(period, code, target, kt):
    """Fine code (with fraction) that puts the mean period at target, from the period measured
    at code: a longer period than target asks for a lower code (the period grows with it)."""
    if kt <= 0 or period <= 0:
        raise MeasureError("period and slope must be positive")
    return float(code + (target - period) / kt)


def preset_code(period, code, target, kt):
    """wanted_code kept within the LSB of the whole code the load applies, since the load takes
    the floor and the placing run must run the same code."""
    return float(min(max(wanted_code(period, code, target, kt), code), code + 15 / 16))


def transistors(log, wave, vdd, tc, divide, cycles, first_edge, lock_offset, preset_period, alpha, fine_step_tc):
    """Figures of the ten-cycle run on transistors: counts, the sign of the correction in the
    logic and in the waveform, where DIV started, power and the output clock.

    wave holds v(REF_CLK), v(DIV), v(CLK_OUT) and i(vdd). Measurements start at the first REF
    edge after the load (the source's 50 % points are first_edge + 100 ps + k / fref). From
    the waveform, DIV - REF less lock_offset must shrink, and the mean CLK_OUT period after the
    first correction (from REF_CLK's fall after the second edge, where the logic applies it)
    must move from preset_period (the preset's mean period, from the placing run) against the
    first error.
    In the logic, the first correction must move the code against the first reading, and the
    last reading must be no larger than the first. Counts come from CNT and from CLK_OUT's
    rises between REF_CLK's rises. The run must start inside the lock window but at least two
    fine steps (fine_step_tc) and START_WINDOW_TC[0] from lock, so that the logic reads an
    error whose correction shows in ten cycles; the correction is also printed beside the
    z-domain model's for the same start at alpha.
    """
    records = read_log(log)
    loaded = max(index for index, record in enumerate(records) if record["load"])
    readings, codes = tracked(records)
    before = records[tracked_start(records) - 1]["code"]
    if readings.size < cycles:
        raise MeasureError(f"{readings.size} measurements after the load, {cycles} needed")
    readings, codes = readings[:cycles], codes[:cycles]
    words = [record["cnt"] for record in records[loaded + 1:loaded + 2 + cycles]]
    if len(words) != cycles + 1:
        raise MeasureError(f"{len(words)} counter words after the load, {cycles + 1} needed")
    counts = lockcheck.counts_modulo(words)

    t, (ref, div, clock, current) = waves.load(wave, columns=4)
    level = vdd / 2
    first = loaded + 1
    sources = first_edge + 100e-12 + np.arange(first, first + cycles) / FREF
    gaps = lockcheck.pair_edges(sources, waves.crossings(t, div, level, "rise"), 1 / FREF) - lock_offset
    refs = waves.crossings(t, ref, level, "rise")
    if refs.size < first + cycles + 1:
        raise MeasureError(f"{refs.size} REF_CLK edges, {first + cycles + 1} needed")
    falls = waves.crossings(t, ref, level, "fall")
    falls = falls[falls > refs[first + 1]]
    if falls.size == 0 or falls[0] > refs[first + 2]:
        raise MeasureError("no REF_CLK fall after the second edge of the run")
    clock_edges = waves.crossings(t, clock, level, "rise")
    wave_counts = np.array([np.count_nonzero((clock_edges >= a) & (clock_edges < b))
                            for a, b in zip(refs[first:first + cycles], refs[first + 1:first + cycles + 1])])
    corrected = clock_edges[(clock_edges >= falls[0]) & (clock_edges < refs[first + cycles])]
    if corrected.size < 3:
        raise MeasureError("CLK_OUT does not toggle")
    period = (corrected[-1] - corrected[0]) / (corrected.size - 1)

    start, stop = refs[first], refs[first + cycles]
    inside = (t >= start) & (t <= stop)
    supply = -np.trapezoid(current[inside], t[inside]) / (stop - start)
    if supply <= 0:
        raise MeasureError("the core drew no current from VDD")

    # the code the first reading sets against the one before it; a wide look-up step near lock
    # can hold the readings at one size, so they need only not grow
    moved = int(codes[0]) - int(before)
    logic_ok = readings[0] != 0 and moved != 0 and np.sign(moved) == -np.sign(readings[0]) \
        and abs(readings[-1]) <= abs(readings[0])
    toward = gaps[0] != 0 and abs(gaps[-1]) < abs(gaps[0])
    against = gaps[0] != 0 and np.sign(period - preset_period) == -np.sign(gaps[0])
    start_size = abs(gaps[0] / tc)
    start_ok = START_WINDOW_TC[0] <= start_size <= START_WINDOW_TC[1] and start_size >= 2 * fine_step_tc
    model = zloop.step_response(alpha, gaps[0] / tc, cycles, latency=LATENCY)
    return {
        "start_ok": int(start_ok),
        "correction_tc": float((gaps[0] - gaps[-1]) / tc),
        "model_correction_tc": float(model[0] - model[-1]),
        "count_ok": int(np.all(counts == divide) and np.all(wave_counts == divide)),
        "sign_ok": int(bool(logic_ok and toward and against)),
        "sign_logic_ok": int(bool(logic_ok)),
        "sign_wave_ok": int(bool(toward and against)),
        "start_error_tc": float(gaps[0] / tc),
        "end_error_tc": float(gaps[-1] / tc),
        "first_error_tc": float(readings[0] / tdc.NOMINAL_WEIGHT),
        "last_error_tc": float(readings[-1] / tdc.NOMINAL_WEIGHT),
        "period_shift_ps": float((period - preset_period) * 1e12),
        "power_analog_mw": float(supply * vdd * 1e3),
        "clk_out_ghz": float(1 / period / 1e9),
    }


def trims_for(low, high):
    """Per-stage trims that bring every stage to the mean of the mid-trim delays.

    low and high are the stage delays at trims 0 and 15; delay is taken as linear in the trim.
    This is where the balanced-mean counters of the code-density calibration settle.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != (tdc.BINS,) or high.shape != (tdc.BINS,) or np.any(high <= low):
        raise MeasureError("each stage must slow down from trim 0 to trim 15")
    target = np.mean(0.5 * (low + high))
    trims = np.clip(np.round(15 * (target - low) / (high - low)), 0, 15).astype(int)
    return [int(trim) for trim in trims]


def zero_offset(words, shares):
    """Where the loop holds DIV after the settling run's step, from the middle of bin 5 (s): the
    bound between the last count that reads negative and the next, which reads 0 or positive.

    A step that makes DIV late undershoots and comes back from early DIV, so the loop stops at
    that bound: a count that reads 0 leaves no correction over its share, and the readings
    toggle between it and the count below (fast, seed 11: -9 and 0 for the last 30 cycles).
    words is the fine look-up in 64ths of Tc, shares the offsets that bound each count's share
    of the code-density sweep (count c from shares[c] to shares[c + 1]).
    """
    words = np.asarray(words, int)
    shares = np.asarray(shares, float)
    if words.shape != (fine.ARBITERS + 1,) or shares.shape != (fine.ARBITERS + 2,) or np.any(np.diff(words) < 0):
        raise MeasureError("need 17 look-up words that never fall and 18 share bounds")
    rising = np.flatnonzero((words[:-1] < 0) & (words[1:] >= 0))
    if rising.size != 1:
        raise MeasureError(f"the look-up {words.tolist()} does not cross zero")
    return float(shares[rising[0] + 1])


def loop_presets(calibration, t0, kt, divide, alpha, band, fine_code=None):
    """Words for loop_core from the calibration and the oscillator fit T = t0 + kt * F.

    fine_code, when given, replaces the code that the fit puts at N * Tref.
    """
    tc = calibration["tc"]
    if fine_code is None:
        fine_code = (1 / (divide * FREF) - t0) / kt
    if not 8 <= fine_code <= 247:
        raise MeasureError(f"N * Tref needs fine code {fine_code:.1f}, too near the band's ends")
    kp = zloop.kp_from_alpha(alpha, tc / tdc.NOMINAL_WEIGHT, divide, kt)
    lookup = np.asarray(calibration["lookup"]) * tdc.NOMINAL_WEIGHT / tc
    words = {"weights": tdc.weights_from_delays(calibration["delays"]),
             "lookup": [int(round(value)) for value in np.clip(lookup, -128, 127)],
             "kp": kp, "band": band, "fine": round(fine_code * presets.FRACTION) / presets.FRACTION,
             "divide": divide}
    tdc.check_presets(words["weights"], words["lookup"])
    if any(later < earlier for earlier, later in zip(words["lookup"], words["lookup"][1:])):
        raise MeasureError(f"the fine look-up falls with the count: {words['lookup']}")
    zero = zero_offset(words["lookup"], calibration["shares"])
    return {"verilog": presets.verilog(words), "fine_code": fine_code, "kp": kp, "zero_offset": zero, **words}


def floats(text):
    """A comma-separated list of numbers."""
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adpll.loopbench")
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settling")
    settle.add_argument("--log", required=True)
    settle.add_argument("--wave", required=True)
    settle.add_argument("--tc", type=float, required=True)
    settle.add_argument("--divide", type=int, required=True)
    settle.add_argument("--alpha", type=float, required=True)
    settle.add_argument("--vdd", type=float, required=True)
    settle.add_argument("--first-edge", type=float, required=True)
    settle.add_argument("--lock-offset", type=float, required=True)
    settle.add_argument("--step-edge", type=int, required=True, help="REF edge from which the source is stepped")
    settle.add_argument("--step", type=float, required=True, help="seconds by which REF moves earlier")
    drawing = commands.add_parser("plot", help="the lock transient of a loop bench run")
    drawing.add_argument("out")
    drawing.add_argument("--run", required=True, help="the loop bench's run folder")
    drawing.add_argument("--title", required=True)
    tap = commands.add_parser("taps")
    tap.add_argument("--wave", required=True)
    tap.add_argument("--vdd", type=float, required=True)
    tap.add_argument("--first-edge", type=float, required=True)
    tap.add_argument("--out", required=True)
    cal = commands.add_parser("calibrate")
    cal.add_argument("--taps", required=True, help="the taps output of the same run")
    cal.add_argument("--out", required=True)
    cal.add_argument("--sweep", nargs=2, action="append", required=True, metavar=("WAVE", "DTS"))
    cal.add_argument("--vdd", type=float, required=True)
    ends = commands.add_parser("ends", help="whether a sweep reaches both ends")
    ends.add_argument("--sweep", nargs=2, action="append", required=True, metavar=("WAVE", "DTS"))
    ends.add_argument("--vdd", type=float, required=True)
    pre = commands.add_parser("presets")
    pre.add_argument("--calibration", required=True)
    pre.add_argument("--t0", type=float, required=True)
    pre.add_argument("--kt", type=float, required=True)
    pre.add_argument("--divide", type=int, required=True)
    pre.add_argument("--alpha", type=float, required=True)
    pre.add_argument("--band", type=int, required=True)
    pre.add_argument("--fine-code", type=float)
    length = commands.add_parser("length", help="cycles of the settling run after its step, from the model")
    length.add_argument("--alpha", type=float, required=True)
    length.add_argument("--step-tc", type=float, required=True)
    trim = commands.add_parser("trims")
    trim.add_argument("--low", required=True)
    trim.add_argument("--high", required=True)
    osc = commands.add_parser("oscillator")
    osc.add_argument("--wave", required=True)
    osc.add_argument("--vdd", type=float, required=True)
    osc.add_argument("--starts", type=floats, required=True)
    osc.add_argument("--stops", type=floats, required=True)
    osc.add_argument("--codes", type=floats, required=True)
    osc.add_argument("--release", type=float, required=True)
    osc.add_argument("--target", type=float, required=True, help="the period wanted, N * Tref / N")
    placing = commands.add_parser("place")
    placing.add_argument("--wave", required=True)
    placing.add_argument("--vdd", type=float, required=True)
    placing.add_argument("--after", type=float, required=True)
    placing.add_argument("--released-after", type=float, required=True)
    placing.add_argument("--edge", type=int, required=True)
    placing.add_argument("--first-edge", type=float, required=True)
    placing.add_argument("--lock-offset", type=float, required=True)
    placing.add_argument("--offset", type=float, required=True)
    placing.add_argument("--code", type=int, required=True)
    placing.add_argument("--kt", type=float, required=True)
    placing.add_argument("--divide", type=int, required=True)
    core = commands.add_parser("transistors")
    core.add_argument("--log", required=True)
    core.add_argument("--wave", required=True)
    core.add_argument("--vdd", type=float, required=True)
    core.add_argument("--tc", type=float, required=True)
    core.add_argument("--divide", type=int, required=True)
    core.add_argument("--cycles", type=int, required=True)
    core.add_argument("--first-edge", type=float, required=True)
    core.add_argument("--lock-offset", type=float, required=True)
    core.add_argument("--preset-period", type=float, required=True)
    core.add_argument("--alpha", type=float, required=True)
    core.add_argument("--fine-step-tc", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "settling":
            figures = settling(args.log, args.wave, args.tc, args.divide, args.alpha, args.vdd,
                               args.first_edge, args.lock_offset, args.step_edge, args.step)
        elif args.command == "plot":
            run = pathlib.Path(args.run)
            settings = json.loads((run / "settling.json").read_text())
            plot(args.out, run / "settling.logic", run / "settling.dat", settings["tc"], settings["divide"],
                 settings["alpha"], settings["vdd"], settings["first_edge"], settings["lock_offset"],
                 settings["step_edge"], settings["step"], args.title)
            figures = {}
        elif args.command == "taps":
            result = taps(args.wave, args.vdd, args.first_edge)
            with open(args.out, "w") as handle:
                json.dump(result, handle)
            figures = {"tc_ps": result["tc"] * 1e12, "tap_middle_ps": result["tap_middle"] * 1e12,
                       "div_delay_ps": result["div_delay"] * 1e12}
        elif args.command == "calibrate":
            with open(args.taps) as handle:
                result = json.load(handle)
            result |= calibrate(sampled_parts(args.sweep, args.vdd))
            with open(args.out, "w") as handle:
                json.dump(result, handle)
            figures = {"tc_ps": result["tc"] * 1e12, "middle_ps": result["middle"] * 1e12,
                       "div_delay_ps": result["div_delay"] * 1e12,
                       "span_tc": (result["cover_high"] - result["cover_low"]) / result["tc"],
                       "cover_low_tc": result["cover_low"] / result["tc"],
                       "cover_high_tc": result["cover_high"] / result["tc"],
                       "reach_low_ps": result["reach_low"] * 1e12, "reach_high_ps": result["reach_high"] * 1e12}
        elif args.command == "ends":
            figures = sweep_ends(sampled_parts(args.sweep, args.vdd))
        elif args.command == "presets":
            with open(args.calibration) as handle:
                calibration = json.load(handle)
            result = loop_presets(calibration, args.t0, args.kt, args.divide, args.alpha, args.band, args.fine_code)
            for name, value in result["verilog"].items():
                print(f"word {name} {value}")
            figures = {"fine_code": result["fine_code"], "kp": result["kp"], "zero_offset": result["zero_offset"]}
        elif args.command == "length":
            response = zloop.step_response(args.alpha, args.step_tc, 400, latency=LATENCY)
            figures = {"cycles": lockcheck.run_cycles(response)}
        elif args.command == "trims":
            with open(args.low) as one, open(args.high) as other:
                trims = trims_for(json.load(one)["delays"], json.load(other)["delays"])
            figures = {f"trim_{stage}": trim for stage, trim in enumerate(trims)}
        elif args.command == "oscillator":
            if not len(args.starts) == len(args.stops) == len(args.codes):
                raise MeasureError("one start and one stop for each code")
            result = oscillator(args.wave, args.vdd, list(zip(args.starts, args.stops)), args.release)
            t0, kt, code, worst = presets.fit_tangent(args.codes, result["periods"], args.target)
            figures = {"t0": t0, "kt": kt, "code": code, "fit_worst_ps": worst * 1e12, "period_first": result["periods"][0],
                       "divider_delay": result["divider_delay"], "latency": result["latency"]}
        elif args.command == "place":
            result = place(args.wave, args.vdd, args.after, args.released_after, args.divide)
            moved = shift(result["first_div"], args.edge, args.first_edge, args.lock_offset, args.offset)
            figures = {"first_div": result["first_div"], "period": result["period"], "shift": moved,
                       "capture_phase": result["capture_phase"],
                       "tooth_margin": tooth_margin(result["capture_phase"], moved, result["period"]),
                       "fine_code": preset_code(result["period"], args.code, 1 / (args.divide * FREF), args.kt),
                       "wanted_code": wanted_code(result["period"], args.code, 1 / (args.divide * FREF), args.kt)}
        elif args.command == "transistors":
            figures = transistors(args.log, args.wave, args.vdd, args.tc, args.divide, args.cycles,
                                  args.first_edge, args.lock_offset, args.preset_period, args.alpha, args.fine_step_tc)
    except (MeasureError, tdc.DecodeError, zloop.LoopError, OSError, ValueError, KeyError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
