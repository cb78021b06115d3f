import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = """
module adpll_logic (
    input  logic REF_CLK, input logic RESETB, input logic [8:0] TC, input logic [15:0] TF,
    input  logic [5:0] CNT, output logic [4:0] BAND, output logic SPEED, output logic [14:0] FT,
    output logic [3:0] FB, output logic DCO_EN, output logic [4:0] DIV_N, output logic DIV_RSTB,
    output logic [7:0] SEL, output logic [4:0] CTRIM, output logic [31:0] TRIM,
    output logic [2:0] SLOPE, output logic CLK_EN, input logic REG_WE, input logic [3:0] REG_ADDR,
    input  logic [15:0] REG_WDATA, output logic [15:0] REG_RDATA, output logic LOCK,
    output logic CAL_DONE, output logic CAL_FAIL, input logic STBY_REQ, output logic STBY_ACK);
  assign {BAND, SPEED, FT, FB, DCO_EN, DIV_N, DIV_RSTB, SEL, CTRIM, SLOPE, CLK_EN, REG_RDATA, LOCK,
          CAL_DONE, CAL_FAIL, STBY_ACK} = '0;
  %s
endmodule
"""


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reset_count(tmp_path, trim):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    fake = tmp_path / "fake.sv"
    fake.write_text("`timescale 1ns / 1ps\n" + PORTS % trim)
    binary = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_bench", "-o", str(binary),
                    str(ROOT / "tests/logic/reset_bench.sv"), str(fake)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    return out


def test_reset_bench_counts_each_unknown_bit(tmp_path):
    out = reset_count(tmp_path, "assign TRIM = {28'd0, 4'bx1x0};")
    assert "reset_unknowns = 2" in out
    assert "unknown TRIM[1]" in out and "unknown TRIM[3]" in out


def test_reset_bench_passes_known_outputs(tmp_path):
    assert "reset_unknowns = 0" in reset_count(tmp_path, "assign TRIM = '0;")


def test_codes_unpack_in_the_wrapper_order():
    cases = load("logic_cases", ROOT / "benches/logic_cases.py")
    assert sum(width for _, width in cases.FIELDS) == 85
    word = 1 | (0b10110 << 2) | (0x7F << 7) | (5 << 22) | (1 << 31) | (0x10 << 32) | (0x8 << 77) | (1 << 84)
    codes = cases.unpack(word)
    assert codes["DCO_EN"] == 1 and codes["SPEED"] == 0 and codes["BAND"] == 0b10110
    assert codes["FT"] == 0x7F and codes["FB"] == 5 and codes["DIV_RSTB"] == 1 and codes["SEL"] == 0x10
    assert codes["SLOPE"] == 0 and codes["CLK_EN"] == 1 and codes["STBY_ACK"] == 1
