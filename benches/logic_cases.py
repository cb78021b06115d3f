import json
import math
import os
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from adpll import plant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REFERENCE_NS = 20

# CODES vector of tests/logic/logic_bench_top.sv, lowest bit first
FIELDS = [("DCO_EN", 1), ("SPEED", 1), ("BAND", 5), ("FT", 15), ("FB", 4), ("DIV_N", 5), ("DIV_RSTB", 1),
          ("SEL", 8), ("CTRIM", 5), ("TRIM", 32), ("SLOPE", 3), ("CLK_EN", 1), ("LOCK", 1), ("CAL_DONE", 1),
          ("CAL_FAIL", 1), ("STBY_ACK", 1)]

# REGISTERS
CONTROL, DIVIDE, ALPHA, GEAR, OVERRIDE, OVERRIDE_FINE, LOAD_STATE, LOAD_FINE = range(8)
STATUS, ERRORS, KP, TC_RATIO, PERIOD_STEP, CALIBRATION = range(8, 14)

ALPHA_RANGE = (0.105, 0.195)   # 0.15 +/- 30 %
LOCK_LIMIT_TC = 0.25
# Calibration passes are counted in sweeps of DIV across the window (rtl/tdc_cal.sv); a cold
# start of one corner takes about 20 000 reference cycles, so each is given 60 000.
COLD_START_CYCLES = 60000


def unpack(word):
    out = {}
    for name, width in FIELDS:
        out[name] = word & ((1 << width) - 1)
        word >>= width
    return out


class CaseFailure(AssertionError):
    pass


