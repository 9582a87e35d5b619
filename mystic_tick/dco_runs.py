"""DCO frequencies at many codes, several codes to one ngspice run."""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mystic_tick import blocks, sampler_figures, spice

PRODUCT_CELLS = ["dco", "ckv_buffer", "tspc_counter", "counter_sampler", "tdc", "ref_buffer",
                 "out_buffer", "INVx1_ASAP7_75t_R"]
RING = 5
FINE_UNITS = 64
MAX_STEP = 4e-12
STEPS_PER_PERIOD = 50
GUESS_HZ = 4e9
SETTLE_LAPS = 1.5
MEASURE_LAPS = 1.3
RETRIES = 3


class RunError(spice.SimulationError):
    pass


# CODES AND CORNER

def check_codes(codes):
    checked = []
    for code in codes:
        try:
            coarse, fine = (int(value) for value in code)
        except (TypeError, ValueError) as err:
            raise ValueError(f"bad code {code!r}") from err
        if not (0 <= coarse < 128 and 0 <= fine <= FINE_UNITS):
            raise ValueError(f"code out of range: coarse {coarse}, fine {fine}")
        checked.append((coarse, fine))
    if not checked:
        raise ValueError("no codes")
    return checked


def pin_levels(code, vdd):
    """FC[6..0] then FF[63..0], as the dco cell lists its inputs."""
    coarse, fine = code
    levels = [vdd if coarse >> bit & 1 else 0.0 for bit in range(6, -1, -1)]
    levels += [vdd if unit < fine else 0.0 for unit in range(FINE_UNITS - 1, -1, -1)]
    return levels


PIN_NAMES = [f"fc{bit}" for bit in range(6, -1, -1)] + [f"ff{unit}" for unit in range(FINE_UNITS - 1, -1, -1)]
PIN_NETS = [f"FC_{bit}" for bit in range(6, -1, -1)] + [f"FF_{unit}" for unit in range(FINE_UNITS - 1, -1, -1)]


def corner_header(vdd=None, temp=None):
    """The corner's header, with the supply or the temperature replaced for sensitivity runs."""
    header = spice.header_text()
    if vdd is not None:
        header, count = re.subn(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:.6g}", header,
                                flags=re.M | re.I)
        if not count:
            header += f"\n.param vdd={vdd:.6g}\n"
    if temp is not None:
        header, count = re.subn(r"^\.temp\s+.*$", f".temp {temp:.6g}", header, flags=re.M | re.I)
        if not count:
            header += f"\n.temp {temp:.6g}\n"
    return header


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    return float(match.group(1)) if match else spice.vdd()


# DECK
# Every code is its own transient from the same .ic start, one after another in one
# ngspice run. Stepping the code in a running ring was tried and saved nothing: a coarse
# step took well over a lap to settle, and a fine step most of a lap.

def window(frequency, step=None):
    """Settling time, stop time and step of one code's transient, from a guess of its frequency."""
    period = 1 / frequency
    settled = SETTLE_LAPS * period
    if step is None:
        step = min(MAX_STEP, period / STEPS_PER_PERIOD)
    return settled, settled + MEASURE_LAPS * period, step


# PRODUCT LOADS
# With the analog top's blocks on the ring, the operating point fails at some codes in every
# stepping method (floating TSPC nodes, and the tdc's dummies with drain and source on one
# node), and a start from uic runs 7 % fast over the first lap and is 400 ppm off after 1.5.
# A warm-up run from uic therefore takes the state of every load node at a time point where
# the ring passes its own .ic pattern, and every code's operating point holds the loads there.
WARM_CODE = (64, 32)
WARM_STOP = 1.5e-9
WARM_STEP = 3e-12
WARM_SETTLED = 1e-9  # VM settles within about 0.5 ns of the warm-up's start


