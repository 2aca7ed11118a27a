"""ngspice runner checks"""

import os

import pytest

from gimux.spice import Ngspice, SimulationError, workers

RC = """* rc
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 10p 1)
.end
"""


def test_script_output(tmp_path):
    print("sourcing an RC deck and a transient")
    with Ngspice(tmp_path) as sim:
        sim.source("rc.cir", RC)
        lines = sim.source("run.ngs", "*ng_script\n.control\ntran 1p 5n\nmeas tran late find v(out) at=5n\n.endc\n")
    assert any(line.split()[:2] == ["late", "="] for line in lines)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


@pytest.mark.parametrize("script", [
    "*ng_script\n.control\nlet late = nosuchvector[0]\n.endc\n",
    "*ng_script\n.control\nalter nosuchdevice 1\ntran 1p 1n\nwrdata x.txt v(nosuchnode)\n.endc\n",
])
def test_script_error(tmp_path, script):
    print(f"expecting a failure from {script.splitlines()[2]!r}")
    with pytest.raises(SimulationError):
        with Ngspice(tmp_path) as sim:
            sim.source("rc.cir", RC)
            sim.source("bad.ngs", script)


def test_early_exit(tmp_path):
    print("ngspice quitting inside a script")
    with pytest.raises(SimulationError, match="stopped"):
        with Ngspice(tmp_path) as sim:
            sim.source("quit.ngs", "*ng_script\n.control\nquit\n.endc\n")


def test_missing_kit(tmp_path, monkeypatch):
    print("PDK_ROOT pointing at a folder with no kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        Ngspice(tmp_path / "run")


def test_workers_follow_affinity(monkeypatch):
    print("two cores allowed out of eight, then no affinity call at all")
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert workers() == 2
    monkeypatch.delattr(os, "sched_getaffinity")
    assert workers() == 8
