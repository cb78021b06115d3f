import math
from pathlib import Path

import pytest

from adpll import plant, tdc

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "plant_tt.toml"
MID_TRIM = 0x88888888
BIN5 = 1 << 4


def figures():
    return plant.Figures(TT)


def run(p, cycles, speed=1, band=14, fine=128, divide=20, sel=BIN5, ctrim=0, trim=MID_TRIM, slope=2):
    ft = (1 << (fine // 16)) - 1
    out = []
    for _ in range(cycles):
        out.append(p.step(1, speed, band, ft, fine % 16, divide, 1, sel, ctrim, trim, slope))
    return out


def locked_plant(divide=20):
    """A plant whose DCO sits exactly at N fref, held there by a fine code found by search."""
    p = plant.Plant(figures(), seed=3)
    p.figures.arbiter_noise_tc = 0.0
    target = p.figures.reference_ps / divide
    band = min(range(32), key=lambda b: abs(p.dco_period(1, b, 128) - target))
    return p, band


# DCO

def test_period_follows_its_equation():
    f = figures()
    p = plant.Plant(f)
    assert p.dco_period(1, 0, 0) == pytest.approx(f.period_ps)
    assert p.dco_period(1, 3, 100) == pytest.approx(f.period_ps + 3 * f.band_step_ps + 100 * f.fine_step_ps)
    # a higher band and a higher fine code are both slower; SPEED low is slower by its ratio
    assert p.dco_period(1, 4, 0) > p.dco_period(1, 3, 0)
    assert p.dco_period(1, 3, 101) > p.dco_period(1, 3, 100)
    assert p.dco_period(0, 3, 100) == pytest.approx(f.speed_low_ratio * p.dco_period(1, 3, 100))


def test_period_drifts_with_temperature():
    p = plant.Plant(figures())
    cold = p.dco_period(1, 10, 128)
    p.temperature += 20
    assert p.dco_period(1, 10, 128) == pytest.approx(cold * (1 + 20 * p.figures.tempco))


def test_fine_code_of_thermometer_and_binary():
    assert plant.fine_code(0x7FFF, 15) == 255
    assert plant.fine_code(0x007F, 3) == 7 * 16 + 3
    with pytest.raises(plant.PlantError):
        plant.fine_code(1 << 15, 0)


# COUNTER

@pytest.mark.parametrize("ratio", [1.0, 2.0])
def test_count_is_dco_cycles_per_reference_cycle(ratio):
    """N at N fref and 2 N at twice it: a factor of 2 shows in the count."""
    p = plant.Plant(figures())
    period = p.figures.reference_ps / (20 * ratio)
    p.dco_period = lambda speed, band, fine: period
    counts = [c for _, _, c in run(p, 12)]
    steps = [(b - a) % 64 for a, b in zip(counts[1:-1], counts[2:])]
    assert steps == [round(20 * ratio)] * len(steps)


# DIVIDER AND TDC

def test_restart_lands_within_a_period_of_lock():
    f = figures()
    for phase in [0.0, 0.2, 0.5, 0.8]:
        p = plant.Plant(f, seed=5)
        p.phase = phase
        p.dco_period = lambda speed, band, fine: f.reference_ps / 20
        p.step(1, 1, 0, 0, 0, 20, 0, BIN5, 0, MID_TRIM, 2)
        run(p, 3)
        error = p.error_ps + p.lock_ps - (plant.LOCK_BIN - 0.5) * f.coarse_step_ps
        period = f.reference_ps / 20
        assert -f.restart_lead * period - 1e-6 <= error <= (1 - f.restart_lead) * period + 1e-6


def test_divider_takes_n_only_while_held():
    f = figures()
    p = plant.Plant(f)
    p.dco_period = lambda speed, band, fine: f.reference_ps / 20
    p.step(1, 1, 0, 0, 0, 20, 0, BIN5, 0, MID_TRIM, 2)
    run(p, 3, divide=20)
    before = p.error_ps
    run(p, 3, divide=16)          # DIV_N moved without a restart: still dividing by 20
    assert p.error_ps == pytest.approx(before, abs=1e-6)


def place(p, offset_ps):
    """Step once with DIV's rise offset_ps after the middle of bin 5; returns (tc, tf)."""
    f = p.figures
    period = f.reference_ps / 20
    p.dco_period = lambda speed, band, fine: period
    p.step(1, 1, 0, 0, 0, 20, 0, BIN5, 0, MID_TRIM, 2)
    p.step(1, 1, 0, 0, 0, 20, 1, BIN5, 0, MID_TRIM, 2)
    p.step(1, 1, 0, 0, 0, 20, 1, BIN5, 0, MID_TRIM, 2)
    p.reference_offset += p.error_ps - offset_ps
    tc, tf, _ = p.step(1, 1, 0, 0, 0, 20, 1, BIN5, 0, MID_TRIM, 2)
    return tc, tf


@pytest.mark.parametrize("offset_tc, bin_", [(0.0, 5), (1.0, 6), (-1.0, 4), (3.0, 8), (-4.0, 1)])
def test_coarse_code_of_a_placed_edge(offset_tc, bin_):
    """DIV later gives a higher bin: a swapped edge or sign moves it the other way."""
    p = plant.Plant(figures(), seed=2)
    tc, _ = place(p, offset_tc * p.figures.coarse_step_ps)
    k, valid, _ = tdc.coarse(tc)
    assert valid and k == bin_


def test_saturation_and_falling_edge():
    p = plant.Plant(figures(), seed=2)
    tc, tf = place(p, 6 * p.figures.coarse_step_ps)
    assert tc == 0 and tf == 0xFFFF                  # DIV after the window: late
    tc, tf = place(p, -6 * p.figures.coarse_step_ps)
    assert tc == 0x1FF and tf == 0                   # DIV before it: early
    # DIV's falling edge half a period later is in the window: not a rising pattern
    tc, _ = place(p, -p.figures.reference_ps / 2)
    assert not tdc.coarse(tc)[1]


def test_fine_count_follows_the_thresholds():
    p = plant.Plant(figures(), seed=2)
    p.figures.arbiter_noise_tc = 0.0
    f = p.figures
    tc, _ = place(p, 0.0)
    taps = p.taps
    zero = taps[4] + f.half_stage_tc * f.coarse_step_ps - (taps[4] + taps[5]) / 2
    thresholds = p.thresholds(2, 0)
    for offset in [-40.0, -10.0, 0.0, 15.0, 35.0]:
        _, tf = place(p, offset)
        expected = sum(1 for t in thresholds if offset - zero > t)
        assert bin(tf).count("1") == expected
    # a later centring trim moves every threshold later by its unit
    later = p.thresholds(2, 3)
    assert [b - a for a, b in zip(thresholds, later)] == pytest.approx([3 * f.centring_unit_tc * f.coarse_step_ps] * 16)
    assert p.thresholds(2, 16 + 3) == pytest.approx([t - 3 * f.centring_unit_tc * f.coarse_step_ps for t in thresholds])


def test_stuck_sampler_breaks_the_pattern():
    p = plant.Plant(figures(), seed=2)
    p.stuck_low = 1 << 3
    tc, _ = place(p, -3 * p.figures.coarse_step_ps)     # bin 2: ones from tap 2 up, a hole at 3
    assert not tdc.coarse(tc)[1]
    tc, _ = place(p, -2 * p.figures.coarse_step_ps)     # bin 3 reads as bin 4
    assert tdc.coarse(tc)[:2] == (4, True)


# FIGURES

def test_case_files_read(tmp_path):
    for corner in ("tt", "slow", "fast"):
        f = plant.Figures(CASES / f"plant_{corner}.toml")
        assert f.corner == corner and len(f.arbiter_offsets) == 16
    slow, fast = plant.Figures(CASES / "plant_slow.toml"), plant.Figures(CASES / "plant_fast.toml")
    assert slow.coarse_step_ps > figures().coarse_step_ps > fast.coarse_step_ps


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("[dco]", "[oscillator]"),
    lambda text: text.replace("band_step_ps = 32.3", "band_step_ps = \"wide\""),
    lambda text: text.replace("fine_step_ps = 0.3515", "fine_step_ps = -0.3515"),
    lambda text: text.replace("arbiter_mean", "arbiter_means"),
    lambda text: text.replace("[0.30, 0.70]", "[0.30]"),
    lambda text: text.replace("trim_codes = [0, 8, 15]", "trim_codes = [0, 15, 8]"),
    lambda text: text[: len(text) // 2],
])
def test_garbled_figures_fail(tmp_path, damage):
    path = tmp_path / "plant.toml"
    path.write_text(damage(TT.read_text()))
    with pytest.raises(plant.PlantError):
        plant.Figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.Figures(tmp_path / "none.toml")


def test_codes_out_of_range_fail():
    p = plant.Plant(figures())
    with pytest.raises(plant.PlantError):
        p.step(1, 1, 32, 0, 0, 20, 1, BIN5, 0, MID_TRIM, 2)
    with pytest.raises(plant.PlantError):
        p.step(1, 1, 0, 0, 0, 20, 1, 0b11, 0, MID_TRIM, 2)
