#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mystic_tick import blocks, mismatch  # noqa: E402
from mystic_tick import sampler_figures as figures  # noqa: E402
from mystic_tick import spice  # noqa: E402

OWN_CELLS = ["ckv_buffer", "tspc_counter", "counter_sampler", "ref_buffer"]
KIT_CELLS = ["INVx1_ASAP7_75t_R"]
CELLS = OWN_CELLS + KIT_CELLS
SWEEP_GHZ = (3.2, 4.8)
CARRIES = (4, 15, 31)
REF_STEP = 1e-12
FIRST_EDGE = 30e-12
REF_DELAY_GUESS = 8e-12
SETTLE_TAIL = 70e-12
TIMING_CYCLES = 38
REF_PERIOD = 4e-9
FMAX_GHZ = {"ss": 5.5, "ff": 7.75}

# BENCH CIRCUIT
# P0 comes from a pulse source with ring-like edges (0.15 of a period, about one and a half
# stage delays) behind 1 kOhm. REF_IN goes through the real ref_buffer. REF_B drives the
# counter sampler, the logic's clock root pin and the tdc's two group clock buffers, copied
# from the tdc netlist. The ten samplers on the group clocks are left off: the whole tdc
# costs 2.6 times the CPU of a timing run and moves the REF_B edge by under 0.1 ps.
CIRCUIT = """
vdd vdd 0 {{vdd}}
vp0 p0_source 0 pulse(0 {{vdd}} {first:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})
rp0 p0_source p0 1k
cw_p0 p0 0 {{cwire*cap_scale}}
xckv vdd 0 p0 ckv ckv_buffer
cw_ckv ckv 0 {{cwire*cap_scale}}
xcnt vdd 0 ckv q4 q3 q2 q1 q0 tspc_counter
xsmp vdd 0 refb ckv q4 q3 q2 q1 q0 cr4 cr3 cr2 cr1 cr0 cn4 cn3 cn2 cn1 cn0 counter_sampler
{loads}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p {ref_high:.6g} {ref_period:.6g})
rref ref_source ref_in 1k
cw_ref_in ref_in 0 {{cwire*cap_scale}}
xref vdd 0 ref_in refb ref_buffer
cw_refb refb 0 {{cwire*cap_scale}}
croot refb 0 {{{pin_load}*cap_scale}}
{tdc_clocks}
.options method=trap
"""

# The operating point does not converge with the TSPC nodes floating, so the timing run
# starts from uic and the first P0 edge comes 30 ps later, after the flops have settled.
# The maximum step is held to 2 ps because at ff, with T/50, ngspice stops on a
# timestep too small at the end of a P0 edge.


def loads():
    lines = []
    for i in range(5):
        lines.append(f"cw_q{i} q{i} 0 {{cwire*cap_scale}}")
        # CR and CN each drive one logic input
        for bus in ("cr", "cn"):
            lines.append(f"cw_{bus}{i} {bus}{i} 0 {{cwire*cap_scale}}")
            lines.append(f"xlogic_{bus}{i} 0 vdd {bus}{i} logic_{bus}{i} INVx1_ASAP7_75t_R")
            lines.append(f"cw_logic_{bus}{i} logic_{bus}{i} 0 {{cwire*cap_scale}}")
    return "\n".join(lines)


def tdc_clocks(netlist):
    """The tdc's devices from REF_B down to its sampler instances, with the wire loads of their
    nets, as top-level lines on the bench's nets (REF_B is refb, tdc nets get a tdc_ prefix)."""
    match = re.search(r"(?ims)^\.subckt\s+tdc\b.*?^\.ends", spice.expand(netlist))
    if not match:
        raise spice.SimulationError("netlist has no tdc subckt")
    lines = [line for line in re.sub(r"\n\+", " ", match.group(0)).splitlines()[1:]
             if line.strip() and line[0] in "NnCc"]
    devices = [line.split() for line in lines if line[0] in "Nn"]
    nets, taken = {"REF_B"}, []
    while True:
        stage = [fields for fields in devices if fields[2] in nets and fields not in taken]
        if not stage:
            break
        taken += stage
        nets |= {fields[1] for fields in stage}
    if not taken:
        raise spice.SimulationError("the tdc has no device on REF_B")
    caps = [line.split() for line in lines if line[0] in "Cc" and line.split()[1] in nets]
    names = {"REF_B": "refb", "VDD": "vdd", "VSS": "0"}
    rename = lambda node: names.get(node, f"tdc_{node}")
    out = [" ".join([f"Ntdc_{fields[0][1:]}"] + [rename(node) for node in fields[1:5]] + fields[5:])
           for fields in taken]
    out += [" ".join([f"Ctdc_{fields[0][1:]}"] + [rename(node) for node in fields[1:3]] + fields[3:])
            for fields in caps]
    return "\n".join(out)


