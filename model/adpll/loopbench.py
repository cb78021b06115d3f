"""Figures of the loop bench's runs: the logic's log, the waveforms, lock and agreement."""

import argparse
import json
import pathlib
import re
import sys

import numpy as np

from . import fine, lockcheck, presets, tdc, waves, zloop
from .waves import MeasureError

FREF = 50e6
LINE = re.compile(
    r"cycle (\d+) load ([01]) error (-?\d+) code (\d+) sel ([01]{8}) tc ([01]{9}) tf ([01]{16}) count (\d+) cnt (\d+)$")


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
        cycle, load, error, code, sel, tc, tf, count, cnt = match.groups()
        records.append({"cycle": int(cycle), "load": int(load), "error": int(error), "code": int(code),
                        "sel": sel, "tc": tc, "tf": tf, "count": int(count), "cnt": int(cnt)})
    if not records:
        raise MeasureError(f"{path} is empty")
    if [record["cycle"] for record in records] != list(range(len(records))):
        raise MeasureError(f"{path}: cycles are not numbered 0, 1, 2, ...")
    return records


def tracked(records):
    """Errors (64ths of Tc) and codes (16ths of an LSB) of each measurement after the load.

    The line of rise c holds the error measured at rise c - 1 and the code that rise c replaces.
    """
    loaded = [index for index, record in enumerate(records) if record["load"]]
    if not loaded:
        raise MeasureError("the log shows no load of the tracking state")
    start = loaded[-1] + 2
    if len(records) - start < 2:
        raise MeasureError("the log ends before the loop has run")
    errors = np.array([record["error"] for record in records[start:]])
    codes = np.array([record["code"] for record in records[start:]])
    return errors, codes


def agreement_pct(errors, alpha, beta=zloop.BETA):
    """Largest gap between the run's errors and the z-domain model's step response, as % of the step."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or errors[0] == 0:
        raise MeasureError("the run must start with a non-zero step")
    model = zloop.step_response(alpha, errors[0], errors.size, beta)
    return float(np.max(np.abs(errors - model)) / abs(errors[0]) * 100)


def settling_series(log, wave, divide, vdd, first_edge, lock_offset):
    """Per-cycle phase errors (s), DCO counts and TDC readings (64ths of Tc) after the load.

    The phase error of each cycle is DIV's ideal edge against the REF source's 50 % point
    (first_edge + 100 ps + k / fref), less lock_offset, the calibrated middle of bin 5. The
    count of each cycle comes from the oscillator's phase at REF_CLK's edges. wave holds
    v(REF_CLK), v(phd) and DIV's ideal edge.
    """
    records = read_log(log)
    loaded = max(index for index, record in enumerate(records) if record["load"])
    readings, codes = tracked(records)
    t, (ref, phase, ideal) = waves.load(wave, columns=3)
    level = vdd / 2
    refs = waves.crossings(t, ref, level, "rise")
    refs = refs[refs < t[-1] - 1 / FREF / 2]
    cycles = np.interp(refs, t, phase) + refs * divide * FREF
    counts = lockcheck.counts_from_phase(cycles)
    sources = first_edge + 100e-12 + np.arange(refs.size) / FREF
    errors = lockcheck.pair_edges(sources, waves.crossings(t, ideal, level, "rise"), 1 / FREF) - lock_offset
    start = loaded + 1
    if errors.size - start < lockcheck.HOLD_CYCLES + 2:
        raise MeasureError(f"{errors.size - start} cycles after the load; lock needs {lockcheck.HOLD_CYCLES + 2}")
    return errors[start:-1], counts[start:], readings


def settling(log, wave, tc, divide, alpha, vdd, first_edge, lock_offset):
    """Figures of the settling run: lock judged on the phase errors and counts, the TDC's own
    readings beside them, and the gap to the z-domain model's step response."""
    errors, counts, readings = settling_series(log, wave, divide, vdd, first_edge, lock_offset)
    verdict = lockcheck.judge(errors, counts, divide, tc)
    hold = readings[-lockcheck.HOLD_CYCLES:] / tdc.NOMINAL_WEIGHT
    return {
        "settled": verdict["locked"],
        "settle_cycles": verdict["settle_cycles"] if verdict["settle_cycles"] is not None else -1,
        "final_error_ps": verdict["final_error_ps"],
        "step_tc": float(errors[0] / tc),
        "count_min": int(counts[-lockcheck.HOLD_CYCLES:].min()),
        "count_max": int(counts[-lockcheck.HOLD_CYCLES:].max()),
        "tdc_rms_tc": float(np.sqrt(np.mean(hold ** 2))),
        "tdc_worst_tc": float(np.max(np.abs(hold))),
        "model_error_pct": agreement_pct(errors / tc, alpha),
    }


