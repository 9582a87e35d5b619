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
