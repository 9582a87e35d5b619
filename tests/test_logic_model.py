import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mystic_tick import logic, model, plant, tdc_code

CASES = Path(__file__).parent / "cases"

PRESET = (70, 30 << 8, 128 << 7, 0, 0)  # coarse, fine, G = 128, Nr = 0, no offset


def run_phases(core, phases, writes=None):
    """Feed the samples of a list of DCO phases; returns the core after each cycle."""
    writes = writes or {}
    for n, phase in enumerate(phases):
        core.cycle(*plant.sampler(phase), writes.get(n))
        yield core


def test_preset_matches_first_loop_logic():
    rng = np.random.default_rng(5)
    first = model.Logic(166.5, 31.25, 14.4, phase_offset=0.5)
    twin = logic.PresetLogic(166.5, 31.25, 14.4, phase_offset=0.5)
    phase = 0.3
    for _ in range(300):
        k, cr, cn = model.sample(phase)
        a, b = first.cycle(k, cr, cn), twin.cycle(k, cr, cn)
        assert (a["phi_e"], a["otw"], a["fine"]) == (b["phi_e"], b["otw"], b["fine"])
        phase += 14.4 + rng.normal(0, 0.02) + 0.006 * (31.25 - first.fine)
    assert not twin.logic.aid_fired and twin.logic.coarse == 64


def test_aid_takes_the_smaller_change_and_blocks():
    core = logic.Logic(preset=PRESET)
    # phase steps 0.3 then 0.45 UI a cycle, as a frequency step the open loop never corrects
    phases = [7.6] * 6 + list(7.6 - np.cumsum([0.3, 0.45, 0.45, 0.45, 0.45]))
    fired = [(c.aid_fired, c.aid_estimate) for c in run_phases(core, phases)]
    firing = [n for n, (flag, _) in enumerate(fired) if flag]
    assert firing[0] == 7
    assert fired[7][1] == pytest.approx(0.3 * 65536, abs=700)
    assert 8 not in firing  # blocked for the loop delay


def test_aid_ignores_phase_steps():
    for step in (0.5, -0.5, 1.0, -1.0):
        core = logic.Logic(preset=PRESET)
        phases = [7.6] * 6 + [7.6 - step] * 10
        assert not any(c.aid_fired for c in run_phases(core, phases))


def test_aid_never_fires_back_within_hold():
    core = logic.Logic(preset=PRESET)
    down = 7.6 - np.cumsum([0.3] * 4)
    up = down[-1] + np.cumsum([0.4] * 6)
    signs = [np.sign(c.aid_estimate) for c in run_phases(core, [7.6] * 6 + list(down) + list(up))
             if c.aid_fired]
    assert signs and set(signs) == {1}


def test_nr_write_feeds_forward():
    core = logic.Logic(preset=(70, 30 << 8, 128 << 7, 0, 0))
    before = None
    for n, c in enumerate(run_phases(core, [7.625] * 8, {3: (logic.REG_NR, 1 << 12)})):
        if n == 3:
            before = c.integral
            assert c.nr == 0 and c.nr_fed == 0 and c.nr_shadow == 1 << 12
        if n == 4:
            # fed forward at the edge after the write: G * 1/16 UI less fine code
            assert c.integral - before == -(128 << 7) * (1 << 12) << 10
            assert c.nr == 0 and c.nr_fed == 1 << 12
        if n == 5:
            assert c.nr == 1 << 12
    assert core.read(logic.REG_NR) == 1 << 12


def test_registers_and_restart():
    core = logic.Logic()
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_REACH, 0))
    assert core.read(logic.REG_REACH) == 1
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_LOOP, 5 | 9 << 4))
    assert core.read(logic.REG_LOOP) == 5 | 9 << 4
    for _ in range(6):
        core.cycle(tdc_code.TABLE[12], 7, 7)
    assert core.state == logic.SEARCH
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_CTRL, 3))
    assert core.state == logic.RESET and core.read(logic.REG_CTRL) == 1
    with pytest.raises(ValueError):
        core.cycle(1 << 10, 7, 7)


@pytest.mark.parametrize("order", [1, -1])
def test_band_choice_picks_nearest(order):
    core = logic.Logic()
    core.reach_used = 2
    core.nr = 15 << 16
    target = core.nr << 3
    # nearest lies above the target in one order and below it in the other
    core.frequencies = [target + 5000, target + 1000 * order, target - 3000 * order,
                        target - 9000, target - 12000] + [0] * 10
    if order < 0:
        core.frequencies[:5] = [target + 5000, target + 3000, target - 1000, target - 9000,
                                target - 12000]
    core.base = 40
    core._choose()
    assert core.state == logic.NORM16
    assert core.centre == (41 if order > 0 else 42)


