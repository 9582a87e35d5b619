#!/usr/bin/env python3
"""Closed loop on transistors: DCO operating point, model step response, transistor loop."""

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

from mystic_tick import dco_table, figures, model, spice, tdc_code  # noqa: E402
from mystic_tick.trace import read_trace  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
from dco import measure  # noqa: E402

F_REF = 250e6
NR = 14 + 2 / 5
NR_Q16 = round(NR * 65536)
STEP_UI = 0.5
CYCLES = 180
SHORT_CYCLES = 10
RESET_CYCLES = 4  # ring start and sampler fill before the step
# Steps above 3 ps stall ngspice on the TSPC counter's edges (timestep too small).
MAX_STEP = 3e-12
CELLS = ["dco", "ckv_buffer", "tspc_counter", "counter_sampler", "tdc", "ref_buffer",
         "out_buffer", "INVx1_ASAP7_75t_R"]


# OPERATING POINT
def context_deck(band, ff_count, t_end):
    """The analog top with static codes and a running REF, so the ring carries its real loads."""
    period = 1 / F_REF
    codes = [f"vfc{i} FC{i} 0 {{vdd*{band >> i & 1}}}" for i in range(7)]
    codes += [f"vff{j} FF{j} 0 {{vdd*{int(j < ff_count)}}}" for j in range(64)]
    pins = "\n".join(f"cpin_{n} {n} 0 {{0.6f*cap_scale}}"
                      for n in bus("T", 10).split() + bus("CR", 5).split() + bus("CN", 5).split())
    return f"""* mystic-tick ring in the loop's context, band {band}, {ff_count} fine units
{spice.header_text()}
{spice.netlist_text(CELLS)}
.include "{ROOT}/spice/mystic_tick_analog.spice"
vdd VDD 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 0.3n 25p 25p {period / 2 - 25e-12} {period})
rref ref_source REF_IN 50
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
let p0 = v("xanalog.P[0]")
wrdata ring.txt p0
.endc
.end
"""


def context_frequency(band, ff_count, folder):
    # Ten DCO cycles after the REF edge at 0.3 ns, so the samplers load the ring as in the loop
    settle = 0.6e-9
    t_end = settle + 12 / (NR * F_REF * 0.9)
    spice.run(context_deck(band, ff_count, t_end), folder, "ring")
    time_s, data = spice.read_wrdata(Path(folder) / "ring.txt", 1)
    return dco_table.frequency(time_s, data[:, 0], spice.vdd() / 2, settle, 10)


def find_operating_point(folder):
    """Band, fine preset and gain for Nr at this corner.

    The band comes from the dco bench's short runs at fine code 32 (the frequency falls as
    the coarse code rises, so it is found by bisection). The gain and the preset come from
    two runs of the whole analog top at fine codes 16 and 48, because the tdc and the
    buffers load the ring differently from the dco bench's stand-ins.
    """
    target = NR * F_REF
    header = spice.header_text()
    netlist = spice.netlist_text(["dco", "INVx1_ASAP7_75t_R"])
    runs = {}

    def f_at(fc):
        if fc not in runs:
            runs[fc] = measure(header, netlist, fc, 32, Path(folder) / f"band_{fc}")
        return runs[fc]

    low, high = 0, 127
    while high - low > 1:
        mid = (low + high) // 2
        if f_at(mid) > target:
            low = mid
        else:
            high = mid
    band = min((low, high), key=lambda fc: abs(f_at(fc) - target))

    # A preset outside fine codes 8 to 56 moves one band, as calibration would.
    for _ in range(3):
        with ThreadPoolExecutor(max_workers=2) as pool:
            f16, f48 = pool.map(
                lambda ff: context_frequency(band, ff, Path(folder) / f"gain_{band}_{ff}"),
                (16, 48))
        k_hz = (f48 - f16) / 32
        fine = 16 + (target - f16) / k_hz
        if 8 <= fine <= 56:
            break
        band += 1 if fine > 56 else -1
    else:
        raise SystemExit(f"no band puts the preset inside fine codes 8 to 56 ({fine:.1f})")
    k_ui = k_hz / F_REF
    return dict(band=band, fine=fine, f16=f16, f48=f48, k_hz=k_hz, k_ui=k_ui, gain=1.0 / k_ui)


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


