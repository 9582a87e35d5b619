"""Sampled TDC edges of the tdc on the real dco, found by bisection on the REF_B phase."""

import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mystic_tick import blocks, mismatch, spice, tdc_code

CELLS = ["dco", "tdc", "ref_buffer", "ckv_buffer", "tspc_counter", "counter_sampler", "out_buffer",
         "INVx1_ASAP7_75t_R"]
# The analog top's blocks on P0 and REF_B, placed as the top places them
NEIGHBOURS = ("xckv", "xcounter", "xsampler", "xout")
BANDS = {"tt": 56, "ss": 34, "ff": 72}  # first guess near 3.6 GHz at fine code 40, then searched
FINE_CODE = 40
SIGMA_ONE_FIN = 0.020  # delvtrand of a one-fin device, divided by sqrt(nfin)
EDGES = 20
RING_EDGES = np.arange(0, EDGES, 2)

# REF SCHEDULE
# One REF edge every DCO period. REF_B stays high for half a period, so every sample
# has about 140 ps to resolve and as long again to precharge.
SETTLE = 1.5e-9  # the ring and the VM servo settle from the initial conditions
# Later runs start VM at its settled value from the timing run, and the ring period
# settles within two cycles of the initial conditions.
ROUND_SETTLE = 0.7e-9
REF_RAMP = 25e-12
QUIET_PERIODS = 4.5  # REF_B low after SETTLE, for the period, VM and the static power
# REF edges at the end of the timing run, 1.11 guessed periods apart. With the dco periods
# of the three corners (0.2 % short to 0.43 % long) their phases against the edges leave no
# gap wider than 0.013 UI. At 1.105 the ff period left all ten within 0.004 UI of one phase.
CAL_EDGES = 10
CAL_SPACING = 1.11
CAL_REACH_UI = 0.2  # a timing sample counts for the edges this close to it, as in the search
# First bracket, k/20 + aperture +- span, the aperture estimated from the timing samples.
# The edges of the earlier nominal runs lay within 0.018 UI of their mean. An edge outside
# the bracket is still found, by a bracket that moves after it at the cost of more rounds.
SPAN_UI = 0.02
RESOLUTION_UI = 0.0028  # 0.78 ps; an edge whose bracket is this narrow takes no more REF edges
ROUNDS = 8  # at most; the rounds after the fourth carry few edges
# A seed starts from the nominal edges +- SEED_SPAN_UI and must bracket every edge to
# SEED_BRACKET_PS. Six halvings take the 0.08 UI span to 0.35 ps. The rounds after them let
# a guessed end that the samples close on move out once, and close the few edges whose REF
# edges landed off target (up to 0.6 ps at ff, when the edges before them in the deck change).
SEED_SPAN_UI = 0.04
SEED_BRACKET_PS = 0.5
SEED_ROUNDS = 10
SLOT_PERIODS = 1
STEPS_PER_PERIOD = 60
# Without small first steps, trap collapses near 60 ps in the ff start-up.
FIRST_STEP = 0.05e-12
# The default charge tolerance (10 fC) is far above the charge of a node of a few fF, so
# the time step is held only by the largest step. At ff a step of 3.7 to 4.6 ps anywhere
# from the REF_B edge until the sampler outputs settle leaves no later step that
# converges. A run that collapses is repeated with breakpoints every BREAK_SPACING over
# that window, which hold the step below 2 ps there and nowhere else, for about 50 % more
# points than the plain run and 70 % of those of a tight one. All later runs of the same
# measurement start with them.
BREAK_SPACING = 5e-12
BREAK_WINDOW = (-10e-12, 50e-12)  # around the REF_B crossing
REF_DELAY_RANGE = (10e-12, 30e-12)  # REF_B delay of the timing run, ff to ss
# At some bands (71 at ff) the plain run also stops about 90 ps into the start-up.
START_BREAKS = (40e-12, 160e-12)
# A run that still collapses is repeated with spice.TIGHT_CHGTOL, and then with trap held
# at FALLBACK_STEP, which costs about four times as much as the plain run.
FALLBACK_STEP = 1e-12
# Every deck pays ROUND_SETTLE, so a round with no more edges than this runs as one deck
DECK_SLOTS = 10
MISPLACED = 2  # samples an edge may have on its wrong side (metastable decisions)
COMMON_SHIFT = 0.8  # share of edges with the same end still guessed that moves all of them
MIN_GAP_PERIODS = 0.8  # REF pulse and precharge between two REF edges
GUESS_PERIOD = 1 / 3.6e9
TARGET_HZ = 3.6e9
REF_HZ = 250e6
BAND_TOLERANCE = 0.006  # a little over half a coarse step
BAND_STEP = 0.009  # frequency change of one coarse code near 3.6 GHz
BAND_TRIES = 4

KICK_LEAD = 10e-12  # a REF_B edge moves the ring from this long before its 50 % point
COLUMNS = (["P0", "P1", "P2", "P3", "P4", "REF_B"] + [f"T{i}" for i in range(10)]
           + ["xtdc.VM", "VTDC"])
