#!/usr/bin/env python3
"""Power at 3.6 GHz in lock: the analog top on transistors and the logic from its stock flow."""

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from mystic_tick import blocks, plant, power, spice  # noqa: E402
import logic as logic_bench  # noqa: E402
import loop  # noqa: E402

F_REF = 250e6
NR = 14 + 2 / 5
REF_RISE = 0.3e-9
# The ring starts within 0.4 ns and the tdc's reference settles in the first REF cycle, so
# the charge is taken over the next two whole cycles, each from just before a REF rise.
WINDOWS = [(REF_RISE - 0.1e-9 + k / F_REF, REF_RISE - 0.1e-9 + (k + 1) / F_REF) for k in (1, 2)]
T_END = WINDOWS[-1][1] + 0.05e-9
MAX_STEP = 3e-12
# The two windows must agree far inside the limit's margin, so the run is settled.
MAX_SPREAD = 0.05

# The logic's lock run: lock comes near cycle 420, and the activity is taken over the last
# LOCKED_CYCLES, all in lock.
LOGIC_CYCLES = 700
LOCKED_CYCLES = 256
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STDCELL = FLOW_HOME / "platforms" / "asap7" / "verilog" / "stdcell"
LIBRARIES = FLOW_HOME / "platforms" / "asap7" / "lib" / "NLDM"
KIT_MODELS = ["asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
              "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
              "dff.v", "empty.v"]


# ANALOG TOP IN LOCK
def analog_deck(band, fine_count):
    """The analog top at fixed codes with REF running and every block on its own supply."""
    period = 1 / F_REF
    ref = (f"vref ref_source 0 pulse(0 {{vdd}} {REF_RISE:.4g} {blocks.REF_EDGE:.4g} "
           f"{blocks.REF_EDGE:.4g} {period / 2 - blocks.REF_EDGE:.6g} {period:.6g})")
    lines = blocks.context_lines(band, fine_count, ref)
    top, split = power.split_supplies(blocks.analog_top())
    lines = [top if line == blocks.analog_top() else line for line in lines
             if line != "vdd VDD 0 {vdd}"]
    lines += [f"v{instance} VDD_{instance} 0 {{vdd}}" for instance in split]
    vdd = spice.vdd()
    lines += [
        f".ic v(P_0)=0 v(P_1)={vdd} v(P_2)=0 v(P_3)={vdd} v(P_4)={vdd / 2}",
        ".options method=trap",
        ".save v(P_0) " + " ".join(f"i(v{instance})" for instance in split),
        f".tran {MAX_STEP:.4g} {T_END:.6g} 0 {MAX_STEP:.4g} uic",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage all",
        "wrdata ring.txt v(P_0)",
        *power.charge_lines(split, WINDOWS),
        ".endc",
        ".end",
        "",
    ]
    return f"* mystic-tick analog top in lock, band {band}, {fine_count} fine units\n" + \
        "\n".join(lines), split


def analog_power(folder, workers):
    folder = Path(folder)
    op = loop.find_operating_point(folder / "dco", workers)
    fine_count = int(round(op["fine"]))
    print(f"operating_band = {op['band']}", flush=True)
    print(f"operating_fine = {op['fine']:.3f} (run at {fine_count})", flush=True)

    deck, split = analog_deck(op["band"], fine_count)
    log = spice.run(deck, folder / "top", "top")
    time_s, data = spice.read_wrdata(folder / "top" / "ring.txt", 1)
    edges = loop.behavioural.crossings(time_s, data[:, 0], spice.vdd() / 2, rising=True)
    start, stop = WINDOWS[0][0], WINDOWS[-1][1]
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 10:
        raise spice.SimulationError(f"{folder}: {inside.size} ring edges in the windows")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    print(f"ring_ghz = {frequency / 1e9:.4f} (target {NR * F_REF / 1e9:.4f})", flush=True)
    if abs(frequency / (NR * F_REF) - 1) > 0.01:
        raise spice.SimulationError(f"ring at {frequency / 1e9:.4f} GHz, not at Nr {NR:.2f}")

    charges = power.read_charges(log, split, len(WINDOWS))
    spread = power.window_spread(charges)
    print(f"analog_window_spread_pct = {spread * 100:.2f} (at most {MAX_SPREAD * 100:.0f})",
          flush=True)
    if spread > MAX_SPREAD:
        raise spice.SimulationError(f"supply charge differs by {spread:.1%} between windows")
    return power.block_powers(charges, split, spice.vdd(), 1 / F_REF)


