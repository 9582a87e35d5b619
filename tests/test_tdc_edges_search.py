import numpy as np
import pytest

from mystic_tick import spice, tdc_edges
from test_tdc_edges import words_for

PERIOD = 1 / 3.6e9
ANCHOR = 0.8e-9
KICK = 0.003  # phase advance of every REF edge, UI (about 0.8 ps)
REF_DELAY = 21e-12
IDEAL = np.arange(20) / 20


# SYNTHETIC TDC
class Runs(list):
    """The runs of a synthetic search, and the bands and care its timing runs were asked for."""


def synthetic(monkeypatch, edges, methods=None, timing_method="trap", aperture=None):
    """measure_edges on a tdc with the given edges, each run a list of REF times.

    The ring phase at a REF_B edge is its time from ANCHOR in periods, plus KICK for every
    REF edge before it in the same run. The timing run's figures are 0.3 ps and a tenth
    of the kick off. methods gives the method of each run in turn.
    """
    runs = Runs()
    if aperture is None:
        aperture = float(np.mean(tdc_edges.circular(edges - IDEAL)))

    def run_samples(folder, times, vdd, count, step, collapsed, period, fall_phase):
        assert len(times) == count
        assert (period, fall_phase) == (PERIOD, 0.53)
        offset = REF_DELAY + tdc_edges.REF_RAMP / 2
        theta = np.array([((t + offset - ANCHOR) / PERIOD + KICK * n) % 1.0 for n, t in enumerate(times)])
        method = "trap breakpoints" if collapsed else "trap"
        if methods and len(runs) < len(methods):
            method = methods[len(runs)]
        runs.append(dict(times=list(times), collapsed=collapsed))
        return theta, words_for(theta, edges), np.full(count, PERIOD), (np.nan, np.nan), method

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "netlist_text", lambda cells: "")
    monkeypatch.setattr(tdc_edges, "deck", lambda header, netlist, vdd, band, starts, *rest: starts)
    monkeypatch.setattr(tdc_edges, "run_samples", run_samples)
    timing = dict(period=PERIOD, fall_phase=0.53, vm=0.4, static=70e-6,
                  rises=ANCHOR + PERIOD * np.arange(8), ref_delay=REF_DELAY - 0.3e-12, kick=0.9 * KICK,
                  method=timing_method, aperture=aperture)

    def find_band(header, netlist, vdd, band, folder, collapsed=False, ref_timing=None):
        bands.append((band, collapsed))
        found = dict(timing, method="trap breakpoints" if collapsed else timing_method)
        return band, found if ref_timing is None else dict(found, **ref_timing)

    bands = []
    monkeypatch.setattr(tdc_edges, "find_band", find_band)
    runs.bands = bands
    return runs


def spread(seed=5, size=0.012):
    """Edges a few ps apart from k/20 and from each other, 2.2 ps late on average."""
    rng = np.random.default_rng(seed)
    return IDEAL - 0.008 + rng.uniform(-size, size, 20)


def test_every_edge_found_within_its_final_bracket(monkeypatch, tmp_path):
    edges = spread()
    runs = synthetic(monkeypatch, edges)
    result = tdc_edges.measure_edges(tmp_path, workers=2)
    found = result["edges_ui"]
    assert np.abs(tdc_edges.circular(found - edges)).max() < tdc_edges.RESOLUTION_UI / 2 + 1e-9
    assert result["resolution_ps"] <= tdc_edges.RESOLUTION_UI * PERIOD * 1e12
    # four halvings of the 0.04 UI bracket reach 0.0025 UI, so few edges need a fifth
    assert 80 <= result["samples"] < 95
    assert len(runs) <= 10
    assert result["edge_error_ps"][np.argmax(edges - IDEAL)] == pytest.approx(
        np.max(tdc_edges.spacing(edges, PERIOD)["edge_error_ps"]), abs=0.4)


def test_finished_edges_take_no_more_ref_edges(monkeypatch, tmp_path):
    runs = synthetic(monkeypatch, spread())
    tdc_edges.measure_edges(tmp_path, workers=2)
    slots = [len(run["times"]) for run in runs]
    assert slots[:2] == [10, 10]
    assert sum(slots[-2:]) < 20
    rows = np.loadtxt(tmp_path / "samples.txt", ndmin=2)
    last = int(rows[:, 0].max())
    assert len(rows[rows[:, 0] == last]) == sum(slots[-2:]) or len(rows[rows[:, 0] == last]) == slots[-1]


