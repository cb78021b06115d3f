import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adpll import zloop

ROOT = Path(__file__).resolve().parents[1]
N = 20
TC = 64           # one coarse step in error units
WINDOW = 16


def run_bench(tmp_path, rows):
    """rows of (restart, sample, error, saturated, count, N); returns (lock, lock_lost) after each."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path / "vectors.txt"
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    binary = tmp_path / "lock.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/lock_detect_bench.sv"),
                    str(ROOT / "rtl/lock_detect.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"], check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out and "unknown" not in out and "reset 0 0" in out, result.stdout + result.stderr
    states = [tuple(int(x) for x in line.split()[1:]) for line in out if line.startswith("state")]
    assert len(states) == len(rows)
    return states


def samples(errors, counts=None, saturated=None, divide=N):
    counts = [divide] * len(errors) if counts is None else counts
    saturated = [0] * len(errors) if saturated is None else saturated
    return [(0, 1, int(round(e)), s, c, divide) for e, c, s in zip(errors, counts, saturated)]


def first(states, flag=0):
    hits = [i for i, state in enumerate(states) if state[flag]]
    return hits[0] if hits else None


def test_lock_after_sixteen_good_cycles(tmp_path):
    # 0.25 Tc exactly is in; the lock comes with the sixteenth sample
    states = run_bench(tmp_path, samples([16, -16] * 12))
    assert first(states) == WINDOW - 1
    assert all(state == (1, 0) for state in states[WINDOW - 1:])


def test_mean_just_over_a_quarter_refused(tmp_path):
    states = run_bench(tmp_path, samples([17, -16] * 12))
    assert first(states) is None


def test_step_undershoot_is_not_lock(tmp_path):
    # a 3 Tc step at alpha 0.15 and latency 1.5: the signed mean over 16 cycles enters the lock
    # window while the errors still swing through the undershoot; the mean of |e| does not
    errors = zloop.step_response(0.15, 3 * TC, 140, latency=1.5)
    states = run_bench(tmp_path, samples(errors))
    signed = [i for i in range(WINDOW - 1, errors.size) if abs(np.mean(errors[i - WINDOW + 1:i + 1])) <= TC / 4]
    absolute = [i for i in range(WINDOW - 1, errors.size)
                if np.sum(np.abs(np.round(errors[i - WINDOW + 1:i + 1]))) <= WINDOW * TC / 4]
    assert signed and absolute and signed[0] < absolute[0] - 10
    assert np.min(errors[:signed[0] + 1]) < -TC / 4    # the undershoot lies in the signed window
    assert first(states) == absolute[0]
    assert not any(state[0] for state in states[:absolute[0]])


def test_count_within_one_of_sixteen_n(tmp_path):
    # REF on the counter's retiming edge: one cycle's count moves to the next, N + 1 then N - 1,
    # and a window can hold an unpaired one at either end: 16 N + 1 and 16 N - 1 both lock
    for divide in (12, 20):
        for extra in (+1, -1):
            counts = [divide] * 40
            counts[20] = divide + extra
            counts[25], counts[26] = divide + 1, divide - 1
            states = run_bench(tmp_path, samples([3] * 40, counts, divide=divide))
            assert first(states) == WINDOW - 1
            assert all(state[0] for state in states[WINDOW - 1:])


def test_count_two_off_refused(tmp_path):
    for extra in (+2, -2):
        counts = [N] * 15 + [N + extra] + [N] * 8
        states = run_bench(tmp_path, samples([0] * 24, counts))
        # the window holding the odd count ends at sample 30; before it closes nothing locks
        assert first(states) is None


def test_budgeted_jitter_holds_lock(tmp_path):
    # 8.7 ps rms against 80 ps steps: 7 64ths rms; single cycles pass 0.25 Tc about 2 % of the time
    generator = random.Random(11)
    errors = [generator.gauss(0, 8.7 / 80 * TC) for _ in range(600)]
    states = run_bench(tmp_path, samples(errors))
    assert sum(abs(e) > TC / 4 for e in errors) > 5
    assert first(states) == WINDOW - 1
    assert all(state == (1, 0) for state in states[WINDOW - 1:])


def test_loss_on_the_mean_above_three_quarters(tmp_path):
    # locked at 0, then a 2 Tc step: the window's sum passes 16 * 48 after 7 samples of 128
    rows = samples([0] * 20 + [128] * 10)
    states = run_bench(tmp_path, rows)
    assert first(states) == WINDOW - 1
    assert first(states, 1) == 20 + 6
    assert states[20 + 5] == (1, 0) and states[20 + 6] == (0, 1)
    # held at 0.7 Tc the lock stays
    states = run_bench(tmp_path, samples([0] * 20 + [45] * 30))
    assert all(state == (1, 0) for state in states[WINDOW - 1:])


def test_loss_on_four_saturated_cycles(tmp_path):
    errors = [0] * 20 + [10] * 6
    three = run_bench(tmp_path, samples(errors, saturated=[0] * 20 + [1, 1, 1, 0, 1, 1]))
    four = run_bench(tmp_path, samples(errors, saturated=[0] * 20 + [1, 1, 1, 1, 0, 0]))
    assert all(state == (1, 0) for state in three[WINDOW - 1:])
    assert first(four, 1) == 23 and four[22] == (1, 0) and four[-1] == (0, 1)


def test_restart_and_relock_clear_the_loss(tmp_path):
    rows = samples([0] * 20 + [128] * 8 + [0] * 40)
    states = run_bench(tmp_path, rows)
    lost = first(states, 1)
    relocked = next(i for i in range(lost, len(states)) if states[i][0])
    # the loss empties the window: lock again takes 16 new samples, and clears the loss flag
    assert lost == 26 and relocked == lost + WINDOW and states[relocked] == (1, 0)
    assert all(state == (0, 1) for state in states[lost:relocked])
    rows = samples([0] * 20) + [(1, 0, 0, 0, N, N)] + samples([0] * 20)
    states = run_bench(tmp_path, rows)
    assert states[20] == (0, 0) and first(states[21:]) == WINDOW - 1
    # samples skipped while the loop is not sampled leave the window as it was
    rows = samples([0] * 10) + [(0, 0, 900, 1, 0, N)] * 5 + samples([0] * 6)
    states = run_bench(tmp_path, rows)
    assert first(states) == 10 + 5 + 5


def test_garbled_vectors_fail(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("0 1 nonsense\n")
    binary = tmp_path / "lock.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/lock_detect_bench.sv"),
                    str(ROOT / "rtl/lock_detect.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"], capture_output=True, text=True)
    assert result.returncode != 0 and "garbled" in result.stdout + result.stderr
