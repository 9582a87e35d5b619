"""Block runs of the model bench: the ring in its loop context, kicked, pulled and frozen."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mystic_tick import noise, spice

ROOT = spice.ROOT
F_REF = 250e6
CELLS = ["dco", "ckv_buffer", "tspc_counter", "counter_sampler", "tdc", "ref_buffer",
         "out_buffer", "INVx1_ASAP7_75t_R"]
RING = 5
RING_NODES = [f"P_{i}" for i in range(RING)]

# RUN SETTINGS
STEPS_PER_PERIOD = 100  # the 3 ps cap holds down to 3.3 GHz
MAX_STEP = 3e-12  # at 5.6 ps the ring runs stopped at tt on a collapsed step, in trap and gear
SETTLE = 0.4e-9
KICKS = 20
KICK_SPACING = 1.382  # periods; a golden-ratio step spreads the kick phases evenly
KICK_CHARGE = 1.6e-15  # about 5 % of the node charge swing of the 48-fin ring
KICK_RAMP = 0.5e-12
KICK_FLAT = 1.0e-12
REF_EDGE = 25e-12
REF_SOURCE_OHMS = 50
PULL_LEAD = 1  # periods from SETTLE to the REF rising edge
PULL_TAIL = 1e-9  # after the REF falling edge; the ring settles within 0.3 ns of it
BIAS_POINTS = 40
# The sweep reaches past the sixth harmonic of the fastest preset, where the ISF is weighed
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 4e10, 4
LINE_BIAS_POINTS = 2  # of the BIAS_POINTS, evenly spread
TUNE_STEP = 5e-3  # V on a driver group's rail
TUNE_RAMP = 5e-12
TUNE_SETTLE = 1.5  # periods from a rail step to the first crossing that counts
TUNE_MEASURE = 2.0  # periods
PIN_LOAD = "0.6f"  # logic input pin on every T, CR and CN line
BREAK_SPACING = 2e-12
BREAK_SPAN = 80e-12  # from the start of a REF edge, past the REF_B edge into the tdc


# DECKS
def analog_top():
    """The analog top's body flattened to the top level, with bus nets renamed P_0 and so on."""
    text = (ROOT / "spice" / "mystic_tick_analog.spice").read_text()
    match = re.search(r"^\.subckt\s+mystic_tick_analog\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("spice/mystic_tick_analog.spice: no mystic_tick_analog subckt")
    lines = match.group(1).strip("\n").splitlines()
    while lines and lines[0].startswith("+"):
        lines.pop(0)  # the port list's continuation lines
    return re.sub(r"\b([A-Za-z]+)\[(\d+)\]", r"\1_\2", "\n".join(lines))


def context_lines(band, fine_count, ref_source):
    """Supply, codes, REF through its source resistance, and the loads of the top's outputs."""
    if not (0 <= band < 128 and 0 <= fine_count <= 64):
        raise ValueError(f"code out of range: band {band}, fine {fine_count}")
    lines = [
        spice.header_text(),
        spice.netlist_text(CELLS),
        analog_top(),
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        ref_source,
        f"rref ref_source REF_IN {REF_SOURCE_OHMS}",
        "ven EN 0 {vdd}",
        "cclk CLK_OUT 0 {50f*cap_scale}",
    ]
    lines += [f"vfc{i} FC_{i} 0 {{vdd*{band >> i & 1}}}" for i in range(7)]
    lines += [f"vff{j} FF_{j} 0 {{vdd*{int(j < fine_count)}}}" for j in range(64)]
    pins = [f"T_{i}" for i in range(10)] + [f"CR_{i}" for i in range(5)] + [f"CN_{i}" for i in range(5)]
    lines += [f"cpin_{n} {n} 0 {{{PIN_LOAD}*cap_scale}}" for n in pins]
    nets = ["REF_IN", "REF_B", "EN"] + pins + [f"FC_{i}" for i in range(7)] + [f"FF_{j}" for j in range(64)]
    lines += [f"cw_{n} {n} 0 {{cwire*cap_scale}}" for n in nets]
    return lines


def subckt_lines(netlist, name):
    """The lines of a subckt, continuation lines joined, from .subckt to .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", netlist)
    if not match:
        raise spice.SimulationError(f"netlist has no {name} subckt")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(top, name):
    """Nodes and cell of an instance of the flattened top, and the span of its lines."""
    lines = top.splitlines()
    for first, line in enumerate(lines):
        if line.split()[:1] == [name]:
            last = first
            while last + 1 < len(lines) and lines[last + 1].startswith("+"):
                last += 1
            tokens = " ".join([line] + [text[1:] for text in lines[first + 1:last + 1]]).split()
            return tokens[1:-1], tokens[-1], (first, last)
    raise spice.SimulationError(f"analog top: no instance {name}")


def rewired(top, name, nodes, cell):
    """The top with an instance's nodes and cell replaced."""
    lines = top.splitlines()
    _, _, (first, last) = instance(top, name)
    lines[first:last + 1] = [" ".join([name, *nodes, cell])]
    return "\n".join(lines)


# CONTROL LINES
def line_drivers(netlist):
    """The dco's control-line drivers: instance, cell, the code bit it takes (("FC", b) or
    ("FF", j)) and the line it drives. The cell is whatever the netlist places."""
    lines = subckt_lines(netlist, "dco")
    ports = lines[0].split()[2:]
    bit_name = re.compile(r"(FC|FF)\[(\d+)\]")
    drivers = []
    for line in lines[1:]:
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0][0] not in "Xx":
            continue
        nodes, cell = fields[1:-1], fields[-1]
        bits = [bit_name.fullmatch(node) for node in nodes if bit_name.fullmatch(node)]
        if not bits:
            continue
        rest = [node for node in nodes if node not in ("VDD", "VSS") and not bit_name.fullmatch(node)]
        if len(bits) != 1 or len(rest) != 1 or "VDD" not in nodes or "VSS" not in nodes:
            raise spice.SimulationError(f"dco driver {fields[0]}: expected one code bit, one line "
                                        f"and both rails, found {' '.join(nodes)}")
        drivers.append(dict(instance=fields[0], cell=cell, bit=(bits[0].group(1), int(bits[0].group(2))),
                            line=rest[0]))
    inputs = sorted(f"{kind}[{index}]" for kind, index in (driver["bit"] for driver in drivers))
    expected = sorted(port for port in ports if bit_name.fullmatch(port))
    if inputs != expected:
        raise spice.SimulationError(f"dco: {len(inputs)} line drivers on {len(expected)} code "
                                    "inputs, one each expected")
    return drivers


