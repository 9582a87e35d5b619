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

from mystic_tick import figures, model, spice, tdc_code  # noqa: E402
from mystic_tick.dco_table import measure  # noqa: E402

F_REF = 250e6
NR = 14 + 2 / 5
NR_Q16 = round(NR * 65536)
STEP_UI = 0.5
CYCLES = 180
RESET_CYCLES = 6  # ring start and sampler fill before the step
CELLS = ["dco", "ckv_buffer", "tspc_counter", "counter_sampler", "tdc", "ref_buffer",
         "out_buffer", "INVx1_ASAP7_75t_R"]


# OPERATING POINT
def find_operating_point(folder):
    """Band, fine preset and gain for Nr at this corner, from a handful of DCO runs.

    The frequency falls as the coarse code rises (1 adds load), so the band is found
    by bisection at fine code 32.
    """
    target = NR * F_REF
    header = spice.header_text()
    netlist = spice.netlist_text(["dco", "INVx1_ASAP7_75t_R"])
    runs = {}

    def f_at(fc, ff, tag):
        key = (fc, ff)
        if key not in runs:
            runs[key] = measure(header, netlist, fc, ff, Path(folder) / f"dco_{tag}_{fc}_{ff}")
        return runs[key]

    low, high = 0, 127
    while high - low > 1:
        mid = (low + high) // 2
        if f_at(mid, 32, "search") > target:
            low = mid
        else:
            high = mid
    band = min((low, high), key=lambda fc: abs(f_at(fc, 32, "search") - target))

    with ThreadPoolExecutor(max_workers=2) as pool:
        f16, f48 = pool.map(lambda ff: f_at(band, ff, "gain"), (16, 48))
    k_hz = (f48 - f16) / 32
    f32 = f_at(band, 32, "search")
    fine = float(np.clip(32 + (target - f32) / k_hz, 1, 62))
    k_ui = k_hz / F_REF
    return dict(band=band, fine=fine, f16=f16, f32=f32, f48=f48, k_hz=k_hz, k_ui=k_ui,
                gain=1.0 / k_ui)


# TRANSISTOR LOOP
def bus(name, width):
    # XSPICE reads brackets on a device line as a vector, so the top nets carry none
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


def loop_deck(op):
    period = 1 / F_REF
    t_end = (RESET_CYCLES + CYCLES + 1) * period
    t_step = 1 / (50 * NR * F_REF)
    wire = "\n".join(
        f"cw_{n} {n} 0 {{cwire*cap_scale}}"
        for n in (["REF_IN", "REF_B", "EN", "RST_N"] + bus("FC", 7).split() + bus("FF", 64).split()
                  + bus("T", 10).split() + bus("CR", 5).split() + bus("CN", 5).split()))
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
xlogic VDD 0 REF_B RST_N {bus("T", 10)} {bus("CR", 5)} {bus("CN", 5)}
+ {bus("FC", 7)} {bus("FF", 64)} EN adpll_logic
+ preset_coarse={op['band']} preset_fine={op['fine_q8']} gain={op['gain_q']}
+ phase_offset={op['offset_q16']} nr={NR_Q16}

* WIRE LOADS
{wire}

.ic v(xanalog.P[0])=0 v(xanalog.P[1])={{vdd}}
.options method=trap
.tran {t_step:.4g} {t_end:.6g} 0 {t_step:.4g}
.end
"""


def read_trace(path):
    """phi_e (UI) and TDC code k per REF cycle from the logic's trace, in cycle order."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 7:
                raise ValueError
            rows.append((int(fields[0]), int(fields[1]) / 65536, int(fields[2])))
        except ValueError as err:
            raise spice.SimulationError(f"{path}:{number}: cannot read '{line}'") from err
    if not rows:
        raise spice.SimulationError(f"{path}: no cycles")
    rows.sort()
    if [row[0] for row in rows] != list(range(len(rows))):
        raise spice.SimulationError(f"{path}: cycles missing or repeated")
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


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

    library = ROOT / "build" / "cosim" / "adpll_cosim.so"
    if not library.exists():
        raise SystemExit(f"{library} missing: run make build")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.time()
    log = spice.run(loop_deck(op), folder / "loop", "loop", timeout=100 * 60)
    if "Cannot open" in log or "failed to load" in log:
        raise SystemExit("the logic library did not load")
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60

    loop_phi, codes = read_trace(folder / "loop" / "logic_trace.txt")
    if len(loop_phi) < CYCLES:
        raise SystemExit(f"the loop ran {len(loop_phi)} of {CYCLES} REF cycles")
    loop_phi = loop_phi[:CYCLES]

    # The model starts from the DCO phase of the loop's first sample.
    model_phi = model.step_response(op["k_ui"], abs(op["gain"]), op["fine"], NR,
                                    step_ui=STEP_UI, cycles=CYCLES,
                                    start_phase=tdc_code.xi(int(codes[0])))
    print(f"lock_error_ui = {figures.lock_error_ui(loop_phi):.4f}")
    print(f"step_mismatch_pct = {figures.step_mismatch_pct(model_phi, loop_phi):.2f}")
    print(f"model_lock_error_ui = {figures.lock_error_ui(model_phi):.4f}")
    print(f"loop_cpu_minutes = {cpu_minutes:.1f}")
    print(f"loop_wall_minutes = {(time.time() - wall) / 60:.1f}")
    np.savetxt(folder / "phase_error.csv", np.column_stack([model_phi[:CYCLES], loop_phi]),
               delimiter=",", header="model_ui,loop_ui", comments="")
    if args.plot:
        plot(model_phi, loop_phi, op, args.plot, corner)


if __name__ == "__main__":
    main()
