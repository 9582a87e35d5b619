import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TREE = CASES / "crossings_tree"
RUNS = CASES / "crossings_runs"
BENCHES = ["buffer"]
CROSSINGS = ["ss_cold", "ff_hot"]
POINT = "ss_cap_scale_1.15_temp_-40.0_vdd_0.665"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    return tmp_path / "runs"


def swap(runs, name, case):
    """Replace one file of the ss_cold buffer run by a case file, or delete it."""
    target = {
        "values": runs / "ss_cold_buffer" / "spec" / "values.csv",
        "log": runs / "ss_cold_buffer" / "spec" / "buffer" / POINT / "command.log",
        "header": runs / "ss_cold_buffer" / "spec" / "buffer" / POINT / "header.spice",
        "record": runs / "ss_cold_buffer.run",
    }[name]
    if case is None:
        target.unlink()
    else:
        shutil.copy(CASES / case, target)


def test_command_is_the_signoff_form():
    assert crossings.command("ff_heavy", "buffer", "out") == [
        "signoff", "sim", "signoff/mystic_tick.toml", "buffer", "--corner", "ff",
        "--at", "temp=-40", "--at", "vdd=0.735", "--at", "cap_scale=1.15", "--out", "out"]
    assert crossings.command("ss_light", "dco", "out")[4:12] == [
        "--corner", "ss", "--at", "temp=125", "--at", "vdd=0.665", "--at", "cap_scale=0.85"]


# PARSING

def test_run_is_read():
    run = crossings.read_run(RUNS, "ss_cold", "buffer")
    assert (run.commit, run.exit, run.netlist) == ("cce9cb1", 0, "schematic")
    assert run.values["duty_cycle"][1] == 50.89
    assert run.figures["duty_pct"] == 50.89
    assert run.figures["some_edges_ui"] == [-0.0364, 0.0242, 0.0707]
    assert "note" not in run.figures


def test_rows_of_a_bench_leave_out_named_corners():
    limits = crossings.read_limits(TREE)
    assert crossings.bench_rows(limits, "buffer") == ["buffer_power", "duty_cycle"]
    assert crossings.bench_rows(limits, "dco") == []


@pytest.mark.parametrize("name, case", [
    ("values", None),
    ("values", "crossings_values_garbled.csv"),
    ("values", "crossings_values_word.csv"),
    ("log", None),
    ("log", "crossings_command_cut.log"),
    ("log", "crossings_command_garbled.log"),
    ("header", None),
    ("header", "crossings_header_wrong_process.spice"),
    ("header", "crossings_header_wrong_temp.spice"),
    ("record", None),
    ("record", "crossings_record_garbled.run"),
])
def test_missing_or_garbled_file_fails(runs, name, case):
    swap(runs, name, case)
    with pytest.raises(crossings.ReportError):
        crossings.read_run(runs, "ss_cold", "buffer")


def test_missing_run_folder_fails(runs):
    shutil.rmtree(runs / "ff_hot_buffer")
    with pytest.raises(crossings.ReportError):
        crossings.write_report(TREE, runs, runs / "report.rst", CROSSINGS, BENCHES)
    assert not (runs / "report.rst").exists()


# JUDGING

def test_limits_at_their_edges():
    both = {"min": 45, "max": 55}
    assert crossings.met(both, 45) and crossings.met(both, 55)
    assert not crossings.met(both, 44.99) and not crossings.met(both, 55.01)
    assert crossings.met({"min": 4.8}, 5.8) and not crossings.met({"min": 4.8}, 3.8)
    assert crossings.met({"max": 3.2}, 1.8) and not crossings.met({"max": 3.2}, 4.2)
    assert crossings.limit_text(both) == "45 to 55"
    assert crossings.limit_text({"max": -35}) == "at most -35"
    assert crossings.limit_text({"min": 4.8, "stretch": True}) == "at least 4.8 (stretch)"


def test_rows_are_judged():
    limits = crossings.read_limits(TREE)
    cold = crossings.judge(crossings.read_run(RUNS, "ss_cold", "buffer"), limits)
    hot = crossings.judge(crossings.read_run(RUNS, "ff_hot", "buffer"), limits)
    assert [(name, ok) for name, _, _, ok in cold] == [("buffer_power", True), ("duty_cycle", True)]
    assert [(name, ok) for name, _, _, ok in hot] == [("buffer_power", False), ("duty_cycle", False)]


def test_row_unlike_its_printed_figure_fails(runs):
    log = runs / "ss_cold_buffer" / "spec" / "buffer" / POINT / "command.log"
    log.write_text(log.read_text().replace("duty_pct = 50.89", "duty_pct = 49.11"))
    with pytest.raises(crossings.ReportError):
        crossings.judge(crossings.read_run(runs, "ss_cold", "buffer"), crossings.read_limits(TREE))


