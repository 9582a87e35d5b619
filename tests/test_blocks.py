import numpy as np
import pytest

from mystic_tick import blocks, spice

STAGE = """.subckt dco VDD VSS P[4] P[3] P[2] P[1] P[0]
NRP4 P[0] P[4] VDD VDD pmos_lvt l=40n nfin=12
NRN4 P[0] P[4] VSS VSS nmos_lvt l=40n nfin=12
NRP0 P[1] P[0] VDD VDD pmos_lvt l=40n nfin=12
NF0 CF0 P[0] CF0 VSS nmos_lvt l=30n nfin=1
.ends
"""


def fake_ring(monkeypatch, run):
    """ngspice replaced by run, and every ring run read back as the same 3.6 GHz waves."""
    period = 1 / 3.6e9
    time_s = np.arange(0, 6e-9, period / 100)
    waves = np.column_stack([np.sin(2 * np.pi * time_s / period) for _ in range(5)])
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, columns: (time_s, waves))


def test_analog_top_is_flattened_with_plain_bus_names():
    body = blocks.analog_top()
    assert ".subckt" not in body.lower() and ".ends" not in body.lower()
    assert "P_0" in body and "FF_63" in body and "[" not in body
    # No orphan continuation line opens the body
    assert not body.lstrip().startswith("+")


def test_ring_runs_end_the_pulled_run_after_the_falling_edge(monkeypatch, tmp_path):
    decks = {}

    def run(deck, folder, name):
        decks[folder.name] = deck
        return ""

    fake_ring(monkeypatch, run)
    runs = blocks.ring_runs(58, 32, 3.6e9, tmp_path, workers=1)
    rise, fall = runs["edge_times"] - blocks.REF_EDGE / 2
    assert fall - rise == pytest.approx(2e-9)
    assert runs["pull_end"] == pytest.approx(fall + blocks.PULL_TAIL)
    ends = {name: float(deck.split(".tran ")[1].split()[1]) for name, deck in decks.items()}
    assert ends["pulled"] == pytest.approx(runs["pull_end"], rel=1e-5)
    # The reference stops with the pulled run and the kicked run goes on past both
    assert ends["reference"] == pytest.approx(ends["pulled"], rel=1e-5)
    assert ends["kicked"] > 2 * ends["pulled"]
    assert len(runs["kick_times"]) == blocks.KICKS == 20
    kick_points = decks["kicked"].split("ikick 0 P_0 pwl(")[1].split(")")[0].split()
    assert len(kick_points) == 2 * (1 + 4 * blocks.KICKS)
    spacing = np.diff(runs["kick_times"]) * 3.6e9
    assert spacing == pytest.approx(np.full(blocks.KICKS - 1, blocks.KICK_SPACING))
    # The whole analog top: the counter samplers load REF_B, whose edge sets the pull
    assert "xsampler VDD VSS REF_B" in decks["pulled"] and "cpin_CR_0" in decks["pulled"]


def test_ring_stage_finds_the_driver_of_p0():
    devices = blocks.ring_stage(STAGE)
    assert [d[0] for d in devices] == ["NRP4", "NRN4"]
    deck = blocks.noise_deck(STAGE, np.array([[0.35, 0.02], [0.6, 0.1]]))
    assert "NRP4 p0 gin vdd vdd pmos_lvt l=40n nfin=12" in deck
    assert "NRN4 p0 gin 0 0 nmos_lvt l=40n nfin=12" in deck
    assert deck.count("noise v(sense) vp0") == 2
    assert "alter vgin dc = 0.10000" in deck
    # ngspice's KLU breaks .noise
    assert ".options sparse" in deck


def test_ring_stage_missing_or_garbled_fails():
    with pytest.raises(spice.SimulationError):
        blocks.ring_stage(STAGE.replace(".subckt dco", ".subckt nokit"))
    with pytest.raises(spice.SimulationError):
        blocks.ring_stage(STAGE.replace("NRN4 P[0]", "NRN4 P[9]"))
    with pytest.raises(ValueError):
        blocks.noise_deck(STAGE, np.array([0.35, 0.02, 0.1]))


