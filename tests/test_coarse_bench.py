import os
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "benches" / "lib"

FIRST = 1e-9
PERIOD = 5e-9
VDD = 1.8
EXPECTED = [[0, 1, 1, 1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0, 0, 0, 1],
            [1, 1, 1, 0, 0, 0, 0, 0, 0]]
BINS = [1, 5, 8, 3]


def tcl(script, netlist=None):
    """Run script after the bench library; returns (exit code, stdout, stderr)."""
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    text = (f"source {LIBRARY / 'spice.tcl'}\nsource {LIBRARY / 'coarse_measure.tcl'}\n" + script)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(text)
    try:
        result = subprocess.run(["tclsh", handle.name], capture_output=True, text=True, env=environment)
    finally:
        os.unlink(handle.name)
    return result.returncode, result.stdout, result.stderr


def taps(start, step, spread=None):
    row = [start + i * step for i in range(9)]
    for i, shift in (spread or {}).items():
        row[i] += shift
    return row


def sample_log(landed=(0.0, 0.1, -0.1, 0.05), words=EXPECTED, late=None, drop=None, level=None,
               spreads=None, tap_shift=None):
    """A log as the sample deck prints it: taps 500 ps after START plus 60, 80 or 100 ps a stage
    (trim 0, 8, 15), DIV landed bins from mid-bin, DIVP and DIVN 70 ps after DIV."""
    lines = []
    for k, step in enumerate((60e-12, 100e-12)):
        for i, t in enumerate(taps(0.5e-9, step)):
            lines.append(f"a{i}_{k} = {FIRST + k * PERIOD + t:.9e}")
    for k in range(4):
        edge = FIRST + k * PERIOD
        row = taps(0.5e-9, 80e-12, (spreads or {}).get(k))
        if tap_shift and tap_shift[0] == k:
            row[tap_shift[1]] += tap_shift[2]
        for i, t in enumerate(row):
            lines.append(f"b{i}_{k} = {edge + t:.9e}")
        left, right = row[BINS[k] - 1], row[BINS[k]]
        div = (left + right) / 2 + landed[k] * (right - left)
        lines.append(f"div_{k} = {edge + div:.9e}")
        lines.append(f"split_{k} = {edge + div + 70e-12:.9e}")
        for i in range(9):
            held = VDD * words[k][i]
            after = held if late is None or late != (k, i) else VDD - held
            if level is not None and level == (k, i):
                held = after = 0.9
            lines.append(f"held{i}_{k} = {held:.6e}")
            lines.append(f"late{i}_{k} = {after:.6e}")
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines) + "\n"


def read(log, tmp_path):
    path = tmp_path / "sample.log"
    path.write_text(log)
    script = (f"set coarse::sample_first {FIRST}\nset coarse::sample_period {PERIOD}\nset coarse::high 2.5e-9\n"
              f"set handle [open {path}]\nset d [coarse::read_sample [read $handle]]\n"
              "foreach key {rows words landed split spread} { puts \"$key [dict get $d $key]\" }\n")
    return tcl(script)


def fields(stdout):
    return {line.split(" ", 1)[0]: line.split(" ", 1)[1] for line in stdout.splitlines()}


# READING THE SAMPLE DECK

def test_known_sample_reads_back(tmp_path):
    code, out, err = read(sample_log(), tmp_path)
    assert code == 0, err
    got = fields(out)
    rows = [float(v) for v in got["rows"].replace("{", " ").replace("}", " ").split()]
    assert len(rows) == 27
    # trim 0, 8 and 15 in that order: stages of 60, 80 and 100 ps
    assert rows[1] - rows[0] == pytest.approx(60e-12, rel=1e-6)
    assert rows[10] - rows[9] == pytest.approx(80e-12, rel=1e-6)
    assert rows[19] - rows[18] == pytest.approx(100e-12, rel=1e-6)
    assert rows[9] == pytest.approx(0.5e-9, rel=1e-6)
    assert [float(v) for v in got["landed"].split()] == pytest.approx([0.0, 0.1, -0.1, 0.05], abs=1e-6)
    assert [float(v) for v in got["split"].split()] == pytest.approx([70.0] * 4, abs=1e-3)
    words = [[int(b) for b in w.split()] for w in got["words"].strip("{}").split("} {")]
    assert words == EXPECTED