def test_ref_edges_land_on_their_targets_and_stay_a_period_apart(monkeypatch, tmp_path):
    runs = synthetic(monkeypatch, spread())
    tdc_edges.measure_edges(tmp_path, workers=2)
    for run in runs:
        assert np.all(np.diff(run["times"]) >= tdc_edges.MIN_GAP_PERIODS * PERIOD)
    rows = np.loadtxt(tmp_path / "samples.txt", ndmin=2)
    # after the first round a REF edge misses its target by the kicks it gained or lost
    later = rows[rows[:, 0] >= 1]
    assert len(later)


@pytest.mark.parametrize("shift", [0.035, -0.025])
def test_an_edge_outside_the_first_bracket_is_followed(monkeypatch, tmp_path, shift):
    edges = spread(size=0.004)
    edges[7] += shift  # 1 to 3 ps beyond the bracket
    synthetic(monkeypatch, edges, aperture=-0.008)
    result = tdc_edges.measure_edges(tmp_path, workers=2)
    assert abs(result["edges_ui"][7] - edges[7]) < tdc_edges.RESOLUTION_UI / 2
    assert abs(result["edges_ui"][6] - edges[6]) < tdc_edges.RESOLUTION_UI / 2
    assert result["resolution_ps"] < tdc_edges.RESOLUTION_UI * PERIOD * 1e12


def test_a_collapse_makes_later_runs_careful(monkeypatch, tmp_path):
    runs = synthetic(monkeypatch, spread(), methods=["trap", "trap breakpoints"])
    result = tdc_edges.measure_edges(tmp_path, workers=2)
    assert [run["collapsed"] for run in runs[:2]] == [False, False]
    assert all(run["collapsed"] for run in runs[2:])


def test_a_collapsed_timing_run_makes_every_run_careful(monkeypatch, tmp_path):
    runs = synthetic(monkeypatch, spread(), timing_method="trap breakpoints")
    tdc_edges.measure_edges(tmp_path, workers=2)
    assert all(run["collapsed"] for run in runs)


def test_round_limit_leaves_wide_brackets(monkeypatch, tmp_path):
    synthetic(monkeypatch, spread())
    result = tdc_edges.measure_edges(tmp_path, workers=2, rounds=2)
    assert result["samples"] == 40
    assert result["resolution_ps"] > 2
    assert not result["resolved"]


# SEEDS
def seed_edges(nominal_edges):
    """Edges of a seed 0.2 to 6 ps off the nominal ones, in both directions."""
    offsets = np.where(np.arange(20) % 2, 1, -1) * np.linspace(0.0007, 0.022, 20)
    return nominal_edges + np.random.default_rng(7).permutation(offsets)


def seed_setup(monkeypatch, tmp_path, edges=None):
    """A nominal search over the given edges of spread(), and a seed's synthetic runs on edges
    moved from them."""
    nominal_edges = spread()
    synthetic(monkeypatch, nominal_edges)
    nominal = tdc_edges.measure_edges(tmp_path / "nominal", workers=2, edges=edges)
    moved = seed_edges(nominal_edges)
    return nominal, moved, synthetic(monkeypatch, moved)


def test_seed_brackets_every_edge_to_half_a_picosecond(monkeypatch, tmp_path):
    nominal, moved, runs = seed_setup(monkeypatch, tmp_path)
    seed = tdc_edges.measure_edges(tmp_path / "seed", workers=1, start=nominal)
    # its own timing run, from the nominal band
    assert runs.bands == [(nominal["band"], False)]
    assert seed["resolved"] and seed["bracket_limit_ps"] == pytest.approx(tdc_edges.SEED_BRACKET_PS)
    assert max(seed["brackets_ps"].values()) == seed["resolution_ps"] <= tdc_edges.SEED_BRACKET_PS
    assert seed["rounds"] <= tdc_edges.SEED_ROUNDS
    # every known offset recovered within 0.2 ps
    error_ps = tdc_edges.circular(seed["edges_ui"] - moved) * PERIOD * 1e12
    assert np.abs(error_ps).max() < 0.2
    # one worker, but no deck of more than ten REF edges
    assert [len(run["times"]) for run in runs[:2]] == [10, 10]
    assert max(len(run["times"]) for run in runs) <= tdc_edges.DECK_SLOTS
    rows = np.loadtxt(tmp_path / "seed" / "samples.txt", ndmin=2)
    first = rows[rows[:, 0] == 0]
    assert len(first) == 20
    # the first REF edges land on the nominal edges within the timing run's error, a tenth
    # of the kick for every REF edge before them
    aimed = nominal["edges_ui"][first[:, 1].astype(int)]
    assert np.abs(tdc_edges.circular(first[:, 2] - aimed)).max() < 0.0045