def line_groups(drivers, band, fine_count):
    """Driver groups at a code: each coarse bit alone, because the weights differ, and the fine
    lines by state. A group is on when its input is high and so its lines are low."""
    if not (0 <= band < 128 and 0 <= fine_count <= 64):
        raise ValueError(f"code out of range: band {band}, fine {fine_count}")
    groups = {}
    for driver in sorted(drivers, key=lambda driver: driver["bit"]):
        kind, index = driver["bit"]
        if kind == "FC":
            on = bool(band >> index & 1)
            name = f"fc{index}"
        else:
            on = index < fine_count
            name = "ff_on" if on else "ff_off"
        groups.setdefault(name, dict(name=name, on=on, drivers=[]))["drivers"].append(driver)
    return list(groups.values())


def tuned_dco(netlist, groups):
    """The dco as dco_tuned, with each driver group on a rail of its own (port TUNE_<group>
    after the dco's ports). The rail replaces VSS for a group that holds its lines low and VDD
    for one that holds them high."""
    lines = subckt_lines(netlist, "dco")
    rails = {driver["instance"]: (group["name"], "VSS" if group["on"] else "VDD")
             for group in groups for driver in group["drivers"]}
    header = lines[0].split()
    text = [" ".join([header[0], "dco_tuned", *header[2:], *(f"TUNE_{g['name']}" for g in groups)])]
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0] in rails:
            name, rail = rails.pop(fields[0])
            fields = [f"TUNE_{name}" if field == rail else field for field in fields]
            line = " ".join(fields)
        text.append(line)
    if rails:
        raise spice.SimulationError(f"dco: drivers {', '.join(sorted(rails))} not found")
    return "\n".join(text)


