import numpy as np
import pytest

from mystic_tick import spur

F_REF = spur.F_REF
SHORT = 20e-12  # a pulse much shorter than any tone's period below 500 MHz


def one_pulse(phase, start=0.0, width=SHORT):
    return np.array([[start, width, phase]])


def test_single_pulse_train_known_tones():
    # 1 ps of phase a REF cycle at 3.6 GHz on the rising edge alone: -48.9 dBc at f_ref
    step = 1e-12 * 3.6e9
    freq, dbc = spur.pulling_tones(one_pulse(step), one_pulse(0.0))
    assert freq == pytest.approx([250e6, 500e6])
    expected = 20 * np.log10(step * np.sinc(freq * SHORT) / np.arange(1, 3))
    assert dbc == pytest.approx(expected, abs=0.01)
    assert dbc[0] == pytest.approx(-48.9, abs=0.05)

    # Twice the phase is 6 dB more
    _, double = spur.pulling_tones(one_pulse(2 * step), one_pulse(0.0))
    assert double - dbc == pytest.approx([6.02, 6.02], abs=0.01)


def test_equal_edges_cancel_odd_multiples():
    step = 0.004
    freq, dbc = spur.pulling_tones(one_pulse(step), one_pulse(step), band=(1e6, 1.0e9))
    assert freq == pytest.approx([250e6, 500e6, 750e6, 1e9])
    single = 20 * np.log10(step * np.sinc(freq * SHORT) / np.arange(1, 5))
    assert dbc[[0, 2]].max() < -200
    assert dbc[[1, 3]] == pytest.approx(single[[1, 3]] + 6.02, abs=0.01)


def test_opposite_edges_cancel_even_multiples():
    # A falling pulse of the wrong sign must move the tones to the odd multiples
    step = 0.004
    freq, dbc = spur.pulling_tones(one_pulse(step), one_pulse(-step), band=(1e6, 1.0e9))
    single = 20 * np.log10(step * np.sinc(freq * SHORT) / np.arange(1, 5))
    assert dbc[[1, 3]].max() < -200
    assert dbc[[0, 2]] == pytest.approx(single[[0, 2]] + 6.02, abs=0.01)


def test_half_period_pulse_is_a_square_wave():
    # A frequency offset held for the high half of REF is a square wave: odd tones only
    phase = 0.006
    freq, dbc = spur.pulling_tones(one_pulse(phase, width=0.5 / F_REF), one_pulse(0.0),
                                   band=(1e6, 1.0e9))
    assert dbc[[1, 3]].max() < -200
    # Fundamental of a square wave of +-g/2 about its mean, g = phase / (Tr / 2)
    g = phase * 2 * F_REF
    assert dbc[0] == pytest.approx(20 * np.log10(2 * g / np.pi / 2 / F_REF), abs=0.01)


def test_pulse_spectrum_and_rebuild_from_lead():
    times = np.arange(0, 2e-9, 28e-12)
    lead = np.where(times < 1e-9, 0.0, 0.003 * np.minimum((times - 1e-9) / 0.3e-9, 1.0))
    pulses = spur.pulse_from_lead(times, lead, 1e-9, 2e-9)
    assert pulses[:, 2].sum() == pytest.approx(0.003, rel=1e-9)
    h0 = spur.pulse_spectrum(pulses, np.array([0.0, 1e6]))
    assert abs(h0[0]) == pytest.approx(0.003, rel=1e-9)
    assert abs(h0[1]) == pytest.approx(0.003, rel=1e-3)
    with pytest.raises(ValueError):
        spur.pulse_from_lead(times, lead, 3e-9, 4e-9)
    with pytest.raises(ValueError):
        spur.pulse_from_lead(times[::-1], lead, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        spur.pulse_spectrum(np.array([[0, 0.0, 1]]), np.array([1e6]))


def test_loop_tones_known_sinusoid():
    n = 1 << 14
    f_tone = 37 * F_REF / n * 64  # on a bin
    amplitude = 1e-3
    y = amplitude * np.cos(2 * np.pi * f_tone * np.arange(n) / F_REF)
    freq, dbc = spur.loop_tones(y)
    level, where = spur.worst(freq, dbc)
    x = f_tone / F_REF
    assert where == pytest.approx(f_tone)
    assert level == pytest.approx(20 * np.log10(amplitude * np.sinc(x) / x / 2), abs=0.05)
    # The image above f_ref/2 is there too, lower by its sinc and its larger offset
    image = np.argmin(abs(freq - (F_REF - f_tone)))
    xi = (F_REF - f_tone) / F_REF
    assert dbc[image] == pytest.approx(20 * np.log10(amplitude * np.sinc(xi) / xi / 2), abs=0.05)

    doubled = spur.worst(*spur.loop_tones(2 * y))[0]
    assert doubled - level == pytest.approx(6.02, abs=0.01)


def test_worst_picks_the_largest_in_both_orders():
    assert spur.worst([10e6, 20e6], [-60.0, -50.0]) == (-50.0, 20e6)
    assert spur.worst([10e6, 20e6], [-50.0, -60.0]) == (-50.0, 10e6)
    # Out of band tones do not count
    assert spur.worst([0.5e6, 20e6], [-10.0, -60.0]) == (-60.0, 20e6)


def test_garbled_trace_fails():
    y = np.zeros(1024)
    y[10] = np.nan
    with pytest.raises(ValueError):
        spur.loop_tones(y)
    with pytest.raises(ValueError):
        spur.loop_tones(np.zeros(10))
