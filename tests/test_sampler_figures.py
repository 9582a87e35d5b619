from pathlib import Path

import numpy as np
import pytest

from mystic_tick import sampler_figures as figures
from mystic_tick import tdc_code

CASES = Path(__file__).parent / "cases"


def carry_sweep():
    theta, cr, cn = figures.load_sweep(CASES / "sampler_sweep_carry15.csv")
    return figures.tdc_codes(theta), cr, cn


# SELECTION
def test_selection_by_code():
    k = np.array([0, 8, 9, 18, 19, 19])
    cr = np.array([20, 20, 20, 20, 20, 20])
    cn = np.array([9, 9, 9, 9, 9, 31])
    assert figures.select_count(k, cr, cn).tolist() == [10, 10, 20, 20, 9, 31]


def test_selection_follows_the_logic():
    k = np.arange(20)
    expected = [tdc_code.select_count(code, 20, 9) for code in k]
    assert figures.select_count(k, np.full(20, 20), np.full(20, 9)).tolist() == expected
    assert (figures.CR_SWITCH_UI, figures.CN_SWITCH_UI) == pytest.approx((1.45, 0.95))


def test_cn_plus_one_wraps():
    assert figures.select_count([3], [0], [31]).tolist() == [0]


def test_variable_phase_adds_xi():
    assert figures.variable_phase([9], [4], [0])[0] == pytest.approx(4.475)


# COUNT ERRORS
def test_clean_carry_sweep_has_no_errors():
    assert figures.count_errors(*carry_sweep()) == 0


def test_one_wrong_count_inside_the_sweep():
    k, cr, cn = carry_sweep()
    cr = cr.copy()
    cr[12] += 1
    assert figures.count_errors(k, cr, cn) == 2


def test_one_wrong_count_at_either_end():
    k, cr, cn = carry_sweep()
    first, last = cr.copy(), cr.copy()
    first[0] -= 1
    last[-1] -= 1
    assert figures.count_errors(k, first, cn) == 1
    assert figures.count_errors(k, last, cn) == 1


def test_swapped_selection_is_caught():
    k, cr, cn = carry_sweep()
    assert figures.count_errors(k, cn, cr) == 3


def test_reversed_sweep_fails_at_every_code_change():
    k, cr, cn = carry_sweep()
    assert figures.count_errors(k[::-1], cr[::-1], cn[::-1]) == 19


# GARBLED INPUTS
def test_missing_record_raises():
    with pytest.raises(FileNotFoundError):
        figures.load_sweep(CASES / "sampler_sweep_none.csv")


def test_garbled_record_raises():
    with pytest.raises(ValueError):
        figures.load_sweep(CASES / "sampler_sweep_garbled.csv")


@pytest.mark.parametrize("k, cr, cn", [
    ([1, 2], [3], [3, 3]),
    ([1, 20], [3, 3], [3, 3]),
    ([1, 2], [3, 32], [3, 3]),
    ([1, 2], [3, 3], [-1, 3]),
    ([1.0, 2.0], [3, 3], [3, 3]),
    ([], [], []),
    ([1], [3], [3]),
])
def test_bad_sequences_raise(k, cr, cn):
    with pytest.raises((ValueError, TypeError)):
        figures.count_errors(np.array(k), np.array(cr), np.array(cn))


def test_tdc_codes():
    assert figures.tdc_codes([0.0, 0.049, 0.051, 0.999]).tolist() == [0, 0, 1, 19]
    for bad in ([1.0], [-0.01], [np.nan], []):
        with pytest.raises(ValueError):
            figures.tdc_codes(bad)


# BUS READING
def test_bits_to_count():
    assert figures.bits_to_count([0.7, 0.0, 0.7, 0.0, 0.0], 0.7) == 5
    assert figures.bits_to_count([0.0, 0.0, 0.0, 0.0, 0.7], 0.7) == 16


