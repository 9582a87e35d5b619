import numpy as np
import pytest

from mystic_tick import noise, plant

PERIOD = 1 / 3.6e9
LEVEL = 0.35


def ring_waves(time_s, phase_ui):
    """Five ring nodes for a P_0 phase in UI, P_0 rising through mid-rail at whole UI."""
    return np.column_stack([LEVEL + LEVEL * np.tanh(4 * np.sin(2 * np.pi * (phase_ui - 0.6 * i)))
                            for i in range(5)])


def isf_case(gamma, charge=1e-15, kicks=20, spacing=1.15):
    time_s = np.arange(0, (kicks + 3) * spacing * PERIOD, PERIOD / 200)
    kick_times = (np.arange(kicks) + 1.3) * spacing * PERIOD
    phases = (kick_times / PERIOD) % 1
    shifts = gamma(phases) * charge / (2 * np.pi)
    lead = np.zeros_like(time_s)
    for t, shift in zip(kick_times, shifts):
        lead[time_s >= t] += shift
    reference = (time_s, ring_waves(time_s, time_s / PERIOD))
    kicked = (time_s, ring_waves(time_s, time_s / PERIOD + lead))
    return reference, kicked, kick_times, charge, phases


def known_gamma(x):
    return (0.2 + np.cos(2 * np.pi * x) + 0.3 * np.sin(4 * np.pi * x)) * 1e13


def test_isf_known_kick_response():
    reference, kicked, times, charge, phases = isf_case(known_gamma)
    found, gamma, period = noise.kick_response(reference, kicked, times, charge, LEVEL)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert found == pytest.approx(phases, abs=1e-3)
    assert gamma == pytest.approx(known_gamma(phases), abs=0.01e13)

    coefficients = noise.fourier_fit(found, gamma)
    dc, rms = noise.isf_summary(coefficients)
    assert dc == pytest.approx(0.2e13, abs=0.01e13)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.5 + 0.045) * 1e13, rel=0.01)


def test_isf_sign_and_charge():
    reference, kicked, times, charge, phases = isf_case(known_gamma)
    _, gamma, _ = noise.kick_response(reference, kicked, times, -charge, LEVEL)
    assert gamma == pytest.approx(-known_gamma(phases), abs=0.01e13)
    # Swapping the runs turns every lead into a lag (the phases move with the kicked run)
    _, swapped, _ = noise.kick_response(kicked, reference, times, charge, LEVEL)
    assert np.corrcoef(swapped, known_gamma(phases))[0, 1] < -0.99
    with pytest.raises(ValueError):
        noise.kick_response(reference, kicked, times, 0.0, LEVEL)


def test_isf_garbled_input_fails():
    reference, kicked, times, charge, _ = isf_case(known_gamma)
    broken = (kicked[0], kicked[1].copy())
    broken[1][100, 0] = np.nan
    with pytest.raises(ValueError):
        noise.kick_response(reference, broken, times, charge, LEVEL)
    with pytest.raises(ValueError):
        noise.kick_response(reference, kicked, times[::-1], charge, LEVEL)
    flat = (reference[0], np.full_like(reference[1], LEVEL / 2))
    with pytest.raises(ValueError):
        noise.kick_response(flat, flat, times, charge, LEVEL)


def shortened(run, end):
    keep = run[0] <= end
    return run[0][keep], run[1][keep]


def test_isf_from_a_short_reference_continued():
    reference, kicked, times, charge, phases = isf_case(known_gamma)
    short = shortened(reference, times[7])
    found, gamma, period = noise.kick_response(short, kicked, times, charge, LEVEL)
    assert found == pytest.approx(phases, abs=1e-3)
    assert gamma == pytest.approx(known_gamma(phases), abs=0.01e13)
    _, full, _ = noise.kick_response(reference, kicked, times, charge, LEVEL)
    assert gamma == pytest.approx(full, abs=0.002e13)


def test_continued_crossings_match_the_whole_run():
    time_s = np.arange(0, 30 * PERIOD, PERIOD / 100)
    waves = ring_waves(time_s, time_s / PERIOD + 0.37)
    whole = noise.all_crossings(time_s, waves, LEVEL)
    short = shortened((time_s, waves), 9.5 * PERIOD)
    continued = noise.continued_crossings(*short, LEVEL, 2 * PERIOD, time_s[-1])
    assert len(continued) == 10
    for exact, found in zip(whole, continued):
        found = found[found <= exact[-1] + PERIOD / 2]
        assert found.size == exact.size
        assert found == pytest.approx(exact, abs=1e-16)
        assert found[-1] > 29 * PERIOD