def circuit(period, ref_delay, ref_high, ref_period):
    edge = 0.15 * period
    return CIRCUIT.format(first=FIRST_EDGE, edge=edge, high=period / 2 - edge, period=period,
                          loads=loads(), ref_delay=ref_delay, ref_high=ref_high,
                          ref_period=ref_period, pin_load=blocks.PIN_LOAD,
                          tdc_clocks=tdc_clocks(spice.netlist_text(["tdc"])))


def max_step(period):
    return min(period / 50, 2e-12)


# A position that still stops on a timestep too small is run again at 1 ps
RETRY_STEP = 1e-12


def deck(body, control, netlist=None):
    return "\n".join([
        "* counter sampler bench",
        spice.header_text(),
        netlist or spice.netlist_text(CELLS),
        body,
        ".control",
        "set wr_singlescale",
        *control,
        ".endc",
        ".end",
        "",
    ])


def seed_netlist(seed):
    return mismatch.with_mismatch(spice.expand(spice.netlist_text(CELLS)), OWN_CELLS, seed,
                                  keep=KIT_CELLS)


def tag(ghz):
    return f"{ghz:g}".replace(".", "g")


# TIMING RUN
# A free-running count over more than 32 cycles, with two REF edges 4 ns apart to check
# that CR and CN hold between them.
TIMING_VECTORS = (["v(p0)", "v(ckv)", "v(refb)"] + [f"v(q{i})" for i in range(5)]
                  + [f"v(xsmp.qn{i})" for i in range(5)] + [f"v(cr{i})" for i in range(5)]
                  + [f"v(cn{i})" for i in range(5)])


def timing_run(folder, ghz):
    period = 1e-9 / ghz
    stop = max(TIMING_CYCLES * period, REF_PERIOD + 0.6e-9)
    body = circuit(period, 0.5e-9, REF_PERIOD / 2, REF_PERIOD)
    step = max_step(period)
    control = [f"tran 0.5p {stop:.4g} 0 {step:.4g} uic",
               "wrdata timing.txt " + " ".join(TIMING_VECTORS)]
    try:
        spice.run(deck(body, control), folder, "timing")
    except spice.SimulationError as err:
        # a step that collapses at a P0 edge passes at the sweeps' retry step
        if not spice.collapsed(err):
            raise
        folder = Path(folder) / "retry"
        control[0] = f"tran 0.5p {stop:.4g} 0 {RETRY_STEP:.4g} uic"
        spice.run(deck(body, control), folder, "timing")
    time, data = spice.read_wrdata(Path(folder) / "timing.txt", len(TIMING_VECTORS))
    return timing_figures(time, data, period)