def test_bits_between_levels():
    volts = [0.7, 0.3, 0.0, 0.0, 0.0]
    with pytest.raises(ValueError):
        figures.bits_to_count(volts, 0.7)
    assert figures.bits_to_count(volts, 0.7, strict=False) == 1
    with pytest.raises(ValueError):
        figures.bits_to_count([0.7, 0.0, 0.0, 0.0], 0.7)
    with pytest.raises(ValueError):
        figures.bits_to_count([0.7, np.nan, 0.0, 0.0, 0.0], 0.7)


# WAVEFORM TIMING
def triangle():
    time = np.linspace(0, 4e-9, 401)
    volts = 0.7 * (1 - np.abs((time % 2e-9) - 1e-9) / 1e-9)
    return time, volts


def test_crossings_pick_the_edge():
    time, volts = triangle()
    rising = figures.crossings(time, volts, 0.35, True)
    falling = figures.crossings(time, volts, 0.35, False)
    assert rising == pytest.approx([0.5e-9, 2.5e-9], abs=1e-13)
    assert falling == pytest.approx([1.5e-9, 3.5e-9], abs=1e-13)


def test_crossings_garbled():
    with pytest.raises(ValueError):
        figures.crossings([0, 1, 2], [0, 1], 0.5)


def test_delays_take_the_last_event_in_both_orders():
    starts = [0.0, 10.0]
    early_first = [1.0, 3.0, 11.0]
    late_first = [2.0, 11.0, 16.0]
    assert figures.delays(starts, early_first, 5.0).tolist() == [3.0, 1.0]
    assert figures.delays(starts, late_first, 5.0).tolist() == [2.0, 1.0]
    assert figures.delays(starts[::-1], early_first[::-1], 5.0).tolist() == [1.0, 3.0]
    assert figures.delays(starts, [], 5.0).tolist() == [0.0, 0.0]


def test_first_delays_in_both_orders_and_missing_edge():
    assert figures.first_delays([0.0, 10.0], [2.0, 11.0], 5.0).tolist() == [2.0, 1.0]
    assert figures.first_delays([0.0, 10.0], [1.0, 12.0], 5.0).tolist() == [1.0, 2.0]
    with pytest.raises(ValueError):
        figures.first_delays([0.0, 10.0], [2.0], 5.0)


def test_sequence_errors():
    assert figures.sequence_errors([30, 31, 0, 1]) == 0
    assert figures.sequence_errors([30, 31, 1, 2]) == 1
    assert figures.sequence_errors([2, 1, 0]) == 2
    with pytest.raises(ValueError):
        figures.sequence_errors([3])


# SWITCH MARGINS
def test_switch_margins_of_the_carry_sweep():
    theta, cr, cn = figures.load_sweep(CASES / "sampler_sweep_carry15.csv")
    margins = figures.switch_margins(theta, cr, cn)
    assert margins["cr_settle"] == pytest.approx(1.45 - 1.1875)
    assert margins["cn_valid"] == pytest.approx(0.95 - 0.5875)
    assert margins["cr_hold"] == pytest.approx(1.2125 - 0.95)


def test_switch_margins_shrink_with_a_late_bus():
    theta, cr, cn = figures.load_sweep(CASES / "sampler_sweep_carry15.csv")
    late_cr = cr.copy()
    late_cr[(np.arange(cr.size) >= 28) & (np.arange(cr.size) < 32)] = 15
    late_cn = cn.copy()
    late_cn[:12] = 14
    assert figures.switch_margins(theta, late_cr, cn)["cr_settle"] == pytest.approx(1.45 - 1.2875)
    assert figures.switch_margins(theta, cr, late_cn)["cn_valid"] == pytest.approx(0.95 - 0.7875)


def test_switch_margins_need_an_ordered_sweep():
    theta, cr, cn = figures.load_sweep(CASES / "sampler_sweep_carry15.csv")
    with pytest.raises(ValueError):
        figures.switch_margins(theta[::-1], cr[::-1], cn[::-1])
    with pytest.raises(ValueError):
        figures.switch_margins(theta[:4], cr[:4], cn[:4])


# TDC APERTURE
def test_aperture_in_ui():
    assert figures.aperture_ui(23.1, 4.8) == pytest.approx(0.11088)
    assert figures.aperture_ui(14.5, 3.2) == pytest.approx(0.0464)
    for picoseconds, ghz in ((-1.0, 4.8), (float("nan"), 4.8), (8.1, 0.0)):
        with pytest.raises(ValueError):
            figures.aperture_ui(picoseconds, ghz)


