"""Frequency, band table and band figures of the DCO."""

import csv
import math
from pathlib import Path

import numpy as np

FINE_CODES = (0, 16, 48, 63)
RANGE_HZ = (3.2e9, 4.8e9)


class TableError(ValueError):
    pass


# FREQUENCY FROM A WAVEFORM

def rising_crossings(time, voltage, threshold):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise TableError("waveform needs matching time and voltage vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise TableError("waveform holds non-finite samples")
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def frequency(time, voltage, threshold, settle, cycles):
    """Mean frequency over the last `cycles` periods that start after `settle`."""
    edges = rising_crossings(time, voltage, threshold)
    edges = edges[edges >= settle]
    if len(edges) < 3:
        raise TableError(f"only {len(edges)} rising edges after {settle:.3g} s")
    edges = edges[-(cycles + 1):]
    return (len(edges) - 1) / (edges[-1] - edges[0])


# BAND TABLE

def check_table(table, codes=FINE_CODES):
    if not table:
        raise TableError("empty band table")
    for band, row in table.items():
        if not isinstance(band, int) or band < 0:
            raise TableError(f"bad band {band!r}")
        for code in codes:
            value = row.get(code)
            if value is None:
                raise TableError(f"band {band} has no fine code {code}")
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise TableError(f"band {band} fine code {code}: bad frequency {value!r}")
    return table


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine_code", "frequency_hz"])
        for band in sorted(table):
            for code in sorted(table[band]):
                writer.writerow([band, code, f"{table[band][code]:.6e}"])


def read_table(path, codes=FINE_CODES):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["band", "fine_code", "frequency_hz"]:
        raise TableError(f"{path}: bad header")
    for number, row in enumerate(rows[1:], start=2):
        try:
            band, code, value = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError) as err:
            raise TableError(f"{path}:{number}: cannot parse {row!r}") from err
        if len(row) != 3:
            raise TableError(f"{path}:{number}: {len(row)} fields")
        table.setdefault(band, {})[code] = value
    return check_table(table, codes)


def centre(row):
    """Frequency at fine code 32, interpolated from 16 and 48 when not measured."""
    if 32 in row:
        return row[32]
    return 0.5 * (row[16] + row[48])


def k_band(row):
    """Hz per fine code of one band, negative because a fine code adds load."""
    return (row[48] - row[16]) / 32


def reaches(row, low=RANGE_HZ[0], high=RANGE_HZ[1]):
    return max(row.values()) >= low and min(row.values()) <= high


# FIGURES

def reach_high(table):
    if not table:
        raise TableError("empty band table")
    fastest = max(table, key=lambda band: centre_or(table[band]))
    return check_table({fastest: table[fastest]}, (16,))[fastest][16]


def reach_low(table):
    if not table:
        raise TableError("empty band table")
    slowest = min(table, key=lambda band: centre_or(table[band]))
    return check_table({slowest: table[slowest]}, (48,))[slowest][48]


def centre_or(row):
    if 32 in row or (16 in row and 48 in row):
        return centre(row)
    if not row:
        raise TableError("band with no frequencies")
    return float(np.mean(list(row.values())))


def overlap_pct(low_band, high_band):
    """Overlap of two neighbouring bands, taken in either order."""
    if centre(low_band) > centre(high_band):
        low_band, high_band = high_band, low_band
    fmax_a, fmin_a = max(low_band.values()), min(low_band.values())
    fmin_b = min(high_band.values())
    if fmax_a <= fmin_a:
        raise TableError("band with no fine range")
    return 100.0 * (fmax_a - fmin_b) / (fmax_a - fmin_a)


def spacing_codes(first, second):
    """Distance between two band centres in fine codes of the local gain."""
    k = 0.5 * (abs(k_band(first)) + abs(k_band(second)))
    if k <= 0:
        raise TableError("band with no fine gain")
    return abs(centre(first) - centre(second)) / k


def neighbour_pairs(table, low=RANGE_HZ[0], high=RANGE_HZ[1]):
    """Pairs of bands next in frequency, both reaching the range."""
    check_table(table)
    inside = [band for band in table if reaches(table[band], low, high)]
    if len(inside) < 2:
        raise TableError(f"{len(inside)} bands reach {low:.3g} to {high:.3g} Hz")
    inside.sort(key=lambda band: centre(table[band]))
    return list(zip(inside[:-1], inside[1:]))


def overlap_min(table):
    return min(overlap_pct(table[a], table[b]) for a, b in neighbour_pairs(table))


