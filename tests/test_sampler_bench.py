import importlib.util
import re
from pathlib import Path

import numpy as np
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
    monkeypatch.setattr(bench, "deck", lambda body, control, netlist=None: "\n".join(control))
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(bench, "read_positions", lambda *args: [])
    bench.group_run(tmp_path, "", 1e-9 / 3.2, 0.0, [3, 4], [])
    steps = re.findall(r"^tran \S+ \S+ 0 (\S+)$", decks[0], re.M)
    assert steps == ["3e-12", "3e-12"]
    assert bench.max_step(1e-9 / 3.2) != bench.RESTART_STEP


def fake_seed(bench, monkeypatch, change):
    """A seed whose CR changes at index change, against a nominal change at 20."""
    calls = []

    def sweep_run(folder, ghz, carry, indices, netlist, read_after, shared):
        calls.append(list(indices))
        rows = [(index, 0.5 + index / 40, 5 if index < change else 6, 5, "full", None) for index in indices]
        return dict(rows=rows, lag=np.array([0.1]), read_after=read_after, shared=shared)

    monkeypatch.setattr(bench, "seed_netlist", lambda seed: "* seed netlist")
    monkeypatch.setattr(bench, "sweep_run", sweep_run)
    nominal = [(index, 0.5 + index / 40, 5 if index < 20 else 6, 5, "short", None) for index in range(40)]
    return calls, nominal


@pytest.mark.parametrize("change, widened", [(25, [[22, 23], [24, 25]]), (15, [[16, 17], [14, 15]]), (21, [])])
def test_a_seed_window_widens_toward_its_change(bench, monkeypatch, tmp_path, change, widened):
    calls, nominal = fake_seed(bench, monkeypatch, change)
    result = bench.seed_sweep(tmp_path, 4.8, 15, 1, nominal)
    assert calls == [[18, 19, 20, 21]] + widened
    assert result["escapes"] == 0
    assert [row[0] for row in result["rows"]] == sorted(sum(calls, []))


def test_a_seed_change_beyond_every_round_is_an_escape(bench, monkeypatch, tmp_path):
    calls, nominal = fake_seed(bench, monkeypatch, 39)
    result = bench.seed_sweep(tmp_path, 4.8, 15, 1, nominal)
    assert len(calls) == bench.WIDEN_ROUNDS + 1
    assert result["escapes"] == 1


def test_a_seed_needs_the_whole_nominal_sweep(bench, monkeypatch, tmp_path):
    calls, nominal = fake_seed(bench, monkeypatch, 20)
    with pytest.raises(bench.spice.SimulationError):
        bench.seed_sweep(tmp_path, 4.8, 15, 1, nominal[1:])


def window_rows(bench, indices):
    theta, cr, cn = bench.figures.load_sweep(Path(__file__).parent / "cases" / "sampler_sweep_carry15.csv")
    return [(index, theta[index], cr[index], cn[index], "full", None) for index in indices]


def test_seed_figures_of_windows(bench, tmp_path):
    rows = window_rows(bench, [2, 3, 4, 5, 26, 27, 28, 29])
    errors, margins = bench.seed_figures(dict(rows=rows), 15, tmp_path / "seed.csv")
    assert errors == 0
    assert margins["cr_settle"] == pytest.approx(1.45 - 1.1875)
    assert margins["cn_valid"] == pytest.approx(0.95 - 0.5875)
    rows[-1] = rows[-1][:3] + (16,) + rows[-1][4:]
    assert bench.seed_figures(dict(rows=rows), 15, tmp_path / "seed.csv")[0] == 1


def test_seed_figures_fail_without_the_carry(bench, tmp_path):
    with pytest.raises(bench.spice.SimulationError):
        bench.seed_figures(dict(rows=window_rows(bench, [2, 3, 4, 5])), 15, tmp_path / "seed.csv")


def test_seeds_follow_their_nominal_sweeps(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    seeded = []
    monkeypatch.setattr(bench, "sweep_run", lambda folder, ghz, carry, indices: dict(rows=[(ghz, carry)]))
    monkeypatch.setattr(bench, "timing_run", lambda folder, ghz: {})
    monkeypatch.setattr(bench, "seed_sweep", lambda folder, ghz, carry, seed, rows: seeded.append(
        (ghz, carry, seed, rows[0])))
    monkeypatch.setattr(bench, "report_nominal", lambda *args: None)
    monkeypatch.setattr(bench, "report_seeds", lambda *args: None)
    monkeypatch.setattr(bench.sys, "argv", ["sampler.py", "--folder", str(tmp_path), "--seeds", "2"])
    bench.main()
    expected = [(ghz, carry, seed, (ghz, carry)) for ghz, carry in bench.SEED_SWEEPS for seed in (1, 2)]
    assert sorted(seeded) == sorted(expected)


TDC = """.subckt tdc VDD VSS REF_B P[1] P[0] T[1] T[0]
x0 VDD VSS CKT P[0] VM VM T[0] tdc_sampler
NMIP0 VMD0 P[0] VMT0 VSS nmos_lvt l=20n nfin=4
C1 VM VSS {cwire*cap_scale} m=1
NCTP1 CKTB REF_B VDD VDD pmos_lvt l=20n nfin=6
+ asej='junction_area(6 )'
NCTN1 CKTB REF_B VSS VSS nmos_lvt l=20n nfin=6
NCTP2 CKT CKTB VDD VDD pmos_lvt l=20n nfin=16
NCTN2 CKT CKTB VSS VSS nmos_lvt l=20n nfin=16
CCKTB CKTB VSS {cwire*cap_scale} m=1
CCKT CKT VSS {cwire*cap_scale} m=1
.ends
"""


def test_tdc_clocks_follow_ref_b_down_to_the_samplers(bench, tmp_path):
    lines = bench.tdc_clocks(TDC).splitlines()
    assert lines == [
        "Ntdc_CTP1 tdc_CKTB refb vdd vdd pmos_lvt l=20n nfin=6 asej='junction_area(6 )'",
        "Ntdc_CTN1 tdc_CKTB refb 0 0 nmos_lvt l=20n nfin=6",
        "Ntdc_CTP2 tdc_CKT tdc_CKTB vdd vdd pmos_lvt l=20n nfin=16",
        "Ntdc_CTN2 tdc_CKT tdc_CKTB 0 0 nmos_lvt l=20n nfin=16",
        "Ctdc_CKTB tdc_CKTB 0 {cwire*cap_scale} m=1",
        "Ctdc_CKT tdc_CKT 0 {cwire*cap_scale} m=1",
    ]


def test_tdc_clocks_missing_or_without_ref_b_fail(bench):
    with pytest.raises(bench.spice.SimulationError):
        bench.tdc_clocks(TDC.replace(".subckt tdc ", ".subckt tdc_other "))
    with pytest.raises(bench.spice.SimulationError):
        bench.tdc_clocks(TDC.replace("REF_B VDD VDD", "P[1] VDD VDD").replace("REF_B VSS VSS", "P[1] VSS VSS"))


def test_bench_circuit_loads_ref_b_with_the_tdc_clocks_and_the_clock_root(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench.spice, "netlist_text", lambda cells: TDC)
    body = bench.circuit(1e-9 / 4.8, 1e-9, 2e-9, 4e-9)
    assert "croot refb 0 {0.6f*cap_scale}" in body.splitlines()
    assert "Ntdc_CTN1 tdc_CKTB refb 0 0 nmos_lvt l=20n nfin=6" in body.splitlines()
    assert "tdc_load" not in body and "nfin=40" not in body