# LOGIC FROM ITS STOCK FLOW
class RecordedRtl(logic_bench.Rtl):
    """The RTL harness, keeping the inputs and outputs of every cycle."""

    def reset(self, preset=None):
        out = super().reset(preset)
        self.rows, self.seen = [pack(self.inputs)], []
        return out

    def cycle(self, *args, **kwargs):
        out = super().cycle(*args, **kwargs)
        self.rows.append(pack(self.inputs))
        self.seen.append(out)
        return out


# (input, bit of its field in a stimulus row), as gate_tb.sv reads them
FIELDS = dict(wdata=0, addr=32, cn=36, cr=44, tdc=52, fine=64, coarse=80, offset=88,
              gain=112, nr=128, preset=152, rst_n=156, we=157)


def pack(inputs):
    values = dict(zip(logic_bench.INPUTS, inputs))
    return sum(values[name] << bit for name, bit in FIELDS.items())


def lock_run(cycles):
    """Inputs and RTL outputs of a lock from reset at Nr 14 + 2/5 on the typical band law."""
    logic_bench.build()
    rtl = RecordedRtl()
    try:
        record = logic_bench.closed_loop(rtl, plant.BandLaw.typical(), NR, cycles)
    finally:
        rtl.close()
    if record["mismatches"]:
        raise spice.SimulationError(f"RTL and model differ in the lock run: "
                                    f"{record['mismatches'][0]}")
    return rtl.rows, rtl.seen


def flow_vt(netlist):
    """The threshold flavour of the routed cells: R, L or SL."""
    kinds = set(re.findall(r"\b\w+_ASAP7_75t_(SL|L|R)\b", netlist))
    if len(kinds) != 1:
        raise spice.SimulationError(f"routed netlist: cell flavours {sorted(kinds) or 'none'}")
    return kinds.pop()


def gate_outputs(text):
    """{cycle: (rdata, coarse, fine ones, thermometer, en, lock, cal_fail)} of outputs.txt."""
    outputs = {}
    for line in text.splitlines():
        fields = line.split()
        if not re.fullmatch(r"\d+ [0-9a-f]{8} [0-9a-f]{2} [0-9a-f]{16} [01] [01] [01]",
                            " ".join(fields)):
            raise spice.SimulationError(f"gate-level outputs: unreadable line {line!r}")
        fine = int(fields[3], 16)
        ones = bin(fine).count("1")
        outputs[int(fields[0])] = (int(fields[1], 16), int(fields[2], 16), ones,
                                   int(fine == (1 << ones) - 1), int(fields[4]),
                                   int(fields[5]), int(fields[6]))
    return outputs


def expected_outputs(seen):
    return {n + 1: (out["rdata"], out["coarse"], out["fine"], out["thermometer"], out["en"],
                    out["lock"], out["cal_fail"]) for n, out in enumerate(seen)}


def gate_run(folder, netlist, rows):
    """Outputs of the routed netlist in Icarus through the lock run, by cycle."""
    (folder / "netlist.v").write_text(re.sub(r"_ASAP7_75t_(SL|L)\b", "_ASAP7_75t_R", netlist))
    (folder / "stimulus.hex").write_text("".join(f"{row:040x}\n" for row in rows))
    sources = [ROOT / "benches" / "power" / "gate_tb.sv", folder / "netlist.v",
               ROOT / "benches" / "power" / "kit_flops.v"] + [STDCELL / name for name in KIT_MODELS]
    code, log, compile_cpu = spice.child(["iverilog", "-g2012", "-o", "gate.vvp"]
                                         + [str(path) for path in sources], folder, 1800)
    if code != 0:
        raise spice.SimulationError(f"iverilog failed:\n{log[-3000:]}")
    cycles = len(rows) - 1
    code, log, run_cpu = spice.child(["vvp", "-n", "gate.vvp", f"+cycles={cycles}",
                                      f"+dump_from={cycles - LOCKED_CYCLES + 1}"], folder, 1800)
    (folder / "vvp.log").write_text(log)
    if code != 0 or not (folder / "activity.vcd").exists():
        raise spice.SimulationError(f"gate-level run failed:\n{log[-3000:]}")
    return gate_outputs((folder / "outputs.txt").read_text()), compile_cpu + run_cpu


# The design after the flow's global route, with its parasitics estimated from the routes.
# Detailed routing would need another 13 GB and 14 minutes beside the flow bench's own.
DESIGN_TCL = """foreach lib {{{libraries}}} {{ read_liberty $lib }}
read_db {results}/5_1_grt.odb
read_sdc {results}/5_1_grt.sdc
source {platform}/setRC.tcl
set_propagated_clock [all_clocks]
estimate_parasitics -global_routing
"""


