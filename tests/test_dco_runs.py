from pathlib import Path

import numpy as np
import pytest

from mystic_tick import dco_runs, spice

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
                         ["a.txt", "b.txt", "c.txt"])
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert alters == ["alter vff10 dc = 0.7", "alter vfc0 dc = 0"]
    assert text.count("tran ") == 3 and text.count("destroy all") == 3
    assert "vfc2 fc2 0 0.7" in text and "vff9 ff9 0 0.7" in text and "vff10 ff10 0 0" in text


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
        dco_runs.measure("", "", [(1, 1), (2, 2)], "unused", guess_hz=[4e9])
    with pytest.raises(ValueError):
        dco_runs.measure("", "", [(1, 1)], "unused", guess_hz=[-4e9])
