import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adpll import logicpower, tdc

ROOT = Path(__file__).resolve().parents[1]
LOOKUP = [-60, -52, -44, -37, -30, -22, -15, -7, 0, 7, 15, 22, 30, 37, 44, 52, 60]
WORDS = {"WEIGHTS": "64'h4040404040404040", "LOOKUP": f"136'h{tdc.pack(LOOKUP, 8):034x}", "KP": "16'd1117",
         "KI": "16'd559", "BAND": "5'd9", "FINE": "12'd2056", "INTEGRATOR": "12'd2056", "BIN": "4'd5",
         "CLK_EN": "1'b1", "DIVIDE": "5'd20"}
FIRST_EDGE = 55e-9  # the REF source's start, as the ten-cycle run's core_edge

# report_power of OpenSTA 3.1.0 (report_power -digits 6) on a replay of the trial log
REPORT = """Annotated 63363 pin activities.
vcd         63363
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.013657e-03 3.043466e-05 2.801534e-08 1.044119e-03  53.1%
Combinational        3.738200e-04 5.395400e-04 3.540000e-08 9.134000e-04  46.5%
Clock                3.914691e-06 3.994758e-06 6.404477e-11 7.909513e-06   0.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.391392e-03 5.739694e-04 6.342000e-08 1.965425e-03 100.0%
                            70.8%        29.2%         0.0%
"""
LINE = ("cycle {k} load {load} error {error} code 2056 sel 00010000 tc 111100000 tf 0000000011111111 count 20 cnt 4"
        " lock 0 lost 0 ready 1")


def write_log(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


# THE REPORT

def test_report_total_in_watts():
    power = logicpower.parse_report(REPORT)
    # OpenSTA prints W: 1.965425e-03 W is 1.97 mW, not 1965 mW or 0.002 mW
    assert power["total"] == pytest.approx(1.965425e-3, rel=1e-9)
    assert power["internal"] == pytest.approx(1.391392e-3, rel=1e-9)
    assert power["switching"] == pytest.approx(5.739694e-4, rel=1e-9)
    assert power["leakage"] == pytest.approx(6.342e-8, rel=1e-9)
    assert logicpower.report_mw(REPORT) == pytest.approx(1.965425, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "Error: read_vcd: file not found\n",
    REPORT.replace("(Watts)", ""),                                        # no unit in the header
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")),
    REPORT.replace("1.965425e-03 100.0%", "1.965425e+00 100.0%"),          # parts do not add up
    REPORT.replace("Total                1.391392e-03", "Total                1.391392e-0x"),
    REPORT + REPORT,                                                      # two totals
    "\n".join(line for line in REPORT.splitlines()
              if not line.startswith(("Sequential", "Combinational", "Clock", "Macro", "Pad"))),
    REPORT.replace("1.965425e-03 100.0%", "0.000000e+00 100.0%").replace(
        "Total                1.391392e-03 5.739694e-04 6.342000e-08", "Total                0 0 0"),
])
def test_a_garbled_or_empty_report_fails(text):
    with pytest.raises(logicpower.PowerError):
        logicpower.parse_report(text)


# THE LOG AND THE WORDS

def test_the_log_is_read(tmp_path):
    log = write_log(tmp_path / "run.logic", [LINE.format(k=0, load=1, error=0), LINE.format(k=1, load=1, error=0),
                                             LINE.format(k=2, load=0, error=-12)])
    records = logicpower.read_log(log)
    assert [r["error"] for r in records] == [0, 0, -12]
    assert records[2]["tc"] == "111100000" and records[2]["cnt"] == 4
    with pytest.raises(logicpower.PowerError):
        logicpower.window(records)  # no whole cycle after the load


@pytest.mark.parametrize("bad", [
    "cycle 1 load 0 error 0 code 2056",                                     # cut short
    LINE.format(k=1, load=0, error="x"),                                   # not a number
    LINE.format(k=1, load=2, error=0),                                     # load is 0 or 1
    LINE.format(k=1, load=0, error=0).replace("tc 111100000", "tc 11110000"),  # 8 taps
    LINE.format(k=1, load=0, error=0) + " extra",
    LINE.format(k=1, load=0, error=5000),                                  # beyond 12 bits
    LINE.format(k=3, load=0, error=0),                                     # misnumbered
])
def test_a_log_line_that_cant_be_parsed_fails(tmp_path, bad):
    log = write_log(tmp_path / "run.logic", [LINE.format(k=0, load=1, error=0), bad])
    with pytest.raises(logicpower.PowerError):
        logicpower.read_log(log)


