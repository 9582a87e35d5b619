import re

import numpy as np
import pytest

from mystic_tick import blocks, spice

# Two coarse bits and two fine units, driven by a kit cell other than INVx1
DCO = """.subckt dco VDD VSS FC[1] FC[0] FF[1] FF[0]
+ P[4] P[3] P[2] P[1] P[0]
NRP4 P[0] P[4] VDD VDD pmos_lvt l=40n nfin=12
NRN4 P[0] P[4] VSS VSS nmos_lvt l=40n nfin=12
XC0 VSS VDD FC[0] CC0 INVx2_ASAP7_75t_R
NC0_0 CC0 P[0] CC0 VSS nmos_lvt l=140n nfin=1
XC1 VSS VDD FC[1] CC1 INVx2_ASAP7_75t_R
NC1_0 CC1 P[0] CC1 VSS nmos_lvt l=140n nfin=2
XF0 VSS VDD FF[0] CF0 INVx2_ASAP7_75t_R
NF0 CF0 P[0] CF0 VSS nmos_lvt l=30n nfin=1
XF1 VSS VDD FF[1] CF1 INVx2_ASAP7_75t_R
NF1 CF1 P[1] CF1 VSS nmos_lvt l=30n nfin=1
.ends
"""


def fake_ring(monkeypatch, run):
    """ngspice replaced by run, and every ring run read back as the same 3.6 GHz waves, with
    a supply current and the control lines after the ring nodes."""
    period = 1 / 3.6e9
    time_s = np.arange(0, 12e-9, period / 100)
    waves = np.column_stack([np.sin(2 * np.pi * time_s / period) for _ in range(5)])

    def read(path, columns):
        more = np.full((time_s.size, columns - 5), -1e-4)
        return time_s, np.column_stack([waves, more])

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", read)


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
    # The reference stops with the pulled run and the kicked and tuned runs go on past both
    assert ends["reference"] == pytest.approx(ends["pulled"], rel=1e-5)
    assert ends["kicked"] > 2 * ends["pulled"] and ends["tuned"] > 2 * ends["pulled"]
    assert "dco_tuned" in decks["tuned"] and "dco_tuned" not in decks["kicked"]
    # The dco on its own supply in every run, its current written after the ring nodes
    for deck in decks.values():
        assert "vdco VDD_DCO 0 {vdd}" in deck and "xdco VDD_DCO VSS FC_6" in deck
        assert "wrdata ring.txt v(P_0) v(P_1) v(P_2) v(P_3) v(P_4) i(vdco)" in deck
    assert runs["supply"][1] == pytest.approx(np.full(runs["supply"][0].size, -1e-4))
    assert len(runs["lines"][1]) == 71 and "CC5" in runs["lines"][1]
    assert [name for name, _, _ in runs["tune_steps"]][:7] == [f"fc{b}" for b in range(7)]
    assert len(runs["kick_times"]) == blocks.KICKS == 20
    kick_points = decks["kicked"].split("ikick 0 P_0 pwl(")[1].split(")")[0].split()
    assert len(kick_points) == 2 * (1 + 4 * blocks.KICKS)
    spacing = np.diff(runs["kick_times"]) * 3.6e9
    assert spacing == pytest.approx(np.full(blocks.KICKS - 1, blocks.KICK_SPACING))
    # The whole analog top: the counter samplers load REF_B, whose edge sets the pull
    assert "xsampler VDD VSS REF_B" in decks["pulled"] and "cpin_CR_0" in decks["pulled"]


def test_line_drivers_read_the_cell_and_line_of_every_code_bit():
    drivers = blocks.line_drivers(DCO)
    assert [driver["bit"] for driver in drivers] == [("FC", 0), ("FC", 1), ("FF", 0), ("FF", 1)]
    assert {driver["cell"] for driver in drivers} == {"INVx2_ASAP7_75t_R"}
    assert [driver["line"] for driver in drivers] == ["CC0", "CC1", "CF0", "CF1"]