def plot(out, log, wave, tc, divide, alpha, vdd, first_edge, lock_offset, title):
    """The settling run's phase error per cycle beside the model's step response, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors, counts, readings = settling_series(log, wave, divide, vdd, first_edge, lock_offset)
    cycles = np.arange(errors.size)
    model = zloop.step_response(alpha, errors[0] / tc, errors.size)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.plot(cycles, errors / tc, "o-", markersize=3, label="DIV edge (schematic, fitted DCO)")
    axes.plot(cycles[:readings.size], readings[:errors.size] / tdc.NOMINAL_WEIGHT, ".", color="grey",
              label="TDC reading")
    axes.plot(cycles, model, "--", label=f"z-domain model, alpha {alpha}")
    axes.axhspan(-lockcheck.WINDOW_TC, lockcheck.WINDOW_TC, color="0.9")
    axes.set_xlabel("reference cycle after the load")
    axes.set_ylabel("phase error (Tc)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def stage_delays(t, taps, vdd):
    """Mean delay of each of the eight stages from the tap waveforms, over every REF edge."""
    if len(taps) != tdc.TAPS:
        raise MeasureError(f"need {tdc.TAPS} tap waveforms")
    edges = [waves.crossings(t, tap, vdd / 2, "rise") for tap in taps]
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
    DIV after its ideal edge.
    """
    t, signals = waves.load(wave, columns=tdc.TAPS + 2)
    tap_waves, div, ideal = signals[:tdc.TAPS], signals[-2], signals[-1]
    delays = stage_delays(t, tap_waves, vdd)
    level = vdd / 2
    tap4 = waves.crossings(t, tap_waves[4], level, "rise")
    tap5 = waves.crossings(t, tap_waves[5], level, "rise")
    sources = first_edge + 100e-12 + np.arange(tap4.size) / FREF
    div_edges = waves.crossings(t, div, level, "rise")
    ideal_edges = waves.crossings(t, ideal, level, "rise")
    if div_edges.size == 0 or div_edges.size != ideal_edges.size:
        raise MeasureError("DIV and its ideal edge do not pair up")
    return {"delays": delays.tolist(), "tc": float(delays.mean()),
            "tap_middle": float(np.mean(0.5 * (tap4 + tap5) - sources)),
            "div_delay": float(np.mean(div_edges - ideal_edges))}


def calibrate(log, dts):
    """The in-loop code-density run: DIV stepped evenly by dts (s, one a REF edge), SEL on bin 5.

    The middle of bin 5 lies between the flips of TC4 and TC5. The fine look-up comes from the
    histogram of TF counts over the even sweep, as the code-density calibration takes it: each
    count owns a share of the sweep equal to its share of the conversions, and reads as the
    middle of that share. Positions are given from the middle of bin 5. span is the part of
    the sweep where the count lies between 1 and 15.
    """
    records = read_log(log)
    dts = np.asarray(dts, float)
    if dts.size < 8 or np.any(np.diff(dts) <= 0):
        raise MeasureError("the sweep needs 8 or more rising offsets")
    if len(records) < dts.size + 1:
        raise MeasureError(f"{len(records)} log lines for {dts.size} measurements")
    measured = records[1:dts.size + 1]
    if any(record["sel"] != "00010000" for record in measured):
        raise MeasureError("SEL left bin 5 during the calibration run")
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
    return {"middle": float(middle), "lookup": lookup.tolist(),
            "cover_low": float(edges[1] - middle), "cover_high": float(edges[fine.ARBITERS] - middle)}


