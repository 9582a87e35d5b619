"""Counter sampler figures: count selection, count_errors and the CKV-domain timing."""

import re
from pathlib import Path

import numpy as np

from mystic_tick import tdc_code

MODULUS = 32
BITS = 5
STEP = 1.0 / tdc_code.STEPS
TOLERANCE = 1e-6

# SELECTION
LOW_CODES = tdc_code.CR_FIRST
HIGH_CODES = tdc_code.CN_FIRST

# Switch phases in a sweep from 0.5 to 1.5 UI past P0's first edge
CR_SWITCH_UI = 1 + LOW_CODES / tdc_code.STEPS
CN_SWITCH_UI = HIGH_CODES / tdc_code.STEPS


def _codes(values, name, limit):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty sequence, got shape {values.shape}")
    if values.dtype.kind not in "iu":
        raise TypeError(f"{name}: expected integers, got {values.dtype}")
    if values.min() < 0 or values.max() >= limit:
        raise ValueError(f"{name}: values outside 0..{limit - 1}")
    return values.astype(int)


def tdc_codes(theta):
    """TDC code k = floor(20 theta) for phases theta in [0, 1) since P0's rising edge."""
    theta = np.asarray(theta, dtype=float)
    if theta.ndim != 1 or theta.size == 0 or not np.all(np.isfinite(theta)):
        raise ValueError("theta: expected a non-empty sequence of finite phases")
    if theta.min() < 0 or theta.max() >= 1:
        raise ValueError("theta: phases must lie in [0, 1)")
    return np.floor(theta * tdc_code.STEPS).astype(int)


def select_count(k, cr, cn):
    """Count C chosen from CR and CN by the TDC code."""
    k = _codes(k, "k", tdc_code.STEPS)
    cr = _codes(cr, "CR", MODULUS)
    cn = _codes(cn, "CN", MODULUS)
    if not k.size == cr.size == cn.size:
        raise ValueError(f"k, CR and CN differ in length: {k.size}, {cr.size}, {cn.size}")
    return np.where(k < LOW_CODES, (cn + 1) % MODULUS, np.where(k < HIGH_CODES, cr, cn))


def variable_phase(k, cr, cn):
    """phi_v = C + xi in UI, modulo 32."""
    count = select_count(k, cr, cn)
    xi = (np.asarray(k) + 0.5) / tdc_code.STEPS
    return (count + xi) % MODULUS


def count_errors(k, cr, cn):
    """Steps of phi_v between neighbouring REF positions other than none or one TDC step.

    The positions must be in the order of the sweep, REF moving later by less than one
    TDC step each time.
    """
    phase = variable_phase(k, cr, cn)
    if phase.size < 2:
        raise ValueError("a sweep needs at least two REF positions")
    steps = np.diff(phase) % MODULUS
    good = (np.abs(steps) < TOLERANCE) | (np.abs(steps - STEP) < TOLERANCE)
    return int(np.count_nonzero(~good))


def bits_to_count(volts, vdd, strict=True):
    """Bus voltages (last axis bit 0..4) to integers.

    Strict reading raises on a level between 20 and 80 % of vdd; otherwise the bits are
    split at vdd/2 (for a bus the selection ignores, which may still be resolving).
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim < 1 or volts.shape[-1] != BITS:
        raise ValueError(f"expected {BITS} bits on the last axis, got shape {volts.shape}")
    if not np.all(np.isfinite(volts)) or not vdd > 0:
        raise ValueError("bus voltage or vdd is not finite and positive")
    high = volts > (0.8 if strict else 0.5) * vdd
    low = volts < (0.2 if strict else 0.5) * vdd
    if not np.all(high | low):
        raise ValueError("bus voltage between logic levels")
    return (high * (1 << np.arange(BITS))).sum(axis=-1).astype(int)


def at_rails(volts, vdd, band=0.1):
    """True where every node of a row lies within band * vdd of a rail; a garbled row raises."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim < 1 or volts.shape[-1] == 0:
        raise ValueError(f"expected nodes on the last axis, got shape {volts.shape}")
    if not np.all(np.isfinite(volts)) or not vdd > 0 or not 0 < band < 0.5:
        raise ValueError("node voltage, vdd or band is not usable")
    return np.all((volts < band * vdd) | (volts > (1 - band) * vdd), axis=-1)


class Unsettled(ValueError):
    pass


