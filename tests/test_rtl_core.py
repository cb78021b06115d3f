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
FILL = 33  # falls from reset to the tables' first fill
SOURCES = ["clock_gate", "tap_select", "tdc_decode", "loop_tables", "loop_filter", "lock_detect", "loop_core"]
COLUMNS = "phase fine error selected code count lock lost ready band gear".split()


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("core") / "core.vvp"
    sources = [ROOT / "tests/rtl/loop_core_bench.sv"] + [ROOT / f"rtl/{name}.sv" for name in SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    return path


def run_bench(binary, delay, cycles, kp=KP, ki=KI, extra=()):
    lookup = tdc.lookup_from_thresholds(THRESHOLDS, STEP)
    result = subprocess.run(["vvp", "-n", str(binary), f"+delay={delay}", f"+cycles={cycles}",
                             f"+kp={kp}", f"+ki={ki}", f"+lookup={tdc.pack(lookup, 8):x}", *extra],
                            check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out, result.stdout + result.stderr
    if "+skip_reset" in extra:
        return {w.split()[0]: w.split()[1:] for w in out if w.startswith(("unknown", "misplaced"))}, None
    fields = {}
    rows = []
    for line in out:
        words = line.split()
        if words and words[0] == "cycle":
            rows.append([float(w) for w in words[2:]])
        elif words and words[0] in ("reset", "fill", "misplaced", "unknown", "loaded"):
            fields[words[0]] = [int(w) if w.lstrip("-").isdigit() else w for w in words[1:]]
    assert len(rows) == cycles
    return fields, dict(zip(COLUMNS, np.array(rows).T))


def alpha():
    return KP / 2**16 * DIVIDE * PERIOD_STEP / (STEP / 64)


def test_reset_and_fill(binary):
    fields, _ = run_bench(binary, LOCK, 4)
    assert fields["unknown"] == [0] and fields["misplaced"] == [0]
    band, fine, select, clock_enable, ready = fields["reset"]
    assert (band, fine, select, clock_enable, ready) == (0, 128, 1 << 4, 0, 0)
    assert fields["fill"] == [FILL]


def test_unknown_outputs_are_caught(binary):
    fields, _ = run_bench(binary, LOCK, 4, extra=["+skip_reset"])
    assert int(fields["unknown"][0]) > 0


def test_codes_move_on_the_second_fall_after_the_measured_edge(binary):
    # locked at the lock code, then DIV 2 Tc late from rise 10: the first fall after rise 10
    # takes the words, the second applies the code, and the error reported with it
    # (before the step the sigma-delta's dither moves DIV by a few ps, and the code by a step of
    # a sixteenth of an LSB or so; the step's correction is 2.2 LSB)
    _, rows = run_bench(binary, LOCK + 1.0, 16, extra=["+step=160", "+step_at=10"])
    moves = np.diff(rows["code"])
    assert np.all(np.abs(moves[:10]) <= 4) and moves[10] < -30
    assert np.all(np.abs(rows["error"][:11]) <= 8) and rows["error"][11] == 128
    assert rows["selected"][10] == 7 and rows["selected"][9] == 5


@pytest.mark.parametrize("step", [3 * STEP, -3 * STEP])
def test_phase_step_settles_like_the_model(binary, step):
    fields, rows = run_bench(binary, LOCK + step, 150)
    assert fields["misplaced"] == [0] and fields["unknown"] == [0]
    phase = rows["phase"]
    # first correction: a late DIV lowers the load
    assert np.sign(rows["error"][1]) == np.sign(step)
    assert np.sign(rows["fine"][1] - 128.5) == -np.sign(step)
    # settled: within a quarter step over the last 20 cycles, count N each cycle
    assert np.max(np.abs(phase[-20:])) < 0.25 * STEP
    assert np.all(rows["count"][1:] == DIVIDE)
    assert np.all(np.abs(rows["selected"][-20:] - 5) <= 1)
    # against the loop equation at latency 1.5 with the same alpha and beta
    model = zloop.step_response(alpha(), step, 60, beta=KI / 2**20 / (KP / 2**16), latency=1.5)
    assert np.max(np.abs(phase[:60] - model)) < 0.1 * abs(step)
    # one cycle of latency fits worse
    early = zloop.step_response(alpha(), step, 60, beta=KI / 2**20 / (KP / 2**16), latency=1.0)
    assert np.sqrt(np.mean((phase[:30] - model[:30]) ** 2)) < 0.8 * np.sqrt(np.mean((phase[:30] - early[:30]) ** 2))


def test_lock_comes_after_the_undershoot(binary):
    # the lock flag needs 16 cycles with a mean |e| of 0.25 Tc or less, judged on the readings
    _, rows = run_bench(binary, LOCK + 3 * STEP, 150)
    error = rows["error"]
    locked = np.flatnonzero(rows["lock"])
    assert locked.size and np.all(rows["lock"][locked[0]:] == 1) and not np.any(rows["lost"])
    # the line of cycle k shows the reading of rise k - 1, and the lock judged on the readings
    # up to the line before
    sizes = np.abs(error)
    windows = [k for k in range(17, len(error)) if np.sum(sizes[k - 16:k]) <= 256]
    assert locked[0] == windows[0]
    undershoot = int(np.argmin(error))
    assert error[undershoot] < -16 and locked[0] > undershoot + 16


def test_counter_on_its_retiming_edge_keeps_lock(binary):
    # the counter latches within 1 % of a DCO period of a DCO edge, either side at random: counts
    # of N - 1, N and N + 1, summing to 16 N +/- 1 over any 16 cycles
    _, rows = run_bench(binary, LOCK + 0.05 * STEP, 200, extra=["+count_phase=0.0", "+count_jitter=0.01"])
    counts = rows["count"][2:]
    assert set(counts) == {DIVIDE - 1, DIVIDE, DIVIDE + 1}
    locked = np.flatnonzero(rows["lock"])
    assert locked.size and locked[0] < 20 and np.all(rows["lock"][locked[0]:] == 1)


def test_gear_shift_holds_the_codes_and_moves_none(binary):
    # the wide gear from cycle 40 to 120 while settling from 2 Tc: each change refills the
    # tables (33 falls with every code held), and the code picks up from where it was held
    _, rows = run_bench(binary, LOCK + 2 * STEP, 200, extra=["+gear_at=40", "+gear_until=120"])
    for change in (40, 120):
        ready = rows["ready"][change:change + 40]
        held = np.flatnonzero(ready == 0)
        assert held.size == FILL - 1 and held[0] == 1
        start, stop = change + held[0], change + held[-1]
        assert np.all(rows["code"][start:stop + 1] == rows["code"][start])
        # the first update after the fill moves the code by a normal step, not by the
        # proportional term the old gear left in it
        moved = abs(rows["code"][stop + 1] - rows["code"][stop]) / 16
        assert moved <= abs(rows["error"][stop + 1]) * 2 * KP / 2**16 + 1
    assert np.max(np.abs(rows["phase"][-20:])) < 0.25 * STEP


def test_load_with_the_wide_gear_keeps_its_integrator(binary):
    # a load sets the gear with the tracking state; the refill it starts holds the codes, and the
    # integrator stays as loaded (a live gear change would move the code into it)
    fields, rows = run_bench(binary, LOCK + 1.0, 60, extra=["+load_integrator=2136", "+load_gear=1"])
    assert fields["loaded"] == [2056, 2136]
    assert rows["ready"][0] == 0 and rows["ready"][FILL] == 1
    assert np.all(rows["code"][:FILL] == 2056)
    # the first update after the fill starts from the loaded integrator, 5 LSB above the code
    moved = np.flatnonzero(np.diff(rows["code"]))
    assert rows["code"][moved[0] + 1] >= 2136 - 8


def test_run_low_holds_codes_and_sel(binary):
    # RUN low from rise 60 to rise 80 with the DCO 0.5 ps a period slow (which the integrator has
    # taken up) and DIV stepped 1.5 Tc late at rise 70: every code and SEL hold from the fall
    # after rise 60, the held code keeps the mean frequency, and the loop takes the step back
    # once RUN is high again
    _, rows = run_bench(binary, LOCK + 0.2 * STEP, 140,
                        extra=["+run_low_at=60", "+run_low_until=80", "+drift=0.5", "+step=120", "+step_at=70"])
    for name in ("code", "band"):
        assert np.all(rows[name][59:81] == rows[name][59]), name
    assert np.all(rows["selected"][59:80] == rows["selected"][59])
    # the sigma-delta dithers the held code: its mean over the hold is the code
    assert abs(np.mean(rows["fine"][60:76]) - rows["code"][59] / 16) <= 1 / 16
    assert abs(rows["phase"][69] - rows["phase"][60]) < 0.25 * STEP
    assert rows["lock"][59] == 1 and np.all(rows["lock"][60:81] == 0) and np.all(rows["error"][60:81] == 0)
    assert rows["phase"][79] - rows["phase"][60] > STEP
    assert rows["code"][81] < rows["code"][80] and rows["error"][81] >= 64
    assert np.max(np.abs(rows["phase"][-10:])) < 0.25 * STEP and rows["lock"][-1] == 1


def test_missing_arguments_fail(binary):
    result = subprocess.run(["vvp", "-n", str(binary), "+cycles=4"], capture_output=True, text=True)
    assert result.returncode != 0 and "no +delay=" in result.stdout + result.stderr