VM_START = 0.58  # of VDD, where the VM servo settles at tt


def edge_samplers():
    """Sampler j and polarity (1 when T[j] turns on) of each edge k at k/20 UI."""
    table = {}
    for j, phase in enumerate(tdc_code.PHASES):
        table[round(phase * EDGES) % EDGES] = (j, 1)
        table[round((phase + 0.5) * EDGES) % EDGES] = (j, 0)
    return [table[k] for k in range(EDGES)]


EDGE_SAMPLERS = edge_samplers()


def circular(x):
    return (np.asarray(x, dtype=float) + 0.5) % 1.0 - 0.5


# NETLIST
def subckts(netlist):
    return {m.group(1).lower(): m for m in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", netlist)}


def with_mismatch(netlist, seed, sigma_one_fin=SIGMA_ONE_FIN, dco=False):
    """The netlist with a delvtrand on every FinFET under the tdc, and under the dco if asked.

    Every subckt placed inside them gets its own copy for each instance, and the kit's cells
    are left alone (the dco's control drivers, which only hold their lines at a rail).
    """
    blocks = subckts(netlist)
    tops = ["tdc", "dco"] if dco else ["tdc"]
    for name in tops:
        if name not in blocks:
            raise spice.SimulationError(f"netlist has no {name} subckt")
    keep = [name for name in blocks if re.search(r"_asap7_75t_[rls]+$", name)]
    return mismatch.with_mismatch(netlist, tops, seed, sigma_one_fin, keep=keep)


# DECK
def bus(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


def ref_source(starts, high, vdd):
    """PWL points of REF pulses whose ramps start at the given times."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + REF_RAMP:.6e} {vdd:.4g}",
                   f"{start + REF_RAMP + high:.6e} {vdd:.4g}",
                   f"{start + 2 * REF_RAMP + high:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def break_times(starts, delays):
    """Step breakpoints over the start-up and the sampler decisions of the REF pulses.

    delays is the range of the REF_B delay the window after each REF start must cover.
    """
    if not delays[0] <= delays[1]:
        raise ValueError(f"REF_B delay range {delays!r} is not in increasing order")

    def train(first, last):
        count = round((last - first) / BREAK_SPACING)
        return {round(first + n * BREAK_SPACING, 15) for n in range(count + 1)}

    times = train(*START_BREAKS)
    for start in starts:
        crossing = start + REF_RAMP / 2
        times |= train(crossing + delays[0] + BREAK_WINDOW[0], crossing + delays[1] + BREAK_WINDOW[1])
    return sorted(times)


def neighbour_lines():
    """The analog top's blocks on P0 and REF_B, with the wire loads of the nets they drive.

    P0 drives the ckv_buffer, which drives the counter and its samplers, and the out_buffer.
    The counter samplers also load REF_B.
    """
    top = blocks.analog_top()
    lines, nets = [], set()
    for name in NEIGHBOURS:
        nodes, cell, _ = blocks.instance(top, name)
        lines.append(" ".join([name, *nodes, cell]))
        nets.update(nodes)
    lines += [line for line in top.splitlines() if blocks.is_load_on(line, nets)
              and not re.match(r"P_\d$|REF_", line.split()[1])]
    outputs = sorted(net for net in nets if re.match(r"C[RN]_\d$", net))
    if len(outputs) != 10:
        raise spice.SimulationError(f"analog top: counter samplers drive {len(outputs)} lines, expected 10")
    lines += [f"cpin_{net} {net} 0 {{{blocks.PIN_LOAD}*cap_scale}}\ncw_{net} {net} 0 {{cwire*cap_scale}}"
              for net in outputs]
    lines += ["ven EN 0 {vdd}", "cclk CLK_OUT 0 {50f*cap_scale}"]
    return re.sub(r"\bP_(\d)\b", r"P\1", "\n".join(lines))


def deck(header, netlist, vdd, band, starts, high, stop, step, vm_start, delays):
    pins = ["hi" if band >> (6 - n) & 1 else "lo" for n in range(7)]
    pins += ["hi" if 63 - n < FINE_CODE else "lo" for n in range(64)]
    ring_loads = "\n".join(f"cw_p{i} P{i} 0 {{cwire*cap_scale}}" for i in range(5))
    logic_inputs = "\n".join(
        f"xlt{i} 0 VDD T{i} TL{i} INVx1_ASAP7_75t_R\n"
        f"cw_t{i} T{i} 0 {{cwire*cap_scale}}\ncw_tl{i} TL{i} 0 {{cwire*cap_scale}}"
        for i in range(10))
    vectors = " ".join(f"v({n})" for n in COLUMNS[:-1]) + " i(vtdc)"
    return f"""* tdc edges on the dco, band {band}, fine code {FINE_CODE}
{header}
{netlist}

* SUPPLY AND CODES
vdd VDD 0 {{vdd}}
vss VSS 0 0
vhi hi 0 {{vdd}}
vlo lo 0 0

* DCO
xdco VDD 0 {" ".join(pins)} {bus("P", 5)} dco
{ring_loads}

* P0 AND REF_B LOADS
{neighbour_lines()}

* REFERENCE
vref ref_source 0 {ref_source(starts, high, vdd)}
rref ref_source REF_IN 50
cw_ref_in REF_IN 0 {{cwire*cap_scale}}
xref VDD 0 REF_IN REF_B ref_buffer
cw_ref_b REF_B 0 {{cwire*cap_scale}}
croot REF_B 0 {{5f*cap_scale}}

* STEP BREAKPOINTS
{chr(10).join(spice.breakpoint_lines(break_times(starts, delays)))}

* TDC, on its own supply source for its power
vtdc VTDC 0 {{vdd}}
xtdc VTDC 0 REF_B {bus("P", 5)} {bus("T", 10)} tdc
{logic_inputs}

* The ring's operating point is singular at the varactor nodes, so every node is set.
.ic v(P0)=0 v(P1)={{vdd}} v(P2)=0 v(P3)={{vdd}} v(P4)={{vdd/2}} v(xtdc.VM)={vm_start:.4f}
.options method=trap noopiter
.tran {FIRST_STEP:.4g} {stop:.6g} 0 {step:.4g} uic
.control
set wr_singlescale
run
wrdata edges.dat {vectors}
.endc
.end
"""


# WAVEFORM ANALYSIS
def crossings(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling(time, value, level):
    return crossings(time, -np.asarray(value), -level)


def samples_of(time, data, vdd, count, period, fall_phase):
    """Phase of P0 at each REF_B rising edge, and the word T held until the next.

    Every REF_B edge kicks the ring, so the phase is carried from P0's latest edge at least
    KICK_LEAD before it, its rising edge at phase 0 and its falling edge at fall_phase, over
    period. Both come from the quiet ring of the timing run, because no ring period of a run
    with a REF edge in every period is free of kicks. The other ring nodes are not used,
    because mismatch moves them from their nominal phases.
    """
    if not 0 < period < 1e-9:
        raise ValueError(f"period {period!r} s is not a DCO period")
    if not 0.3 < fall_phase < 0.7:
        raise ValueError(f"P0 falls at {fall_phase!r} UI, not near the middle of its period")
    half = vdd / 2
    ref = crossings(time, data[:, 5], half)
    if len(ref) != count:
        raise spice.SimulationError(f"{len(ref)} REF_B edges, expected {count}")
    rises = crossings(time, data[:, 0], half)
    if len(rises) < 3:
        raise spice.SimulationError("dco did not start")
    marks = sorted([(t, 0.0) for t in rises] + [(t, fall_phase) for t in falling(time, data[:, 0], half)])
    at = np.array([t for t, _ in marks])
    phase = np.array([p for _, p in marks])

    ends = np.append(ref[1:], time[-1] + 1e-12)
    theta, words = [], []
    for n, (start, end) in enumerate(zip(ref, ends)):
        last = np.searchsorted(at, start - KICK_LEAD) - 1
        if last < 0 or (n and at[last] < ref[n - 1]):
            raise spice.SimulationError(f"no P0 edge clear of REF_B before {start:.4g} s")
        held = np.searchsorted(time, end - 5e-12) - 1
        levels = data[held, 6:16]
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            raise spice.SimulationError(f"T not at a rail before {end:.4g} s: {np.round(levels, 3)}")
        theta.append((phase[last] + (start - at[last]) / period) % 1.0)
        words.append(tdc_code.pattern(int(v > half) for v in levels))
    return np.array(theta), np.array(words, dtype=int), np.full(len(theta), period)


def brackets(theta, words, edges=range(EDGES)):
    """Per edge: the last sample before it and the first after it, in UI from k/20.

    A sample counts for edge k when it lies within 0.2 UI of k/20, where the sampler has
    no other edge. A side without samples is nan.
    """
    theta, words = np.asarray(theta, dtype=float), np.asarray(words, dtype=int)
    rows = {}
    for k in edges:
        j, turns_on = EDGE_SAMPLERS[k]
        offset = circular(theta - k / EDGES)
        near = np.abs(offset) < 0.2
        after = ((words[near] >> j) & 1) == turns_on
        before_x, after_x = offset[near][~after], offset[near][after]
        rows[k] = (before_x.max() if len(before_x) else np.nan,
                   after_x.min() if len(after_x) else np.nan,
                   int(np.sum(before_x > (after_x.min() if len(after_x) else np.inf))))
    return rows


def edge_estimates(theta, words, edges=range(EDGES)):
    """Edge k in UI from P0's rising edge, the middle of its bracket, and the bracket width.

    Samples on the wrong side of a closer sample (a late or metastable decision) leave an
    inverted bracket. The edge is then placed in the middle of the samples that disagree,
    the first sample after the edge to the last one before it, as the search closes in on
    them; the width is their spread.
    """
    theta, words = np.asarray(theta, dtype=float), np.asarray(words, dtype=int)
    found, width = {}, {}
    for k in edges:
        j, turns_on = EDGE_SAMPLERS[k]
        offset = circular(theta - k / EDGES)
        near = np.abs(offset) < 0.2
        order = np.argsort(offset[near])
        x = offset[near][order]
        after = ((words[near][order] >> j) & 1) == turns_on
        if after.all() or not after.any():
            raise spice.SimulationError(f"edge {k} (T[{j}]) has samples on one side only")
        wrong = np.array([np.sum(after[:n]) + np.sum(~after[n:]) for n in range(1, len(x))])
        if wrong.min() > max(MISPLACED, 0.05 * len(x)):
            raise spice.SimulationError(f"edge {k} (T[{j}]): {wrong.min()} of {len(x)} samples misplaced")
        if wrong.min() == 0:
            n = int(np.argmin(wrong)) + 1
            low, high = x[n - 1], x[n]
        else:
            low, high = x[after].min(), x[~after].max()
        found[k] = k / EDGES + (low + high) / 2
        width[k] = high - low
    return found, width


def spacing(edges_ui, period_s):
    """Common aperture, and spacing errors of neighbouring edges in ps, ring phases and all 20."""
    edges_ui = np.asarray(edges_ui, dtype=float)
    if edges_ui.shape != (EDGES,) or not np.all(np.isfinite(edges_ui)):
        raise ValueError(f"expected 20 finite edges, got {edges_ui!r}")
    if not 0 < period_s < 1e-9:
        raise ValueError(f"period {period_s!r} s is not a DCO period")
    error = circular(edges_ui - np.arange(EDGES) / EDGES)
    aperture = float(np.mean(error))
    error = error - aperture
    # A gap of exactly -1/20 is a code of zero width (two edges on one place under mismatch),
    # a spacing error of one whole step; only edges that pass each other are refused.
    all_gaps = np.diff(np.append(error, error[0]))
    if np.any(all_gaps < -1 / EDGES - 1e-9):
        raise ValueError(f"edges out of order: {np.round(edges_ui, 4)}")
    ring = error[RING_EDGES]
    ring_gaps = np.diff(np.append(ring, ring[0]))
    return dict(aperture_ui=aperture, edge_error_ps=error * period_s * 1e12,
                spacing_error_ps=float(np.max(np.abs(ring_gaps))) * period_s * 1e12,
                spacing_error_all_ps=float(np.max(np.abs(all_gaps))) * period_s * 1e12)


def ring_spacing(ring_ui, period_s):
    """Spacing error in ps of the ten ring edges alone (k = 0, 2, ... 18), as spacing() gives it.

    The common aperture drops out of the gaps between neighbouring edges, so the figure is
    the same whether it is taken from the ten ring edges or from all 20.
    """
    ring_ui = np.asarray(ring_ui, dtype=float)
    if ring_ui.shape != (len(RING_EDGES),) or not np.all(np.isfinite(ring_ui)):
        raise ValueError(f"expected {len(RING_EDGES)} finite ring edges, got {ring_ui!r}")
    if not 0 < period_s < 1e-9:
        raise ValueError(f"period {period_s!r} s is not a DCO period")
    error = circular(ring_ui - RING_EDGES / EDGES)
    error = error - float(np.mean(error))
    gaps = np.diff(np.append(error, error[0]))
    if np.any(gaps < -2 / EDGES - 1e-9):
        raise ValueError(f"ring edges out of order: {np.round(ring_ui, 4)}")
    return float(np.max(np.abs(gaps))) * period_s * 1e12


def worst(results, key):
    """Largest figure over seeds, with the seed it came from."""
    if not results:
        raise ValueError("no seeds")
    values = [(float(result[key]), seed) for seed, result in results.items()]
    if not all(np.isfinite(value) for value, _ in values):
        raise ValueError(f"{key} is not finite for every seed")
    return max(values)


def over_seeds(results):
    """Worst spacing figures and widest bracket over seeds, each with the seed it came from.

    A seed with an edge bracketed wider than its limit has no figure, so it fails them all.
    """
    if not results:
        raise ValueError("no seeds")
    for seed, result in results.items():
        widest, limit = float(result["resolution_ps"]), float(result["bracket_limit_ps"])
        if not (np.isfinite(widest) and np.isfinite(limit) and widest <= limit):
            raise ValueError(f"seed {seed}: widest bracket {widest:.2f} ps, over its {limit:.2f} ps")
    keys = ["spacing_error_ps", "resolution_ps"]
    # all 20 edges are a figure when every seed measured them, and none when only the ring's
    measured_all = sum("spacing_error_all_ps" in result for result in results.values())
    if measured_all == len(results):
        keys.append("spacing_error_all_ps")
    elif measured_all:
        raise ValueError(f"{measured_all} of {len(results)} seeds measured all 20 edges")
    return {key: worst(results, key) for key in keys}


# BISECTION
def without_breakpoints(text):
    """The deck without its step breakpoint source."""
    found = re.search(r"(?ms)^\* STEP BREAKPOINTS\n.*?\n\n", text)
    if not found:
        raise spice.SimulationError("deck has no step breakpoints to leave out")
    return text[:found.start()] + text[found.end():]


def run_deck(text, folder, step, collapsed=False):
    """Run a deck; on a collapsed time step run it again with more care each time.

    The first try leaves out the step breakpoints, unless a run of the same measurement
    collapsed before. The method that finished (trap, trap breakpoints, trap tight or trap
    held) is left in method.txt.
    """
    tries = [("trap breakpoints", text), ("trap tight", spice.tightened(text))]
    if not collapsed:
        tries.insert(0, ("trap", without_breakpoints(text)))
    if step > FALLBACK_STEP:
        tries.append(("trap held", text.replace(f" 0 {step:.4g} uic", f" 0 {FALLBACK_STEP:.4g} uic")))
    for n, (method, deck_text) in enumerate(tries):
        try:
            spice.run(deck_text, folder, "edges", timeout=3600)
            Path(folder, "method.txt").write_text(method + "\n")
            return method
        except spice.SimulationError:
            log = Path(folder, "edges.log")
            if n == len(tries) - 1 or not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            Path(folder, f"edges_{method.replace(' ', '_')}.log").write_text(log.read_text())


def supply_power(time, data, vdd, start, stop):
    """Mean power drawn by the tdc between two times."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise spice.SimulationError("no tdc supply record in the window")
    return -vdd * float(np.trapezoid(data[window, 17], time[window])) / (time[window][-1] - time[window][0])


def run_samples(folder, text, vdd, count, step, collapsed, period, fall_phase):
    method = run_deck(text, folder, step, collapsed)
    time, data = spice.read_wrdata(Path(folder) / "edges.dat", len(COLUMNS))
    theta, words, periods = samples_of(time, data, vdd, count, period, fall_phase)
    ref = crossings(time, data[:, 5], vdd / 2)
    if count < 2:
        return theta, words, periods, (np.nan, np.nan), method
    return theta, words, periods, (supply_power(time, data, vdd, ref[0], ref[-1]),
                                   (ref[-1] - ref[0]) / (count - 1)), method


def ring_timing(header, netlist, vdd, band, folder, collapsed=False, ref_timing=None):
    """The loaded dco's period, VM, static tdc power and P0 edges, and the REF timing.

    REF_B is held low for SETTLE and QUIET_PERIODS more, over which the period and P0's
    falling phase are read, and then CAL_EDGES REF edges give the REF_B delay, the phase
    advance (kick) of each REF edge and a first aperture. Where ref_timing holds those three
    from an earlier run (a seed's nominal), the run stops after the quiet ring.
    """
    quiet_end = SETTLE + QUIET_PERIODS * GUESS_PERIOD
    if ref_timing is None:
        starts = [quiet_end + (n * CAL_SPACING + 0.25) * GUESS_PERIOD for n in range(CAL_EDGES)]
        stop = starts[-1] + 2 * REF_RAMP + GUESS_PERIOD
    else:
        # one REF pulse past the end keeps the deck's REF source and breakpoints as they are
        stop = quiet_end + GUESS_PERIOD / 2
        starts = [stop + 1e-9]
    step = GUESS_PERIOD / STEPS_PER_PERIOD
    method = run_deck(deck(header, netlist, vdd, band, starts, GUESS_PERIOD / 2 - REF_RAMP, stop, step,
                           VM_START * vdd, REF_DELAY_RANGE), folder, step, collapsed)
    time, data = spice.read_wrdata(Path(folder) / "edges.dat", len(COLUMNS))
    static = supply_power(time, data, vdd, SETTLE, quiet_end)
    rises = crossings(time, data[:, 0], vdd / 2)
    rises = rises[rises < starts[0]]
    late = rises[rises > SETTLE - GUESS_PERIOD]
    if len(late) < 3:
        raise spice.SimulationError(f"{folder}: dco did not start")
    period = float(np.median(np.diff(late)))
    if not 0.5 / 3.6e9 < period < 2 / 3.6e9:
        raise spice.SimulationError(f"{folder}: dco period {period:.4g} s is far from 3.6 GHz")
    falls = falling(time, data[:, 0], vdd / 2)
    high = [fall - late[np.searchsorted(late, fall) - 1] for fall in falls
            if late[0] < fall < late[-1]]
    if len(high) < 2:
        raise spice.SimulationError(f"{folder}: P0 has no falling edges in the quiet ring")
    fall_phase = float(np.median(high)) / period
    found = dict(period=period, fall_phase=fall_phase, vm=float(np.interp(quiet_end, time, data[:, 16])),
                 static=static, rises=rises[rises > ROUND_SETTLE], method=method)
    if ref_timing is not None:
        return dict(found, **{key: ref_timing[key] for key in ("ref_delay", "kick", "aperture")})

    # REF timing
    theta, words, _ = samples_of(time, data, vdd, CAL_EDGES, period, fall_phase)
    ref = crossings(time, data[:, 5], vdd / 2)
    ref_delay = float(np.median(ref - np.array(starts) - REF_RAMP / 2))
    clean = rises[rises < ref[0] - KICK_LEAD][-1]
    advance = circular(theta - (ref - clean) / period)
    kick = float(np.polyfit(np.arange(CAL_EDGES), advance, 1)[0])
    return dict(found, ref_delay=ref_delay, kick=kick, aperture=common_aperture(theta, words))


def common_aperture(theta, words):
    """The one offset from k/20 that best splits the samples of all edges, in UI.

    Every sample counts for each edge within CAL_REACH_UI of it. The offset is the middle of
    the range where the fewest samples fall on the wrong side.
    """
    offsets, after = [], []
    for k, (j, turns_on) in enumerate(EDGE_SAMPLERS):
        offset = circular(np.asarray(theta, dtype=float) - k / EDGES)
        near = np.abs(offset) < CAL_REACH_UI
        offsets += list(offset[near])
        after += list(((np.asarray(words)[near] >> j) & 1) == turns_on)
    if not any(after) or all(after):
        raise spice.SimulationError("timing samples do not straddle the edges")
    order = np.argsort(offsets)
    x, after = np.array(offsets)[order], np.array(after)[order]
    wrong = np.array([np.sum(after[:n]) + np.sum(~after[n:]) for n in range(1, len(x))])
    best = np.flatnonzero(wrong == wrong.min())
    return float((x[best[0]] + x[best[-1] + 1]) / 2)


def first_times(timing, targets, slot_periods=SLOT_PERIODS):
    """REF times that put slot n at its target phase, n * slot_periods periods in.

    The ring is timed by the P0 rising edges of the timing run, which starts from the same
    initial conditions, and is advanced by one kick for every REF edge before the slot.
    """
    rises, period = timing["rises"], timing["period"]
    if len(rises) < 2:
        raise spice.SimulationError("no P0 rising edges after the settling time")
    times = []
    for n, target in enumerate(targets):
        index, phase = n * slot_periods, target - n * timing["kick"]
        if index + 1 < len(rises):
            crossing = rises[index] + phase * (rises[index + 1] - rises[index])
        else:
            crossing = rises[-1] + (index - len(rises) + 1 + phase) * period
        times.append(crossing - timing["ref_delay"] - REF_RAMP / 2)
    return times


def find_band(header, netlist, vdd, band, folder, collapsed=False, ref_timing=None):
    """The coarse code nearest 3.6 GHz at fine code 40, from a few timing runs."""
    tried = {}
    for _ in range(BAND_TRIES):
        tried[band] = ring_timing(header, netlist, vdd, band, Path(folder) / f"timing_band{band}", collapsed,
                                  ref_timing)
        collapsed = tried[band]["method"] != "trap"
        error = tried[band]["period"] * TARGET_HZ - 1
        step = int(np.clip(round(error / BAND_STEP), -20, 20))
        if abs(error) < BAND_TOLERANCE or step == 0 or not 0 <= band - step < 128 or band - step in tried:
            break
        band -= step
    best = min(tried, key=lambda code: abs(tried[code]["period"] * TARGET_HZ - 1))
    return best, tried[best]


def placements(times, phases, targets, period):
    """REF times of a run from the slot times and phases (UI, unwrapped) of the last one.

    Slot n moves by its own phase error, so it keeps the REF kicks of the slots before it.
    A slot that would follow the one before by less than MIN_GAP_PERIODS goes a whole
    period later, and so does every slot after it.
    """
    if len(targets) > len(times) or len(times) != len(phases):
        raise ValueError(f"{len(targets)} targets for {len(times)} slots and {len(phases)} phases")
    placed, extra = [], 0.0
    for time, phase, target in zip(times, phases, targets):
        moved = time + (target - phase) * period + extra
        while placed and moved - placed[-1] < MIN_GAP_PERIODS * period:
            extra += period
            moved += period
        placed.append(moved)
    return placed


def slot_record(record, runs):
    """REF times and phases (UI, unwrapped) by slot, each from the latest run that had it.

    Every run starts from the same initial conditions, so slot n of any run serves to
    place slot n of the next.
    """
    times, phases = (list(record[0]), list(record[1])) if record else ([], [])
    for run_times, run_phases in runs:
        if len(run_times) != len(run_phases):
            raise ValueError(f"{len(run_times)} REF times but {len(run_phases)} phases")
        for n, (time, phase) in enumerate(zip(run_times, run_phases)):
            if n < len(times):
                times[n], phases[n] = time, phase
            else:
                times.append(time)
                phases.append(phase)
    return times, phases


def narrowed(low, high, theta, words, edges, span, guess):
    """Brackets after the samples so far, and the edges that have a sample at both ends.

    The first bracket, guess +- span, is itself a guess. Each end stays a guess until a
    sample inside the bracket replaces it, and a sample beyond it replaces the guess at
    once. When the bracket has closed to a quarter of span on an end that is still a guess,
    that end moves out so that the next REF edge lands on it, and further each time, so an
    edge far beyond it is found in a few rounds. Samples on both sides in the wrong order
    (a metastable decision) leave the bracket between them.

    A guessed end that at least COMMON_SHIFT of the edges, and eight or more, have closed
    in on to three quarters of span moves out for all of them at once.
    """
    low, high, known = dict(low), dict(high), set()
    guessed = {"low": [], "high": []}
    for k, (before, after, _) in brackets(theta, words, edges).items():
        before = k / EDGES + before if np.isfinite(before) else None
        after = k / EDGES + after if np.isfinite(after) else None
        if before is not None and after is not None and before > after:
            low[k], high[k] = after, before
            known.add(k)
            continue
        hard_low = before is not None and before >= low[k]
        hard_high = after is not None and after <= high[k]
        if hard_low:
            low[k] = before
        if hard_high:
            high[k] = after
        if low[k] >= high[k]:
            # a sample beyond the guessed end
            if hard_low:
                high[k], hard_high = (after, True) if after is not None else (low[k] + span, False)
            else:
                low[k], hard_low = (before, True) if before is not None else (high[k] - span, False)
        width = high[k] - low[k]
        if hard_low and hard_high:
            known.add(k)
        elif width <= span / 4 and not hard_high:
            out = max(width, 4 * (high[k] - guess[k] - span))
            high[k] = min(high[k] + out, after if after is not None else np.inf)
        elif width <= span / 4 and not hard_low:
            out = max(width, 4 * (guess[k] - span - low[k]))
            low[k] = max(low[k] - out, before if before is not None else -np.inf)
        elif not hard_low and width <= 0.75 * span:
            guessed["low"].append((k, before))
        elif not hard_high and width <= 0.75 * span:
            guessed["high"].append((k, after))

    # common shift
    # When nearly every edge has closed in on the same guessed end, the aperture guess itself
    # is off, so that end moves out by the bracket's width for every edge at once.
    for end, found in guessed.items():
        if len(found) < max(COMMON_SHIFT * len(set(edges)), 8):
            continue
        for k, sample in found:
            width = high[k] - low[k]
            if end == "low":
                low[k] = max(low[k] - width, sample if sample is not None else -np.inf)
            else:
                high[k] = min(high[k] + width, sample if sample is not None else np.inf)
    return low, high, known


def pending(edges, low, high, known, resolution=RESOLUTION_UI):
    """Edges not yet between two samples closer than the resolution, in the given order."""
    return [k for k in edges if k not in known or high[k] - low[k] > resolution]


def measure_edges(folder, seed=None, band=None, workers=1, rounds=None, start=None, edges=None,
                  sigma_one_fin=SIGMA_ONE_FIN, slot_periods=SLOT_PERIODS):
    """The 20 TDC edges at the environment's corner, with the dco near 3.6 GHz.

    Each round places one REF edge at the middle of the bracket of every edge that is not
    yet known to the resolution, for at most rounds rounds. A round with more than DECK_SLOTS
    such edges is shared among the workers. A seed puts mismatch on the tdc and the dco.
    start is an earlier result (the nominal run): the band search begins at its band, and the
    bisection at its edges +- SEED_SPAN_UI down to SEED_BRACKET_PS. Every run takes its own
    timing run, because mismatch moves the ring's period, VM and kick.
    """
    cpu_start = spice.LEDGER.seconds(folder)
    corner = spice.corner_name()
    header = spice.header_text()
    vdd = spice.vdd()
    band = BANDS[corner] if band is None else band
    netlist = spice.expand(spice.netlist_text(CELLS))
    if seed is not None:
        netlist = with_mismatch(netlist, seed, sigma_one_fin, dco=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "samples.txt").write_text("# round edge theta_ui word period_s\n")
    edges = list(range(EDGES) if edges is None else edges)
    if any(b < a for a, b in zip(edges[:-1], edges[1:])):
        raise ValueError(f"edges must be in increasing order, got {edges}")

    careful = start is not None and any(method != "trap" for method in start["methods"])
    if start is None:
        band, timing = find_band(header, netlist, vdd, band, folder)
    else:
        # A seed keeps the nominal REF_B delay and kick, which the ring's mismatch hardly moves
        nominal = dict(ref_delay=start["ref_delay_s"], kick=start["kick_ui"], aperture=start["aperture_guess_ui"])
        band, timing = find_band(header, netlist, vdd, start["band"], folder, careful, nominal)
    period, vm, static = timing["period"], timing["vm"], timing["static"]
    collapsed = careful or timing["method"] != "trap"
    ref_delay = timing["ref_delay"]
    # REF timing by deck: the slots of one deck take their REF history from the same deck
    references = {}
    if start is None:
        x = {k: k / EDGES + timing["aperture"] for k in edges}
        span = SPAN_UI
        rounds = ROUNDS if rounds is None else rounds
        resolution = RESOLUTION_UI
    else:
        x = {k: float(start["edges_partial"][k]) for k in edges}
        span = SEED_SPAN_UI
        rounds = SEED_ROUNDS if rounds is None else rounds
        resolution = SEED_BRACKET_PS * 1e-12 / period
    low = {k: x[k] - span for k in edges}
    high = {k: x[k] + span for k in edges}
    known = set()

    theta_all, words_all, periods_all, energies = [], [], [], []
    first, ran = None, 0
    for round_index in range(rounds):
        todo = pending(edges, low, high, known, resolution)
        if not todo:
            break
        count = min(workers, -(-len(todo) // DECK_SLOTS))
        if start is not None:
            # At ff a REF edge missed its target by 0.5 to 0.9 ps in slots 15 to 19 of a
            # 20-slot deck, against about 0.1 ps in its first ten, so a seed never runs more.
            count = -(-len(todo) // DECK_SLOTS)
        groups = [todo[n::count] for n in range(count)]
        jobs, slots = [], []
        for g, group in enumerate(groups):
            targets = [(low[k] + high[k]) / 2 for k in group]
            if g not in references:
                times = first_times(timing, targets, slot_periods)
            else:
                times = placements(*references[g], targets, period)
            slots.append((times, targets))
            stop = times[-1] + 2 * REF_RAMP + period
            text = deck(header, netlist, vdd, band, times, period / 2 - REF_RAMP,
                        stop, period / STEPS_PER_PERIOD, vm, (ref_delay, ref_delay))
            jobs.append((folder / f"round{round_index}_group{g}", text, vdd, len(group),
                         period / STEPS_PER_PERIOD, collapsed, period, timing["fall_phase"]))
        with ThreadPoolExecutor(min(workers, len(jobs))) as pool:
            results = list(pool.map(lambda job: run_samples(*job), jobs))
        ran += 1

        # REF timing of this round, for the next and for the seeds
        latest = [(times, [target + float(circular(phase - target))
                           for target, phase in zip(targets, theta)])
                  for (times, targets), (theta, _, _, _, _) in zip(slots, results)]
        # Decks place their slots at different ring phases, so the kicks before slot n differ
        # between them. Slot n taken from the other deck put REF edges of a seed at ff up to
        # 1 ps off their targets round after round.
        for g, run in enumerate(latest):
            references[g] = slot_record(references.get(g), [run])
        first = latest if first is None else first
        collapsed = collapsed or any(method != "trap" for *_, method in results)
        energies += [(power - static) * interval for _, _, _, (power, interval), _ in results
                     if np.isfinite(power)]
        with open(folder / "samples.txt", "a") as record:
            for group, (theta, words, periods, _, _) in zip(groups, results):
                for k, phase, word, ui in zip(group, theta, words, periods):
                    record.write(f"{round_index} {k} {phase:.6f} {word} {ui:.6e}\n")
        for theta, words, periods, _, _ in results:
            theta_all += list(theta)
            words_all += list(words)
            periods_all += list(periods)
        low, high, known = narrowed(low, high, theta_all, words_all, edges, span, x)

    found, width = edge_estimates(theta_all, words_all, edges)
    period_s = float(np.median(periods_all))
    energy = float(np.median(energies)) if energies else np.nan
    widest = max(width.values())
    result = dict(band=band, period_s=period_s, samples=len(theta_all), vm_v=vm, static_w=static,
                  energy_j=energy, power_w=static + energy * REF_HZ,
                  theta=np.array(theta_all), words=np.array(words_all),
                  resolution_ps=widest * period_s * 1e12, resolved=bool(widest <= resolution),
                  bracket_limit_ps=resolution * period_s * 1e12,
                  brackets_ps={k: w * period_s * 1e12 for k, w in width.items()},
                  rounds=ran, timing=first, ref_delay_s=timing["ref_delay"],
                  kick_ui=timing["kick"], fall_phase=timing["fall_phase"],
                  aperture_guess_ui=timing["aperture"])
    result["edges_partial"] = found
    result["cpu_minutes"] = (spice.LEDGER.seconds(folder) - cpu_start) / 60
    result["methods"] = dict(Counter(path.read_text().strip() for path in folder.rglob("method.txt")))
    if len(edges) == EDGES:
        result["edges_ui"] = np.array([found[k] for k in range(EDGES)])
        result.update(spacing(result["edges_ui"], period_s))
    elif edges == list(RING_EDGES):
        ring = np.array([found[k] for k in RING_EDGES])
        result["spacing_error_ps"] = ring_spacing(ring, period_s)
        error = circular(ring - RING_EDGES / EDGES)
        result["aperture_ui"] = float(np.mean(error))
        result["ring_edge_error_ps"] = (error - np.mean(error)) * period_s * 1e12
    return result
