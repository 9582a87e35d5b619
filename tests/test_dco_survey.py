import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco  # noqa: E402
from mystic_tick import dco_runs, dco_table  # noqa: E402

LSB = 2.7e-12


def law(weights, offset=0.0):
    def frequency(code):
        band, fine = code
        period = 125e-12 + offset + sum(w for bit, w in enumerate(weights) if band >> bit & 1)
        return 1 / (period + (fine - 32) * LSB / 23)
    return frequency


class Exact(dco.Runner):
    """Runner whose codes follow a given frequency law instead of ngspice."""

    def __init__(self, frequency):
        super().__init__("", "", "unused", 1, dco_runs.Product())
        self.frequency = frequency

    def run(self, codes, guess, step=dco.STEP):
        codes = [code for code in dict.fromkeys(codes) if code not in self.results]
        for code in codes:
            assert guess(code) > 0
            self.results[code], self.power[code] = self.frequency(code), 1e-4
        self.batches += bool(codes)


def figures(weights, frequency=None):
    runner = Exact(frequency or law(weights))
    law_found, pairs, span, residual = dco.survey(runner)
    dco.edge_bands(runner, law_found, span)
    found = dco.figures(runner, law_found, pairs, span, residual)
    table = {band: {code: runner.frequency((band, code)) for code in dco_table.FINE_CODES}
             for band in range(128)}
    return found, table, runner


def test_survey_finds_the_widest_carry():
    weights = [LSB * 2 ** bit for bit in range(7)]
    weights[2] += 0.1 * LSB
    found, table, runner = figures(weights)
    assert found["center_spacing_codes"] == pytest.approx(dco_table.center_spacing(table), rel=1e-3)
    assert found["overlap_min_pct"] == pytest.approx(dco_table.overlap_min(table), rel=1e-3)
    assert found["bands_in_range"] == sum(dco_table.reaches(row) for row in table.values())
    assert found["law_residual_codes"] < 0.01
    assert len(runner.results) < 40


def test_survey_sees_a_half_weight_bit():
    weights = [LSB * 2 ** bit for bit in range(7)]
    weights[5] *= 0.5
    found, table, _ = figures(weights)
    assert found["center_spacing_codes"] > 300
    assert found["center_spacing_codes"] == pytest.approx(dco_table.center_spacing(table), rel=1e-3)


def test_survey_reach_from_the_end_codes():
    found, table, _ = figures([LSB * 2 ** bit for bit in range(7)])
    assert found["reach_high_ghz"] == pytest.approx(table[0][16] / 1e9)
    assert found["reach_low_ghz"] == pytest.approx(table[127][48] / 1e9)


def test_edge_band_counts_as_measured():
    weights = [LSB * 2 ** bit for bit in range(7)]
    step = LSB / 23
    base = law(weights)
    band = min(range(128), key=lambda b: abs(base((b, 63)) - 4.8e9))
    # the law puts the band's fine code 63 a third of a code above 4.8 GHz
    nudged = law(weights, 1 / 4.8e9 - 1 / base((band, 63)) - step / 3)

    def measured(code):
        slower = 2 * step / 3 if code == (band, 63) else 0.0
        return 1 / (1 / nudged(code) + slower)

    found, _, runner = figures(weights, measured)
    assert (band, 63) in runner.results
    table = {b: {code: measured((b, code)) for code in dco_table.FINE_CODES} for b in range(128)}
    assert dco_table.reaches(table[band])
    assert found["bands_in_range"] == sum(dco_table.reaches(row) for row in table.values())