class Product:
    """The analog top around the dco, as the product loads it, with REF held in one half.

    REF_IN comes from a held source behind the reference's source resistance, so REF_B, the
    samplers and the counter sampler sit still while the counter follows CKV.
    """

    def __init__(self, ref_high=False):
        self.ref_high = bool(ref_high)
        self.held = {}
        self.lock = threading.Lock()

    def lines(self):
        top = blocks.analog_top()
        top, count = re.subn(r"^xdco VDD ", "xdco VDCO ", top, flags=re.M)
        if count != 1:
            raise spice.SimulationError("the analog top has no dco on VDD")
        pins = [f"T_{i}" for i in range(10)] + [f"CR_{i}" for i in range(5)] + [f"CN_{i}" for i in range(5)]
        lines = [
            "vdco VDCO 0 {vdd}",
            "vdd VDD 0 {vdd}",
            "vss VSS 0 0",
            top,
            f"vref ref_source 0 {'{vdd}' if self.ref_high else 0}",
            f"rref ref_source REF_IN {blocks.REF_SOURCE_OHMS}",
            "ven EN 0 {vdd}",
            "cclk CLK_OUT 0 {50f*cap_scale}",
            # the logic's REF_B pin, its clock root
            f"croot REF_B 0 {{{blocks.PIN_LOAD}*cap_scale}}",
        ]
        lines += [f"cpin_{net} {net} 0 {{{blocks.PIN_LOAD}*cap_scale}}" for net in pins]
        lines += [f"cw_{net} {net} 0 {{cwire*cap_scale}}" for net in ["REF_IN", "REF_B", "EN"] + pins]
        return lines

    def start(self, header, netlist, folder):
        """.ic lines holding every load node, from one warm-up run for each header."""
        with self.lock:
            return self.warm_start(header, netlist, folder)

    def warm_start(self, header, netlist, folder):
        if header not in self.held:
            text = warm_deck(header, netlist, self)
            spice.run(text, folder, "warm")
            try:
                names, rows = sampler_figures.read_state(Path(folder) / "warm.raw")
            except ValueError as err:
                raise RunError(str(err)) from err
            (Path(folder) / "warm.raw").unlink()
            row = snapshot(names, rows, header_vdd(header))
            driven = driven_nets(self.lines()) | {net.lower() for net in PIN_NETS}
            self.held[header] = held_lines(names, rows[row], driven)
        return self.held[header]


# Every frequencies() call of a process shares one warm-up for each header
SHARED = Product()


def snapshot(names, rows, vdd):
    """Row of the first time point after the last fall of P_4 through mid-rail past WARM_SETTLED."""
    lower = [name.lower() for name in names]
    if "v(p_4)" not in lower or lower[0] != "time":
        raise RunError("warm-up record has no time or no P_4")
    time, p4 = rows[:, 0], rows[:, lower.index("v(p_4)")]
    falls = np.nonzero((p4[:-1] > vdd / 2) & (p4[1:] <= vdd / 2) & (time[1:] > WARM_SETTLED))[0]
    if not len(falls):
        raise RunError(f"the ring did not pass its start pattern after {WARM_SETTLED:g} s of warm-up")
    return int(falls[-1] + 1)


def driven_nets(lines):
    """Nets that a voltage source to ground among lines drives."""
    return {fields[1].lower() for fields in (line.split() for text in lines for line in text.splitlines())
            if len(fields) > 3 and fields[0][0] in "vV" and fields[2] == "0"}


def held_lines(names, values, driven):
    """.ic lines for the load nodes of a snapshot, eight to a line.

    Left out are device-internal nodes, the ring, the dco's own nodes (its control lines
    follow the code) and nets that a source drives.
    """
    held = []
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if not match or "#" in match.group(1):
            continue
        node = match.group(1)
        if re.fullmatch(r"p_\d", node) or node.startswith("xdco.") or node in driven:
            continue
        if not np.isfinite(value):
            raise RunError(f"warm-up state of {node} is not finite")
        held.append(f"v({node})={value:.6g}")
    if not held:
        raise RunError("warm-up record holds no load node")
    return [".ic " + " ".join(held[i:i + 8]) for i in range(0, len(held), 8)]


