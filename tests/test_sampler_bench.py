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