def test_spread_is_the_worst_tap_in_both_orders(tmp_path):
    for spreads in ({0: {3: 1.5e-12}, 2: {6: 0.5e-12}}, {0: {6: 0.5e-12}, 2: {3: 1.5e-12}}):
        code, out, err = read(sample_log(spreads=spreads), tmp_path)
        assert code == 0, err
        assert float(fields(out)["spread"]) == pytest.approx(1.5, abs=1e-3)


def test_rising_word_read_as_falling_is_returned_as_read(tmp_path):
    # the bench compares words; reading must not reorder bits or swap a case
    words = [EXPECTED[3], EXPECTED[1], EXPECTED[2], EXPECTED[0]]
    code, out, err = read(sample_log(words=words), tmp_path)
    assert code == 0, err
    got = [[int(b) for b in w.split()] for w in fields(out)["words"].strip("{}").split("} {")]
    assert got == words


@pytest.mark.parametrize("landed", [(0.0, 0.3, 0.0, 0.0), (0.0, 0.0, 0.0, -0.3)])
def test_div_too_near_a_tap_stops(landed, tmp_path):
    code, _, err = read(sample_log(landed=landed), tmp_path)
    assert code != 0 and "too near a tap" in err


def test_word_that_changes_before_the_next_cycle_stops(tmp_path):
    code, _, err = read(sample_log(late=(2, 4)), tmp_path)
    assert code != 0 and "did not hold" in err


def test_level_between_rails_stops(tmp_path):
    code, _, err = read(sample_log(level=(1, 5)), tmp_path)
    assert code != 0 and "not a logic level" in err


def test_missing_measure_stops(tmp_path):
    code, _, err = read(sample_log(drop="b3_2"), tmp_path)
    assert code != 0 and "no value b3_2" in err


def test_tap_outside_the_cycle_stops(tmp_path):
    code, _, err = read(sample_log(tap_shift=(1, 8, 1.5e-9)), tmp_path)
    assert code != 0 and "outside the bench's cycle" in err


# LOADS AS BUILT

def test_selector_ports_by_name_with_the_trim_held_low():
    code, out, err = tcl("puts [coarse::selector]\nputs [coarse::clkr]", CASES / "coarse_ports.spice")
    assert code == 0, err
    selector, clkr, wire = out.splitlines()
    assert wire == "Cw_tap_clkr TAP8 0 1f"
    taps = " ".join(f"TAP{i}" for i in range(8))
    sels = " ".join(f"SEL{i}" for i in range(8))
    assert selector == f"Xselector {taps} {sels} 0 0 0 0 0 DIV REFF DIVF vdd 0 tap_sel"
    assert clkr == "Xreplica_clkr TAP8 clkr_ramp vdd vdd vdd vdd 0 slope_buf"


def test_selector_nets_can_be_mapped():
    code, out, err = tcl("puts [coarse::selector {TAP0 LOW TAP7 LOW}]", CASES / "coarse_ports.spice")
    assert code == 0, err
    assert out.split()[1] == "LOW" and out.split()[8] == "LOW" and out.split()[2] == "TAP1"