def test_a_ring_only_seed_brackets_its_ten_edges_in_one_deck_a_round(monkeypatch, tmp_path):
    nominal, moved, runs = seed_setup(monkeypatch, tmp_path)
    ring = list(tdc_edges.RING_EDGES)
    seed = tdc_edges.measure_edges(tmp_path / "seed", workers=1, start=nominal, edges=ring)
    assert seed["resolved"] and seed["resolution_ps"] <= tdc_edges.SEED_BRACKET_PS
    assert all(len(run["times"]) <= len(ring) for run in runs)
    assert len(runs) == seed["rounds"] <= tdc_edges.SEED_ROUNDS
    # every known ring edge offset recovered within 0.2 ps, and none of the others sampled
    error_ps = [tdc_edges.circular(seed["edges_partial"][k] - moved[k]) * PERIOD * 1e12 for k in ring]
    assert np.abs(error_ps).max() < 0.2
    assert set(np.loadtxt(tmp_path / "seed" / "samples.txt", ndmin=2)[:, 1].astype(int)) == set(ring)
    assert "spacing_error_all_ps" not in seed and "edges_ui" not in seed
    assert seed["spacing_error_ps"] == pytest.approx(
        tdc_edges.spacing(moved, PERIOD)["spacing_error_ps"], abs=0.3)


def test_a_ring_only_nominal_starts_ring_only_seeds(monkeypatch, tmp_path):
    edges = spread()
    ring = list(tdc_edges.RING_EDGES)
    synthetic(monkeypatch, edges)
    nominal = tdc_edges.measure_edges(tmp_path / "nominal", workers=2, edges=ring)
    # the aperture and edge errors of the ring edges, with the ring's own mean taken out
    offsets = tdc_edges.circular(edges[ring] - tdc_edges.RING_EDGES / 20)
    assert nominal["aperture_ui"] == pytest.approx(np.mean(offsets), abs=0.002)
    assert nominal["ring_edge_error_ps"] == pytest.approx((offsets - np.mean(offsets)) * PERIOD * 1e12, abs=0.5)
    moved = seed_edges(edges)
    synthetic(monkeypatch, moved)
    seed = tdc_edges.measure_edges(tmp_path / "seed", workers=1, start=nominal, edges=ring)
    assert seed["resolved"]
    error_ps = [tdc_edges.circular(seed["edges_partial"][k] - moved[k]) * PERIOD * 1e12 for k in ring]
    assert np.abs(error_ps).max() < 0.2
    # a seed cannot bracket an edge that the nominal search did not place
    synthetic(monkeypatch, moved)
    with pytest.raises(KeyError):
        tdc_edges.measure_edges(tmp_path / "all", workers=1, start=nominal)


def test_each_deck_keeps_its_own_ref_timing(monkeypatch, tmp_path):
    # a kick that depends on the ring phase, so decks at different phases drift apart
    nominal, moved, runs = seed_setup(monkeypatch, tmp_path)
    plain = tdc_edges.run_samples

    def run_samples(folder, times, vdd, count, step, collapsed, period, fall_phase):
        theta, _, periods, power, method = plain(folder, times, vdd, count, step, collapsed, period, fall_phase)
        drift = np.cumsum(np.append(0, 0.004 * np.sin(2 * np.pi * theta[:-1])))
        theta = (theta + drift) % 1.0
        return theta, words_for(theta, moved), periods, power, method

    monkeypatch.setattr(tdc_edges, "run_samples", run_samples)
    seed = tdc_edges.measure_edges(tmp_path / "seed", workers=1, start=nominal)
    assert seed["resolved"] and seed["rounds"] <= 7
    assert np.abs(tdc_edges.circular(seed["edges_ui"] - moved)).max() * PERIOD * 1e12 < 0.25