def drifting_run(stray_s, periods=12):
    """A ring whose crossings after its first period stray about stray_s from a line."""
    time_s = np.arange(0, periods * PERIOD, PERIOD / 100)
    span = time_s[-1] - PERIOD
    bend = np.clip((time_s - PERIOD) / span, 0, None) ** 2
    # A parabola leaves its least-squares line by 1/6 at the ends. The crossings cover a little
    # less than the whole bend, so a scale of 8 brings their largest stray to about stray_s.
    phase = time_s / PERIOD + 8 * stray_s / PERIOD * bend
    return time_s, ring_waves(time_s, phase)


def test_continued_crossings_drifting_or_short_run_fails():
    noise.continued_crossings(*drifting_run(0.6 * noise.CONTINUE_TOLERANCE), LEVEL, PERIOD,
                              20 * PERIOD)
    with pytest.raises(ValueError, match="not periodic"):
        noise.continued_crossings(*drifting_run(1.6 * noise.CONTINUE_TOLERANCE), LEVEL, PERIOD,
                                  20 * PERIOD)
    with pytest.raises(ValueError, match="crossings"):
        noise.continued_crossings(*drifting_run(0, periods=6), LEVEL, PERIOD, 20 * PERIOD)

    reference, kicked, times, charge, _ = isf_case(known_gamma)
    with pytest.raises(ValueError, match="crossings"):
        noise.kick_response(shortened(reference, times[3]), kicked, times, charge, LEVEL)
    # The kicked run stands in as a reference that drifts with every kick
    with pytest.raises(ValueError, match="not periodic"):
        noise.kick_response(shortened(kicked, times[9]), reference, times, charge, LEVEL)


def test_split_noise_recovers_flicker_and_white():
    freq = np.geomspace(1e3, 1e10, 29)
    spectra = np.array([2e-17 / freq + 3e-23, 5e-18 / freq + 1e-23])
    flicker, white = noise.split_noise(freq, spectra)
    assert flicker == pytest.approx([2e-17, 5e-18], rel=1e-6)
    assert white == pytest.approx([3e-23, 1e-23], rel=1e-6)
    with pytest.raises(ValueError):
        noise.split_noise(freq, spectra[:, :-1])
    with pytest.raises(ValueError):
        noise.split_noise(freq, -spectra)


def test_phase_noise_closed_form():
    # Flat ISF of 1e13 rad/C and a node current with W = 1e-23 A^2/Hz and F = 1e-17 A^2
    coefficients = np.zeros(13)
    coefficients[0] = 1e13
    phases = np.arange(10) / 10
    offsets = np.array([1e5, 1e6])
    result = noise.phase_noise(offsets, coefficients, phases, np.full(10, 1e-17),
                               np.full(10, 1e-23), nodes=5)
    white = 5 * 1e26 * 1e-23 / (2 * (2 * np.pi * offsets) ** 2)
    flicker = 5 * 1e26 * 1e-17 / offsets / (2 * (2 * np.pi * offsets) ** 2)
    assert result["white"] == pytest.approx(10 * np.log10(white), abs=0.01)
    assert result["flicker"] == pytest.approx(10 * np.log10(flicker), abs=0.01)
    assert noise.corner_offset(result) == pytest.approx(1e6)

    # An ISF that averages to zero upconverts no flicker noise
    coefficients[0], coefficients[1] = 0, 1e13
    result = noise.phase_noise(offsets, coefficients, phases, np.full(10, 1e-17),
                               np.full(10, 1e-23), nodes=1)
    assert result["white"] == pytest.approx(10 * np.log10(0.5e26 * 1e-23 / (2 * (2 * np.pi * offsets) ** 2)), abs=0.01)
    assert np.all(result["flicker"] < -250)