def test_line_drivers_missing_or_garbled_fail():
    with pytest.raises(spice.SimulationError):
        blocks.line_drivers(DCO.replace(".subckt dco", ".subckt nodco"))
    with pytest.raises(spice.SimulationError, match="one each"):
        blocks.line_drivers(DCO.replace("XF1 VSS VDD FF[1] CF1 INVx2_ASAP7_75t_R\n", ""))
    with pytest.raises(spice.SimulationError, match="one code bit"):
        blocks.line_drivers(DCO.replace("XF1 VSS VDD FF[1] CF1", "XF1 VSS CF9 FF[1] CF1"))


def test_line_groups_split_coarse_bits_and_fine_states():
    drivers = blocks.line_drivers(DCO)
    groups = blocks.line_groups(drivers, 0b10, 1)
    assert [(g["name"], g["on"], len(g["drivers"])) for g in groups] == [
        ("fc0", False, 1), ("fc1", True, 1), ("ff_on", True, 1), ("ff_off", False, 1)]
    assert [g["name"] for g in blocks.line_groups(drivers, 0b01, 2)] == ["fc0", "fc1", "ff_on"]
    with pytest.raises(ValueError):
        blocks.line_groups(drivers, 128, 1)


def test_tuned_dco_moves_the_rail_that_holds_each_line():
    groups = blocks.line_groups(blocks.line_drivers(DCO), 0b10, 1)
    text = blocks.tuned_dco(DCO, groups)
    assert text.splitlines()[0].endswith("P[0] TUNE_fc0 TUNE_fc1 TUNE_ff_on TUNE_ff_off")
    assert text.startswith(".subckt dco_tuned VDD VSS FC[1]")
    # FC[0] is low, so its line is high and its pmos rail moves; FC[1] holds its line low
    assert "XC0 VSS TUNE_fc0 FC[0] CC0 INVx2_ASAP7_75t_R" in text
    assert "XC1 TUNE_fc1 VDD FC[1] CC1 INVx2_ASAP7_75t_R" in text
    assert "XF0 TUNE_ff_on VDD FF[0] CF0" in text and "XF1 VSS TUNE_ff_off FF[1] CF1" in text
    assert "NRN4 P[0] P[4] VSS VSS" in text


def test_tuning_lines_step_each_rail_towards_mid_rail_in_its_window():
    groups = blocks.line_groups(blocks.line_drivers(DCO), 0b10, 1)
    top = "xdco VDD VSS FC_1 FC_0\n+ FF_1 FF_0 P_4 P_3 P_2 P_1 P_0 dco\nxckv VDD VSS P_0 CKV ckv_buffer"
    steps = [(groups[0], 1e-9, 2e-9), (groups[1], 2e-9, 3e-9)]
    lines = blocks.tuning_lines(top, DCO, groups, steps)
    assert lines[0].splitlines()[0] == ("xdco VDD VSS FC_1 FC_0 FF_1 FF_0 P_4 P_3 P_2 P_1 P_0 "
                                        "TUNE_fc0 TUNE_fc1 TUNE_ff_on TUNE_ff_off dco_tuned")
    sources = {line.split()[0]: line for line in lines[2:]}
    assert sources["vtune_fc0"] == ("vtune_fc0 TUNE_fc0 0 pwl(0 {vdd} 1.000000e-09 {vdd} "
                                    "1.005000e-09 {vdd-0.005} 2.000000e-09 {vdd-0.005} "
                                    "2.005000e-09 {vdd})")
    assert sources["vtune_fc1"].startswith("vtune_fc1 TUNE_fc1 0 pwl(0 0 2.000000e-09 0 "
                                           "2.005000e-09 0.005 3.000000e-09 0.005")
    assert sources["vtune_ff_on"] == "vtune_ff_on TUNE_ff_on 0 0"
    assert sources["vtune_ff_off"] == "vtune_ff_off TUNE_ff_off 0 {vdd}"
    with pytest.raises(spice.SimulationError):
        blocks.tuning_lines(top.replace(" dco\n", " ring\n"), DCO, groups, steps)