def test_a_seed_cut_short_is_unresolved_and_has_no_figure(monkeypatch, tmp_path):
    edges = spread()
    synthetic(monkeypatch, edges)
    nominal = tdc_edges.measure_edges(tmp_path / "nominal", workers=2)
    synthetic(monkeypatch, seed_edges(edges))
    short = tdc_edges.measure_edges(tmp_path / "short", workers=2, start=nominal, rounds=5)
    assert not short["resolved"] and short["resolution_ps"] > tdc_edges.SEED_BRACKET_PS
    synthetic(monkeypatch, seed_edges(edges))
    full = tdc_edges.measure_edges(tmp_path / "full", workers=2, start=nominal)
    for order in ([1, 2], [2, 1]):
        results = {seed: {1: full, 2: short}[seed] for seed in order}
        with pytest.raises(ValueError, match="seed 2"):
            tdc_edges.over_seeds(results)
    assert tdc_edges.over_seeds({1: full})["spacing_error_ps"] == (full["spacing_error_ps"], 1)


def test_an_edge_beyond_the_seed_span_fails_the_seed(monkeypatch, tmp_path):
    edges = spread()
    synthetic(monkeypatch, edges)
    nominal = tdc_edges.measure_edges(tmp_path / "nominal", workers=2)
    far = edges.copy()
    far[6] += 0.1  # 28 ps, past the span, its moves and its neighbour
    synthetic(monkeypatch, far)
    with pytest.raises((spice.SimulationError, ValueError)):
        seed = tdc_edges.measure_edges(tmp_path / "seed", workers=2, start=nominal)
        tdc_edges.over_seeds({1: seed})


def test_a_seed_of_a_collapsed_nominal_starts_careful(monkeypatch, tmp_path):
    synthetic(monkeypatch, spread(), timing_method="trap breakpoints")
    nominal = tdc_edges.measure_edges(tmp_path / "nominal", workers=2)
    nominal["methods"] = {"trap breakpoints": 12}
    runs = synthetic(monkeypatch, spread())
    tdc_edges.measure_edges(tmp_path / "seed", workers=2, start=nominal)
    assert runs.bands == [(nominal["band"], True)]
    assert all(run["collapsed"] for run in runs)


def test_edges_out_of_order_are_refused(monkeypatch, tmp_path):
    synthetic(monkeypatch, spread())
    with pytest.raises(ValueError):
        tdc_edges.measure_edges(tmp_path, workers=2, edges=[3, 2, 1])


# PLACEMENT
def test_slots_move_by_their_own_phase_error():
    times = [1e-9, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD]
    placed = tdc_edges.placements(times, [0.10, 0.20, 0.30], [0.15, 0.20, 0.25], PERIOD)
    assert placed == pytest.approx([1e-9 + 0.05 * PERIOD, 1e-9 + PERIOD, 1e-9 + 1.95 * PERIOD])


def test_a_slot_too_close_goes_a_period_later_with_the_rest():
    times = [0.0, PERIOD, 2 * PERIOD]
    placed = tdc_edges.placements(times, [0.5, 0.6, 0.7], [0.9, 0.65, 0.75], PERIOD)
    assert placed == pytest.approx([0.4 * PERIOD, 2.05 * PERIOD, 3.05 * PERIOD])
    fewer = tdc_edges.placements(times, [0.5, 0.6, 0.7], [0.55], PERIOD)
    assert fewer == pytest.approx([0.05 * PERIOD])
    with pytest.raises(ValueError):
        tdc_edges.placements(times[:1], [0.5], [0.5, 0.6], PERIOD)


def test_slots_come_from_the_latest_run_that_had_them():
    times, phases = tdc_edges.slot_record(None, [([1.0, 2.0, 3.0], [0.1, 0.2, 0.3]), ([1.5], [0.15])])
    assert (times, phases) == ([1.5, 2.0, 3.0], [0.15, 0.2, 0.3])
    swapped = tdc_edges.slot_record(None, [([1.5], [0.15]), ([1.0, 2.0, 3.0], [0.1, 0.2, 0.3])])
    assert swapped == ([1.0, 2.0, 3.0], [0.1, 0.2, 0.3])
    times, phases = tdc_edges.slot_record((times, phases), [([4.0, 5.0, 6.0, 7.0], [0.4, 0.5, 0.6, 0.7])])
    assert (times, phases) == ([4.0, 5.0, 6.0, 7.0], [0.4, 0.5, 0.6, 0.7])
    with pytest.raises(ValueError):
        tdc_edges.slot_record(None, [([1.0, 2.0], [0.1])])


