from pathlib import Path

import numpy as np
import pytest

from mystic_tick import model, plant, tdc_code

CASES = Path(__file__).parent / "cases"


def two_bands():
    return plant.BandLaw({10: (4.0e9, 3.9e9), 11: (3.9e9, 3.8e9)}, -1e-3, 1.5)


def test_band_law_known_values():
    law = two_bands()
    assert law.ratio(10, 16) == pytest.approx(16.0)
    assert law.ratio(10, 48) == pytest.approx(15.6)
    assert law.ratio(10, 32) == pytest.approx(15.8)
    assert law.ratio(11, 0) == pytest.approx(15.8)
    # supply raises and warming lowers the frequency
    assert law.ratio(10, 16, d_vdd=0.02) == pytest.approx(16.0 * 1.03)
    assert law.ratio(10, 16, d_temp=10.0) == pytest.approx(16.0 * 0.99)


def test_band_law_extrapolates_period_spacing():
    law = two_bands()
    step = 1 / 3.9e9 - 1 / 4.0e9
    assert 1 / law.f16[12] == pytest.approx(1 / 3.9e9 + step)
    assert 1 / law.f16[9] == pytest.approx(1 / 4.0e9 - step)
    assert law.f16[9] > law.f16[10] > law.f16[11] > law.f16[12]


def test_band_law_rejects_bad_tables():
    with pytest.raises(ValueError):
        plant.BandLaw({10: (3.9e9, 4.0e9), 11: (3.8e9, 3.7e9)}, 0, 0)
    with pytest.raises(ValueError):
        plant.BandLaw({10: (4.0e9, 3.9e9), 12: (3.8e9, 3.7e9)}, 0, 0)
    with pytest.raises(ValueError):
        plant.BandLaw.read_csv(CASES / "logic_band_table_garbled.csv")
    with pytest.raises(FileNotFoundError):
        plant.BandLaw.read_csv(CASES / "no_such_table.csv")


def test_corner_laws_match_the_dco_figures():
    for law, low, high, step in ((plant.BandLaw.typical(), 2.142e9, 8.074e9, 1.50e6),
                                 (plant.BandLaw.slow(), 1.797e9, 5.834e9, 1.76e6),
                                 (plant.BandLaw.fast(), 2.382e9, 10.906e9, 1.39e6)):
        assert law.f16[0] == pytest.approx(high)
        assert law.f48[127] == pytest.approx(low)
        band = int(np.argmin(np.abs(law.f16 - 3.6e9)))
        assert (law.f16[band] - law.f48[band]) / 32 == pytest.approx(step, rel=0.03)
    assert plant.BandLaw.slow().f16[64] < plant.BandLaw.typical().f16[64] < \
        plant.BandLaw.fast().f16[64]


def test_sampler_known_answers():
    assert plant.sampler(7.625) == (tdc_code.TABLE[12], 7, 7)
    assert plant.sampler(7.12) == (tdc_code.TABLE[2], 7, 6)
    assert plant.sampler(31.97) == (tdc_code.TABLE[19], 31, 31)
    assert plant.sampler(32.02) == (tdc_code.TABLE[0], 0, 31)
    # edges all 0.01 UI late read one code lower just after an ideal edge
    edges = np.arange(20) / 20 + 0.01
    assert plant.sampler(7.605, edges)[0] == tdc_code.TABLE[11]
    assert plant.sampler(7.615, edges)[0] == tdc_code.TABLE[12]
    assert plant.sampler(7.005, edges)[1:] == (6, 6)


def test_settled_cycle():
    phi_e = np.r_[np.full(20, np.nan), np.full(10, 0.2), np.zeros(40)]
    # the first good window holds three 0.2 UI cycles and ends at cycle 42
    assert plant.settled_cycle(phi_e) == 42
    assert plant.settled_cycle(np.r_[np.zeros(40), [0.9]]) is None
    assert plant.settled_cycle(np.zeros(30)) == 15


def test_preset_step_matches_first_loop():
    law = plant.BandLaw.typical()
    band, nr = 57, 14.4
    ratios = np.array([law.ratio(band, fine) for fine in range(65)])
    slope = (ratios[48] - ratios[16]) / 32
    fine = round((16 + (nr - ratios[16]) / slope) * 256) / 256
    record = plant.simulate(law, nr, 180, preset=(band, fine, -1 / slope, 0.5))
    expected = model.step_response(slope, -1 / slope, fine, nr, ratios=ratios)
    assert np.array_equal(record["phi_e"], expected)
    assert not record["aid"].any()


