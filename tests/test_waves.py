import numpy as np
import pytest

from adpll import waves


def square(freq, duty=0.5, stop=20e-9, step=1e-12, rise=20e-12, vdd=1.8, delay=0.3e-9):
    t = np.arange(0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    v = np.where(phase < duty, vdd, 0.0)
    width = max(1, int(rise / step))
    kernel = np.ones(width) / width
    return t, np.convolve(v, kernel, mode="same")


def test_period_of_known_clock():
    t, v = square(1.25e9)
    assert waves.period(t, v, 0.9) == pytest.approx(0.8e-9, rel=1e-3)
    assert waves.frequency(t, v, 0.9) == pytest.approx(1.25e9, rel=1e-3)


def test_period_is_not_half_period():
    t, v = square(1.0e9)
    both = waves.crossings(t, v, 0.9, "both")
    rises = waves.crossings(t, v, 0.9, "rise")
    assert both.size == pytest.approx(2 * rises.size, abs=1)
    assert waves.period(t, v, 0.9) == pytest.approx(1e-9, rel=1e-3)


def test_rising_and_falling_edges_are_not_swapped():
    t, v = square(0.5e9, duty=0.3)
    rises = waves.crossings(t, v, 0.9, "rise")
    falls = waves.crossings(t, v, 0.9, "fall")
    first_fall_after = falls[falls > rises[0]][0]
    assert first_fall_after - rises[0] == pytest.approx(0.6e-9, rel=0.02)
    assert waves.duty(t, v, 0.9) == pytest.approx(0.3, abs=0.01)
    assert waves.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=0.01)


def test_too_few_edges_fail():
    t, v = square(0.1e9, stop=15e-9)
    with pytest.raises(waves.MeasureError):
        waves.period(t, v, 0.9)


def test_flat_signal_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.MeasureError):
        waves.period(t, np.zeros_like(t), 0.9)


def test_unknown_edge_fails():
    t, v = square(1e9)
    with pytest.raises(waves.MeasureError):
        waves.crossings(t, v, 0.9, "up")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 0\n1e-9 nonsense\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path)
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "missing.dat")


def test_wrdata_file_reads(tmp_path):
    t, v = square(1e9, stop=8e-9, step=5e-12)
    path = tmp_path / "wave.dat"
    np.savetxt(path, np.column_stack([t, v, t, 1.8 - v]))
    read_t, (a, b) = waves.load(path, columns=2)
    assert waves.period(read_t, a, 0.9) == pytest.approx(1e-9, rel=1e-3)
    with pytest.raises(waves.MeasureError):
        waves.load(path, columns=3)
