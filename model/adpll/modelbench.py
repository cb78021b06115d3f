"""Measurements of the model bench (benches/model.tcl) and the phase-domain model it runs.

    python3 -m adpll.modelbench band    choose the band word nearest a period at mid code
    python3 -m adpll.modelbench gain    code at N * fref, period step of one fine LSB, band step
    python3 -m adpll.modelbench kicks   the kicked run's charge kicks and the ring's bias points
    python3 -m adpll.modelbench isf     edge delays of the kicks, as the ring's ISF
    python3 -m adpll.modelbench noise   each node's white and flicker current at each bias point
    python3 -m adpll.modelbench fine    fine thresholds and the slope code from a stage run
    python3 -m adpll.modelbench report  bandwidth, phase margin and random jitter by source
    python3 -m adpll.modelbench plot    phase noise by source from a report's JSON
"""
import argparse
import json
import sys

import numpy as np

from . import fine, phasenoise, tdc, twostep, waves, zloop
from .waves import MeasureError

# the logic's gain normalisation: CNT over this many reference cycles at two FT codes this far
# either side of the lock code (architecture, loop budget)
COUNT_CYCLES = 256
CHORD_CODES = 32
# kicks: cycles left for the ring to settle after EN, and cycles from one kick to the next
SETTLE_CYCLES = 6
SPACING = 2
KICK_WIDTH = 4e-12


def _numbers(text, name):
    try:
        values = [float(v) for v in str(text).split(",") if v.strip() != ""]
    except ValueError:
        raise MeasureError(f"{name}: not a list of numbers: {text!r}") from None
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"{name}: no finite numbers in {text!r}")
    return values


def _load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def _save_json(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


# THE OSCILLATOR

def choose_band(words, periods, target):
    """The band word, among those between the measured ones, whose period at mid code is
    nearest target, by straight lines between the measured words (period rises with the
    word). Returns (word, inside): inside is False when target lies outside the measured span."""
    words = np.asarray(words, float)
    periods = np.asarray(periods, float)
    if words.size < 2 or words.shape != periods.shape or np.any(np.diff(words) <= 0):
        raise MeasureError("need two or more rising band words with their periods")
    if np.any(np.diff(periods) <= 0):
        raise MeasureError("the period must rise with the band word")
    if target < periods[0]:
        return int(words[0]), False
    if target > periods[-1]:
        return int(words[-1]), False
    return int(round(float(np.interp(target, periods, words)))), True


def counted_period(period, reference, cycles=COUNT_CYCLES):
    """The period that CNT gives over cycles reference periods: whole DCO cycles counted."""
    count = np.floor(cycles * reference / period)
    if count < 1:
        raise MeasureError("no DCO cycle counted")
    return cycles * reference / count


def oscillator_gain(codes, periods, target, band_period, reference=1 / zloop.FREF):
    """Code at the target period, the period step of one fine LSB there (the tangent of a
    quadratic through the codes), the step that the logic's count measures over two codes
    CHORD_CODES either side (each period through counted_period) and the band step (band_period
    less the quadratic's period at the middle code)."""
    t0, kt, code, worst = _tangent(codes, periods, target)
    curve = np.polyfit(np.asarray(codes, float), np.asarray(periods, float), 2)
    low, high = code - CHORD_CODES, code + CHORD_CODES
    chord = (counted_period(np.polyval(curve, high), reference)
             - counted_period(np.polyval(curve, low), reference)) / (high - low)
    middle = float(np.median(codes))
    band_step = band_period - float(np.polyval(curve, middle))
    if not chord > 0:
        raise MeasureError("the counted period does not rise over the chord's codes")
    return {"code": code, "kt": kt, "kt_counted": chord, "band_step": band_step, "fit_worst": worst,
            "period": target, "t0": t0}


def _tangent(codes, periods, target):
    from .presets import fit_tangent
    return fit_tangent(codes, periods, target)


# THE RING'S ISF

def ring_edges(t, signals, vdd, skip=SETTLE_CYCLES):
    """Rising crossings of ring node 1 after skip, the period from them, and their phase."""
    edges = waves.crossings(t, signals[0], vdd / 2, "rise")[skip:]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} settled rising edges of the first ring node")
    index = np.arange(edges.size)
    period, first = np.polyfit(index, edges, 1)
    if np.max(np.abs(edges - first - period * index)) > 0.01 * period:
        raise MeasureError("the ring's edges are not periodic: it has not settled")
    return edges, float(period), float(first)