def test_ring_deck_kicks_and_edges():
    deck = blocks.ring_deck(58, 32, 2e-9, 2.7e-12, kicks=[1e-9], ref_edges=None)
    current = blocks.KICK_CHARGE / (blocks.KICK_RAMP + blocks.KICK_FLAT)
    assert f"{current:.6e}" in deck and "ikick 0 P_0" in deck
    assert "vref ref_source 0 0" in deck
    # Band 58 is 0111010: FC_1, FC_3, FC_4 and FC_5 high
    assert "vfc1 FC_1 0 {vdd*1}" in deck and "vfc0 FC_0 0 {vdd*0}" in deck
    assert "vff31 FF_31 0 {vdd*1}" in deck and "vff32 FF_32 0 {vdd*0}" in deck
    deck = blocks.ring_deck(58, 32, 2e-9, 2.7e-12, ref_edges=(0.5e-9, 2.5e-9))
    assert "pwl(0 0 5.000000e-10 0" in deck and "ikick" not in deck
    with pytest.raises(ValueError):
        blocks.ring_deck(128, 32, 2e-9, 2.7e-12)
    with pytest.raises(ValueError):
        blocks.ring_deck(58, 65, 2e-9, 2.7e-12)


def breakpoint_times(text):
    line = next(line for line in text.splitlines() if line.startswith("vbreak "))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)


def test_breakpoints_follow_each_edge_in_either_order():
    corners = round(blocks.BREAK_SPAN / blocks.BREAK_SPACING) + 1
    for starts in ([1e-9, 3e-9], [3e-9, 1e-9]):
        lines = blocks.breakpoint_lines(starts)
        assert lines[1] == "rbreak breaks 0 1k"
        times, values = breakpoint_times("\n".join(lines))
        assert times[0] == 0 and times.size == 1 + 2 * corners
        first, second = times[1:1 + corners], times[1 + corners:]
        assert first[0] == pytest.approx(1e-9) and second[0] == pytest.approx(3e-9)
        assert np.diff(first) == pytest.approx(np.full(corners - 1, blocks.BREAK_SPACING))
        assert first[-1] == pytest.approx(1e-9 + blocks.BREAK_SPAN)
        assert np.all(values == 0)


def test_breakpoints_that_overlap_or_are_missing_fail():
    with pytest.raises(ValueError):
        blocks.breakpoint_lines([1e-9, 1e-9 + blocks.BREAK_SPAN / 2])
    with pytest.raises(ValueError):
        blocks.breakpoint_lines([])
    with pytest.raises(ValueError):
        blocks.breakpoint_lines([0.0])


def test_ring_deck_breakpoints_sit_on_the_ref_edges():
    edges = (0.7e-9, 2.7e-9)
    assert "vbreak" not in blocks.ring_deck(58, 32, 4e-9, 2.7e-12, ref_edges=edges)
    assert "vbreak" not in blocks.ring_deck(58, 32, 4e-9, 2.7e-12, breakpoints=True)
    deck = blocks.ring_deck(58, 32, 4e-9, 2.7e-12, ref_edges=edges, breakpoints=True)
    times, _ = breakpoint_times(deck)
    corners = round(blocks.BREAK_SPAN / blocks.BREAK_SPACING) + 1
    assert times[[1, 1 + corners]] == pytest.approx(edges)
    # The source touches no node of the top
    assert sum(" breaks " in f" {line} " for line in deck.splitlines()) == 2


def test_bias_points_follow_the_cycle():
    period = 1 / 3.6e9
    time_s = np.arange(0, 3e-9, period / 200)
    phase = time_s / period
    waves = np.column_stack([0.35 + 0.35 * np.sin(2 * np.pi * (phase - 0.6 * i)) for i in range(5)])
    phases, volts = blocks.bias_points(time_s, waves, 0.35, count=4)
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75])
    assert volts[:, 0] == pytest.approx([0.35, 0.70, 0.35, 0.0], abs=2e-3)
    # P_4 lags P_0 by 2.4 UI, so it leads by 0.6 UI of a period
    assert volts[:, 1] == pytest.approx(0.35 + 0.35 * np.sin(2 * np.pi * (phases - 2.4)), abs=2e-3)
    with pytest.raises(spice.SimulationError):
        blocks.bias_points(time_s[:50], waves[:50], 0.35)


def bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_picks_the_worst_bandwidth_and_peaking_in_both_orders():
    model_bench = bench()
    k = -0.006
    low = dict(k_real=k * 0.8, k_hat=k)  # gain 20 % low: narrower, less peaking
    high = dict(k_real=k * 1.2, k_hat=k)
    law = model_bench.plant.BandLaw.typical()
    for gains in ({12.8: low, 19.2: high}, {12.8: high, 19.2: low}):
        rows, bandwidth, peaking = model_bench.bandwidth_figures(gains, law, None)
        assert bandwidth == pytest.approx(min(row[0] for row in rows.values()))
        assert peaking == pytest.approx(max(row[1] for row in rows.values()))
    assert rows[12.8][0] != pytest.approx(rows[19.2][0], rel=0.01)
    # G follows Nr on the walks, so the loop gain ends near 1 and the bandwidth near the
    # calibrated loop's 3.4 MHz
    for name in ("walk_12.8_to_19.2", "walk_19.2_to_12.8"):
        assert rows[name][0] == pytest.approx(3.4, rel=0.05) and rows[name][1] < 1.5


def test_interpolated_law_keeps_measured_bands():
    model_bench = bench()
    measured = {0: (8e9, 7e9), 64: (4e9, 3.8e9), 127: (2.2e9, 2.1e9)}
    bands = model_bench.interpolated_law(measured)
    assert len(bands) == 128
    assert bands[64] == pytest.approx(measured[64])
    # Halfway in code is halfway in period
    assert 1 / bands[32][0] == pytest.approx(0.5 / 8e9 + 0.5 / 4e9)


def test_preset_codes_pick_the_band_and_the_slope_around_the_preset():
    from mystic_tick import noise, plant
    model_bench = bench()
    law = plant.BandLaw.typical()
    plan = model_bench.preset_codes(law, nrs=(12.8, 19.2))
    for nr, row in plan.items():
        coarse, fine, _, _ = noise.lock_preset(law, nr)
        centre = int(round(fine))
        assert row["coarse"] == coarse
        assert row["slope"] == (centre - model_bench.SLOPE_SPAN, centre + model_bench.SLOPE_SPAN)
        assert row["codes"][:2] == [(coarse, 16), (coarse, 48)]
    # A faster Nr sits on a lower, faster band
    assert plan[19.2]["coarse"] < plan[12.8]["coarse"]


def test_preset_codes_off_the_fine_range_fail():
    from mystic_tick import plant
    model_bench = bench()
    # A law whose bands are far apart puts the preset near a rail of the fine range
    bands = {code: (4e9 * 0.9 ** code, 4e9 * 0.9 ** code * 0.999) for code in range(128)}
    law = plant.BandLaw(bands, 0.0, 0.0)
    with pytest.raises(ValueError):
        model_bench.preset_codes(law, nrs=(14.0,))


def fake_dco(law, temp_coeff, supply_coeff, calls):
    """dco_runs.frequencies on a known law, with linear supply and temperature terms."""
    def frequencies(codes, folder, vdd=None, temp=None, workers=1, guess_hz=None, step=None):
        calls.append(list(codes))
        d_vdd = 0.0 if vdd is None else vdd - spice.vdd()
        d_temp = 0.0 if temp is None else temp - 27.0
        return np.array([law.frequency(c, f) * (1 + temp_coeff * d_temp + supply_coeff * d_vdd)
                         for c, f in codes])
    return frequencies


def test_band_law_recovers_a_known_law(monkeypatch, tmp_path):
    from mystic_tick import dco_runs, plant
    model_bench = bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    law = plant.BandLaw.typical()
    calls = []
    monkeypatch.setattr(dco_runs, "frequencies", fake_dco(law, -1.1e-3, 1.2, calls))
    result = model_bench.band_law(tmp_path, 2)
    assert result["temp_coeff"] == pytest.approx(-1.1e-3, rel=1e-3)
    assert result["supply_coeff"] == pytest.approx(1.2, rel=1e-3)
    for nr, gain in result["gains"].items():
        band = gain["coarse"]
        k = (law.f48[band] - law.f16[band]) / 32 / model_bench.F_REF
        assert gain["k_hat"] == pytest.approx(k, rel=1e-3)
        assert gain["k_real"] == pytest.approx(k, rel=1e-3)
        assert result["law"].f16[band] == pytest.approx(law.f16[band], rel=1e-9)
    # Grid, preset codes and supply and temperature runs, each code once
    codes = [code for call in calls for code in call]
    assert len(codes) == len(set(codes)) + 3 == result["codes"]
    assert result["codes"] <= 2 * len(model_bench.GRID) + 4 * len(model_bench.NR_CASES) + 4


