import math
from pathlib import Path

import numpy as np
import pytest

from mystic_tick import dco_table
from mystic_tick.dco_table import TableError

CASES = Path(__file__).parent / "cases"


def linear_table(bands, top=5.0e9, band_step=20e6, k=1e6):
    return {band: {code: top - band_step * band - k * code for code in dco_table.FINE_CODES}
            for band in bands}


# FREQUENCY

def square(freq, duration=5e-9, step=0.5e-12, vdd=0.7, delay=0.0):
    time = np.arange(0, duration, step)
    phase = (time - delay) * freq % 1
    return time, np.where(phase < 0.5, vdd, 0.0)


def test_frequency_of_known_wave():
    time, volt = square(3.6e9)
    assert dco_table.frequency(time, volt, 0.35, 1e-9, 8) == pytest.approx(3.6e9, rel=1e-3)


def test_frequency_uses_last_cycles_after_settle():
    slow_t, slow_v = square(1.8e9, duration=2e-9)
    fast_t, fast_v = square(3.6e9, duration=3e-9)
    time = np.concatenate([slow_t, 2e-9 + fast_t[1:]])
    volt = np.concatenate([slow_v, fast_v[1:]])
    assert dco_table.frequency(time, volt, 0.35, 2.1e-9, 6) == pytest.approx(3.6e9, rel=1e-3)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(TableError):
        dco_table.frequency(time, np.zeros_like(time), 0.35, 0.0, 4)
    with pytest.raises(TableError):
        dco_table.frequency(time, np.full_like(time, np.nan), 0.35, 0.0, 4)


# FIGURES ON A LINEAR LAW

def test_linear_law_by_hand():
    table = linear_table(range(0, 100))
    # 43 of the 63 MHz fine range are shared with the next band
    assert dco_table.overlap_min(table) == pytest.approx(100 * 43 / 63)
    assert dco_table.center_spacing(table) == pytest.approx(20.0)
    assert dco_table.k_near(table, 3.6e9) == pytest.approx(-1e6)


def test_factor_of_two_is_seen():
    assert dco_table.center_spacing(linear_table(range(100), k=2e6)) == pytest.approx(10.0)
    assert dco_table.center_spacing(linear_table(range(100), band_step=40e6)) == pytest.approx(40.0)
    assert dco_table.overlap_min(linear_table(range(100), band_step=40e6)) == pytest.approx(100 * 23 / 63)


def test_worst_pair_found_in_both_orders():
    table = linear_table(range(60))
    for band in range(31, 60):
        for code in table[band]:
            table[band][code] -= 10e6
    forward = dict(sorted(table.items()))
    backward = dict(sorted(table.items(), reverse=True))
    for order in (forward, backward):
        assert dco_table.center_spacing(order) == pytest.approx(30.0)
        assert dco_table.overlap_min(order) == pytest.approx(100 * 33 / 63)


def test_overlap_pair_order():
    low = {0: 3.60e9, 16: 3.584e9, 48: 3.552e9, 63: 3.537e9}
    high = {0: 3.62e9, 16: 3.604e9, 48: 3.572e9, 63: 3.557e9}
    assert dco_table.overlap_pct(low, high) == pytest.approx(100 * 43 / 63)
    assert dco_table.overlap_pct(high, low) == pytest.approx(100 * 43 / 63)


def test_reach_picks_the_end_bands():
    fast = {16: 5.0e9, 32: 4.98e9, 48: 4.96e9}
    slow = {16: 3.1e9, 32: 3.08e9, 48: 3.06e9}
    for table in ({0: fast, 127: slow}, {127: slow, 0: fast}, {0: slow, 127: fast}):
        assert dco_table.reach_high(table) == 5.0e9
        assert dco_table.reach_low(table) == 3.06e9
    ends = {0: {16: 5.0e9, 32: 4.98e9}, 127: {48: 3.06e9, 32: 3.08e9}}
    assert dco_table.reach_high(ends) == 5.0e9
    assert dco_table.reach_low(ends) == 3.06e9
    with pytest.raises(TableError):
        dco_table.reach_low({0: {16: 5.0e9, 32: 4.98e9}, 127: {16: 3.1e9, 32: 3.08e9}})


def test_pairs_only_inside_range():
    table = linear_table(range(100))
    table[0] = {code: 9e9 - 1e6 * code for code in dco_table.FINE_CODES}
    assert dco_table.center_spacing(table) == pytest.approx(20.0)


# TABLE FILES

def test_case_file_figures():
    table = dco_table.read_table(CASES / "dco_linear.csv")
    assert sorted(table) == [10, 11, 12, 13]
    assert dco_table.overlap_min(table) == pytest.approx(100 * 43 / 63)
    assert dco_table.center_spacing(table) == pytest.approx(20.0)


def test_round_trip(tmp_path):
    table = linear_table(range(30, 40))
    dco_table.write_table(table, tmp_path / "band_table.csv")
    back = dco_table.read_table(tmp_path / "band_table.csv")
    assert back[35][48] == pytest.approx(table[35][48], rel=1e-6)


@pytest.mark.parametrize("name", ["dco_garbled.csv", "dco_missing_code.csv", "dco_absent.csv"])
def test_bad_files_raise(name):
    with pytest.raises(TableError):
        dco_table.read_table(CASES / name)


