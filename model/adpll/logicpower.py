"""The logic's share of the ten-cycle run's power: loop_core synthesised to sky130_fd_sc_hd
as the timing estimate synthesises it (rtl/synth.sh at ss_100C_1v60), the netlist replayed in
Icarus on the kit's functional cell models from the run's logic log, and OpenSTA's report_power
at the typical library with the replay's switching activity.

    python3 -m adpll.logicpower --log core.logic --words core.words.json --first-edge SECONDS \\
        --build DIR [--cycles K] [--liberty LIB]

The replay gives loop_core what the loop bench's wrapper (loop::wrapper) gave it: the preset
words as constants, RUN 1, GEAR and LOAD_GEAR 0, the logic's reset (RESETB low from 0.3 ns to
1 ns), PRE's 40 pulses of 0.5 ns from 1.5 ns ORed into REF_CLK, and REF's rise k at first_edge +
100 ps + k / fref, the 50 % point of the bench's REF source started at first_edge (the log's
cycle k). Line k's load column is LOAD at rise k (set 2 ns before rise 0 and 5 ns before every
later rise, after the fall before it, as the deck's pulse). The words TC, TF and CNT that line
k + 1 shows are those of the conversion at rise k, which the logic registers at the fall after
it: the replay applies them 5 ns after rise k; before rise 0 it holds line 0's. The netlist's
PHASE_ERROR, CODE, SEL, COUNT_DIFFERENCE, LOCK, LOCK_LOST and TABLES_READY at each rise must
equal the log's error, code, sel, count, lock, lost and ready columns on every line.

The activity is dumped over the measured window, the run's whole cycles after the load: from the
first rise after the load (the window of power_analog_mw) to the last logged rise, or to
cycles reference periods after its start. The cell models have zero delay (FUNCTIONAL; the flops
and latches 100 ps), so the activity holds no glitches. Prints power_logic_mw, its internal,
switching and leakage parts, and the CPU seconds of synthesis, replay and sta; any missing tool,
file or report, or a replay that does not match the log, exits non-zero with a message on stderr.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import loopbench
from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
SOURCES = ["clock_gate.sv", "tap_select.sv", "tdc_decode.sv", "loop_tables.sv", "loop_filter.sv",
           "lock_detect.sv", "loop_core.sv"]
FREF = 50e6
WORDS = ("WEIGHTS", "LOOKUP", "KP", "KI", "BAND", "FINE", "INTEGRATOR", "BIN", "CLK_EN", "DIVIDE")
# the widths of loop_core's preset ports, as the wrapper connects them
WIDTHS = {"WEIGHTS": 64, "LOOKUP": 136, "KP": 16, "KI": 16, "BAND": 5, "FINE": 12, "INTEGRATOR": 12,
          "BIN": 4, "CLK_EN": 1, "DIVIDE": 5}
# the deck's logic timing (loop_decks.tcl: loop::reset, loop::preroll, loop::load_pulse)
RESET_FALL = 0.3e-9
RESET_END = 1e-9
PREROLL_START = 1.5e-9
PREROLL_PULSES = 40
PREROLL_END = PREROLL_START + PREROLL_PULSES * 1e-9 + 1e-9
SOURCE_DELAY = 100e-12   # REF source start to its 50 % point
WORDS_AFTER = 5e-9       # TC, TF, CNT after REF's rise, before its fall at 10 ns
LOAD_BEFORE = 5e-9       # LOAD before the rise whose line shows it
# the log's columns that the replay checks, and the netlist's output that each one shows
CHECKED = (("error", "PHASE_ERROR"), ("code", "CODE"), ("sel", "SEL"), ("count", "COUNT_DIFFERENCE"),
           ("lock", "LOCK"), ("lost", "LOCK_LOST"), ("ready", "TABLES_READY"))
UNIT_DELAY = "#0.1"      # the cell models' time unit is 1 ns: the flops' and latches' 100 ps


class PowerError(Exception):
    pass


def synthesis_liberty():
    """The timing estimate's library: the netlist whose power is reported is the one it times."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"


def default_liberty():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def cell_models():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def need_tool(name):
    if shutil.which(name) is None:
        raise PowerError(f"{name} is not installed")


