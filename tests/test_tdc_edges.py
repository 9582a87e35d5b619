from pathlib import Path

import numpy as np
import pytest

from mystic_tick import spice, tdc_code, tdc_edges

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 3.6e9
IDEAL = np.arange(20) / 20


def words_for(theta, edges):
    """T words a tdc with its 20 edges at the given phases (UI) gives at each theta."""
    on = {}
    off = {}
    for k, (j, turns_on) in enumerate(tdc_edges.EDGE_SAMPLERS):
        (on if turns_on else off)[j] = edges[k]
    words = []
    for x in theta:
        bits = [int((x - on[j]) % 1.0 < (off[j] - on[j]) % 1.0) for j in range(10)]
        words.append(tdc_code.pattern(bits))
    return np.array(words)


def bisect(edges, rounds=8, span=0.03):
    """Samples placed as measure_edges places them, on a synthetic tdc."""
    low, high = IDEAL - span, IDEAL + span
    theta, words = [], []
    for _ in range(rounds):
        targets = (low + high) / 2
        theta += list(targets % 1.0)
        words += list(words_for(targets % 1.0, edges))
        for k, (before, after, _) in tdc_edges.brackets(theta, words).items():
            low[k], high[k] = k / 20 + before, k / 20 + after
    return np.array(theta), np.array(words)


# EDGE EXTRACTION
def test_ideal_edges_found_within_the_last_bracket():
    edges = IDEAL + 0.004
    theta, words = bisect(edges)
    found, width = tdc_edges.edge_estimates(theta, words)
    assert max(width.values()) < 0.06 / 2 ** 7
    assert np.allclose([found[k] for k in range(20)], edges, atol=0.06 / 2 ** 8)


def test_one_shifted_edge_and_its_sign():
    edges = IDEAL.copy()
    edges[5] += 0.01  # 2.8 ps late
    theta, words = bisect(edges)
    found, _ = tdc_edges.edge_estimates(theta, words)
    figures = tdc_edges.spacing(np.array([found[k] for k in range(20)]), PERIOD)
    error = figures["edge_error_ps"]
    assert np.argmax(error) == 5
    assert error[5] == pytest.approx(0.0095 * PERIOD * 1e12, abs=0.1)
    assert figures["spacing_error_all_ps"] == pytest.approx(0.01 * PERIOD * 1e12, abs=0.1)
    # edge 5 is an interpolated edge, so the ring phases stay even
    assert figures["spacing_error_ps"] < 0.1


def test_ring_edge_shift_shows_in_both_rows():
    edges = IDEAL.copy()
    edges[4] -= 0.008
    theta, words = bisect(edges)
    found, _ = tdc_edges.edge_estimates(theta, words)
    figures = tdc_edges.spacing(np.array([found[k] for k in range(20)]), PERIOD)
    assert figures["spacing_error_ps"] == pytest.approx(0.008 * PERIOD * 1e12, abs=0.1)
    assert figures["spacing_error_all_ps"] == pytest.approx(0.008 * PERIOD * 1e12, abs=0.1)
    assert figures["edge_error_ps"][4] < -1.5


def test_period_scales_the_figures():
    edges = IDEAL.copy()
    edges[2] += 0.01
    single = tdc_edges.spacing(edges, PERIOD)
    double = tdc_edges.spacing(edges, 2 * PERIOD)
    assert double["spacing_error_all_ps"] == pytest.approx(2 * single["spacing_error_all_ps"])
    assert single["spacing_error_all_ps"] == pytest.approx(0.01 * PERIOD * 1e12, rel=0.06)


def test_common_offset_is_the_aperture_not_an_error():
    figures = tdc_edges.spacing(IDEAL - 0.04, PERIOD)
    assert figures["aperture_ui"] == pytest.approx(-0.04)
    assert figures["spacing_error_all_ps"] == pytest.approx(0, abs=1e-9)


def test_swapped_sampler_is_caught():
    theta, words = bisect(IDEAL)
    bits = (words[:, None] >> np.arange(10)) & 1
    bits[:, [0, 5]] = bits[:, [5, 0]]
    swapped = np.array([tdc_code.pattern(row) for row in bits])
    with pytest.raises((spice.SimulationError, ValueError)):
        found, _ = tdc_edges.edge_estimates(theta, swapped)
        tdc_edges.spacing(np.array([found[k] for k in range(20)]), PERIOD)


