import pytest

from adpll import presets
from adpll.waves import MeasureError

TC = 80e-12


def test_gain_words():
    # alpha 0.15, N 20, 1 ps per LSB, Tc 80 ps: kp = 0.15 * 1.25 ps / 20 ps
    kp_word, ki_word = presets.gain_words(0.009375)
    assert kp_word == 614
    assert ki_word == round(0.009375 / 32 * 2**20)
    with pytest.raises(MeasureError):
        presets.gain_words(1.5)


def test_fit_line_and_its_sign():
    codes = [0, 64, 128, 192, 255]
    periods = [1.0e-9 + 0.5e-12 * code for code in codes]
    t0, kt, worst = presets.fit_line(codes, periods)
    assert t0 == pytest.approx(1.0e-9)
    assert kt == pytest.approx(0.5e-12)
    assert worst < 1e-18
    with pytest.raises(MeasureError):
        presets.fit_line(codes, list(reversed(periods)))
    with pytest.raises(MeasureError):
        presets.fit_line([5], [1e-9])


def test_verilog_literals():
    words = presets.verilog({"weights": [64] * 8, "lookup": [-8] + [0] * 16, "kp": 0.009375,
                             "band": 9, "fine": 128.5, "divide": 20})
    assert words["WEIGHTS"] == "64'h4040404040404040"
    assert words["DIVIDE"] == "5'd20"
    assert words["LOOKUP"].endswith("f8")
    assert words["FINE"] == "12'd2056"
    assert words["BAND"] == "5'd9"
    with pytest.raises(MeasureError):
        presets.verilog({"weights": [64] * 8, "lookup": [0] * 17, "kp": 0.01, "band": 1, "fine": 300, "divide": 20})
    with pytest.raises(MeasureError):
        presets.verilog({"weights": [64] * 8, "lookup": [0] * 17, "kp": 0.01, "band": 1, "fine": 100, "divide": 21})


def test_fit_tangent_finds_the_code_and_the_local_slope():
    codes = [40, 100, 160, 220]
    periods = [9.3e-10 + 4e-13 * c - 2e-16 * c * c for c in codes]
    t0, kt, code, worst = presets.fit_tangent(codes, periods, 1e-9)
    assert 9.3e-10 + 4e-13 * code - 2e-16 * code * code == pytest.approx(1e-9, rel=1e-9)
    assert kt == pytest.approx(4e-13 - 4e-16 * code, rel=1e-6)
    assert t0 + kt * code == pytest.approx(1e-9, rel=1e-9)
    assert worst < 1e-18
    with pytest.raises(MeasureError):
        presets.fit_tangent(codes, periods[::-1], 1e-9)
    with pytest.raises(MeasureError):
        presets.fit_tangent(codes, periods, 2e-9)
    with pytest.raises(MeasureError):
        presets.fit_tangent(codes[:2], periods[:2], 1e-9)
