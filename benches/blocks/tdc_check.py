#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from mystic_tick import spice, tdc_code, tdc_edges  # noqa: E402

GOLDEN = (np.sqrt(5) - 1) / 2
RING_LOAD = "6.2f"  # stand-in for the dco's own load, sets about 3.6 GHz at tt
SETTLE = 1.5e-9
COLUMNS = ["P0", "P1", "P2", "P3", "P4", "REF_B"] + [f"T{i}" for i in range(10)]


def bus(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


# DECK
def deck(corner, ref_period, samples, seed=None):
    netlist = spice.netlist_text(["tdc", "ref_buffer", "INVx1_ASAP7_75t_R"])
    if seed is not None:
        netlist = tdc_edges.with_mismatch(spice.expand(netlist), seed)
    stop = SETTLE + (samples + 1) * ref_period
    # At ff and -40 C the step collapses on REF_IN after its edge unless it is held at 2 ps.
    step = 2e-12 if corner == "ff" else 1 / 3.6e9 / 60
    ring = "\n".join(
        f"nrn{i} P{(i + 1) % 5} P{i} 0 0 nmos_lvt l=20n nfin=4 {spice.junctions(4)}\n"
        f"nrp{i} P{(i + 1) % 5} P{i} VDD VDD pmos_lvt l=20n nfin=4 {spice.junctions(4)}\n"
        f"cring{i} P{i} 0 {{{RING_LOAD}*cap_scale}}" for i in range(5))
    counter_clocks = "\n".join(
        f"xcs{i} 0 VDD REF_B CSK{i} INVx1_ASAP7_75t_R\ncw_csk{i} CSK{i} 0 {{cwire*cap_scale}}"
        for i in range(10))
    logic_inputs = "\n".join(
        f"xlt{i} 0 VDD T{i} TL{i} INVx1_ASAP7_75t_R\ncw_tl{i} TL{i} 0 {{cwire*cap_scale}}"
        for i in range(10))
    wire = "\n".join(
        f"cw_{n} {n} 0 {{cwire*cap_scale}}"
        for n in ["REF_IN", "REF_B"] + bus("P", 5).split() + bus("T", 10).split())
    vectors = " ".join(f"v({n})" for n in COLUMNS)
    return f"""* tdc and ref_buffer development bench, {corner}
{spice.header_text(corner)}
{netlist}

* SUPPLY AND REFERENCE
vdd VDD 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {SETTLE - 0.5 * ref_period:.6g} 25p 25p {ref_period / 2 - 25e-12:.6g} {ref_period:.6g})
rref ref_source REF_IN 50
xref VDD 0 REF_IN REF_B ref_buffer

* BENCH RING
{ring}

* TDC AND ITS LOADS
xtdc VDD 0 REF_B {bus("P", 5)} {bus("T", 10)} tdc
{logic_inputs}

* REF_B LOADS
{counter_clocks}
croot REF_B 0 {{5f*cap_scale}}

* WIRE LOADS
{wire}

.ic v(P0)=0 v(P1)={{vdd}} v(P2)=0 v(P3)={{vdd}}
.options method=trap xmu=0.45
.tran {step:.4g} {stop:.6g} 0 {step:.4g} uic
.control
set wr_singlescale
run
wrdata tdc.dat {vectors}
.endc
.end
"""


# WAVEFORM ANALYSIS
def crossings(time, value, level, rising=True):
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def samples_of(time, data, supply):
    """Theta, held T word and settling time after every REF_B rising edge."""
    half = supply / 2
    ring = crossings(time, data[:, 0], half)
    ref = crossings(time, data[:, 5], half)
    ref = ref[ref > SETTLE - 0.1e-9]
    if len(ring) < 3 or len(ref) < 3:
        raise spice.SimulationError("too few ring or REF_B edges")
    rows = []
    for start, end in zip(ref[:-1], ref[1:]):
        last = np.searchsorted(ring, start) - 1
        if last < 0 or last + 1 >= len(ring):
            continue
        period = ring[last + 1] - ring[last]
        theta = (start - ring[last]) / period
        held = (end - 5e-12 > time).sum() - 1
        levels = data[held, 6:16]
        if np.any((levels > 0.2 * supply) & (levels < 0.8 * supply)):
            raise spice.SimulationError(f"T not at a rail before REF_B at {end:.4g} s: {levels}")
        bits = [int(v > half) for v in levels]
        window = (time > start) & (time < end - 5e-12)
        settle = 0.0
        for column in range(6, 16):
            trace = data[window, column]
            moved = np.nonzero(np.diff(trace > half))[0]
            if len(moved):
                settle = max(settle, time[window][moved[-1] + 1] - start)
        rows.append((theta, tdc_code.pattern(bits), settle, period))
    if not rows:
        raise spice.SimulationError("no REF_B edge inside the ring record")
    return np.array(rows)


def circular(x):
    return (x + 0.5) % 1.0 - 0.5


def edge_positions(theta, words):
    """The 20 sampled edges in UI, ordered by their ideal phase m/20.

    Every T[j] turns 1 at its phase and 0 half a period later. Each edge is placed between
    the two samples, one either side, that leave the fewest samples on the wrong side.
    """
    bits = (words[:, None] >> np.arange(10)) & 1
    edges = {}
    for j, phase in enumerate(tdc_code.PHASES):
        for turns_on in (1, 0):
            ideal = (phase + (0 if turns_on else 0.5)) % 1.0
            offset = circular(theta - ideal)
            near = np.abs(offset) < 0.2
            order = np.argsort(offset[near])
            x = offset[near][order]
            after = bits[near][order, j] == turns_on
            if len(x) < 4 or after.all() or not after.any():
                raise spice.SimulationError(f"T[{j}] shows no edge near {ideal:.3f} UI")
            wrong = [np.sum(after[:n]) + np.sum(~after[n:]) for n in range(1, len(x))]
            n = int(np.argmin(wrong)) + 1
            edges[round(ideal * 20) % 20] = ideal + (x[n - 1] + x[n]) / 2
    return np.array([edges[m] for m in range(20)])


def spacing(edges):
    """Edge errors about their mean offset, and spacing errors of neighbouring edges, in UI."""
    ideal = np.arange(20) / 20
    error = circular(edges - ideal)
    error -= error.mean()
    gaps = np.diff(np.append(error, error[0]))
    return error, gaps


def code_errors(theta, words):
    true = np.floor(20 * theta).astype(int) % 20
    found = np.array([tdc_code.decode(int(w)) for w in words])
    miss = (found - true + 10) % 20 - 10
    bubbles = sum(int(w) not in tdc_code.TABLE for w in words)
    return miss, bubbles


# RUN
def ring_period(corner, folder):
    """Loaded bench ring period from a short run with REF idle."""
    text = deck(corner, 2e-9, 1)
    spice.run(text, folder, "period", timeout=1800)
    time, data = spice.read_wrdata(Path(folder) / "tdc.dat", len(COLUMNS))
    rises = crossings(time, data[:, 0], spice.CORNERS[corner]["vdd"] / 2)
    rises = rises[rises > 0.5e-9]
    if len(rises) < 4:
        raise spice.SimulationError(f"{folder}: bench ring did not start")
    return float(np.median(np.diff(rises)))


def check(corner, seed, samples, root):
    tag = f"{corner}_nominal" if seed is None else f"{corner}_seed{seed}"
    folder = Path(root) / tag
    period = ring_period(corner, folder)
    ref_period = (max(1, np.floor(0.5e-9 / period)) + GOLDEN) * period
    spice.run(deck(corner, ref_period, samples, seed), folder, "sweep", timeout=7200)
    time, data = spice.read_wrdata(folder / "tdc.dat", len(COLUMNS))
    supply = spice.CORNERS[corner]["vdd"]
    rows = samples_of(time, data, supply)
    theta, words, settle = rows[:, 0], rows[:, 1].astype(int), rows[:, 2]
    ui = float(np.median(rows[:, 3]))
    miss, bubbles = code_errors(theta, words)
    edges = edge_positions(theta, words)
    error, gaps = spacing(edges)
    aperture = -float(np.mean(circular(edges - np.arange(20) / 20)))
    aligned, _ = code_errors((theta + aperture) % 1.0, words)
    ref_b = crossings(time, data[:, 5], 0.5 * supply)
    low = crossings(time, data[:, 5], 0.2 * supply)
    high = crossings(time, data[:, 5], 0.8 * supply)
    rise_time = np.median(high[np.searchsorted(high, low[:-1])] - low[:-1])
    return dict(
        tag=tag, freq_ghz=1e-9 / ui, samples=len(theta),
        max_gap_ps=float(np.max(np.diff(np.sort(theta)))) * ui * 1e12,
        code_error_max=int(np.max(np.abs(miss))), code_error_mean=float(np.mean(miss)),
        code_error_aligned_max=int(np.max(np.abs(aligned))),
        bubbles=bubbles, aperture_ps=aperture * ui * 1e12,
        edges_ps=edges * ui * 1e12, edge_error_ps=error * ui * 1e12, spacing_error_ps=gaps * ui * 1e12,
        worst_spacing_ps=float(np.max(np.abs(gaps))) * ui * 1e12,
        valid_ps=float(np.max(settle)) * 1e12, ref_b_rise_ps=float(rise_time) * 1e12,
        ref_b_edges=len(ref_b))


def main():
    parser = argparse.ArgumentParser(description="REF swept across the bench ring's period.")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--seed", nargs="*", type=int, default=[], help="mismatch seeds, tt only")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--folder", default="build/tdc_check")
    args = parser.parse_args()

    jobs = [(corner, None) for corner in args.corner] + [("tt", seed) for seed in args.seed]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: check(*job, args.samples, args.folder), jobs))

    failed = False
    for result in results:
        tag = result["tag"]
        for key in ("freq_ghz", "samples", "max_gap_ps", "code_error_max", "code_error_aligned_max",
                    "code_error_mean", "bubbles", "aperture_ps", "worst_spacing_ps", "valid_ps",
                    "ref_b_rise_ps"):
            print(f"{tag}.{key} = {result[key]:.4g}")
        for m in range(20):
            print(f"{tag}.edge{m:02d}_ps = {result['edges_ps'][m]:.2f}"
                  f"  # error {result['edge_error_ps'][m]:+.2f}, gap after {result['spacing_error_ps'][m]:+.2f}")
        failed |= result["code_error_aligned_max"] > 1 or result["bubbles"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