def test_coincident_edges_read_one_whole_step():
    edges = IDEAL.copy()
    edges[8] = edges[7]
    figures = tdc_edges.spacing(edges, PERIOD)
    assert figures["spacing_error_all_ps"] == pytest.approx(1e12 * PERIOD / 20, rel=0.11)
    edges[8] = edges[7] - 0.01
    with pytest.raises(ValueError):
        tdc_edges.spacing(edges, PERIOD)


def test_edge_with_samples_on_one_side_fails():
    theta = np.linspace(0.01, 0.04, 8)
    with pytest.raises(spice.SimulationError):
        tdc_edges.edge_estimates(theta, words_for(theta, IDEAL), edges=[0])


def test_sampler_map_covers_every_edge_once():
    pairs = tdc_edges.EDGE_SAMPLERS
    assert len(set(pairs)) == 20
    assert pairs[0] == (0, 1) and pairs[1] == (5, 1) and pairs[2] == (1, 0) and pairs[10] == (0, 0)


# WORST OVER SEEDS
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_over_seeds_in_both_orders(order):
    values = {1: dict(spacing_error_ps=1.2), 2: dict(spacing_error_ps=2.7)}
    results = {seed: values[seed] for seed in order}
    assert tdc_edges.worst(results, "spacing_error_ps") == (2.7, 2)


def seed_result(spacing, every, bracket, limit=0.5):
    return dict(spacing_error_ps=spacing, spacing_error_all_ps=every, resolution_ps=bracket,
                bracket_limit_ps=limit)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_figures_over_seeds_each_from_its_own_worst_seed(order):
    values = {1: seed_result(2.9, 4.1, 0.31), 2: seed_result(3.4, 3.8, 0.47)}
    figures = tdc_edges.over_seeds({seed: values[seed] for seed in order})
    assert figures["spacing_error_ps"] == (3.4, 2)
    assert figures["spacing_error_all_ps"] == (4.1, 1)
    assert figures["resolution_ps"] == (0.47, 2)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_an_unresolved_seed_fails_the_figures(order):
    values = {1: seed_result(2.9, 4.1, 0.31), 2: seed_result(1.0, 1.5, 0.51)}
    with pytest.raises(ValueError, match="seed 2"):
        tdc_edges.over_seeds({seed: values[seed] for seed in order})


@pytest.mark.parametrize("bad", [float("nan"), "0.3 ps", None])
def test_missing_or_garbled_seed_figures_fail(bad):
    with pytest.raises((ValueError, TypeError, KeyError)):
        tdc_edges.over_seeds({1: seed_result(2.0, 2.5, bad)})
    with pytest.raises((ValueError, TypeError, KeyError)):
        tdc_edges.over_seeds({1: seed_result(bad, 2.5, 0.3)})
    with pytest.raises(KeyError):
        tdc_edges.over_seeds({1: dict(spacing_error_all_ps=2.0, resolution_ps=0.3, bracket_limit_ps=0.5)})
    with pytest.raises(ValueError):
        tdc_edges.over_seeds({})


def ring_result(spacing, bracket, limit=0.5):
    return dict(spacing_error_ps=spacing, resolution_ps=bracket, bracket_limit_ps=limit)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_ring_only_seeds_give_no_figure_for_all_twenty(order):
    values = {1: ring_result(3.6, 0.42), 2: ring_result(2.1, 0.48)}
    figures = tdc_edges.over_seeds({seed: values[seed] for seed in order})
    assert figures["spacing_error_ps"] == (3.6, 1)
    assert figures["resolution_ps"] == (0.48, 2)
    assert "spacing_error_all_ps" not in figures


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_seeds_that_measured_different_edges_fail(order):
    values = {1: ring_result(3.6, 0.42), 2: seed_result(2.1, 2.9, 0.48)}
    with pytest.raises(ValueError, match="1 of 2 seeds"):
        tdc_edges.over_seeds({seed: values[seed] for seed in order})


