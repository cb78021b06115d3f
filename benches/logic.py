"""Logic bench: the whole logic in Icarus, its loops closed around the phase-domain plant by cocotb.

Prints one line a case, then failures = N, cases = N and reset_unknowns = N. A case that fails
counts in failures; nothing is skipped. Exits non-zero when a tool, the build or a case run
can't run, so that no figure comes from a bench that did not run, and with --strict also when a
case fails. LOGIC_CASES=name,name runs those cases alone; LOGIC_SEED=n starts the plant's noise
draws from another seed (1 in the sign-off run).
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH_RTL = ROOT / "tests" / "logic"


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def sources():
    """rtl/*.sv: the whole logic, the loop path included."""
    files = sorted(RTL.glob("*.sv"))
    if not files:
        fail(f"no logic in {RTL}")
    return files


def reset_test(files, work):
    """The whole logic in plain Icarus, every output counted bit by bit after reset."""
    binary = work / "reset.vvp"
    bench = BENCH_RTL / "reset_bench.sv"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_bench", str(bench)]
                           + [str(f) for f in files], capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"reset bench does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        fail(f"reset bench did not report:\n{run.stdout}\n{run.stderr}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown "):
            print(f"  {line}")
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")
    began = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    files = sources()

    unknowns = reset_test(files, work)

    summary = work / "logic_summary.json"
    if summary.exists():
        summary.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[str(f) for f in files] + [str(BENCH_RTL / "logic_bench_top.sv")],
                 hdl_toplevel="logic_bench_top", build_dir=str(work / "sim"), always=True,
                 timescale=("1ns", "1ps"), log_file=str(work / "build.log"))
    model = str(ROOT / "model")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), model, os.environ.get("PYTHONPATH", "")]),
           "LOGIC_SUMMARY": str(summary)}
    for name in ("LOGIC_CASES", "LOGIC_SEED"):
        if name in os.environ:
            env[name] = os.environ[name]
    runner.test(hdl_toplevel="logic_bench_top", test_module="logic_cases", build_dir=str(work / "sim"),
                test_dir=str(work), extra_env=env, log_file=str(work / "cases.log"),
                results_xml=str(work / "results.xml"))
    if not summary.exists():
        fail(f"the cases wrote no summary; see {work / 'cases.log'}")
    cases = json.loads(summary.read_text())
    if not cases:
        fail("no case ran")
    failures = 0
    for case in cases:
        print(f"case {case['case']}: {'pass' if case['ok'] else 'FAIL'} "
              f"({case['cycles']} cycles, {case['cpu_s']} CPU s)")
        for check in case["checks"]:
            print(f"  {'ok  ' if check['ok'] else 'MISS'} {check['check']}: {check['detail']}")
        failures += not case["ok"]
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    print(f"wall_s = {time.time() - began:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    if "--strict" in sys.argv[1:] and (failures or unknowns):
        sys.exit(1)


if __name__ == "__main__":
    main()
