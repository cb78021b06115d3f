import shutil
import subprocess
from pathlib import Path

import pytest

from adpll import tdc

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path_factory.mktemp("select") / "select.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/tap_select_bench.sv"),
                    str(ROOT / "rtl/tap_select.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out, result.stdout + result.stderr
    return [line.split() for line in out if line]


def one_hot(bin_):
    return 1 << (bin_ - 1)


def test_reset_selects_bin_5(lines):
    reset = [words for words in lines if words[0] == "reset"]
    assert reset == [["reset", "00010000"]]


def test_every_word_from_every_bin_as_the_decode(lines):
    # The one-hot word from TC alone must equal the decode's next bin, which the model gives.
    rows = [[int(w) for w in words[1:]] for words in lines if words[0] == "select" and words[1] == "0"]
    assert len(rows) == 8 * 512
    for _, selected, word, sel in rows:
        levels = [(word >> i) & 1 for i in range(tdc.TAPS)]
        expected = tdc.decode(levels, [0] * 16, selected, [64] * 8, [0] * 17).next_bin
        assert sel == one_hot(expected), (selected, format(word, "09b"), format(sel, "08b"))
    # known answers: lock (DIV between taps 4 and 5), bin 4, early of the line, late of it, and a
    # falling edge, which keeps the bin
    table = {(s, w): sel for _, s, w, sel in rows}
    assert table[(3, 0b111100000)] == one_hot(5)
    assert table[(3, 0b111110000)] == one_hot(4)
    assert table[(3, 0b111111111)] == one_hot(1)
    assert table[(3, 0b000000000)] == one_hot(8)
    assert table[(3, 0b000001111)] == one_hot(3)


def test_run_low_holds_sel(lines):
    rows = [[int(w) for w in words[1:]] for words in lines if words[0] == "select" and words[1] == "1"]
    assert len(rows) == 8 * 512
    assert all(sel == one_hot(selected) for _, selected, _, sel in rows)


def test_load_clamps_the_bin(lines):
    loads = {int(words[1]): int(words[2]) for words in lines if words[0] == "load"}
    assert [loads[b] for b in range(16)] == [one_hot(1)] + [one_hot(b) for b in range(1, 9)] + [one_hot(8)] * 7
