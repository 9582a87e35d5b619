"""DCO phase noise by the impulse sensitivity function, and the loop's jitter by source.

These are estimates from simulated sensitivities and device noise. ngspice's devices are
silent in a transient, so no run here shows random jitter by itself.
"""

import numpy as np
from scipy import signal

from mystic_tick import model, plant

F_REF = model.F_REF
HARMONICS = 6  # Fourier terms kept in the fitted ISF of 20 kicks
SETTLE_FRACTION = 0.45  # of a period, from a kick to the first crossing that counts
CONTINUE_CROSSINGS = 6
# At ff the reference's crossings ripple about 40 fs around a line, with the beat of the time
# step against the period, so the tolerance sits well above that and well below a kick's shift.
CONTINUE_TOLERANCE = 0.1e-12
JITTER_BAND = (10e3, 100e6)
WHITE_FIT_STOP = 4e8  # Hz; above it the loads' share of the node noise grows with frequency
TUNE_MIN_CROSSINGS = 8
BOLTZMANN = 1.380649e-23
# The least L(f) commonly cited for a CMOS inverter ring, in units of kT/P (f0/f)^2
RING_LIMIT = 7.33


# CROSSINGS
def crossings(time_s, wave, level, rising=True):
    """Times where wave crosses level upward (or downward), by a cubic through four samples."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time_s.shape != wave.shape or time_s.ndim != 1 or time_s.size < 4:
        raise ValueError("a wave needs one value per time point and at least four points")
    if not np.all(np.isfinite(wave)):
        raise ValueError("wave holds a NaN or an infinity")
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    times = []
    for i in index:
        lo = min(max(i - 1, 0), time_s.size - 4)
        t, v = time_s[lo:lo + 4], wave[lo:lo + 4]
        linear = time_s[i] - wave[i] * (time_s[i + 1] - time_s[i]) / (wave[i + 1] - wave[i])
        origin = time_s[i]
        roots = np.roots(np.polyfit(t - origin, v, 3))
        roots = roots[np.isreal(roots)].real + origin
        inside = roots[(roots >= time_s[i]) & (roots <= time_s[i + 1])]
        times.append(inside[np.argmin(abs(inside - linear))] if inside.size else linear)
    return np.array(times)


def all_crossings(time_s, waves, level):
    """Crossings of every node and both edges: a list of time arrays, one per (node, edge)."""
    waves = np.asarray(waves, dtype=float)
    return [crossings(time_s, waves[:, node], level, rising)
            for node in range(waves.shape[1]) for rising in (True, False)]


def phase_lead(reference, other, level, period):
    """Times (of the reference's crossings) and the advance of other over reference there, in UI.

    Crossings are paired by nearest time, so the two runs must stay within a quarter period.
    """
    return paired_lead(all_crossings(*reference, level), all_crossings(*other, level), period)


def paired_lead(ref_sets, other_sets, period):
    """phase_lead on crossings already found, one time array per (node, edge) in both."""
    times, leads = [], []
    for ref_times, other_times in zip(ref_sets, other_sets):
        if ref_times.size == 0 or other_times.size == 0:
            continue
        end = min(ref_times[-1], other_times[-1])
        for t in ref_times[ref_times <= end]:
            nearest = other_times[np.argmin(abs(other_times - t))]
            if abs(nearest - t) < period / 4:
                times.append(t)
                leads.append((t - nearest) / period)
    if not times:
        raise ValueError("the two runs share no crossings")
    order = np.argsort(times)
    return np.array(times)[order], np.array(leads)[order]


def ring_period(time_s, wave, level):
    rising = crossings(time_s, wave, level)
    if rising.size < 4:
        raise ValueError("fewer than four rising crossings: the ring did not run")
    return float(np.median(np.diff(rising[len(rising) // 3:])))


def continued_crossings(time_s, waves, level, start, stop):
    """all_crossings of a settled, periodic run, continued past its end up to stop along the
    line through each (node, edge)'s crossings from start on."""
    extended = []
    for times in all_crossings(time_s, waves, level):
        settled = times[times >= start]
        if settled.size < CONTINUE_CROSSINGS:
            raise ValueError(f"the run has {settled.size} crossings of a node after "
                             f"{start:.4g} s, {CONTINUE_CROSSINGS} are needed to continue it")
        count = np.arange(settled.size)
        period, origin = np.polyfit(count, settled, 1)
        stray = np.max(np.abs(settled - (origin + period * count)))
        if stray > CONTINUE_TOLERANCE:
            raise ValueError(f"the run is not periodic after {start:.4g} s: a crossing strays "
                             f"{stray * 1e15:.0f} fs from the line through them")
        missing = int(np.ceil((stop - settled[-1]) / period)) + 1
        more = np.arange(settled.size, settled.size + missing)
        extended.append(np.concatenate([times, origin + period * more]))
    return extended


# IMPULSE SENSITIVITY FUNCTION
def kick_response(reference, kicked, kick_times, charge, level):
    """Phase of each kick (UI after P_0's rising crossing) and the phase it leaves (rad per C).

    reference and kicked are (time, waves) with P_0 in column 0, from the same start. A
    reference that ends first is continued as a periodic run from the first kick on.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kicks must be at least two, in time order")
    if not charge:
        raise ValueError("kick charge must not be zero")
    period = ring_period(reference[0], reference[1][:, 0], level)
    kicked_sets = all_crossings(*kicked, level)
    if reference[0][-1] < kicked[0][-1]:
        ref_sets = continued_crossings(*reference, level, kick_times[0], kicked[0][-1])
    else:
        ref_sets = all_crossings(*reference, level)
    times, lead = paired_lead(ref_sets, kicked_sets, period)

    def mean_lead(start, stop):
        window = (times >= start) & (times < stop)
        if window.sum() < 2:
            raise ValueError(f"fewer than two crossings between {start:.4g} s and {stop:.4g} s")
        return lead[window].mean()

    bounds = list(kick_times) + [min(kick_times[-1] + (kick_times[-1] - kick_times[-2]), times[-1] + 1e-15)]
    before = mean_lead(kick_times[0] - 0.6 * period, kick_times[0])
    shifts = []
    for n, kick in enumerate(kick_times):
        after = mean_lead(kick + SETTLE_FRACTION * period, bounds[n + 1])
        shifts.append(2 * np.pi * (after - before))
        before = after

    rising = ref_sets[0]
    phases = []
    for kick in kick_times:
        last = rising[rising <= kick]
        if last.size == 0:
            raise ValueError("a kick came before the first rising crossing of P_0")
        phases.append(((kick - last[-1]) / period) % 1.0)
    return np.array(phases), np.array(shifts) / charge, period


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at phases (UI)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise ValueError(f"need at least {2 * harmonics + 1} samples for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += (coefficients[2 * n - 1] * np.cos(2 * np.pi * n * phases)
                   + coefficients[2 * n] * np.sin(2 * np.pi * n * phases))
    return result


def isf_summary(coefficients):
    """Gamma_dc and Gamma_rms (same unit as the fitted values)."""
    dc = coefficients[0]
    rms = np.sqrt(dc ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2))
    return float(dc), float(rms)


# DEVICE NOISE
def split_noise(freq, spectra):
    """Flicker coefficient F (A^2) and white density W (A^2/Hz) of S(f) = F/f + W, per row,
    fitted with equal weight on every point's relative error."""
    freq = np.asarray(freq, dtype=float)
    spectra = np.atleast_2d(np.asarray(spectra, dtype=float))
    if spectra.shape[1] != freq.size or freq.size < 3:
        raise ValueError("each spectrum needs one value per frequency, three at least")
    if np.any(~np.isfinite(spectra)) or np.any(spectra <= 0) or np.any(freq <= 0):
        raise ValueError("noise spectra and frequencies must be positive and finite")
    flicker, white = [], []
    for row in spectra:
        design = np.column_stack([1 / freq, np.ones_like(freq)]) / row[:, None]
        (f_coef, w_coef), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
        flicker.append(max(f_coef, 0.0))
        white.append(max(w_coef, 0.0))
    return np.array(flicker), np.array(white)


def phase_noise(offsets, isf_coefficients, noise_phases, flicker, white, nodes=5):
    """L(f) in dBc/Hz at offsets (Hz), with its 1/f^3 and 1/f^2 parts.

    isf_coefficients fit Gamma/q_max in rad per coulomb against the phase of P_0. The noise
    current into the node has S(x, f) = flicker(x)/f + white(x) at the phases noise_phases,
    which must be spread evenly over one period. Every ring node adds the same amount.
    """
    offsets = np.asarray(offsets, dtype=float)
    gamma = fourier_eval(isf_coefficients, noise_phases)
    flicker_gain = np.mean(gamma * np.sqrt(flicker)) ** 2
    white_gain = np.mean(gamma ** 2 * white)
    omega2 = (2 * np.pi * offsets) ** 2
    s_flicker = nodes * flicker_gain / offsets / omega2
    s_white = nodes * white_gain / omega2
    # L is half the one-sided phase spectrum
    to_db = lambda s: 10 * np.log10(s / 2)
    return dict(total=to_db(s_flicker + s_white), flicker=to_db(s_flicker), white=to_db(s_white),
                flicker_gain=flicker_gain, white_gain=white_gain)


def corner_offset(result):
    """Offset (Hz) where the 1/f^3 and 1/f^2 parts are equal."""
    if result["white_gain"] <= 0:
        raise ValueError("no white part")
    return result["flicker_gain"] / result["white_gain"]


def harmonic_white(freq, spectra, flicker, white, isf_coefficients, f0):
    """White density (A^2/Hz) of each bias point as the ISF sees it: W for the ISF's mean and
    the density at n f0 (less its flicker part) for its harmonic n, weighed by the ISF's power
    in each harmonic.

    This gives W back for a white spectrum, and the ISF's harmonic sum for a spectrum that is
    the same at every bias point; in between it assumes that the two can be separated.
    """
    freq = np.asarray(freq, dtype=float)
    spectra = np.atleast_2d(np.asarray(spectra, dtype=float))
    coefficients = np.asarray(isf_coefficients, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    if spectra.shape != (len(flicker), freq.size) or len(white) != len(flicker):
        raise ValueError("one spectrum, flicker and white value a bias point")
    if not f0 > 0 or freq[0] > f0 or freq[-1] < harmonics * f0:
        raise ValueError(f"the spectra must reach harmonic {harmonics} of {f0:g} Hz")
    if np.any(~np.isfinite(spectra)) or np.any(spectra <= 0):
        raise ValueError("noise spectra must be positive and finite")
    weights = np.array([coefficients[0] ** 2] + [
        (coefficients[2 * n - 1] ** 2 + coefficients[2 * n] ** 2) / 2 for n in range(1, harmonics + 1)])
    if not weights.sum() > 0:
        raise ValueError("the ISF is zero")
    at = np.arange(1, harmonics + 1) * f0
    result = []
    for row, f_coef, w_coef in zip(spectra, flicker, white):
        density = np.exp(np.interp(np.log(at), np.log(freq), np.log(row))) - f_coef / at
        result.append((weights[0] * w_coef + weights[1:] @ density) / weights.sum())
    return np.array(result)


# CONTROL LINES
def line_gains(reference, tuned, windows, steps_v, start, level):
    """Tuning gain (Hz per V) of each control-line group and the ring period.

    In the tuned run each group's rail sits steps_v (signed volts) off from its window's start
    to its end (begin, end), and the slope of the tuned run's advance over the reference
    through the window gives the frequency shift. A reference that ends first is continued
    from start on, as in kick_response.
    """
    if len(windows) != len(steps_v) or not len(windows):
        raise ValueError("one rail step a window, one window at least")
    period = ring_period(reference[0], reference[1][:, 0], level)
    if reference[0][-1] < tuned[0][-1]:
        ref_sets = continued_crossings(*reference, level, start, tuned[0][-1])
    else:
        ref_sets = all_crossings(*reference, level)
    times, lead = paired_lead(ref_sets, all_crossings(*tuned, level), period)
    f0 = 1 / period
    gains = []
    for (begin, end), step in zip(windows, steps_v):
        if not (np.isfinite(step) and step):
            raise ValueError("a rail step must be finite and not zero")
        inside = (times >= begin) & (times <= end)
        if inside.sum() < TUNE_MIN_CROSSINGS:
            raise ValueError(f"{inside.sum()} crossings between {begin:.4g} s and {end:.4g} s, "
                             f"{TUNE_MIN_CROSSINGS} are needed")
        slope = np.polyfit(times[inside], lead[inside], 1)[0]
        # A ring at f0 + df leads the reference by f0 df / (f0 + df) UI a second
        gains.append(slope * f0 / (f0 - slope) / step)
    return np.array(gains), period


def line_phase_noise(offsets, terms):
    """L(f) in dBc/Hz that the control lines' noise leaves on the ring by frequency modulation,
    and its frequency noise density S_f (Hz^2/Hz), at offsets.

    terms holds (gain in Hz/V, frequencies, noise density in V^2/Hz) for each line or group of
    lines, all uncorrelated. The densities are interpolated in log-log.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not len(terms):
        raise ValueError("no control lines")
    s_f = np.zeros_like(offsets)
    for gain, freq, density in terms:
        freq = np.asarray(freq, dtype=float)
        density = np.asarray(density, dtype=float)
        if not np.isfinite(gain):
            raise ValueError("a tuning gain is not finite")
        if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
            raise ValueError("each line needs rising frequencies, one density value each")
        if np.any(~np.isfinite(density)) or np.any(density <= 0):
            raise ValueError("line noise densities must be positive and finite")
        if offsets.min() < freq[0] or offsets.max() > freq[-1]:
            raise ValueError("the offsets lie outside a line's noise spectrum")
        s_f += gain ** 2 * np.exp(np.interp(np.log(offsets), np.log(freq), np.log(density)))
    return 10 * np.log10(s_f / (2 * offsets ** 2)), s_f


def power_sum_db(*levels):
    """Uncorrelated levels in dB added as powers."""
    return 10 * np.log10(sum(10 ** (np.asarray(level, dtype=float) / 10) for level in levels))


# FIGURE OF MERIT
def supply_power(time_s, current, vdd, start, period):
    """Mean power (W) that a supply delivers over the whole periods from start to the run's
    end. ngspice counts a supply's current into its positive node, so it reads negative."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.shape != current.shape or np.any(~np.isfinite(current)):
        raise ValueError("supply current needs one finite value per time point")
    cycles = int((time_s[-1] - start) // period)
    if cycles < 1 or start < time_s[0]:
        raise ValueError("no whole period of supply current after the start")
    grid = np.linspace(start, start + cycles * period, 200 * cycles + 1)
    power = -vdd * np.trapezoid(np.interp(grid, time_s, current), grid) / (cycles * period)
    if not power > 0:
        raise ValueError(f"the supply delivers {power:.3g} W")
    return power


def kelvin(temp_c):
    if not temp_c > -273.15:
        raise ValueError(f"{temp_c} C is below absolute zero")
    return temp_c + 273.15


def fom_db(l_dbc, f0, power_w, offset):
    """FOM = L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    if not (f0 > 0 and power_w > 0 and offset > 0):
        raise ValueError("frequency, power and offset must be positive")
    return l_dbc - 20 * np.log10(f0 / offset) + 10 * np.log10(power_w / 1e-3)


def ring_limit_fom_db(temp_c):
    """FOM of the ring limit RING_LIMIT kT/P (f0/f)^2, the same at any f0, P and offset."""
    return 10 * np.log10(RING_LIMIT * BOLTZMANN * kelvin(temp_c) / 1e-3)


def kt_multiple(l_dbc, f0, power_w, offset, temp_c):
    """L(offset) as a multiple of kT/P (f0/offset)^2."""
    if not (f0 > 0 and power_w > 0 and offset > 0):
        raise ValueError("frequency, power and offset must be positive")
    floor = BOLTZMANN * kelvin(temp_c) / power_w * (f0 / offset) ** 2
    return 10 ** (l_dbc / 10) / floor


# INTEGRATION
def integrate(freq, density, low, high):
    """Integral of a one-sided density from low to high, exact on power laws between points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise, one density value each")
    if low < freq[0] or high > freq[-1] or low >= high:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    grid = np.concatenate([[low], freq[(freq > low) & (freq < high)], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_seconds(freq, s_phi, f_carrier, band=JITTER_BAND):
    """r.m.s. jitter from a one-sided phase spectrum in rad^2/Hz."""
    return np.sqrt(integrate(freq, s_phi, *band)) / (2 * np.pi * f_carrier)


def l_to_s_phi(l_dbc):
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


# QUANTISED LOOP
def lock_preset(law, nr):
    """Band, fine preset and G that calibration settles on: the band whose mid-code frequency
    is nearest Nr, interpolated between fine codes 16 and 48."""
    target = nr * law.f_ref
    coarse = int(np.argmin(np.abs(0.5 * (law.f16 + law.f48) - target)))
    f16, f48 = law.f16[coarse], law.f48[coarse]
    k_ui = (f48 - f16) / 32 / law.f_ref
    if not k_ui < 0:
        raise ValueError(f"band {coarse}: fine codes must slow the ring")
    return coarse, 16 + (target - f16) / (k_ui * law.f_ref), 1 / abs(k_ui), k_ui


def quantised_frequency(law, nr, edges_ui, cycles=1 << 17, settle=4096):
    """DCO cycles per REF cycle, mean removed, of the noiseless quantised loop in lock: the
    logic model, the measured TDC edges and the band law, started in track at the preset."""
    coarse, fine, gain, _ = lock_preset(law, nr)
    record = plant.simulate(law, nr, settle + cycles, tdc_edges_ui=edges_ui,
                            preset=(coarse, fine, gain, 0.0))
    if record["lol"][-1] or not record["lock"][settle:].all():
        raise ValueError(f"the quantised loop lost lock at Nr = {nr}")
    y = law.ratio(record["band"], record["fine"])[settle:]
    return y - y.mean()


def loop_phase_spectrum(y, f_ref=F_REF, segment=1 << 16):
    """One-sided phase spectrum (rad^2/Hz) of the continuous DCO phase whose frequency is held
    at y[n] (UI per REF cycle) through each REF cycle, at f from f_ref/segment up to f_ref/2."""
    freq, s_y = signal.welch(y, fs=f_ref, window="hann", nperseg=min(segment, len(y)),
                             detrend=False)
    freq, s_y = freq[1:], s_y[1:]
    x = freq / f_ref
    return freq, s_y * np.sinc(x) ** 2 / x ** 2


# LOOP SHAPING
def shaped(freq, s_dco, s_ref, K, G):
    """DCO noise through 1 - H and reference-path noise through H of the z-domain loop."""
    h = model.closed_loop(freq, K, G)
    return s_dco * np.abs(1 - h) ** 2, s_ref * np.abs(h) ** 2