class Bench:
    """Closes the logic's loops around the plant, one reference cycle a step."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.cycle = 0
        self.codes = {}
        self.history = []
        self.keep = 0
        self.step = Timer(REFERENCE_NS, unit="ns")
        self.standby = 0

    async def start_clock(self):
        self.dut.RESETB.value = 0
        self.dut.STBY_REQ.value = 0
        self.dut.REG_WE.value = 0
        self.dut.REG_ADDR.value = 0
        self.dut.REG_WDATA.value = 0
        self.dut.MEASURE.value = 0
        cocotb.start_soon(Clock(self.dut.REF_CLK, REFERENCE_NS, unit="ns").start(start_high=True))
        await FallingEdge(self.dut.REF_CLK)
        await Timer(1, unit="ns")

    async def reset(self, corner, seed=1, **options):
        """RESETB low for 3 cycles with a fresh plant of that corner, then released."""
        self.plant = plant.Plant(plant.Figures(CASES / f"plant_{corner}.toml"), seed=seed)
        for key, value in options.items():
            if not hasattr(self.plant, key):
                raise CaseFailure(f"plant has no option {key}")
            setattr(self.plant, key, value)
        self.dut.RESETB.value = 0
        self.dut.STBY_REQ.value = 0
        await self.cycles(3)
        self.dut.RESETB.value = 1
        await self.cycles(3)

    async def cycles(self, count, until=None):
        """Runs count cycles, or until until(bench) is true; returns the cycles run."""
        dut = self.dut
        for run in range(count):
            await self.step
            self.codes = codes = unpack(int(dut.CODES.value))
            tc, tf, cnt = self.plant.step(codes["DCO_EN"], codes["SPEED"], codes["BAND"], codes["FT"],
                                          codes["FB"], codes["DIV_N"], codes["DIV_RSTB"], codes["SEL"] or 16,
                                          codes["CTRIM"], codes["TRIM"], codes["SLOPE"])
            dut.MEASURE.value = tc | (tf << 9) | (cnt << 25)
            self.cycle += 1
            if self.keep:
                self.history.append((self.plant.error_ps, cnt, codes["LOCK"], codes["CLK_EN"],
                                     self.plant.period, codes["DCO_EN"]))
                if len(self.history) > self.keep:
                    del self.history[0]
            if until is not None and until(self):
                return run + 1
        return count

    async def write(self, address, data):
        self.dut.REG_ADDR.value = address
        self.dut.REG_WDATA.value = data
        self.dut.REG_WE.value = 1
        await self.cycles(1)
        self.dut.REG_WE.value = 0
        await self.cycles(1)

    async def read(self, address):
        self.dut.REG_ADDR.value = address
        await self.cycles(1)
        return int(self.dut.REG_RDATA.value)

    def internal(self, path):
        handle = self.dut.logic_top
        for name in path.split("."):
            handle = getattr(handle, name)
        return int(handle.value)

    # FIGURES OF THE PLANT AND LOGIC
    def recent(self, count):
        return self.history[-count:]

    def tc(self):
        return sum(self.plant.stage_delays(self.codes["TRIM"])) / 8


def check(results, name, ok, detail):
    results.append((name, bool(ok), detail))


async def cold_start(bench, divide, corner, results, **options):
    """Reset, N, enable, and run to LOCK or CAL_FAIL."""
    await bench.reset(corner, **options)
    await bench.write(DIVIDE, divide)
    await bench.write(CONTROL, 1)
    start = bench.cycle
    bench.keep = 256
    ran = await bench.cycles(COLD_START_CYCLES, until=lambda b: b.codes["LOCK"] or b.codes["CAL_FAIL"])
    return ran, bench.cycle - start


def tracking_figures(bench, divide, results, window=64, label=""):
    """Lock judged from the plant: phase error, count and period over the last cycles."""
    rows = bench.recent(window)
    tc = bench.tc()
    errors = [r[0] for r in rows]
    finite = [e for e in errors if not math.isnan(e)]
    mean_abs = sum(abs(e) for e in finite) / max(len(finite), 1) / tc if finite else math.inf
    worst = max((abs(e) for e in finite), default=math.inf) / tc
    counts = [r[1] for r in rows]
    steps = [(b - a) % 64 for a, b in zip(counts[:-1], counts[1:])]
    period = rows[-1][4]
    frequency_error = abs(divide * period / bench.plant.figures.reference_ps - 1)
    check(results, f"{label}mean |e| over the last {window} cycles at most {LOCK_LIMIT_TC} Tc",
          mean_abs <= LOCK_LIMIT_TC, f"{mean_abs:.3f} Tc")
    check(results, f"{label}worst |e| within 1 Tc", worst <= 1.0, f"{worst:.3f} Tc")
    check(results, f"{label}count N +/- 1 each cycle", all(abs(s - divide) <= 1 for s in steps),
          f"{min(steps, default=-1)}..{max(steps, default=-1)} for N = {divide}")
    check(results, f"{label}DCO at N fref within 0.2 %", frequency_error < 0.002, f"{frequency_error * 100:.3f} %")
    return mean_abs, worst


async def calibration_figures(bench, divide, results):
    """Trims, weights, slope, centring, look-up and gain against the plant's own figures."""
    p = bench.plant
    f = p.figures
    trim_word = bench.codes["TRIM"]
    delays = p.stage_delays(trim_word)
    tc = sum(delays) / 8
    trims = [(trim_word >> (4 * j)) & 15 for j in range(8)]
    weights_word = bench.internal("calibration.weights")
    weights = [(weights_word >> (8 * j)) & 255 for j in range(8)]
    lookup_word = bench.internal("calibration.lookup")
    lookup = [((lookup_word >> (8 * c)) & 255) for c in range(17)]
    lookup = [r - 256 if r > 127 else r for r in lookup]

    free = [abs(d / tc - 1) for d, t in zip(delays, trims) if 0 < t < 15]
    check(results, "trimmed stages within 5 % of the mean", all(x <= 0.05 for x in free),
          f"worst {max(free, default=0) * 100:.1f} %, trims {trims}")
    dnl = max(abs(w / 64 * (sum(weights) / 512) * tc - d) / tc for w, d in zip(weights, delays))
    dnl = max(abs(w * sum(delays) / sum(weights) - d) / tc for w, d in zip(weights, delays))
    check(results, "bin weights give the stage delays within 0.1 Tc", dnl <= 0.1, f"{dnl:.3f} Tc, weights {weights}")

    slope = bench.codes["SLOPE"]
    thresholds = p.thresholds(slope, bench.codes["CTRIM"])
    span = (max(thresholds) - min(thresholds)) / tc
    check(results, "fine span 1.2 to 1.8 Tc at the slope code chosen", 1.2 <= span <= 1.8,
          f"{span:.2f} Tc at slope {slope}")

    taps = [0.0]
    for d in delays:
        taps.append(taps[-1] + d)
    zero = taps[4] + f.half_stage_tc * f.coarse_step_ps - (taps[4] + taps[5]) / 2
    centre = zero + (max(thresholds) + min(thresholds)) / 2
    check(results, "fine span centred on bin 5 within 0.15 Tc", abs(centre) <= 0.15 * tc,
          f"{centre / tc:+.3f} Tc, CTRIM {bench.codes['CTRIM']}")

    ordered = sorted(thresholds)
    worst = max(abs(lookup[c] * tc / 64 - (zero + (ordered[c - 1] + ordered[c]) / 2)) for c in range(1, 16))
    check(results, "look-up within 0.1 Tc of the threshold midpoints", worst <= 0.1 * tc,
          f"{worst / tc:.3f} Tc")

    kp = await bench.read(KP)
    fine_step = p.dco_period(bench.codes["SPEED"], 0, 1) - p.dco_period(bench.codes["SPEED"], 0, 0)
    alpha = kp / 2**16 * divide * fine_step / (tc / 64)
    check(results, "alpha 0.15 +/- 30 % from KP and the plant", ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1],
          f"{alpha:.3f} (KP {kp})")
    return {"trims": trims, "weights": weights, "slope": slope, "ctrim": bench.codes["CTRIM"],
            "alpha": alpha, "lookup": lookup}