def kick_plan(t, signals, vdd, count, charge, nodes=3):
    """Kicks for one transient: count a node, node after node, one every SPACING cycles at
    phases (j + 0.5) / count of the cycle after ring node 1's rising crossing, from the
    reference run's settled edges extrapolated. Also the ring's levels at those phases."""
    if count < 4 or not charge > 0:
        raise MeasureError("need four kicks a node or more and a positive charge")
    edges, period, first = ring_edges(t, signals, vdd)
    phases = (np.arange(count) + 0.5) / count
    current = charge / (0.75 * KICK_WIDTH)
    kicks = []
    points = {n: [0.0, 0.0] for n in range(1, nodes + 1)}
    cycle = SETTLE_CYCLES + 4
    for n in range(1, nodes + 1):
        for x in phases:
            at = first + (cycle - SETTLE_CYCLES) * period + x * period
            kicks.append({"node": n, "phase": float(x), "cycle": cycle, "time": at})
            w = KICK_WIDTH
            points[n] += [at, 0.0, at + w / 4, current, at + 3 * w / 4, current, at + w, 0.0]
            cycle += SPACING
        # the phase starts again low on the next node: one more cycle keeps the gap
        cycle += 1
    stop = first + (cycle + 2 - SETTLE_CYCLES) * period
    # levels at the same phases in the last settled cycle of the reference run
    base = edges[-2]
    levels = [[float(np.interp(base + x * period, t, s)) for s in signals] for x in phases]
    return {"period": period, "first": first, "charge": charge, "count": count, "kicks": kicks,
            "stop": stop, "points": {str(n): p for n, p in points.items()}, "levels": levels,
            "phases": phases.tolist()}


def kick_delays(t, signals, vdd, plan):
    """Edge delay of each kick (s): every crossing of VDD/2 of every ring node, from 1.2 periods
    after the kick to the next kick, less where the unkicked ring would cross (the plan's period
    and phase, corrected by the run's own edges before the first kick), less the delay that the
    kicks before it left."""
    period = plan["period"]
    kicks = plan["kicks"]
    half = vdd / 2
    crossings = [waves.crossings(t, s, half, "both") for s in signals]
    first_kick = kicks[0]["time"]
    # the unkicked edges of this run: each node's crossings before the first kick fix its phase
    phase = []
    for c in crossings:
        before = c[(c > first_kick - 4 * period) & (c < first_kick - 0.2 * period)]
        if before.size < 4:
            raise MeasureError("too few unkicked crossings before the first kick")
        phase.append(before)
    shifts = []
    for j, kick in enumerate(kicks):
        start = kick["time"] + 1.2 * period
        stop = kicks[j + 1]["time"] if j + 1 < len(kicks) else t[-1]
        gaps = []
        for c, before in zip(crossings, phase):
            inside = c[(c > start) & (c < stop)]
            for edge in inside:
                # the unkicked crossing of the same kind nearest: whole periods after one before
                base = before[np.argmin(np.abs(((edge - before) / period) - np.round((edge - before) / period)))]
                cycles = np.round((edge - base) / period)
                gaps.append(edge - (base + cycles * period))
        if len(gaps) < 3:
            raise MeasureError(f"kick {j}: only {len(gaps)} crossings before the next kick")
        shifts.append(float(np.mean(gaps)))
    shifts = np.array(shifts)
    return np.diff(np.concatenate(([0.0], shifts)))


# DEVICE NOISE