def circuit(header, netlist, levels, product):
    vdd = header_vdd(header)
    lines = [
        header,
        netlist,
        # The first direct operating point iteration can meet a singular matrix at the
        # varactors' internal nodes, so gmin stepping is used from the start.
        ".options method=trap noopiter",
    ]
    lines += [f"v{name} {net} 0 {level:g}" for name, net, level in zip(PIN_NAMES, PIN_NETS, levels)]
    lines += product.lines()
    # Every ring node is set, one at mid-rail, because a start from P_0 alone
    # leaves the operating point singular at the varactor nodes.
    lines.append(f".ic v(P_0)=0 v(P_1)={vdd} v(P_2)=0 v(P_3)={vdd} v(P_4)={vdd / 2}")
    return lines


def warm_deck(header, netlist, product):
    vdd = header_vdd(header)
    lines = [f"* dco in the analog top, warm-up at code {WARM_CODE}"]
    lines += circuit(header, netlist, pin_levels(WARM_CODE, vdd), product)
    lines += [".control", "set filetype=ascii",
              f"tran {WARM_STEP:.3g} {WARM_STOP:.3g} {WARM_SETTLED:.3g} {WARM_STEP:.3g} uic",
              "write warm.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def deck(header, netlist, codes, windows, names, product, held=()):
    """Transients of the codes in one run on a Product, whose load nodes the held .ic lines set."""
    vdd = header_vdd(header)
    levels = [pin_levels(code, vdd) for code in codes]
    lines = [f"* dco frequencies, {len(codes)} codes"] + circuit(header, netlist, levels[0], product)
    lines += list(held)
    lines += [".control", "set wr_singlescale"]
    vectors = " ".join(f"v(P_{node})" for node in range(RING)) + " i(vdco)"
    previous = levels[0]
    for name, current, (_, stop, step) in zip(names, levels, windows):
        lines += [f"alter v{pin} dc = {level:g}"
                  for pin, level, before in zip(PIN_NAMES, current, previous) if level != before]
        previous = current
        lines += [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata {name} {vectors}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def crossing_times(time, voltage, level, rising):
    """Times at which voltage crosses level, from a cubic through the four nearest samples.

    A straight line between two samples of a 4 ps grid misplaces an edge by up to 0.1 ps,
    which the cubic brings below 0.01 ps.
    """
    time = np.asarray(time, dtype=float)
    value = (1.0 if rising else -1.0) * (np.asarray(voltage, dtype=float) - level)
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < len(time))]
    if not len(index):
        return np.zeros(0)
    around = index[:, None] + np.arange(-1, 3)
    nodes, values = time[around], value[around]
    estimate = nodes[:, 1] - values[:, 1] * (nodes[:, 2] - nodes[:, 1]) / (values[:, 2] - values[:, 1])
    for _ in range(4):
        level_at, slope_at = lagrange(nodes, values, estimate)
        estimate = np.clip(estimate - level_at / slope_at, nodes[:, 1], nodes[:, 2])
    return estimate


def lagrange(nodes, values, at):
    """Value and slope at `at` of the cubic through four points in each row."""
    total = np.zeros(len(at))
    slope = np.zeros(len(at))
    for j in range(4):
        others = [m for m in range(4) if m != j]
        denominator = np.prod([nodes[:, j] - nodes[:, m] for m in others], axis=0)
        factors = [at - nodes[:, m] for m in others]
        total += values[:, j] * np.prod(factors, axis=0) / denominator
        slope += values[:, j] * (factors[0] * factors[1] + factors[0] * factors[2]
                                 + factors[1] * factors[2]) / denominator
    return total, slope


def lap(time, nodes, level, begin, end, least=2):
    """Ring period: mean of every whole lap of any node, rising or falling, within begin to end.

    Returns the period and the span its laps cover, or None with fewer than `least` laps.
    """
    periods, first, last = [], end, begin
    for node in range(nodes.shape[1]):
        for rising in (True, False):
            edges = crossing_times(time, nodes[:, node], level, rising)
            edges = edges[(edges >= begin) & (edges <= end)]
            if len(edges) >= 2:
                periods += list(np.diff(edges))
                first, last = min(first, edges[0]), max(last, edges[-1])
    if len(periods) < least:
        return None
    return float(np.mean(periods)), first, last


