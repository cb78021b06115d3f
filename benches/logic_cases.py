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
        self.unlocked = 0            # cycles with LOCK low, all told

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

    async def reset(self, corner, **options):
        """RESETB low for 3 cycles with a fresh plant of that corner, then released.

        The plant's noise draws start from LOGIC_SEED (1 unless set)."""
        seed = int(os.environ.get("LOGIC_SEED", "1"))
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
            self.unlocked += not codes["LOCK"]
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


async def held_lock(bench, divide, results, cycles=128):
    """After LOCK: LOCK held and |e| within 1 Tc for 128 cycles, then the settled figures over the
    last 64 of them."""
    unlocked = bench.unlocked
    await bench.cycles(cycles)
    tc = bench.tc()
    worst = max((abs(r[0]) for r in bench.recent(cycles) if not math.isnan(r[0])), default=math.inf) / tc
    check(results, f"LOCK held and |e| within 1 Tc for {cycles} cycles after LOCK",
          bench.unlocked == unlocked and worst <= 1.0, f"{bench.unlocked - unlocked} cycles unlocked, worst {worst:.3f} Tc")
    tracking_figures(bench, divide, results)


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

    rails = sum(1 for t in trims if t in (0, 15))
    check(results, "at most one stage trimmed to a rail", rails <= 1, f"{rails} stages at code 0 or 15")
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

    ratio = await bench.read(TC_RATIO)
    sweep = (await bench.read(CALIBRATION)) & 31
    measured = ratio / 2**20 * f.reference_ps
    check(results, "calibrated Tc within 5 % of the stages' mean", abs(measured / tc - 1) <= 0.05,
          f"{measured:.1f} ps against {tc:.1f} ps (sweep step {sweep}/16 fine code)")

    kp = await bench.read(KP)
    fine_step = p.dco_period(bench.codes["SPEED"], 0, 1) - p.dco_period(bench.codes["SPEED"], 0, 0)
    alpha = kp / 2**16 * divide * fine_step / (tc / 64)
    check(results, "alpha 0.15 +/- 30 % from KP and the plant", ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1],
          f"{alpha:.3f} (KP {kp})")
    return {"trims": trims, "weights": weights, "slope": slope, "ctrim": bench.codes["CTRIM"],
            "alpha": alpha, "lookup": lookup}


# CASES

async def case_cold_start(bench, results, divide, corner, **options):
    ran, cycles = await cold_start(bench, divide, corner, results, **options)
    check(results, "LOCK within the cold-start budget", bench.codes["LOCK"] and not bench.codes["CAL_FAIL"],
          f"{cycles} cycles ({cycles * REFERENCE_NS / 1e6:.2f} ms)")
    if not bench.codes["LOCK"]:
        return None
    await held_lock(bench, divide, results)
    check(results, "CLK_EN and CAL_DONE at lock", bench.codes["CLK_EN"] and bench.codes["CAL_DONE"],
          f"CLK_EN {bench.codes['CLK_EN']} CAL_DONE {bench.codes['CAL_DONE']}, SPEED {bench.codes['SPEED']} "
          f"BAND {bench.codes['BAND']} fine code {bench.internal('core.CODE') / 16:.1f}")
    return await calibration_figures(bench, divide, results)


async def case_slow_stage(bench, results):
    """Stage 3 30 % slow: the balanced-mean counters trim it fastest of all and the rest meet it."""
    figures = await case_cold_start(bench, results, 20, "tt", stage_scale=[1, 1, 1.3, 1, 1, 1, 1, 1])
    if figures:
        trims = figures["trims"]
        check(results, "slow stage trimmed faster than every other stage",
              all(trims[2] < t for j, t in enumerate(trims) if j != 2), f"trims {trims}")


def safe_state(bench):
    c = bench.codes
    return c["CAL_FAIL"] and not (c["DCO_EN"] or c["DIV_RSTB"] or c["CLK_EN"] or c["LOCK"] or c["CAL_DONE"])