def test_band_law_missing_frequency_fails(monkeypatch, tmp_path):
    from mystic_tick import dco_runs, plant
    model_bench = bench()
    law = plant.BandLaw.typical()
    good = fake_dco(law, 0.0, 1.0, [])

    def missing(codes, folder, **options):
        found = good(codes, folder, **options)
        found[0] = np.nan
        return found

    monkeypatch.setattr(dco_runs, "frequencies", missing)
    with pytest.raises(spice.SimulationError):
        model_bench.band_law(tmp_path, 2)


def test_band_law_guesses_from_the_corner_and_then_from_what_it_measured(monkeypatch, tmp_path):
    from mystic_tick import dco_runs, plant
    model_bench = bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    law = plant.BandLaw.fast()
    guesses = []
    fake = fake_dco(law, 0.0, 1.0, [])

    def frequencies(codes, folder, guess_hz=None, **options):
        guesses.extend(zip(codes, guess_hz))
        return fake(codes, folder, **options)

    monkeypatch.setattr(dco_runs, "frequencies", frequencies)
    model_bench.band_law(tmp_path, 2)
    # Every guess within 1 % of the corner's own law, neither scaled twice nor typical
    for code, guess in guesses:
        assert guess == pytest.approx(law.frequency(*code), rel=0.01)
    assert plant.BandLaw.typical().frequency(0, 16) < 0.8 * law.frequency(0, 16)


def ring_attempts(monkeypatch, tmp_path, collapses):
    """ring_runs on a stand-in ngspice that collapses where collapses(name, deck) says,
    and the decks it was given, by run name."""
    decks = []

    def run(deck, folder, name):
        decks.append((folder.name, deck))
        if collapses(folder.name, deck):
            raise spice.SimulationError(f"{folder}: ngspice failed: ['Timestep too small']")
        return ""

    fake_ring(monkeypatch, run)
    return blocks.ring_runs(58, 32, 3.6e9, tmp_path, workers=1), decks


def test_ring_runs_repeat_a_collapsed_pulled_run_alone_with_breakpoints(monkeypatch, tmp_path):
    runs, decks = ring_attempts(monkeypatch, tmp_path,
                                lambda name, deck: name == "pulled" and "vbreak" not in deck)
    assert runs["breakpoints"] and not runs["tight"]
    assert [name for name, _ in decks] == ["reference", "kicked", "pulled", "pulled"]
    assert "vbreak" in decks[-1][1] and "chgtol" not in decks[-1][1]


def test_ring_runs_repeat_all_three_tight_when_one_collapses(monkeypatch, tmp_path):
    runs, decks = ring_attempts(monkeypatch, tmp_path,
                                lambda name, deck: name == "pulled" and "chgtol" not in deck)
    assert runs["tight"] and runs["breakpoints"]
    tight = {name for name, deck in decks if ".options chgtol=1e-17" in deck}
    assert tight == {"reference", "kicked", "pulled"}
    assert all("vbreak" in deck for name, deck in decks[-3:] if name == "pulled")


def test_ring_runs_collapse_away_from_ref_goes_straight_to_tight(monkeypatch, tmp_path):
    runs, decks = ring_attempts(monkeypatch, tmp_path,
                                lambda name, deck: name == "kicked" and "chgtol" not in deck)
    assert runs["tight"] and not runs["breakpoints"]
    assert len(decks) == 6 and not any("vbreak" in deck for _, deck in decks)


def test_ring_runs_that_keep_collapsing_fail(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="too small"):
        ring_attempts(monkeypatch, tmp_path, lambda name, deck: name == "pulled")


def test_ring_runs_other_failures_are_not_retried(monkeypatch, tmp_path):
    def run(deck, folder, name):
        raise spice.SimulationError(f"{folder}: ngspice timed out after 3600 s")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="timed out"):
        blocks.ring_runs(58, 32, 3.6e9, tmp_path, workers=1)
