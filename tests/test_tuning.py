import numpy as np
import pytest

from adpll import tuning
from adpll.waves import MeasureError


# helpers

def linear_table(bands, base=0.6e-9, band_step=60e-12, fine_range=120e-12, codes=(0, 255), reverse=False):
    """Period linear in band and code; reverse numbers the bands the other way round."""
    table = {}
    for band in range(bands):
        place = bands - 1 - band if reverse else band
        for code in codes:
            period = base + place * band_step + code / 255 * fine_range
            table[(band, code)] = 1 / period
    return table


def ranges_table(ranges):
    """{band: (low GHz, high GHz)}: code 255 at the low end, code 0 at the high end."""
    table = {}
    for band, (low, high) in ranges.items():
        table[(band, 0)] = high * 1e9
        table[(band, 255)] = low * 1e9
    return table


def write_wave(path, t, columns):
    data = []
    for column in columns:
        data += [t, column]
    np.savetxt(path, np.column_stack(data))


# ONE CODE POINT

def test_measure_known_period_and_current(tmp_path):
    t = np.linspace(0, 20e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 1.25e-9)
    current = -1e-3 - 0.5e-3 * np.cos(2 * np.pi * t / 1.25e-9)
    path = tmp_path / "point.dat"
    write_wave(path, t, [v, current])
    period, idd = tuning.measure(str(path), 0.9)
    assert period == pytest.approx(1.25e-9, rel=1e-4)
    assert idd == pytest.approx(1e-3, rel=1e-3)


def test_measure_too_few_edges_fails(tmp_path):
    t = np.linspace(0, 10e-9, 10001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 1.25e-9)
    path = tmp_path / "short.dat"
    write_wave(path, t, [v, -1e-3 + 0 * t])
    with pytest.raises(MeasureError):
        tuning.measure(str(path), 0.9)


def test_measure_missing_or_one_signal_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.measure(str(tmp_path / "none.dat"), 0.9)
    t = np.linspace(0, 20e-9, 2001)
    path = tmp_path / "one.dat"
    write_wave(path, t, [0.9 + 0.9 * np.sin(2 * np.pi * t / 1e-9)])
    with pytest.raises(MeasureError):
        tuning.measure(str(path), 0.9)


# TABLE READING

def test_table_round_trip(tmp_path):
    table = linear_table(4)
    path = tmp_path / "tuning.csv"
    tuning.write_table(str(path), table)
    back = tuning.read_table(str(path))
    assert back.keys() == table.keys()
    for key in table:
        assert back[key] == pytest.approx(table[key], rel=1e-8)