# RING EDGES ALONE
def test_ring_spacing_agrees_with_the_whole_figure():
    edges = IDEAL.copy()
    edges[6] += 0.009  # a ring edge 2.5 ps late: gaps of +0.009 and -0.009 UI
    edges[7] -= 0.02  # an interpolated edge, which the ring figure leaves out
    ring = tdc_edges.ring_spacing(edges[tdc_edges.RING_EDGES], PERIOD)
    assert ring == pytest.approx(tdc_edges.spacing(edges, PERIOD)["spacing_error_ps"])
    assert ring == pytest.approx(0.009 * PERIOD * 1e12)
    assert tdc_edges.ring_spacing(edges[tdc_edges.RING_EDGES], 2 * PERIOD) == pytest.approx(2 * ring)


def test_ring_spacing_ignores_a_common_offset_and_reads_an_early_edge():
    edges = IDEAL[tdc_edges.RING_EDGES] - 0.05
    assert tdc_edges.ring_spacing(edges, PERIOD) == pytest.approx(0, abs=1e-9)
    edges[3] -= 0.006
    assert tdc_edges.ring_spacing(edges, PERIOD) == pytest.approx(0.006 * PERIOD * 1e12)


@pytest.mark.parametrize("bad", [IDEAL, IDEAL[tdc_edges.RING_EDGES][:9],
                                 np.append(IDEAL[tdc_edges.RING_EDGES][:9], np.nan)])
def test_ring_spacing_of_a_wrong_edge_list_fails(bad):
    with pytest.raises(ValueError):
        tdc_edges.ring_spacing(bad, PERIOD)


def test_ring_edges_that_pass_each_other_fail():
    edges = IDEAL[tdc_edges.RING_EDGES].copy()
    edges[4] = edges[3] - 0.01
    with pytest.raises(ValueError):
        tdc_edges.ring_spacing(edges, PERIOD)
    with pytest.raises(ValueError):
        tdc_edges.ring_spacing(IDEAL[tdc_edges.RING_EDGES], 0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        tdc_edges.worst({}, "spacing_error_ps")
    with pytest.raises(ValueError):
        tdc_edges.worst({1: dict(spacing_error_ps=float("nan"))}, "spacing_error_ps")


# WAVEFORM RECORD
def record(ref_times, period=PERIOD, stop=4e-9, step=0.5e-12, vdd=0.7, word=0b1111100000):
    time = np.arange(0, stop, step)
    data = np.zeros((len(time), len(tdc_edges.COLUMNS)))
    for i in range(5):
        data[:, i] = vdd * ((time / period - 0.6 * i) % 1.0 < 0.5)
    ref = np.zeros_like(time)
    for start in ref_times:
        ref += vdd * ((time > start) & (time < start + period / 2))
    data[:, 5] = ref
    for j in range(10):
        data[:, 6 + j] = vdd * ((word >> j) & 1)
    return time, data


def test_theta_and_period_from_a_record():
    period = PERIOD
    starts = [5 * period + 0.3 * period, 8 * period + 0.75 * period]
    time, data = record(starts, period)
    theta, words, periods = tdc_edges.samples_of(time, data, 0.7, 2, period, 0.5)
    assert theta == pytest.approx([0.3, 0.75], abs=0.005)
    assert periods == pytest.approx([period, period], rel=0.01)
    assert list(words) == [0b1111100000] * 2


def test_missing_ref_edge_fails():
    time, data = record([5 * PERIOD])
    with pytest.raises(spice.SimulationError):
        tdc_edges.samples_of(time, data, 0.7, 2, PERIOD, 0.5)


def test_output_between_rails_fails():
    time, data = record([5 * PERIOD])
    data[:, 6] = 0.35
    with pytest.raises(spice.SimulationError):
        tdc_edges.samples_of(time, data, 0.7, 1, PERIOD, 0.5)


def test_a_record_without_the_ring_period_or_p0_fall_fails():
    time, data = record([5 * PERIOD])
    for period, fall in [(0.0, 0.5), (np.nan, 0.5), (PERIOD, 0.9), (PERIOD, np.nan)]:
        with pytest.raises(ValueError):
            tdc_edges.samples_of(time, data, 0.7, 1, period, fall)
    data[:, 0] = 0.0
    with pytest.raises(spice.SimulationError):
        tdc_edges.samples_of(time, data, 0.7, 1, PERIOD, 0.5)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "edges.dat", len(tdc_edges.COLUMNS))
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "tdc_edges_garbled.dat", len(tdc_edges.COLUMNS))