def settle_time(time, volts, vdd, band=0.1):
    """First time point from which every node (columns of volts) stays within band * vdd of a rail."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be an increasing 1-D sequence")
    if np.shape(volts)[0] != time.size:
        raise ValueError(f"{time.size} time points for {np.shape(volts)[0]} rows")
    away = ~at_rails(volts, vdd, band)
    if away[-1]:
        raise Unsettled(f"a node is away from its rails at the end, {time[-1]:.4g} s")
    if not away.any():
        return float(time[0])
    return float(time[np.flatnonzero(away)[-1] + 1])


def read_kind(time, volts, short, full, vdd, band=0.1):
    """How a position may be read: 'full' once its run reached the whole window, 'short' once
    it reached the early check with every node at a rail, else None (short None: no check)."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0 or np.shape(volts)[0] != time.size:
        raise ValueError("time and node rows differ or are empty")
    if time[-1] > full - 1e-13:
        return "full"
    if short is not None and time[-1] > short - 1e-13 and at_rails(np.asarray(volts)[-1], vdd, band):
        return "short"
    return None


def check_time(settles, margin):
    """Early check time after the REF source edge: the latest settling time plus margin, None if none settled."""
    settled = [value for value in settles if value is not None]
    if any(not np.isfinite(value) or value < 0 for value in settled) or not margin >= 0:
        raise ValueError("settling times and margin must be finite and not negative")
    return max(settled) + margin if settled else None


# WAVEFORM TIMING
def crossings(time, volts, level, rising=True):
    """Interpolated times at which volts crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and volts must be equal 1-D sequences")
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, volts, level):
    return np.sort(np.concatenate([crossings(time, volts, level, True),
                                   crossings(time, volts, level, False)]))


def _windows(starts, events, window):
    """For every start, the events within window after it."""
    starts = np.asarray(starts, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    if starts.size == 0:
        raise ValueError("no reference edges")
    return [(start, events[(events > start) & (events <= start + window)]) for start in starts]


def delays(starts, events, window):
    """For every start, the time to the last event within window after it (0 when none)."""
    return np.array([inside[-1] - start if inside.size else 0.0
                     for start, inside in _windows(starts, events, window)])


def first_delays(starts, events, window):
    """For every start, the time to the first event within window after it; none raises."""
    out = []
    for start, inside in _windows(starts, events, window):
        if inside.size == 0:
            raise ValueError(f"no edge within {window:.3g} s after {start:.4g} s")
        out.append(inside[0] - start)
    return np.array(out)


def sequence_errors(counts):
    """Cycles in which a count sequence does not advance by exactly one, modulo 32."""
    counts = _codes(counts, "counts", MODULUS)
    if counts.size < 2:
        raise ValueError("a count sequence needs at least two values")
    return int(np.count_nonzero(np.diff(counts) % MODULUS != 1))


# SWEEP RECORDS
def write_sweep(path, theta, cr, cn):
    with open(path, "w") as out:
        out.write("theta,cr,cn\n")
        for row in zip(theta, cr, cn):
            out.write(f"{row[0]:.9f},{int(row[1])},{int(row[2])}\n")


def load_sweep(path):
    """(theta, CR, CN) of a sweep record, in sweep order; a missing or garbled file raises."""
    with open(path) as source:
        lines = [line.strip() for line in source if line.strip()]
    if not lines or lines[0] != "theta,cr,cn":
        raise ValueError(f"{path}: expected the header theta,cr,cn")
    theta, cr, cn = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three fields")
        try:
            theta.append(float(fields[0]))
            cr.append(int(fields[1]))
            cn.append(int(fields[2]))
        except ValueError as err:
            raise ValueError(f"{path}:{number}: {err}") from err
    if len(theta) < 2:
        raise ValueError(f"{path}: a sweep needs at least two REF positions")
    return np.array(theta), np.array(cr), np.array(cn)


# SWITCH MARGINS
def unwrap(theta):
    """Phases of a sweep that moves later each step, made continuous across P0's edge.

    A sweep passes one P0 edge at most, and with gaps between windows the phase can fall by
    less than half a period there, so every fall counts as that edge.
    """
    theta = np.asarray(theta, dtype=float)
    tdc_codes(theta)
    falls = np.diff(theta) < 0
    if np.count_nonzero(falls) > 1:
        raise ValueError("theta falls more than once, so the sweep does not move later at every step")
    out = theta + np.concatenate([[0], np.cumsum(falls)])
    if np.any(np.diff(out) <= 0):
        raise ValueError("theta does not move later at every step")
    return out


def _first_bad_below(theta, good, top, bottom):
    """Distance from top down to the first bad position at or above bottom."""
    inside = (theta >= bottom) & (theta < top)
    if not inside.any():
        raise ValueError(f"no REF position between {bottom} and {top} UI")
    bad = inside & ~good
    return float(top - theta[bad].max()) if bad.any() else float(top - bottom)


def switch_margins(theta, cr, cn):
    """Margins in UI at the switch points of a sweep from 0.5 to 1.5 UI past P0's first edge.

    cr_settle: CR equals CN + 1 from this far ahead of the switch to CR at CR_SWITCH_UI.
    cn_valid: CN equals CR from this far ahead of the switch to CN at CN_SWITCH_UI.
    cr_hold: CR keeps the count this long after CN_SWITCH_UI, until it changes after the edge.
    A margin that reaches the end of its search window is that window's length.
    """
    theta = unwrap(theta)
    cr = _codes(cr, "CR", MODULUS)
    cn = _codes(cn, "CN", MODULUS)
    if not theta.size == cr.size == cn.size:
        raise ValueError("theta, CR and CN differ in length")
    settle = _first_bad_below(theta, cr == (cn + 1) % MODULUS, CR_SWITCH_UI, 1.0)
    valid = _first_bad_below(theta, cn == cr, CN_SWITCH_UI, 0.5)
    after = (theta >= CN_SWITCH_UI) & (cr != cn)
    if not np.any(theta >= CN_SWITCH_UI):
        raise ValueError(f"no REF position after {CN_SWITCH_UI} UI")
    hold = float(theta[after].min() - CN_SWITCH_UI) if after.any() else float(theta.max() - CN_SWITCH_UI)
    return dict(cr_settle=settle, cn_valid=valid, cr_hold=hold)


# TDC APERTURE
# Decision delay of the tdc after REF_B's 50 % crossing in ps, from Ring-phase TDC and
# reference buffer, Measured figures (the mean aperture of the model bench's edge search).
# The sampler bench does not simulate the tdc, so these follow every change of its timing.
APERTURE_PS = {"tt": 11.1, "ss": 16.7, "ff": 6.8}

# In REF every code switch falls the aperture earlier than in the bench
APERTURE_SIGN = dict(cr_settle=-1, cn_valid=-1, cr_hold=1)


def aperture_entry(corner, process=None):
    """Key of APERTURE_PS for a corner: the process when given, else the corner's name."""
    key = (process or corner or "").strip().lower()
    if key not in APERTURE_PS:
        raise ValueError(f"no tdc aperture for process {process!r}, corner {corner!r}")
    return key