def read_raw(path):
    """Names and values (points, variables) of a binary ngspice raw file of real data."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points")))
        flags = next(line.split(":")[1].strip() for line in header if line.startswith("Flags"))
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: no variable count, point count, flags or list") from None
    if flags != "real":
        raise MeasureError(f"{path}: flags {flags!r}, expected real")
    names = [line.split("\t")[2] for line in header[start:start + count]]
    body = data[marker + 8:]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values for {count} variables and {points} points")
    values = np.frombuffer(body, dtype="<f8")
    if values.size != count * points or len(names) != count:
        raise MeasureError(f"{path}: {values.size} values for {count} variables and {points} points")
    return names, values.reshape(points, count)


def node_noise(path):
    """Frequencies, and the white and flicker current noise (A^2/Hz) at each, that all devices
    drive into the held node of one .noise run (its output is the holder's current as a
    voltage), with each device's white and flicker noise at each frequency."""
    names, values = read_raw(path)
    column = {name: i for i, name in enumerate(names)}
    if "frequency" not in column or "onoise_spectrum" not in column:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum")
    f = values[:, column["frequency"]]
    prefix = "onoise."
    own = [n for n in names if n.startswith(prefix)]
    if not own:
        raise MeasureError(f"{path}: no device contributions (ptspersum not given?)")
    nameset = set(own)
    devices = {n for n in own if n.rsplit(".", 1)[0] not in nameset}
    white, flicker = {}, {}
    for device in devices:
        total = values[:, column[device]] ** 2
        key = device + ".1overf"
        part = values[:, column[key]] ** 2 if key in column else np.zeros_like(total)
        flicker[device[len(prefix):]] = part
        white[device[len(prefix):]] = total - part
    sum_white = np.sum(list(white.values()), axis=0)
    sum_flicker = np.sum(list(flicker.values()), axis=0)
    total = values[:, column["onoise_spectrum"]] ** 2
    if np.any(np.abs(sum_white + sum_flicker - total) > 1e-3 * total):
        raise MeasureError(f"{path}: the devices' noise does not add up to the total")
    return f, sum_white, sum_flicker, white, flicker


def flicker_fit(f, flicker):
    """Flicker exponent between the lowest and the highest frequency."""
    f = np.asarray(f, float)
    flicker = np.asarray(flicker, float)
    if f.size < 2 or np.any(flicker <= 0):
        raise MeasureError("need flicker noise at two frequencies or more")
    return float(-np.log(flicker[-1] / flicker[0]) / np.log(f[-1] / f[0]))


# THE FINE STAGE

def spread_ties(found, widths):
    """Thresholds that share one bracket spread evenly over it (the midpoint estimate puts them
    on one point, which would read as bins of no width)."""
    found = np.asarray(found, float).copy()
    widths = np.asarray(widths, float)
    keys = np.round(found * 1e16).astype(np.int64)
    for key in np.unique(keys):
        index = np.flatnonzero(keys == key)
        if index.size > 1:
            low = found[index[0]] - 0.5 * widths[index[0]]
            found[index] = low + widths[index[0]] * (np.arange(index.size) + 0.5) / index.size
    return found


def fine_thresholds(runs, vdd, tc, source):
    """Thresholds (s, from their mean) at the swept code, the ramp times fitted over the
    codes, the code whose span they predict nearest 1.5 Tc, and the thresholds scaled to it."""
    rows, _ = fine.stage_rows(runs, vdd, tc)
    codes = fine.swept_codes(rows)
    if source not in codes:
        raise MeasureError(f"slope code {source} was not swept")
    found, widths = fine.brackets(*codes[source])
    spread = spread_ties(found, widths)
    at = fine.ramp_fit(rows)
    predicted = {c: fine.span(spread) * at[c] / at[source] for c in range(8)}
    choice, within = fine.choose_code(predicted, tc)
    scaled = (spread - spread.mean()) * at[choice] / at[source]
    return {"source_code": source, "code": choice, "within": within,
            "thresholds_source": (spread - spread.mean()).tolist(), "thresholds": scaled.tolist(),
            "resolution": float(np.max(widths)), "span_source": fine.span(spread),
            "centre_source": float(spread.mean()), "low_source": float(spread.min()), "high_source": float(spread.max()),
            "span": fine.span(scaled), "ramps": {str(c): v for c, v in at.items()}}


