"""Spurs: injection pulling at the REF edges by rectangular pulses, and the quantised loop's tones."""

import numpy as np

from mystic_tick import model

F_REF = model.F_REF
SPUR_BAND = (1e6, 500e6)


# PULLING PULSES
def pulse_from_lead(times, lead, start, stop):
    """Rectangular pulses (start time, width, phase in UI) that rebuild the advance of the pulled
    ring over the reference from start to stop, one pulse between neighbouring crossings.

    The advance at start is taken from the last crossing before it.
    """
    times = np.asarray(times, dtype=float)
    lead = np.asarray(lead, dtype=float)
    if times.shape != lead.shape or times.ndim != 1:
        raise ValueError("one lead value per crossing time")
    if np.any(~np.isfinite(lead)) or np.any(np.diff(times) < 0):
        raise ValueError("crossing times must rise and leads must be finite")
    before = times < start
    inside = (times >= start) & (times < stop)
    if not before.any() or inside.sum() < 2:
        raise ValueError("the pulse window needs a crossing before it and two inside it")
    edge_times = np.concatenate([[start], times[inside]])
    edge_leads = np.concatenate([[lead[before][-1]], lead[inside]])
    widths = np.diff(edge_times)
    keep = widths > 0
    return np.column_stack([edge_times[:-1][keep] - start, widths[keep], np.diff(edge_leads)[keep]])


def pulse_spectrum(pulses, freq):
    """H(j 2 pi f) of a train of rectangular frequency pulses, in UI (cycles).

    Each pulse (t, w, p) holds the frequency at p/w from t to t + w, so H(0) is the sum of p.
    """
    pulses = np.atleast_2d(np.asarray(pulses, dtype=float))
    freq = np.asarray(freq, dtype=float)
    if pulses.shape[1] != 3 or np.any(pulses[:, 1] <= 0):
        raise ValueError("pulses are rows of (start, width > 0, phase)")
    start, width, phase = pulses[:, 0], pulses[:, 1], pulses[:, 2]
    omega = 2 * np.pi * freq[:, None]
    # (1 - exp(-j w T)) / (j w T) -> 1 at w = 0
    shape = np.exp(-1j * omega * width / 2) * np.sinc(freq[:, None] * width)
    return np.sum(phase * np.exp(-1j * omega * start) * shape, axis=1)


def pulling_tones(rising, falling, f_ref=F_REF, band=SPUR_BAND):
    """Phase tones at multiples of f_ref from pulses at every rising and falling REF edge.

    Returns (frequencies, dBc). The falling edge's pulses start half a REF period later. The
    loop samples each tone at DC, so it removes only the mean frequency offset (m = 0).
    """
    period = 1 / f_ref
    multiples = np.arange(1, int(band[1] // f_ref) + 1)
    freq = multiples * f_ref
    h_rise = pulse_spectrum(rising, freq)
    h_fall = pulse_spectrum(falling, freq) * np.exp(-1j * 2 * np.pi * freq * period / 2)
    # Fourier coefficient of the frequency disturbance (Hz), then the phase sideband
    coefficient = f_ref * (h_rise + h_fall)
    sideband = np.abs(coefficient) / freq
    keep = (freq >= band[0]) & (freq <= band[1])
    return freq[keep], 20 * np.log10(np.maximum(sideband[keep], 1e-30))


# QUANTISED LOOP TONES
def loop_tones(y, f_ref=F_REF, band=SPUR_BAND, half_width=3):
    """Phase tones (frequencies, dBc) of the continuous DCO phase whose frequency is held at
    y[n] UI per REF cycle, up to band[1] with the images of the hold, largest per bin group."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 64 or not np.all(np.isfinite(y)):
        raise ValueError("need a finite frequency trace of 64 cycles or more")
    n = y.size
    window = np.hanning(n)
    spectrum = np.fft.rfft((y - y.mean()) * window)
    power = np.abs(spectrum) ** 2
    # Mean square of a tone from its main lobe (Parseval over the window)
    lobe = np.convolve(power, np.ones(2 * half_width + 1), mode="same")
    mean_square = 2 * lobe / (n * np.sum(window ** 2))
    base = np.fft.rfftfreq(n, 1 / f_ref)
    peaks = np.nonzero((power[1:-1] >= power[:-2]) & (power[1:-1] >= power[2:]))[0] + 1
    peaks = peaks[power[peaks] > 1e-6 * power[1:].max()] if power[1:].max() > 0 else peaks[:0]

    freqs, levels = [], []
    images = np.arange(0, int(band[1] // f_ref) + 2)
    for k in peaks:
        for m in images:
            for f in {m * f_ref + base[k], m * f_ref - base[k]}:
                if band[0] <= f <= band[1]:
                    x = f / f_ref
                    amplitude = np.sqrt(2 * mean_square[k]) * abs(np.sinc(x)) / x
                    freqs.append(f)
                    levels.append(20 * np.log10(amplitude / 2))
    order = np.argsort(freqs)
    return np.array(freqs)[order], np.array(levels)[order]


def worst(freq, dbc, band=SPUR_BAND):
    freq = np.asarray(freq, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    keep = (freq >= band[0]) & (freq <= band[1])
    if not keep.any():
        return -np.inf, np.nan
    i = np.argmax(np.where(keep, dbc, -np.inf))
    return float(dbc[i]), float(freq[i])