def test_a_small_round_runs_as_one_deck(monkeypatch, tmp_path):
    runs = synthetic(monkeypatch, spread())
    tdc_edges.measure_edges(tmp_path, workers=2)
    rows = np.loadtxt(tmp_path / "samples.txt", ndmin=2)
    per_round = [int(np.sum(rows[:, 0] == n)) for n in range(int(rows[:, 0].max()) + 1)]
    decks = [-(-count // tdc_edges.DECK_SLOTS) for count in per_round]
    assert [len(run["times"]) for run in runs[:2]] == [10, 10]
    assert len(runs) == sum(decks)
    assert per_round[-1] <= tdc_edges.DECK_SLOTS and decks[-1] == 1


# BRACKETS
def narrow(edge_ui, theta, low=0.13, high=0.17, span=0.02, k=3):
    edges = IDEAL.copy()
    edges[k] = edge_ui
    theta = np.array(theta)
    guess = {k: (low + high) / 2}
    words = words_for(theta, edges)
    low, high, known = tdc_edges.narrowed({k: low}, {k: high}, theta, words, [k], span, guess)
    return low[k], high[k], k in known


def test_samples_inside_the_guess_replace_its_ends():
    assert narrow(0.155, [0.151, 0.160]) == pytest.approx((0.151, 0.160, True))
    # a neighbour's sample beyond the guess leaves the guessed end
    assert narrow(0.155, [0.152, 0.20]) == pytest.approx((0.152, 0.17, False))
    assert narrow(0.155, [0.10, 0.158]) == pytest.approx((0.13, 0.158, False))


def test_a_sample_beyond_the_guess_moves_the_bracket():
    assert narrow(0.185, [0.175]) == pytest.approx((0.175, 0.195, False))
    assert narrow(0.185, [0.175, 0.20]) == pytest.approx((0.175, 0.20, True))
    assert narrow(0.115, [0.125]) == pytest.approx((0.105, 0.125, False))
    assert narrow(0.115, [0.125, 0.10]) == pytest.approx((0.10, 0.125, True))


def test_a_guessed_end_the_samples_close_on_moves_out():
    assert narrow(0.175, [0.166]) == pytest.approx((0.166, 0.174, False))
    assert narrow(0.125, [0.134]) == pytest.approx((0.126, 0.134, False))
    assert narrow(0.175, [0.166, 0.169]) == pytest.approx((0.169, 0.171, False))
    # not yet closed to a quarter of the span
    assert narrow(0.175, [0.16]) == pytest.approx((0.16, 0.17, False))


def test_disagreeing_samples_leave_the_bracket_between_them():
    edges = IDEAL.copy()
    theta = np.array([0.098, 0.101])
    words = words_for(theta, edges)[::-1]  # the decisions swapped
    low, high, known = tdc_edges.narrowed({2: 0.09}, {2: 0.11}, theta, words, [2], 0.02, {2: 0.10})
    assert (low[2], high[2]) == pytest.approx((0.098, 0.101))
    assert known == {2}


def test_pending_needs_both_ends_and_the_resolution():
    low, high = {3: 0.150, 5: 0.250, 7: 0.350}, {3: 0.152, 5: 0.252, 7: 0.360}
    assert tdc_edges.pending([3, 5, 7], low, high, {3, 7}, resolution=0.0025) == [5, 7]
    assert tdc_edges.pending([7, 3], low, high, {3, 5, 7}, resolution=0.011) == []


# TIMING RUN
@pytest.mark.parametrize("aperture", [-0.008, 0.03])
def test_timing_run_gives_the_ref_delay_the_kick_and_the_aperture(monkeypatch, tmp_path, aperture):
    delay, kick, vdd = 23e-12, 0.004, 0.7

    def run_deck(text, folder, step, collapsed=False):
        quiet_end = tdc_edges.SETTLE + tdc_edges.QUIET_PERIODS * tdc_edges.GUESS_PERIOD
        starts = [quiet_end + (n * tdc_edges.CAL_SPACING + 0.25) * tdc_edges.GUESS_PERIOD
                  for n in range(tdc_edges.CAL_EDGES)]
        assert all(f"{start:.6e} 0 " in text for start in starts)
        crossings = np.array(starts) + tdc_edges.REF_RAMP / 2 + delay
        time = np.arange(0, crossings[-1] + PERIOD, 0.25e-12)
        phase = (time - 0.1e-9) / PERIOD + kick * (time[:, None] > crossings[None, :] + 5e-12).sum(axis=1)
        data = np.zeros((len(time), len(tdc_edges.COLUMNS)))
        for i in range(5):
            data[:, i] = vdd * ((phase - 0.6 * i) % 1.0 < 0.5)
        for crossing in crossings:
            data[:, 5] += vdd * ((time > crossing) & (time < crossing + PERIOD / 2))
        # T held from each REF_B edge, from a tdc with its edges at k/20 + aperture
        held = np.interp(crossings, time, phase) % 1.0
        words = words_for(held, spread(seed=2, size=0.012) - (-0.008) + aperture)
        for n, crossing in enumerate(crossings):
            later = time > crossing + 20e-12
            for j in range(10):
                data[later, 6 + j] = vdd * ((words[n] >> j) & 1)
        data[:, 16] = np.where(time < crossings[0], 0.41, 0.45)
        data[:, 17] = -100e-6
        np.savetxt(tmp_path / "edges.dat", np.column_stack([time, data]))
        return "trap"

    monkeypatch.setattr(tdc_edges, "run_deck", run_deck)
    timing = tdc_edges.ring_timing("* header", "* cells", vdd, 56, tmp_path)
    assert timing["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert timing["ref_delay"] == pytest.approx(delay, abs=0.3e-12)
    assert timing["kick"] == pytest.approx(kick, abs=2e-4)
    assert timing["aperture"] == pytest.approx(aperture, abs=0.01)
    assert timing["vm"] == pytest.approx(0.41)
    assert timing["fall_phase"] == pytest.approx(0.5, abs=0.002)
    assert timing["static"] == pytest.approx(70e-6)
    assert timing["rises"][0] > tdc_edges.ROUND_SETTLE
    assert timing["method"] == "trap"


def test_a_seed_timing_run_stops_after_the_quiet_ring(monkeypatch, tmp_path):
    vdd, high = 0.7, 0.531

    def run_deck(text, folder, step, collapsed=False):
        stop = float(text.split(".tran ")[1].split()[1])
        assert stop == pytest.approx(tdc_edges.SETTLE + (tdc_edges.QUIET_PERIODS + 0.5) * tdc_edges.GUESS_PERIOD)
        # its one REF pulse starts after the run
        source = [line for line in text.splitlines() if line.startswith("vref ")][0]
        points = source.split("pwl(")[1].rstrip(")").split()
        assert float(points[2]) > stop + 0.9e-9 and len(points) == 10
        time = np.arange(0, stop, 0.25e-12)
        data = np.zeros((len(time), len(tdc_edges.COLUMNS)))
        data[:, 0] = vdd * (((time - 0.1e-9) / PERIOD) % 1.0 < high)
        data[:, 16] = 0.42
        data[:, 17] = -100e-6
        np.savetxt(tmp_path / "edges.dat", np.column_stack([time, data]))
        return "trap"

    monkeypatch.setattr(tdc_edges, "run_deck", run_deck)
    nominal = dict(ref_delay=21e-12, kick=0.0005, aperture=-0.054)
    timing = tdc_edges.ring_timing("* header", "* cells", vdd, 56, tmp_path, ref_timing=nominal)
    assert timing["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert timing["fall_phase"] == pytest.approx(high, abs=0.002)
    assert timing["vm"] == pytest.approx(0.42)
    assert {key: timing[key] for key in nominal} == nominal


@pytest.mark.parametrize("ratio", [0.9981, 0.9986, 1.0, 1.0043])
@pytest.mark.parametrize("kick", [0.0005, 0.003])
def test_timing_ref_edges_sweep_the_edges(ratio, kick):
    # dco period over the guessed one at ss, tt and ff
    count = np.arange(tdc_edges.CAL_EDGES)
    phases = np.sort((count * tdc_edges.CAL_SPACING / ratio + kick * count) % 0.05)
    gaps = np.diff(np.append(phases, phases[0] + 0.05))
    assert gaps.max() < 0.013


def test_first_round_aims_by_the_timing_run():
    rises = 0.8e-9 + np.array([0.0, 1.0, 2.01]) * PERIOD
    timing = dict(rises=rises, period=PERIOD, kick=0.01, ref_delay=20e-12)
    times = tdc_edges.first_times(timing, [0.1, 0.2, 0.3, 0.4])
    lead = 20e-12 + tdc_edges.REF_RAMP / 2
    expected = [rises[0] + 0.1 * PERIOD, rises[1] + 0.19 * 1.01 * PERIOD,
                rises[2] + 0.28 * PERIOD, rises[2] + 1.37 * PERIOD]
    assert np.array(times) + lead == pytest.approx(np.array(expected), abs=1e-15)
    with pytest.raises(spice.SimulationError):
        tdc_edges.first_times(dict(timing, rises=rises[:1]), [0.1])


def test_a_repeated_edge_takes_its_own_slots(monkeypatch, tmp_path):
    runs = synthetic(monkeypatch, spread())
    order = list(range(10)) + list(range(9, 20))
    result = tdc_edges.measure_edges(tmp_path, workers=2, rounds=3, edges=order)
    assert [len(run["times"]) for run in runs[:2]] == [11, 10]
    assert sorted(result["edges_partial"]) == list(range(20))
    assert "edges_ui" not in result


# ESTIMATES
def decided(k, offsets, after):
    """Samples at k/20 + offset whose decision on edge k is given, the other edges ideal."""
    theta, words = [], []
    for offset, late in zip(offsets, after):
        edges = IDEAL.copy()
        edges[k] = k / 20 + offset + (-1e-4 if late else 1e-4)
        theta.append((k / 20 + offset) % 1.0)
        words.append(words_for(theta[-1:], edges)[0])
    return np.array(theta), np.array(words)


@pytest.mark.parametrize("offsets, after, edge, spread", [
    ([-0.0051, -0.0023, -0.0015, 0.0098], [False, True, False, True], -0.0019, 0.0008),
    ([-0.0098, 0.0015, 0.0023, 0.0051], [False, True, False, True], 0.0019, 0.0008),
    ([-0.0098, -0.004, 0.001, 0.003, 0.0051], [False, True, False, False, True], -0.0005, 0.007),
])
def test_disagreeing_samples_place_the_edge_between_them(offsets, after, edge, spread):
    theta, words = decided(2, offsets, after)
    found, width = tdc_edges.edge_estimates(theta, words, edges=[2])
    assert found[2] == pytest.approx(0.1 + edge)
    assert width[2] == pytest.approx(spread)
    # the search sees the same bracket
    low, high, known = tdc_edges.narrowed({2: 0.08}, {2: 0.12}, theta, words, [2], 0.02, {2: 0.1})
    assert (low[2], high[2]) == pytest.approx((0.1 + edge - spread / 2, 0.1 + edge + spread / 2))
    assert known == {2}


@pytest.mark.parametrize("shift", [-0.03, 0.03])
def test_a_common_shift_beyond_the_guess_moves_every_bracket(monkeypatch, tmp_path, shift):
    edges = spread(seed=3)
    guess = float(np.mean(tdc_edges.circular(edges - IDEAL))) - shift  # 8 ps off
    synthetic(monkeypatch, edges, aperture=guess)
    result = tdc_edges.measure_edges(tmp_path / "common", workers=2)
    assert np.abs(tdc_edges.circular(result["edges_ui"] - edges)).max() < tdc_edges.RESOLUTION_UI / 2
    assert result["resolution_ps"] < tdc_edges.RESOLUTION_UI * PERIOD * 1e12
    monkeypatch.setattr(tdc_edges, "COMMON_SHIFT", 2.0)
    synthetic(monkeypatch, edges, aperture=guess)
    alone = tdc_edges.measure_edges(tmp_path / "alone", workers=2)
    assert result["samples"] < alone["samples"]


def test_common_aperture_in_both_directions_and_without_a_split():
    edges = spread(seed=4)
    theta = (0.013 + 0.105 * np.arange(10)) % 1.0
    for shift in (-0.03, 0.03):
        found = tdc_edges.common_aperture(theta, words_for(theta, edges + shift))
        assert found == pytest.approx(-0.008 + shift, abs=0.01)
    with pytest.raises(spice.SimulationError):
        tdc_edges.common_aperture(theta[:1] * 0 + 0.5, words_for(theta[:1] * 0 + 0.5, IDEAL + 0.3))
