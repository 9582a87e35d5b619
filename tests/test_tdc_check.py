import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import tdc_check  # noqa: E402
from mystic_tick import spice, tdc_code  # noqa: E402


def words_for(theta, shift=None):
    shift = np.zeros(20) if shift is None else shift
    words = []
    for x in theta:
        bits = []
        for j, phase in enumerate(tdc_code.PHASES):
            on = (phase + shift[round(phase * 20) % 20]) % 1.0
            off = (phase + 0.5 + shift[round(phase * 20 + 10) % 20]) % 1.0
            bits.append(int((x - on) % 1.0 < (off - on) % 1.0))
        words.append(tdc_code.pattern(bits))
    return np.array(words)


def test_ideal_edges_found_at_their_phases():
    theta = (np.arange(2000) * tdc_check.GOLDEN) % 1.0
    edges = tdc_check.edge_positions(theta, words_for(theta))
    assert np.allclose(tdc_check.circular(edges - np.arange(20) / 20), 0, atol=1e-3)


def test_one_late_edge_and_its_sign():
    shift = np.zeros(20)
    shift[7] = 0.01
    theta = (np.arange(4000) * tdc_check.GOLDEN) % 1.0
    error, gaps = tdc_check.spacing(tdc_check.edge_positions(theta, words_for(theta, shift)))
    assert error[7] == pytest.approx(0.0095, abs=5e-4)
    assert gaps[6] == pytest.approx(0.01, abs=5e-4)
    assert gaps[7] == pytest.approx(-0.01, abs=5e-4)
    assert np.argmax(np.abs(gaps)) in (6, 7)


def test_code_error_counts_a_swapped_pair():
    theta = np.array([0.31, 0.74])
    words = words_for(theta[::-1])
    miss, bubbles = tdc_check.code_errors(theta, words)
    assert bubbles == 0
    assert sorted(miss.tolist()) == [-8, 8]


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 11)
    value = np.abs(time - 0.5) * 2
    assert tdc_check.crossings(time, value, 0.5, rising=True) == pytest.approx([0.75])
    assert tdc_check.crossings(time, value, 0.5, rising=False) == pytest.approx([0.25])


def test_missing_edge_fails():
    theta = (np.arange(500) * tdc_check.GOLDEN) % 1.0
    words = words_for(theta) & ~np.int64(1 << 3)
    with pytest.raises(spice.SimulationError):
        tdc_check.edge_positions(theta, words)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "tdc.dat", len(tdc_check.COLUMNS))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "tdc.dat"
    path.write_text("0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, len(tdc_check.COLUMNS))


def test_output_between_rails_fails():
    time = np.arange(0, 4e-9, 1e-12)
    data = np.zeros((len(time), 16))
    data[:, 0] = 0.7 * (np.sin(2 * np.pi * 3.6e9 * time) > 0)
    data[:, 5] = 0.7 * ((time % 0.5e-9) > 0.25e-9)
    data[:, 6:] = 0.35
    with pytest.raises(spice.SimulationError):
        tdc_check.samples_of(time, data, 0.7)