def test_aperture_entry():
    assert figures.aperture_entry("ss") == "ss"
    assert figures.aperture_entry("ss_cold", "FF") == "ff"
    assert figures.APERTURE_PS["tt"] == 11.1
    for corner, process in (("ss_cold", None), ("tt", "nokit"), (None, None)):
        with pytest.raises(ValueError):
            figures.aperture_entry(corner, process)


def test_product_margins_move_each_way():
    margins = dict(cr_settle=0.11, cn_valid=0.13, cr_hold=0.23)
    product = figures.product_margins(margins, 0.02)
    assert product == pytest.approx(dict(cr_settle=0.09, cn_valid=0.11, cr_hold=0.25))
    with pytest.raises(ValueError):
        figures.product_margins(dict(cr_settle=0.11, cn_valid=0.13), 0.02)
    with pytest.raises(ValueError):
        figures.product_margins(margins, -0.02)


def test_least_product_margin_in_both_orders():
    # 10 ps is 0.032 UI at 3.2 GHz and 0.048 UI at 4.8 GHz
    least = {("cr_settle", 3.2): 0.20, ("cn_valid", 3.2): 0.21, ("cr_hold", 3.2): 0.18,
             ("cr_settle", 4.8): 0.11, ("cn_valid", 4.8): 0.13, ("cr_hold", 4.8): 0.03}
    for items in (list(least.items()), list(least.items())[::-1]):
        product, lowest = figures.least_product_margins(dict(items), 10.0)
        assert product[("cr_settle", 4.8)] == pytest.approx(0.062)
        assert product[("cr_hold", 4.8)] == pytest.approx(0.078)
        assert product[("cn_valid", 3.2)] == pytest.approx(0.178)
        assert lowest == pytest.approx(0.062)
    least[("cr_hold", 4.8)] = -0.05
    assert figures.least_product_margins(least, 10.0)[1] == pytest.approx(-0.002)
    del least[("cn_valid", 3.2)]
    with pytest.raises(ValueError):
        figures.least_product_margins(least, 10.0)
    with pytest.raises(ValueError):
        figures.least_product_margins({}, 10.0)


# SHARED START
def test_state_of_a_known_run():
    names, rows = figures.read_state(CASES / "sampler_state_ascii.txt")
    assert names == ["time", "v(a)", "v(b)"]
    assert rows.shape == (6, 3)
    assert rows[0, 0] == pytest.approx(10.5e-12)
    # the source ramps 0.7 V in 10 ps from 10 ps, so v(a) is 70 V/ns times the time past 10 ps
    assert rows[:5, 1] == pytest.approx(70e9 * (rows[:5, 0] - 10e-12))
    assert rows[-1, 2] > rows[0, 2]


def test_garbled_or_missing_state_fails(tmp_path):
    with pytest.raises(ValueError):
        figures.read_state(CASES / "sampler_state_ascii_garbled.txt")
    with pytest.raises(ValueError):
        figures.read_state(tmp_path / "shared.raw")
    text = (CASES / "sampler_state_ascii.txt").read_text().replace("No. Variables: 3", "No. Variables: 4")
    (tmp_path / "header.raw").write_text(text)
    with pytest.raises(ValueError):
        figures.read_state(tmp_path / "header.raw")


def test_pwl_continues_a_pulse():
    corners = [(0, 0), (30e-12, 0), (40e-12, 0.7), (100e-12, 0.7), (110e-12, 0)]
    # mid-edge: the level there, then the rest of the corners moved to the new start
    points = figures.continue_pwl(corners, 35e-12)
    assert points[0] == (0.0, pytest.approx(0.35))
    assert [p[0] for p in points[1:]] == pytest.approx([5e-12, 65e-12, 75e-12])
    # between edges: held level, and a restart after the last corner holds it
    assert figures.continue_pwl(corners, 70e-12)[0] == (0.0, pytest.approx(0.7))
    assert figures.continue_pwl(corners, 200e-12) == [(0.0, pytest.approx(0.0))]
    with pytest.raises(ValueError):
        figures.continue_pwl([(10e-12, 0), (5e-12, 1)], 0)