def place(wave, vdd):
    """The first DIV edge and DIV's period in a short run on transistors.

    wave holds v(REF_CLK), v(DIV), v(TAP0), v(CLK_OUT) and i(vdd).
    """
    t, (ref, div, tap0, clock, current) = waves.load(wave, columns=5)
    edges = waves.crossings(t, div, vdd / 2, "rise")
    if edges.size < 2:
        raise MeasureError(f"the divider gave {edges.size} rising edges in the placing run, 2 needed")
    return {"first_div_ns": edges[0] * 1e9, "div_period_ns": (edges[1] - edges[0]) * 1e9}


def transistors(log, wave, vdd, tc, divide, cycles):
    """Figures of the run on transistors: count, sign of the correction, power, output clock."""
    records = read_log(log)
    errors, codes = tracked(records)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} measurements after the load, {cycles} needed")
    errors, codes = errors[-cycles:], codes[-cycles:]
    words = [record["cnt"] for record in records[-(cycles + 1):]]
    counts = lockcheck.counts_modulo(words)
    first, last = errors[0], errors[-1]
    moved = int(codes[-1]) - int(codes[0])
    sign_ok = first != 0 and moved != 0 and np.sign(moved) == -np.sign(first) and abs(last) < abs(first)
    t, (ref, div, tap0, clock, current) = waves.load(wave, columns=5)
    refs = waves.crossings(t, ref, vdd / 2, "rise")
    if refs.size < cycles + 1:
        raise MeasureError(f"{refs.size} REF edges, {cycles + 1} needed for the power window")
    start, stop = refs[-(cycles + 1)], refs[-1]
    inside = (t >= start) & (t <= stop)
    supply = -np.trapezoid(current[inside], t[inside]) / (stop - start)
    if supply <= 0:
        raise MeasureError("the core drew no current from VDD")
    clock_edges = waves.crossings(t[inside], clock[inside], vdd / 2, "rise")
    if clock_edges.size < 3:
        raise MeasureError("CLK_OUT does not toggle")
    return {
        "count_ok": int(np.all(counts == divide)),
        "sign_ok": int(bool(sign_ok)),
        "power_analog_mw": supply * vdd * 1e3,
        "first_error_tc": first / tdc.NOMINAL_WEIGHT,
        "last_error_tc": last / tdc.NOMINAL_WEIGHT,
        "clk_out_ghz": (clock_edges.size - 1) / (clock_edges[-1] - clock_edges[0]) / 1e9,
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
             "kp": kp, "band": band, "fine": round(fine_code * presets.FRACTION) / presets.FRACTION}
    tdc.check_presets(words["weights"], words["lookup"])
    if any(later < earlier for earlier, later in zip(words["lookup"], words["lookup"][1:])):
        raise MeasureError(f"the fine look-up falls with the count: {words['lookup']}")
    return {"verilog": presets.verilog(words), "fine_code": fine_code, "kp": kp, **words}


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
    drawing = commands.add_parser("plot", help="the lock transient of a loop bench run at tt")
    drawing.add_argument("out")
    drawing.add_argument("--run", required=True, help="the loop bench's run folder")
    drawing.add_argument("--title", required=True)
    tap = commands.add_parser("taps")
    tap.add_argument("--wave", required=True)
    tap.add_argument("--vdd", type=float, required=True)
    tap.add_argument("--first-edge", type=float, required=True)
    tap.add_argument("--out", required=True)
    cal = commands.add_parser("calibrate")
    cal.add_argument("--log", required=True)
    cal.add_argument("--taps", required=True, help="the taps output of the same run")
    cal.add_argument("--out", required=True)
    cal.add_argument("dts", type=float, nargs="+")
    pre = commands.add_parser("presets")
    pre.add_argument("--calibration", required=True)
    pre.add_argument("--t0", type=float, required=True)
    pre.add_argument("--kt", type=float, required=True)
    pre.add_argument("--divide", type=int, required=True)
    pre.add_argument("--alpha", type=float, required=True)
    pre.add_argument("--band", type=int, required=True)
    pre.add_argument("--fine-code", type=float)
    trim = commands.add_parser("trims")
    trim.add_argument("--low", required=True)
    trim.add_argument("--high", required=True)
    placing = commands.add_parser("place")
    placing.add_argument("--wave", required=True)
    placing.add_argument("--vdd", type=float, required=True)
    core = commands.add_parser("transistors")
    core.add_argument("--log", required=True)
    core.add_argument("--wave", required=True)
    core.add_argument("--vdd", type=float, required=True)
    core.add_argument("--tc", type=float, required=True)
    core.add_argument("--divide", type=int, required=True)
    core.add_argument("--cycles", type=int, required=True)
    fit = commands.add_parser("fit")
    fit.add_argument("pairs", nargs="+", help="code=period")
    args = parser.parse_args(argv)
    try:
        if args.command == "settling":
            figures = settling(args.log, args.wave, args.tc, args.divide, args.alpha, args.vdd,
                               args.first_edge, args.lock_offset)
        elif args.command == "plot":
            # the settling run's constants as benches/loop.tcl sets them at tt
            run = pathlib.Path(args.run)
            calibrations = sorted(run.glob("fine_slope?.json"))
            if len(calibrations) != 1:
                raise MeasureError(f"{run} holds {len(calibrations)} calibrations of the fine stage, expected 1")
            calibration = json.loads(calibrations[0].read_text())
            plot(args.out, run / "settling.logic", run / "settling.dat", calibration["tc"], 20, 0.15, 1.8,
                 2e-9, 4.5 * 80e-12 + calibration["middle"], args.title)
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
            result |= calibrate(args.log, args.dts)
            with open(args.out, "w") as handle:
                json.dump(result, handle)
            figures = {"tc_ps": result["tc"] * 1e12, "middle_ps": result["middle"] * 1e12,
                       "div_delay_ps": result["div_delay"] * 1e12,
                       "span_tc": (result["cover_high"] - result["cover_low"]) / result["tc"],
                       "cover_low_tc": result["cover_low"] / result["tc"],
                       "cover_high_tc": result["cover_high"] / result["tc"]}
        elif args.command == "presets":
            with open(args.calibration) as handle:
                calibration = json.load(handle)
            result = loop_presets(calibration, args.t0, args.kt, args.divide, args.alpha, args.band, args.fine_code)
            for name, value in result["verilog"].items():
                print(f"word {name} {value}")
            figures = {"fine_code": result["fine_code"], "kp": result["kp"]}
        elif args.command == "trims":
            with open(args.low) as one, open(args.high) as other:
                trims = trims_for(json.load(one)["delays"], json.load(other)["delays"])
            figures = {f"trim_{stage}": trim for stage, trim in enumerate(trims)}
        elif args.command == "place":
            figures = place(args.wave, args.vdd)
        elif args.command == "transistors":
            figures = transistors(args.log, args.wave, args.vdd, args.tc, args.divide, args.cycles)
        elif args.command == "fit":
            pairs = [pair.split("=") for pair in args.pairs]
            if any(len(pair) != 2 for pair in pairs):
                raise MeasureError("fit takes code=period pairs")
            t0, kt, worst = presets.fit_line([float(code) for code, _ in pairs], [float(period) for _, period in pairs])
            figures = {"t0": t0, "kt": kt, "fit_worst_ps": worst * 1e12}
    except (MeasureError, tdc.DecodeError, zloop.LoopError, OSError, ValueError, KeyError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
