import io
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mystic_tick import spice


def test_tightened_adds_the_charge_tolerance_after_the_trap_line():
    deck = "* deck\n.options method=trap noopiter\n.tran 1p 1n 0 1p uic\n.end\n"
    lines = spice.tightened(deck).splitlines()
    assert lines[1] == ".options method=trap noopiter"
    assert lines[2] == ".options chgtol=1e-17"
    assert lines[3].startswith(".tran")


def test_a_deck_without_trap_cannot_be_tightened():
    with pytest.raises(spice.SimulationError):
        spice.tightened(".options method=gear\n.tran 1p 1n\n")


@pytest.mark.parametrize("message, expected", [
    ("ngspice failed: ['doAnalyses: TRAN:  Timestep too small; time = 3e-10']", True),
    ("ngspice failed: ['Warning: singular matrix:  check node n.xdco.nf55#di']", True),
    ("ngspice timed out after 3600 s", False),
    ("netlist has no tdc subckt", False),
])
def test_collapsed_reads_the_error(message, expected):
    assert spice.collapsed(spice.SimulationError(message)) is expected


def test_breakpoint_source_has_each_time_once_in_order():
    for times in ([2e-9, 1e-9, 1.5e-9], [1e-9, 1.5e-9, 2e-9, 1.5e-9]):
        vbreak, rbreak = spice.breakpoint_lines(times)
        assert vbreak == "vbreak breaks 0 pwl(0 0 1.000000e-09 0 1.500000e-09 0 2.000000e-09 0)"
        assert rbreak == "rbreak breaks 0 1k"


def test_breakpoint_source_needs_times_after_zero():
    for times in ([], [0.0, 1e-9], [-1e-12]):
        with pytest.raises(ValueError):
            spice.breakpoint_lines(times)


# KIT CELLS OF A CELL
def test_kit_cells_are_read_from_instances_in_order():
    text = ("* XC9 VSS VDD A Y INVx8_ASAP7_75t_R\n"
            "XF0 VSS VDD FF[0] CF0 INVx4_ASAP7_75t_R\n"
            "NNF0 CF0 P[0] CF0 VSS nmos_lvt l=30n nfin=4\n"
            "xtdc0 0 vddl p0 t0 INVx1_ASAP7_75t_R\n"
            "XF1 VSS VDD FF[1] CF1 INVx4_ASAP7_75t_R  \n"
            "xsmp vdd 0 refb ckv counter_sampler\n")
    assert spice.kit_cells(text) == ["INVx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    assert spice.kit_cells("NM0 d g VSS VSS nmos_rvt nfin=3\n") == []


def place_netlists(root, files):
    folder = root / "build" / "netlist"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / f"{name}.spice").write_text(text)
    return folder


