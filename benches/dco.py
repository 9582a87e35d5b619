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
# The two end codes keep the 2.5 ps step of a run sized for 8 GHz, as the reach figures had it
END_STEP = 2.5e-12
END_CODES = ((0, 16), (127, 48))
# On a 4 ps step the lap period of a 3.4 GHz band wobbles by 200 ppm with the grid's phase,
# on 3 ps by 40 ppm, and a fine code is 400 ppm.
STEP = 3e-12
BRACKET_ROUNDS = 4
MARGIN_BANDS = 1
GRID_STRIDE = 5
EXTEND_ROUNDS = 9
SELECT_ROUNDS = 6
LAW_LIMIT_CODES = 1.0
EDGE_CODES = 1.0
NEAR_HZ = 3.6e9


# RUNS

class Runner:
    """Measured codes, run through dco_runs several to one ngspice run."""

    def __init__(self, header, netlist, folder, workers, product):
        self.header, self.netlist, self.product = header, netlist, product
        self.folder = Path(folder)
        self.workers = workers
        self.results = {}
        self.power = {}
        self.batches = 0

    def run(self, codes, guess, step=STEP):
        codes = [code for code in dict.fromkeys(codes) if code not in self.results]
        if not codes:
            return
        folder = self.folder / f"batch{self.batches:02d}"
        self.batches += 1
        frequency, power = dco_runs.measure(
            self.header, self.netlist, codes, folder, self.product,
            [guess(code) for code in codes], step, self.workers)
        for code, value, watts in zip(codes, frequency, power):
            self.results[code], self.power[code] = float(value), float(watts)

    def rows(self):
        """Bands measured at both ends of the fine range."""
        bands = {fc for fc, ff in self.results if ff == 0 and (fc, 63) in self.results}
        return {fc: {0: self.results[(fc, 0)], 63: self.results[(fc, 63)]} for fc in bands}

    def centres(self, first, last):
        """Centre periods of the bands from first to last, measured or from both fine ends."""
        found = {fc: dco_table.period_at(row, 32) for fc, row in self.rows().items()}
        found.update({fc: 1 / f for (fc, ff), f in self.results.items() if ff == 32})
        return {fc: period for fc, period in found.items() if first <= fc <= last}


# BAND SEARCH
# Brackets at fine code 32 find the bands that reach 3.2 to 4.8 GHz. Every fifth band of
# them at fine code 32 fits the band law, and the law names the group of neighbour pairs
# with the widest spacing and the group with the least overlap. The first and last pair of
# each group in frequency are measured at fine codes 0 and 63, and the law is fitted again
# with them until it names no band that has not been measured.

def predict(points, target):
    """Coarse code where the band meets target, from 1/f linear pieces."""
    pairs = sorted((1 / freq, code) for code, freq in points.items())
    return float(np.interp(1 / target, [p for p, _ in pairs], [c for _, c in pairs]))


def bracket(runner):
    low, high = dco_table.RANGE_HZ
    runner.run(END_CODES, lambda code: FASTEST_HZ if code[0] == 0 else SLOWEST_HZ, END_STEP)
    ends = {fc: runner.results[(fc, ff)] for fc, ff in END_CODES}
    centres = lambda: {**ends, **{fc: f for (fc, ff), f in runner.results.items() if ff == 32}}

    for _ in range(BRACKET_ROUNDS):
        points = centres()
        targets = {round(predict(points, f)): f for f in (low, 0.5 * (low + high), high)}
        probes = sorted(set(targets) - set(points))
        if not probes:
            break
        runner.run([(fc, 32) for fc in probes], lambda code: targets[code[0]])

    points = centres()
    first = max(0, round(predict(points, high)) - MARGIN_BANDS)
    last = min(127, round(predict(points, low)) + MARGIN_BANDS)
    return first, last, points


def survey(runner):
    """Band law, the pairs it names and the range of bands searched."""
    first, last, points = bracket(runner)
    rough = lambda code: float(np.interp(code[0], sorted(points), [points[c] for c in sorted(points)]))
    runner.run([(fc, 32) for fc in sorted(set(range(first, last + 1, GRID_STRIDE)) | {last})], rough)
    near = min(runner.results, key=lambda code: abs(runner.results[code] - NEAR_HZ))[0]
    runner.run([(near, ff) for ff in dco_table.ENDS], rough)

    # A band law that folds back (a bit drawn at the wrong weight) can put bands in range
    # far from the bracket, so the search widens by doubling steps up to the whole code.
    widen = 1
    for _ in range(SELECT_ROUNDS + EXTEND_ROUNDS):
        centres = runner.centres(first, last)
        law = dco_table.BandLaw(centres, runner.rows())
        guess = lambda code: law.row(code[0], (code[1],))[code[1]]
        rows = runner.rows()
        predicted = {fc: dco_table.filled(rows[fc]) if fc in rows else law.row(fc)
                     for fc in range(first, last + 1)}

        wider = (max(0, first - widen) if first > 0 and dco_table.reaches(predicted[first]) else first,
                 min(127, last + widen) if last < 127 and dco_table.reaches(predicted[last]) else last)
        if wider != (first, last):
            added = [fc for fc in range(wider[0], wider[1] + 1) if not first <= fc <= last]
            first, last = wider
            widen *= 2
            runner.run([(fc, 32) for fc in added[::GRID_STRIDE] + [added[-1]]], guess)
            continue

        residual = np.array(list(law.residual_codes(centres).values()))
        pairs = dco_table.worst_pairs(predicted)
        inside = [fc for fc, row in predicted.items() if dco_table.reaches(row)]
        near = min(inside, key=lambda fc: abs(dco_table.centre(predicted[fc]) - NEAR_HZ))
        need = sorted(({fc for pair in pairs for fc in pair} | {near}) - set(rows))
        if not need:
            if np.max(np.abs(residual)) > LAW_LIMIT_CODES:
                # the law does not hold, so every band in range is measured and paired
                runner.run([(fc, ff) for fc in range(first, last + 1) for ff in dco_table.ENDS], guess)
                table = {fc: dco_table.filled(row) for fc, row in runner.rows().items()
                         if first <= fc <= last}
                return law, dco_table.neighbour_pairs(table), (first, last), residual
            return law, pairs, (first, last), residual
        runner.run([(fc, ff) for fc in need for ff in dco_table.ENDS], guess)
    raise spice.SimulationError("band search did not close on the range")