def test_failed_run_with_every_row_met_fails(runs):
    record = runs / "ss_cold_buffer.run"
    record.write_text(record.read_text().replace("exit = 0", "exit = 1"))
    with pytest.raises(crossings.ReportError):
        crossings.judge(crossings.read_run(runs, "ss_cold", "buffer"), crossings.read_limits(TREE))


# REPORT

def test_report_lists_rows_and_misses(runs):
    misses = crossings.write_report(TREE, runs, runs / "report.rst", CROSSINGS, BENCHES)
    text = (runs / "report.rst").read_text()
    assert text.startswith(".. Generated by scripts/crossings.py")
    assert len(misses) == 1
    assert "* duty_cycle at ff_hot: 55.62 %, limit 45 to 55 (buffer.duty_pct)." in text
    assert "These stretch rows" in text
    assert "* buffer_power at ff_hot: 151.2 uW, limit at most 150 (stretch) (buffer.power_uw)." in text
    rows = [line.split() for line in text.splitlines() if line.startswith(("ss_cold ", "ff_hot "))]
    found = {(row[0], row[1]): row for row in rows if row[1] in ("duty_cycle", "buffer_power")}
    assert found["ss_cold", "duty_cycle"][2] == "50.89" and "met" in found["ss_cold", "duty_cycle"]
    assert "missed" in found["ff_hot", "duty_cycle"]
    assert found["ff_hot", "duty_cycle"][-3:] == ["buffer,", "cce9cb1,", "schematic"]
    assert "buffer.some_edges_ui" in text and "3 values, -0.0364 to 0.0707" in text
    assert "buffer.duty_pct " not in text.split("Other figures")[1]


def test_report_follows_the_crossing_order(runs):
    for name, order in (("a.rst", CROSSINGS), ("b.rst", CROSSINGS[::-1])):
        crossings.write_report(TREE, runs, runs / name, order, BENCHES)
        rows = (runs / name).read_text().split("Rows")[1].split("These rows")[0]
        first = [line.split()[0] for line in rows.splitlines() if "duty_cycle" in line]
        assert first == order


def test_report_only_entry_fails_on_a_missing_run(runs, monkeypatch):
    (runs / "ff_hot_buffer.run").unlink()
    monkeypatch.setattr("sys.argv", ["crossings.py", "--report-only", "--tree", str(TREE),
                                     "--folder", str(runs), "--report", str(runs / "r.rst"),
                                     "--crossing", "ss_cold", "--crossing", "ff_hot",
                                     "--bench", "buffer"])
    assert crossings.main() == 1


def test_run_left_out_is_named_and_fails(runs, monkeypatch):
    shutil.rmtree(runs / "ff_hot_buffer")
    (runs / "ff_hot_buffer.run").unlink()
    arguments = ["crossings.py", "--report-only", "--tree", str(TREE), "--folder", str(runs),
                 "--report", str(runs / "r.rst"), "--crossing", "ss_cold", "--crossing", "ff_hot",
                 "--bench", "buffer"]
    monkeypatch.setattr("sys.argv", arguments + ["--left-out", "ff_hot:buffer"])
    assert crossings.main() == 1
    text = (runs / "r.rst").read_text()
    assert "The buffer bench was not run at ff_hot." in " ".join(text.split())
    assert "not run" in text.split("Other figures")[1]
    assert "ff_hot    duty_cycle" not in text
    monkeypatch.setattr("sys.argv", arguments + ["--left-out", "ff_hot"])
    assert crossings.main() == 1


def test_stretch_row_alone_does_not_fail(runs):
    for path in [runs / "ff_hot_buffer" / "spec" / "values.csv",
                 *(runs / "ff_hot_buffer" / "spec" / "buffer").glob("*/command.log")]:
        path.write_text(path.read_text().replace("55.62", "52.10"))
    misses = crossings.write_report(TREE, runs, runs / "report.rst", CROSSINGS, BENCHES)
    assert misses == []
    text = (runs / "report.rst").read_text()
    assert "* buffer_power at ff_hot: 151.2 uW" in text.split("These stretch rows")[1]


def test_findings_survive_a_rewrite(runs):
    target = runs / "report.rst"
    crossings.write_report(TREE, runs, target, CROSSINGS, BENCHES)
    target.write_text(target.read_text() + "\nFindings\n--------\n\nThe duty cycle moves.\n")
    crossings.write_report(TREE, runs, target, CROSSINGS, BENCHES)
    text = target.read_text()
    assert text.count("Findings\n--------\n") == 1
    assert text.endswith("Findings\n--------\n\nThe duty cycle moves.\n")
    assert text.count("Other figures") == 1