def test_bad_edge_list_fails():
    with pytest.raises(ValueError):
        tdc_edges.spacing(IDEAL[:19], PERIOD)
    with pytest.raises(ValueError):
        tdc_edges.spacing(np.append(IDEAL[:19], np.nan), PERIOD)
    with pytest.raises(ValueError):
        tdc_edges.spacing(IDEAL, 0.0)


# MISMATCH
NETLIST = """.subckt tdc VDD VSS REF_B P[4] P[3] P[2] P[1] P[0] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0]
""" + "\n".join(f"x{i} VDD VSS REF_B P[0] VM VM T[{i}] tdc_sampler" for i in range(10)) + """
NMIDN VM VM VSS VSS nmos_lvt l=20n nfin=4
.ends
.subckt tdc_sampler VDD VSS CK INP INN VM Q
NTAIL TAIL CK VSS VSS nmos_lvt l=20n nfin=4
.ends
.subckt dco VDD VSS P[0]
NRN0 P[0] P[0] VSS VSS nmos_lvt l=40n nfin=12
xf0 VDD VSS P[0] FF INVx4_ASAP7_75t_R
.ends
.subckt INVx4_ASAP7_75t_R VDD VSS A Y
NKIT Y A VSS VSS nmos_lvt l=20n nfin=1
.ends
"""


def test_mismatch_gives_every_sampler_its_own_copy():
    text = tdc_edges.with_mismatch(NETLIST, 3)
    assert text.count(".subckt tdc__x") == 10
    shifts = [float(v) for v in __import__("re").findall(r"delvtrand=(\S+)", text)]
    assert len(shifts) == 10 + 1
    with_dco = tdc_edges.with_mismatch(NETLIST, 3, dco=True)
    assert with_dco.count("delvtrand") == 10 + 1 + 1
    assert "NRN0 P[0] P[0] VSS VSS nmos_lvt l=40n nfin=12 delvtrand=" in with_dco
    # the kit's driver keeps its one copy, without mismatch
    assert "NKIT Y A VSS VSS nmos_lvt l=20n nfin=1\n" in with_dco and with_dco.count(".subckt INVx4") == 1
    assert len(set(shifts)) == len(shifts)
    assert text == tdc_edges.with_mismatch(NETLIST, 3)
    assert text != tdc_edges.with_mismatch(NETLIST, 4)


def test_mismatch_sigma_follows_the_fins():
    text = tdc_edges.with_mismatch(NETLIST, 1, sigma_one_fin=1.0, dco=True)
    rows = __import__("re").findall(r"nfin=(\d+) delvtrand=(\S+)", text)
    assert all(abs(float(v)) < 6 / np.sqrt(int(n)) for n, v in rows)


def test_mismatch_without_the_tdc_fails():
    with pytest.raises(spice.SimulationError):
        tdc_edges.with_mismatch(".subckt dco VDD\n.ends\n", 1)


def kicked_ring(starts, kick=0.004, high=0.53, skew=(0, 0, 0, 0, 0), vdd=0.7):
    """A ring record whose phase advances by kick at every REF_B edge, P0 high for high UI,
    and node i off its nominal phase by skew[i] UI."""
    time = np.arange(0, (max(starts) / PERIOD + 2) * PERIOD, 0.25e-12)
    phase = time / PERIOD + kick * (time[:, None] > np.asarray(starts)[None, :] + 5e-12).sum(axis=1)
    data = np.zeros((len(time), len(tdc_edges.COLUMNS)))
    for i in range(5):
        data[:, i] = vdd * ((phase - 0.6 * i - skew[i]) % 1.0 < high)
    for start in starts:
        data[:, 5] += vdd * ((time > start) & (time < start + PERIOD / 2))
    return time, data


def test_phase_ignores_the_kick_of_each_ref_edge():
    kick = 0.004
    starts = np.array([6.0, 7.25, 8.45, 9.65, 10.9]) * PERIOD
    time, data = kicked_ring(starts, kick, high=0.5)
    theta, _, periods = tdc_edges.samples_of(time, data, 0.7, len(starts), PERIOD, 0.5)
    expected = (starts / PERIOD + kick * np.arange(len(starts))) % 1.0
    assert tdc_edges.circular(theta - expected) == pytest.approx(np.zeros(len(starts)), abs=0.0015)
    assert periods == pytest.approx(PERIOD, rel=0.002)