def test_tuning_schedule_runs_the_groups_one_after_another():
    groups = blocks.line_groups(blocks.line_drivers(DCO), 0b10, 1)
    period = 1 / 3.6e9
    steps, windows = blocks.tuning_schedule(groups, 1e-9, period)
    length = (blocks.TUNE_SETTLE + blocks.TUNE_MEASURE) * period
    assert [step[0]["name"] for step in steps] == ["fc0", "fc1", "ff_on", "ff_off"]
    assert [step[1] for step in steps] == pytest.approx(1e-9 + np.arange(4) * length)
    assert [window[0] for window in windows] == pytest.approx(
        1e-9 + np.arange(4) * length + blocks.TUNE_SETTLE * period)
    assert [window[1] for window in windows] == pytest.approx([step[2] for step in steps])


def test_noise_deck_holds_every_ring_node_and_leaves_out_the_counter():
    bias = np.array([[0.35, 0.7, 0.0, 0.7, 0.02], [0.6, 0.1, 0.65, 0.05, 0.3]])
    deck = blocks.noise_deck(58, 32, bias)
    assert "vhold0 P_0 0 dc 0.35000 ac 1" in deck and "vhold4 P_4 0 dc 0.02000" in deck
    assert "hsense sense 0 vhold0 1" in deck
    assert deck.count("noise v(sense) vhold0") == 2 and deck.count("destroy all") == 2
    assert "alter vhold3 dc = 0.05000" in deck and "wrdata noise_1.txt" in deck
    # ngspice's KLU breaks .noise
    assert ".options sparse" in deck and "optran" not in deck
    # Every block on a ring node stays, the counter and its samplers and their loads go
    assert "xtdc VDD VSS REF_B P_4" in deck and "xckv VDD VSS P_0" in deck and "xout " in deck
    assert "xcounter" not in deck and "xsampler" not in deck
    assert "cw_q0" not in deck and "cpin_CR_0" not in deck and "cpin_T_0" in deck
    retry = blocks.noise_deck(58, 32, bias, rows=[1], optran=True)
    assert retry.count("noise v(sense)") == 1 and "wrdata noise_1.txt" in retry
    assert blocks.OPTRAN in retry.split(".control")[1]
    with pytest.raises(ValueError):
        blocks.noise_deck(58, 32, bias[:, :4])
    with pytest.raises(ValueError):
        blocks.noise_deck(58, 32, np.full((2, 5), np.nan))


def operating_point_fails_at(failing, retry_fails=()):
    """A stand-in ngspice that writes the file of every noise point of a deck but those in
    failing (in the first run) or retry_fails (in the retry), and the decks it was given."""
    decks = []

    def run(deck, folder, name, timeout=None):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        skip = retry_fails if folder.name == "retry" else failing
        files = re.findall(r"wrdata (\S+) onoise_spectrum", deck)
        for file in files:
            if file not in skip:
                (folder / file).write_text("1e3 1e-12\n1e4 1e-12\n")
        if set(files) & set(skip):
            raise spice.SimulationError(f"{folder}: ngspice failed: ['NOISE operating point failed']")
        return ""
    return run, decks


