from pathlib import Path

import numpy as np
import pytest

from mystic_tick import blocks, dco_runs, sampler_figures, spice

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def ring(frequency, duration, step=4e-12, vdd=VDD, start_period=None, current=-2e-4):
    """Five smooth ring nodes, P(i+1) the inverse of P(i) a tenth of a period later.

    With start_period the ring begins at that period and reaches its own within one lap.
    """
    time = np.arange(0, duration, step)
    period = 1 / frequency
    if start_period is None:
        phase = time / period
    else:
        local = period + (start_period - period) * np.exp(-time / (0.4 * period))
        phase = np.cumsum(np.concatenate([[0], np.diff(time) / local[1:]]))
    nodes = [0.5 * vdd * (1 + np.tanh(3 * np.sin(2 * np.pi * (phase - node / 10)) * (-1) ** node))
             for node in range(5)]
    data = np.column_stack(nodes + [np.full_like(time, current)])
    return time, data


# CROSSINGS AND LAPS

def test_cubic_crossing_beats_a_straight_line():
    time = np.arange(0, 1e-9, 4e-12)
    wave = np.sin(2 * np.pi * 3.3e9 * time + 0.3)
    exact = (np.arange(1, 4) - 0.3 / (2 * np.pi)) / 3.3e9
    found = dco_runs.crossing_times(time, wave, 0.0, True)
    assert found == pytest.approx(exact[:len(found)], abs=2e-15)
    falling = dco_runs.crossing_times(time, wave, 0.0, False)
    assert falling == pytest.approx((np.arange(len(falling)) + 0.5 - 0.3 / (2 * np.pi)) / 3.3e9, abs=2e-15)


def test_lap_of_known_ring():
    time, data = ring(4.3e9, 2e-9)
    period, first, last = dco_runs.lap(time, data[:, :5], VDD / 2, 0.5e-9, 2e-9)
    assert 1 / period == pytest.approx(4.3e9, rel=2e-5)
    assert 0.5e-9 <= first < last <= 2e-9


def test_lap_needs_two_laps():
    time, data = ring(4.3e9, 2e-9)
    assert dco_runs.lap(time, data[:, :5], VDD / 2, 0.5e-9, 0.6e-9) is None
    assert dco_runs.lap(time, np.zeros((len(time), 5)), VDD / 2, 0, 2e-9) is None


# ONE CODE'S TRANSIENT

def test_read_code_frequency_and_power():
    time, data = ring(3.6e9, 1.2e-9, current=-2e-4)
    frequency, power, seen = dco_runs.read_code(time, data, 0.6e-9, 1.2e-9, VDD)
    assert frequency == pytest.approx(3.6e9, rel=2e-5)
    assert seen == frequency
    assert power == pytest.approx(VDD * 2e-4)


def test_read_code_ignores_the_start():
    # the first lap runs 2 % slow, and only laps after the settling time count
    time, data = ring(4.0e9, 1.5e-9, start_period=1.02 / 4.0e9)
    assert dco_runs.read_code(time, data, 0.75e-9, 1.5e-9, VDD)[0] == pytest.approx(4.0e9, rel=5e-5)
    early = dco_runs.lap(time, data[:, :5], VDD / 2, 0.0, 0.6e-9)[0]
    assert 1 / early < 3.995e9


def test_read_code_asks_for_a_longer_run():
    # a ring at half the guessed speed settles for too short a time in laps of its own
    time, data = ring(2.0e9, 3.0e-9)
    settled, stop, _ = dco_runs.window(4.0e9)
    frequency, _, seen = dco_runs.read_code(time, data, settled, stop + 1.5e-9, VDD)
    assert np.isnan(frequency)
    assert seen == pytest.approx(2.0e9, rel=1e-4)
    assert np.isnan(dco_runs.read_code(time, data, settled, stop, VDD)[0])


def test_read_code_rejects_garbage():
    time, data = ring(4.0e9, 1e-9)
    data[10, 2] = np.nan
    with pytest.raises(dco_runs.RunError):
        dco_runs.read_code(time, data, 0.3e-9, 1e-9, VDD)


