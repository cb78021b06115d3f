import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adpll import coarse

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def linear_line(mid, gain):
    """Stage delays linear in the trim code: mid at code 8, gain ps a code."""
    mid = np.asarray(mid, float)
    gain = np.broadcast_to(np.asarray(gain, float), mid.shape)
    codes = [0, 8, 15]
    return coarse.Line(codes, [mid + gain * (code - 8) for code in codes])


# DNL

def test_dnl_of_one_wide_bin():
    widths = [80.0] * 7 + [96.0]
    assert coarse.dnl(widths) == pytest.approx(96.0 / 82.0 - 1.0, rel=1e-9)
    assert coarse.dnl(widths[::-1]) == pytest.approx(96.0 / 82.0 - 1.0, rel=1e-9)


def test_dnl_picks_the_worst_side_in_both_orders():
    # the narrow bin is further from the mean (79.5) than the wide one
    narrow = [70.0] + [80.0] * 6 + [86.0]
    assert coarse.dnl(narrow) == pytest.approx(1.0 - 70.0 / 79.5, rel=1e-9)
    assert coarse.dnl(narrow[::-1]) == pytest.approx(1.0 - 70.0 / 79.5, rel=1e-9)
    # here the wide bin is further from the mean (81)
    wide = [72.0] + [80.0] * 6 + [96.0]
    assert coarse.dnl(wide) == pytest.approx(96.0 / 81.0 - 1.0, rel=1e-9)
    assert coarse.dnl(wide[::-1]) == pytest.approx(96.0 / 81.0 - 1.0, rel=1e-9)


def test_dnl_refuses_bad_widths():
    for widths in ([80.0], [80.0, -1.0], [80.0, float("nan")], []):
        with pytest.raises(coarse.CalibrationError):
            coarse.dnl(widths)


# DECODE

def test_lock_word_is_code_five():
    assert coarse.decode([0, 0, 0, 0, 0, 1, 1, 1, 1]) == 5
    assert coarse.decode([0, 0, 0, 0, 1, 1, 1, 1, 1]) == 4


def test_saturated_and_falling_words():
    assert coarse.decode([1] * 9) == 0
    assert coarse.decode([0] * 9) == 9
    assert coarse.decode([1, 1, 1, 0, 0, 0, 0, 0, 0]) is None
    assert coarse.decode([0, 0, 0, 1, 0, 1, 1, 1, 1]) is None


def test_decode_refuses_a_short_or_garbled_word():
    with pytest.raises(coarse.CalibrationError):
        coarse.decode([0, 1, 1])
    with pytest.raises(coarse.CalibrationError):
        coarse.decode([0, 0, 0, 0, 2, 1, 1, 1, 1])


def test_div_mid_bin_five_reads_five():
    taps = coarse.taps_of([80.0] * 8, start=500.0)
    codes = coarse.codes_of(taps, [500.0 + 4.5 * 80.0, 500.0 + 0.5 * 80.0, 500.0 + 7.5 * 80.0], 0.5)
    assert list(codes) == [5, 1, 8]


def test_early_and_late_div_saturate_on_their_own_side():
    taps = coarse.taps_of([80.0] * 8, start=500.0)
    early, late = coarse.codes_of(taps, [400.0, 1300.0], 0.5)
    assert (early, late) == (0, 9)


# TC FROM THE HIT RATE

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_tc_from_hit_rate_at_both_duties(duty):
    taps = coarse.taps_of([80.0] * 8, start=300.0)
    phases = coarse.sweep(0.2)
    counts = coarse.histogram(taps, phases, duty)
    bounded = int(counts[1:9].sum())
    assert coarse.tc_from_hits(bounded, phases.size) == pytest.approx(80.0, rel=0.005)
    # the falling edge crosses the window too, and must read as no code
    assert counts[10] == pytest.approx(640.0 / 0.2, rel=0.005)


def test_tc_from_hit_rate_with_unequal_bins():
    delays = [60.0, 70.0, 80.0, 90.0, 100.0, 80.0, 70.0, 90.0]
    taps = coarse.taps_of(delays, start=1000.0)
    phases = coarse.sweep(0.25)
    counts = coarse.histogram(taps, phases, 0.45)
    assert counts[1:9] == pytest.approx(np.array(delays) / 0.25, abs=1.5)
    assert coarse.tc_from_hits(int(counts[1:9].sum()), phases.size) == pytest.approx(80.0, rel=0.005)