def rail_step(group):
    """Signed step of a group's rail: up from VSS for lines held low, down from VDD otherwise."""
    return TUNE_STEP if group["on"] else -TUNE_STEP


def tuning_lines(top, netlist, groups, steps):
    """The top's dco replaced by dco_tuned, and the rail of each (group, start, stop) in steps
    moved TUNE_STEP towards mid-rail from start to stop."""
    nodes, cell, _ = instance(top, "xdco")
    if cell != "dco":
        raise spice.SimulationError(f"analog top: xdco is a {cell}, not the dco")
    lines = [rewired(top, "xdco", nodes + [f"TUNE_{group['name']}" for group in groups], "dco_tuned"),
             tuned_dco(netlist, groups)]
    windows = {group["name"]: (start, stop) for group, start, stop in steps}
    for group in groups:
        step = rail_step(group)
        base, moved = ("0", f"{step:g}") if group["on"] else ("{vdd}", f"{{vdd{step:+g}}}")
        source = f"vtune_{group['name']} TUNE_{group['name']} 0"
        if group["name"] not in windows:
            lines.append(f"{source} {base}")
            continue
        start, stop = windows[group["name"]]
        lines.append(f"{source} pwl(0 {base} {start:.6e} {base} {start + TUNE_RAMP:.6e} {moved} "
                     f"{stop:.6e} {moved} {stop + TUNE_RAMP:.6e} {base})")
    return lines


def breakpoint_lines(starts):
    """Step breakpoints every BREAK_SPACING for BREAK_SPAN after each start time."""
    starts = sorted(starts)
    if not starts or starts[0] <= 0 or np.any(np.diff(starts) <= BREAK_SPAN):
        raise ValueError("breakpoint windows must start after zero and must not overlap")
    corners = round(BREAK_SPAN / BREAK_SPACING)
    return spice.breakpoint_lines(start + k * BREAK_SPACING for start in starts for k in range(corners + 1))


def dco_netlist():
    return spice.expand(spice.netlist_text(["dco"]))


def own_supply(top, netlist):
    """The top with the dco's VDD on VDD_DCO, so that its supply current can be read."""
    nodes, cell, _ = instance(top, "xdco")
    ports = subckt_lines(netlist, cell)[0].split()[2:]
    if len(nodes) != len(ports) or "VDD" not in ports:
        raise spice.SimulationError(f"analog top: xdco has {len(nodes)} nodes for {len(ports)} ports")
    nodes[ports.index("VDD")] = "VDD_DCO"
    return rewired(top, "xdco", nodes, cell)