def test_noise_points_run_the_failed_points_again_the_other_way(monkeypatch, tmp_path):
    run, decks = operating_point_fails_at({"noise_1.txt", "noise_3.txt"})
    monkeypatch.setattr(spice, "run", run)
    bias = np.full((4, 5), 0.35)
    # A file left by an earlier run must not stand in for a failed point
    (tmp_path / "noise_1.txt").write_text("1e3 5e-12\n1e4 5e-12\n")
    for optran_first in (True, False):
        decks.clear()
        files, retried = blocks.noise_points(
            lambda rows, optran: blocks.noise_deck(58, 32, bias, rows, optran), [0, 1, 2, 3],
            lambda row: f"noise_{row}.txt", tmp_path, optran_first=optran_first)
        assert retried == [1, 3] and len(decks) == 2
        assert files[1] == tmp_path / "retry" / "noise_1.txt"
        assert files[2] == tmp_path / "noise_2.txt"
        assert decks[1].count("noise v(sense)") == 2
        assert (blocks.OPTRAN in decks[0]) == optran_first
        assert (blocks.OPTRAN in decks[1]) != optran_first


def test_noise_points_that_fail_both_ways_fail(monkeypatch, tmp_path):
    run, _ = operating_point_fails_at({"noise_1.txt"}, retry_fails={"noise_1.txt"})
    monkeypatch.setattr(spice, "run", run)
    bias = np.full((2, 5), 0.35)
    with pytest.raises(spice.SimulationError, match="1 noise points"):
        blocks.noise_points(lambda rows, optran: blocks.noise_deck(58, 32, bias, rows, optran),
                            [0, 1], lambda row: f"noise_{row}.txt", tmp_path)


def test_noise_top_fails_when_a_left_out_block_sits_on_a_ring_node():
    top = "xdco VDD VSS P_0 dco\nxcounter VDD VSS P_2 Q_0 tspc_counter\ncw_q0 Q_0 VSS 1f"
    with pytest.raises(spice.SimulationError, match="ring node"):
        blocks.noise_top(top)
    text, orphans = blocks.noise_top(top.replace("P_2", "CKV"))
    assert text == "xdco VDD VSS P_0 dco" and orphans == {"CKV", "Q_0"}
    with pytest.raises(spice.SimulationError, match="none of"):
        blocks.noise_top("xdco VDD VSS P_0 dco")


def test_line_noise_deck_senses_every_line_at_every_point():
    bias = np.array([[0.35, 0.7, 0.0, 0.7, 0.02], [0.6, 0.1, 0.65, 0.05, 0.3]])
    deck = blocks.line_noise_deck(DCO, 0b10, 1, bias, ["CC0", "CF1"])
    assert "xdco VDD 0 FC_1 FC_0 FF_1 FF_0 P_4 P_3 P_2 P_1 P_0 dco" in deck
    assert "vfc1 FC_1 0 {vdd*1}" in deck and "vfc0 FC_0 0 {vdd*0}" in deck
    assert "vff0 FF_0 0 {vdd*1}" in deck and "vff1 FF_1 0 {vdd*0}" in deck
    assert deck.count("noise v(xdco.CC0) vhold0") == 2 and "wrdata line_1_1.txt" in deck
    assert "hsense" not in deck
    retry = blocks.line_noise_deck(DCO, 0b10, 1, bias, ["CC0", "CF1"], jobs=[(1, 0)], optran=True)
    assert retry.count("noise v(") == 1 and "wrdata line_1_0.txt" in retry and blocks.OPTRAN in retry
    with pytest.raises(spice.SimulationError):
        blocks.line_noise_deck(DCO.replace("FF[0]\n", "FF[0] BIAS\n"), 0b10, 1, bias, ["CC0"])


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
    assert volts.shape == (4, 5)
    assert volts[:, 0] == pytest.approx([0.35, 0.70, 0.35, 0.0], abs=2e-3)
    # P_4 lags P_0 by 2.4 UI, so it leads by 0.6 UI of a period
    assert volts[:, 4] == pytest.approx(0.35 + 0.35 * np.sin(2 * np.pi * (phases - 2.4)), abs=2e-3)
    assert volts[:, 1] == pytest.approx(0.35 + 0.35 * np.sin(2 * np.pi * (phases - 0.6)), abs=2e-3)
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
    assert [name for name, _ in decks] == ["reference", "kicked", "pulled", "tuned", "pulled"]
    assert "vbreak" in decks[-1][1] and "chgtol" not in decks[-1][1]