def aperture_ui(picoseconds, ghz):
    """A delay in ps as a fraction of the DCO period at ghz."""
    if not np.isfinite(picoseconds) or not picoseconds >= 0 or not ghz > 0:
        raise ValueError(f"aperture {picoseconds!r} ps or frequency {ghz!r} GHz is not usable")
    return picoseconds * ghz * 1e-3


def product_margins(margins, aperture):
    """Switch margins as the product sees them, with the tdc deciding aperture UI after REF_B."""
    if set(margins) != set(APERTURE_SIGN):
        raise ValueError(f"expected margins {sorted(APERTURE_SIGN)}, got {sorted(margins)}")
    if not np.isfinite(aperture) or aperture < 0:
        raise ValueError(f"aperture {aperture!r} UI is not usable")
    return {name: value + APERTURE_SIGN[name] * aperture for name, value in margins.items()}


def least_product_margins(least, picoseconds):
    """Product margins of least margins keyed (name, ghz), and the least of them."""
    if not least:
        raise ValueError("no margins")
    product = {}
    for ghz in sorted({ghz for _, ghz in least}):
        margins = {name: value for (name, at), value in least.items() if at == ghz}
        for name, value in product_margins(margins, aperture_ui(picoseconds, ghz)).items():
            product[(name, ghz)] = value
    return product, min(product.values())


