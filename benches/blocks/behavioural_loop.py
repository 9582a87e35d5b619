"""Closed loop on the behavioural blocks with the loop logic co-simulated, against the model."""

import argparse
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mystic_tick.trace import TraceError, read_trace  # noqa: E402
from mystic_tick import figures, model, spice, tdc_code  # noqa: E402

F_REF = 250e6
CYCLES = 180
RESET_CYCLES = 3
SYNC_EDGES = 2  # REF edges of the logic's reset synchroniser after RST_N rises
STEP_UI = 0.5
START_PHASE = 0.3

# BEHAVIOURAL BLOCKS
# Default DCO law (period in seconds: t0 + FC*tc + nFF*tf + nFF^2*tf2), fine step about
# 1.4 MHz at 3.6 GHz. The loop bench replaces it with a law fitted at its corner.
DCO = dict(t0=133.3e-12, tc=2.7e-12, tf=0.108e-12, tf2=0.0)
COARSE = 52
COUNTER = dict(tclk=[8e-12] * 5, tedge=10e-12, lag_rise=25e-12, lag_fall=25e-12,
               ckv_edge=12e-12)
IDEAL_EDGES = np.arange(tdc_code.STEPS) / tdc_code.STEPS
BEHAVIOURAL = ("dco", "ckv_buffer", "tspc_counter", "counter_sampler", "tdc")


def period(coarse, fine, dco=DCO):
    return dco["t0"] + coarse * dco["tc"] + fine * dco["tf"] + fine ** 2 * dco.get("tf2", 0.0)


def loop_settings(nr=14.4, coarse=COARSE, gain_error=0.0, dco=DCO, gain=None):
    """Preset fine code, K and G for the behavioural DCO at Nr.

    G is the logic's gain register: 1/abs(K) by default, or the value the loop bench
    normalised on transistors.
    """
    fine = np.arange(model.FINE_UNITS + 1)
    ratios = 1 / (period(coarse, fine, dco) * F_REF)
    target = nr - ratios
    inside = np.nonzero((target[:-1] >= 0) != (target[1:] >= 0))[0]
    if inside.size == 0:
        raise ValueError(f"Nr = {nr} is outside coarse band {coarse}")
    low = int(inside[0])
    fine_exact = low + (nr - ratios[low]) / (ratios[low + 1] - ratios[low])
    fine_preset = round(fine_exact * 256) / 256
    K = float(ratios[low + 1] - ratios[low])
    G = 1 / abs(K * (1 + gain_error)) if gain is None else gain
    return dict(Nr=nr, coarse=coarse, fine_preset=fine_preset, K=K, G=G, ratios=ratios)


def bus(name, high, low=0):
    # Plain net names: a bracketed name would break the XSPICE vectors after expansion
    return " ".join(f"{name}{i}" for i in range(high, low - 1, -1))


def buffer_lines(cell, source, output):
    """The transistor cell when it has been built, else a pair of kit inverters."""
    built = ROOT / "build" / "netlist" / f"{cell}.spice"
    if built.exists():
        return [f'.include "{built}"', f"x{cell} VDD 0 {source} {output} {cell}"], "transistors"
    return [f"x{cell}_1 0 VDD {source} {output}_m INVx1_ASAP7_75t_R",
            f"x{cell}_2 0 VDD {output}_m {output} INVx1_ASAP7_75t_R",
            f"cw_{output}_m {output}_m 0 {{cwire*cap_scale}}"], "kit inverter pair"