def test_an_empty_or_missing_log_fails(tmp_path):
    with pytest.raises(logicpower.PowerError):
        logicpower.read_log(write_log(tmp_path / "empty.logic", []))
    with pytest.raises(logicpower.PowerError):
        logicpower.read_log(tmp_path / "none.logic")


def test_the_window_runs_from_the_first_rise_after_the_load():
    records = [{"load": 1}, {"load": 1}] + [{"load": 0}] * 12
    assert logicpower.window(records) == (2, 13)
    assert logicpower.window(records, 10) == (2, 12)
    with pytest.raises(logicpower.PowerError):
        logicpower.window(records, 12)
    with pytest.raises(logicpower.PowerError):
        logicpower.window([{"load": 0}] * 5)


@pytest.mark.parametrize("change", [
    {"KP": None},                       # missing
    {"EXTRA": "1'b0"},                  # not a word of the wrapper
    {"KP": "12'd1117"},                 # not the port's width
    {"KP": "1117"},                     # not sized
    {"BIN": "4'd17"},                   # does not fit
    {"CLK_EN": 1},                      # not a literal
])
def test_bad_words_fail(change):
    words = dict(WORDS)
    for key, value in change.items():
        if value is None:
            del words[key]
        else:
            words[key] = value
    with pytest.raises(logicpower.PowerError):
        logicpower.check_words(words)


def test_the_testbench_applies_each_conversion_after_its_rise():
    records = [{"load": 1, "tc": "111100000", "tf": "0" * 16, "cnt": 0},
               {"load": 0, "tc": "111110000", "tf": "1" * 16, "cnt": 20},
               {"load": 0, "tc": "111000000", "tf": "0" * 8 + "1" * 8, "cnt": 40}]
    text = logicpower.testbench(records, WORDS, FIRST_EDGE, 1, 2, "window.vcd")
    assert ".KP(16'd1117)" in text and f".LOOKUP({WORDS['LOOKUP']})" in text and ".RUN(1'b1)" in text
    # line 1's words 5 ns after rise 0 (55.1 ns), line 2's 5 ns after rise 1
    body = text.split("// REF, LOAD and the words of each line")[1]
    times, now = [], 0
    for line in body.splitlines():
        line = line.strip()
        if line.startswith("#"):
            delay, statement = line[1:].split(" ", 1)
            now += int(delay)
            times.append((now, statement))
    assert (60100, "TC = 9'b111110000; TF = 16'b1111111111111111; CNT = 6'd20;") in times
    assert (80100, "TC = 9'b111000000; TF = 16'b0000000011111111; CNT = 6'd40;") in times
    assert (53100, "LOAD = 1'b1;") in times and (70100, "LOAD = 1'b0;") in times
    assert (55100, "REF_CLK = 1'b1;") in times and (65100, "REF_CLK = 1'b0;") in times
    with pytest.raises(logicpower.PowerError):
        logicpower.testbench(records, WORDS, 40e-9, 1, 2, "window.vcd")  # before the preroll ends


def test_a_missing_library_fails(tmp_path):
    log = write_log(tmp_path / "run.logic", [LINE.format(k=k, load=int(k < 2), error=0) for k in range(5)])
    words = tmp_path / "words.json"
    words.write_text(json.dumps(WORDS))
    result = subprocess.run([sys.executable, "-m", "adpll.logicpower", "--log", str(log), "--words", str(words),
                             "--first-edge", str(FIRST_EDGE), "--build", str(tmp_path / "build")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "model"), PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "no library" in result.stderr
    assert "power_logic_mw" not in result.stdout


def test_a_missing_tool_fails(tmp_path):
    # nothing on PATH but Python: Yosys (or, with a kept netlist, Icarus and sta) is missing
    log = write_log(tmp_path / "run.logic", [LINE.format(k=k, load=int(k < 2), error=0) for k in range(5)])
    words = tmp_path / "words.json"
    words.write_text(json.dumps(WORDS))
    result = subprocess.run([sys.executable, "-m", "adpll.logicpower", "--log", str(log), "--words", str(words),
                             "--first-edge", str(FIRST_EDGE), "--build", str(tmp_path / "build")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "model"), PATH=str(Path(sys.executable).parent)))
    assert result.returncode != 0
    assert "is not installed" in result.stderr
    assert "power_logic_mw" not in result.stdout