def test_ring_runs_repeat_all_three_tight_when_one_collapses(monkeypatch, tmp_path):
    runs, decks = ring_attempts(monkeypatch, tmp_path,
                                lambda name, deck: name == "pulled" and "chgtol" not in deck)
    assert runs["tight"] and runs["breakpoints"]
    tight = {name for name, deck in decks if ".options chgtol=1e-17" in deck}
    assert tight == {"reference", "kicked", "pulled", "tuned"}
    assert all("vbreak" in deck for name, deck in decks[-3:] if name == "pulled")


def test_ring_runs_collapse_away_from_ref_goes_straight_to_tight(monkeypatch, tmp_path):
    runs, decks = ring_attempts(monkeypatch, tmp_path,
                                lambda name, deck: name == "kicked" and "chgtol" not in deck)
    assert runs["tight"] and not runs["breakpoints"]
    assert len(decks) == 8 and not any("vbreak" in deck for _, deck in decks)


def test_ring_runs_that_keep_collapsing_fail(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="too small"):
        ring_attempts(monkeypatch, tmp_path, lambda name, deck: name == "pulled")


def test_ring_runs_other_failures_are_not_retried(monkeypatch, tmp_path):
    def run(deck, folder, name):
        raise spice.SimulationError(f"{folder}: ngspice timed out after 3600 s")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="timed out"):
        blocks.ring_runs(58, 32, 3.6e9, tmp_path, workers=1)


def test_bench_adds_the_lines_to_the_ring_nodes_as_powers():
    model_bench = bench()
    coefficients = np.zeros(13)
    coefficients[0] = 1e13
    freq = np.geomspace(1e3, 1e9, 25)
    groups = [dict(name="fc5", gain=3e9, density=np.full_like(freq, 3.4e-17)),
              dict(name="ff_on", gain=0.1e9, density=np.full_like(freq, 3.4e-17))]
    ring = dict(isf=coefficients, bias_phases=np.arange(10) / 10, flicker=np.full(10, 1e-40),
                weighed=np.full(10, 1e-23), groups=groups, line_freq=freq)
    offsets = np.array([1e5, 1e6])
    result = model_bench.dco_noise(offsets, ring)
    nodes = 10 * np.log10(5 * 1e26 * 1e-23 / (2 * (2 * np.pi * offsets) ** 2))
    lines = 10 * np.log10((9e18 + 1e16) * 3.4e-17 / (2 * offsets ** 2))
    assert result["nodes"]["total"] == pytest.approx(nodes, abs=0.01)
    assert result["lines"] == pytest.approx(lines, abs=0.01)
    assert result["total"] == pytest.approx(10 * np.log10(10 ** (nodes / 10) + 10 ** (lines / 10)),
                                            abs=0.01)


def test_bench_line_shifts_compare_each_window_with_the_others():
    model_bench = bench()
    time_s = np.linspace(0, 3e-9, 3001)
    windows = [(0, 1e-9), (1e-9, 2e-9), (2e-9, 3e-9)]
    high = dict(name="fc1", on=False, drivers=[dict(line="CC1")])
    low = dict(name="fc0", on=True, drivers=[dict(line="CC0")])
    lines = {"CC0": np.where((time_s > 1e-9) & (time_s <= 2e-9), 0.006, 0.0),
             "CC1": np.where(time_s <= 1e-9, 0.695, 0.7)}
    runs = dict(lines=(time_s, lines), tune_windows=windows)
    shifts = model_bench.line_shifts(runs, [high, low, dict(high, name="ff_off")])
    assert shifts["fc1"] == pytest.approx(1.0, rel=0.01)
    assert shifts["fc0"] == pytest.approx(1.2, rel=0.01)
