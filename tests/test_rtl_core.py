import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adpll import tdc, zloop

ROOT = Path(__file__).resolve().parents[1]
STEP = 80.0  # ps, as in the bench
LOCK = 4.5 * STEP
DIVIDE = 20
PERIOD_STEP = 0.55
KP = 1117  # alpha 0.15: kp = 0.15 * (80 / 64) / (20 * 0.55) = 0.01705, times 2^16
KI = 559   # kp / 32, times 2^20
THRESHOLDS = [(-0.7 + 1.4 * i / 15) * STEP for i in range(16)]


def run_bench(tmp_path, delay, cycles, extra=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    lookup = tdc.lookup_from_thresholds(THRESHOLDS, STEP)
    packed = sum((r & 0xFF) << (8 * c) for c, r in enumerate(lookup))
    binary = tmp_path / "core.vvp"
    sources = [ROOT / "tests/rtl/loop_core_bench.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_core_bench", "-o", str(binary)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+delay={delay}", f"+cycles={cycles}",
                             f"+kp={KP}", f"+ki={KI}", f"+lookup={packed:x}", *extra],
                            check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out, result.stdout + result.stderr
    fields = {}
    cycles_seen = []
    for line in out:
        words = line.split()
        if words and words[0] == "cycle":
            cycles_seen.append([float(w) for w in words[2:]])
        elif words and words[0] in ("reset", "misplaced", "unknown"):
            fields[words[0]] = words[1:]
    assert len(cycles_seen) == cycles
    return fields, np.array(cycles_seen)


def test_reset_leaves_no_unknown_output(tmp_path):
    fields, _ = run_bench(tmp_path, LOCK, 4)
    assert fields["unknown"] == ["0"]
    band, fine, select, clock_enable = [int(w) for w in fields["reset"]]
    assert (band, fine, select, clock_enable) == (0, 128, 1 << 4, 0)


def test_unknown_outputs_are_caught(tmp_path):
    fields, _ = run_bench(tmp_path, LOCK, 4, ["+skip_reset"])
    assert int(fields["unknown"][0]) > 0


@pytest.mark.parametrize("step", [3 * STEP, -3 * STEP])
def test_phase_step_settles_like_the_model(tmp_path, step):
    fields, rows = run_bench(tmp_path, LOCK + step, 150)
    phase, fine, error, selected, code, count = rows.T
    assert fields["misplaced"] == ["0"] and fields["unknown"] == ["0"]

    # first correction: a late DIV lowers the load
    assert np.sign(error[0]) == np.sign(step)
    assert np.sign(fine[1] - 128.5) == -np.sign(step)

    # settled: within a quarter step over the last 20 cycles, count N each cycle
    assert np.max(np.abs(phase[-20:])) < 0.25 * STEP
    assert np.all(count[2:] == DIVIDE)
    assert np.all(np.abs(selected[-20:] - 5) <= 1)

    # against the loop equation with the same alpha and beta
    alpha = KP / 2**16 * DIVIDE * PERIOD_STEP / (STEP / 64)
    model = zloop.step_response(alpha, step, 60, beta=KI / 2**20 / (KP / 2**16))
    assert np.max(np.abs(phase[:60] - model)) < 0.1 * abs(step)