def read_code(time, data, settled, stop, vdd):
    """Frequency, supply power and frequency seen in one code's transient.

    The frequency is NaN when the laps after settled do not reach two, or when the ring's
    own period asks for a longer settling; the frequency seen then sizes a second run.
    """
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(data))):
        raise RunError("ring waveform holds non-finite samples")
    found = lap(time, data[:, :RING], vdd / 2, settled, stop)
    if found is None:
        return np.nan, np.nan, np.nan
    period, first, last = found
    # a guess up to a tenth too fast still leaves enough settling
    if first < 0.9 * SETTLE_LAPS * period:
        return np.nan, np.nan, 1 / period
    inside = (time >= first) & (time <= last)
    power = -vdd * np.trapezoid(data[inside, RING], time[inside]) / (time[inside][-1] - time[inside][0])
    return 1 / period, power, 1 / period


# RUNS

def chain(header, netlist, codes, guess_hz, folder, product, step=None, held=()):
    """One ngspice run through codes in order; returns frequency, power and seen arrays."""
    windows = [window(frequency, step) for frequency in guess_hz]
    names = [f"code{index}.txt" for index in range(len(codes))]
    spice.run(deck(header, netlist, codes, windows, names, product, held), folder, "ring")
    vdd = header_vdd(header)
    out = np.full((3, len(codes)), np.nan)
    for index, (name, (settled, stop, _)) in enumerate(zip(names, windows)):
        time, data = spice.read_wrdata(Path(folder) / name, RING + 1)
        out[:, index] = read_code(time, data, settled, stop, vdd)
    return out


def measure(header, netlist, codes, folder, product, guess_hz=None, step=None, workers=1):
    """Frequencies (Hz) and DCO supply powers (W) at codes, from a given header and netlist.

    The codes are split in order into `workers` ngspice runs. A code whose transient held
    too few settled laps (its guess was too fast) runs again with a longer one. The dco
    carries the Product's analog top, and the netlist must hold PRODUCT_CELLS.
    """
    codes = check_codes(codes)
    guess = np.full(len(codes), GUESS_HZ) if guess_hz is None else np.asarray(guess_hz, dtype=float)
    if guess.shape != (len(codes),) or not np.all(np.isfinite(guess) & (guess > 0)):
        raise ValueError("guess_hz needs one positive frequency a code")
    result = np.full((3, len(codes)), np.nan)
    folder = Path(folder)
    held = product.start(header, netlist, folder / "warm")

    todo = list(range(len(codes)))
    for attempt in range(RETRIES + 1):
        parts = [list(part) for part in np.array_split(todo, max(1, min(workers, len(todo))))]
        with ThreadPoolExecutor(len(parts)) as pool:
            jobs = [pool.submit(chain, header, netlist, [codes[i] for i in part], guess[part],
                                folder / f"run{attempt}_{number}", product, step, held)
                    for number, part in enumerate(parts)]
            for part, job in zip(parts, jobs):
                result[:, part] = job.result()
        todo = [i for i in todo if not np.isfinite(result[0, i])]
        if not todo:
            return result[0], result[1]
        # a transient too short for the code's own settling runs again from what it saw
        guess[todo] = np.where(np.isfinite(result[2, todo]), 0.95 * result[2, todo], 0.7 * guess[todo])
    missing = ", ".join(f"{codes[i]}" for i in todo[:5])
    raise RunError(f"no settled laps at codes {missing} after {RETRIES} longer runs")


def frequencies(codes, folder, vdd=None, temp=None, workers=1, guess_hz=None, step=None):
    """DCO frequencies in Hz at (coarse_code, fine_count) codes, at the corner of the run.

    vdd and temp replace the corner's for sensitivity runs. guess_hz (one a code) sets the
    windows and the step; without it every window is sized for 4 GHz and slower codes run again.
    """
    header = corner_header(vdd, temp)
    netlist = spice.netlist_text(PRODUCT_CELLS)
    return measure(header, netlist, codes, folder, SHARED, guess_hz, step, workers)[0]