def test_integration_closed_forms():
    freq = np.geomspace(1e3, 1e9, 61)
    assert noise.integrate(freq, np.full_like(freq, 2e-12), 1e4, 1e8) == pytest.approx(2e-12 * (1e8 - 1e4), rel=1e-9)
    assert noise.integrate(freq, 3.0 / freq ** 2, 1e4, 1e8) == pytest.approx(3.0 * (1e-4 - 1e-8), rel=1e-9)
    assert noise.integrate(freq, 5.0 / freq, 1e4, 1e8) == pytest.approx(5.0 * np.log(1e4), rel=1e-9)

    # -90 dBc/Hz flat from 10 kHz to 100 MHz at 3.6 GHz
    s_phi = noise.l_to_s_phi(np.full_like(freq, -90.0))
    expected = np.sqrt(2e-9 * (1e8 - 1e4)) / (2 * np.pi * 3.6e9)
    assert noise.jitter_seconds(freq, s_phi, 3.6e9) == pytest.approx(expected, rel=1e-9)

    with pytest.raises(ValueError):
        noise.integrate(freq, np.full_like(freq, 1.0), 1e2, 1e8)
    with pytest.raises(ValueError):
        noise.integrate(freq[::-1], np.full_like(freq, 1.0), 1e4, 1e8)
    bad = np.full_like(freq, 1.0)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        noise.integrate(freq, bad, 1e4, 1e8)


def test_loop_phase_spectrum_of_a_white_phase_step():
    # White frequency steps of sigma UI per cycle give S = 2 sigma^2 / f_ref (2 pi)^2 ... at low f
    rng = np.random.default_rng(1)
    y = rng.normal(0, 1e-3, 1 << 16)
    freq, s_phi = noise.loop_phase_spectrum(y, segment=1 << 12)
    low = (freq > 1e6) & (freq < 5e6)
    expected = 2 * 1e-6 / noise.F_REF / (freq[low] / noise.F_REF) ** 2
    assert np.median(s_phi[low] / expected) == pytest.approx(1.0, rel=0.1)


def test_quantised_loop_tdc_steps_set_its_jitter():
    law = plant.BandLaw.typical()
    nr = 14 + 2 / 5
    ideal = np.arange(20) / 20
    y = noise.quantised_frequency(law, nr, ideal, cycles=1 << 14, settle=2048)
    freq, s_phi = noise.loop_phase_spectrum(y, segment=1 << 12)
    fine = noise.jitter_seconds(freq, s_phi, 3.6e9, band=(freq[0], 100e6))
    assert 0.5e-12 < fine < 5e-12

    # Edges bunched in pairs make a 10-phase TDC, and the jitter must grow
    pairs = np.repeat(np.arange(10) / 10, 2) + np.tile([0.0, 0.001], 10)
    y = noise.quantised_frequency(law, nr, pairs, cycles=1 << 14, settle=2048)
    freq, s_phi = noise.loop_phase_spectrum(y, segment=1 << 12)
    coarse = noise.jitter_seconds(freq, s_phi, 3.6e9, band=(freq[0], 100e6))
    assert coarse > 1.3 * fine


def test_lock_preset_and_garbled_edges():
    law = plant.BandLaw.typical()
    coarse, fine, gain, k_ui = noise.lock_preset(law, 14 + 2 / 5)
    assert 16 <= fine <= 48
    assert gain == pytest.approx(-1 / k_ui)
    assert law.frequency(coarse, fine) == pytest.approx(3.6e9, rel=1e-9)
    with pytest.raises(ValueError):
        noise.quantised_frequency(law, 14.4, np.arange(19) / 19, cycles=256, settle=64)


# CONTROL LINES
FREQ = np.geomspace(1e3, 1e9, 49)


def test_line_phase_noise_of_a_thermal_and_a_flicker_line():
    # 2 GHz/V on 4e-17 V^2/Hz gives S_f = 160 Hz^2/Hz and L = S_f / (2 f^2)
    l_dbc, s_f = noise.line_phase_noise([1e5, 1e6], [(2e9, FREQ, np.full_like(FREQ, 4e-17))])
    assert s_f == pytest.approx([160, 160])
    assert l_dbc == pytest.approx([-80.969, -100.969], abs=0.005)
    # 1 GHz/V on 1e-12/f V^2/Hz: S_f = 1e6/f, so L falls 30 dB a decade
    l_dbc, _ = noise.line_phase_noise([1e4, 1e6], [(1e9, FREQ, 1e-12 / FREQ)])
    assert l_dbc == pytest.approx([-63.010, -123.010], abs=0.005)
    # The gain's sign does not matter
    assert noise.line_phase_noise([1e6], [(-2e9, FREQ, np.full_like(FREQ, 4e-17))])[0] == \
        pytest.approx(-100.969, abs=0.005)