def timing_figures(time, data, period):
    vdd = spice.vdd()
    half = vdd / 2
    p0, ckv, refb = data[:, 0], data[:, 1], data[:, 2]
    q, qn, outputs = data[:, 3:8], data[:, 8:13], data[:, 13:23]

    p0_rises = figures.crossings(time, p0, half, True)
    ckv_rises = figures.crossings(time, ckv, half, True)
    ckv_falls = figures.crossings(time, ckv, half, False)
    lag = figures.first_delays(p0_rises, ckv_rises, period / 2) / period

    q_events = np.concatenate([figures.all_crossings(time, q[:, i], half) for i in range(5)])
    settle = figures.delays(ckv_rises, q_events, period / 2) / period
    qn_events = np.concatenate([figures.all_crossings(time, qn[:, i], half) for i in range(5)])
    clock_to_output = figures.delays(ckv_falls, qn_events, period / 2) / period

    # Counts read just before the next edge of each kind
    last = time[-1] - period
    rises = ckv_rises[ckv_rises < last]
    falls = ckv_falls[ckv_falls < last]
    counts = figures.bits_to_count(sample(time, q, rises + 0.45 * period), vdd)
    errors = figures.sequence_errors(counts)
    # The CN flop holds Q inverted
    captured = figures.bits_to_count(vdd - sample(time, qn, falls + 0.45 * period), vdd)
    expected = figures.bits_to_count(sample(time, q, falls), vdd)
    errors += int(np.count_nonzero(captured != expected))

    ref_rises = figures.crossings(time, refb, half, True)
    if ref_rises.size == 0:
        raise spice.SimulationError("timing run has no REF_B edge")
    output_events = np.concatenate([figures.all_crossings(time, outputs[:, i], half)
                                    for i in range(10)])
    output_events = output_events[output_events > ref_rises[0]]
    settling = np.zeros(output_events.size, dtype=bool)
    for edge in ref_rises:
        settling |= (output_events > edge) & (output_events < edge + SETTLE_TAIL)
    return dict(lag_min=lag.min(), lag_max=lag.max(), settle=settle[1:].max(),
                clock_to_output=clock_to_output[1:].max(), errors=errors,
                held_errors=int(np.count_nonzero(~settling)))


def sample(time, volts, at):
    return np.stack([np.interp(at, time, volts[:, i]) for i in range(volts.shape[1])], axis=-1)


# SWEEP RUNS
# The counter is preset to carry - 1 ahead of P0's first edge, so its second edge makes the
# carry from carry to carry + 1. REF_B walks through the period from 0.5 UI after the first edge in 1 ps steps.
# Besides CR and CN, the dynamic and output nodes of the ten REF flops show when a sample is resolved.
FLOP_NODES = [f"v(xsmp.x{bank}{i}.{node})" for bank in ("cr", "rn") for i in range(5) for node in ("y", "qb")]
SWEEP_VECTORS = (["v(p0)", "v(refb)"] + [f"v(cr{i})" for i in range(5)] + [f"v(cn{i})" for i in range(5)]
                 + FLOP_NODES)
RESOLVE_COLUMNS = slice(2, len(SWEEP_VECTORS))


def positions(ghz):
    period = 1e-9 / ghz
    return period, int(round(period / REF_STEP))


def preset(count):
    # Every node that floats with CKV and REF_B low is held for the operating point, which
    # does not converge otherwise. The CN flop's first node floats when its D is high, and
    # left to the operating point it came out high in a mismatch seed, which lost that bit
    # of CN until the first CKV fall.
    vdd = spice.vdd()
    nodes = []
    for i in range(5):
        high = count >> i & 1
        nodes += [f"v(xcnt.qb{i})={0 if high else vdd:g}",
                  f"v(xsmp.xcr{i}.qb)={vdd:g}", f"v(xsmp.xrn{i}.qb)={vdd:g}", f"v(xsmp.xcn{i}.y)=0",
                  f"v(xsmp.xcn{i}.x)={0 if high else vdd:g}"]
    return ".ic " + " ".join(nodes)


# SHARED START
# Every position runs the same circuit up to its REF edge. One run with REF held low takes the
# counter through P0's edges and writes its whole state, and each group of positions starts
# again from that state just before its first REF edge: every node outside the devices is set
# with .ic, P0 continues as a shifted PWL of the same pulse, and REF moves as before. The
# state is taken at a time point of the shared run, so nothing is interpolated.
GROUP = 8
LEAD = 2e-12
# The OSDI transistors add no gmin, so the operating point needs a shunt on every node.
# 10 GOhm leaks 70 pA, which moves a held node by less than 0.1 V over the window.
# From the preset alone the direct and gmin-stepping solutions report the thermal nodes
# as singular, so the shared run goes straight to source stepping. A restart holds every
# node, and its direct solution converges in a few iterations.
OP_OPTIONS = ".options rshunt=1e10 gminsteps=0 noopiter\n"