@pytest.mark.parametrize("skew", [0.01, -0.01])
def test_phase_comes_from_p0_and_not_from_the_other_nodes(skew):
    # REF_B edges just after the rising edges of P1 to P4, far from P0's own edges
    starts = (np.array([6.66, 8.26, 9.86, 11.46]) + 0.02) * PERIOD
    time, data = kicked_ring(starts, kick=0.0, high=0.53, skew=(0, skew, -skew, skew, -skew))
    theta, _, _ = tdc_edges.samples_of(time, data, 0.7, len(starts), PERIOD, 0.53)
    # the record's 0.25 ps steps place each crossing within 0.125 ps
    assert tdc_edges.circular(theta - starts / PERIOD) == pytest.approx(np.zeros(len(starts)), abs=0.0012)


def test_phase_carried_from_p0_falling_edge_at_its_own_phase():
    # a REF_B edge 0.1 UI after P0 falls, which P0 does 0.53 UI after it rises
    starts = [6.63 * PERIOD]
    time, data = kicked_ring(starts, kick=0.0, high=0.53)
    theta, _, _ = tdc_edges.samples_of(time, data, 0.7, 1, PERIOD, 0.53)
    assert theta[0] == pytest.approx(0.63, abs=0.0005)
    # a wrong falling phase shows, so the falling edge is what it was carried from
    wrong, _, _ = tdc_edges.samples_of(time, data, 0.7, 1, PERIOD, 0.5)
    assert wrong[0] == pytest.approx(0.60, abs=0.0005)


def test_supply_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 101)
    data = np.zeros((len(time), len(tdc_edges.COLUMNS)))
    data[:, 17] = -20e-6
    assert tdc_edges.supply_power(time, data, 0.7, 0, 1e-9) == pytest.approx(14e-6)
    with pytest.raises(spice.SimulationError):
        tdc_edges.supply_power(time, data, 0.7, 2e-9, 3e-9)


# COLLAPSED RUNS
def collapsing_run(fails, calls):
    """A stand-in for spice.run whose first runs stop on a collapsed time step."""
    def run(text, folder, name, timeout):
        calls.append(text)
        log = "doAnalyses: TRAN:  Timestep too small" if len(calls) <= fails else "done"
        Path(folder, f"{name}.log").write_text(log)
        if len(calls) <= fails:
            raise spice.SimulationError("collapsed")
        return log
    return run


DECK = (".options method=trap noopiter\n.tran 5e-14 3e-09 0 4.63e-12 uic\n"
        "* STEP BREAKPOINTS\nvbreak breaks 0 pwl(0 0 1e-09 0)\nrbreak breaks 0 1k\n\n.end\n")


@pytest.mark.parametrize("fails, method", [(0, "trap"), (1, "trap breakpoints"), (2, "trap tight"),
                                           (3, "trap held")])
def test_collapsed_run_gets_breakpoints_then_tightened_then_held(tmp_path, monkeypatch, fails, method):
    calls = []
    monkeypatch.setattr(spice, "run", collapsing_run(fails, calls))
    assert tdc_edges.run_deck(DECK, tmp_path, 4.63e-12) == method
    assert (tmp_path / "method.txt").read_text().strip() == method
    assert len(calls) == fails + 1
    assert "vbreak" not in calls[0] and "chgtol" not in calls[0] and ".end" in calls[0]
    if fails >= 1:
        assert "vbreak" in calls[1] and "chgtol" not in calls[1]
    if fails >= 2:
        assert "vbreak" in calls[2] and ".options chgtol=1e-17\n" in calls[2] and " 0 4.63e-12 uic" in calls[2]
    if fails == 3:
        assert "chgtol" not in calls[3] and " 0 1e-12 uic" in calls[3]


@pytest.mark.parametrize("fails, method", [(0, "trap breakpoints"), (1, "trap tight"), (2, "trap held")])
def test_run_after_a_collapse_starts_with_breakpoints(tmp_path, monkeypatch, fails, method):
    calls = []
    monkeypatch.setattr(spice, "run", collapsing_run(fails, calls))
    assert tdc_edges.run_deck(DECK, tmp_path, 4.63e-12, collapsed=True) == method
    assert "vbreak" in calls[0] and "chgtol" not in calls[0]
    assert len(calls) == fails + 1


