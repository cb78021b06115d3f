import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def divide(tmp_path, pairs):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "divider.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "divider_bench", "-o", str(binary),
                    str(ROOT / "tests/rtl/divider_bench.sv"), str(ROOT / "rtl/divider.sv")],
                   check=True, capture_output=True)
    args = [f"+count={len(pairs)}"]
    for i, (n, d) in enumerate(pairs):
        args += [f"+n{i}={n}", f"+d{i}={d}"]
    out = subprocess.run(["vvp", "-n", str(binary)] + args, check=True, capture_output=True, text=True).stdout
    assert "done" in out, out
    return [int(line.split()[3]) for line in out.splitlines() if line.startswith("quotient")]


def test_known_quotients(tmp_path):
    pairs = [(1000, 7), (7, 1000), (65535, 1), (2**32 - 1, 65535), (512 * 64 + 256, 512), (0, 3)]
    assert divide(tmp_path, pairs) == [142, 0, 65535, 65537, 64, 0]


def test_quotients_against_python(tmp_path):
    rng = random.Random(4)
    pairs = [(rng.randrange(2**32), rng.randrange(1, 2**16)) for _ in range(40)]
    pairs += [(rng.randrange(2**20), rng.randrange(1, 600)) for _ in range(20)]
    assert divide(tmp_path, pairs) == [n // d for n, d in pairs]