# SHARED START
def read_state(path):
    """Vector names and rows (time first) of an ASCII ngspice raw file; a garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: missing")
    head, _, values = path.read_text().partition("Values:\n")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    if not names or not count or int(count.group(1)) != len(names) or names[0] != "time":
        raise ValueError(f"{path}: bad raw header")
    fields = values.split()
    if not fields or len(fields) % (len(names) + 1):
        raise ValueError(f"{path}: {len(fields)} values for {len(names)} vectors")
    try:
        rows = np.array(fields, dtype=object).reshape(-1, len(names) + 1)[:, 1:].astype(float)
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from err
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return names, rows


def continue_pwl(corners, shift):
    """PWL points of a source with these (time, level) corners, restarted at time shift."""
    corners = np.asarray(corners, dtype=float)
    if corners.ndim != 2 or corners.shape[1] != 2 or np.any(np.diff(corners[:, 0]) < 0):
        raise ValueError("corners must be (time, level) rows in time order")
    later = corners[corners[:, 0] > shift]
    points = [(0.0, float(np.interp(shift, corners[:, 0], corners[:, 1])))]
    return points + [(time - shift, level) for time, level in later]


# SEED WINDOWS
def runs_of(indices, size):
    """Sorted position indices cut into runs of consecutive values, each at most size long."""
    indices = [int(index) for index in indices]
    if not indices or size < 1 or any(b <= a for a, b in zip(indices, indices[1:])):
        raise ValueError("indices must be a non-empty increasing sequence and size at least 1")
    runs = [[indices[0]]]
    for index in indices[1:]:
        if index == runs[-1][-1] + 1 and len(runs[-1]) < size:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


def change_windows(cr, cn, width):
    """Indices within width positions of a change of CR or CN in a nominal sweep.

    A change between positions i - 1 and i opens the window i - width .. i + width - 1, so
    width positions on either side keep the nominal values. Overlapping windows merge.
    """
    cr = _codes(cr, "CR", MODULUS)
    cn = _codes(cn, "CN", MODULUS)
    if cr.size != cn.size or cr.size < 2 or width < 1:
        raise ValueError("CR and CN must be equal sweeps of two or more positions, width at least 1")
    changes = np.flatnonzero((cr[1:] != cr[:-1]) | (cn[1:] != cn[:-1])) + 1
    if changes.size == 0:
        raise ValueError("the sweep has no change of CR or CN")
    chosen = set()
    for change in changes:
        chosen.update(range(max(change - width, 0), min(change + width, cr.size)))
    return sorted(chosen)


def escaped_ends(indices, cr, cn, nominal_cr, nominal_cn):
    """Window ends whose CR or CN differ from the nominal sweep at the same index.

    indices are the positions run with a seed, in order, and nominal_cr and nominal_cn cover
    the whole nominal sweep. A differing end means a change left its window.
    """
    indices = np.asarray(indices)
    cr, cn = _codes(cr, "CR", MODULUS), _codes(cn, "CN", MODULUS)
    nominal_cr, nominal_cn = _codes(nominal_cr, "CR", MODULUS), _codes(nominal_cn, "CN", MODULUS)
    if not indices.size == cr.size == cn.size or nominal_cr.size != nominal_cn.size:
        raise ValueError("indices, CR and CN differ in length")
    if indices.min() < 0 or indices.max() >= nominal_cr.size:
        raise ValueError("an index lies outside the nominal sweep")
    ends = set()
    for run in runs_of(indices, indices.size):
        ends.update((run[0], run[-1]))
    where = {int(index): number for number, index in enumerate(indices)}
    return [end for end in sorted(ends)
            if cr[where[end]] != nominal_cr[end] or cn[where[end]] != nominal_cn[end]]


def widen(indices, ends, width, count):
    """Positions that extend each run of indices by width beyond its escaped ends, within 0..count - 1."""
    runs = runs_of(indices, len(indices))
    taken = set(int(index) for index in indices)
    added = set()
    for run in runs:
        if run[0] in ends:
            added.update(range(max(run[0] - width, 0), run[0]))
        if run[-1] in ends:
            added.update(range(run[-1] + 1, min(run[-1] + width + 1, count)))
    return sorted(added - taken)


def base_count(theta, cr, cn):
    """C + xi less the TDC steps REF has moved since the sweep's first P0 edge, modulo 32.

    It is the same at every position of a correct sweep, with or without gaps between the
    positions, because C + xi moves by one TDC step exactly when REF crosses a code boundary.
    """
    periods = np.round(unwrap(theta) - np.asarray(theta, dtype=float))
    k = tdc_codes(theta)
    steps = k + periods * tdc_code.STEPS
    return (variable_phase(k, cr, cn) - (steps + 0.5) / tdc_code.STEPS) % MODULUS


def gapped_count_errors(theta, cr, cn):
    """Neighbouring positions of a sweep with gaps whose base counts differ."""
    base = base_count(theta, cr, cn)
    if base.size < 2:
        raise ValueError("a sweep needs at least two REF positions")
    steps = np.abs(np.diff(base))
    steps = np.minimum(steps, MODULUS - steps)
    return int(np.count_nonzero(steps > TOLERANCE))