def test_bad_tables_raise():
    with pytest.raises(TableError):
        dco_table.overlap_min({})
    table = linear_table(range(50))
    table[20][16] = math.nan
    with pytest.raises(TableError):
        dco_table.center_spacing(table)
    with pytest.raises(TableError):
        dco_table.overlap_min(linear_table(range(2), top=9e9))


# TWO-CODE BANDS AND THE BAND LAW

STEP_D = 2.7e-12    # coarse LSB period
STEP_K = STEP_D / 23    # fine code period


def additive(band, fine, weights=None):
    weights = weights or [STEP_D * 2 ** bit for bit in range(7)]
    period = 125e-12 + sum(w for bit, w in enumerate(weights) if band >> bit & 1)
    return 1 / (period + (fine - 32) * STEP_K)


def test_filled_is_linear_in_period():
    row = {0: additive(40, 0), 63: additive(40, 63)}
    full = dco_table.filled(row)
    assert full[16] == pytest.approx(additive(40, 16), rel=1e-12)
    assert full[48] == pytest.approx(additive(40, 48), rel=1e-12)
    assert dco_table.k_band(full) == pytest.approx((additive(40, 48) - additive(40, 16)) / 32)
    with pytest.raises(TableError):
        dco_table.filled({0: 4e9, 48: 3.9e9})
    with pytest.raises(TableError):
        dco_table.filled({0: 4e9, 63: math.nan})


def test_law_recovers_bit_weights():
    weights = [STEP_D * 2 ** bit for bit in range(7)]
    weights[5] *= 0.5
    centres = {band: 1 / additive(band, 32, weights) for band in range(20, 90, 3)}
    rows = {band: {0: additive(band, 0, weights), 63: additive(band, 63, weights)} for band in (30, 70)}
    law = dco_table.BandLaw(centres, rows)
    assert law.weights[1:] == pytest.approx(weights, rel=1e-6)
    assert law.fine_period(50) == pytest.approx(STEP_K, rel=1e-6)
    assert law.row(63, (16,))[16] == pytest.approx(additive(63, 16, weights), rel=1e-9)
    assert max(abs(r) for r in law.residual_codes(centres).values()) < 1e-6


def test_law_needs_good_input():
    rows = {30: {0: additive(30, 0), 63: additive(30, 63)}}
    with pytest.raises(TableError):
        dco_table.BandLaw({30: 1 / additive(30, 32)}, rows)
    with pytest.raises(TableError):
        dco_table.BandLaw({30: 1 / additive(30, 32), 31: math.nan}, rows)
    with pytest.raises(TableError):
        dco_table.BandLaw({30: 2e-10, 31: 2.1e-10}, {})


def law_table(weights, bands=range(0, 128)):
    return {band: {code: additive(band, code, weights) for code in dco_table.FINE_CODES} for band in bands}


def test_worst_pairs_take_the_widest_step():
    # bit 1 drawn a tenth of an LSB heavy: a carry that stops at bit 1 is 1.1 LSB wide
    weights = [STEP_D * 2 ** bit for bit in range(7)]
    weights[1] += 0.1 * STEP_D
    table = law_table(weights)
    pairs = dco_table.worst_pairs(table)
    carries = [pair for pair in dco_table.neighbour_pairs(table) if pair[0] ^ pair[1] == 3]
    assert len(carries) > 2
    assert pairs == sorted({carries[0], carries[-1]})
    assert dco_table.pair_figures(table, pairs)[1] == pytest.approx(dco_table.center_spacing(table))
    backward = dict(sorted(table.items(), reverse=True))
    assert dco_table.worst_pairs(backward) == pairs


def test_worst_pairs_find_a_half_weight_bit():
    weights = [STEP_D * 2 ** bit for bit in range(7)]
    weights[5] *= 0.5
    table = law_table(weights, range(40, 90))
    pairs = dco_table.worst_pairs(table)
    assert (64, 63) in pairs
    assert dco_table.pair_figures(table, pairs)[1] == pytest.approx(17 * 23, rel=0.02)


def test_pair_figures_pick_the_worst_in_either_order():
    table = linear_table(range(10))
    for code in table[6]:
        table[6][code] -= 5e6
    pairs = [(1, 0), (6, 5), (7, 6)]
    for order in (pairs, pairs[::-1]):
        overlap, spacing = dco_table.pair_figures(table, order)
        assert spacing == pytest.approx(25.0)
        assert overlap == pytest.approx(100 * 38 / 63)
    with pytest.raises(TableError):
        dco_table.pair_figures(table, [(1, 11)])
    with pytest.raises(TableError):
        dco_table.pair_figures(table, [])


def test_two_code_table_round_trip(tmp_path):
    rows = {band: {0: additive(band, 0), 63: additive(band, 63)} for band in (40, 41)}
    dco_table.write_table(rows, tmp_path / "band_table.csv")
    back = dco_table.read_table(tmp_path / "band_table.csv", dco_table.ENDS)
    assert back[41][63] == pytest.approx(rows[41][63], rel=1e-6)
    with pytest.raises(TableError):
        dco_table.read_table(tmp_path / "band_table.csv")