# RESTART STEP
# A restart lets the truncation error set its step, up to 3 ps. With a charge tolerance of
# 0.1 fC the error shortens the step at the P0 and REF_B edges. The default 10 fC is more
# than the charge of a node, so the error never acted, the step had to be held to 2 ps, and
# at ff 40 positions still collapsed at the end of a P0 edge and ran again at 1 ps. At
# 0.3 fC some restarts at tt collapse again, and with a 4 ps step a position at ff that
# resumed after its early check put a 3 V spike on REF_B.
RESTART_STEP = 3e-12
RESTART_OPTIONS = ".options rshunt=1e10 chgtol=1e-16\n"


def shared_run(folder, period, carry, stop, step, netlist=None):
    body = circuit(period, 1.0, 1e-9, 10e-9) + OP_OPTIONS + preset((carry - 1) % 32) + "\n"
    control = ["set filetype=ascii", f"tran 0.5p {stop:.6g} 0 {step:.4g}", "write shared.raw"]
    spice.run(deck(body, control, netlist), folder, "shared")
    try:
        names, rows = figures.read_state(Path(folder) / "shared.raw")
    except ValueError as err:
        raise spice.SimulationError(str(err)) from err
    (Path(folder) / "shared.raw").unlink()
    if rows[-1, 0] < stop - 1e-13:
        raise spice.SimulationError(f"{folder}: shared run stopped at {rows[-1, 0]:.4g} s")
    return names, rows


def p0_corners(period):
    """Corner times and levels of the P0 pulse source, up to well past the sweep."""
    edge, vdd = 0.15 * period, spice.vdd()
    high = period / 2 - edge
    corners = [(0.0, 0.0)]
    for cycle in range(4):
        rise = FIRST_EDGE + cycle * period
        corners += [(rise, 0.0), (rise + edge, vdd), (rise + edge + high, vdd),
                    (rise + 2 * edge + high, 0.0)]
    return np.array(corners)


def p0_from(period, shift):
    points = figures.continue_pwl(p0_corners(period), shift)
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def restart_body(period, names, state, shift):
    body = re.sub(r"^vp0 .*$", f"vp0 p0_source 0 {p0_from(period, shift)}",
                  circuit(period, 1.0, 1e-9, 10e-9), flags=re.M)
    # The devices' own nodes (drain, source and thermal) are left to the operating point
    held = [f"{name}={value:.6g}" for name, value in zip(names, state)
            if name.startswith("v(") and "#" not in name]
    return body + RESTART_OPTIONS + "".join(
        ".ic " + " ".join(held[i:i + 8]) + "\n" for i in range(0, len(held), 8))


def sweep_run(folder, ghz, carry, indices, netlist=None, read_after=None, shared=None):
    """Rows of read_positions for the indices, the CKV lag of the shared run in UI, the early
    check time and the shared run. Without read_after the first group runs the whole window
    and sets it. A shared run passed in is used again when it reaches every group's start."""
    period, _ = positions(ghz)
    step = max_step(period)
    folder = Path(folder)
    for old in folder.glob("**/position*.txt"):
        old.unlink()
    groups = figures.runs_of(sorted(indices), GROUP)
    starts = [ref_delay(period, group[0]) - LEAD for group in groups]
    stop = max(starts) + 2 * step
    if shared is not None and shared[1][-1, 0] >= max(starts):
        names, rows = shared
    else:
        try:
            names, rows = shared_run(folder, period, carry, stop, step, netlist)
        except spice.SimulationError as err:
            if "timestep too small" not in str(err).lower():
                raise
            names, rows = shared_run(folder / "retry", period, carry, stop, RETRY_STEP, netlist)
    vdd = spice.vdd()
    shared_rises = figures.crossings(rows[:, 0], rows[:, names.index("v(p0)")], vdd / 2, True)
    ckv_rises = figures.crossings(rows[:, 0], rows[:, names.index("v(ckv)")], vdd / 2, True)
    whole = shared_rises[shared_rises < rows[-1, 0] - period / 2]
    lag = figures.first_delays(whole, ckv_rises, period / 2) / period

    out = []
    for number, (group, start) in enumerate(zip(groups, starts)):
        row = np.nonzero(rows[:, 0] <= start)[0][-1]
        shift = rows[row, 0]
        body = restart_body(period, names, rows[row], shift)
        place = folder / f"group{number:02d}"
        rises = shared_rises[shared_rises <= shift]
        read = group_run(place, body, period, shift, group, rises, read_after, netlist)
        if read_after is None:
            read_after = figures.check_time([entry[5] for entry in read], READ_MARGIN)
        out += read
    return dict(rows=sorted(out), lag=lag, read_after=read_after, shared=(names, rows))


