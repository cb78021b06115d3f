import os

import pytest

from adpll import runcost
from adpll.waves import MeasureError


def bench_run(folder, logs, start=1000.0, end=1600.0):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("tclsh bench.tcl\n")
    os.utime(folder / "command.log.cmd", (start, start))
    for name, lines in logs.items():
        (folder / name).write_text("\n".join(lines) + "\n")
        os.utime(folder / name, (start + 10, start + 10))
    (folder / "command.log").write_text("figure = 1\n")
    os.utime(folder / "command.log", (end, end))


def line(wall, user, system, kilobytes):
    return f"rusage: wall {wall} s, user {user} s, system {system} s, peak {kilobytes} kB"


def test_sums_cpu_and_takes_the_largest_peak(tmp_path):
    bench_run(tmp_path / "spec/loop/tt", {"a.log": ["ngspice output", line(100, 90, 6, 2097152)],
                                          "b.log": [line(200, 170, 14, 1048576)]})
    bench_run(tmp_path / "spec/loop/slow", {"a.log": [line(100, 54, 6, 3145728)]}, end=2200.0)
    bench_run(tmp_path / "spec/dco/tt", {"d.log": [line(10, 9, 1, 524288), line(10, 5, 1, 262144)]})
    benches = runcost.bench_costs(tmp_path)
    assert sorted(benches) == ["dco", "loop"]
    costs = dict(benches["loop"])
    assert costs["tt"]["cpu_minutes"] == pytest.approx(280 / 60)
    assert costs["tt"]["peak_gb"] == pytest.approx(2.0)
    assert costs["tt"]["processes"] == 2
    assert costs["tt"]["wall_minutes"] == pytest.approx(10.0)
    assert costs["slow"]["wall_minutes"] == pytest.approx(20.0)
    # the largest peak wins whichever log comes first
    assert dict(benches["dco"])["tt"]["peak_gb"] == pytest.approx(0.5)
    text = runcost.table(benches)
    assert "| loop | 2 | 3 | 5.7 | 10.0 to 20.0 | 3.00 |" in text


def test_garbled_or_missing_input_fails(tmp_path):
    bench_run(tmp_path / "spec/loop/tt", {"a.log": ["rusage: wall 1 s, user x s, system 0 s, peak 1 kB"]})
    with pytest.raises(MeasureError):
        runcost.bench_costs(tmp_path)
    with pytest.raises(MeasureError):
        runcost.bench_costs(tmp_path / "nothing")
    (tmp_path / "empty/spec").mkdir(parents=True)
    with pytest.raises(MeasureError):
        runcost.bench_costs(tmp_path / "empty")
    assert runcost.main([str(tmp_path / "nothing")]) == 1