async def case_calibration_fails(bench, results, cause, **options):
    ran, cycles = await cold_start(bench, 20, "tt", results, **options)
    check(results, "CAL_FAIL raised, no lock claimed", bench.codes["CAL_FAIL"] and not bench.codes["LOCK"],
          f"after {cycles} cycles")
    if not bench.codes["CAL_FAIL"]:
        return
    status = await bench.read(STATUS)
    check(results, f"fail cause {cause}", (status >> 8) & 7 == cause, f"status {status:#06x}")
    held = 0
    for _ in range(200):
        await bench.cycles(1)
        held += safe_state(bench)
    check(results, "safe state held: DCO off, divider held, CLK_EN, LOCK and CAL_DONE low", held == 200,
          f"{held} of 200 cycles")


def require_lock(bench):
    if not bench.codes.get("LOCK"):
        raise CaseFailure("starts from the lock of the case before it, which is not there")


async def case_harmonic(bench, results):
    """The tracking state loaded at twice N fref: the phase loop can hold DIV there, LOCK must not."""
    require_lock(bench)
    divide = 12
    p = bench.plant
    target = p.figures.reference_ps / (2 * divide)
    band = min(range(32), key=lambda b: abs(p.dco_period(1, b, 128) - target))
    fine = (target - p.dco_period(1, band, 0)) / (p.dco_period(1, band, 1) - p.dco_period(1, band, 0))
    if not 0 <= fine <= 255:
        raise CaseFailure(f"twice N fref is outside the DCO's range at {p.figures.corner}")
    await bench.write(LOAD_STATE, (32 + band) | (5 << 6))
    await bench.write(LOAD_FINE, round(fine * 16))
    bench.dut.REG_ADDR.value = CONTROL
    bench.dut.REG_WDATA.value = 0b101
    bench.dut.REG_WE.value = 1
    await bench.cycles(1)
    bench.dut.REG_WE.value = 0
    harmonic = 0
    false_lock = 0
    for _ in range(3000):
        await bench.cycles(1)
        if abs(2 * divide * p.period / p.figures.reference_ps - 1) < 0.02:
            harmonic += 1
            false_lock += bench.codes["LOCK"] or bench.codes["CLK_EN"]
        if bench.codes["LOCK"] and abs(divide * p.period / p.figures.reference_ps - 1) < 0.002:
            break
    check(results, "DCO held at twice N fref for 32 cycles or more", harmonic >= 32, f"{harmonic} cycles")
    check(results, "no LOCK or CLK_EN at twice N fref", false_lock == 0, f"{false_lock} cycles")
    check(results, "relocked at N fref", bench.codes["LOCK"], f"LOCK {bench.codes['LOCK']}")
    if bench.codes["LOCK"]:
        await held_lock(bench, divide, results)


async def case_counter_edge(bench, results):
    """R4: REF jittering across the DCO edge that retimes it for the counter; LOCK must hold."""
    require_lock(bench)
    divide = 20
    p = bench.plant
    nominal = (plant.LOCK_BIN - 0.5) * p.figures.coarse_step_ps
    p.counter_phase = (p.lock_ps - nominal) / p.period
    p.jitter_ps = 3.0
    steps = []
    dropped = 0
    last = None
    for _ in range(1000):
        await bench.cycles(1)
        dropped += not bench.codes["LOCK"]
        count = bench.history[-1][1]
        if last is not None:
            steps.append((count - last) % 64)
        last = count
    off = sum(1 for s in steps if s != divide)
    check(results, "REF crossed the retiming edge (counts of N - 1 and N + 1 seen)",
          any(s == divide - 1 for s in steps) and any(s == divide + 1 for s in steps),
          f"{off} of {len(steps)} counts off N")
    check(results, "LOCK held every cycle", dropped == 0, f"{dropped} cycles without LOCK")
    p.counter_phase = p.figures.counter_phase
    p.jitter_ps = 0.0
    await bench.cycles(32)


async def case_jitter(bench, results):
    """R1: the budgeted 8.7 ps rms on every edge the TDC and counter see, at fast (Tc 55 ps)."""
    require_lock(bench)
    divide = 16
    p = bench.plant
    p.jitter_ps = 8.7
    dropped = 0
    errors = []
    for _ in range(3000):
        await bench.cycles(1)
        dropped += not bench.codes["LOCK"]
        errors.append(p.error_ps)
    rms = math.sqrt(sum(e * e for e in errors) / len(errors))
    check(results, "LOCK held every cycle", dropped == 0, f"{dropped} of 3000 cycles without LOCK")
    check(results, "CLK_EN held", bench.codes["CLK_EN"], f"error {rms:.1f} ps rms, 0.25 Tc = {0.25 * bench.tc():.1f} ps")
    p.jitter_ps = 0.0