def test_a_cell_brings_its_kit_drivers_once(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    folder = place_netlists(tmp_path, {
        "dco": ".subckt dco a y\nXC0 0 1 a m INVx4_ASAP7_75t_R\nXC1 0 1 m y INVx4_ASAP7_75t_R\n.ends\n",
        "INVx4_ASAP7_75t_R": ".subckt INVx4_ASAP7_75t_R VSS VDD A Y\n.ends\n",
        "INVx1_ASAP7_75t_R": ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n"})
    for cells in (["dco", "INVx1_ASAP7_75t_R"], ["INVx1_ASAP7_75t_R", "dco", "INVx4_ASAP7_75t_R"]):
        included = [line.split('"')[1] for line in spice.netlist_text(cells).splitlines()]
        assert sorted(included) == sorted(str(folder / f"{name}.spice") for name in
                                          ("dco", "INVx1_ASAP7_75t_R", "INVx4_ASAP7_75t_R"))


def test_a_missing_kit_driver_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    place_netlists(tmp_path, {"dco": ".subckt dco a y\nXC0 0 1 a y INVx4_ASAP7_75t_R\n.ends\n"})
    with pytest.raises(spice.SimulationError, match="INVx4_ASAP7_75t_R"):
        spice.netlist_text(["dco"])


def test_wire_load_choice_picks_its_own_file(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("WIRE_LOAD", raising=False)
    assert "wire_load_normal.spice" in spice.header_text("tt")
    monkeypatch.setenv("WIRE_LOAD", "doubled")
    assert "wire_load_doubled.spice" in spice.header_text("tt")
    loads = {}
    for choice in spice.WIRE_LOADS:
        text = (spice.ROOT / "spice" / f"wire_load_{choice}.spice").read_text()
        loads[choice] = float(text.split("cwire=")[1].rstrip().rstrip("f"))
    assert loads == {"normal": 0.15, "doubled": 0.30}


def test_an_unknown_wire_load_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    for choice in ("double", "", "nokit"):
        monkeypatch.setenv("WIRE_LOAD", choice)
        with pytest.raises(spice.SimulationError):
            spice.header_text("tt")


# CPU ACCOUNTING
STUB = spice.ROOT / "tests" / "cases" / "ngspice_stub.py"


@pytest.fixture
def stub(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(STUB.read_text().replace("#!/usr/bin/env python3", f"#!{sys.executable}", 1))
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_run_records_its_own_child_cpu(stub):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run("* busy 0.6\n.end\n", stub / "busy", "busy")
    used = spice.LEDGER.seconds(stub / "busy")
    assert 0.6 <= used < 0.75
    assert resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before == pytest.approx(used, abs=0.02)
    assert log == "stub stdout\nstub stderr\n"
    assert (stub / "busy" / "busy.log").read_text() == log


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_two_parts_in_two_threads_are_summed_apart(stub, first, second):
    parts = spice.Parts()
    parts.add("first", stub / "first")
    parts.add("second", stub / "second")
    jobs = [("first", first), ("first", first / 2), ("second", second)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        list(pool.map(lambda job: spice.run(f"* busy {job[1]}\n", stub / job[0] / str(job[1])),
                      jobs))
    assert 1.5 * first <= parts.minutes("first") * 60 < 1.5 * first + 0.3
    assert second <= parts.minutes("second") * 60 < second + 0.15
    assert parts.total() == pytest.approx(parts.minutes("first") + parts.minutes("second"))


@pytest.mark.parametrize("deck, message", [
    ("* exit 3\n", r"failed: 3"),
    ("* error\n", r"Error: no such vector p0"),
])
def test_a_failing_child_raises_and_is_counted(stub, deck, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.run(deck, stub / "bad")
    assert len([path for path, _ in spice.LEDGER.runs if path == (stub / "bad").resolve()]) == 1


def test_a_child_past_its_time_is_killed_and_raises(stub):
    start = time.time()
    with pytest.raises(spice.SimulationError, match="timed out after 1 s"):
        spice.run("* sleep 30\n", stub / "slow", timeout=1)
    assert time.time() - start < 10
    pid = int((stub / "slow" / "pid.txt").read_text())
    with pytest.raises(ChildProcessError):
        os.waitpid(pid, os.WNOHANG)
    assert not Path(f"/proc/{pid}").exists()
    assert [path for path, _ in spice.LEDGER.runs if path == (stub / "slow").resolve()]


def test_parts_refuse_a_shared_or_nested_folder(tmp_path):
    for first, second in ((tmp_path / "a", tmp_path / "a"), (tmp_path / "a", tmp_path / "a" / "b"),
                          (tmp_path / "a" / "b", tmp_path / "a")):
        parts = spice.Parts()
        parts.add("one", first)
        with pytest.raises(ValueError):
            parts.add("two", tmp_path / "c", second)
    with pytest.raises(ValueError):
        spice.Parts().add("none")
    with pytest.raises(KeyError):
        spice.Parts().minutes("unknown")


def test_ledger_sums_by_folder():
    ledger = spice.Ledger()
    for folder, seconds in (("/x/tdc/round0", 6.0), ("/x/tdc/round1", 3.0), ("/x/tdcx", 60.0),
                            ("/x/ring", 12.0), ("/x/noise", 30.0)):
        ledger.add(folder, seconds)
    parts = spice.Parts(ledger)
    parts.add("tdc", "/x/tdc")
    parts.add("ring", "/x/ring", "/x/noise")
    assert parts.minutes("tdc") == pytest.approx(0.15)
    assert parts.minutes("ring") == pytest.approx(0.7)
    assert ledger.seconds("/x") == pytest.approx(111.0)


def test_lines_of_two_threads_stay_whole():
    target = io.StringIO()
    stream = spice.WholeLines(target)
    half_written, other_done = threading.Event(), threading.Event()

    def first():
        print("alpha = 1", end="", file=stream)
        half_written.set()
        other_done.wait(5)
        print(file=stream, flush=True)

    def second():
        half_written.wait(5)
        print("beta = 2", file=stream, flush=True)
        other_done.set()

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert target.getvalue() == "beta = 2\nalpha = 1\n"


def test_first_finished_moves_past_collapsed_runs_only():
    tried = []

    def run(deck):
        tried.append(deck)
        if deck != "third":
            raise spice.SimulationError(f"{deck}: ['Timestep too small; time = 3e-10']")
        return "log"

    attempts = [("plain", "first"), ("short_step", "second"), ("tight", "third")]
    assert spice.first_finished(attempts, run) == ("tight", "log")
    assert tried == ["first", "second", "third"]


def test_first_finished_raises_other_failures_and_the_last_collapse():
    def crash(deck):
        raise spice.SimulationError("ngspice timed out after 3600 s")

    def collapse(deck):
        raise spice.SimulationError("Timestep too small")

    with pytest.raises(spice.SimulationError, match="timed out"):
        spice.first_finished([("plain", "a"), ("tight", "b")], crash)
    with pytest.raises(spice.SimulationError, match="Timestep"):
        spice.first_finished([("plain", "a"), ("tight", "b")], collapse)
    with pytest.raises(spice.SimulationError):
        spice.first_finished([], collapse)


STEPPING_DONE = """Initial Transient Solution
Note: Starting source stepping
Warning: singular matrix:  check nodes n.xsmp.xrn0.np4#t and xsmp.xrn0.qb

Note: Source stepping completed
"""
STEPPING_FAILED = """Note: Starting source stepping
Warning: singular matrix:  check nodes n.xsmp.xrn0.np4#t and xsmp.xrn0.qb
Warning: source stepping failed
"""
GMIN_DONE = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.x1.nn1#di
Note: Dynamic gmin stepping completed
"""


def test_a_completed_stepping_keeps_no_singular_matrix():
    assert "singular" not in spice.without_finished_stepping(STEPPING_DONE)
    assert "singular" not in spice.without_finished_stepping(GMIN_DONE)
    kept = spice.without_finished_stepping(STEPPING_DONE + "Warning: singular matrix: check node a\n")
    assert kept.count("singular") == 1


def test_a_stepping_that_does_not_complete_keeps_its_warning():
    assert "singular" in spice.without_finished_stepping(STEPPING_FAILED)
    mixed = STEPPING_FAILED + "Note: Starting gmin stepping\nNote: Source stepping completed\n"
    assert "singular" in spice.without_finished_stepping(mixed)