def test_tc_from_hits_refuses_impossible_counts():
    for hits, cycles in ((10, 0), (-1, 100), (101, 100), (0, 100)):
        with pytest.raises(coarse.CalibrationError):
            coarse.tc_from_hits(hits, cycles)


# CALIBRATION

def test_calibration_equalises_unequal_stages():
    mid = np.array([88.0, 76.0, 80.0, 84.0, 72.0, 80.0, 86.0, 78.0])
    line = linear_line(mid, 2.7)
    before = coarse.dnl(line.stage_delays([8] * 8))
    assert before == pytest.approx(8.5 / 80.5, rel=1e-6)
    trims, runs, _ = coarse.calibrate(line)
    after = coarse.dnl(line.stage_delays(trims))
    assert after < 0.03
    # slow stages get less load, fast ones more
    assert trims[0] < 8 and trims[4] > 8
    assert trims[0] < trims[1] and trims[3] < trims[4]
    assert runs < 16


def test_calibration_in_reversed_order_mirrors_the_trims():
    mid = np.array([88.0, 76.0, 80.0, 84.0, 72.0, 80.0, 86.0, 78.0])
    forward, _, _ = coarse.calibrate(linear_line(mid, 2.7))
    backward, _, _ = coarse.calibrate(linear_line(mid[::-1], 2.7))
    assert list(backward) == list(forward[::-1])


def test_trim_range_is_half_span_over_mid():
    line = linear_line([80.0] * 8, 2.0)
    assert line.trim_range() == pytest.approx(30.0 / 160.0, rel=1e-9)


# INPUT

def test_line_refuses_bad_tables():
    good = [[60.0] * 8, [80.0] * 8, [100.0] * 8]
    with pytest.raises(coarse.CalibrationError):
        coarse.Line([0, 8], good)
    with pytest.raises(coarse.CalibrationError):
        coarse.Line([0, 8, 14], good)
    with pytest.raises(coarse.CalibrationError):
        coarse.Line([0, 8, 15], [[60.0] * 8, [80.0] * 7 + [50.0], [100.0] * 8])
    with pytest.raises(coarse.CalibrationError):
        coarse.Line([0, 8, 15], [[60.0] * 8, [80.0] * 7, [100.0] * 8])


def test_delay_table_file(tmp_path):
    line = coarse.read_delays(CASES / "coarse_delays.csv")
    assert line.stage_delays([8] * 8)[3] == pytest.approx(77.6)
    figures, trims = coarse.report(line, 80.0, 400, 0.5)
    assert figures["dnl_raw_lsb"] == pytest.approx(0.0436, abs=5e-4)
    assert figures["dnl_cal_lsb"] < 0.02
    assert figures["tc_ps"] == pytest.approx(81.1375, rel=1e-6)
    assert trims[3] > 8 and trims[5] < 8


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(coarse.CalibrationError):
        coarse.read_delays(CASES / "coarse_garbled.csv")
    with pytest.raises(coarse.CalibrationError):
        coarse.read_delays(tmp_path / "absent.csv")
    text = tmp_path / "text.csv"
    text.write_text("trim,stage1,stage2,stage3,stage4,stage5,stage6,stage7,stage8\n0,a,b,c,d,e,f,g,h\n15,1,2,3,4,5,6,7,8\n")
    with pytest.raises(coarse.CalibrationError):
        coarse.read_delays(text)


def test_command_prints_figures_and_fails_on_garbled_input():
    environment = {"PYTHONPATH": str(ROOT / "model")}
    good = subprocess.run([sys.executable, "-m", "adpll.coarse", str(CASES / "coarse_delays.csv")],
                          capture_output=True, text=True, env=environment)
    assert good.returncode == 0, good.stderr
    assert "dnl_cal_lsb = " in good.stdout and "trims: " in good.stdout
    bad = subprocess.run([sys.executable, "-m", "adpll.coarse", str(CASES / "coarse_garbled.csv")],
                         capture_output=True, text=True, env=environment)
    assert bad.returncode != 0
    assert "dnl_cal_lsb" not in bad.stdout
