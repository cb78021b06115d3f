import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COUNT_CYCLES = 32
SETTLE = 3


def build(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "freq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/freq_loop_bench.sv"),
                    str(ROOT / "rtl/freq_loop.sv"), str(ROOT / "rtl/divider.sv")],
                   check=True, capture_output=True, text=True)
    return binary


def correct(tmp_path, low, high, count, word=14, fine=2048, divide=16, count_hop=None):
    """Period step, then one correction; returns (dC, word, fine, failed, cycles)."""
    binary = build(tmp_path)
    args = [f"+low={low}", f"+high={high}", f"+count={count}", f"+count_hop={count if count_hop is None else count_hop}",
            f"+word={word}", f"+fine={fine}", f"+divide={divide}"]
    out = subprocess.run(["vvp", "-n", str(binary)] + args, check=True, capture_output=True, text=True).stdout
    assert "done" in out, out
    step = [line.split() for line in out.splitlines() if line.startswith("period_step")][0]
    result = [line.split() for line in out.splitlines() if line.startswith("corrected")][0]
    return int(step[1]), int(result[2]), int(result[4]), int(result[6]), int(result[8])


def expected_fine(fine, error, step):
    """16384 E / dC in 1/16 codes, down when the DCO counts fast (more load, longer period)."""
    return fine + (16384 * abs(error)) // step * (1 if error > 0 else -1)


def test_period_step_and_correction_either_way(tmp_path):
    # 17 against 16 counts a cycle at codes 64 and 192: dC = 256; 32 cycles at 17 with N = 16
    # count 32 over 16 N: E = 32, 16384 * 32 / 256 = 2048 sixteenths, 128 codes more load
    step, word, fine, failed, cycles = correct(tmp_path, 17, 16, 17, fine=1000)
    assert (step, word, fine, failed) == (256, 14, expected_fine(1000, 32, 256), 0) == (256, 14, 3048, 0)
    # slow by the same count: the code comes down by as much
    step, word, fine, failed, _ = correct(tmp_path, 17, 16, 15, fine=3000)
    assert (step, word, fine, failed) == (256, 14, 952, 0)


def test_correction_takes_thirteen_division_steps(tmp_path):
    # start, settling, 32 counts, then the division from 2 E in 13 steps and the apply
    *_, cycles = correct(tmp_path, 17, 16, 17, fine=1000)
    assert cycles == 1 + SETTLE + COUNT_CYCLES + 1 + 1 + 13 + 1


def test_quotient_rounds_down_like_the_long_division(tmp_path):
    # dC = 3 * 256 = 768 (counts 19 against 16), E = 32: 16384 * 32 / 768 = 682.67 -> 682
    step, word, fine, failed, _ = correct(tmp_path, 19, 16, 17, fine=100)
    assert (step, fine, failed) == (768, 100 + 682, 0)


def test_out_of_range_hops_toward_the_target(tmp_path):
    # fast beyond the fine range: one band up (more load), a new count there at mid code
    step, word, fine, failed, _ = correct(tmp_path, 17, 16, 17, fine=3000, count_hop=16)
    assert (word, fine, failed) == (15, 2048, 0)
    # slow beyond it: one band down
    step, word, fine, failed, _ = correct(tmp_path, 17, 16, 15, fine=1000, count_hop=16)
    assert (word, fine, failed) == (13, 2048, 0)


def test_correction_of_8192_or_more_hops_without_dividing(tmp_path):
    # 2 E >= dC: E = 32 * 8 = 256 against dC = 256, a correction of 16384 sixteenths
    step, word, fine, failed, _ = correct(tmp_path, 17, 16, 24, fine=2048, count_hop=16)
    assert (word, fine, failed) == (15, 2048, 0)


def test_no_band_left_fails(tmp_path):
    # fast at band 31 and still out of range: the fine code goes to its end and the block fails
    step, word, fine, failed, _ = correct(tmp_path, 17, 16, 17, word=31, fine=3000)
    assert (word, fine, failed) == (31, 4095, 1)


def test_missing_plusargs_fail(tmp_path):
    binary = build(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary), "+low=17"], capture_output=True, text=True)
    assert result.returncode != 0 and "missing plusarg" in result.stdout + result.stderr
