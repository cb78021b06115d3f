import math
import tomllib

import numpy as np

from adpll import coarse

TAPS = 9
ARBITERS = 16
FINE_MAX = 255
LOCK_BIN = 5


class PlantError(ValueError):
    """Plant figures or codes that can't be simulated."""


def _number(table, key, where, positive=True):
    try:
        value = float(table[key])
    except KeyError:
        raise PlantError(f"{where}: {key} is missing") from None
    except (TypeError, ValueError):
        raise PlantError(f"{where}: {key} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise PlantError(f"{where}: {key} = {value} must be a finite{' positive' if positive else ''} number")
    return value


class Figures:
    """Block figures of one corner, read from a case file (see tests/cases/plant_tt.toml)."""

    def __init__(self, path):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise PlantError(f"can't read {path}: {error}") from None
        except tomllib.TOMLDecodeError as error:
            raise PlantError(f"{path} is not TOML: {error}") from None
        for section in ("reference", "dco", "tdc", "divider", "counter"):
            if not isinstance(data.get(section), dict):
                raise PlantError(f"{path}: section [{section}] is missing")
        self.corner = str(data.get("corner", path))
        self.temperature = _number(data, "temperature_c", path, positive=False)
        reference, dco, tdc, divider, counter = (data[s] for s in ("reference", "dco", "tdc", "divider", "counter"))
        self.reference_ps = _number(reference, "period_ps", "reference")
        self.reference_jitter_ps = _number(reference, "jitter_ps", "reference", positive=False)
        self.period_ps = _number(dco, "period_ps", "dco")
        self.band_step_ps = _number(dco, "band_step_ps", "dco")
        self.fine_step_ps = _number(dco, "fine_step_ps", "dco")
        self.speed_low_ratio = _number(dco, "speed_low_ratio", "dco")
        self.tempco = _number(dco, "tempco_per_c", "dco", positive=False)
        self.coarse_step_ps = _number(tdc, "coarse_step_ps", "tdc")
        try:
            self.line = coarse.Line(tdc["trim_codes"], tdc["stage_delays_ps"])
        except KeyError as error:
            raise PlantError(f"tdc: {error.args[0]} is missing") from None
        except coarse.CalibrationError as error:
            raise PlantError(f"tdc: {error}") from None
        offsets = tdc.get("arbiter_offsets")
        if not isinstance(offsets, list) or len(offsets) != ARBITERS:
            raise PlantError(f"tdc: arbiter_offsets must list {ARBITERS} numbers")
        self.arbiter_offsets = [_number({"v": v}, "v", "tdc arbiter_offsets", positive=False) for v in offsets]
        self.arbiter_mean = _number(tdc, "arbiter_mean", "tdc", positive=False)
        spread = tdc.get("slope_spread_tc")
        if not isinstance(spread, list) or len(spread) != 2:
            raise PlantError("tdc: slope_spread_tc must be [code 0, code 7]")
        self.spread_tc = [_number({"v": v}, "v", "tdc slope_spread_tc") for v in spread]
        self.centring_unit_tc = _number(tdc, "centring_unit_tc", "tdc")
        self.arbiter_noise_tc = _number(tdc, "arbiter_noise_tc", "tdc", positive=False)
        self.half_stage_tc = _number(tdc, "half_stage_tc", "tdc")
        self.restart_lead = _number(divider, "restart_lead", "divider")
        self.counter_phase = _number(counter, "phase", "counter", positive=False)


def popcount(value):
    return bin(value).count("1")


def fine_code(ft, fb):
    """F = 16 * (thermometer units on) + binary bits."""
    if not 0 <= ft < (1 << 15) or not 0 <= fb < 16:
        raise PlantError(f"FT {ft} or FB {fb} out of range")
    return 16 * popcount(ft) + fb


def centring_value(ctrim):
    """Signed units of a CTRIM word: bit 4 puts the magnitude on the DIV side (earlier)."""
    if not 0 <= ctrim < 32:
        raise PlantError(f"CTRIM {ctrim} is not 0..31")
    return -(ctrim & 15) if ctrim & 16 else ctrim


class Plant:
    """DCO, divider, counter and two-step TDC in time, one reference cycle a step.

    Times are in ps. A step is taken at a falling edge of REF_CLK with the codes the logic put
    out there: the DCO runs at that period until the next fall, and the step returns TC, TF and
    CNT of the REF rise half a period later, which the logic registers on the next fall.
    The DCO phase phi (cycles) is continuous; DIV rises at phi = first + m N and stays high for
    N // 2 cycles; the TDC sees DIV's level at REF + tap j (TC) and at the fine zero plus each
    arbiter's threshold (TF, 1 where DIV comes later); the counter latches phi at its retimed REF.
    """

    def __init__(self, figures, seed=1):
        self.figures = figures
        self.random = np.random.default_rng(seed)
        self.time = 0.0              # the fall of this step
        self.phase = 0.0             # DCO cycles at self.time
        self.temperature = figures.temperature
        self.reference_offset = 0.0  # a phase step of REF, ps
        self.jitter_ps = figures.reference_jitter_ps
        self.counter_phase = figures.counter_phase
        self.stuck_low = 0           # TC bits held at 0 (a dead sampler)
        self.spread_scale = 1.0      # arbiter spread against the figures
        self.stage_scale = [1.0] * 8
        self.held = True
        self.divide = 20
        self.first = None            # DCO phase of the first DIV rise after a restart
        self.release = False
        self.period = math.inf
        self.error_ps = 0.0
        self.lock_ps = 0.0
        self.taps = [0.0] * TAPS
        self._delays = {}

    # DCO
    def dco_period(self, speed, band, fine):
        f = self.figures
        if speed not in (0, 1) or not 0 <= band < 32 or not 0 <= fine <= FINE_MAX:
            raise PlantError(f"DCO word SPEED {speed} BAND {band} fine {fine} is out of range")
        load = f.period_ps + band * f.band_step_ps + fine * f.fine_step_ps
        return load * (1.0 if speed else f.speed_low_ratio) * (1.0 + f.tempco * (self.temperature - f.temperature))

    # TDC
    def stage_delays(self, trim):
        key = (trim, tuple(self.stage_scale))
        if key not in self._delays:
            codes = [(trim >> (4 * j)) & 15 for j in range(8)]
            delays = self.figures.line.stage_delays(codes)
            self._delays[key] = [float(d) * s for d, s in zip(delays, self.stage_scale)]
        return self._delays[key]

    def spread_ps(self, slope):
        low, high = self.figures.spread_tc
        return (low + (high - low) * slope / 7.0) * self.figures.coarse_step_ps * self.spread_scale

    def thresholds(self, slope, ctrim):
        """Arbiter thresholds after the fine zero, ps: spread * (offset + mean) + centring."""
        f = self.figures
        spread = self.spread_ps(slope)
        shift = centring_value(ctrim) * f.centring_unit_tc * f.coarse_step_ps
        return [spread * (v + f.arbiter_mean) + shift for v in f.arbiter_offsets]

    def _phase_at(self, time):
        return self.phase + (time - self.time) / self.period

    def div_level(self, time):
        if self.held or self.first is None:
            return 0
        phi = self._phase_at(time)
        if phi < self.first:
            return 0
        since = (phi - self.first) % self.divide
        return 1 if since < self.divide // 2 else 0

    def step(self, dco_en, speed, band, ft, fb, div_n, div_rstb, sel, ctrim, trim, slope):
        f = self.figures
        fine = fine_code(ft, fb)
        if sel not in [1 << j for j in range(8)]:
            raise PlantError(f"SEL {sel:#x} is not one-hot")
        selected = sel.bit_length()

        # DIVIDER: N is taken only while held; a release waits for the next REF rise
        if not div_rstb:
            self.held = True
            self.first = None
            self.divide = div_n
            self.release = False
        elif self.held:
            self.held = False
            self.release = True
        self.period = self.dco_period(speed, band, fine) if dco_en else math.inf

        rise = self.time + f.reference_ps / 2 + self.reference_offset
        if self.jitter_ps > 0:
            rise += self.random.normal(0.0, self.jitter_ps)
        delays = self.stage_delays(trim)
        taps = [0.0]
        for d in delays:
            taps.append(taps[-1] + d)
        self.taps = taps
        nominal_lock = (LOCK_BIN - 0.5) * f.coarse_step_ps

        if self.release and math.isfinite(self.period):
            # The rise that takes the release starts the count; the first DIV rise comes N
            # cycles after the DCO edge that took it.
            take = rise + nominal_lock - f.restart_lead * self.period
            self.first = math.ceil(self._phase_at(take)) + self.divide
            self.release = False

        tc = 0
        for j, tap in enumerate(taps):
            if self.div_level(rise + tap) and not (self.stuck_low >> j) & 1:
                tc |= 1 << j
        zero = rise + taps[selected - 1] + f.half_stage_tc * f.coarse_step_ps
        noise = self.random.normal(0.0, f.arbiter_noise_tc * f.coarse_step_ps, ARBITERS).tolist()
        tf = 0
        for i, threshold in enumerate(self.thresholds(slope, ctrim)):
            if not self.div_level(zero + threshold + noise[i]):
                tf |= 1 << i

        # COUNTER
        if math.isfinite(self.period):
            latch = rise + nominal_lock + self.counter_phase * self.period
            cnt = math.floor(self._phase_at(latch)) % 64
        else:
            cnt = math.floor(self.phase) % 64

        # TRUE PHASE ERROR: nearest DIV rise against the middle of bin 5 of the present taps
        self.lock_ps = (taps[LOCK_BIN - 1] + taps[LOCK_BIN]) / 2
        if self.first is not None and not self.held and math.isfinite(self.period):
            phi = self._phase_at(rise + self.lock_ps)
            nearest = self.first + round((phi - self.first) / self.divide) * self.divide
            self.error_ps = (nearest - phi) * self.period
        else:
            self.error_ps = math.nan

        if math.isfinite(self.period):
            self.phase += f.reference_ps / self.period
        self.time += f.reference_ps
        return tc, tf, cnt