def test_lock_time_and_hold_cases():
    law = plant.BandLaw.typical()
    time = plant.lock_time_us(law, 14.4)
    assert 0.8 < time < 3.0
    assert plant.lock_time_us(plant.BandLaw.read_csv(CASES / "logic_band_table_slow.csv"),
                              14.4) is None
    names = [case[0] for case in plant.hold_cases(25.0)]
    # 7 cases and 36 supply ramps at each of three Nr, and two walks
    assert len(names) == 131 and len(set(names)) == 131
    assert sum("ramp over" in name and "mV" in name for name in names) == 108
    assert "Nr 12.8: -35 mV ramp over 340 ns" in names
    assert "Nr walk 19.2 to 12.8 in writes of 0.5" in names


def test_walk_events_step_by_half_and_end_on_the_far_end():
    events = plant.walk_events(12.8, 19.2, begin=100)
    values = [event["nr"] for event in events]
    assert len(values) == 13 and values[0] == pytest.approx(13.3) and values[-1] == 19.2
    assert np.allclose(np.diff(values)[:-1], 0.5) and values[-1] - values[-2] == pytest.approx(0.4)
    assert [event["cycle"] for event in events[:2]] == [100, 100 + plant.WALK_DWELL]
    down = [event["nr"] for event in plant.walk_events(19.2, 12.8)]
    assert down[0] == pytest.approx(18.7) and down[-1] == 12.8


def test_supply_ramp_of_one_cycle_is_a_step_a_cycle_later():
    law = plant.BandLaw.typical()
    ramp = plant.simulate(law, 14.4, 1400, [dict(kind="supply_ramp", start=1000, cycles=1,
                                                 volts=0.035)])
    step = plant.simulate(law, 14.4, 1400, [dict(kind="supply", cycle=1001, volts=0.035)])
    early = plant.simulate(law, 14.4, 1400, [dict(kind="supply", cycle=1000, volts=0.035)])
    assert np.array_equal(ramp["phi_e"], step["phi_e"], equal_nan=True)
    assert not np.array_equal(ramp["phi_e"], early["phi_e"], equal_nan=True)
    down = plant.simulate(law, 14.4, 1400, [dict(kind="supply_ramp", start=1000, cycles=1,
                                                 volts=-0.035)])
    # a higher supply speeds the ring up, so phi_e goes negative
    assert np.nanmin(ramp["phi_e"][1000:]) < -0.5 and np.nanmax(down["phi_e"][1000:]) > 0.5


def case_temperatures(temp_c):
    """Lowest and highest temperature offset that each hold case reaches."""
    spans = {}
    for name, _, start, events, _ in plant.hold_cases(temp_c):
        ramp = sum(event["kelvin"] for event in events if event["kind"] == "ramp")
        spans[name] = (min(start, start + ramp), max(start, start + ramp))
    return spans


@pytest.mark.parametrize("temp_c, low, high, ramp", [
    (125.0, -165.0, 0.0, "Nr 12.8: -60 K ramp over 200 us"),
    (-40.0, 0.0, 165.0, "Nr 12.8: +60 K ramp over 200 us"),
    (25.0, -65.0, 100.0, "Nr 12.8: +60 K ramp over 200 us"),
])
def test_hold_cases_stay_inside_the_temperature_range(temp_c, low, high, ramp):
    spans = case_temperatures(temp_c)
    assert spans["Nr 19.2: -40 to 125 C, then -35 mV"] == (low, high)
    assert spans["Nr 19.2: 125 to -40 C, then +35 mV"] == (low, high)
    assert all(low <= a and b <= high for a, b in spans.values())
    assert ramp in spans
    warming = next(case for case in plant.hold_cases(temp_c) if case[0].endswith("-35 mV"))
    assert warming[2] == low and warming[3][0]["kelvin"] == 165.0


def test_hold_cases_refuse_a_temperature_outside_the_range():
    for temp_c in (-41.0, 126.0):
        with pytest.raises(ValueError):
            plant.hold_cases(temp_c)


def test_supply_step_holds_lock_and_fires_the_aid():
    law = plant.BandLaw.typical()
    record = plant.simulate(law, 19.2, 2000, [dict(kind="supply", cycle=1000, volts=0.035)])
    fired = record["aid_ui"][np.nonzero(record["aid"])[0]]
    assert fired.size >= 1 and fired[0] == pytest.approx(-0.96, abs=0.05)
    assert record["lol"][-1] == 0
    assert np.nanmax(np.abs(record["phi_e"][1000:])) < 4


def test_unknown_event_fails():
    with pytest.raises(ValueError):
        plant.simulate(two_bands(), 15.8, 10, [dict(kind="wind", cycle=1)])
    with pytest.raises(ValueError):
        plant.simulate(two_bands(), 15.8, 10, tdc_edges_ui=np.zeros(20))