@pytest.mark.parametrize("text", [
    "band,code,frequency_ghz\n0,0,1.2\n0,255,abc\n",
    "band,code,frequency_ghz\n0,0,1.2\n0,255\n",
    "band,code,frequency_ghz\n0,0,1.2\n0,256,1.0\n",
    "band,code,frequency_ghz\n0,0,1.2\n0,0,1.1\n",
    "band,code,frequency_ghz\n0,0,-1.2\n",
    "band,code,frequency_ghz\n0,0,nan\n",
    "band,code,frequency\n0,0,1.2\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tuning.read_table(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.read_table(str(tmp_path / "none.csv"))


def test_missing_band_or_end_code_fails():
    table = ranges_table({0: (1.0, 1.2), 1: (0.9, 1.05), 2: (0.8, 0.95)})
    del table[(1, 0)]
    del table[(1, 255)]
    with pytest.raises(MeasureError):
        tuning.band_ranges(table)
    table = ranges_table({0: (1.0, 1.2), 1: (0.9, 1.05)})
    del table[(1, 255)]
    with pytest.raises(MeasureError):
        tuning.f_min(table)


# RANGE AND OVERLAP

def test_range_ends():
    table = ranges_table({0: (1.0, 1.2), 1: (0.9, 1.05), 2: (0.55, 0.95)})
    assert tuning.f_min(table) == pytest.approx(0.55e9)
    assert tuning.f_max(table) == pytest.approx(1.2e9)


def test_overlap_known_value_both_band_orders():
    # bands 0/1 overlap by 0.05 of a 0.15 range; 1/2 by 0.10 of 0.15
    ranges = {0: (1.00, 1.20), 1: (0.90, 1.05), 2: (0.80, 0.95)}
    assert tuning.overlap_min_pct(ranges_table(ranges)) == pytest.approx(100 * 0.05 / 0.15)
    reverse = {2 - band: value for band, value in ranges.items()}
    assert tuning.overlap_min_pct(ranges_table(reverse)) == pytest.approx(100 * 0.05 / 0.15)


def test_overlap_picks_worst_in_either_place():
    # 20 % then 30 %, and 40 % then 25 %
    worst_first = {0: (0.90, 1.00), 1: (0.82, 0.92), 2: (0.70, 0.85)}
    worst_last = {0: (0.90, 1.00), 1: (0.76, 0.94), 2: (0.70, 0.78)}
    assert tuning.overlap_min_pct(ranges_table(worst_first)) == pytest.approx(20)
    assert tuning.overlap_min_pct(ranges_table(worst_last)) == pytest.approx(25)


def test_gap_is_negative():
    table = ranges_table({0: (0.90, 1.00), 1: (0.70, 0.85)})
    assert tuning.overlap_min_pct(table) == pytest.approx(-100 * 0.05 / 0.10)


def test_hand_over_outside_range_does_not_count():
    # bands 0/1 hand over at 1.20..1.25 GHz, above the range: only 1/2 (50 %) counts
    table = ranges_table({0: (1.20, 1.40), 1: (0.95, 1.25), 2: (0.80, 1.00)})
    assert tuning.overlap_min_pct(table) == pytest.approx(100 * 0.05 / 0.20)
    # a gap straddling 1.0 GHz counts
    table = ranges_table({0: (1.01, 1.20), 1: (0.80, 0.99)})
    assert tuning.overlap_min_pct(table) < 0


def test_no_pair_in_range_fails():
    table = ranges_table({0: (1.3, 1.5), 1: (1.2, 1.4)})
    with pytest.raises(MeasureError):
        tuning.overlap_min_pct(table)


# FINE CODE

def test_lsb_and_figures_of_a_linear_table():
    # 0.6 ns + 60 ps a band + 120 ps over the fine code: band 6 runs 0.96 .. 1.08 ns
    codes = list(range(0, 256, 16)) + [1, 15, 17, 255]
    table = linear_table(12, codes=codes)
    band = tuning.nearest_band(table)
    assert band == 6
    figures = tuning.range_figures(table)
    assert figures["fine_range_ps"] == pytest.approx(120, rel=1e-6)
    assert figures["band_step_ps"] == pytest.approx(60, rel=1e-6)
    assert figures["kdco_ps_per_lsb"] == pytest.approx(120 / 255, rel=1e-6)
    # 1.0 GHz sits at code 85: df/dcode = f^2 * dT/dcode
    assert figures["fine_lsb_mhz"] == pytest.approx(1e9 ** 2 * 120e-12 / 255 / 1e6, rel=0.02)
    assert figures["overlap_min_pct"] == pytest.approx(50, rel=0.05)
    assert figures["fine_min_step_mhz"] > 0
    assert figures["step_ratio"] == pytest.approx(0.5, rel=1e-6)
    # one SPEED range: the whole table's figures carry it as s0_
    whole = tuning.figures(table)
    assert whole["s0_fine_range_ps"] == pytest.approx(120, rel=1e-6)
    assert whole["fine_lsb_mhz"] == pytest.approx(figures["fine_lsb_mhz"], rel=1e-12)
    assert "speed_overlap_pct" not in whole


def test_figures_with_reversed_band_order():
    codes = list(range(0, 256, 16)) + [255]
    forward = tuning.range_figures(linear_table(12, codes=codes))
    backward = tuning.range_figures(linear_table(12, codes=codes, reverse=True))
    for name in ("f_min_ghz", "f_max_ghz", "overlap_min_pct", "fine_lsb_mhz", "band_step_ps", "fine_range_ps"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)
    assert backward["band_1ghz"] == 11 - forward["band_1ghz"]


def test_smallest_step_finds_a_reversal():
    table = linear_table(2, codes=(0, 15, 16, 255))
    assert tuning.smallest_step(table, 0) > 0
    table[(0, 16)] = table[(0, 15)] * 1.0001
    assert tuning.smallest_step(table, 0) < 0


# SPEED AS THE BAND WORD'S TOP BIT

CODES = tuple(range(0, 256, 16)) + (255,)


def two_speeds(slow, fast):
    """Band words 0..31 (SPEED 0) and 32..63 (SPEED 1), each a linear_table(32) made with the
    keyword arguments in slow and fast."""
    table = {}
    for speed, arguments in ((0, slow), (1, fast)):
        for (band, code), hertz in linear_table(32, codes=CODES, **arguments).items():
            table[(32 * speed + band, code)] = hertz
    return table


SLOW = dict(base=0.75e-9, band_step=60e-12, fine_range=120e-12)
FAST = dict(base=0.55e-9, band_step=60e-12, fine_range=90e-12)


def test_speed_ranges_ends_and_overlap():
    table = two_speeds(SLOW, FAST)
    figures = tuning.figures(table)
    # ends: SPEED 0 band 31 code 255, SPEED 1 band 0 code 0
    assert figures["f_min_ghz"] == pytest.approx(1 / (0.75 + 31 * 0.06 + 0.12), rel=1e-9)
    assert figures["f_max_ghz"] == pytest.approx(1 / 0.55, rel=1e-9)
    assert figures["s0_f_max_ghz"] == pytest.approx(1 / 0.75, rel=1e-9)
    assert figures["s1_f_min_ghz"] == pytest.approx(1 / (0.55 + 31 * 0.06 + 0.09), rel=1e-9)
    # the two SPEED ranges overlap from SPEED 1's bottom to SPEED 0's top
    low = (1 / (0.75 + 31 * 0.06 + 0.12), 1 / 0.75)
    high = (1 / (0.55 + 31 * 0.06 + 0.09), 1 / 0.55)
    expected = 100 * (low[1] - high[0]) / (low[1] - low[0])
    assert figures["speed_overlap_pct"] == pytest.approx(expected, rel=1e-9)


def test_band_overlap_is_the_worst_of_both_speed_ranges_in_either_order():
    # a band step of 60 ps against 120 ps of fine range overlaps more than against 90 ps
    slow_wide = tuning.figures(two_speeds(SLOW, FAST))
    fast_wide = tuning.figures(two_speeds(dict(SLOW, fine_range=90e-12), dict(FAST, fine_range=120e-12)))
    for figures in (slow_wide, fast_wide):
        assert figures["s0_overlap_min_pct"] != pytest.approx(figures["s1_overlap_min_pct"], rel=0.05)
        assert figures["overlap_min_pct"] == min(figures["s0_overlap_min_pct"], figures["s1_overlap_min_pct"])
    assert slow_wide["overlap_min_pct"] == slow_wide["s1_overlap_min_pct"]
    assert fast_wide["overlap_min_pct"] == fast_wide["s0_overlap_min_pct"]
    # the hand-over from SPEED 0's slowest band to SPEED 1's fastest is no pair of bands
    assert slow_wide["overlap_min_pct"] > 0


def test_fine_figures_are_the_worst_of_both_speed_ranges_in_either_order():
    one = tuning.figures(two_speeds(SLOW, FAST))
    other = tuning.figures(two_speeds(dict(SLOW, fine_range=90e-12), dict(FAST, fine_range=120e-12)))
    # df/dcode = f^2 * dT/dcode at 1.0 GHz: 120 ps / 255 gives 0.47 MHz, 90 ps / 255 0.35 MHz
    assert one["s0_fine_lsb_mhz"] == pytest.approx(120 / 255, rel=0.03)
    assert one["s1_fine_lsb_mhz"] == pytest.approx(90 / 255, rel=0.03)
    assert one["fine_lsb_mhz"] == one["s0_fine_lsb_mhz"]
    assert other["fine_lsb_mhz"] == other["s1_fine_lsb_mhz"]
    assert one["step_ratio"] == pytest.approx(60 / 90, rel=1e-6)
    assert other["step_ratio"] == pytest.approx(60 / 90, rel=1e-6)
    assert one["s0_step_ratio"] == pytest.approx(0.5, rel=1e-6)
    # band words name SPEED as the top bit
    assert 32 <= one["s1_band_1ghz"] < 64
    assert 0 <= one["s0_band_1ghz"] < 32


def test_a_speed_range_without_the_target_has_no_fine_figures():
    # SPEED 0 here spans 0.37 .. 0.83 GHz
    table = two_speeds(dict(SLOW, base=1.2e-9), FAST)
    figures = tuning.figures(table)
    assert "s0_fine_lsb_mhz" not in figures and "s1_fine_lsb_mhz" in figures
    assert tuning.nearest_words(table) == {1: figures["s1_band_1ghz"]}
    both = tuning.nearest_words(two_speeds(SLOW, FAST))
    assert set(both) == {0, 1} and both[1] >= 32


def test_fine_curve_is_taken_with_speed_high_where_it_holds_the_target():
    assert tuning.fine_word(two_speeds(SLOW, FAST)) >= 32
    assert tuning.fine_word(two_speeds(SLOW, dict(FAST, base=1.1e-9))) < 32
    # SPEED low's band nearest 1.0 GHz without its fine curve: SPEED high's figures alone
    table = {key: value for key, value in two_speeds(SLOW, FAST).items()
             if key[0] >= 32 or key[1] in (0, 255)}
    figures = tuning.figures(table)
    assert "s0_fine_lsb_mhz" not in figures
    assert figures["fine_lsb_mhz"] == figures["s1_fine_lsb_mhz"]
    # SPEED high's without its fine curve fails
    table = {key: value for key, value in two_speeds(SLOW, FAST).items()
             if key[0] < 32 or key[1] in (0, 255)}
    with pytest.raises(MeasureError):
        tuning.figures(table)


def test_no_speed_range_holding_the_target_fails():
    table = two_speeds(dict(SLOW, base=1.2e-9), dict(FAST, base=1.1e-9))
    with pytest.raises(MeasureError):
        tuning.figures(table)
    with pytest.raises(MeasureError):
        tuning.nearest_words(table)


def test_garbled_band_words_fail():
    table = two_speeds(SLOW, FAST)
    table[(64, 0)] = 1e9
    with pytest.raises(MeasureError):
        tuning.figures(table)
    # SPEED 1 without all of SPEED 0's bands
    table = {key: value for key, value in two_speeds(SLOW, FAST).items() if key[0] != 31}
    with pytest.raises(MeasureError):
        tuning.figures(table)
    with pytest.raises(MeasureError):
        tuning.speed_overlap_pct(linear_table(12))


# PLOT

def test_plot_is_a_small_png(tmp_path):
    paths = []
    for corner, scale in (("tt", 1.0), ("slow", 1.42)):
        path = tmp_path / f"{corner}.csv"
        tuning.write_table(str(path), linear_table(32, base=0.63e-9 * scale, codes=(0, 128, 255)))
        paths.append(str(path))
    out = tmp_path / "tuning.png"
    tuning.plot(str(out), paths)
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) <= 120_000


# EN STOPS THE RING

def test_standby_counts_crossings_either_side_of_en_falling(tmp_path):
    # a 1 ns square-ish wave until 10.2 ns, then held high; 0.5 mA running, 2 uA stopped
    t = np.linspace(0, 20e-9, 40001)
    running = t < 10.2e-9
    v = np.where(running, 0.9 + 0.9 * np.sin(2 * np.pi * t / 1e-9), 1.8)
    i = np.where(running, -0.5e-3, -2e-6)
    path = tmp_path / "standby.dat"
    write_wave(path, t, [v, i])
    on, off, idd = tuning.standby(str(path), 0.9, 10.2e-9, 13e-9)
    assert on == 20  # a rise and a fall a period, 10 periods (the start at 0.9 V is no crossing)
    assert off == 0
    assert idd == pytest.approx(2e-6, rel=1e-3)
    # a ring that keeps running after EN falls
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 1e-9)
    write_wave(path, t, [v, i])
    on, off, _ = tuning.standby(str(path), 0.9, 10.2e-9, 13e-9)
    assert off == 14


def test_standby_with_times_outside_the_run_or_a_missing_file_fails(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    path = tmp_path / "short.dat"
    write_wave(path, t, [0.9 + 0 * t, -1e-6 + 0 * t])
    with pytest.raises(MeasureError):
        tuning.standby(str(path), 0.9, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        tuning.standby(str(path), 0.9, 6e-9, 5e-9)
    with pytest.raises(MeasureError):
        tuning.standby(str(tmp_path / "none.dat"), 0.9, 1e-9, 2e-9)