def group_run(folder, body, period, shift, indices, rises, read_after=None, netlist=None):
    try:
        spice.run(deck(body, sweep_control(period, RESTART_STEP, indices, shift, read_after), netlist),
                  folder, "sweep")
        done = indices
    except spice.SimulationError as err:
        if "timestep too small" not in str(err).lower():
            raise
        done = [index for index in indices if complete(folder, period, index, shift, read_after)]
        again = [index for index in indices if index not in done]
        if not again:
            raise
        retry = Path(folder) / "retry"
        spice.run(deck(body, sweep_control(period, RETRY_STEP, again, shift, read_after), netlist),
                  retry, "sweep")
        return (read_positions(folder, period, done, shift, rises, read_after)
                + read_positions(retry, period, again, shift, rises, read_after))
    return read_positions(folder, period, done, shift, rises, read_after)


# EARLY READ
# The first group of every sweep runs the whole window, SETTLE_TAIL after the expected REF_B
# edge. The latest time at which one of its CR, CN or REF flop nodes is still away from a rail,
# counted from the REF source edge and plus READ_MARGIN, is when later groups check their
# positions. A position whose nodes are then all within 10 % of a rail is read there, and any
# other resumes to the whole window. The transient's own stop lies beyond both, because a
# short tstop makes ngspice start with a step a tenth as long, two more time points a position.
READ_MARGIN = 4e-12
RAIL_BAND = 0.1


def resolved_test(vdd):
    """ngspice expression counting the sweep's flop and output nodes at a rail at the last point."""
    # 1 uV inside the band, so that the rounding of wrdata cannot move a node out of it
    half, reach = vdd / 2, (0.5 - RAIL_BAND) * vdd + 1e-6
    return " + ".join(f"(abs({vector}[n] - {half:.6g}) gt {reach:.6g})"
                      for vector in SWEEP_VECTORS[RESOLVE_COLUMNS])


def sweep_control(period, step, indices, shift=0.0, read_after=None):
    vdd = spice.vdd()
    count = len(SWEEP_VECTORS[RESOLVE_COLUMNS])
    control = []
    for index in indices:
        delay = ref_delay(period, index)
        short = short_stop(period, index, read_after)
        full = full_stop(period, index) - shift
        control += [f"alter @vref[pulse] = [ 0 {vdd:g} {delay - shift:.6g} 20p 20p 1n 10n ]"]
        if short is None:
            control += [f"stop when time > {full:.6g}", f"tran 20p {2 * full:.6g} 0 {step:.4g}"]
        else:
            control += [f"stop when time > {short - shift:.6g}",
                        f"tran 20p {2 * full:.6g} 0 {step:.4g}",
                        "let n = length(time) - 1",
                        f"let resolved = {resolved_test(vdd)}",
                        f"if resolved lt {count}",
                        "delete all",
                        f"stop when time > {full:.6g}",
                        "resume",
                        "end"]
        control += ["delete all",
                    f"wrdata position{index}.txt " + " ".join(SWEEP_VECTORS),
                    "destroy all"]
    return control


def ref_delay(period, index):
    return FIRST_EDGE + 0.5 * period - REF_DELAY_GUESS + index * REF_STEP


def short_stop(period, index, read_after):
    """Early check time of a position, None when it runs the whole window."""
    if read_after is None or read_after >= REF_DELAY_GUESS + SETTLE_TAIL:
        return None
    return ref_delay(period, index) + read_after


def full_stop(period, index):
    return ref_delay(period, index) + REF_DELAY_GUESS + SETTLE_TAIL


def complete(folder, period, index, shift=0.0, read_after=None):
    """A position whose transient reached a point where it may be read."""
    path = Path(folder) / f"position{index}.txt"
    if not path.exists():
        return False
    time, data = spice.read_wrdata(path, len(SWEEP_VECTORS))
    short = short_stop(period, index, read_after)
    return figures.read_kind(time + shift, data[:, RESOLVE_COLUMNS], short, full_stop(period, index),
                             spice.vdd(), RAIL_BAND) is not None