def test_four_collapsed_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", collapsing_run(4, []))
    with pytest.raises(spice.SimulationError):
        tdc_edges.run_deck(DECK, tmp_path, 4.63e-12)
    monkeypatch.setattr(spice, "run", collapsing_run(3, []))
    with pytest.raises(spice.SimulationError):
        tdc_edges.run_deck(DECK, tmp_path, 4.63e-12, collapsed=True)


def test_deck_without_breakpoints_cannot_run_plain(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", collapsing_run(0, []))
    with pytest.raises(spice.SimulationError):
        tdc_edges.run_deck(".options method=trap noopiter\n.tran 5e-14 3e-09 0 4.63e-12 uic\n", tmp_path, 4.63e-12)


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    calls = []

    def run(text, folder, name, timeout):
        calls.append(text)
        Path(folder, f"{name}.log").write_text("Error: unknown subckt")
        raise spice.SimulationError("failed")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        tdc_edges.run_deck(DECK, tmp_path, 4.63e-12)
    assert len(calls) == 1


def test_deck_without_trap_options_cannot_be_tightened():
    with pytest.raises(spice.SimulationError):
        spice.tightened(".options method=gear\n.tran 5e-14 3e-09 0 4.63e-12 uic\n")


def test_deck_starts_with_small_steps():
    text = tdc_edges.deck("* header", "* cells", 0.7, 56, [1e-9], 1e-10, 2e-9, 4.63e-12, 0.41, (20e-12, 20e-12))
    assert ".tran 5e-14 2e-09 0 4.63e-12 uic" in text


# STEP BREAKPOINTS
def test_breakpoints_cover_each_sampler_decision():
    starts = [1e-9, 1.3e-9]
    times = np.array(tdc_edges.break_times(starts, (20e-12, 20e-12)))
    startup = times[times < 0.5e-9]
    assert startup == pytest.approx(np.arange(40e-12, 161e-12, 5e-12), abs=1e-16)
    # REF_B crosses 12.5 ps into the ramp and 20 ps later, at 1032.5 ps and 1332.5 ps
    first = times[(times > 0.5e-9) & (times < 1.2e-9)]
    assert first[0] == pytest.approx(1.0225e-9, abs=1e-16)
    assert first[-1] == pytest.approx(1.0825e-9, abs=1e-16)
    assert np.diff(first) == pytest.approx(np.full(12, 5e-12), abs=1e-16)
    assert times[len(startup) + len(first)] == pytest.approx(1.3225e-9, abs=1e-16)
    assert len(times) == 25 + 26


def test_breakpoints_of_an_unknown_delay_span_its_range():
    times = tdc_edges.break_times([1e-9], (10e-12, 30e-12))[25:]
    assert times[0] == pytest.approx(1.0125e-9, abs=1e-16)
    assert times[-1] == pytest.approx(1.0925e-9, abs=1e-16)
    assert len(times) == 17
    # windows that overlap give each breakpoint once, in order
    close = tdc_edges.break_times([1e-9, 1.05e-9], (20e-12, 20e-12))
    assert close == sorted(set(close))
    assert len(close) == 25 + 23
    with pytest.raises(ValueError):
        tdc_edges.break_times([1e-9], (30e-12, 10e-12))


def test_breakpoint_source_drives_only_its_resistor():
    text = tdc_edges.deck("* header", "* cells", 0.7, 56, [1e-9], 1e-10, 2e-9, 4.63e-12, 0.41, (20e-12, 20e-12))
    lines = [line for line in text.splitlines() if " breaks " in f" {line} "]
    assert [line.split()[0] for line in lines] == ["vbreak", "rbreak"]
    assert "1.022500e-09 0 " in lines[0] and "1.082500e-09 0)" in lines[0]
    # the plain run is the same deck without them
    plain = tdc_edges.without_breakpoints(text)
    assert " breaks " not in plain and "STEP BREAKPOINTS" not in plain
    assert len(plain.splitlines()) == len(text.splitlines()) - 4
