from pathlib import Path

import numpy as np
import pytest

from mystic_tick import duty, spice

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 208e-12


def clock(high_fraction, cycles=8, rise=20e-12, fall=20e-12, step=0.5e-12, vdd=VDD):
    """Trapezoid clock whose vdd/2 crossings are exactly high_fraction of a period apart."""
    corners_t, corners_v = [], []
    for cycle in range(cycles):
        begin = 50e-12 + cycle * PERIOD
        end = begin + high_fraction * PERIOD
        corners_t += [begin - rise / 2, begin + rise / 2, end - fall / 2, end + fall / 2]
        corners_v += [0, vdd, vdd, 0]
    time = np.arange(0, 50e-12 + cycles * PERIOD, step)
    return time, np.interp(time, corners_t, corners_v)


def add_pulse(time, voltage, begin, width, level):
    """Overwrite a flat-topped pulse of the given level (edges of 10 ps)."""
    shape = np.interp(time, [begin - 5e-12, begin + 5e-12, begin + width - 5e-12, begin + width + 5e-12],
                      [0, 1, 1, 0])
    base = voltage.copy()
    return base + shape * (level - base)


# DUTY CYCLE

@pytest.mark.parametrize("fraction", [0.4, 0.6])
def test_known_duty(fraction):
    time, voltage = clock(fraction)
    assert duty.duty_pct(time, voltage, VDD / 2) == pytest.approx(100 * fraction, abs=0.5)


def test_inverted_wave_reads_the_complement():
    time, voltage = clock(0.4)
    assert duty.duty_pct(time, VDD - voltage, VDD / 2) == pytest.approx(60, abs=0.5)


def test_threshold_is_applied():
    # Slow 40 ps rise, fast 10 ps fall: a quarter-swing threshold moves the rising
    # crossing 10 ps earlier and the falling one 2.5 ps later.
    time, voltage = clock(0.5, rise=40e-12, fall=10e-12)
    assert duty.duty_pct(time, voltage, VDD / 2) == pytest.approx(50, abs=0.1)
    expected = 100 * (0.5 * PERIOD + 12.5e-12) / PERIOD
    assert duty.duty_pct(time, voltage, VDD / 4) == pytest.approx(expected, abs=0.1)
    expected = 100 * (0.5 * PERIOD - 12.5e-12) / PERIOD
    assert duty.duty_pct(time, voltage, 3 * VDD / 4) == pytest.approx(expected, abs=0.1)


def test_period():
    time, voltage = clock(0.3)
    assert duty.period(time, voltage, VDD / 2) == pytest.approx(PERIOD, rel=1e-3)


def test_window_start_and_stop():
    time, early = clock(0.4, cycles=10)
    _, late = clock(0.6, cycles=10)
    joined = np.where(time < 5 * PERIOD, early, late)
    assert duty.duty_pct(time, joined, VDD / 2, start=5 * PERIOD) == pytest.approx(60, abs=0.5)
    assert duty.duty_pct(time, joined, VDD / 2, stop=5 * PERIOD) == pytest.approx(40, abs=0.5)


# GLITCHES

def gated_clock():
    time, voltage = clock(0.5, cycles=20)
    stopped = (time > 6.8 * PERIOD) & (time < 11.8 * PERIOD)
    return time, np.where(stopped, 0.0, voltage)


def test_clean_gated_clock():
    time, voltage = gated_clock()
    assert duty.glitches(time, voltage, VDD) == 0
    assert duty.gaps(time, voltage, VDD, PERIOD) == 1


def test_runts_counted_in_both_directions():
    time, voltage = gated_clock()
    bump = add_pulse(time, voltage, 9 * PERIOD, 30e-12, 0.55 * VDD)
    assert duty.glitches(time, bump, VDD) == 1
    dip = add_pulse(time, voltage, 17.4 * PERIOD, 30e-12, 0.45 * VDD)
    assert duty.glitches(time, dip, VDD) == 1
    both = add_pulse(time, bump, 17.4 * PERIOD, 30e-12, 0.45 * VDD)
    assert duty.glitches(time, both, VDD) == 2
    small = add_pulse(time, voltage, 9 * PERIOD, 30e-12, 0.2 * VDD)
    assert duty.glitches(time, small, VDD) == 0


def test_shortened_phases_counted():
    time, voltage = gated_clock()
    # a high phase cut to 30 % of a period at the stop
    chopped = np.where((time > 6.5 * PERIOD) & (time < 6.8 * PERIOD), 0.0, voltage)
    assert duty.glitches(time, chopped, VDD) == 1
    # a low phase cut short between two full high phases
    bridged = add_pulse(time, voltage, 14.7 * PERIOD, 0.45 * PERIOD, VDD)
    assert duty.glitches(time, bridged, VDD) == 1


def test_gaps_counted():
    time, voltage = clock(0.5, cycles=30)
    for begin in (4.8, 14.8):
        voltage = np.where((time > begin * PERIOD) & (time < (begin + 4) * PERIOD), 0.0, voltage)
    assert duty.gaps(time, voltage, VDD, PERIOD) == 2
    assert duty.glitches(time, voltage, VDD) == 0


# INTEGRAL

def test_integral():
    time = np.linspace(0, 1e-9, 101)
    assert duty.integral(time, 3 * time, 0.2e-9, 0.6e-9) == pytest.approx(1.5 * (0.36e-18 - 0.04e-18))
    assert duty.integral(time, np.ones_like(time), 0.25e-9, 0.255e-9) == pytest.approx(5e-12)
    with pytest.raises(duty.MeasurementError):
        duty.integral(time, time, 0.5e-9, 2e-9)


# SEEDS

def test_extremes_in_either_order():
    assert duty.extremes([48.2, 51.7, 50.1], 3) == (48.2, 51.7)
    assert duty.extremes([51.7, 50.1, 48.2], 3) == (48.2, 51.7)


def test_extremes_missing_or_garbled_seed_fails():
    with pytest.raises(duty.MeasurementError):
        duty.extremes([48.2, 51.7], 3)
    with pytest.raises(duty.MeasurementError):
        duty.extremes([48.2, np.nan, 51.7], 3)
    with pytest.raises(duty.MeasurementError):
        duty.extremes([], 1)


# BAD INPUT

def test_flat_wave_fails():
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(duty.MeasurementError):
        duty.duty_pct(time, np.full_like(time, 0.7), VDD / 2)
    with pytest.raises(duty.MeasurementError):
        duty.glitches(time, np.zeros_like(time), VDD)


def test_too_few_cycles_fail():
    time, voltage = clock(0.5, cycles=2)
    with pytest.raises(duty.MeasurementError):
        duty.duty_pct(time, voltage, VDD / 2)


def test_garbled_arrays_fail():
    time, voltage = clock(0.5)
    broken = voltage.copy()
    broken[100] = np.nan
    with pytest.raises(duty.MeasurementError):
        duty.duty_pct(time, broken, VDD / 2)
    with pytest.raises(duty.MeasurementError):
        duty.duty_pct(time[::-1], voltage, VDD / 2)
    with pytest.raises(duty.MeasurementError):
        duty.duty_pct(time, voltage[:-1], VDD / 2)


def test_case_file_known_duty():
    time, columns = spice.read_wrdata(CASES / "duty_clock40.txt", 1)
    assert duty.duty_pct(time, columns[:, 0], VDD / 2) == pytest.approx(40, abs=0.5)


def test_case_file_garbled_fails():
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "duty_garbled.txt", 1)


def test_case_file_missing_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "duty_missing.txt", 1)