async def case_step(bench, results):
    """A 2 Tc step of REF's phase: loss of lock, then lock again."""
    require_lock(bench)
    divide = 20
    p = bench.plant
    tc = bench.tc()
    p.reference_offset += 2 * tc
    errors = []
    lost = None
    for cycle in range(64):
        await bench.cycles(1)
        errors.append(abs(p.error_ps) / tc)
        if lost is None and not bench.codes["LOCK"]:
            lost = cycle + 1
    peak = max(sum(errors[k:k + 16]) / 16 for k in range(len(errors) - 15))
    check(results, "loss of lock flagged", lost is not None,
          f"after {lost} cycles; peak 16-cycle mean |e| {peak:.3f} Tc against the 0.75 Tc loss limit")
    back = await bench.cycles(1000, until=lambda b: b.codes["LOCK"])
    check(results, "locked again", bench.codes["LOCK"] and lost is not None, f"after {back} more cycles")
    if bench.codes["LOCK"]:
        await held_lock(bench, divide, results)


async def case_standby(bench, results):
    """Standby with the DCO moved by a 20 C drift; wake to lock and CLK_EN within 4 us."""
    require_lock(bench)
    divide = 20
    p = bench.plant
    kept = (bench.codes["TRIM"], bench.codes["SLOPE"], bench.codes["CTRIM"])
    bench.dut.STBY_REQ.value = 1
    waited = await bench.cycles(20, until=lambda b: b.codes["STBY_ACK"])
    c = bench.codes
    check(results, "STBY_ACK with CLK_EN low, DCO stopped and divider held",
          c["STBY_ACK"] and not (c["CLK_EN"] or c["DCO_EN"] or c["DIV_RSTB"]), f"after {waited} cycles")
    await bench.cycles(100)
    p.temperature += 20.0
    bench.dut.STBY_REQ.value = 0
    fast_clock = 0
    woke = 0
    for woke in range(1, 401):
        await bench.cycles(1)
        if bench.codes["CLK_EN"] and abs(divide * p.period / p.figures.reference_ps - 1) > 0.01:
            fast_clock += 1
        if bench.codes["LOCK"] and bench.codes["CLK_EN"]:
            break
    check(results, "LOCK and CLK_EN within 200 cycles (4 us) of wake", bench.codes["LOCK"] and woke <= 200,
          f"{woke} cycles")
    check(results, "CLK_EN never on a DCO more than 1 % off", fast_clock == 0, f"{fast_clock} cycles")
    check(results, "trims, slope and centring kept", kept == (bench.codes["TRIM"], bench.codes["SLOPE"],
                                                            bench.codes["CTRIM"]), "")
    if bench.codes["LOCK"]:
        await held_lock(bench, divide, results)


async def case_band_hop(bench, results):
    """Standby over a 40 C fall at fast: the fine code can't reach N fref, so the wake hops a band."""
    require_lock(bench)
    divide = 16
    p = bench.plant
    band = bench.codes["BAND"]
    bench.dut.STBY_REQ.value = 1
    await bench.cycles(20, until=lambda b: b.codes["STBY_ACK"])
    await bench.cycles(50)
    p.temperature -= 40.0
    bench.dut.STBY_REQ.value = 0
    fast_clock = 0
    woke = 0
    for woke in range(1, 601):
        await bench.cycles(1)
        if bench.codes["CLK_EN"] and abs(divide * p.period / p.figures.reference_ps - 1) > 0.01:
            fast_clock += 1
        if bench.codes["LOCK"] and bench.codes["CLK_EN"]:
            break
    check(results, "LOCK and CLK_EN after a band hop", bench.codes["LOCK"] and bench.codes["BAND"] != band,
          f"{woke} cycles, band {band} to {bench.codes['BAND']}")
    check(results, "CLK_EN never on a DCO more than 1 % off", fast_clock == 0, f"{fast_clock} cycles")
    if bench.codes["LOCK"]:
        await held_lock(bench, divide, results)


