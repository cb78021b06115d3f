import argparse
import pathlib
import re
import sys

from .waves import MeasureError

# the line that GNU time appends to each ngspice log (benches/lib/spice.tcl)
RUSAGE = re.compile(r"^rusage: wall ([0-9.]+) s, user ([0-9.]+) s, system ([0-9.]+) s, peak ([0-9]+) kB\s*$")


def deck_costs(path):
    """(CPU seconds, peak kB) of each ngspice process whose log is path."""
    costs = []
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        if line.startswith("rusage:"):
            match = RUSAGE.match(line)
            if not match:
                raise MeasureError(f"{path}: not a rusage line: {line[:80]!r}")
            _, user, system, peak = match.groups()
            costs.append((float(user) + float(system), int(peak)))
    return costs


def run_cost(folder):
    """CPU minutes of every ngspice process in one bench run's folder, the largest peak (GB),
    the number of processes and the run's wall minutes, from its first file to its command
    log's last write."""
    folder = pathlib.Path(folder)
    command = folder / "command.log"
    if not command.is_file():
        raise MeasureError(f"{folder} holds no command.log")
    cpu, peak, processes = 0.0, 0, 0
    for log in sorted(folder.glob("*.log")):
        for seconds, kilobytes in deck_costs(log):
            cpu += seconds
            peak = max(peak, kilobytes)
            processes += 1
    files = [path for path in folder.iterdir() if path.is_file()]
    first = min(path.stat().st_mtime for path in files)
    wall = command.stat().st_mtime - first
    return {"cpu_minutes": cpu / 60, "peak_gb": peak / 1024 ** 2, "processes": processes, "wall_minutes": wall / 60}


def bench_costs(root):
    """Each bench's runs under a signoff run's spec folder: BENCH -> list of (run, cost)."""
    spec = pathlib.Path(root) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{root} has no spec folder: not a signoff run")
    benches = {}
    for command in sorted(spec.glob("*/**/command.log")):
        folder = command.parent
        bench = folder.relative_to(spec).parts[0]
        benches.setdefault(bench, []).append((str(folder.relative_to(spec / bench)), run_cost(folder)))
    if not benches:
        raise MeasureError(f"{spec} holds no bench runs")
    return benches


def table(benches):
    lines = ["| bench | runs | ngspice processes | CPU minutes | wall minutes a run | peak GB of one process |",
             "|---|---|---|---|---|---|"]
    for bench, runs in benches.items():
        costs = [cost for _, cost in runs]
        walls = [cost["wall_minutes"] for cost in costs]
        lines.append(f"| {bench} | {len(runs)} | {sum(c['processes'] for c in costs)} | "
                     f"{sum(c['cpu_minutes'] for c in costs):.1f} | {min(walls):.1f} to {max(walls):.1f} | "
                     f"{max(c['peak_gb'] for c in costs):.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adpll.runcost",
                                     description="CPU minutes, wall minutes and peak memory of each bench of a signoff run")
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/adpll")
    parser.add_argument("--runs", action="store_true", help="one line a run as well")
    parser.add_argument("--decks", help="one line a deck's log of this bench's runs as well")
    args = parser.parse_args(argv)
    try:
        benches = bench_costs(args.run)
    except (MeasureError, OSError) as error:
        print(f"runcost: {error}", file=sys.stderr)
        return 1
    print(table(benches))
    if args.runs:
        for bench, runs in benches.items():
            for run, cost in runs:
                print(f"{bench} {run}: {cost['cpu_minutes']:.1f} CPU-min, {cost['wall_minutes']:.1f} min, "
                      f"{cost['processes']} processes, peak {cost['peak_gb']:.2f} GB")
    if args.decks:
        if args.decks not in benches:
            print(f"runcost: no bench {args.decks} in {args.run}", file=sys.stderr)
            return 1
        for run, _ in benches[args.decks]:
            folder = pathlib.Path(args.run) / "spec" / args.decks / run
            for log in sorted(folder.glob("*.log")):
                for seconds, kilobytes in deck_costs(log):
                    print(f"{args.decks} {run} {log.stem}: {seconds / 60:.1f} CPU-min, peak {kilobytes / 1024 ** 2:.2f} GB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
