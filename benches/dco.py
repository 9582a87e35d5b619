"""DCO bench: coarse bands across 3.2 to 4.8 GHz and the band figures."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mystic_tick import dco_runs, dco_table, spice  # noqa: E402

SETTLE = 0.3e-9
CYCLES = 4
STEPS_PER_PERIOD = 50
SLOWEST_HZ = 2.5e9
FASTEST_HZ = 8e9
MAX_STEP = 4e-12
# The four end codes keep the 2.5 ps step of a run sized for 8 GHz, as the reach figures had it
END_STEP = 2.5e-12
BRACKET_ROUNDS = 4
MARGIN_BANDS = 1
EXTEND_ROUNDS = 9


# DECK

def deck(corner_header, netlist, fc, ff_count, tstop, step):
    vdd = header_vdd(corner_header)
    lines = [
        f"* dco bench fc={fc} ff={ff_count}",
        corner_header,
        netlist,
        # The first direct operating point iteration can meet a singular matrix at the
        # varactors' internal nodes, so gmin stepping is used from the start.
        ".options method=trap noopiter",
        "vdco vdd 0 {vdd}",
        "vload vddl 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
    ]

    # codes from DC rails into the kit inverters
    pins = [("hi" if fc >> (6 - n) & 1 else "lo") for n in range(7)]
    pins += [("hi" if 63 - n < ff_count else "lo") for n in range(64)]
    lines.append("xdco vdd 0 " + " ".join(pins) + " p4 p3 p2 p1 p0 dco")

    # ring node loads
    for node in range(5):
        lines.append(f"cw{node} p{node} 0 {{cwire*cap_scale}}")
        # one kit inverter input stands in for the tdc until its load is known
        lines.append(f"xtdc{node} 0 vddl p{node} t{node} INVx1_ASAP7_75t_R")
        lines.append(f"ct{node} t{node} 0 {{cwire*cap_scale}}")
    for name in ("ckv", "out"):
        lines.append(f"N{name}p {name} p0 vddl vddl pmos_lvt l=20n nfin=2")
        lines.append(f"N{name}n {name} p0 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"c{name} {name} 0 {{cwire*cap_scale}}")

    lines += [
        # Every ring node is set, one at mid-rail, because a start from p0 alone
        # leaves the operating point singular at the varactor nodes.
        f".ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)={vdd / 2}",
        f".tran {step:.3g} {tstop:.4g} 0 {step:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata dco.txt v(p0) i(vdco)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def header_vdd(corner_header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", corner_header, re.M | re.I)
    return float(match.group(1)) if match else spice.vdd()


def measure_run(corner_header, netlist, fc, ff_count, folder, guess_hz=None):
    """Frequency and DCO supply power at one code."""
    if not (0 <= fc < 128 and 0 <= ff_count <= 64):
        raise ValueError(f"code out of range: fc={fc} ff_count={ff_count}")
    if guess_hz is None:
        tstop, step = SETTLE + (CYCLES + 2.5) / SLOWEST_HZ, 1 / (STEPS_PER_PERIOD * FASTEST_HZ)
    else:
        # Steps above 4 ps stall the start-up edge at ff, so the step is capped there.
        tstop = SETTLE + (CYCLES + 2.5) / (0.8 * guess_hz)
        step = min(MAX_STEP, 1 / (STEPS_PER_PERIOD * guess_hz))
    spice.run(deck(corner_header, netlist, fc, ff_count, tstop, step), folder, "dco")
    vdd = header_vdd(corner_header)
    time_s, data = spice.read_wrdata(Path(folder) / "dco.txt", 2)
    freq = dco_table.frequency(time_s, data[:, 0], vdd / 2, SETTLE, CYCLES)
    window = time_s >= time_s[-1] - CYCLES / freq
    power = -vdd * np.trapezoid(data[window, 1], time_s[window]) / (time_s[window][-1] - time_s[window][0])
    return freq, power


def measure(corner_header, netlist, fc, ff_count, folder):
    """Frequency in Hz at coarse code fc with ff_count fine bits set."""
    return measure_run(corner_header, netlist, fc, ff_count, folder)[0]


# BAND SEARCH

class Runner:
    """Measured codes, run through dco_runs several to one ngspice run."""

    def __init__(self, header, netlist, folder, workers):
        self.header, self.netlist = header, netlist
        self.folder = Path(folder)
        self.workers = workers
        self.results = {}
        self.power = {}
        self.batches = 0

    def run(self, codes, guess, step=None):
        codes = [code for code in dict.fromkeys(codes) if code not in self.results]
        if not codes:
            return
        folder = self.folder / f"batch{self.batches:02d}"
        self.batches += 1
        frequency, power = dco_runs.measure(
            self.header, self.netlist, codes, folder, [guess(fc) for fc, _ in codes],
            step, self.workers)
        for code, value, watts in zip(codes, frequency, power):
            self.results[code], self.power[code] = float(value), float(watts)


def predict(points, target):
    """Coarse code where the fine code 32 frequency meets target, from 1/f linear pieces."""
    pairs = sorted((1 / freq, code) for code, freq in points.items())
    return float(np.interp(1 / target, [p for p, _ in pairs], [c for _, c in pairs]))


def find_bands(runner):
    low, high = dco_table.RANGE_HZ
    runner.run([(0, 32), (0, 16), (127, 32), (127, 48)],
               lambda fc: FASTEST_HZ if fc == 0 else SLOWEST_HZ, END_STEP)
    centres = lambda: {fc: f for (fc, ff), f in runner.results.items() if ff == 32}

    for _ in range(BRACKET_ROUNDS):
        points = centres()
        targets = {round(predict(points, f)): f for f in (low, 0.5 * (low + high), high)}
        probes = sorted(set(targets) - set(points))
        if not probes:
            break
        runner.run([(fc, 32) for fc in probes], targets.get)

    points = centres()
    first = max(0, round(predict(points, high)) - MARGIN_BANDS)
    last = min(127, round(predict(points, low)) + MARGIN_BANDS)
    guess = lambda fc: float(np.interp(fc, sorted(points), [points[c] for c in sorted(points)]))
    bands = list(range(first, last + 1))

    # A band law that folds back (a bit drawn at the wrong weight) can put bands in range
    # far from the prediction, so the search widens by doubling steps up to the whole code.
    for step in (2 ** n for n in range(EXTEND_ROUNDS)):
        runner.run([(fc, ff) for fc in bands for ff in dco_table.FINE_CODES], guess)
        table = {fc: {ff: runner.results[(fc, ff)] for ff in dco_table.FINE_CODES} for fc in bands}
        first, last = bands[0], bands[-1]
        if first > 0 and dco_table.reaches(table[first]):
            first = max(0, first - step)
        if last < 127 and dco_table.reaches(table[last]):
            last = min(127, last + step)
        if (first, last) == (bands[0], bands[-1]):
            return table
        bands = list(range(first, last + 1))
    raise spice.SimulationError("band search did not close on the range")


# FIGURES

def figures(runner, table):
    inside = {fc: row for fc, row in table.items() if dco_table.reaches(row)}
    ends = {0: {16: runner.results[(0, 16)], 32: runner.results[(0, 32)]},
            127: {48: runner.results[(127, 48)], 32: runner.results[(127, 32)]}}
    k = dco_table.k_near(inside, 3.6e9)
    near = min(runner.power, key=lambda code: abs(runner.results[code] - 3.6e9))
    return {
        "reach_low_ghz": dco_table.reach_low(ends) / 1e9,
        "reach_high_ghz": dco_table.reach_high(ends) / 1e9,
        "overlap_min_pct": dco_table.overlap_min(inside),
        "center_spacing_codes": dco_table.center_spacing(inside),
        "fine_step_mhz": abs(k) / 1e6,
        "k_hz_per_code": k,
        "bands_in_range": len(inside),
        "power_mw_near_3g6": runner.power[near] * 1e3,
    }


def plot(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = sorted(table)
    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for code, marker in zip(dco_table.FINE_CODES, "o^sv"):
        axis.plot(bands, [table[b][code] / 1e9 for b in bands], marker=marker,
                  markersize=3, linewidth=1, label=f"fine code {code}")
    for limit in dco_table.RANGE_HZ:
        axis.axhline(limit / 1e9, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("coarse band (FC)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--plot", help="write the tuning curve PNG from this run")
    args = parser.parse_args()

    signoff = "SIGNOFF_DIR" in os.environ
    folder = Path(os.environ["SIGNOFF_DIR"] if signoff and not args.folder else args.folder or ".")
    corner = None if signoff and not args.corner else (args.corner or spice.corner_name())
    header = spice.header_text(corner)
    netlist = spice.netlist_text(["dco", "INVx1_ASAP7_75t_R"])

    start, cpu = time.time(), os.times()
    runner = Runner(header, netlist, folder, args.workers)
    table = find_bands(runner)
    dco_table.write_table(table, folder / "band_table.csv")
    for name, value in figures(runner, table).items():
        print(f"{name} = {value:.6g}")
    end = os.times()
    print(f"codes = {len(runner.results)}")
    print(f"ngspice_runs = {runner.batches}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_minutes = {(end.children_user - cpu.children_user + end.user - cpu.user) / 60:.2f}")

    if args.plot:
        name = corner or spice.corner_name()
        plot(table, args.plot, f"DCO tuning curve at {name}, dco bench, schematic")


if __name__ == "__main__":
    main()