# THE MODEL

def report(gain, isf, noise, fine_result, delays, ref, divide, lsb_step, dco_power, alpha_nominal=0.15,
           latency=1.5, f0=phasenoise.F0, fref=zloop.FREF):
    """Every figure of the model bench from the measurements, as a dict; the phase noise of
    each source over the band under 'curves'. lsb_step is the period step (s) between the two
    whole codes either side of the lock code, which the sigma-delta toggles."""
    kt = gain["kt"]
    if not np.isfinite(lsb_step) or lsb_step == 0:
        raise MeasureError(f"the period step of the lock code's LSB is {lsb_step}")
    # kp from N, the counted period step and the calibrated Tc: alpha = alpha_nominal * kt / kt_counted
    alpha = alpha_nominal * kt / gain["kt_counted"]
    bw = zloop.bandwidth(alpha, latency=latency)
    pm = zloop.phase_margin(alpha, latency=latency)
    period = 1.0 / f0
    # the sigma-delta's step: the period step between the codes it toggles, whatever its sign
    lsb_hz = abs(lsb_step) / period ** 2
    converter = twostep.TwoStep(delays, fine_result["thresholds"])
    tdc_sigma = twostep.quantisation_sigma(converter)
    ref_sigma = phasenoise.edge_jitter(ref["noise_v2"], ref["slopes"])
    g = np.asarray(isf["isf"], float)
    white = np.asarray(noise["white"], float)
    flicker = np.asarray(noise["flicker"], float)
    f, curves, each, total = phasenoise.budget(alpha, g, white, flicker, noise["f_flicker"],
                                               noise["exponent"], lsb_hz, tdc_sigma, ref_sigma,
                                               f0=f0, fref=fref, latency=latency)
    if not dco_power > 0:
        raise MeasureError(f"the ring's supply power is {dco_power} W")
    white_1m = phasenoise.ring_white(1e6, g, white)
    free = white_1m + phasenoise.ring_flicker(1e6, g, flicker, noise["f_flicker"], noise["exponent"])
    figures = {
        "alpha": alpha, "bw_mhz": bw / 1e6, "pm_deg": pm, "latency_cycles": latency,
        "rj_ps": total * 1e12,
        "rj_dco_ps": float(np.hypot(each["dco_flicker"], each["dco_white"])) * 1e12,
        "rj_dco_flicker_ps": each["dco_flicker"] * 1e12, "rj_dco_white_ps": each["dco_white"] * 1e12,
        "rj_sd_ps": each["sigma_delta"] * 1e12, "rj_tdc_ps": each["tdc"] * 1e12,
        "rj_ref_ps": each["reference"] * 1e12,
        "kt_ps": kt * 1e12, "kt_counted_ps": gain["kt_counted"] * 1e12, "fine_lsb_mhz": lsb_hz / 1e6, "lsb_step_ps": lsb_step * 1e12,
        "band_step_ps": gain["band_step"] * 1e12, "lock_code": gain["code"],
        "tc_ps": converter.tc * 1e12, "fine_span_tc": fine.span(fine_result["thresholds"]) / converter.tc,
        "slope_code": fine_result["code"], "fine_resolution_ps": fine_result["resolution"] * 1e12,
        "tdc_sigma_ps": tdc_sigma * 1e12, "ref_sigma_ps": ref_sigma * 1e12,
        "isf_rms_per_fc": float(np.sqrt(np.mean(g ** 2))) * 1e-15,
        "dco_free_1mhz_dbc": 10 * np.log10(free), "dco_white_1mhz_dbc": 10 * np.log10(white_1m),
        "dco_power_mw": dco_power * 1e3,
        # the usual figure of merit of the white (1/f^2) part: L - 20 log(f0 / f) + 10 log(P / 1 mW)
        "dco_fom_db": 10 * np.log10(white_1m) - 20 * np.log10(f0 / 1e6) + 10 * np.log10(dco_power / 1e-3),
        "flicker_exponent": noise["exponent"],
    }
    return figures, f, curves


