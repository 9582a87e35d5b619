#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mystic_tick import spice, tdc_edges  # noqa: E402

SEEDS = range(1, 21)
SIGMA_ONE_FIN = 0.020  # delvtrand sigma in V for one fin, divided by sqrt(nfin)
WORKERS = 5  # seeds side by side, one deck a round each; ten seeds run in two waves


def seed_search(folder, seed, nominal, edges):
    """One seed's edges, or the error that stopped it."""
    try:
        return tdc_edges.measure_edges(folder / f"seed{seed:02d}", seed=seed, start=nominal, workers=1,
                                       edges=edges, sigma_one_fin=SIGMA_ONE_FIN)
    except (spice.SimulationError, ValueError) as error:
        return error


def main():
    parser = argparse.ArgumentParser(description="TDC edges on the dco near 3.6 GHz, nominal and fixed mismatch seeds.")
    parser.add_argument("--corner", help="corner outside signoff (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dev/tdc/bench"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first n of the fixed seeds")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once, 1 to {WORKERS}")
    parser.add_argument("--edges", choices=("all", "ring"), default="all",
                        help="edges the nominal search and each seed bracket: all 20, or the ten ring edges of row tdc_spacing")
    args = parser.parse_args()
    if args.corner:
        if "SIGNOFF_HEADER" in os.environ:
            parser.error("--corner is set by signoff")
        os.environ["SIGNOFF_CORNER"] = args.corner
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must be 1 to {len(SEEDS)}")
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")
    folder = Path(args.folder)
    seeds = list(SEEDS)[:args.seeds]
    # The ring edges alone halve the REF edges of the nominal search and of every seed.
    edges = list(tdc_edges.RING_EDGES) if args.edges == "ring" else list(range(tdc_edges.EDGES))

    # a nominal round over all 20 edges is two decks of ten REF edges, over the ring edges one
    nominal = tdc_edges.measure_edges(folder / "nominal", workers=min(args.workers, 2), edges=edges)
    with ThreadPoolExecutor(args.workers) as pool:
        outcomes = dict(zip(seeds, pool.map(lambda seed: seed_search(folder, seed, nominal, edges), seeds)))

    # NOMINAL
    period_ps = nominal["period_s"] * 1e12
    print(f"band = {nominal['band']}")
    print(f"fine_code = {tdc_edges.FINE_CODE}")
    print(f"period_ps = {period_ps:.2f}")
    print(f"frequency_ghz = {1e-9 / nominal['period_s']:.4f}")
    print(f"vm_v = {nominal['vm_v']:.4f}")
    print(f"p0_high_ui = {nominal['fall_phase']:.4f}")
    print(f"edges = {len(edges)}")
    print(f"aperture_ps = {-nominal['aperture_ui'] * period_ps:.2f}")
    print(f"nominal_spacing_error_ps = {nominal['spacing_error_ps']:.2f}")
    if "spacing_error_all_ps" in nominal:
        print(f"nominal_spacing_error_all_ps = {nominal['spacing_error_all_ps']:.2f}")
    print(f"nominal_bracket_ps = {nominal['resolution_ps']:.2f}")
    print(f"nominal_ref_edges = {nominal['samples']}")
    print(f"ref_delay_ps = {nominal['ref_delay_s'] * 1e12:.2f}")
    print(f"kick_ui_per_ref_edge = {nominal['kick_ui']:.4f}")
    print(f"nominal_cpu_minutes = {nominal['cpu_minutes']:.1f}")
    print(f"power_uw_at_250mhz = {nominal['power_w'] * 1e6:.1f}")
    print(f"static_power_uw = {nominal['static_w'] * 1e6:.1f}")
    print(f"energy_fj_per_ref_edge = {nominal['energy_j'] * 1e15:.1f}")
    if "edge_error_ps" in nominal:
        for k in range(tdc_edges.EDGES):
            print(f"nominal_edge{k:02d}_error_ps = {nominal['edge_error_ps'][k]:+.2f}")
    else:
        for k, error in zip(tdc_edges.RING_EDGES, nominal["ring_edge_error_ps"]):
            print(f"nominal_edge{k:02d}_error_ps = {error:+.2f}")

    # SEEDS
    results, failed = {}, {}
    for seed, outcome in outcomes.items():
        if isinstance(outcome, Exception):
            failed[seed] = outcome
            print(f"seed{seed:02d}_resolved = 0")
            continue
        results[seed] = outcome
        print(f"seed{seed:02d}_band = {outcome['band']}")
        print(f"seed{seed:02d}_frequency_ghz = {1e-9 / outcome['period_s']:.4f}")
        print(f"seed{seed:02d}_spacing_error_ps = {outcome['spacing_error_ps']:.2f}")
        if "spacing_error_all_ps" in outcome:
            print(f"seed{seed:02d}_spacing_error_all_ps = {outcome['spacing_error_all_ps']:.2f}")
        print(f"seed{seed:02d}_bracket_ps = {outcome['resolution_ps']:.2f}")
        print(f"seed{seed:02d}_resolved = {int(outcome['resolved'])}")
        print(f"seed{seed:02d}_rounds = {outcome['rounds']}")
        print(f"seed{seed:02d}_ref_edges = {outcome['samples']}")
        print(f"seed{seed:02d}_cpu_minutes = {outcome['cpu_minutes']:.1f}")
    print(f"mismatch_sigma_mv_one_fin = {SIGMA_ONE_FIN * 1e3:.0f}")
    print(f"bracket_limit_ps = {tdc_edges.SEED_BRACKET_PS:.2f}")
    if results:
        widest, widest_seed = tdc_edges.worst(results, "resolution_ps")
        print(f"seed_bracket_ps = {widest:.2f}")
        print(f"seed_bracket_seed = {widest_seed}")
    methods = {}
    for result in [nominal, *results.values()]:
        for method, count in result["methods"].items():
            methods[method] = methods.get(method, 0) + count
    for method, count in sorted(methods.items()):
        print(f"runs_{method.replace(' ', '_')} = {count}")
    seeds_cpu = sum(result["cpu_minutes"] for result in results.values())
    print(f"seeds_cpu_minutes = {seeds_cpu:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"cpu_minutes = {cpu:.1f}")

    # FIGURES
    # A seed that stopped or left an edge unresolved has no figure, so none is printed.
    for seed, error in failed.items():
        print(f"seed {seed}: {error}", file=sys.stderr)
    if failed:
        return 1
    try:
        figures = tdc_edges.over_seeds(results)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"seeds = {len(results)}")
    print(f"spacing_error_ps = {figures['spacing_error_ps'][0]:.2f}")
    print(f"spacing_error_seed = {figures['spacing_error_ps'][1]}")
    if "spacing_error_all_ps" in figures:
        print(f"spacing_error_all_ps = {figures['spacing_error_all_ps'][0]:.2f}")
        print(f"spacing_error_all_seed = {figures['spacing_error_all_ps'][1]}")
    else:
        print("note: the nominal search and the seeds bracketed the ten ring edges only, so all "
              "20 phases have no figure here (the model bench's nominal search gives them)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