def openroad(folder, name, script):
    (folder / f"{name}.tcl").write_text(script)
    code, log, seconds = spice.child(["openroad", "-no_init", "-exit", f"{name}.tcl"], folder,
                                     1800)
    (folder / f"{name}.log").write_text(log)
    if code != 0 or "[ERROR" in log:
        raise spice.SimulationError(f"openroad {name} failed:\n{log[-3000:]}")
    return log, seconds


def libraries(vt):
    """The kit's typical libraries of the cell flavour, as the flow's platform lists them."""
    found = [sorted(LIBRARIES.glob(f"asap7sc7p5t_{family}_{vt}VT_TT_nldm_2*.lib*"))
             for family in ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")]
    if any(len(paths) != 1 for paths in found):
        raise spice.SimulationError(f"typical libraries of {vt}VT: {found}")
    return [str(paths[0]) for paths in found]


def logic_power(folder):
    """({internal, switching, leakage, total} mW at tt, CPU seconds) of the routed logic."""
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    code, log, seconds = spice.child([str(ROOT / "scripts" / "flow.sh"), str(folder / "flow"),
                                      str(ROOT / "flow" / "config.mk"), "grt"], folder, 7200)
    cpu += seconds
    (folder / "flow.log").write_text(log)
    results = folder / "flow" / "results" / "asap7" / "adpll_core" / "base"
    if code != 0 or not (results / "5_1_grt.odb").exists():
        raise spice.SimulationError(f"stock flow failed:\n{log[-3000:]}")

    _, seconds = openroad(folder, "netlist", f"read_db {results}/5_1_grt.odb\n"
                                             "write_verilog routed.v\n")
    cpu += seconds
    netlist = (folder / "routed.v").read_text()
    design = dict(results=results, platform=FLOW_HOME / "platforms" / "asap7",
                  libraries=" ".join(libraries(flow_vt(netlist))))

    rows, seen = lock_run(LOGIC_CYCLES)
    gate, seconds = gate_run(folder, netlist, rows)
    cpu += seconds
    expected = expected_outputs(seen)
    wrong = [n for n in expected if gate.get(n) != expected[n]]
    print(f"gate_level_cycles = {len(gate)}", flush=True)
    print(f"gate_level_mismatches = {len(wrong)}", flush=True)
    if wrong or len(gate) != len(expected):
        first = wrong[0] if wrong else None
        raise spice.SimulationError(f"routed logic differs from the RTL in {len(wrong)} cycles, "
                                    f"first {first}: {gate.get(first)} against "
                                    f"{expected.get(first)}")
    window = [expected[n] for n in range(len(rows) - LOCKED_CYCLES, len(rows))]
    if not all(out[5] for out in window):
        raise spice.SimulationError("lock is not held through the activity window")

    log, seconds = openroad(folder, "power", DESIGN_TCL.format(**design)
                            + "read_vcd -scope gate_tb/dut activity.vcd\n"
                            + "report_activity_annotation\nreport_power\n")
    cpu += seconds
    annotated, unannotated = power.read_annotation(log)
    print(f"logic_pins_annotated = {annotated}", flush=True)
    print(f"logic_pins_unannotated = {unannotated}", flush=True)
    return power.read_report_power(log), cpu


# BENCH
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/power").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wall = time.time()
    parts = spice.Parts()
    parts.add("analog", folder / "analog")

    with ThreadPoolExecutor(1) as side:
        logic = side.submit(logic_power, folder / "logic")
        analog = analog_power(folder / "analog", args.workers)
        print(f"cpu_minutes_analog = {parts.minutes('analog'):.2f}", flush=True)
        logic_mw, logic_cpu = logic.result()
    print(f"cpu_minutes_logic = {logic_cpu / 60:.2f}", flush=True)
    # OpenROAD reports three significant figures, so the logic's part is known to 0.01 mW, and
    # the analog blocks to the spread of their two windows.
    for part in ("internal", "switching", "leakage"):
        print(f"logic_{part}_mw = {logic_mw[part]:.2f}")

    shares = dict(analog, logic=logic_mw["total"])
    total = sum(shares.values())
    for name, value in shares.items():
        print(f"{name}_mw = {value:.3f}")
    for name, value in shares.items():
        print(f"share_{name}_pct = {100 * value / total:.1f}")
    print(f"analog_mw = {sum(analog.values()):.3f}")
    print(f"total_mw = {total:.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_minutes = {used / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.1f}")


if __name__ == "__main__":
    with spice.whole_lines():
        main()