def test_lines_add_as_uncorrelated_powers_in_either_order():
    strong = (3e9, FREQ, np.full_like(FREQ, 3.4e-17))
    weak = (0.8e9, FREQ, np.full_like(FREQ, 4.4e-17))
    for terms in ([strong, weak], [weak, strong]):
        l_dbc, s_f = noise.line_phase_noise([1e6], terms)
        assert s_f[0] == pytest.approx(9e18 * 3.4e-17 + 0.64e18 * 4.4e-17)
        assert l_dbc[0] == pytest.approx(-97.771, abs=0.005)
    alone = noise.line_phase_noise([1e6], [strong])[0][0]
    assert alone < l_dbc[0] < alone + 0.5
    assert noise.power_sum_db(-90.0, -90.0) == pytest.approx(-86.990, abs=0.001)


def test_line_phase_noise_missing_or_garbled_input_fails():
    flat = np.full_like(FREQ, 4e-17)
    with pytest.raises(ValueError):
        noise.line_phase_noise([1e6], [])
    for density in (np.where(FREQ > 1e5, np.nan, flat), -flat, flat[:-1], np.zeros_like(flat)):
        with pytest.raises(ValueError):
            noise.line_phase_noise([1e6], [(2e9, FREQ, density)])
    with pytest.raises(ValueError):
        noise.line_phase_noise([1e6], [(np.nan, FREQ, flat)])
    with pytest.raises(ValueError):
        noise.line_phase_noise([1e6], [(2e9, FREQ[::-1], flat)])
    with pytest.raises(ValueError):
        noise.line_phase_noise([1e10], [(2e9, FREQ, flat)])


def tuned_case(shifts, steps, start=4 * PERIOD, settle=1.5, measure=2.0):
    """A reference ring and a tuned ring whose frequency moves by each shift (Hz) in turn, one
    window after another from start, with the rail steps that caused them."""
    length = (settle + measure) * PERIOD
    time_s = np.arange(0, start + len(shifts) * length + PERIOD, PERIOD / 200)
    lead = np.zeros_like(time_s)
    windows = []
    for n, shift in enumerate(shifts):
        begin = start + n * length
        lead += shift * np.clip(time_s - begin, 0, length)
        windows.append((begin + settle * PERIOD, begin + length))
    reference = (time_s, ring_waves(time_s, time_s / PERIOD))
    tuned = (time_s, ring_waves(time_s, time_s / PERIOD + lead))
    return reference, tuned, windows, list(steps), start


def test_line_gains_known_shifts_in_either_order():
    # 2 GHz/V on a line held low (+5 mV) and 0.1 GHz/V on one held high (-5 mV)
    cases = {"strong first": ([10e6, -0.5e6], [5e-3, -5e-3]),
             "weak first": ([-0.5e6, 10e6], [-5e-3, 5e-3])}
    for shifts, steps in cases.values():
        reference, tuned, windows, steps, start = tuned_case(shifts, steps)
        short = shortened(reference, start + 7 * PERIOD)
        gains, period = noise.line_gains(short, tuned, windows, steps, start, LEVEL)
        assert period == pytest.approx(PERIOD, rel=1e-6)
        expected = np.array(shifts) / np.array(steps)
        assert gains == pytest.approx(expected, rel=2e-3)
    # A rail step of the other sign turns the gain over
    flipped, _ = noise.line_gains(reference, tuned, windows, [-step for step in steps], start, LEVEL)
    assert flipped == pytest.approx(-gains, rel=1e-5)


def test_line_gains_missing_or_garbled_input_fails():
    reference, tuned, windows, steps, start = tuned_case([10e6, -0.5e6], [5e-3, -5e-3])
    with pytest.raises(ValueError):
        noise.line_gains(reference, tuned, windows, [5e-3, 0.0], start, LEVEL)
    with pytest.raises(ValueError):
        noise.line_gains(reference, tuned, windows, [5e-3], start, LEVEL)
    with pytest.raises(ValueError, match="crossings"):
        noise.line_gains(reference, tuned, [(w[0], w[0] + 0.2 * PERIOD) for w in windows], steps,
                         start, LEVEL)
    broken = (tuned[0], tuned[1].copy())
    broken[1][500, 2] = np.nan
    with pytest.raises(ValueError):
        noise.line_gains(reference, broken, windows, steps, start, LEVEL)