# END TO END
# The log is made here: the loop bench's own wrapper (loop::wrapper, through tclsh) around the
# RTL, driven in Icarus by tests/rtl/loop_bench_trial_driver.sv with the deck's timing, six
# rises (the load over two). The replay must match it on every line.
# Synthesis takes about 2.4 CPU-minutes (Yosys and ABC); the replay and sta take about 15 s.
# Marked slow; it runs unless deselected (-m "not slow").

def trial_log(folder, cycles):
    for tool in ("tclsh", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    wrapper, log = folder / "wrapper.sv", folder / "trial.logic"
    words = " ".join(f"{key} {value}" for key, value in WORDS.items())
    script = f"""source {ROOT / 'benches/lib/spice.tcl'}
source {ROOT / 'benches/lib/loop_decks.tcl'}
loop::wrapper {wrapper} {log} {{{words}}}
puts "$loop::reset_end $loop::preroll_start $loop::preroll_pulses $loop::preroll_end"
"""
    # a script file, not stdin: tclsh reading a pipe goes on past an error and exits 0
    (folder / "wrapper.tcl").write_text(script)
    result = subprocess.run(["tclsh", str(folder / "wrapper.tcl")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_VDD="1.8"))
    assert result.returncode == 0 and wrapper.is_file(), result.stdout + result.stderr
    reset_end, preroll_start, pulses, preroll_end = (float(v) for v in result.stdout.split())
    assert (reset_end, preroll_start, int(pulses)) == (logicpower.RESET_END, logicpower.PREROLL_START,
                                                       logicpower.PREROLL_PULSES)
    assert preroll_end == pytest.approx(logicpower.PREROLL_END)
    binary = folder / "trial.vvp"
    sources = [wrapper, ROOT / "tests/rtl/loop_bench_trial_driver.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_bench_trial_driver", "-o", str(binary)]
                   + [str(s) for s in sources], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+reset_end={reset_end * 1e9}",
                             f"+preroll_start={preroll_start * 1e9}", f"+pulses={int(pulses)}",
                             f"+first_edge={FIRST_EDGE * 1e9}", f"+cycles={cycles}"],
                            check=True, capture_output=True, text=True, cwd=folder)
    assert "done" in result.stdout, result.stdout + result.stderr
    return log


@pytest.fixture(scope="module")
def trial(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logicpower")
    log = trial_log(folder, 7)
    words = folder / "words.json"
    words.write_text(json.dumps(WORDS))
    return folder, log, words


@pytest.mark.slow
def test_end_to_end_replay_matches_and_gives_the_power(trial):
    folder, log, words = trial
    records = logicpower.read_log(log)
    assert len(records) == 7 and [r["load"] for r in records[:3]] == [1, 1, 0]
    assert any(r["error"] != 0 for r in records), "the trial log moves no error"
    build = folder / "build"
    result = subprocess.run([sys.executable, "-m", "adpll.logicpower", "--log", str(log), "--words", str(words),
                             "--first-edge", str(FIRST_EDGE), "--build", str(build)],
                            capture_output=True, text=True, cwd=folder,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "model")))
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    power = float(values["power_logic_mw"])
    assert 0 < power < 20
    assert float(values["power_logic_internal_mw"]) + float(values["power_logic_switching_mw"]) \
        + float(values["power_logic_leakage_mw"]) == pytest.approx(power, rel=0.02)
    assert "7 lines replayed and matched" in result.stdout
    assert "window from rise 2 to rise 6" in result.stdout

    # a log that the netlist does not reproduce fails: one error changed
    lines = log.read_text().splitlines()
    changed = [index for index, record in enumerate(records) if index >= 3][0]
    lines[changed] = lines[changed].replace(f" error {records[changed]['error']} ", f" error {records[changed]['error'] + 1} ")
    wrong = write_log(folder / "wrong.logic", lines)
    result = subprocess.run([sys.executable, "-m", "adpll.logicpower", "--log", str(wrong), "--words", str(words),
                             "--first-edge", str(FIRST_EDGE), "--build", str(build)],
                            capture_output=True, text=True, cwd=folder,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "model")))
    assert result.returncode != 0
    assert "does not match the log" in result.stderr and "PHASE_ERROR" in result.stderr
    assert "power_logic_mw" not in result.stdout