def read_positions(folder, period, indices, shift=0.0, earlier_rises=(), read_after=None):
    """(index, theta, CR, CN, read, settle) of every position.

    read is 'short' or 'full', and settle is the time from the REF source edge until every
    resolve node stays at a rail (None when one is away from its rails at the end). P0 edges
    before the restart come from the shared run.
    """
    vdd = spice.vdd()
    rows = []
    for index in indices:
        time, data = spice.read_wrdata(Path(folder) / f"position{index}.txt", len(SWEEP_VECTORS))
        time = time + shift
        read = figures.read_kind(time, data[:, RESOLVE_COLUMNS], short_stop(period, index, read_after),
                                 full_stop(period, index), vdd, RAIL_BAND)
        if read is None:
            raise spice.SimulationError(f"{folder}: position {index} stopped at {time[-1]:.4g} s, "
                                        "unresolved and short of its window")
        try:
            settle = figures.settle_time(time, data[:, RESOLVE_COLUMNS], vdd, RAIL_BAND) - ref_delay(period, index)
        except figures.Unsettled:
            settle = None
        p0_rises = np.concatenate([np.asarray(earlier_rises, dtype=float),
                                   figures.crossings(time, data[:, 0], vdd / 2, True)])
        ref = figures.crossings(time, data[:, 1], vdd / 2, True)
        if ref.size != 1 or p0_rises.size == 0 or p0_rises[0] > ref[0]:
            raise spice.SimulationError(f"{folder}: position {index} has no usable P0 or REF_B edge")
        theta = (ref[0] - p0_rises[p0_rises < ref[0]][-1]) / period
        use_cr = figures.LOW_CODES <= figures.tdc_codes([theta % 1.0])[0] < figures.HIGH_CODES
        try:
            cr = figures.bits_to_count(data[-1, 2:7], vdd, strict=use_cr)
            cn = figures.bits_to_count(data[-1, 7:12], vdd, strict=not use_cr)
        except ValueError as err:
            raise spice.SimulationError(f"{folder}: position {index}: {err}") from err
        rows.append((index, theta, cr, cn, read, settle))
    return rows


def sweep_errors(rows, carry, record):
    rows = sorted(rows)
    figures.write_sweep(record, [row[1] for row in rows], [row[2] for row in rows],
                        [row[3] for row in rows])
    theta, cr, cn = figures.load_sweep(record)
    k = figures.tdc_codes(theta)
    seen = set(figures.select_count(k, cr, cn).tolist())
    if not {carry, (carry + 1) % 32} <= seen:
        raise spice.SimulationError(f"sweep for carry {carry} saw counts {sorted(seen)}")
    return figures.count_errors(k, cr, cn), figures.switch_margins(theta, cr, cn)


# SEED RUNS
# Every FinFET of our own cells gets a fixed-seed threshold shift, and each seed runs REF
# only through windows around the positions where CR or CN changes in the nominal sweep of
# the same corner. A window end that differs from the nominal sweep widens its window
# for another round, so every change of a seed lies inside the positions it ran.
SEEDS = range(1, 11)
SEED_SWEEPS = ((3.2, 15), (4.8, 15), (4.8, 31))
SEED_WIDTH = 2
WIDEN = 2
WIDEN_ROUNDS = 4
# Seed positions sit where a flop resolves late, and there a paused check that resumes
# costs more than running the whole window, so they run it without a check.
WHOLE_WINDOW = REF_DELAY_GUESS + SETTLE_TAIL