def test_window_step_and_guess():
    settled, stop, step = dco_runs.window(2.5e9)
    assert settled == pytest.approx(dco_runs.SETTLE_LAPS / 2.5e9)
    assert stop - settled == pytest.approx(dco_runs.MEASURE_LAPS / 2.5e9)
    assert step == dco_runs.MAX_STEP
    assert dco_runs.window(8e9)[2] == pytest.approx(2.5e-12)
    assert dco_runs.window(8e9, step=1e-12)[2] == 1e-12


def test_garbled_or_missing_wrdata_fails(tmp_path):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "dco_ring_garbled.txt", dco_runs.RING + 1)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "ring.txt", dco_runs.RING + 1)


# CODES, DECK AND CORNER

def test_pin_levels_follow_the_cell_order():
    levels = dco_runs.pin_levels((0b1000001, 3), VDD)
    assert len(levels) == len(dco_runs.PIN_NAMES) == 71
    coarse = dict(zip(dco_runs.PIN_NAMES[:7], levels[:7]))
    assert coarse["fc6"] == VDD and coarse["fc0"] == VDD and coarse["fc5"] == 0
    fine = dict(zip(dco_runs.PIN_NAMES[7:], levels[7:]))
    assert [fine[f"ff{unit}"] for unit in range(5)] == [VDD, VDD, VDD, 0, 0]
    assert fine["ff63"] == 0


def test_codes_are_checked():
    assert dco_runs.check_codes([(3, 64), [0, 0]]) == [(3, 64), (0, 0)]
    for bad in ([(128, 0)], [(0, 65)], [(-1, 3)], [("a", 1)], [(1,)], []):
        with pytest.raises(ValueError):
            dco_runs.check_codes(bad)


def test_deck_alters_only_changed_pins():
    codes = [(5, 10), (5, 11), (4, 11)]
    windows = [dco_runs.window(4e9) for _ in codes]
    text = dco_runs.deck("* corner\n.param vdd=0.7\n", "* cells\n", codes, windows,
                         ["a.txt", "b.txt", "c.txt"], dco_runs.Product())
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert alters == ["alter vff10 dc = 0.7", "alter vfc0 dc = 0"]
    assert text.count("tran ") == 3 and text.count("destroy all") == 3
    assert "vfc2 FC_2 0 0.7" in text and "vff9 FF_9 0 0.7" in text and "vff10 FF_10 0 0" in text


