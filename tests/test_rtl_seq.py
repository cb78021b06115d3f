import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRACK, CALIBRATE, LOCKED, SLEEP = 8, 9, 10, 12
WIDE_CYCLES = 48
SHIFT_CYCLES = 8


def run_bench(tmp_path, lock_after, relock, never=False):
    """Trace of (state, gear, clock_enable, locked) a cycle, split at the wake."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/seq_bench.sv"),
                    str(ROOT / "rtl/seq.sv"), str(ROOT / "rtl/frequency_watch.sv")],
                   check=True, capture_output=True, text=True)
    args = [f"+lock_after={lock_after}", f"+relock={relock}"] + (["+never_lock"] if never else [])
    out = subprocess.run(["vvp", "-n", str(binary)] + args, check=True, capture_output=True, text=True).stdout
    lines = out.splitlines()
    assert "done" in lines and "unknown" not in lines, out
    split = lines.index("phase wake")
    parse = lambda part: [tuple(int(w) for w in line.split()[3::2]) for part_line in [part] for line in part_line
                          if line.startswith("cycle ")]
    return parse(lines[:split]), parse(lines[split:])


def tracking(trace):
    """The last tracking run: (index of its first cycle, its rows up to and including LOCKED)."""
    starts = [i for i in range(1, len(trace)) if trace[i][0] == TRACK and trace[i - 1][0] != TRACK]
    start = starts[-1]
    end = next(i for i in range(start, len(trace)) if trace[i][0] != TRACK)
    return start, trace[start:end + 1]


def shift_and_lock(trace):
    start, rows = tracking(trace)
    shift = next(i for i, row in enumerate(rows) if row[1] == 0)
    assert rows[-1][0] == LOCKED and rows[-1][3] == 1
    return shift, len(rows) - 1


def test_shift_comes_with_the_wide_gear_lock(tmp_path):
    # the loop path locks 20 cycles into tracking: the gear shifts then, not at 48 cycles, and
    # LOCKED follows once a LOCK is read more than 8 cycles after the shift
    start_up, wake = run_bench(tmp_path, lock_after=20, relock=0)
    for trace in (start_up, wake):
        shift, lock = shift_and_lock(trace)
        assert shift == 20 + 1
        assert lock == shift + SHIFT_CYCLES + 1
        assert trace[-1][2] == 1   # CLK_EN at lock


def test_lock_read_after_the_refill_empties_the_window(tmp_path):
    # a shift whose refill clears LOCK for 49 cycles: LOCKED waits for the LOCK after it (the
    # bench's LOCK sees the new gear a cycle after the shift, and LOCKED comes a cycle later)
    _, wake = run_bench(tmp_path, lock_after=20, relock=49)
    shift, lock = shift_and_lock(wake)
    assert shift == 21 and lock == shift + 49 + 2


def test_shift_at_48_cycles_without_lock(tmp_path):
    # no LOCK in the wide gear before 48 cycles: the shift comes at 48 as before
    _, wake = run_bench(tmp_path, lock_after=60, relock=0)
    shift, lock = shift_and_lock(wake)
    assert shift == WIDE_CYCLES + 1 and lock == 60 + 1


def test_no_lock_before_calibration_or_without_the_loop(tmp_path):
    start_up, wake = run_bench(tmp_path, lock_after=20, relock=0, never=True)
    # the tracking before calibration shifts at 48 cycles whatever LOCK says, and without
    # LOCK the sequencer never claims lock or raises CLK_EN
    first = next(i for i in range(1, len(start_up)) if start_up[i][0] == TRACK)
    rows = start_up[first:]
    assert next(i for i, row in enumerate(rows) if row[1] == 0) == WIDE_CYCLES + 1
    assert not any(row[3] or row[2] for row in start_up + wake)


def test_standby_takes_the_wide_gear_while_asleep(tmp_path):
    # the gear moves to wide as the standby begins, so the loop path's tables refill while the
    # loop is frozen, and it stays wide through the wake's restart into tracking
    _, wake = run_bench(tmp_path, lock_after=20, relock=0)
    sleep = [i for i, row in enumerate(wake) if row[0] == SLEEP]
    assert sleep and wake[sleep[0] - 1] == (LOCKED, 0, 1, 1) and all(wake[i][1] == 1 for i in sleep)
    start, rows = tracking(wake)
    assert all(row[1] == 1 for row in wake[sleep[1]:start + 1])


def test_missing_plusargs_fail(tmp_path):
    binary = tmp_path / "seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/seq_bench.sv"),
                    str(ROOT / "rtl/seq.sv"), str(ROOT / "rtl/frequency_watch.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+lock_after=3"], capture_output=True, text=True)
    assert result.returncode != 0 and "missing plusarg" in result.stdout + result.stderr