def seed_sweep(folder, ghz, carry, seed, nominal):
    nominal_cr = np.array([row[2] for row in nominal])
    nominal_cn = np.array([row[3] for row in nominal])
    if [row[0] for row in nominal] != list(range(len(nominal))):
        raise spice.SimulationError(f"nominal sweep {tag(ghz)} carry {carry} is not complete")
    netlist = seed_netlist(seed)
    todo = figures.change_windows(nominal_cr, nominal_cn, SEED_WIDTH)
    rows, shared, lag = [], None, None
    for number in range(WIDEN_ROUNDS + 1):
        result = sweep_run(Path(folder) / f"round{number}", ghz, carry, todo, netlist, WHOLE_WINDOW, shared)
        rows = sorted(rows + result["rows"])
        shared = result["shared"]
        lag = result["lag"] if lag is None else lag
        escaped = figures.escaped_ends([row[0] for row in rows], [row[2] for row in rows],
                                       [row[3] for row in rows], nominal_cr, nominal_cn)
        todo = figures.widen([row[0] for row in rows], escaped, WIDEN, len(nominal))
        if not todo or number == WIDEN_ROUNDS:
            break
    return dict(rows=rows, lag=lag, escapes=len(escaped))


def seed_figures(result, carry, record):
    rows = result["rows"]
    figures.write_sweep(record, [row[1] for row in rows], [row[2] for row in rows],
                        [row[3] for row in rows])
    theta, cr, cn = figures.load_sweep(record)
    seen = set(figures.select_count(figures.tdc_codes(theta), cr, cn).tolist())
    if not {carry, (carry + 1) % 32} <= seen:
        raise spice.SimulationError(f"{record}: saw counts {sorted(seen)}")
    return figures.gapped_count_errors(theta, cr, cn), figures.switch_margins(theta, cr, cn)


def nominal_record(folder, ghz, carry):
    """Nominal rows of an earlier run of the bench, for a run of the seeds alone."""
    theta, cr, cn = figures.load_sweep(Path(folder) / f"sweep_{tag(ghz)}_carry{carry}.csv")
    return dict(rows=[(index, *row) for index, row in enumerate(zip(theta, cr, cn))])


def report_seeds(root, results, seeds, delay_ps):
    total = escapes = count = 0
    least, lags = {}, {}
    for ghz, carry in SEED_SWEEPS:
        errors = 0
        for seed in seeds:
            result = results[("seed", ghz, carry, seed)]
            found, margins = seed_figures(result, carry, root / f"seed{seed}_{tag(ghz)}_carry{carry}.csv")
            errors += found
            escapes += result["escapes"]
            count += len(result["rows"])
            lags.setdefault(ghz, []).extend(result["lag"])
            for name, value in margins.items():
                key = (name, ghz)
                least[key] = min(value, least.get(key, value))
        total += errors
        print(f"count_errors_seeds_{tag(ghz)}_carry{carry} = {errors}")
    print(f"count_errors_seeds = {total}")
    print(f"seeds = {len(seeds)}")
    print(f"seed_positions = {count}")
    print(f"seed_window_escapes = {escapes}")
    for (name, ghz), value in sorted(least.items(), key=lambda item: (item[0][1], item[0][0])):
        print(f"seed_margin_{name}_ui_{tag(ghz)} = {value:.4f}")
    print(f"seed_margin_ui = {min(least.values()):.4f}")
    product, lowest = figures.least_product_margins(least, delay_ps)
    for (name, ghz), value in sorted(product.items(), key=lambda item: (item[0][1], item[0][0])):
        print(f"seed_margin_product_{name}_ui_{tag(ghz)} = {value:.4f}")
    print(f"seed_product_margin_ui = {lowest:.4f}")
    for ghz, values in sorted(lags.items()):
        print(f"seed_ckv_lag_min_ui_{tag(ghz)} = {min(values):.4f}")
        print(f"seed_ckv_lag_max_ui_{tag(ghz)} = {max(values):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--workers", type=int, default=min(4, len(os.sched_getaffinity(0))))
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--nominal", default=None,
                        help="run the seeds alone on the sweep records of an earlier run in this folder")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    entry = figures.aperture_entry(corner, os.environ.get("SIGNOFF_PROCESS"))
    delay_ps = figures.APERTURE_PS[entry]
    root = Path(args.folder or os.environ.get("SIGNOFF_DIR") or f"build/sampler/{corner}")
    seeds = list(SEEDS)[:args.seeds]

    timing_ghz = list(SWEEP_GHZ) + ([FMAX_GHZ[corner]] if corner in FMAX_GHZ else [])
    start, cpu = clock.time(), os.times()
    jobs, seed_jobs = {}, {}

    def queue_seeds(pool, ghz, carry, nominal):
        for seed in seeds:
            folder = root / f"seed{seed}_{tag(ghz)}_carry{carry}"
            seed_jobs[("seed", ghz, carry, seed)] = pool.submit(
                seed_sweep, folder, ghz, carry, seed, nominal["rows"])

    # Longest first, so that no worker is left alone with a whole sweep at the end. The seeds
    # of a sweep are queued once its nominal sweep has given their windows.
    with ThreadPoolExecutor(args.workers) as pool:
        if args.nominal:
            for ghz, carry in SEED_SWEEPS:
                queue_seeds(pool, ghz, carry, nominal_record(args.nominal, ghz, carry))
        else:
            for ghz in SWEEP_GHZ:
                _, count = positions(ghz)
                for carry in CARRIES:
                    folder = root / f"sweep_{tag(ghz)}_carry{carry}"
                    jobs[(ghz, carry)] = pool.submit(sweep_run, folder, ghz, carry, list(range(count)))
            for ghz in timing_ghz:
                jobs[("timing", ghz)] = pool.submit(timing_run, root / f"timing_{tag(ghz)}", ghz)
            for done in as_completed(list(jobs.values())):
                key = next(key for key, job in jobs.items() if job is done)
                if key in SEED_SWEEPS:
                    queue_seeds(pool, *key, done.result())
        results = {key: job.result() for key, job in jobs.items()}
        results.update({key: job.result() for key, job in seed_jobs.items()})

    print(f"note: the tdc decision delay after REF_B is not simulated and comes from the {entry} "
          "column of Ring-phase TDC and reference buffer, Measured figures")
    print(f"tdc_delay_ps = {delay_ps:.1f}")
    for ghz in SWEEP_GHZ:
        print(f"tdc_delay_ui_{tag(ghz)} = {figures.aperture_ui(delay_ps, ghz):.4f}")
    if not args.nominal:
        report_nominal(root, results, timing_ghz, delay_ps)
    if seeds:
        report_seeds(root, results, seeds, delay_ps)
    end = os.times()
    print(f"wall_s = {clock.time() - start:.1f}")
    print(f"cpu_minutes = {(end.children_user - cpu.children_user + end.user - cpu.user) / 60:.2f}")