def plot(path, data, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.asarray(data["f"], float)
    labels = {"dco_flicker": "DCO flicker", "dco_white": "DCO white", "sigma_delta": "sigma-delta",
              "tdc": "TDC quantisation", "reference": "reference buffer"}
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(f)
    for name in phasenoise.SOURCES:
        values = np.asarray(data["curves"][name], float)
        total += values
        axis.semilogx(f, 10 * np.log10(np.maximum(values, 1e-30)),
                      label=f"{labels[name]} ({data['figures']['rj_' + _short(name) + '_ps']:.2f} ps)")
    axis.semilogx(f, 10 * np.log10(total), "k", linewidth=2, label=f"total ({data['figures']['rj_ps']:.2f} ps rms)")
    axis.set_xlabel("offset from 1.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -70)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    import textwrap
    axis.set_title("\n".join(textwrap.wrap(title, 95)), fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def _short(name):
    return {"dco_flicker": "dco_flicker", "dco_white": "dco_white", "sigma_delta": "sd", "tdc": "tdc",
            "reference": "ref"}[name]


def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adpll.modelbench")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("band")
    p.add_argument("--words", required=True)
    p.add_argument("--periods", required=True)
    p.add_argument("--target", type=float, required=True)
    p = sub.add_parser("gain")
    p.add_argument("--codes", required=True)
    p.add_argument("--periods", required=True)
    p.add_argument("--band-period", type=float, required=True, help="the next band's period at the middle code")
    p.add_argument("--target", type=float, required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("kicks")
    p.add_argument("--wave", required=True)
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--count", type=int, required=True)
    p.add_argument("--charge", type=float, required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("isf")
    p.add_argument("--wave", required=True)
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--plan", required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("noise")
    p.add_argument("--plan", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("raw", nargs="+")
    p = sub.add_parser("fine")
    p.add_argument("--run", nargs=2, action="append", required=True, metavar=("WAVE", "PLAN"))
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--tc", type=float, required=True, help="coarse step (ps)")
    p.add_argument("--code", type=int, required=True, help="the swept slope code")
    p.add_argument("--out", required=True)
    p = sub.add_parser("report")
    for name in ("gain", "isf", "noise", "fine"):
        p.add_argument(f"--{name}", required=True)
    p.add_argument("--delays", required=True, help="eight stage delays (s), commas between")
    p.add_argument("--ref-noise", required=True, help="each reference stage's output noise (V^2)")
    p.add_argument("--ref-slopes", required=True, help="each reference stage's slope (V/s)")
    p.add_argument("--divide", type=int, required=True)
    p.add_argument("--lsb-step", type=float, required=True, help="period step (s) from the lock code's floor to the next code")
    p.add_argument("--dco-power", type=float, required=True, help="the ring's supply power (W) at the lock code")
    p.add_argument("--latency", type=float, default=1.5)
    p.add_argument("--out", required=True)
    p = sub.add_parser("plot")
    p.add_argument("data")
    p.add_argument("png")
    p.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "band":
            word, inside = choose_band(_numbers(args.words, "words"), _numbers(args.periods, "periods"), args.target)
            _print("word", word)
            _print("inside", int(inside))
        elif args.command == "gain":
            result = oscillator_gain(_numbers(args.codes, "codes"), _numbers(args.periods, "periods"),
                                     args.target, args.band_period)
            _save_json(args.out, result)
            for name, value in result.items():
                _print(name, value)
        elif args.command == "kicks":
            t, signals = waves.load(args.wave, columns=3)
            plan = kick_plan(t, signals, args.vdd, args.count, args.charge)
            _save_json(args.out, plan)
            _print("period", plan["period"])
            _print("stop", plan["stop"])
            for n, points in plan["points"].items():
                print(f"kicks {n} " + " ".join(f"{v:.9e}" for v in points))
            for levels in plan["levels"]:
                print("level " + " ".join(f"{v:.6f}" for v in levels))
        elif args.command == "isf":
            plan = _load_json(args.plan)
            t, signals = waves.load(args.wave, columns=3)
            delays = kick_delays(t, signals, args.vdd, plan)
            g = phasenoise.sensitivity(delays, plan["charge"], plan["period"])
            count = plan["count"]
            if g.size % count:
                raise MeasureError("the kicks do not fill whole nodes")
            g = g.reshape(-1, count)
            _save_json(args.out, {"isf": g.tolist(), "delays": delays.tolist(), "phases": plan["phases"]})
            for n, row in enumerate(g, 1):
                _print(f"isf_rms_{n}", float(np.sqrt(np.mean(row ** 2))))
                _print(f"isf_mean_{n}", float(np.mean(row)))
        elif args.command == "noise":
            plan = _load_json(args.plan)
            count = plan["count"]
            if len(args.raw) != 3 * count:
                raise MeasureError(f"{len(args.raw)} noise runs for {count} points of 3 nodes")
            white = np.zeros((3, count))
            flicker = np.zeros((3, count))
            devices = {}
            f_used = None
            exponents = []
            for index, path in enumerate(args.raw):
                point, node = divmod(index, 3)
                f, w, fl, each_white, each_flicker = node_noise(path)
                if f_used is None:
                    f_used = f
                elif not np.allclose(f, f_used):
                    raise MeasureError(f"{path}: other frequencies than the first run")
                middle = int(np.argmin(np.abs(np.log(f / 1e6))))
                white[node, point] = w[-1]
                flicker[node, point] = fl[middle]
                if fl[0] > 0 and fl[-1] > 0:
                    exponents.append((fl[0], fl[-1]))
                for name in each_white:
                    entry = devices.setdefault(name, [0.0, 0.0])
                    entry[0] += each_white[name][-1] / count
                    entry[1] += each_flicker[name][middle] / count
            low = sum(e[0] for e in exponents)
            high = sum(e[1] for e in exponents)
            exponent = flicker_fit([f_used[0], f_used[-1]], [low, high])
            f_flicker = float(f_used[int(np.argmin(np.abs(np.log(f_used / 1e6))))])
            top = sorted(devices.items(), key=lambda item: -(item[1][0] + item[1][1]))[:8]
            _save_json(args.out, {"white": white.tolist(), "flicker": flicker.tolist(), "f_flicker": f_flicker,
                                  "exponent": exponent, "f_white": float(f_used[-1]),
                                  "top": [[name, w, fl] for name, (w, fl) in top]})
            _print("flicker_exponent", exponent)
            for n in range(3):
                _print(f"white_mean_{n + 1}", float(np.mean(white[n])))
                _print(f"flicker_mean_{n + 1}", float(np.mean(flicker[n])))
            for name, (w, fl) in top:
                print(f"device {name} white {w:.3g} flicker {fl:.3g} A^2/Hz")
        elif args.command == "fine":
            result = fine_thresholds(args.run, args.vdd, args.tc * 1e-12, args.code)
            _save_json(args.out, result)
            _print("slope_code", result["code"])
            _print("span_source_ps", result["span_source"] * 1e12)
            _print("span_ps", result["span"] * 1e12)
            _print("resolution_ps", result["resolution"] * 1e12)
            for name in ("centre", "low", "high"):
                _print(f"{name}_source_ps", result[f"{name}_source"] * 1e12)
        elif args.command == "report":
            gain = _load_json(args.gain)
            isf = _load_json(args.isf)
            noise = _load_json(args.noise)
            fine_result = _load_json(args.fine)
            ref = {"noise_v2": _numbers(args.ref_noise, "reference noise"),
                   "slopes": _numbers(args.ref_slopes, "reference slopes")}
            figures, f, curves = report(gain, isf, noise, fine_result, _numbers(args.delays, "delays"), ref,
                                        args.divide, args.lsb_step, args.dco_power, latency=args.latency)
            _save_json(args.out, {"figures": figures, "f": f.tolist(),
                                  "curves": {k: v.tolist() for k, v in curves.items()},
                                  "top_devices": noise.get("top", [])})
            for name, value in figures.items():
                _print(name, value)
        elif args.command == "plot":
            plot(args.png, _load_json(args.data), args.title)
    except (MeasureError, tdc.DecodeError, zloop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