def ring_deck(band, fine_count, t_end, step, kicks=(), ref_edges=None, breakpoints=False,
              tuning=None):
    """Transient of the loaded ring, the dco on its own supply. kicks are start times of
    charge kicks into P_0; ref_edges is (rise, fall) of REF_IN, or None for REF held low.
    breakpoints holds the step short through each REF edge. tuning is (groups, steps) of
    tuning_lines, and the run then also writes the voltage of every control line."""
    if ref_edges is None:
        ref = "vref ref_source 0 0"
    else:
        rise, fall = ref_edges
        ref = (f"vref ref_source 0 pwl(0 0 {rise:.6e} 0 {rise + REF_EDGE:.6e} {{vdd}} "
               f"{fall:.6e} {{vdd}} {fall + REF_EDGE:.6e} 0)")
    lines = [f"* ring of the analog top, band {band}, {fine_count} fine units"]
    lines += context_lines(band, fine_count, ref)
    netlist = dco_netlist()
    top = own_supply(analog_top(), netlist)
    where = lines.index(analog_top())
    lines[where:where + 1] = tuning_lines(top, netlist, *tuning) if tuning else [top]
    lines.append("vdco VDD_DCO 0 {vdd}")
    if breakpoints and ref_edges is not None:
        lines += breakpoint_lines(ref_edges)

    if kicks:
        current = KICK_CHARGE / (KICK_RAMP + KICK_FLAT)
        points = ["0 0"]
        for start in kicks:
            points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {current:.6e}",
                       f"{start + KICK_RAMP + KICK_FLAT:.6e} {current:.6e}",
                       f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
        # A probe current into P_0: it stands for a noise charge, not for a block
        lines.append("ikick 0 P_0 pwl(" + " ".join(points) + ")")

    vectors = [f"v(P_{i})" for i in range(RING)] + ["i(vdco)"]
    if tuning:
        vectors += [f"v(xdco.{driver['line']})" for group in tuning[0] for driver in group["drivers"]]
    vdd = spice.vdd()
    lines += [
        f".ic v(P_0)=0 v(P_1)={vdd} v(P_2)=0 v(P_3)={vdd} v(P_4)={vdd / 2}",
        ".options method=trap",
        ".save " + " ".join(vectors),
        f".tran {step:.4g} {t_end:.6g} 0 {step:.4g} uic",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata ring.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def hold_lines(bias, sense):
    """Sources that hold the ring nodes at the first row of bias, the one on sense with an AC
    input, and the current through it as the voltage of node sense (1 V per A)."""
    lines = [f"vhold{i} {node} 0 dc {bias[0, i]:.5f}" + (" ac 1" if node == sense else "")
             for i, node in enumerate(RING_NODES)]
    return lines + [f"hsense sense 0 vhold{RING_NODES.index(sense)} 1"]


# The counter and its samplers hang from CKV, two stages behind the ckv_buffer. Left out, they
# moved the noise into P_0 by less than 1e-5.
NOISE_LEFT_OUT = ("tspc_counter", "counter_sampler")
# With the ring held, the first operating-point iteration meets a singular matrix at the
# varactors' internal nodes, so stepping starts at once. ngspice's KLU breaks .noise.
NOISE_OPTIONS = ".options sparse noopiter"
# An operating point from a 1 ns transient of the held circuit in 10 ps steps. In the analog
# top it took about 1 s a point and matched stepped points within 0.1 % up to 10 GHz, where
# gmin stepping took about 2 s and failed at 2 of 40 points at ff after 130 s each, and
# source stepping alone ran on for half an hour at ff.
OPTRAN = "optran 0 0 0 10p 1n 0"
NOISE_TIMEOUT = 900


def check_bias(bias):
    bias = np.asarray(bias, dtype=float)
    if bias.ndim != 2 or bias.shape[1] != RING or bias.shape[0] < 1:
        raise ValueError(f"bias must hold the {RING} ring nodes a point")
    if not np.all(np.isfinite(bias)):
        raise ValueError("bias holds a NaN or an infinity")
    return bias


def noise_top(top):
    """The top less the blocks of NOISE_LEFT_OUT, and the nets that only those blocks held.
    A block left out must not touch a ring node."""
    lines = top.splitlines()
    removed, kept = set(), set()
    for name in [line.split()[0] for line in lines if line[:1] in ("x", "X")]:
        nodes, cell, (first, last) = instance("\n".join(lines), name)
        if cell not in NOISE_LEFT_OUT:
            kept.update(nodes)
            continue
        if set(nodes) & set(RING_NODES):
            raise spice.SimulationError(f"analog top: {name} ({cell}) sits on a ring node")
        removed.update(nodes)
        del lines[first:last + 1]
    if not removed:
        raise spice.SimulationError(f"analog top: none of {', '.join(NOISE_LEFT_OUT)} found")
    orphans = removed - kept
    lines = [line for line in lines if not is_load_on(line, orphans)]
    return "\n".join(lines), orphans


def is_load_on(line, nets):
    """True for a capacitor line whose first node is one of nets."""
    fields = line.split()
    return len(fields) >= 3 and fields[0][0] in "cC" and fields[1] in nets


def noise_control(points, optran=False):
    """Control section of a noise deck. Each point is (the hold sources' volts, output, file):
    one .noise with its spectrum written to file. Every plot goes after each point, so a point
    whose operating point fails writes no file. With optran the operating point comes from a
    transient of the held circuit (OPTRAN), else from gmin and then source stepping."""
    lines = [".control", "set wr_singlescale"] + ([OPTRAN] if optran else [])
    for volts, output, name in points:
        lines += [f"alter vhold{i} dc = {value:.5f}" for i, value in enumerate(volts)]
        lines += [f"noise {output} vhold0 dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot previous", f"wrdata {name} onoise_spectrum", "destroy all"]
    return lines + [".endc", ".end", ""]


def noise_deck(band, fine_count, bias, rows=None, optran=False):
    """The analog top at the code, its ring nodes frozen at each row of bias (P_0 to P_4,
    volts), or at the rows listed: the noise current into P_0, one-sided, in noise_<row>.txt.

    Every device on P_0 is in: the ring stages, the banks with their lines and drivers, the
    tdc samplers and servo inputs, the buffer inputs, and what lies behind them. A device that
    drives another ring node sends its noise into that node's source, where P_0's own copy of
    it is counted.
    """
    bias = check_bias(bias)
    rows = range(len(bias)) if rows is None else rows
    lines = context_lines(band, fine_count, "vref ref_source 0 0")
    top, orphans = noise_top(analog_top())
    lines[lines.index(analog_top())] = top
    lines = [line for line in lines if not is_load_on(line, orphans)]
    lines = ["* analog top frozen at points of the ring's cycle, noise into P_0"] + lines
    lines += hold_lines(bias, "P_0") + [NOISE_OPTIONS]
    lines += noise_control([(bias[n], "v(sense)", f"noise_{n}.txt") for n in rows], optran)
    return "\n".join(lines)


def line_noise_deck(netlist, band, fine_count, bias, lines_to_sense, jobs=None, optran=False):
    """The dco alone at the code, its ring nodes held at each row of bias: the noise voltage
    on each control line in lines_to_sense, one-sided, in line_<row>_<line>.txt. jobs lists
    the (row, line) numbers to run, all by default. The held ring nodes end every line's load,
    so nothing outside the dco reaches the lines."""
    bias = check_bias(bias)
    if jobs is None:
        jobs = [(n, k) for n in range(len(bias)) for k in range(len(lines_to_sense))]
    ports = subckt_lines(netlist, "dco")[0].split()[2:]
    nodes = []
    for port in ports:
        match = re.fullmatch(r"(FC|FF|P)\[(\d+)\]", port)
        if port in ("VDD", "VSS"):
            nodes.append("VDD" if port == "VDD" else "0")
        elif match:
            nodes.append(f"{match.group(1)}_{match.group(2)}")
        else:
            raise spice.SimulationError(f"dco port {port}: not a supply, code bit or ring node")
    lines = ["* dco with its ring nodes held, noise on its control lines", spice.header_text(),
             netlist, "vdd VDD 0 {vdd}"]
    lines += [f"vfc{i} FC_{i} 0 {{vdd*{band >> i & 1}}}" for i in range(7)]
    lines += [f"vff{j} FF_{j} 0 {{vdd*{int(j < fine_count)}}}" for j in range(64)]
    lines += ["xdco " + " ".join(nodes) + " dco"]
    lines += hold_lines(bias, "P_0")[:-1] + [NOISE_OPTIONS]
    lines += noise_control([(bias[n], f"v(xdco.{lines_to_sense[k]})", f"line_{n}_{k}.txt")
                            for n, k in jobs], optran)
    return "\n".join(lines)


# RUNS
def tuning_schedule(groups, first, period):
    """(group, start, stop) of each group's rail step, one group after another from first, and
    the window of each in which its gain is measured."""
    length = (TUNE_SETTLE + TUNE_MEASURE) * period
    steps, windows = [], []
    for n, group in enumerate(groups):
        start = first + n * length
        steps.append((group, start, start + length))
        windows.append((start + TUNE_SETTLE * period, start + length))
    return steps, windows


def ring_runs(band, fine_count, f_guess, folder, workers=2):
    """Reference, kicked, pulled and tuned transients of the loaded ring, all from the same start.

    The kicked run holds REF low and puts KICKS charge kicks into P_0. The pulled run has no
    kicks and one REF pulse, rising edge first, and ends PULL_TAIL after its falling edge.
    The tuned run moves the rail of one control-line driver group after another, from the
    first kick's time on. The reference run has none of these and ends with the pulled run.
    The kicked and tuned runs are longer, and noise continues the reference's settled
    crossings past its end.
    """
    folder = Path(folder)
    period = 1 / f_guess
    step = min(MAX_STEP, period / STEPS_PER_PERIOD)
    kicks = [SETTLE + (n + 1) * KICK_SPACING * period for n in range(KICKS)]
    kicked_end = kicks[-1] + KICK_SPACING * period
    rise = SETTLE + PULL_LEAD * period
    fall = rise + 0.5 / F_REF
    pulled_end = fall + PULL_TAIL
    groups = line_groups(line_drivers(dco_netlist()), band, fine_count)
    steps, windows = tuning_schedule(groups, kicks[0], period)
    lines = [driver["line"] for group in groups for driver in group["drivers"]]

    settings = {
        "reference": dict(t_end=pulled_end),
        "kicked": dict(t_end=kicked_end, kicks=kicks),
        "pulled": dict(t_end=pulled_end, ref_edges=(rise, fall)),
        "tuned": dict(t_end=windows[-1][1] + 0.5 * period, tuning=(groups, steps)),
    }

    def run(name, tight=False, breakpoints=False):
        deck = ring_deck(band, fine_count, step=step, breakpoints=breakpoints, **settings[name])
        spice.run(spice.tightened(deck) if tight else deck, folder / name, "ring")
        extra = len(lines) if name == "tuned" else 0
        return spice.read_wrdata(folder / name / "ring.txt", RING + 1 + extra)

    def attempt(name, **options):
        try:
            return run(name, **options)
        except spice.SimulationError as error:
            if not spice.collapsed(error):
                raise
            return error

    # A pulled run that stops on a collapsed step at a REF edge is repeated alone with
    # breakpoints through the edges. Should a run still collapse, all four are repeated with a
    # tight charge tolerance, because it moves the ring period by about 0.1 % and the figures
    # compare the runs with each other.
    with ThreadPoolExecutor(max(1, workers)) as pool:
        results = dict(zip(settings, pool.map(attempt, settings)))
        breakpoints = isinstance(results["pulled"], spice.SimulationError)
        if breakpoints:
            results["pulled"] = attempt("pulled", breakpoints=True)
        tight = any(isinstance(result, spice.SimulationError) for result in results.values())
        if tight:
            results = dict(zip(settings, pool.map(
                lambda name: run(name, tight=True, breakpoints=breakpoints), settings)))
    waves = {name: (time_s, data[:, :RING]) for name, (time_s, data) in results.items()}
    time_s, data = results["reference"]
    tuned_time, tuned = results["tuned"]
    return dict(waves=waves, kick_times=np.array(kicks) + KICK_RAMP + KICK_FLAT / 2,
                kick_charge=KICK_CHARGE, edge_times=np.array([rise, fall]) + REF_EDGE / 2,
                pull_end=pulled_end, step=step, breakpoints=breakpoints, tight=tight,
                supply=(time_s, data[:, RING]), groups=groups, tune_windows=windows,
                tune_steps=[(group["name"], start, stop) for group, start, stop in steps],
                lines=(tuned_time, dict(zip(lines, tuned[:, RING + 1:].T))))


def bias_points(time_s, waves, level, count=BIAS_POINTS):
    """The five ring nodes at count evenly spread phases of the last whole cycle of the
    reference run, with the phases (UI from a P_0 rising crossing)."""
    rising = noise.crossings(time_s, waves[:, 0], level)
    rising = rising[rising > SETTLE * 0.5]
    if rising.size < 3:
        raise spice.SimulationError("the ring made fewer than three cycles in its reference run")
    start, stop = rising[-3], rising[-2]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    volts = np.column_stack([np.interp(times, time_s, waves[:, i]) for i in range(RING)])
    return phases, volts


def read_spectra(paths):
    """Frequencies and one-sided densities (squared units per Hz) from onoise wrdata files."""
    spectra = []
    for path in paths:
        freq, data = spice.read_wrdata(path, 1)
        spectra.append(data[:, 0] ** 2)
    return freq, np.array(spectra)


def noise_points(make_deck, jobs, name, folder, optran_first=False):
    """Run make_deck(jobs, optran) in folder, and the jobs whose file (name(job)) is missing
    once more in folder/retry with the other way to the operating point.

    A file is written only where the operating point was found, so a job with a file stands
    whatever else the log holds. Returns each job's file and the jobs that needed the retry.
    """
    folder = Path(folder)
    files, failure, retried = {}, None, []
    for where, optran in ((folder, optran_first), (folder / "retry", not optran_first)):
        todo = [job for job in jobs if job not in files]
        if not todo:
            break
        if where != folder:
            retried = todo
        for stale in where.glob("*.txt"):
            stale.unlink()
        try:
            spice.run(make_deck(todo, optran=optran), where, "noise", timeout=NOISE_TIMEOUT)
        except spice.SimulationError as error:
            failure = failure or error
        files.update({job: where / name(job) for job in todo if (where / name(job)).exists()})
    missing = [job for job in jobs if job not in files]
    if missing:
        raise spice.SimulationError(f"{folder}: {len(missing)} noise points found no operating "
                                    f"point either way: {failure}")
    return files, retried


def noise_run(band, fine_count, phases, volts, folder):
    """Noise current density into P_0 (A^2/Hz, one-sided) at each bias point."""
    volts = check_bias(volts)
    files, retried = noise_points(
        lambda rows, optran: noise_deck(band, fine_count, volts, rows, optran),
        list(range(len(volts))), lambda row: f"noise_{row}.txt", folder, optran_first=True)
    freq, spectra = read_spectra([files[n] for n in range(len(volts))])
    return dict(freq=freq, phases=np.asarray(phases), spectra=spectra, retried=len(retried))


def line_noise_run(band, fine_count, volts, lines, folder, count=LINE_BIAS_POINTS):
    """Noise voltage density on each control line (V^2/Hz, one-sided), the mean over count
    bias points spread evenly over the cycle."""
    volts = check_bias(volts)
    rows = volts[np.arange(count) * len(volts) // count]
    netlist = spice.expand(spice.netlist_text(["dco"] + sorted(set(driver_cells()))))
    jobs = [(n, k) for n in range(count) for k in range(len(lines))]
    files, retried = noise_points(
        lambda todo, optran: line_noise_deck(netlist, band, fine_count, rows, lines, todo, optran),
        jobs, lambda job: f"line_{job[0]}_{job[1]}.txt", folder)
    spectra = {}
    for k, line in enumerate(lines):
        freq, each = read_spectra([files[(n, k)] for n in range(count)])
        spectra[line] = each.mean(axis=0)
    return dict(freq=freq, spectra=spectra, retried=len(retried))


def driver_cells():
    return [driver["cell"] for driver in line_drivers(dco_netlist())]