def test_calibration_failures():
    law = plant.BandLaw.typical()
    assert not plant.simulate(law, 14.4, 400)["cal_fail"].any()
    slow = plant.BandLaw.read_csv(CASES / "logic_band_table_slow.csv")
    assert plant.simulate(slow, 14.4, 400)["cal_fail"][-1]
    flat = plant.BandLaw.read_csv(CASES / "logic_band_table_flat.csv")
    record = plant.simulate(flat, 14.4, 400)
    assert record["cal_fail"][-1] and record["logic"].difference > 0
    # bands 80 fine codes apart: Nr between two band centres needs a preset near code -8
    bands = {c: (1 / (49.36e-12 + 9.6e-12 * c + 16 * 0.12e-12),
                 1 / (49.36e-12 + 9.6e-12 * c + 48 * 0.12e-12)) for c in range(10, 128)}
    record = plant.simulate(plant.BandLaw(bands, 0, 0), 16.0, 400)
    assert record["cal_fail"][-1] and not record["lock"].any()
    assert record["logic"].gain > 0


def test_alias_detected_in_band_search():
    # band 64 is slow for Nr = 19.2 and the next trial, band 32, runs at 8.19 GHz, which the
    # 5-bit count reads as 0.76 cycles a REF cycle
    bands = {c: (12.4e9 - 0.13e9 * c, 12.3e9 - 0.13e9 * c) for c in range(95)}
    law = plant.BandLaw(bands, 0, 0)
    record = plant.simulate(law, 19.2, 600)
    core = record["logic"]
    assert core.sar == 58
    assert not record["cal_fail"].any() and record["lock"][-1]
    assert abs(law.ratio(core.centre, 32) - 19.2) < 0.5


# BENCH HELPERS
def bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_checks_count_listed_misses(capsys):
    module = bench()
    checks = module.Checks(["known_bad"])
    clean = dict(mismatches=[])
    checks.case("good", clean, [("a", True, "")])
    checks.case("known_bad", clean, [("a", False, "x")])
    checks.case("new_bad", dict(mismatches=[(4, {"fine": (3, 2)})]), [("a", True, "")])
    assert checks.cases == 3 and checks.count == 6
    assert checks.listed == ["known_bad"]
    assert [(name, check) for name, check, _ in checks.failures] == [
        ("new_bad", "RTL equals model every cycle")]
    assert "listed miss" in capsys.readouterr().out


def test_bench_aid_reversal_and_means():
    module = bench()
    estimates = np.zeros(100)
    record = dict(aid=estimates != 0, aid_ui=estimates)
    estimates[[10, 12]] = [0.7, 0.2]
    assert all(ok for _, ok, _ in module.aid_checks(record, 0, True))
    estimates[12] = -0.2
    record = dict(aid=estimates != 0, aid_ui=estimates)
    assert not module.aid_checks(record, 0, True)[0][1]
    estimates[12] = 0
    estimates[80] = -0.7  # a later step the other way is no reversal
    record = dict(aid=estimates != 0, aid_ui=estimates)
    assert module.aid_checks(record, 0, True)[0][1]
    assert not module.aid_checks(record, 0, False)[1][1]
    means = module.means16(np.r_[np.full(16, 0.1), np.full(16, -0.02), [np.nan]])
    assert means[0] == pytest.approx(0.1) and means[16] == pytest.approx(0.02)
    assert np.isinf(means[-1])
    assert module.signed21((1 << 21) - 5) == -5 and module.signed21(5) == 5


def test_bench_missing_misses_file_fails(tmp_path, monkeypatch):
    module = bench()
    monkeypatch.setattr(module, "MISSES", tmp_path / "none.txt")
    with pytest.raises(FileNotFoundError):
        module.read_misses()
    listed = tmp_path / "misses.txt"
    listed.write_text("# heading\ncase_a  # why\n\ncase_b\n")
    monkeypatch.setattr(module, "MISSES", listed)
    assert module.read_misses() == ["case_a", "case_b"]