# CASES

async def case_cold_start(bench, results, divide, corner):
    ran, cycles = await cold_start(bench, divide, corner, results)
    check(results, "LOCK within the cold-start budget", bench.codes["LOCK"] and not bench.codes["CAL_FAIL"],
          f"{cycles} cycles ({cycles * REFERENCE_NS / 1e6:.2f} ms)")
    if not bench.codes["LOCK"]:
        return
    await bench.cycles(64)
    tracking_figures(bench, divide, results)
    check(results, "CLK_EN and CAL_DONE at lock", bench.codes["CLK_EN"] and bench.codes["CAL_DONE"],
          f"CLK_EN {bench.codes['CLK_EN']} CAL_DONE {bench.codes['CAL_DONE']}")
    await calibration_figures(bench, divide, results)


CASE_LIST = [
    ("cold_start_n20_tt", lambda b, r: case_cold_start(b, r, 20, "tt")),
]


@cocotb.test()
async def logic_bench(dut):
    bench = Bench(dut)
    await bench.start_clock()
    summary = []
    selected = os.environ.get("LOGIC_CASES")
    for name, body in CASE_LIST:
        if selected and name not in selected.split(","):
            continue
        results = []
        began = time.process_time()
        start_cycle = bench.cycle
        try:
            await body(bench, results)
        except (CaseFailure, plant.PlantError, AssertionError) as error:
            check(results, "case ran to its end", False, str(error))
        ok = bool(results) and all(r[1] for r in results)
        summary.append({"case": name, "ok": ok, "cycles": bench.cycle - start_cycle,
                        "cpu_s": round(time.process_time() - began, 1),
                        "checks": [{"check": c, "ok": o, "detail": d} for c, o, d in results]})
        dut._log.info("case %s: %s", name, "pass" if ok else "FAIL")
    with open(os.environ.get("LOGIC_SUMMARY", "logic_summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