# EARLY READ
def test_at_rails_band_on_both_sides():
    vdd = 0.7
    assert figures.at_rails([0.02, 0.69], vdd)
    assert not figures.at_rails([0.02, 0.60], vdd)
    assert not figures.at_rails([0.08, 0.69], vdd)
    assert figures.at_rails([[0.0, 0.7], [0.35, 0.7]], vdd).tolist() == [True, False]
    for bad in ([], [0.1, np.nan]):
        with pytest.raises(ValueError):
            figures.at_rails(bad, vdd)


def test_settle_time_takes_the_latest_node_in_both_orders():
    time = np.arange(8) * 1e-12
    rising = np.array([0.0, 0.0, 0.2, 0.5, 0.7, 0.7, 0.7, 0.7])
    falling = np.array([0.7, 0.7, 0.7, 0.7, 0.5, 0.3, 0.02, 0.0])
    assert figures.settle_time(time, rising[:, None], 0.7) == pytest.approx(4e-12)
    assert figures.settle_time(time, np.stack([rising, falling], -1), 0.7) == pytest.approx(6e-12)
    assert figures.settle_time(time, np.stack([falling, rising], -1), 0.7) == pytest.approx(6e-12)
    assert figures.settle_time(time, np.zeros((8, 2)), 0.7) == 0.0


def test_settle_time_fails_unsettled_or_garbled():
    time = np.arange(4) * 1e-12
    with pytest.raises(figures.Unsettled):
        figures.settle_time(time, np.array([[0.0], [0.1], [0.3], [0.4]]), 0.7)
    with pytest.raises(ValueError):
        figures.settle_time(time[:3], np.zeros((4, 1)), 0.7)
    with pytest.raises(ValueError):
        figures.settle_time(time[::-1], np.zeros((4, 1)), 0.7)


def test_read_kind():
    time = np.array([0.0, 20e-12, 40e-12])
    settled = np.array([[0.3], [0.6], [0.7]])
    metastable = np.array([[0.3], [0.4], [0.35]])
    assert figures.read_kind(time, settled, 40e-12, 80e-12, 0.7) == "short"
    assert figures.read_kind(time, metastable, 40e-12, 80e-12, 0.7) is None
    assert figures.read_kind(time, settled, 50e-12, 80e-12, 0.7) is None
    assert figures.read_kind(time, settled, None, 80e-12, 0.7) is None
    assert figures.read_kind(time, metastable, None, 40e-12, 0.7) == "full"
    with pytest.raises(ValueError):
        figures.read_kind(time[:2], settled, 40e-12, 80e-12, 0.7)


def test_check_time():
    assert figures.check_time([50e-12, None, 52e-12], 4e-12) == pytest.approx(56e-12)
    assert figures.check_time([52e-12, 50e-12], 4e-12) == pytest.approx(56e-12)
    assert figures.check_time([None, None], 4e-12) is None
    with pytest.raises(ValueError):
        figures.check_time([np.nan], 4e-12)


# SEED WINDOWS
def carry_record():
    return figures.load_sweep(CASES / "sampler_sweep_carry15.csv")


WINDOW = [2, 3, 4, 5, 26, 27, 28, 29]


def test_runs_split_at_gaps_and_at_the_length():
    assert figures.runs_of([1, 2, 3, 7, 8], 2) == [[1, 2], [3], [7, 8]]
    assert figures.runs_of([5], 8) == [[5]]
    for bad in ([], [3, 2], [1, 1]):
        with pytest.raises(ValueError):
            figures.runs_of(bad, 8)
    with pytest.raises(ValueError):
        figures.runs_of([1], 0)


def test_change_windows_of_the_carry_sweep():
    _, cr, cn = carry_record()
    assert figures.change_windows(cr, cn, 2) == WINDOW
    assert figures.change_windows([1, 2, 2, 3], [0, 0, 0, 0], 2) == [0, 1, 2, 3]
    with pytest.raises(ValueError):
        figures.change_windows([1, 1], [1, 1], 2)
    with pytest.raises(ValueError):
        figures.change_windows([1, 2], [1], 2)