def deck_text(settings, corner, max_step, dco=DCO, counter=COUNTER, edges=None, cycles=CYCLES,
              header=None):
    """Settling-run deck and the view of every block in it."""
    behavioural = ROOT / "spice" / "behavioural"
    logic = (ROOT / "spice" / "logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    ref_lines, ref_kind = buffer_lines("ref_buffer", "REF_IN", "REF_B")
    edges = IDEAL_EDGES if edges is None else model.measured_edges(edges)

    stop = (RESET_CYCLES + cycles + 1.5) / F_REF
    release = (RESET_CYCLES - 0.5) / F_REF
    pin = release - SYNC_EDGES / F_REF
    nr_q = int(np.floor(settings["Nr"] * 65536))
    gain_q = model.to_fixed(settings["G"], model.GAIN_BITS)
    fine_q = model.to_fixed(settings["fine_preset"], model.OTW_BITS)
    offset_q = model.to_fixed(STEP_UI, model.PHASE_BITS)

    nets = (["REF_IN", "REF_B", "CKV", "RST_N", "EN"] + bus("P", 4).split() + bus("Q", 4).split()
            + bus("T", 9).split() + bus("CR", 4).split() + bus("CN", 4).split()
            + bus("FC", 6).split() + bus("FF", 63).split())
    wires = [f"cw{i} {net} 0 {{cwire*cap_scale}}" for i, net in enumerate(nets)]
    delays = " ".join(f"tclk{i}={value:.4g}" for i, value in enumerate(counter["tclk"]))
    edge_params = " ".join(f"e{k}={value:.6f}" for k, value in enumerate(edges))

    lines = [
        "* Behavioural closed loop",
        header if header is not None else spice.header_text(corner),
        spice.netlist_text(["INVx1_ASAP7_75t_R"]),
        *(f'.include "{behavioural / name}.spice"'
          for name in ("dco_behav", "ckv_buffer_behav", "tspc_counter_behav",
                       "counter_sampler_behav", "tdc_behav")),
        logic,
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd VDD 0 {vdd}",
        f"Vref ref_source 0 PULSE(0 {{vdd}} 1n 20p 20p {0.5 / F_REF - 20e-12:.4e} {1 / F_REF:.4e})",
        "Rref ref_source REF_IN 50",
        f"Vrst rst_source 0 PWL(0 0 {pin:.4e} 0 {pin + 50e-12:.4e} {{vdd}})",
        "Rrst rst_source RST_N 1k",
        *ref_lines,
        "",
        "* LOOP",
        f"xdco VDD 0 {bus('FC', 6)} {bus('FF', 63)} {bus('P', 4)} PHASE dco_behav"
        f" t0={dco['t0']:.6g} tc={dco['tc']:.6g} tf={dco['tf']:.6g} tf2={dco.get('tf2', 0.0):.6g}"
        f" phase0={START_PHASE}",
        f"xckv VDD 0 P0 CKV ckv_buffer_behav lag_rise={counter['lag_rise']:.4g}"
        f" lag_fall={counter['lag_fall']:.4g} tedge={counter['ckv_edge']:.4g}",
        f"xcounter VDD 0 CKV {bus('Q', 4)} tspc_counter_behav {delays}"
        f" tedge={counter['tedge']:.4g}",
        f"xsampler VDD 0 REF_B CKV {bus('Q', 4)} {bus('CR', 4)} {bus('CN', 4)}"
        " counter_sampler_behav",
        f"xtdc VDD 0 REF_B PHASE {bus('T', 9)} tdc_behav {edge_params}",
        f"xlogic VDD 0 REF_B {bus('T', 9)} {bus('CR', 4)} {bus('CN', 4)} {bus('FC', 6)}"
        f" {bus('FF', 63)} EN RST_N adpll_logic nr={nr_q} gain={gain_q}"
        f" preset_coarse={settings['coarse']} preset_fine={fine_q} phase_offset={offset_q}",
        "",
        "* WIRE LOADS",
        *wires,
        "",
        ".options method=trap",
        ".save v(REF_B) v(PHASE)",
        f".tran 1p {stop:.4e} 0 {max_step} uic",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage all",
        "wrdata edges.txt v(REF_B) v(PHASE)",
        ".endc",
        ".end",
        "",
    ]
    views = {name: "behavioural" for name in BEHAVIOURAL}
    views.update(ref_buffer=ref_kind, logic="RTL (Verilator)")
    return "\n".join(lines), views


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
    return float(np.interp(crossing[first], time_s, phase))


# FITS
def fit_period_law(codes, frequencies):
    """Period law t0 + n*tf + n^2*tf2 of one band, through the measured fine codes n.

    Three codes give the quadratic exactly, more a least-squares fit, two a straight line.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != frequencies.shape or codes.size < 2 or np.unique(codes).size != codes.size:
        raise ValueError("need at least two distinct fine codes, one frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be finite and positive")
    periods = 1 / frequencies
    degree = min(2, codes.size - 1)
    coefficients = np.polynomial.polynomial.polyfit(codes, periods, degree)
    tf2 = coefficients[2] if degree == 2 else 0.0
    law = dict(t0=float(coefficients[0]), tc=0.0, tf=float(coefficients[1]), tf2=float(tf2))
    fine = np.arange(model.FINE_UNITS + 1)
    law["ratios"] = 1 / (period(0, fine, law) * F_REF)
    return law


def crossings(time_s, values, level, rising=None):
    """Interpolated times where values cross level (rising only, falling only, or both)."""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def fit_counter(time_s, source, clock, outputs, vdd, skip=1):
    """Behavioural CKV buffer and counter parameters from a transistor run.

    lag_rise, lag_fall: P0 to CKV at vdd/2, less half the fitted CKV ramp (ckv_edge), because
    the behavioural buffer starts its ramp after the lag. delay: CKV rising to each bit's
    vdd/2 crossing, mean over its transitions after the first `skip` clock edges. tedge: the
    output ramp that gives the measured 20 to 80 % time. tclk: delay less the behavioural
    bridge's own 1 ps and half the ramp.
    """
    time_s = np.asarray(time_s, dtype=float)
    clock = np.asarray(clock, dtype=float)
    outputs = np.atleast_2d(np.asarray(outputs, dtype=float))
    edges = crossings(time_s, clock, vdd / 2, rising=True)
    if edges.size < skip + 3:
        raise ValueError(f"clock has {edges.size} rising edges, at least {skip + 3} needed")
    period = float(np.median(np.diff(edges)))
    begin = edges[skip] - period / 2

    lags = {}
    for rising in (True, False):
        after = crossings(time_s, clock, vdd / 2, rising=rising)
        before = crossings(time_s, np.asarray(source, dtype=float), vdd / 2, rising=rising)
        before = before[before > begin]
        if before.size == 0:
            raise ValueError("P0 does not switch")
        index = np.searchsorted(after, before)
        valid = index < after.size
        lag = after[index[valid]] - before[valid]
        if lag.size == 0 or np.any(lag > period / 2):
            raise ValueError("CKV does not follow P0 within half a period")
        lags[rising] = float(np.mean(lag))
    ckv_edge = float(np.mean(ramp_times(time_s, clock, vdd, begin, period))) / 0.6

    delay, ramps = [], []
    for bit, wave in enumerate(outputs):
        times = crossings(time_s, wave, vdd / 2)
        times = times[times > edges[skip]]
        if times.size == 0:
            raise ValueError(f"output bit {bit} never switches after clock edge {skip}")
        before = edges[np.searchsorted(edges, times) - 1]
        delays = times - before
        if np.any(delays > period / 2):
            raise ValueError(f"output bit {bit} switches more than half a period after the clock")
        delay.append(float(np.mean(delays)))
        ramps += ramp_times(time_s, wave, vdd, edges[skip], period)
    tedge = float(np.mean(ramps)) / 0.6
    tclk = [max(d - 1e-12 - tedge / 2, 1e-12) for d in delay]
    return dict(delay=delay, tedge=tedge, tclk=tclk, period=period, lag=lags,
                lag_rise=lags[True] - ckv_edge / 2, lag_fall=lags[False] - ckv_edge / 2,
                ckv_edge=ckv_edge)


def ramp_times(time_s, wave, vdd, begin, period):
    """20 to 80 % times of every edge of wave after begin."""
    times = []
    for low, high in ((0.2, 0.8), (0.8, 0.2)):
        start = crossings(time_s, wave, low * vdd, rising=high > low)
        end = crossings(time_s, wave, high * vdd, rising=high > low)
        for t in start[start > begin]:
            later = end[end > t]
            if later.size and later[0] - t < period / 2:
                times.append(later[0] - t)
    if not times:
        raise ValueError("no whole edge to time")
    return times


# DEVICE COUNT
def _expanded(deck):
    def read(match):
        path = Path(match.group(1))
        return _expanded(path.read_text()) if path.suffix == ".spice" and path.exists() else ""
    return re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', read, deck)


def _statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def _instances(deck):
    """Top-level statements, and every subckt's statements by name."""
    top, cells, current = [], {}, None
    for line in _statements(_expanded(deck)):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            cells[current] = []
        elif word == ".ends":
            current = None
        else:
            (cells[current] if current else top).append(line)
    return top, cells


def _count(deck, first):
    top, cells = _instances(deck)

    def count(lines, depth=0):
        total = 0
        for line in lines:
            head = line[0].lower()
            if head == first:
                total += 1
            elif head == "x" and depth < 20:
                name = [w for w in line.split() if "=" not in w][-1].lower()
                total += count(cells.get(name, []), depth + 1)
        return total
    return count(top)


def finfet_count(deck):
    return _count(deck, "n")


def xspice_count(deck):
    return _count(deck, "a")


# RUNS WITH PROGRESS
def run_with_progress(deck, folder, name, cycles, label, timeout=3600, every=20):
    """spice.run with 'REF cycle n of N' lines read from the logic's trace as it grows."""
    folder = Path(folder)
    trace = folder / "logic_trace.txt"
    trace.unlink(missing_ok=True)
    outcome = {}

    def target():
        try:
            outcome["log"] = spice.run(deck, folder, name, timeout=timeout)
        except Exception as err:  # reported from the calling thread
            outcome["error"] = err

    worker = threading.Thread(target=target)
    worker.start()
    shown = 0
    while worker.is_alive():
        worker.join(5)
        done = min(_traced_cycles(trace), cycles)
        if done >= shown + every or done == cycles > shown:
            shown = done
            print(f"{label}: REF cycle {done} of {cycles}", flush=True)
    if "error" in outcome:
        raise outcome["error"]
    return outcome["log"]


def _traced_cycles(trace):
    try:
        return sum(1 for line in trace.read_text().splitlines() if line and line[0] != "#")
    except OSError:
        return 0


def run_cost(log):
    """Time points and Newton iterations from ngspice's rusage lines."""
    cost = {}
    labels = (("points", "Transient timepoints"), ("iterations", "Transient iterations"))
    for key, pattern in labels:
        for line in log.splitlines():
            if line.strip().startswith(pattern) and "last" not in line:
                cost[key] = int(float(line.split("=")[1]))
    return cost


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/behavioural_loop")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--max-step", default="5p")
    parser.add_argument("--gain-error", type=float, default=0.0,
                        help="relative error of K_hat used for G in the logic")
    args = parser.parse_args(argv)

    settings = loop_settings(gain_error=args.gain_error)
    deck, views = deck_text(settings, args.corner, args.max_step)
    folder = Path(args.folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    log = run_with_progress(deck, folder, "loop", CYCLES, "behavioural loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime - before.ru_utime
    wall_s = time.time() - start

    try:
        loop_phi_e, rows = read_trace(folder / "logic_trace.txt")
    except TraceError as err:
        raise spice.SimulationError(str(err)) from err
    if loop_phi_e.size < CYCLES:
        raise spice.SimulationError(f"trace holds {loop_phi_e.size} cycles, {CYCLES} needed")
    start_phase = first_sample_phase(folder)
    model_phi_e = model.step_response(settings["K"], settings["G"], settings["fine_preset"],
                                      settings["Nr"], cycles=CYCLES, ratios=settings["ratios"],
                                      start_phase=start_phase)
    np.savetxt(folder / "phi_e.txt", np.column_stack([loop_phi_e[:CYCLES], model_phi_e]),
               header="loop model")

    for block, view in views.items():
        print(f"view_{block} = {view}")
    print(f"fine_preset = {settings['fine_preset']:.4f}")
    print(f"K_per_code = {settings['K']:.6f}")
    print(f"G = {settings['G']:.2f}")
    print(f"lock_error_ui = {figures.lock_error_ui(loop_phi_e, CYCLES):.4f}")
    print(f"model_lock_error_ui = {figures.lock_error_ui(model_phi_e, CYCLES):.4f}")
    print(f"step_mismatch_pct = {figures.step_mismatch_pct(model_phi_e, loop_phi_e):.1f}")
    for key, value in run_cost(log).items():
        print(f"{key} = {value}")
    print(f"cpu_minutes = {cpu_s / 60:.2f}")
    print(f"wall_s = {wall_s:.1f}")
    if figures.lock_error_ui(loop_phi_e, CYCLES) >= 0.05:
        print("loop did not lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
