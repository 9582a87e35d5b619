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
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e10, 4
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


def breakpoint_lines(starts):
    """Step breakpoints every BREAK_SPACING for BREAK_SPAN after each start time."""
    starts = sorted(starts)
    if not starts or starts[0] <= 0 or np.any(np.diff(starts) <= BREAK_SPAN):
        raise ValueError("breakpoint windows must start after zero and must not overlap")
    corners = round(BREAK_SPAN / BREAK_SPACING)
    return spice.breakpoint_lines(start + k * BREAK_SPACING for start in starts for k in range(corners + 1))


def ring_deck(band, fine_count, t_end, step, kicks=(), ref_edges=None, breakpoints=False):
    """Transient of the loaded ring. kicks are start times of charge kicks into P_0;
    ref_edges is (rise, fall) of REF_IN, or None for REF held low. breakpoints holds the
    step short through each REF edge."""
    if ref_edges is None:
        ref = "vref ref_source 0 0"
    else:
        rise, fall = ref_edges
        ref = (f"vref ref_source 0 pwl(0 0 {rise:.6e} 0 {rise + REF_EDGE:.6e} {{vdd}} "
               f"{fall:.6e} {{vdd}} {fall + REF_EDGE:.6e} 0)")
    lines = [f"* ring of the analog top, band {band}, {fine_count} fine units"]
    lines += context_lines(band, fine_count, ref)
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

    vdd = spice.vdd()
    lines += [
        f".ic v(P_0)=0 v(P_1)={vdd} v(P_2)=0 v(P_3)={vdd} v(P_4)={vdd / 2}",
        ".options method=trap",
        ".save " + " ".join(f"v(P_{i})" for i in range(RING)),
        f".tran {step:.4g} {t_end:.6g} 0 {step:.4g} uic",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata ring.txt " + " ".join(f"v(P_{i})" for i in range(RING)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_stage(netlist):
    """The FinFETs of the dco that drive P[0] from another ring node, as (line, gate node)."""
    match = re.search(r"(?ims)^\.subckt\s+dco\b.*?^\.ends", netlist)
    if not match:
        raise spice.SimulationError("netlist has no dco subckt")
    devices = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Nn" and fields[1] == "P[0]" \
                and re.fullmatch(r"P\[[1-4]\]", fields[2]):
            devices.append(fields)
    if len(devices) != 2:
        raise spice.SimulationError(f"expected the two FinFETs that drive P[0], found {len(devices)}")
    return devices


def noise_deck(netlist, bias):
    """The stage that drives P_0, frozen at each row of bias (P_0 and its input, volts):
    noise current into P_0, one-sided.

    The full analog top has no operating point with its ring nodes held (the varactors'
    internal nodes go singular), so the stage is copied from the dco netlist on its own.
    """
    bias = np.asarray(bias, dtype=float)
    if bias.ndim != 2 or bias.shape[1] != 2:
        raise ValueError("bias must hold (P_0, input) a point")
    nodes = {"P[0]": "p0", "VDD": "vdd", "VSS": "0"}
    lines = ["* stage that drives P_0, frozen at points of its cycle", spice.header_text(),
             "vdd vdd 0 {vdd}"]
    for fields in ring_stage(netlist):
        gate = fields[2]
        renamed = [nodes.get(node, "gin" if node == gate else node) for node in fields[1:5]]
        lines.append(" ".join([fields[0]] + renamed + fields[5:]))
    lines += ["vp0 p0 0 dc 0 ac 1", "vgin gin 0 dc 0",
              # the source's current as a voltage, 1 V per A
              "hsense sense 0 vp0 1",
              ".options sparse", ".control", "set wr_singlescale"]
    for n, (out, gate) in enumerate(bias):
        lines += [
            f"alter vp0 dc = {out:.5f}",
            f"alter vgin dc = {gate:.5f}",
            f"noise v(sense) vp0 dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
            "setplot previous",
            f"wrdata noise_{n}.txt onoise_spectrum",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS
def ring_runs(band, fine_count, f_guess, folder, workers=2):
    """Reference, kicked and pulled transients of the loaded ring, all from the same start.

    The kicked run holds REF low and puts KICKS charge kicks into P_0. The pulled run has no
    kicks and one REF pulse, rising edge first, and ends PULL_TAIL after its falling edge.
    The reference run has neither and ends with the pulled run. The kicked run is longer, and
    kick_response continues the reference's settled crossings past its end.
    """
    folder = Path(folder)
    period = 1 / f_guess
    step = min(MAX_STEP, period / STEPS_PER_PERIOD)
    kicks = [SETTLE + (n + 1) * KICK_SPACING * period for n in range(KICKS)]
    kicked_end = kicks[-1] + KICK_SPACING * period
    rise = SETTLE + PULL_LEAD * period
    fall = rise + 0.5 / F_REF
    pulled_end = fall + PULL_TAIL

    settings = {
        "reference": dict(t_end=pulled_end),
        "kicked": dict(t_end=kicked_end, kicks=kicks),
        "pulled": dict(t_end=pulled_end, ref_edges=(rise, fall)),
    }

    def run(name, tight=False, breakpoints=False):
        deck = ring_deck(band, fine_count, step=step, breakpoints=breakpoints, **settings[name])
        spice.run(spice.tightened(deck) if tight else deck, folder / name, "ring")
        return spice.read_wrdata(folder / name / "ring.txt", RING)

    def attempt(name, **options):
        try:
            return run(name, **options)
        except spice.SimulationError as error:
            if not spice.collapsed(error):
                raise
            return error

    # A pulled run that stops on a collapsed step at a REF edge is repeated alone with
    # breakpoints through the edges. Should a run still collapse, all three are repeated with a
    # tight charge tolerance, because it moves the ring period by about 0.1 % and the figures
    # compare the runs with each other.
    with ThreadPoolExecutor(max(1, workers)) as pool:
        waves = dict(zip(settings, pool.map(attempt, settings)))
        breakpoints = isinstance(waves["pulled"], spice.SimulationError)
        if breakpoints:
            waves["pulled"] = attempt("pulled", breakpoints=True)
        tight = any(isinstance(result, spice.SimulationError) for result in waves.values())
        if tight:
            waves = dict(zip(settings, pool.map(
                lambda name: run(name, tight=True, breakpoints=breakpoints), settings)))
    return dict(waves=waves, kick_times=np.array(kicks) + KICK_RAMP + KICK_FLAT / 2,
                kick_charge=KICK_CHARGE, edge_times=np.array([rise, fall]) + REF_EDGE / 2,
                pull_end=pulled_end, step=step, breakpoints=breakpoints, tight=tight)


def bias_points(time_s, waves, level, count=BIAS_POINTS):
    """P_0 and the node that drives it (P_4) at count evenly spread phases of the last whole
    cycle of the reference run, with the phases (UI from a P_0 rising crossing)."""
    rising = noise.crossings(time_s, waves[:, 0], level)
    rising = rising[rising > SETTLE * 0.5]
    if rising.size < 3:
        raise spice.SimulationError("the ring made fewer than three cycles in its reference run")
    start, stop = rising[-3], rising[-2]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    volts = np.column_stack([np.interp(times, time_s, waves[:, i]) for i in (0, RING - 1)])
    return phases, volts


def noise_run(phases, volts, folder):
    """Noise current density into P_0 (A^2/Hz, one-sided) at each bias point."""
    folder = Path(folder)
    netlist = spice.netlist_text(["dco"])
    text = spice.expand(netlist)
    spice.run(noise_deck(text, volts), folder, "noise")
    spectra = []
    for n in range(len(phases)):
        freq, data = spice.read_wrdata(folder / f"noise_{n}.txt", 1)
        spectra.append(data[:, 0] ** 2)
    return dict(freq=freq, phases=np.asarray(phases), spectra=np.array(spectra))