def report_nominal(root, results, timing_ghz, delay_ps):
    print("note: the TDC code k is taken from the REF_B phase measured against P0, "
          "and the tdc's samplers are not simulated")
    total = 0
    everywhere = {}
    for ghz in SWEEP_GHZ:
        least = {}
        for carry in CARRIES:
            rows = results[(ghz, carry)]["rows"]
            errors, margins = sweep_errors(rows, carry, root / f"sweep_{tag(ghz)}_carry{carry}.csv")
            total += errors
            print(f"count_errors_{tag(ghz)}_carry{carry} = {errors}")
            for name, value in margins.items():
                least[name] = min(value, least.get(name, value))
        for name, value in least.items():
            print(f"margin_{name}_ui_{tag(ghz)} = {value:.4f}")
            everywhere[(name, ghz)] = value
    product, lowest = figures.least_product_margins(everywhere, delay_ps)
    for (name, ghz), value in product.items():
        print(f"margin_product_{name}_ui_{tag(ghz)} = {value:.4f}")
    print(f"product_margin_ui = {lowest:.4f}")
    print(f"count_errors = {total}")
    rows = [row for key, result in results.items() if key[0] not in ("timing", "seed")
            for row in result["rows"]]
    print(f"sweep_positions = {len(rows)}")
    print(f"sweep_positions_full_window = {sum(row[4] == 'full' for row in rows)}")
    held = 0
    for ghz in timing_ghz:
        timing = results[("timing", ghz)]
        name = tag(ghz)
        print(f"ckv_lag_min_ui_{name} = {timing['lag_min']:.4f}")
        print(f"ckv_lag_max_ui_{name} = {timing['lag_max']:.4f}")
        print(f"counter_settle_ui_{name} = {timing['settle']:.4f}")
        print(f"cn_clock_to_output_ui_{name} = {timing['clock_to_output']:.4f}")
        print(f"counter_errors_{name} = {timing['errors']}")
        held += timing["held_errors"]
    print(f"held_errors = {held}")


if __name__ == "__main__":
    main()
