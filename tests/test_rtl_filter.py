import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LSB = 16  # one fine LSB in the 4-fractional-bit code


def run_bench(tmp_path, rows):
    """Clocks loop_filter through (load, load_fine, load_integrator, error, kp, ki, gear) rows."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path / "vectors.txt"
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    binary = tmp_path / "filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/loop_filter_bench.sv"), str(ROOT / "rtl/loop_filter.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"],
                            check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out and "unknown" not in out, result.stdout + result.stderr
    states = [[int(x) for x in line.split()[1:]] for line in out if line.startswith("state")]
    reset = [[int(x) for x in line.split()[1:]] for line in out if line.startswith("reset")]
    assert len(states) == len(rows) and len(reset) == 1
    return reset[0], states


def fine(state):
    return state[0]


def code(state):
    return state[3]


def thermometer_agrees(state):
    value, ft, fb = state[0], state[1], state[2]
    units = bin(ft).count("1")
    return ft == (1 << units) - 1 and 16 * units + fb == value


def load(fine_code, integrator):
    return (1, round(fine_code * LSB), round(integrator * LSB), 0, 0, 0, 0)


def test_reset_state(tmp_path):
    reset, states = run_bench(tmp_path, [load(10, 10)])
    assert fine(reset) == 128 and code(reset) == 128 * LSB and thermometer_agrees(reset)
    assert fine(states[0]) == 10 and thermometer_agrees(states[0])


def test_late_div_lowers_the_code(tmp_path):
    kp = 1 << 14  # 0.25 fine LSB per error LSB
    rows = [load(128, 128), (0, 0, 0, 64, kp, 0, 0), (0, 0, 0, -64, kp, 0, 0),
            (0, 0, 0, 0, kp, 0, 0)]
    _, states = run_bench(tmp_path, rows)
    assert [code(s) for s in states] == [128 * LSB, 112 * LSB, 144 * LSB, 128 * LSB]
    assert [fine(s) for s in states] == [128, 112, 144, 128]
    assert all(thermometer_agrees(s) for s in states)


def test_integrator_steps_in_code_units(tmp_path):
    ki = 1 << 14  # 1/64 fine LSB per error LSB
    rows = [load(128, 128)] + [(0, 0, 0, 64, 0, ki, 0)] * 3 + [(0, 0, 0, -128, 0, ki, 0)]
    _, states = run_bench(tmp_path, rows)
    assert [code(s) // LSB for s in states] == [128, 127, 126, 125, 127]
    assert states[-1][4] == 127 << 20


def test_sigma_delta_mean_is_the_fraction(tmp_path):
    for fraction in (5, 11):
        rows = [load(100, 100 + fraction / 16)] + [(0, 0, 0, 0, 0, 0, 0)] * 64
        _, states = run_bench(tmp_path, rows)
        codes = [fine(s) for s in states[1:]]
        assert all(code(s) == 100 * LSB + fraction for s in states[1:])
        assert set(codes) == {100, 101}
        for start in range(0, 64, 16):
            assert sum(codes[start:start + 16]) == 16 * 100 + fraction


def test_gear_change_moves_the_code_by_less_than_one_lsb(tmp_path):
    kp, ki = 1117, 559
    rows = [load(150.5, 150.5)] + [(0, 0, 0, 3, kp, ki, 0)] * 8 + [(0, 0, 0, 3, kp, ki, 2)] * 8
    _, states = run_bench(tmp_path, rows)
    shift = code(states[9]) - code(states[8])
    assert abs(shift) < LSB
    before = [code(s) for s in states[1:9]]
    assert before[0] < 150.5 * LSB


def test_gear_scales_both_gains(tmp_path):
    kp, ki = 1 << 12, 1 << 14  # 1/16 and 1/64 fine LSB per error LSB
    rows = [load(150, 150), (0, 0, 0, 64, kp, ki, 0), load(150, 150), (0, 0, 0, 64, kp, ki, 2)]
    _, states = run_bench(tmp_path, rows)
    assert code(states[1]) == (150 - 4 - 1) * LSB
    assert code(states[3]) == (150 - 16 - 4) * LSB


def test_code_saturates_at_both_ends(tmp_path):
    kp, ki = 0xFFFF, 0xFFFF
    rows = [load(2, 2)] + [(0, 0, 0, 2047, kp, ki, 3)] * 3 + [(0, 0, 0, -2048, kp, ki, 3)] * 3
    _, states = run_bench(tmp_path, rows)
    assert [fine(s) for s in states[1:4]] == [0, 0, 0]
    assert [code(s) for s in states[1:4]] == [0, 0, 0]
    assert states[3][4] == 0
    assert [fine(s) for s in states[4:]] == [255, 255, 255]
    assert [code(s) for s in states[4:]] == [4095] * 3
    assert states[-1][4] == (1 << 28) - 1
    assert all(thermometer_agrees(s) for s in states)


def test_garbled_vectors_fail(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("0 0 nonsense\n")
    binary = tmp_path / "filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/loop_filter_bench.sv"), str(ROOT / "rtl/loop_filter.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "garbled" in result.stdout + result.stderr