def test_corner_header_overrides(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    header = dco_runs.corner_header(vdd=0.6, temp=80)
    assert ".param vdd=0.6\n" in header + "\n" and ".temp 80" in header
    assert "0.665" not in header and ".temp 125" not in header
    assert dco_runs.header_vdd(header) == 0.6
    assert dco_runs.header_vdd(dco_runs.corner_header()) == 0.665


def test_guess_must_match_codes():
    with pytest.raises(ValueError):
        dco_runs.measure("", "", [(1, 1), (2, 2)], "unused", dco_runs.Product(), guess_hz=[4e9])
    with pytest.raises(ValueError):
        dco_runs.measure("", "", [(1, 1)], "unused", dco_runs.Product(), guess_hz=[-4e9])


# PRODUCT LOADS

HEADER = "* corner\n.param vdd=0.7\n"


def product_deck(product, held=()):
    codes = [(5, 10), (4, 11)]
    return dco_runs.deck(HEADER, "* cells\n", codes, [dco_runs.window(4e9) for _ in codes],
                         ["a.txt", "b.txt"], product, held)


def test_product_deck_holds_the_analog_top():
    text = product_deck(dco_runs.Product(), [".ic v(xtdc.vm)=0.37"])
    lines = text.splitlines()
    for block in ("xckv", "xcounter", "xsampler", "xtdc", "xref", "xout"):
        line = next(line for line in blocks.analog_top().splitlines() if line.startswith(block + " "))
        assert line in lines
    assert any(line.startswith("xdco VDCO VSS FC_6 ") for line in lines)
    assert "vdco VDCO 0 {vdd}" in lines and "vdd VDD 0 {vdd}" in lines
    assert "vref ref_source 0 0" in lines and "rref ref_source REF_IN 50" in lines
    assert "croot REF_B 0 {0.6f*cap_scale}" in lines and "cclk CLK_OUT 0 {50f*cap_scale}" in lines
    assert "INVx1_ASAP7_75t_R" not in text and "vddl" not in text
    # the loads are held ahead of the control block, the ring as before
    assert lines.index(".ic v(xtdc.vm)=0.37") < lines.index(".control")
    assert ".ic v(P_0)=0 v(P_1)=0.7 v(P_2)=0 v(P_3)=0.7 v(P_4)=0.35" in lines
    assert "vref ref_source 0 {vdd}" in product_deck(dco_runs.Product(ref_high=True)).splitlines()


def test_product_needs_the_dco_on_vdd(monkeypatch):
    monkeypatch.setattr(blocks, "analog_top", lambda: "xdco VDDA VSS P_0 dco\n")
    with pytest.raises(spice.SimulationError):
        dco_runs.Product().lines()


def test_snapshot_takes_the_last_fall_after_settling():
    names, rows = sampler_figures.read_state(CASES / "dco_warm_state.txt")
    # falls at 0.95 ns (before settling) and 1.20 ns, and the last crossing is a rise
    assert dco_runs.snapshot(names, rows, VDD) == 6
    assert rows[6, 0] == pytest.approx(1.2e-9)
    with pytest.raises(dco_runs.RunError):
        dco_runs.snapshot(names, rows[:6], VDD)
    with pytest.raises(dco_runs.RunError):
        dco_runs.snapshot(["time", "v(p_3)"], rows[:, :2], VDD)


def test_held_lines_leave_out_the_ring_the_dco_and_driven_nets():
    names, rows = sampler_figures.read_state(CASES / "dco_warm_state.txt")
    driven = dco_runs.driven_nets(["vfc0 FC_0 0 0.7", "rref ref_source REF_IN 50"])
    assert driven == {"fc_0"}
    held = dco_runs.held_lines(names, rows[6], driven)
    assert held == [".ic v(xtdc.vm)=0.366545 v(ckv)=0.7"]


def test_held_lines_garbled_or_empty_fail():
    with pytest.raises(dco_runs.RunError):
        dco_runs.held_lines(["time", "v(ckv)"], [1e-9, np.nan], set())
    with pytest.raises(dco_runs.RunError):
        dco_runs.held_lines(["time", "v(p_0)", "v(xdco.cc0)"], [1e-9, 0.1, 0.7], set())


def test_warm_up_runs_once_and_holds_every_code(monkeypatch, tmp_path):
    runs, chains = [], []

    def run(text, folder, name):
        runs.append(name)
        assert " uic" in text and f" {dco_runs.WARM_SETTLED:.3g} " in text
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "warm.raw").write_text((CASES / "dco_warm_state.txt").read_text())

    def chain(header, netlist, codes, guess, folder, product, step, held):
        chains.append(held)
        return np.array([[4e9] * len(codes), [1e-4] * len(codes), [4e9] * len(codes)])

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(dco_runs, "chain", chain)
    product = dco_runs.Product()
    for batch in range(2):
        dco_runs.measure(HEADER, "", [(1, 1), (2, 2)], tmp_path / f"batch{batch}", product,
                         [4e9, 4e9], workers=2)
    assert runs == ["warm"]
    assert chains == [[".ic v(xtdc.vm)=0.366545 v(ckv)=0.7"]] * 4
    assert not (tmp_path / "batch0" / "warm" / "warm.raw").exists()


def test_warm_up_garbled_record_fails(monkeypatch, tmp_path):
    def run(text, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "warm.raw").write_text((CASES / "sampler_state_ascii_garbled.txt").read_text())

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(dco_runs.RunError):
        dco_runs.Product().start(HEADER, "", tmp_path)