# TABLE LEARNING
def block_end_core(learned, held, learn=2, block_sum=0, previous=0, threshold=logic.LOCK_RESET):
    """A tracking core at a block end with a learn open, phi_e = 0 and the settled code at
    30 fine codes."""
    core = logic.Logic()
    core.state = logic.TRACK
    core.nr = logic.NR_RESET
    core.gain = 200
    core.lock_threshold = threshold
    core.integral = 30 << logic.INTEGRAL_FRAC
    core.centre = core.coarse = 64
    core.block_count = 15
    core.block_sum = block_sum
    core.block_previous = previous
    core.learn, core.learn_index, core.learn_up = learn, 16, 1
    core.learn_start = (30 << 8) + learned
    core.spacings[16] = held
    core._track(logic.NR_RESET, 0)
    return core


@pytest.mark.parametrize("learned, held, kept", [
    (22 << 8, 24 << 8, 22 << 8),
    (12 << 8, 24 << 8, 12 << 8),
    (1152, 24 << 8, 12 << 8),  # 4.5 codes, held at half the mean of 24
    (-3 << 8, 24 << 8, 12 << 8),
    (49 << 8, 24 << 8, 49 << 8),
    (24 << 8, 0, 24 << 8),  # a zero entry is replaced
])
def test_learn_replaces_entry_above_half_the_mean(learned, held, kept):
    core = block_end_core(learned, held)
    assert core.spacings[16] == kept
    assert core.learn == 0


def test_learn_dropped_after_lock_blocks():
    failing = dict(block_sum=1 << 20, previous=1 << 20)
    core = block_end_core(22 << 8, 24 << 8, learn=2, **failing)
    assert (core.learn, core.spacings[16]) == (3, 24 << 8)
    core = block_end_core(22 << 8, 24 << 8, learn=logic.LEARN_BLOCKS + 1, **failing)
    assert (core.learn, core.spacings[16]) == (0, 24 << 8)


def test_learn_settles_on_steady_block_above_threshold():
    core = block_end_core(22 << 8, 24 << 8, block_sum=1 << 20, previous=0, threshold=1)
    assert (core.learn, core.spacings[16]) == (0, 22 << 8)
    core = block_end_core(22 << 8, 24 << 8, block_sum=1 << 20, previous=16, threshold=1)
    assert (core.learn, core.spacings[16]) == (3, 24 << 8)
    core = block_end_core(22 << 8, 24 << 8, block_sum=1 << 20, previous=-16, threshold=1)
    assert (core.learn, core.spacings[16]) == (3, 24 << 8)


def test_learn_after_fast_ramp_holds_lock():
    ramp, settle = 30_000, 1000
    events = [dict(kind="ramp", start=settle, cycles=ramp, kelvin=-165.0),
              dict(kind="supply", cycle=settle + ramp + 2000, volts=0.035)]
    record = plant.simulate(plant.BandLaw.slow(), 14.4, settle + ramp + 4000, events,
                            d_temp=82.5)
    assert record["lol"][-1] == 0
    assert np.nanmax(np.abs(record["phi_e"][settle:])) < 4.0


# NR WRITES, GAIN UPDATE AND RECALIBRATION
def test_consecutive_nr_writes_are_fed_once_each():
    core = logic.Logic(preset=(70, 40 << 8, 128 << 7, 0, 0))
    writes = {3: (logic.REG_NR, 1 << 12), 4: (logic.REG_NR, 3 << 12)}
    integrals = [c.integral for c in run_phases(core, [7.625] * 8, writes)]
    # the second write lands on the feed edge of the first and is fed at the next edge
    assert integrals[4] - integrals[3] == -(128 << 7) * (1 << 12) << 10
    assert integrals[5] - integrals[4] == -(128 << 7) * (2 << 12) << 10
    assert (core.nr, core.nr_fed) == (3 << 12, 3 << 12)


@pytest.mark.parametrize("change, recalibrates", [(1.0, False), (1.2, True), (-1.2, True)])
def test_nr_write_beyond_the_bands_recalibrates(change, recalibrates):
    # G of 100 codes a UI and a mean spacing of 24 codes absorb 4 * 24 + 20 = 116 codes
    start = 2 << 16
    core = logic.Logic(preset=(64, 32 << 8, 100 << 7, start, 0))
    core.lock = 1
    nr = start + int(change * 65536)
    phases = [7.625 + 2 * n for n in range(6)]
    states = [c.state for c in run_phases(core, phases, {2: (logic.REG_NR, nr)})]
    if recalibrates:
        assert states[3] == logic.RESET and core.lol_count == 0 and not core.lock
        assert (core.nr, core.nr_fed) == (nr, nr)
    else:
        assert logic.RESET not in states and core.nr == nr