def test_windows_keep_the_count_errors_and_margins():
    theta, cr, cn = carry_record()
    assert figures.gapped_count_errors(theta[WINDOW], cr[WINDOW], cn[WINDOW]) == 0
    assert figures.switch_margins(theta[WINDOW], cr[WINDOW], cn[WINDOW]) == pytest.approx(
        figures.switch_margins(theta, cr, cn))


def test_gapped_count_errors_equal_count_errors_on_a_whole_sweep():
    theta, cr, cn = carry_record()
    k = figures.tdc_codes(theta)
    wrong = cr.copy()
    wrong[12] += 1
    for bus_r, bus_n in ((cr, cn), (wrong, cn), (cn, cr), (cr, cn - 1)):
        assert figures.gapped_count_errors(theta, bus_r, bus_n) == figures.count_errors(k, bus_r, bus_n)
    assert figures.gapped_count_errors(theta, wrong, cn) == 2


def test_gapped_count_errors_across_a_gap():
    theta, cr, cn = carry_record()
    theta, cr, cn = theta[WINDOW], cr[WINDOW].copy(), cn[WINDOW].copy()
    # one count lost between the windows
    late = (cr + np.array([0, 0, 0, 0, 1, 1, 1, 1])) % 32, (cn + np.array([0, 0, 0, 0, 1, 1, 1, 1])) % 32
    assert figures.gapped_count_errors(theta, *late) == 1
    # a wrong count at either end counts once, and only on the bus the code selects
    first, last = cr.copy(), cn.copy()
    first[0] = 13
    last[-1] = 16
    assert figures.gapped_count_errors(theta, first, cn) == 1
    assert figures.gapped_count_errors(theta, cr, last) == 1
    assert figures.gapped_count_errors(theta, cr, np.where(np.arange(8) == 0, 13, cn)) == 0
    assert figures.gapped_count_errors(theta, np.where(np.arange(8) == 7, 17, cr), cn) == 0


def test_gapped_count_errors_need_an_ordered_sweep():
    theta, cr, cn = carry_record()
    with pytest.raises(ValueError):
        figures.gapped_count_errors(theta[WINDOW][::-1], cr[WINDOW][::-1], cn[WINDOW][::-1])
    with pytest.raises(ValueError):
        figures.gapped_count_errors(theta[:1], cr[:1], cn[:1])
    with pytest.raises(ValueError):
        figures.gapped_count_errors(theta[:3], cr[:3], cn[:2])


def test_escaped_ends_on_either_side():
    _, cr, cn = carry_record()
    seed_cr, seed_cn = cr[WINDOW].copy(), cn[WINDOW].copy()
    assert figures.escaped_ends(WINDOW, seed_cr, seed_cn, cr, cn) == []
    # CN two positions early, CR one position late
    seed_cn[0] = 15
    assert figures.escaped_ends(WINDOW, seed_cr, seed_cn, cr, cn) == [2]
    seed_cr[-1] = 15
    assert figures.escaped_ends(WINDOW, seed_cr, seed_cn, cr, cn) == [2, 29]
    with pytest.raises(ValueError):
        figures.escaped_ends([2, 40], seed_cr[:2], seed_cn[:2], cr, cn)
    with pytest.raises(ValueError):
        figures.escaped_ends(WINDOW, seed_cr[:3], seed_cn, cr, cn)


def test_widen_on_either_side_within_the_sweep():
    assert figures.widen(WINDOW, [2], 4, 40) == [0, 1]
    assert figures.widen(WINDOW, [29], 4, 40) == [30, 31, 32, 33]
    assert figures.widen(WINDOW, [5, 26], 4, 40) == [6, 7, 8, 9, 22, 23, 24, 25]
    assert figures.widen([2, 3, 4, 5, 8, 9], [5], 4, 40) == [6, 7]
    assert figures.widen([10], [10], 2, 40) == [8, 9, 11, 12]
    assert figures.widen([0, 1], [0], 4, 40) == []
    assert figures.widen(WINDOW, [], 4, 40) == []