def center_spacing(table):
    return max(spacing_codes(table[a], table[b]) for a, b in neighbour_pairs(table))


def k_near(table, target):
    """Hz per fine code of the band whose centre lies nearest the target."""
    check_table(table)
    band = min(table, key=lambda b: abs(centre(table[b]) - target))
    return k_band(table[band])


# TWO-CODE BANDS
# A band measured at fine codes 0 and 63 only gets 16 and 48 from its period, which is
# linear in the fine code because every fine unit adds the same load.

ENDS = (0, 63)


def period_at(row, code):
    check_table({0: row}, ENDS)
    start, stop = 1 / row[0], 1 / row[63]
    return start + (stop - start) * code / 63


def filled(row):
    full = dict(row)
    for code in (16, 48):
        if code not in full:
            full[code] = 1 / period_at(row, code)
    return full


# BAND LAW
# The centre period of a band is a constant plus one weight for each coarse bit set, and
# the period of one fine code a straight line in the centre period. The law only picks the
# pairs to measure and counts the bands; every figure of a pair comes from its own runs.

COARSE_BITS = 7


def bit_matrix(bands):
    bands = np.asarray(list(bands), dtype=int)
    return np.column_stack([np.ones(len(bands))] + [(bands >> bit) & 1 for bit in range(COARSE_BITS)])


class BandLaw:
    def __init__(self, centres, fine_rows):
        """centres: band to period at fine code 32; fine_rows: band to row with codes 0 and 63."""
        if len(centres) < 2 or not fine_rows:
            raise TableError("band law needs two centres and one band at fine codes 0 and 63")
        for band, period in centres.items():
            if not (math.isfinite(period) and period > 0):
                raise TableError(f"band {band}: bad centre period {period!r}")
        bands = sorted(centres)
        self.weights = np.linalg.lstsq(bit_matrix(bands), [centres[b] for b in bands], rcond=None)[0]
        middle = [period_at(row, 32) for row in fine_rows.values()]
        steps = [(1 / row[63] - 1 / row[0]) / 63 for row in fine_rows.values()]
        if len(steps) > 1 and np.ptp(middle) > 0:
            self.slope, self.offset = np.polyfit(middle, steps, 1)
        else:
            self.slope, self.offset = 0.0, float(np.mean(steps))
        if min(self.fine_period(band) for band in bands) <= 0:
            raise TableError("band law has no fine gain")

    def centre_period(self, band):
        return float(bit_matrix([band])[0] @ self.weights)

    def fine_period(self, band):
        return self.slope * self.centre_period(band) + self.offset

    def row(self, band, codes=FINE_CODES):
        centre, step = self.centre_period(band), self.fine_period(band)
        return {code: 1 / (centre + (code - 32) * step) for code in codes}

    def residual_codes(self, centres):
        """Measured minus law centre period, in fine codes of the band."""
        return {band: (period - self.centre_period(band)) / self.fine_period(band)
                for band, period in centres.items()}


def pair_groups(table):
    """Neighbour pairs grouped by the coarse bits in which they differ, in frequency order.

    Under the band law the pairs of a group share one coarse step, and their spacing only
    drifts with the fine gain along the range.
    """
    groups = {}
    for slow, fast in neighbour_pairs(table):
        groups.setdefault((slow ^ fast, slow > fast), []).append((slow, fast))
    return groups


def worst_pairs(table, groups=1):
    """First and last pair of the groups with the largest mean spacing and least mean overlap."""
    found = pair_groups(table)
    spacing = {key: np.mean([spacing_codes(table[a], table[b]) for a, b in pairs])
               for key, pairs in found.items()}
    overlap = {key: np.mean([overlap_pct(table[a], table[b]) for a, b in pairs])
               for key, pairs in found.items()}
    keys = sorted(found, key=lambda key: -spacing[key])[:groups]
    keys += sorted(found, key=lambda key: overlap[key])[:groups]
    return sorted({pair for key in keys for pair in (found[key][0], found[key][-1])})


def pair_figures(table, pairs):
    """Least overlap and largest centre spacing over the given pairs of measured bands."""
    if not pairs:
        raise TableError("no pairs")
    missing = sorted({band for pair in pairs for band in pair} - set(table))
    if missing:
        raise TableError(f"bands {missing} not measured")
    check_table({band: table[band] for pair in pairs for band in pair})
    return (min(overlap_pct(table[a], table[b]) for a, b in pairs),
            max(spacing_codes(table[a], table[b]) for a, b in pairs))
