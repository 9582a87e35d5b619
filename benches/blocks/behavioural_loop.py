"""Closed loop on the behavioural blocks with the loop logic co-simulated, against the model."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mystic_tick.trace import read_trace  # noqa: E402
from mystic_tick import figures, model, spice  # noqa: E402

F_REF = 250e6
CYCLES = 180
RESET_CYCLES = 3

# BEHAVIOURAL DCO LAW
# Period in seconds: t0 + FC*tc + nFF*tf, fine step about 1.4 MHz at 3.6 GHz.
DCO = dict(t0=133.3e-12, tc=2.7e-12, tf=0.108e-12)
COARSE = 52
START_PHASE = 0.3


def period(coarse, fine):
    return DCO["t0"] + coarse * DCO["tc"] + fine * DCO["tf"]


def loop_settings(nr=14.4, coarse=COARSE, gain_error=0.0):
    """Preset fine code, K and G for the behavioural DCO at Nr."""
    ratios = 1 / (period(coarse, np.arange(model.FINE_UNITS + 1)) * F_REF)
    fine_exact = (1 / (nr * F_REF) - period(coarse, 0)) / DCO["tf"]
    if not 0 <= fine_exact < model.FINE_UNITS - 1:
        raise ValueError(f"Nr = {nr} is outside coarse band {coarse}")
    fine_preset = round(fine_exact * 256) / 256
    K = float(np.interp(fine_exact, np.arange(ratios.size - 1), np.diff(ratios)))
    G = 1 / abs(K * (1 + gain_error))
    return dict(Nr=nr, coarse=coarse, fine_preset=fine_preset, K=K, G=G, ratios=ratios)


def bus(name, high, low=0):
    # Plain net names: a bracketed name would break the XSPICE vectors after expansion
    return " ".join(f"{name}{i}" for i in range(high, low - 1, -1))


def buffer_lines(cell, source, output):
    """The transistor cell when it has been built, else a pair of kit inverters."""
    built = ROOT / "build" / "netlist" / f"{cell}.spice"
    if built.exists():
        return [f'.include "{built}"', f"x{cell} VDD 0 {source} {output} {cell}"], cell
    return [f"x{cell}_1 0 VDD {source} {output}_m INVx1_ASAP7_75t_R",
            f"x{cell}_2 0 VDD {output}_m {output} INVx1_ASAP7_75t_R",
            f"cw_{output}_m {output}_m 0 {{cwire*cap_scale}}"], "kit inverter pair"


def deck_text(settings, corner, max_step):
    behavioural = ROOT / "spice" / "behavioural"
    logic = (ROOT / "spice" / "logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    ref_lines, ref_kind = buffer_lines("ref_buffer", "REF_IN", "REF_B")
    ckv_lines, ckv_kind = buffer_lines("ckv_buffer", "P0", "CKV")

    stop = (RESET_CYCLES + CYCLES + 1.5) / F_REF
    release = (RESET_CYCLES - 0.5) / F_REF
    nr_q = int(np.floor(settings["Nr"] * 65536))
    gain_q = model.to_fixed(settings["G"], model.GAIN_BITS)
    fine_q = model.to_fixed(settings["fine_preset"], model.OTW_BITS)

    nets = (["REF_IN", "REF_B", "CKV", "RST_N", "EN"] + bus("P", 4).split() + bus("Q", 4).split()
            + bus("T", 9).split() + bus("CR", 4).split() + bus("CN", 4).split()
            + bus("FC", 6).split() + bus("FF", 63).split())
    wires = [f"cw{i} {net} 0 {{cwire*cap_scale}}" for i, net in enumerate(nets)]

    lines = [
        "* Behavioural closed loop",
        spice.header_text(corner),
        spice.netlist_text(["INVx1_ASAP7_75t_R"]),
        *(f'.include "{behavioural / name}.spice"'
          for name in ("dco_behav", "tspc_counter_behav", "counter_sampler_behav", "tdc_behav")),
        logic,
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd VDD 0 {vdd}",
        f"Vref ref_source 0 PULSE(0 {{vdd}} 1n 20p 20p {0.5 / F_REF - 20e-12:.4e} {1 / F_REF:.4e})",
        "Rref ref_source REF_IN 200",
        f"Vrst rst_source 0 PWL(0 0 {release:.4e} 0 {release + 50e-12:.4e} {{vdd}})",
        "Rrst rst_source RST_N 1k",
        *ref_lines,
        "",
        "* LOOP",
        f"xdco VDD 0 {bus('FC', 6)} {bus('FF', 63)} {bus('P', 4)} dco_behav"
        f" t0={DCO['t0']} tc={DCO['tc']} tf={DCO['tf']} phase0={START_PHASE}",
        *ckv_lines,
        f"xcounter VDD 0 CKV {bus('Q', 4)} tspc_counter_behav",
        f"xsampler VDD 0 REF_B CKV {bus('Q', 4)} {bus('CR', 4)} {bus('CN', 4)}"
        " counter_sampler_behav",
        f"xtdc VDD 0 REF_B {bus('P', 4)} {bus('T', 9)} tdc_behav",
        f"xlogic VDD 0 REF_B {bus('T', 9)} {bus('CR', 4)} {bus('CN', 4)} {bus('FC', 6)}"
        f" {bus('FF', 63)} EN RST_N adpll_logic nr={nr_q} gain={gain_q}"
        f" preset_coarse={settings['coarse']} preset_fine={fine_q} phase_offset=32768",
        "",
        "* WIRE LOADS",
        *wires,
        "",
        ".options method=trap",
        f".tran 1p {stop:.4e} 0 {max_step}",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata edges.txt v(REF_B) v(xdco.phase)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), dict(ref_buffer=ref_kind, ckv_buffer=ckv_kind)


def first_sample_phase(folder):
    """DCO phase at the REF_B edge whose sample the logic takes first."""
    time_s, data = spice.read_wrdata(Path(folder) / "edges.txt", 2)
    ref_b, phase = data[:, 0], data[:, 1]
    half = spice.vdd() / 2
    rising = np.nonzero((ref_b[:-1] < half) & (ref_b[1:] >= half))[0]
    crossing = time_s[rising] + (half - ref_b[rising]) / (ref_b[rising + 1] - ref_b[rising]) * (
        time_s[rising + 1] - time_s[rising])
    release = (RESET_CYCLES - 0.5) / F_REF
    first = np.nonzero(crossing > release)[0][0] - 1
    return float(np.interp(crossing[first], time_s, phase)) + START_PHASE


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/behavioural_loop")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--max-step", default="2p")
    parser.add_argument("--gain-error", type=float, default=0.0,
                        help="relative error of K_hat used for G in the logic")
    args = parser.parse_args(argv)

    settings = loop_settings(gain_error=args.gain_error)
    deck, buffers = deck_text(settings, args.corner, args.max_step)
    folder = Path(args.folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    spice.run(deck, folder, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime - before.ru_utime - before.ru_stime
    wall_s = time.time() - start

    loop_phi_e, rows = read_trace(folder / "logic_trace.txt")
    if loop_phi_e.size < CYCLES:
        raise spice.SimulationError(f"trace holds {loop_phi_e.size} cycles, {CYCLES} needed")
    start_phase = first_sample_phase(folder)
    model_phi_e = model.step_response(settings["K"], settings["G"], settings["fine_preset"],
                                      settings["Nr"], cycles=CYCLES, ratios=settings["ratios"],
                                      start_phase=start_phase)
    np.savetxt(folder / "phi_e.txt", np.column_stack([loop_phi_e[:CYCLES], model_phi_e]),
               header="loop model")

    print(f"ref_buffer = {buffers['ref_buffer']}")
    print(f"ckv_buffer = {buffers['ckv_buffer']}")
    print(f"fine_preset = {settings['fine_preset']:.4f}")
    print(f"K_per_code = {settings['K']:.6f}")
    print(f"G = {settings['G']:.2f}")
    print(f"lock_error_ui = {figures.lock_error_ui(loop_phi_e, CYCLES):.4f}")
    print(f"model_lock_error_ui = {figures.lock_error_ui(model_phi_e, CYCLES):.4f}")
    print(f"step_mismatch_pct = {figures.step_mismatch_pct(model_phi_e, loop_phi_e):.1f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"wall_s = {wall_s:.1f}")
    if figures.lock_error_ui(loop_phi_e, CYCLES) >= 0.05:
        print("loop did not lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
