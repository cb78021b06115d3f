import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
N = 16
BLOCK = 16


def build(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "watch.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/frequency_watch_bench.sv"),
                    str(ROOT / "rtl/frequency_watch.sv")], check=True, capture_output=True, text=True)
    return binary


def run_bench(tmp_path, rows):
    """rows of (watching, N, count); returns the loss flag after each rising edge."""
    binary = build(tmp_path)
    path = tmp_path / "vectors.txt"
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"], check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out and "unknown" not in out and "reset 0" in out, result.stdout + result.stderr
    flags = [int(line.split()[1]) for line in out if line.startswith("lost ")]
    assert len(flags) == len(rows)
    return flags


def watched(counts, divide=N, idle=3):
    """idle cycles with the watch off, then the counts with it on."""
    return [(0, divide, divide)] * idle + [(1, divide, c) for c in counts]


def flagged(flags, idle=3):
    """Cycles, counted from the watch's start, after which the flag is high."""
    return [i - idle for i, flag in enumerate(flags) if flag]


def test_on_frequency_never_flagged(tmp_path):
    assert flagged(run_bench(tmp_path, watched([N] * (4 * BLOCK)))) == []


def test_first_block_one_count_short_is_not_lost(tmp_path):
    # a DCO on N fref whose first block reads one count short (16 N - 1): 1/256 off, not 1/16;
    # a first block of 15 counts read 15 N - 1 and flagged it
    for short_at in (0, 7, 15):
        counts = [N] * (3 * BLOCK)
        counts[short_at] = N - 1
        assert flagged(run_bench(tmp_path, watched(counts))) == [], short_at


def test_limit_is_one_sixteenth_either_way(tmp_path):
    # 16 N + N is on the limit (kept); one count more or less than 16 N -/+ N is lost, fast or
    # slow, whichever comes first in the run
    for extra, lost in ((N, False), (N + 1, True), (-N, False), (-N - 1, True)):
        for first in (True, False):
            block = [N] * BLOCK
            block[5] += extra
            counts = block + [N] * BLOCK if first else [N] * BLOCK + block
            flags = flagged(run_bench(tmp_path, watched(counts)))
            want = [(BLOCK - 1) if first else (2 * BLOCK - 1)] if lost else []
            assert flags == want, (extra, first, flags)


def test_flag_is_one_cycle_after_each_off_block(tmp_path):
    # twice N fref (a harmonic lock): every block lost, the flag one cycle at each block's end
    assert flagged(run_bench(tmp_path, watched([2 * N] * (3 * BLOCK)))) == [15, 31, 47]


def test_blocks_start_when_the_watch_starts(tmp_path):
    # the watch off for 5 cycles mid-run empties the block; a short count before it is forgotten
    counts = [(1, N, N)] * 10 + [(1, N, 0)] + [(0, N, 0)] * 5 + [(1, N, N)] * BLOCK + [(1, N, N + 17)] + [(1, N, N)] * 15
    flags = run_bench(tmp_path, counts)
    assert [i for i, f in enumerate(flags) if f] == [10 + 1 + 5 + 2 * BLOCK - 1]


def test_divide_sets_the_target(tmp_path):
    # 20 counts of 12 a cycle: on frequency at N = 12, 1/5 off at N = 15 and at N = 20 (reads 12/20)
    assert flagged(run_bench(tmp_path, watched([12] * BLOCK, divide=12))) == []
    assert flagged(run_bench(tmp_path, watched([12] * BLOCK, divide=15))) == [15]
    assert flagged(run_bench(tmp_path, watched([20] * BLOCK, divide=12))) == [15]


def test_missing_or_garbled_vectors_fail(tmp_path):
    binary = build(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode != 0 and "no +vectors=" in result.stdout + result.stderr
    path = tmp_path / "garbled.txt"
    path.write_text("1 16 16\n1 16\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"], capture_output=True, text=True)
    assert result.returncode != 0 and "garbled" in result.stdout + result.stderr