def need_file(path, what):
    if not Path(path).is_file():
        raise PowerError(f"no {what} {path}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# LOG AND WORDS

def read_log(path):
    """Records of the logic's log (loopbench.read_log), each value within its port."""
    try:
        records = loopbench.read_log(path)
    except MeasureError as error:
        raise PowerError(str(error)) from None
    for record in records:
        if not -2048 <= record["error"] < 2048 or not 0 <= record["code"] < 4096 \
                or not 0 <= record["count"] < 64 or not 0 <= record["cnt"] < 64:
            raise PowerError(f"{path}: cycle {record['cycle']} holds a value outside its port")
    return records


LITERAL = re.compile(r"^(\d+)'([bBdDhHoO])([0-9a-fA-F_]+)$")


def literal_value(text):
    """The value of a sized Verilog literal; its width must hold it."""
    match = LITERAL.match(text)
    if not match:
        raise PowerError(f"not a sized Verilog literal: {text!r}")
    width, base, digits = int(match.group(1)), match.group(2).lower(), match.group(3).replace("_", "")
    try:
        value = int(digits, {"b": 2, "d": 10, "h": 16, "o": 8}[base])
    except ValueError:
        raise PowerError(f"not a sized Verilog literal: {text!r}") from None
    if value >= 1 << width:
        raise PowerError(f"{text} does not fit its {width} bits")
    return width, value


def read_words(path):
    """The wrapper's preset literals, {WEIGHTS LOOKUP KP KI BAND FINE INTEGRATOR BIN CLK_EN DIVIDE}."""
    try:
        words = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PowerError(f"can't read the preset words {path}: {error}") from None
    return check_words(words)


def check_words(words):
    if not isinstance(words, dict) or set(words) != set(WORDS):
        keys = sorted(words) if isinstance(words, dict) else type(words).__name__
        raise PowerError(f"the preset words must be exactly {' '.join(WORDS)}, not {keys}")
    for key in WORDS:
        if not isinstance(words[key], str):
            raise PowerError(f"word {key} is not a string: {words[key]!r}")
        width, _ = literal_value(words[key])
        if width != WIDTHS[key]:
            raise PowerError(f"word {key} is {width} bits wide, its port {WIDTHS[key]}")
    return dict(words)


def window(records, cycles=None):
    """Lines that open and close the measured window: the first rise after the load, and the
    last logged rise or the one cycles periods later."""
    loaded = [index for index, record in enumerate(records) if record["load"]]
    if not loaded:
        raise PowerError("the log holds no load")
    first = max(loaded) + 1
    last = len(records) - 1 if cycles is None else first + cycles
    if cycles is not None and cycles < 1:
        raise PowerError(f"cycles must be 1 or more, not {cycles}")
    if last > len(records) - 1 or last <= first:
        raise PowerError(f"{len(records)} lines; the window needs rises {first} to {last}")
    return first, last


# SYNTHESIS

def synthesise(build, liberty):
    """loop_core's netlist in BUILD/loop_core.v, by rtl/synth.sh at LIBERTY."""
    need_tool("yosys")
    need_file(liberty, "library")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / "loop_core.v"
    netlist.unlink(missing_ok=True)
    result = subprocess.run([str(RTL / "synth.sh"), str(liberty), str(build)], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file() or netlist.stat().st_size == 0:
        raise PowerError(f"synthesis failed: {(result.stderr or result.stdout).strip()[-2000:]}")
    return netlist


# REPLAY

def rise_ps(first_edge, k):
    return round((first_edge + SOURCE_DELAY + k / FREF) * 1e12)


def testbench(records, words, first_edge, first, last, vcd):
    """The replay's testbench: loop_core's netlist driven as the wrapper's deck drove the RTL,
    a line `rise K error E code C sel S count N lock L lost L ready R` at each rise, and the
    VCD of the netlist from 1 ps before rise FIRST on, to 1 ps after the last line's rise."""
    if first_edge < PREROLL_END:
        raise PowerError(f"REF's first edge at {first_edge} s comes before the preroll ends ({PREROLL_END} s)")
    ps = lambda seconds: round(seconds * 1e12)
    lines = ["`timescale 1ps/1ps", "module logic_replay;",
             "  reg REF_CLK = 1'b0, RESETB = 1'b1, LOAD = 1'b0, PRE = 1'b0;",
             f"  reg [8:0] TC = 9'b{records[0]['tc']};",
             f"  reg [15:0] TF = 16'b{records[0]['tf']};",
             f"  reg [5:0] CNT = 6'd{records[0]['cnt']};",
             "  wire [4:0] BAND; wire [14:0] FT; wire [3:0] FB; wire [7:0] SEL; wire CLK_EN;",
             "  wire signed [11:0] PHASE_ERROR; wire [5:0] COUNT_DIFFERENCE; wire [11:0] CODE;",
             "  wire LOCK, LOCK_LOST, TABLES_READY;",
             "  wire clock = REF_CLK | PRE;",
             "  integer rise = 0;",
             "  loop_core dut (",
             "      .REF_CLK(clock), .RESETB(RESETB), .TC(TC), .TF(TF), .CNT(CNT),",
             f"      .WEIGHTS({words['WEIGHTS']}), .LOOKUP({words['LOOKUP']}), .KP({words['KP']}), .KI({words['KI']}),"
             f" .DIVIDE({words['DIVIDE']}),",
             "      .RUN(1'b1), .GEAR(2'd0),",
             f"      .LOAD(LOAD), .LOAD_BAND({words['BAND']}), .LOAD_FINE({words['FINE']}),"
             f" .LOAD_INTEGRATOR({words['INTEGRATOR']}),",
             f"      .LOAD_BIN({words['BIN']}), .LOAD_GEAR(2'd0), .LOAD_CLK_EN({words['CLK_EN']}),",
             "      .BAND(BAND), .FT(FT), .FB(FB), .SEL(SEL), .CLK_EN(CLK_EN),",
             "      .PHASE_ERROR(PHASE_ERROR), .COUNT_DIFFERENCE(COUNT_DIFFERENCE), .CODE(CODE),",
             "      .LOCK(LOCK), .LOCK_LOST(LOCK_LOST), .TABLES_READY(TABLES_READY));",
             "",
             "  always @(posedge REF_CLK) begin",
             '    $display("rise %0d error %0d code %0d sel %b count %0d lock %b lost %b ready %b",',
             "             rise, PHASE_ERROR, CODE, SEL, COUNT_DIFFERENCE, LOCK, LOCK_LOST, TABLES_READY);",
             "    rise = rise + 1;",
             "  end",
             "",
             "  // reset and PRE's pulses",
             "  initial begin",
             f"    #{ps(RESET_FALL)} RESETB = 1'b0;",
             f"    #{ps(RESET_END - RESET_FALL)} RESETB = 1'b1;",
             f"    #{ps(PREROLL_START - RESET_END)};",
             f"    repeat ({PREROLL_PULSES}) begin",
             "      PRE = 1'b1;",
             "      #500 PRE = 1'b0;",
             "      #500;",
             "    end",
             "  end",
             "",
             "  // REF, LOAD and the words of each line",
             "  initial begin"]
    events = []   # (time in ps, order, statement)
    for k, record in enumerate(records):
        rise = rise_ps(first_edge, k)
        load_at = rise - (2000 if k == 0 else ps(LOAD_BEFORE))
        events.append((load_at, 0, f"LOAD = 1'b{record['load']};"))
        events.append((rise, 1, "REF_CLK = 1'b1;"))
        if k + 1 < len(records):
            following = records[k + 1]
            events.append((rise + ps(WORDS_AFTER), 2,
                           f"TC = 9'b{following['tc']}; TF = 16'b{following['tf']}; CNT = 6'd{following['cnt']};"))
        events.append((rise + ps(0.5 / FREF), 3, "REF_CLK = 1'b0;"))
    events.append((rise_ps(first_edge, first) - 1, 4, f'$dumpfile("{vcd}"); $dumpvars(0, dut);'))
    end = rise_ps(first_edge, len(records) - 1) + 1
    events = [event for event in events if event[0] < end]
    events.append((end, 5, '$dumpflush; $display("replay done"); $finish;'))
    events.sort()
    now = 0
    for at, _, statement in events:
        lines.append(f"    #{at - now} {statement}")
        now = at
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


REPLAYED = re.compile(r"^rise (\d+) error (-?\d+) code (\d+) sel ([01xz]{8}) count (\d+) lock ([01xz]) lost ([01xz])"
                      r" ready ([01xz])$")


def compare(records, output):
    """Each replayed rise against its log line; a line missing or different fails."""
    replayed = {}
    for line in output.splitlines():
        match = REPLAYED.match(line.strip())
        if match:
            rise, error, code, sel, count, lock, lost, ready = match.groups()
            replayed[int(rise)] = {"error": int(error), "code": int(code), "sel": sel, "count": int(count),
                                   "lock": lock, "lost": lost, "ready": ready}
    if "replay done" not in output:
        raise PowerError(f"the replay did not finish: {output.strip()[-1000:]}")
    differences = []
    for k in range(len(records)):
        if k not in replayed:
            raise PowerError(f"the replay shows no rise {k}")
        for column, port in CHECKED:
            want = records[k][column]
            got = replayed[k][column]
            if column in ("lock", "lost", "ready"):
                want = str(want)
            if got != want:
                differences.append(f"rise {k}: {port} {got}, the log's {column} {want}")
    if differences:
        raise PowerError(f"the replayed netlist does not match the log ({len(differences)} differences): "
                         + "; ".join(differences[:8]))
    return len(replayed)


def replay(netlist, records, words, first_edge, first, last, build):
    """Replay the log on the netlist; the VCD of the window in BUILD/window.vcd."""
    for tool in ("iverilog", "vvp"):
        need_tool(tool)
    models = cell_models()
    for path in models:
        need_file(path, "cell model")
    build = Path(build)
    vcd = build / "replay.vcd"
    vcd.unlink(missing_ok=True)
    bench = build / "replay.sv"
    bench.write_text(testbench(records, words, first_edge, first, last, vcd))
    binary = build / "replay.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-s", "logic_replay",
                             "-o", str(binary), str(bench), str(netlist)] + [str(path) for path in models],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PowerError(f"the replay does not compile: {(result.stderr or result.stdout).strip()[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=build)
    (build / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"the replay failed: {(result.stderr or result.stdout).strip()[-2000:]}")
    compare(records, result.stdout)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("the replay wrote no VCD")
    window_vcd = build / "window.vcd"
    cut_vcd(vcd, window_vcd, rise_ps(first_edge, last) - 1)
    vcd.unlink()
    return window_vcd


def cut_vcd(source, target, end):
    """The VCD up to time END (ps, the file's unit) and no further, with END its last time."""
    last = None
    header = []
    with open(source) as inp, open(target, "w") as out:
        for line in inp:
            if header is not None:
                header.append(line)
                if "$enddefinitions" in line:
                    if not re.search(r"\$timescale\s+1ps\s+\$end", "".join(header)):
                        raise PowerError("the replay's VCD is not in ps")
                    header = None
            elif line.startswith("#"):
                try:
                    time = int(line[1:])
                except ValueError:
                    raise PowerError(f"the replay's VCD holds a bad time: {line.strip()!r}") from None
                if time > end:
                    break
                last = time
            out.write(line)
        if last is None:
            raise PowerError("the replay's VCD holds no time")
        if last < end:
            out.write(f"#{end}\n")


# POWER

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^\s*Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$")
GROUP = re.compile(rf"^\s*(Sequential|Combinational|Clock|Macro|Pad)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})")
ANNOTATED = re.compile(r"Annotated (\d+) pin activities")
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)


def parse_report(text):
    """Internal, switching, leakage and total power in W from report_power's text. The report
    must have its header in Watts, its group rows and one Total row whose parts add up."""
    lines = text.splitlines()
    if not any(re.search(r"\bPower\b.*\(Watts\)", line) for line in lines):
        raise PowerError("report_power's header (in Watts) is missing")
    totals = [TOTAL.match(line) for line in lines]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise PowerError(f"report_power shows {len(totals)} Total rows, not one")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    groups = [GROUP.match(line) for line in lines]
    groups = [match for match in groups if match]
    if not groups:
        raise PowerError("report_power shows no group rows")
    for value in (internal, switching, leakage, total):
        if value < 0:
            raise PowerError(f"report_power shows a negative power: {value}")
    if total <= 0:
        raise PowerError(f"report_power's total is {total} W")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise PowerError(f"report_power's parts {internal} + {switching} + {leakage} do not make its total {total}")
    group_sum = sum(float(match.group(5)) for match in groups)
    if abs(group_sum - total) > 0.02 * total:
        raise PowerError(f"report_power's groups make {group_sum} W, its total {total} W")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def report_mw(text):
    """The total of report_power's text in mW (OpenSTA prints W)."""
    return parse_report(text)["total"] * 1e3


def sta_power(netlist, vcd, liberty, build):
    """report_power of the netlist at LIBERTY with the VCD's activity; the parsed report and the
    number of pins the VCD annotated."""
    need_tool("sta")
    need_file(liberty, "library")
    build = Path(build)
    report = build / "power.txt"
    report.unlink(missing_ok=True)
    script = build / "power.tcl"
    script.write_text(f"""read_liberty {{{liberty}}}
read_verilog {{{netlist}}}
link_design loop_core
create_clock -name ref -period 20.0 -waveform {{0 10}} [get_ports REF_CLK]
read_vcd -scope logic_replay/dut {{{vcd}}}
report_activity_annotation
report_power -digits 6
exit 0
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    report.write_text(text)
    if result.returncode != 0:
        raise PowerError(f"sta failed: {text.strip()[-2000:]}")
    match = ANNOTATED.search(text)
    if not match or int(match.group(1)) == 0:
        raise PowerError("read_vcd annotated no pin activities")
    missing = UNANNOTATED.search(text)
    if not missing:
        raise PowerError("report_activity_annotation's count of unannotated pins is missing")
    if int(missing.group(1)) > 0:
        raise PowerError(f"the replay's VCD leaves {missing.group(1)} pins of the netlist unannotated")
    return parse_report(text), int(match.group(1))


def logic_power(log, words, first_edge, build, cycles=None, liberty=None):
    """The figures of the logic's power for one run: a dict of the printed values."""
    liberty = Path(liberty) if liberty else default_liberty()
    records = read_log(log)
    words = check_words(words)
    first, last = window(records, cycles)
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    start = children_cpu()
    netlist = synthesise(build, synthesis_liberty())
    synthesised = children_cpu()
    vcd = replay(netlist, records, words, first_edge, first, last, build)
    replayed = children_cpu()
    power, annotated = sta_power(netlist, vcd, liberty, build)
    done = children_cpu()
    return {
        "power_logic_mw": power["total"] * 1e3,
        "power_logic_internal_mw": power["internal"] * 1e3,
        "power_logic_switching_mw": power["switching"] * 1e3,
        "power_logic_leakage_mw": power["leakage"] * 1e3,
        "logic_window_first": first,
        "logic_window_last": last,
        "logic_lines_matched": len(records),
        "logic_pins_annotated": annotated,
        "cpu_synthesis_s": synthesised - start,
        "cpu_replay_s": replayed - synthesised,
        "cpu_sta_s": done - replayed,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adpll.logicpower", description=__doc__.split("\n\n")[0])
    parser.add_argument("--log", required=True, help="the run's logic log (loop_bench's lines)")
    parser.add_argument("--words", required=True, help="JSON of the wrapper's preset literals")
    parser.add_argument("--first-edge", required=True, type=float, help="the REF source's start, s")
    parser.add_argument("--build", required=True, help="folder for the netlist, replay and report")
    parser.add_argument("--cycles", type=int, help="reference cycles in the window (all logged ones if not given)")
    parser.add_argument("--liberty", help="library (default: the kit's tt_025C_1v80)")
    args = parser.parse_args(argv)
    try:
        figures = logic_power(args.log, read_words(args.words), args.first_edge, args.build, args.cycles,
                              args.liberty)
    except PowerError as error:
        print(f"logicpower: {error}", file=sys.stderr)
        return 1
    print(f"logic power: {figures['logic_lines_matched']} lines replayed and matched; window from rise "
          f"{figures['logic_window_first']} to rise {figures['logic_window_last']}, "
          f"{figures['logic_pins_annotated']} pins annotated")
    for key in ("power_logic_mw", "power_logic_internal_mw", "power_logic_switching_mw", "power_logic_leakage_mw"):
        print(f"{key} = {figures[key]:.6g}")
    for key in ("cpu_synthesis_s", "cpu_replay_s", "cpu_sta_s"):
        print(f"{key} = {figures[key]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
