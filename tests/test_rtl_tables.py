import re
import shutil
import subprocess
from pathlib import Path

import pytest

from adpll import tdc

ROOT = Path(__file__).resolve().parents[1]
WEIGHTS = [60, 70, 64, 58, 66, 72, 61, 255]
LOOKUP = [-60, -52, -44, -37, -30, -22, -15, -7, 0, 7, 15, 22, 30, 37, 44, 52, 60]
KP, KI, KP_NEXT = 1117, 35, 40000
FILL = 33  # falls from the change to ready: 5 offset steps, 25 entries, two pipeline steps


def run_bench(tmp_path, weights=WEIGHTS, lookup=LOOKUP, kp=KP, ki=KI, kp_next=KP_NEXT, extra=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "tables.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/loop_tables_bench.sv"),
                    str(ROOT / "rtl/loop_tables.sv"), str(ROOT / "rtl/clock_gate.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+weights={tdc.pack(weights, 8):x}",
                             f"+lookup={tdc.pack(lookup, 8):x}", f"+kp={kp}", f"+ki={ki}", f"+kp_next={kp_next}",
                             *extra], capture_output=True, text=True)
    return result


def parse(result):
    out = result.stdout.split("\n")
    assert result.returncode == 0 and "done" in out, result.stdout + result.stderr
    fills, middles, fines = {}, {}, {}
    for line in out:
        match = re.match(r"(\w+) ready after (\d+) falls, (\d+) gear shifts, unknown (\d)$", line)
        if match:
            fills[match[1]] = (int(match[2]), int(match[3]), int(match[4]))
        words = line.split()
        if len(words) == 6 and words[1] == "middle":
            middles.setdefault(words[0], []).append([int(w) for w in words[3:]])
        if len(words) == 5 and words[1] == "fine":
            fines.setdefault(words[0], []).append([int(w) for w in words[3:]])
    return out, fills, middles, fines


def expected(kp, ki, wide, weights=WEIGHTS, lookup=LOOKUP):
    """Entries in 2^-21 of a fine LSB per unit of twice the error: (16 kp + ki) and ki times the
    value, with both gains doubled in the wide gear."""
    kp, ki = kp << wide, ki << wide
    clamp = lambda v: max(min(v, 2**31 - 1), -(2**31 - 1))
    middles = [[v, clamp((16 * kp + ki) * v), ki * v] for v in tdc.offsets(weights)]
    fines = [[clamp((16 * kp + ki) * 2 * r), ki * 2 * r] for r in lookup[1:16]]
    return middles, fines


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return parse(run_bench(tmp_path_factory.mktemp("tables")))


def test_fill_time_and_gear_shift(bench):
    out, fills, _, _ = bench
    assert "reset ready 0" in out
    # the first fill after reset, the gear change (one shift pulse), a fill restarted by a second
    # change of kp ten falls in (counted from that change), and N alone
    assert fills == {"first": (FILL, 0, 0), "wide": (FILL, 1, 0), "restarted": (FILL, 0, 0),
                     "divide": (FILL, 0, 0)}
    assert "divide used 12" in out


def test_offsets_are_twice_the_middles_from_bin_5(bench):
    _, _, middles, _ = bench
    offsets = [row[0] for row in middles["first"]]
    # bin 5's middle (64 + 70 + 64 + 58 + 66 / 2 from tap 0) against bins 0, 4, 6 and 9
    assert offsets[5] == 0
    assert offsets[4] == -(66 + 58)
    assert offsets[6] == 66 + 72
    assert offsets[0] == -(2 * (60 + 70 + 64 + 58) + 66 + 64)
    assert offsets[9] == 66 + 2 * (72 + 61 + 255) + 64
    assert offsets == tdc.offsets(WEIGHTS)


@pytest.mark.parametrize("label, kp, wide", [("first", KP, 0), ("wide", KP, 1), ("restarted", KP_NEXT + 1, 1)])
def test_tables_hold_the_products(bench, label, kp, wide):
    _, _, middles, fines = bench
    want_middles, want_fines = expected(kp, KI, wide)
    assert middles[label] == want_middles
    assert fines[label] == want_fines


def test_large_products_clamp(tmp_path):
    # gains at their top in the wide gear times the offsets of bins 255 wide pass 2^31
    widest = [255] * 8
    out, _, middles, _ = parse(run_bench(tmp_path, weights=widest, kp=0xFFFF, kp_next=0xFFFE, ki=0xFFFF))
    assert middles["first"] == expected(0xFFFF, 0xFFFF, 0, widest)[0]
    assert middles["wide"] == expected(0xFFFF, 0xFFFF, 1, widest)[0]
    assert middles["wide"][9][1] == 2**31 - 1 and middles["wide"][0][1] == -(2**31 - 1)
    assert middles["wide"][9][2] == 2 * 0xFFFF * (255 + 6 * 255 + 64)


def test_missing_presets_fail(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "tables.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/loop_tables_bench.sv"),
                    str(ROOT / "rtl/loop_tables.sv"), str(ROOT / "rtl/clock_gate.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+kp=1"], capture_output=True, text=True)
    assert result.returncode != 0 and "no +weights=" in result.stdout + result.stderr
