"""DCO bench: coarse bands across 3.2 to 4.8 GHz and the band figures."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mystic_tick import dco_runs, dco_table, spice  # noqa: E402

SLOWEST_HZ = 2.5e9
FASTEST_HZ = 8e9
# The four end codes keep the 2.5 ps step of a run sized for 8 GHz, as the reach figures had it
END_STEP = 2.5e-12
BRACKET_ROUNDS = 4
MARGIN_BANDS = 1
EXTEND_ROUNDS = 9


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
