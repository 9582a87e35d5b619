#!/usr/bin/env python3
"""Closed loop at one corner by the two-run method, or the whole loop on transistors."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from mystic_tick import blocks, dco_runs, figures, model, plant, spice  # noqa: E402
from mystic_tick.trace import TraceError, read_trace  # noqa: E402
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import behavioural_loop as behavioural  # noqa: E402

F_REF = 250e6
NR = 14 + 2 / 5
NR_Q16 = round(NR * 65536)
STEP_UI = 0.5
CYCLES = 180
SHORT_CYCLES = 10
RESET_CYCLES = 2  # ring start and sampler fill before the step
# Steps above 3 ps stall ngspice on the TSPC counter's edges (timestep too small).
MAX_STEP = 3e-12
# At ff the CN flops' fast QB fall stops the 3 ps run, and 2 ps passes it.
RETRY_STEP = 2e-12
SETTLING_STEP = 10e-12
COUNTER_STEPS = (2e-12, 1e-12, 0.5e-12)
# Bit 4 toggles on the 16th edge. One more cycle settles it, and a run of 18 cycles
# stopped on "timestep too small" at ff after 5.2 ns, so it ran again at 1 ps.
COUNTER_CYCLES = 17
# Three bisection rounds place each TDC edge to about 0.006 UI (1.7 ps at 3.6 GHz), well
# inside the 13.9 ps TDC step, at half the cost of the tdc bench's six.
EDGE_ROUNDS = 3
SWEEP_CODES = [24, 48, 72, 96]
# The dco bench's band law of the corner sizes the sweep's windows. A guess over 11 % fast
# costs a rerun, not a figure.
GUESS_LAWS = {"tt": plant.BandLaw.typical, "ss": plant.BandLaw.slow, "ff": plant.BandLaw.fast}
CELLS = ["dco", "ckv_buffer", "tspc_counter", "counter_sampler", "tdc", "ref_buffer",
         "out_buffer", "INVx1_ASAP7_75t_R"]


# OPERATING POINT
# The ring in its loop context at fine code 32, measured over six laps that end before
# the second REF edge, because a REF edge pulls the ring.
CONTEXT_CODE = 32
CONTEXT_WINDOW = (0.6e-9, 2.3e-9)
CONTEXT_REF_RISE = 0.3e-9
FIT_CODES = (16, 32, 48)


def context_deck(band, t_end, breakpoints=False):
    """The analog top with static codes and a running REF, so the ring carries its real loads.
    breakpoints holds the step short through the REF edge."""
    period = 1 / F_REF
    codes = [f"vfc{i} FC{i} 0 {{vdd*{band >> i & 1}}}" for i in range(7)]
    codes += [f"vff{j} FF{j} 0 {{vdd*{int(j < CONTEXT_CODE)}}}" for j in range(64)]
    pins = "\n".join(f"cpin_{n} {n} 0 {{0.6f*cap_scale}}"
                      for n in bus("T", 10).split() + bus("CR", 5).split() + bus("CN", 5).split())
    return f"""* mystic-tick ring in the loop's context, band {band}, fine code {CONTEXT_CODE}
{spice.header_text()}
{spice.netlist_text(CELLS)}
.include "{ROOT}/spice/mystic_tick_analog.spice"
vdd VDD 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {CONTEXT_REF_RISE:.4g} 25p 25p {period / 2 - 25e-12} {period})
rref ref_source REF_IN 50
{chr(10).join(blocks.breakpoint_lines([CONTEXT_REF_RISE]) if breakpoints else [])}
ven EN 0 0
{chr(10).join(codes)}
xanalog VDD 0 REF_IN REF_B EN CLK_OUT {bus("FC", 7)}
+ {bus("FF", 64)}
+ {bus("T", 10)} {bus("CR", 5)} {bus("CN", 5)} mystic_tick_analog
cclk CLK_OUT 0 {{50f*cap_scale}}
{pins}
{wire_loads()}
{RING_START}
.options method=trap
.tran {MAX_STEP} {t_end:.4g} 0 {MAX_STEP} uic
.control
set wr_singlescale
run
rusage all
let p0 = v("xanalog.P[0]")
wrdata ring.txt p0
.endc
.end
"""


def context_frequency(band, folder):
    """Frequency at fine code 32 of the band, with the ring in its loop context."""
    begin, end = CONTEXT_WINDOW
    deck = context_deck(band, end)
    announce(f"context run, band {band}", deck, end, MAX_STEP)

    # At ff the step collapses on the REF edge. The run is repeated with breakpoints through
    # the edge, and with a tight charge tolerance only if it still collapses, because that
    # tolerance moves the period by about 0.1 % against the dco runs. Breakpoints stay out of
    # the first run: they move the period at tt by 0.011 ps, and the settling figures with it.
    with_breakpoints = context_deck(band, end, breakpoints=True)
    attempts = [("plain", deck), ("breakpoints", with_breakpoints),
                ("tight", spice.tightened(with_breakpoints))]
    name, _ = spice.first_finished(attempts, lambda text: spice.run(text, folder, "ring"))
    print(f"context_run_breakpoints = {int(name != 'plain')} (band {band})", flush=True)
    print(f"context_run_tight = {int(name == 'tight')} (band {band})", flush=True)
    time_s, data = spice.read_wrdata(Path(folder) / "ring.txt", 1)
    edges = behavioural.crossings(time_s, data[:, 0], spice.vdd() / 2, rising=True)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 4:
        raise spice.SimulationError(f"{folder}: {inside.size} ring edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def find_operating_point(folder, workers=2):
    """Band, period law, fine preset and gain for Nr at this corner.

    dco runs (several codes to a run, the dco in the analog top with REF held low) find the
    band at fine code 32 by a coarse sweep and the codes around the band it predicts, then
    give the band's period law. One run of the analog top in the loop's context (REF high
    after a real edge, EN low) at fine code 32 measures the extra period of that context,
    which adds to every code's period alike. The preset and the gain follow from the
    in-context law at fine codes 16 and 48, as calibration finds them.
    """
    folder = Path(folder)
    target = NR * F_REF
    sweep = {}
    coarse = SWEEP_CODES
    guess_law = GUESS_LAWS.get(spice.corner_name(), plant.BandLaw.typical)()
    guess = [guess_law.frequency(c, 32) for c in coarse]
    for name in ("sweep", "near"):
        measured = dco_runs.frequencies([(c, 32) for c in coarse], folder / name,
                                        workers=workers, guess_hz=guess)
        sweep.update(zip(coarse, measured))
        print(f"band_search_{name}_ghz = " + " ".join(f"{c}:{sweep[c] / 1e9:.4f}" for c in coarse),
              flush=True)

        # Period about linear in the coarse code between the sweep's points
        known = sorted(sweep)
        periods = [1 / sweep[c] for c in known]
        middle = int(np.interp(1 / target, periods, known))
        coarse = [c for c in range(middle - 1, middle + 2) if 0 <= c < 128 and c not in sweep]
        guess = [1 / np.interp(c, known, periods) for c in coarse]

    # Extra period of the loop's context, then the band nearest Nr with it
    first = min(sweep, key=lambda c: abs(sweep[c] - target))
    extra = 1 / context_frequency(first, folder / f"context_{first}") - 1 / sweep[first]
    print(f"context_extra_period_ps = {extra * 1e12:.3f} (band {first})", flush=True)
    in_context = lambda c: 1 / (1 / sweep[c] + extra)
    band = min(sweep, key=lambda c: abs(in_context(c) - target))

    # A preset outside fine codes 8 to 56 moves one band, as calibration would.
    for _ in range(3):
        measured = dco_runs.frequencies([(band, n) for n in FIT_CODES], folder / f"fit_{band}",
                                        workers=workers, guess_hz=[sweep.get(band, target)] * 3)
        alone = behavioural.fit_period_law(FIT_CODES, measured)
        law = dict(alone, t0=alone["t0"] + extra)
        fine_codes = np.arange(model.FINE_UNITS + 1)
        law["ratios"] = 1 / (behavioural.period(0, fine_codes, law) * F_REF)
        f16, f48 = law["ratios"][[16, 48]] * F_REF
        k_hz = (f48 - f16) / 32
        fine = 16 + (target - f16) / k_hz
        print(f"dco_fit_band_{band}_ghz = " + " ".join(
            f"{n}:{f / 1e9:.4f}" for n, f in zip(FIT_CODES, measured)), flush=True)
        if 8 <= fine <= 56:
            break
        band += 1 if fine > 56 else -1
    else:
        raise spice.SimulationError(
            f"no band puts the preset inside fine codes 8 to 56 ({fine:.1f})")
    slope = np.gradient(law["ratios"])
    law["k_ui"] = float(np.interp(fine, fine_codes, slope))
    k_ui = k_hz / F_REF
    return dict(band=band, fine=fine, f16=f16, f48=f48, k_hz=k_hz, k_ui=k_ui, gain=1.0 / k_ui,
                law=law, extra=extra)


# TRANSISTOR LOOP
def bus(name, width):
    # XSPICE reads brackets on a device line as a vector, so the top nets carry none
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


def wire_loads():
    nets = (["REF_IN", "REF_B", "EN", "RST_N"] + bus("FC", 7).split() + bus("FF", 64).split()
            + bus("T", 10).split() + bus("CR", 5).split() + bus("CN", 5).split())
    return "\n".join(f"cw_{n} {n} 0 {{cwire*cap_scale}}" for n in nets)


# Every ring node is set, one at mid-rail, because a start from P0 alone leaves the
# operating point singular at the varactor nodes.
RING_START = """.ic v(xanalog.P[0])=0 v(xanalog.P[1])={vdd} v(xanalog.P[2])=0 v(xanalog.P[3])={vdd}
+ v(xanalog.P[4])={vdd/2}"""


def loop_deck(op, cycles, step=MAX_STEP):
    period = 1 / F_REF
    t_end = (RESET_CYCLES + cycles + 0.5) * period
    t_step = min(step, 1 / (50 * NR * F_REF))
    # RST_N rises before the first REF edge, so the logic's reset synchroniser lets the core
    # take its first sample at edge RESET_CYCLES.
    release = (RESET_CYCLES - behavioural.SYNC_EDGES) * period + 0.5e-9
    return f"""* mystic-tick closed loop on transistors
{spice.header_text()}
{spice.netlist_text(CELLS)}
.include "{ROOT}/spice/mystic_tick_analog.spice"
{(ROOT / "spice" / "logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))}

* SUPPLY AND REFERENCE
vdd VDD 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 1n 25p 25p {period / 2 - 25e-12} {period})
rref ref_source REF_IN 50
vrst rst_source 0 pulse(0 {{vdd}} {release} 25p 25p 1 2)
rrst rst_source RST_N 1k

* ANALOG TOP AND LOGIC
xanalog VDD 0 REF_IN REF_B EN CLK_OUT {bus("FC", 7)}
+ {bus("FF", 64)}
+ {bus("T", 10)} {bus("CR", 5)} {bus("CN", 5)} mystic_tick_analog
cclk CLK_OUT 0 {{50f*cap_scale}}
xlogic VDD 0 REF_B {bus("T", 10)} {bus("CR", 5)} {bus("CN", 5)}
+ {bus("FC", 7)} {bus("FF", 64)} EN RST_N adpll_logic
+ preset_coarse={op['band']} preset_fine={op['fine_q8']} gain={op['gain_q']}
+ phase_offset={op['offset_q16']} nr={NR_Q16}

* WIRE LOADS
{wire_loads()}

{RING_START}
.options method=trap
* Only the logic's trace is read, and keeping every node of a 250,000-point run takes 8 GB.
.save v(REF_B)
.tran {t_step:.4g} {t_end:.6g} 0 {t_step:.4g} uic

.control
run
rusage all
.endc
.end
"""


def plot(model_phi, loop_phi, op, path, corner, measured_edges):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 4.5), dpi=100)
    ax.plot(np.arange(len(loop_phi)), loop_phi, ".-", label="transistor loop (schematic)")
    ax.plot(np.arange(len(model_phi)), model_phi, "-",
            label="model, measured tdc edges" if measured_edges else "model, ideal tdc")
    ax.axhline(0.05, color="grey", lw=0.5)
    ax.axhline(-0.05, color="grey", lw=0.5)
    ax.set_xlabel("REF cycle after the 0.5 UI phase step")
    ax.set_ylabel("phase error (UI)")
    ax.set_title(f"Lock transient at {corner}, Nr = 14 + 2/5, band {op['band']} "
                 f"(loop bench --whole, schematic)")
    ax.legend()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def announce(label, deck, t_end, max_step):
    """Devices and the least number of time points, printed before a run starts."""
    print(f"{label}: {behavioural.finfet_count(deck)} FinFETs, {behavioural.xspice_count(deck)}"
          f" XSPICE instances, at least {t_end / max_step:,.0f} time points"
          f" ({t_end * 1e9:.1f} ns at {max_step * 1e12:g} ps)", flush=True)


# COUNTER
def counter_deck(frequency, t_end, step):
    """ckv_buffer and tspc_counter on transistors, driven like P0, loaded by the samplers."""
    period = 1 / frequency
    edge = 0.15 * period  # about the behavioural ring's 10 to 90 % time
    return f"""* mystic-tick counter delays
{spice.header_text()}
{spice.netlist_text(["ckv_buffer", "tspc_counter", "counter_sampler"])}
vdd VDD 0 {{vdd}}
vp0 p0_source 0 pulse(0 {{vdd}} 0.1n {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.6g})
rp0 p0_source P0 50
xckv VDD 0 P0 CKV ckv_buffer
xcounter VDD 0 CKV Q4 Q3 Q2 Q1 Q0 tspc_counter
vref ref_source 0 pulse(0 {{vdd}} 1.137n 25p 25p 2n 4n)
rref ref_source REF_B 50
xsampler VDD 0 REF_B CKV Q4 Q3 Q2 Q1 Q0 CR4 CR3 CR2 CR1 CR0 CN4 CN3 CN2 CN1 CN0 counter_sampler
{chr(10).join(f"cw_{net} {net} 0 {{cwire*cap_scale}}" for net in
              ["P0", "CKV", "REF_B"] + [f"Q{i}" for i in range(5)])}
.options method=trap
.tran {step:.3g} {t_end:.4g} 0 {step:.3g} uic
.control
set wr_singlescale
run
rusage all
wrdata counter.txt v(P0) v(CKV) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4)
.endc
.end
"""


def fit_counter(frequency, folder):
    t_end = 0.1e-9 + (COUNTER_CYCLES + 0.5) / frequency

    # The TSPC stages can stop ngspice at one step and not at a smaller one (see the notes)
    for step in COUNTER_STEPS:
        deck = counter_deck(frequency, t_end, step)
        announce("counter fit", deck, t_end, step)
        try:
            spice.run(deck, folder, "counter")
            break
        except spice.SimulationError as err:
            if "too small" not in str(err) or step == COUNTER_STEPS[-1]:
                raise
            print(f"counter fit: timestep too small at {step * 1e12:g} ps, again smaller")
    time_s, data = spice.read_wrdata(Path(folder) / "counter.txt", 7)
    fit = behavioural.fit_counter(time_s, data[:, 0], data[:, 1], data[:, 2:].T, spice.vdd())
    print(f"ckv_fit_lag_ps = {fit['lag'][True] * 1e12:.2f} rising, "
          f"{fit['lag'][False] * 1e12:.2f} falling")
    print(f"ckv_fit_edge_ps = {fit['ckv_edge'] * 1e12:.2f}")
    print("counter_fit_delay_ps = " + " ".join(f"{d * 1e12:.2f}" for d in fit["delay"]))
    return fit


# TDC EDGES
def tdc_edges(band, folder, workers):
    """Measured TDC edges at this corner, or None where the measurement is not in the tree.

    Edge 9 is measured twice, so the set is not the plain 20 that makes the measurement run
    the tdc bench's spacing check. That check refuses two edges that coincide (a missing code),
    and the model must take the tdc as it is. The duplicate sits next to itself because each
    REF placement must follow the one before by more than a DCO period.
    """
    try:
        from mystic_tick import tdc_edges as measurement
    except ImportError:
        return None
    order = list(range(10)) + list(range(9, 20))
    result = measurement.measure_edges(folder, band=band, workers=workers, rounds=EDGE_ROUNDS,
                                       edges=order)
    found = result["edges_partial"]
    if sorted(found) != list(range(20)):
        raise spice.SimulationError(f"tdc edges {sorted(set(range(20)) - set(found))} missing")
    edges = model.measured_edges([found[k] for k in range(20)])
    ideal = np.arange(20) / 20
    aperture = float(np.mean((edges - ideal + 0.5) % 1.0 - 0.5))
    return edges, aperture


# SETTLING RUN
def settling_run(op, law, counter, edges, folder):
    settings = dict(Nr=NR, coarse=op["band"], fine_preset=op["fine_q8"] / 256,
                    G=op["gain_q"] / 128, ratios=law["ratios"], K=law["k_ui"])
    deck, views = behavioural.deck_text(settings, spice.corner_name(), f"{SETTLING_STEP:.3g}",
                                        dco=law, counter=counter, edges=edges,
                                        header=spice.header_text())
    for block, view in views.items():
        print(f"settling_view_{block} = {view}")
    t_end = (behavioural.RESET_CYCLES + CYCLES + 1.5) / F_REF
    announce("settling run", deck, t_end, SETTLING_STEP)
    log = behavioural.run_with_progress(deck, folder, "loop", CYCLES, "settling run")
    for key, value in behavioural.run_cost(log).items():
        print(f"settling_{key} = {value}")
    loop_phi = trace_phi(folder, CYCLES)
    start = behavioural.first_sample_phase(folder)
    model_phi = model.step_response(law["k_ui"], settings["G"], settings["fine_preset"], NR,
                                    step_ui=STEP_UI, cycles=CYCLES, ratios=law["ratios"],
                                    start_phase=start, edges=edges, logic=preset_logic())
    return loop_phi, model_phi


def trace_phi(folder, cycles):
    try:
        phi, _ = read_trace(Path(folder) / "logic_trace.txt")
    except TraceError as err:
        raise spice.SimulationError(str(err)) from err
    if len(phi) < cycles:
        raise spice.SimulationError(f"{folder}: the loop ran {len(phi)} of {cycles} REF cycles")
    return phi[:cycles]


def preset_logic():
    """The logic's bit-exact twin in preset mode where it is in the tree, else the model's."""
    try:
        from mystic_tick.logic import PresetLogic
    except ImportError:
        return model.Logic
    return PresetLogic


# TRANSISTOR LOOP
def run_loop(op, cycles, folder):
    """Transistor loop from the preset codes with the 0.5 UI step, for `cycles` REF cycles.
    Returns the phase error and the TDC code of the first sample."""
    deck = loop_deck(op, cycles)
    t_end = (RESET_CYCLES + cycles + 0.5) / F_REF
    label = "whole loop" if cycles == CYCLES else "transistor cycles"
    announce(label, deck, t_end, MAX_STEP)
    run = lambda text: behavioural.run_with_progress(text, folder, "loop", cycles, label,
                                                     timeout=240 * 60, every=1 if cycles < 20 else 10)
    # A collapsed step is run again at the shorter step, and then with the tight charge
    # tolerance, which costs about four times the time points.
    kind = "whole" if cycles == CYCLES else "short"
    attempts = [("plain", deck), ("short_step", loop_deck(op, cycles, RETRY_STEP)),
                ("tight", spice.tightened(deck))]
    name, log = spice.first_finished(attempts, run)
    print(f"{kind}_run_short_step = {int(name == 'short_step')}", flush=True)
    print(f"{kind}_run_tight = {int(name == 'tight')}", flush=True)
    if "Cannot open" in log or "failed to load" in log:
        raise spice.SimulationError("the logic library did not load")
    for key, value in behavioural.run_cost(log).items():
        print(f"{kind}_{key} = {value}", flush=True)
    loop_phi = trace_phi(folder, cycles)
    _, rows = read_trace(Path(folder) / "logic_trace.txt")
    return loop_phi, int(rows[0, 2])


def loop_model(op, law, edges, cycles, first_code):
    """The model's answer to the transistor loop's run."""
    # The model starts from the middle of the first sample's TDC bin.
    return model.step_response(law["k_ui"], op["gain_q"] / 128, op["fine_q8"] / 256, NR,
                               step_ui=STEP_UI, cycles=max(cycles, figures.COMPARED),
                               ratios=law["ratios"], edges=edges, logic=preset_logic(),
                               start_phase=model.code_phase(first_code, edges))


# BENCH
def operating_point(folder, workers):
    op = find_operating_point(folder, workers)
    op["fine_q8"] = int(round(op["fine"] * 256))
    # The logic takes the gain's magnitude: a higher fine code always lowers the frequency.
    op["gain_q"] = int(round(abs(op["gain"]) * 128))
    op["offset_q16"] = int(round(STEP_UI * 65536))
    for key in ("band", "fine", "k_hz", "gain"):
        print(f"operating_{key} = {op[key]:.6g}", flush=True)
    return op


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--whole", action="store_true",
                        help="the whole 180-cycle loop on transistors instead of the two runs")
    args = parser.parse_args()
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/loop")
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_name()
    if not (ROOT / "build" / "cosim" / "adpll_cosim.so").exists():
        raise SystemExit("build/cosim/adpll_cosim.so missing: run make build")
    wall = time.time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if args.whole:
        cycles, transistors, transistor_folder = CYCLES, "whole_loop", folder / "whole"
    else:
        cycles, transistors, transistor_folder = SHORT_CYCLES, "transistor_cycles", folder / "loop"
    parts = spice.Parts()
    parts.add("operating_point", folder / "dco")
    parts.add("tdc_edges", folder / "tdc")
    if not args.whole:
        parts.add("counter_fit", folder / "counter")
        parts.add("settling_run", folder / "settling")
    parts.add(transistors, transistor_folder)
    spent = lambda name: print(f"cpu_minutes_{name} = {parts.minutes(name):.2f}", flush=True)

    op = operating_point(folder / "dco", args.workers)
    spent("operating_point")
    law = op["law"]
    print(f"dco_fit_period_ps = {law['t0'] * 1e12:.4f} + {law['tf'] * 1e12:.5f} n"
          f" + {law['tf2'] * 1e15:.4f}e-3 n^2 (fine units n, band {op['band']})")
    print(f"dco_fit_k_mhz = {law['k_ui'] * F_REF / 1e6:.4f}")

    # The transistor run needs the edges only for the model's answer, so it runs beside the
    # edge search and the settling run. A failure of either part waits for the other to end.
    with ThreadPoolExecutor(1) as side:
        transistor_run = side.submit(run_loop, op, cycles, transistor_folder)

        measured = tdc_edges(op["band"], folder / "tdc", args.workers)
        spent("tdc_edges")
        edges = None if measured is None else measured[0]
        if edges is None:
            print("tdc_edges = ideal k/20, mystic_tick/tdc_edges.py is not in the tree")
        else:
            print("tdc_edges_ui = " + " ".join(f"{e:.4f}" for e in edges))
            print(f"tdc_aperture_ui = {measured[1]:.4f}")

        if not args.whole:
            counter = fit_counter(NR * F_REF, folder / "counter")
            spent("counter_fit")
            print("counter_fit_tclk_ps = " + " ".join(f"{t * 1e12:.2f}" for t in counter["tclk"]))
            print(f"counter_fit_tedge_ps = {counter['tedge'] * 1e12:.2f}")

            loop_phi, model_phi = settling_run(op, law, counter, edges, folder / "settling")
            spent("settling_run")
            print(f"lock_error_ui = {figures.lock_error_ui(loop_phi):.4f}")
            print(f"step_mismatch_pct = {figures.step_mismatch_pct(model_phi, loop_phi):.2f}")
            print(f"model_lock_error_ui = {figures.lock_error_ui(model_phi):.4f}")
            save(folder / "settling_phase_error.csv", model_phi, loop_phi)

        run_phi, first_code = transistor_run.result()
    spent(transistors)
    run_model = loop_model(op, law, edges, cycles, first_code)

    if args.whole:
        print(f"whole_lock_error_ui = {figures.lock_error_ui(run_phi):.4f}")
        print(f"whole_step_mismatch_pct = {figures.step_mismatch_pct(run_model, run_phi):.2f}")
        print(f"model_lock_error_ui = {figures.lock_error_ui(run_model):.4f}")
        save(folder / "whole_phase_error.csv", run_model[:CYCLES], run_phi)
        if args.plot:
            plot(run_model[:CYCLES], run_phi, op, args.plot, corner, edges is not None)
    else:
        short_phi, short_model = run_phi, run_model[:SHORT_CYCLES]
        print(f"short_count_slips = {figures.count_slips(short_phi, SHORT_CYCLES)}")
        print(f"short_sign_ok = {figures.sign_ok(short_model, short_phi, SHORT_CYCLES)}")
        correction = figures.correction_ui(short_phi, SHORT_CYCLES)
        model_correction = figures.correction_ui(short_model, SHORT_CYCLES)
        print(f"short_correction_ui = {correction:.4f}")
        print(f"short_model_correction_ui = {model_correction:.4f}")
        print(f"short_correction_difference_ui = {correction - model_correction:.4f}")
        print(f"short_rms_difference_ui = "
              f"{figures.rms_difference_ui(short_model, short_phi, SHORT_CYCLES):.4f}")
        save(folder / "short_phase_error.csv", short_model, short_phi)
        others = sum(parts.minutes(name) for name in parts.folders if name != transistors)
        print(f"cpu_minutes_without_transistor_cycles = {others:.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - children
    print(f"cpu_minutes = {used / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.1f}")


def save(path, model_phi, loop_phi):
    np.savetxt(path, np.column_stack([model_phi, loop_phi]), delimiter=",",
               header="model_ui,loop_ui", comments="")


if __name__ == "__main__":
    with spice.whole_lines():
        main()