def test_harmonic_white_weighs_the_density_at_each_harmonic():
    coefficients = np.zeros(13)
    coefficients[[0, 1, 4]] = [0.2, 1.0, 0.5]  # mean, cos 1st, sin 2nd harmonic
    freq = np.geomspace(1e3, 4e10, 300)
    f0 = 3.6e9
    white = noise.harmonic_white(freq, [3e-17 / freq + 2e-23], [3e-17], [2e-23], coefficients, f0)
    assert white == pytest.approx([2e-23], rel=1e-6)
    # A density that rises as f^2 above the flicker: W at the mean, W + k (n f0)^2 at harmonic n
    k = 1e-43
    rising = 2e-23 + k * freq ** 2
    found = noise.harmonic_white(freq, [rising], [0.0], [2e-23], coefficients, f0)
    weights = np.array([0.04, 0.5, 0.125])
    values = 2e-23 + k * (np.array([0, 1, 2]) * f0) ** 2
    assert found[0] == pytest.approx(weights @ values / weights.sum(), rel=1e-3)
    with pytest.raises(ValueError):
        noise.harmonic_white(freq[freq < 1e10], [rising[freq < 1e10]], [0.0], [2e-23],
                             coefficients, f0)
    with pytest.raises(ValueError):
        noise.harmonic_white(freq, [-rising], [0.0], [2e-23], coefficients, f0)


# FIGURE OF MERIT
def test_fom_and_ring_limit_on_known_numbers():
    # -90 dBc/Hz at 1 MHz from 3.6 GHz on 0.15 mW
    assert noise.fom_db(-90.0, 3.6e9, 0.15e-3, 1e6) == pytest.approx(-169.365, abs=0.001)
    assert noise.ring_limit_fom_db(25) == pytest.approx(-165.204, abs=0.001)
    assert noise.ring_limit_fom_db(125) == pytest.approx(-163.948, abs=0.001)
    assert noise.ring_limit_fom_db(-40) == pytest.approx(-166.272, abs=0.001)
    # -87.3 dBc/Hz at 3.595 GHz on 0.15 mW at 25 C, where kT/P (f0/df)^2 is -94.502 dB
    assert noise.kt_multiple(-87.3, 3.595e9, 0.15e-3, 1e6, 25) == pytest.approx(5.2502, rel=1e-4)
    # A ring exactly on the line has its FOM and 7.33 kT/P at any power and frequency
    for f0, power in ((3.6e9, 0.15e-3), (2e9, 3e-3)):
        floor = 10 * np.log10(noise.BOLTZMANN * 298.15 / power * (f0 / 1e6) ** 2)
        on_line = floor + 10 * np.log10(7.33)
        assert noise.fom_db(on_line, f0, power, 1e6) == pytest.approx(noise.ring_limit_fom_db(25))
        assert noise.kt_multiple(on_line, f0, power, 1e6, 25) == pytest.approx(7.33)
    with pytest.raises(ValueError):
        noise.fom_db(-90.0, 3.6e9, 0.0, 1e6)
    with pytest.raises(ValueError):
        noise.kt_multiple(-90.0, 3.6e9, 0.15e-3, 1e6, -300)
    with pytest.raises(ValueError):
        noise.ring_limit_fom_db(float("nan"))


def test_supply_power_over_whole_periods():
    time_s = np.linspace(0, 10 * PERIOD, 4001)
    current = -2e-4 * (1 + 0.9 * np.sin(2 * np.pi * time_s / PERIOD + 0.3))
    assert noise.supply_power(time_s, current, 0.7, 1.37 * PERIOD, PERIOD) == \
        pytest.approx(1.4e-4, rel=1e-4)
    with pytest.raises(ValueError):
        noise.supply_power(time_s, -current, 0.7, PERIOD, PERIOD)
    with pytest.raises(ValueError):
        noise.supply_power(time_s, current, 0.7, 9.5 * PERIOD, PERIOD)
    broken = current.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        noise.supply_power(time_s, broken, 0.7, PERIOD, PERIOD)
