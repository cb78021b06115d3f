import os
import shutil
import subprocess
from pathlib import Path

import pytest

from adpll import loopbench, tdc

ROOT = Path(__file__).resolve().parents[1]
LOOKUP = [-60, -52, -44, -37, -30, -22, -15, -7, 0, 7, 15, 22, 30, 37, 44, 52, 60]
COUNTS = [3, 9, 5, 12, 7, 1, 14, 8, 10, 2, 15, 6, 11, 4, 13, 9]


def wrapper(tmp_path):
    """The loop bench's wrapper as loop::wrapper writes it, and the deck's pre-roll timing."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    words = {"WEIGHTS": "64'h4040404040404040", "LOOKUP": f"136'h{tdc.pack(LOOKUP, 8):034x}", "KP": "16'd1117",
             "KI": "16'd559", "BAND": "5'd9", "FINE": "12'd2056", "INTEGRATOR": "12'd2056", "BIN": "4'd5",
             "CLK_EN": "1'b1", "DIVIDE": "5'd20"}
    script = f"""source {ROOT / 'benches/lib/spice.tcl'}
source {ROOT / 'benches/lib/loop_decks.tcl'}
loop::wrapper {tmp_path / 'wrapper.sv'} {tmp_path / 'bench.logic'} {{{' '.join(f'{k} {v}' for k, v in words.items())}}}
puts "$loop::reset_end $loop::preroll_start $loop::preroll_pulses $loop::preroll_end"
puts [loop::ports_in]
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_VDD="1.8"))
    assert result.returncode == 0, result.stderr
    timing, ports = result.stdout.strip().split("\n")
    return [float(v) for v in timing.split()], ports.split()


def simulate(tmp_path):
    (reset_end, preroll_start, pulses, preroll_end), ports = wrapper(tmp_path)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "bench.vvp"
    sources = [tmp_path / "wrapper.sv", ROOT / "tests/rtl/loop_bench_driver.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_bench_driver", "-o", str(binary)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+reset_end={reset_end * 1e9}",
                             f"+preroll_start={preroll_start * 1e9}", f"+pulses={int(pulses)}",
                             f"+first_edge={preroll_end * 1e9}", "+cycles=24"],
                            check=True, capture_output=True, text=True, cwd=tmp_path)
    assert "done" in result.stdout, result.stdout + result.stderr
    return tmp_path / "bench.logic", ports


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("wrapper"))


def test_ports_in_the_wrappers_order(run):
    _, ports = run
    assert ports == ["REF_CLK", "1", "RESETB", "1", "LOAD", "1", "PRE", "1", "TC", "9", "TF", "16", "CNT", "6"]


def test_the_preroll_fills_the_tables_before_the_load(run):
    log, _ = run
    records = loopbench.read_log(str(log))
    assert len(records) == 24 and records[0]["load"] == 1 and records[1]["load"] == 0
    assert all(record["ready"] for record in records)


def test_each_line_holds_the_error_of_two_rises_before(run):
    # DIV in bin 5 throughout: the reading of rise k is the look-up entry of its count
    log, _ = run
    records = loopbench.read_log(str(log))
    errors, _ = loopbench.tracked(records)
    assert list(errors) == [LOOKUP[COUNTS[k % 16]] for k in range(1, 1 + errors.size)]
    # the two lines after the load hold no measurement of the loaded state
    assert records[1]["error"] == 0 and records[2]["error"] == 0