def loop_deck(op, cycles):
    period = 1 / F_REF
    t_end = (RESET_CYCLES + cycles + 0.5) * period
    t_step = min(MAX_STEP, 1 / (50 * NR * F_REF))
    return f"""* mystic-tick closed loop on transistors
{spice.header_text()}
{spice.netlist_text(CELLS)}
.include "{ROOT}/spice/mystic_tick_analog.spice"
{(ROOT / "spice" / "logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))}

* SUPPLY AND REFERENCE
vdd VDD 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 1n 25p 25p {period / 2 - 25e-12} {period})
rref ref_source REF_IN 50
vrst rst_source 0 pulse(0 {{vdd}} {RESET_CYCLES * period - 1e-9} 25p 25p 1 2)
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


def plot(model_phi, loop_phi, op, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 4.5), dpi=100)
    ax.plot(np.arange(len(loop_phi)), loop_phi, ".-", label="transistor loop (schematic)")
    ax.plot(np.arange(len(model_phi)), model_phi, "-", label="model")
    ax.axhline(0.05, color="grey", lw=0.5)
    ax.axhline(-0.05, color="grey", lw=0.5)
    ax.set_xlabel("REF cycle after the 0.5 UI phase step")
    ax.set_ylabel("phase error (UI)")
    ax.set_title(f"Lock transient at {corner}, Nr = 14 + 2/5, band {op['band']} "
                 f"(loop bench, schematic)")
    ax.legend()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def run_loop(op, cycles, folder):
    """Transistor loop from the preset codes with the 0.5 UI step, for `cycles` REF cycles."""
    log = spice.run(loop_deck(op, cycles), folder, "loop", timeout=100 * 60)
    if "Cannot open" in log or "failed to load" in log:
        raise SystemExit("the logic library did not load")
    loop_phi, rows = read_trace(Path(folder) / "logic_trace.txt")
    if len(loop_phi) < cycles:
        raise SystemExit(f"the loop ran {len(loop_phi)} of {cycles} REF cycles")

    # The model starts from the DCO phase of the loop's first sample.
    model_phi = model.step_response(op["k_ui"], abs(op["gain"]), op["fine"], NR,
                                    step_ui=STEP_UI, cycles=max(cycles, figures.COMPARED),
                                    start_phase=tdc_code.xi(int(rows[0, 2])))
    return loop_phi[:cycles], model_phi


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plot", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/loop")
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_name()

    op = find_operating_point(folder / "dco")
    op["fine_q8"] = int(round(op["fine"] * 256))
    # The logic takes the gain's magnitude: a higher fine code always lowers the frequency.
    op["gain_q"] = int(round(abs(op["gain"]) * 128))
    op["offset_q16"] = int(round(STEP_UI * 65536))
    for key in ("band", "fine", "k_hz", "gain"):
        print(f"operating_{key} = {op[key]:.6g}")

    if not (ROOT / "build" / "cosim" / "adpll_cosim.so").exists():
        raise SystemExit("build/cosim/adpll_cosim.so missing: run make build")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.time()

    # At ss and ff only the ten transistor cycles of the two-run method run: they show the
    # count and the sign of the correction. The settling run is not built yet.
    cycles = CYCLES if corner == "tt" else SHORT_CYCLES
    loop_phi, model_phi = run_loop(op, cycles, folder / "loop")
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60

    if cycles == CYCLES:
        print(f"lock_error_ui = {figures.lock_error_ui(loop_phi):.4f}")
        print(f"step_mismatch_pct = {figures.step_mismatch_pct(model_phi, loop_phi):.2f}")
        print(f"model_lock_error_ui = {figures.lock_error_ui(model_phi):.4f}")
    print(f"short_count_slips = {figures.count_slips(loop_phi, SHORT_CYCLES)}")
    print(f"short_correction_ui = {figures.correction_ui(loop_phi, SHORT_CYCLES):.4f}")
    print(f"short_model_correction_ui = {figures.correction_ui(model_phi, SHORT_CYCLES):.4f}")
    print(f"loop_cpu_minutes = {cpu_minutes:.1f}")
    print(f"loop_wall_minutes = {(time.time() - wall) / 60:.1f}")
    np.savetxt(folder / "phase_error.csv", np.column_stack([model_phi[:cycles], loop_phi]),
               delimiter=",", header="model_ui,loop_ui", comments="")
    if args.plot:
        plot(model_phi[:cycles], loop_phi, op, args.plot, corner)


if __name__ == "__main__":
    main()