def test_unknown_ports_stop_the_bench():
    code, _, err = tcl("puts [coarse::selector]", CASES / "coarse_ports_unknown.spice")
    assert code != 0 and "BIAS" in err
    code, _, err = tcl("puts [coarse::clkr]", CASES / "coarse_ports_unknown.spice")
    assert code != 0 and "no TAP8 port" in err
    code, _, err = tcl("puts [coarse::inputs clkr_idle TAP8 TAP8 x]", CASES / "coarse_ports.spice")
    assert code != 0 and "nothing in clkr_idle connects to TAP8" in err
    code, _, err = tcl("puts [coarse::inputs clkr_resistor TAP8 TAP8 x]", CASES / "coarse_ports.spice")
    assert code != 0 and "only X and C elements" in err


def test_missing_subcircuit_or_netlist_stops(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuits\n")
    code, _, err = tcl("puts [coarse::selector]", empty)
    assert code != 0 and "no subcircuit tap_sel" in err
    code, _, err = tcl("puts [coarse::selector]", tmp_path / "absent.spice")
    assert code != 0


# THE SAMPLE DECK

def sample_deck(tmp_path, period=None):
    """The sample deck's text as coarse::sample writes it (ngspice is not run)."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_NETLIST=str(CASES / "coarse_ports.spice"),
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(tmp_path))
    script = (f"source {LIBRARY / 'spice.tcl'}\nsource {LIBRARY / 'coarse_measure.tcl'}\n"
              + (f"set coarse::sample_period {period}\n" if period else "")
              + "proc spice::run {decks} { puts [spice::slurp [lindex $decks 0]]; exit 0 }\n"
              "coarse::sample {}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def ns(text):
    assert text.endswith("n"), text
    return float(text[:-1]) * 1e-9


def test_each_word_is_read_again_as_its_sampler_ends_its_precharge(tmp_path):
    for period in (3.5e-9, 4.5e-9):
        lines = sample_deck(tmp_path, period)
        first = 0.5e-9
        for k in range(4):
            for i in range(9):
                name = f"late{i}_{k}"
                where = lines.index(f"set {name} = $&late_at")
                # 0.1 ns before tap i's trim-8 time in the next cycle, tap i's own estimate
                start, plus = lines[where - 1].split(" = ")[1].split(" + ")
                assert plus == f"est{i}"
                assert ns(start) == pytest.approx(first + (k + 1) * period - 0.1e-9, abs=1e-15)
                assert f"meas tran {name} find v(TC{i}) at=${name}" in lines
                assert lines.index(f"meas tran {name} find v(TC{i}) at=${name}") > lines.index("tran 10p $&stop_b")
        # the second run ends 0.1 ns after the last of them
        start, plus = [line for line in lines if line.startswith("let stop_b = ")][0].split(" = ")[1].split(" + ")
        assert plus == "est8" and ns(start) == pytest.approx(first + 4 * period, abs=1e-15)


def test_falling_case_rises_between_start_fall_and_its_own_cycle(tmp_path):
    lines = sample_deck(tmp_path)
    period, first, high = 3.5e-9, 0.5e-9, 2.5e-9
    points = [line for line in lines if line.startswith("alter @vdiv[pwl]")][0]
    points = points.split("[", 2)[2].rstrip(" ]").split()
    times = points[0::2]
    # the falling case is the fourth: DIV rises (0 to VDD) before it is placed at mid-bin 3
    where = times.index("$&place3")
    rise = ns(times[where - 2])
    assert points[2 * (where - 2) + 1] == "0" and float(points[2 * (where - 1) + 1]) == VDD
    assert first + 2 * period + high < rise < first + 3 * period
    # the rising cases fall back while START is still high
    assert times.index("$&place0") < times.index("$&place1") < times.index("$&place2") < where


def test_sample_deck_options_and_saved_nets(tmp_path):
    lines = sample_deck(tmp_path)
    assert ".option method=trap reltol=1e-3 klu bypass=1" in lines
    saved = [line for line in lines if line.startswith("save ")][0].split()[1:]
    for net in [f"TAP{i}" for i in range(9)] + [f"TC{i}" for i in range(9)] + ["DIV", "xline.divp", "xline.divn"]:
        assert net in saved