def test_nr_write_outside_track_restarts_on_the_new_nr():
    core = logic.Logic()
    for _ in range(6):
        core.cycle(tdc_code.TABLE[12], 7, 7)
    assert core.state == logic.SEARCH
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_NR, 13 << 16))
    assert (core.state, core.count, core.nr) == (logic.RESET, 0, 13 << 16)
    core._fail()
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_NR, 12 << 16))
    assert (core.state, core.cal_fail, core.nr) == (logic.RESET, 0, 12 << 16)


def test_reach_is_copied_when_the_search_starts():
    core = logic.Logic()
    for _ in range(6):
        core.cycle(tdc_code.TABLE[12], 7, 7)
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_REACH, 7))
    assert (core.reach, core.reach_used) == (7, logic.REACH_RESET)
    core.cycle(tdc_code.TABLE[12], 7, 7, (logic.REG_CTRL, 3))
    for _ in range(4):
        core.cycle(tdc_code.TABLE[12], 7, 7)
    assert core.state == logic.SEARCH and core.reach_used == 7


def test_gain_follows_nr_after_a_fed_write():
    gain = 100 << 7
    core = logic.Logic(preset=(64, 32 << 8, gain, 16 << 16, 0))
    nr = int(16.5 * 65536)
    phases = 7.625 + np.cumsum([0] + [16] * 4 + [16.5] * 25)
    gains = [c.gain for c in run_phases(core, phases, {2: (logic.REG_NR, nr)})]
    # fed at cycle 3, the divide ends GAIN_JOB_END cycles later
    expected = (4096 ** 2 * gain) // (nr >> 8) ** 2
    assert gains[3 + logic.GAIN_JOB_END - 1] == gain
    assert gains[3 + logic.GAIN_JOB_END] == expected
    assert expected == pytest.approx(gain * (16 / 16.5) ** 2, rel=1e-3)


@pytest.mark.parametrize("threshold, shift", [(logic.BOOST_RESET, 7), (3 << 16, 10)])
def test_boost_raises_the_integral_gain_above_its_threshold(threshold, shift):
    # phi_e holds at 2 UI with Nr 0 and the DCO phase fixed
    core = logic.Logic(preset=(64, 32 << 8, 128 << 7, 0, 2 << 16))
    core.boost_threshold = threshold
    integrals = [c.integral for c in run_phases(core, [7.625] * 4)]
    product = -(2 << 16) * (128 << 7)
    assert integrals[2] - integrals[1] == (product << 10) >> shift


def test_fill_takes_the_mean_beyond_the_measured_bands_and_floors_at_half():
    core = logic.Logic()
    step = 24 << 16  # 24 fine codes with G = 2^10, as spacing = difference * G >> 18
    core.frequencies = [100 * step - n * step for n in range(7)] + [0] * 8
    core.frequencies[3] = core.frequencies[2] + (2 << 16)  # pair (2, 3) measures -2 codes
    core.frequencies[4:7] = [core.frequencies[3] - step * n for n in (1, 2, 3)]
    core.reach_used, core.base, core.centre = 3, 60, 61
    core.state, core.count = logic.DIVIDE, 0
    core._divide()
    core.gain = 1 << 10
    span = core.frequencies[0] - core.frequencies[6]
    assert core.mean_raw == span * logic.reciprocal(3) >> 16
    core.state, core.count = logic.FILL, 0
    for _ in range(logic.TABLE_SIZE + 1):
        core._fill()
    floor = (core.mean_raw >> 1) * core.gain >> 18
    mean = core.mean_raw * core.gain >> 18
    index = 60 - 61 + logic.TABLE_HALF  # entry of pair (base, base + 1)
    assert core.spacings[index] == 24 << 8
    assert core.spacings[index + 2] == floor
    assert core.spacings[index - 1] == mean and core.spacings[index + 6] == mean
    assert core.mean == mean and core.state == logic.TRACK
    assert core._spacing(61 + 40) == mean and core._spacing(61 - 40) == mean


def test_reciprocal_gives_the_mean_of_two_reach_spacings():
    assert [logic.reciprocal(r) for r in range(1, 8)] == [32768, 16384, 10923, 8192, 6554,
                                                          5462, 4682]
