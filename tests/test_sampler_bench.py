import importlib.util
import re
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "sampler.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("sampler_bench", PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stops(control):
    return [float(value) for value in re.findall(r"^stop when time > (\S+)$", "\n".join(control), re.M)]


def test_resolved_test_counts_every_watched_node_inside_the_band(bench):
    terms = bench.resolved_test(0.7).split(" + ")
    assert len(terms) == 30
    assert all(re.fullmatch(r"\(abs\(v\(\S+\)\[n\] - 0\.35\) gt 0\.280001\)", term) for term in terms)
    assert "v(xsmp.xrn4.qb)" in terms[-1]


def test_early_check_then_whole_window(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    period, shift = 1e-9 / 4.8, 100e-12
    control = bench.sweep_control(period, 2e-12, [10], shift, 50e-12)
    delay = bench.ref_delay(period, 10)
    assert stops(control) == pytest.approx([delay + 50e-12 - shift, bench.full_stop(period, 10) - shift])
    assert bench.full_stop(period, 10) - delay == pytest.approx(78e-12)
    assert control.index("resume") > control.index("if resolved lt 30")


def test_no_check_without_or_beyond_the_window(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    period = 1e-9 / 3.2
    for read_after in (None, 80e-12):
        control = bench.sweep_control(period, 2e-12, [0, 1], 0.0, read_after)
        assert "resume" not in control
        assert stops(control) == pytest.approx([bench.full_stop(period, 0), bench.full_stop(period, 1)])


def test_restart_holds_every_net_and_tightens_the_charge_tolerance(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    names = ["time", "v(p0)", "v(xsmp.xcr0.qb)", "v(xcnt.nn1#thermal)", "i(vdd)"]
    state = [1.2e-10, 0.35, 0.7, 0.01, -1e-4]
    body = bench.restart_body(1e-9 / 4.8, names, state, 1.2e-10)
    held = re.findall(r"^\.ic (.*)$", body, re.M)
    assert held == ["v(p0)=0.35 v(xsmp.xcr0.qb)=0.7"]
    assert re.findall(r"^\.options .*$", body, re.M)[-1] == ".options rshunt=1e10 chgtol=1e-16"
    assert re.search(r"^vp0 p0_source 0 pwl\(0 ", body, re.M)


def test_groups_run_at_the_restart_step(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    decks = []
    monkeypatch.setattr(bench, "deck", lambda body, control: "\n".join(control))
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(bench, "read_positions", lambda *args: [])
    bench.group_run(tmp_path, "", 1e-9 / 3.2, 0.0, [3, 4], [])
    steps = re.findall(r"^tran \S+ \S+ 0 (\S+)$", decks[0], re.M)
    assert steps == ["3e-12", "3e-12"]
    assert bench.max_step(1e-9 / 3.2) != bench.RESTART_STEP