def band_row(runner, law, fc):
    """The band's row as measured, or its law row with any fine end that was measured."""
    rows = runner.rows()
    if fc in rows:
        return dco_table.filled(rows[fc])
    row = law.row(fc)
    row.update({ff: f for (band, ff), f in runner.results.items() if band == fc and ff in dco_table.ENDS})
    return row


def edge_bands(runner, law, span):
    """Measure the fine end of every band that the law puts within EDGE_CODES of a range limit."""
    low, high = dco_table.RANGE_HZ
    codes = []
    for fc in range(span[0], span[1] + 1):
        row, step = law.row(fc), abs(dco_table.k_band(law.row(fc)))
        if abs(row[63] - high) < EDGE_CODES * step:
            codes.append((fc, 63))
        if abs(row[0] - low) < EDGE_CODES * step:
            codes.append((fc, 0))
    runner.run(codes, lambda code: law.row(code[0], (code[1],))[code[1]])


# FIGURES

def figures(runner, law, pairs, span, residual):
    rows = runner.rows()
    table = {fc: dco_table.filled(row) for fc, row in rows.items()}
    bands = range(span[0], span[1] + 1)
    # every measured pair that the law puts next to each other counts, not only those it named
    order = {fc: table[fc] if fc in table else law.row(fc) for fc in bands}
    pairs = sorted(set(pairs) | {pair for pair in dco_table.neighbour_pairs(order)
                                 if pair[0] in table and pair[1] in table})
    overlap, spacing = dco_table.pair_figures(table, pairs)
    inside = [fc for fc in bands if dco_table.reaches(band_row(runner, law, fc))]
    measured = {fc: table[fc] for fc in inside if fc in table}
    k = dco_table.k_near(measured, NEAR_HZ)
    ends = {fc: {ff: runner.results[(fc, ff)]} for fc, ff in END_CODES}
    near = min(runner.power, key=lambda code: abs(runner.results[code] - NEAR_HZ))
    return {
        "reach_low_ghz": dco_table.reach_low(ends) / 1e9,
        "reach_high_ghz": dco_table.reach_high(ends) / 1e9,
        "overlap_min_pct": overlap,
        "center_spacing_codes": spacing,
        "fine_step_mhz": abs(k) / 1e6,
        "k_hz_per_code": k,
        "bands_in_range": len(inside),
        "power_mw_near_3g6": runner.power[near] * 1e3,
        "pairs_measured": len(pairs),
        "bands_measured": len(rows),
        "law_residual_codes": float(np.max(np.abs(residual))),
    }


def plot(runner, law, span, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    bands = np.arange(span[0], span[1] + 1)
    axis.plot(bands, [law.row(b, (32,))[32] / 1e9 for b in bands], color="grey", linewidth=1,
              label="band law, fine code 32")
    for code, marker in zip((0, 32, 63), "o^v"):
        measured = sorted((fc, f) for (fc, ff), f in runner.results.items()
                          if ff == code and span[0] <= fc <= span[1])
        axis.plot([fc for fc, _ in measured], [f / 1e9 for _, f in measured], marker=marker,
                  markersize=3, linestyle="none", label=f"fine code {code}, measured")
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
    parser.add_argument("--workers", type=int, default=min(4, len(os.sched_getaffinity(0))))
    parser.add_argument("--plot", help="write the tuning curve PNG from this run")
    args = parser.parse_args()

    signoff = "SIGNOFF_DIR" in os.environ
    folder = Path(os.environ["SIGNOFF_DIR"] if signoff and not args.folder else args.folder or ".")
    corner = None if signoff and not args.corner else (args.corner or spice.corner_name())
    header = spice.header_text(corner)
    netlist = spice.netlist_text(dco_runs.PRODUCT_CELLS)

    start, cpu = time.time(), os.times()
    # REF held low, the half of its cycle with the slower ring
    runner = Runner(header, netlist, folder, args.workers, dco_runs.Product(ref_high=False))
    law, pairs, span, residual = survey(runner)
    edge_bands(runner, law, span)
    dco_table.write_table(runner.rows(), folder / "band_table.csv")
    for name, value in figures(runner, law, pairs, span, residual).items():
        print(f"{name} = {value:.6g}")
    end = os.times()
    print(f"codes = {len(runner.results)}")
    print(f"ngspice_runs = {runner.batches}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_minutes = {(end.children_user - cpu.children_user + end.user - cpu.user) / 60:.2f}")

    if args.plot:
        name = corner or spice.corner_name()
        plot(runner, law, span, args.plot, f"DCO tuning curve at {name}, dco bench, schematic")


if __name__ == "__main__":
    main()