async def case_divide_change(bench, results):
    """N from 20 to 16 while locked: clock gated, band search again, lock at 16 N fref."""
    require_lock(bench)
    await bench.write(DIVIDE, 16)
    gated = await bench.cycles(8, until=lambda b: not b.codes["CLK_EN"])
    check(results, "CLK_EN dropped", not bench.codes["CLK_EN"], f"after {gated} cycles")
    ran = await bench.cycles(3000, until=lambda b: b.codes["LOCK"] and b.codes["CLK_EN"])
    check(results, "locked at N = 16", bench.codes["LOCK"] and bench.codes["CAL_DONE"], f"after {ran} cycles")
    if bench.codes["LOCK"]:
        await held_lock(bench, 16, results)
        kp = await bench.read(KP)
        p = bench.plant
        fine_step = p.dco_period(bench.codes["SPEED"], 0, 1) - p.dco_period(bench.codes["SPEED"], 0, 0)
        alpha = kp / 2**16 * 16 * fine_step / (bench.tc() / 64)
        check(results, "alpha 0.15 +/- 30 % at the new N", ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1],
              f"{alpha:.3f} (KP {kp})")


async def case_registers(bench, results):
    """Illegal writes refused or clamped, each flagged, with the loop left locked."""
    require_lock(bench)
    divide = await bench.read(DIVIDE)
    unlocked = bench.unlocked
    writes = [
        (DIVIDE, 25, 0, DIVIDE, divide),
        (DIVIDE, 11, 0, DIVIDE, divide),
        (ALPHA, 0, 1, ALPHA, 27),
        (ALPHA, 300, 1, ALPHA, 50),
        (GEAR, 3, 2, GEAR, 0),
        (STATUS, 0xffff, 3, None, None),
        (OVERRIDE, 0x41, 4, OVERRIDE, 32),
        (15, 1, 5, None, None),
        (LOAD_STATE, 32 | (0 << 6), 6, LOAD_STATE, None),
    ]
    for address, data, bit, back, expected in writes:
        await bench.write(ERRORS, 0x7F)
        await bench.write(address, data)
        errors = await bench.read(ERRORS)
        value = await bench.read(back) if back is not None else None
        ok = errors == (1 << bit) and (expected is None or value == expected)
        check(results, f"write {data:#x} to register {address} refused or clamped and flagged", ok,
              f"errors {errors:#04x}, reads back {value}")
    status = await bench.read(STATUS)
    check(results, "STATUS shows an error", status & (1 << 11), f"status {status:#06x}")
    await bench.write(ERRORS, 0x7F)
    check(results, "errors cleared by writing ones", await bench.read(ERRORS) == 0, "")
    await bench.write(ALPHA, 38)
    await bench.cycles(32)
    dropped = bench.unlocked - unlocked
    check(results, "LOCK and CLK_EN held through the writes", dropped == 0 and bench.codes["CLK_EN"],
          f"{dropped} samples without LOCK")


CASE_LIST = [
    ("cold_start_n20_tt", lambda b, r: case_cold_start(b, r, 20, "tt")),
    ("counter_edge_r4", case_counter_edge),
    ("phase_step_2tc", case_step),
    ("standby_drift_20c", case_standby),
    ("divide_change_20_to_16", case_divide_change),
    ("illegal_register_writes", case_registers),
    ("cold_start_n12_slow", lambda b, r: case_cold_start(b, r, 12, "slow")),
    ("twice_target_refused", case_harmonic),
    ("cold_start_n16_fast", lambda b, r: case_cold_start(b, r, 16, "fast")),
    ("jitter_budget_r1", case_jitter),
    ("standby_band_hop_40c", case_band_hop),
    ("stage_30pct_slow", case_slow_stage),
    ("calibration_fails_no_hits", lambda b, r: case_calibration_fails(b, r, 1, stuck_low=1 << 3)),
    ("calibration_fails_no_span", lambda b, r: case_calibration_fails(b, r, 2, spread_scale=0.3)),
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
        except Exception as error:  # a crash is a failed case, and the next case still runs
            check(results, "case ran to its end", False, f"{type(error).__name__}: {error}")
        ok = bool(results) and all(r[1] for r in results)
        summary.append({"case": name, "ok": ok, "cycles": bench.cycle - start_cycle,
                        "cpu_s": round(time.process_time() - began, 1),
                        "checks": [{"check": c, "ok": o, "detail": d} for c, o, d in results]})
        dut._log.info("case %s: %s", name, "pass" if ok else "FAIL")
    with open(os.environ.get("LOGIC_SUMMARY", "logic_summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
