#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mystic_tick import tdc_edges  # noqa: E402

SEEDS = range(1, 21)
SIGMA_ONE_FIN = 0.020  # delvtrand sigma in V for one fin, divided by sqrt(nfin)
WORKERS = 2


def main():
    parser = argparse.ArgumentParser(description="TDC edges on the dco near 3.6 GHz, nominal and 20 seeds.")
    parser.add_argument("--corner", help="corner outside signoff (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dev/tdc/bench"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first n of the fixed seeds")
    args = parser.parse_args()
    if args.corner:
        if "SIGNOFF_HEADER" in os.environ:
            parser.error("--corner is set by signoff")
        os.environ["SIGNOFF_CORNER"] = args.corner
    folder = Path(args.folder)
    seeds = list(SEEDS)[:args.seeds]

    nominal = tdc_edges.measure_edges(folder / "nominal", workers=WORKERS)

    # Every seed starts from the nominal REF timing and edges
    results = {}
    for seed in seeds:
        results[seed] = tdc_edges.measure_edges(folder / f"seed{seed:02d}", seed=seed, start=nominal,
                                                workers=WORKERS, sigma_one_fin=SIGMA_ONE_FIN)

    period_ps = nominal["period_s"] * 1e12
    print(f"band = {nominal['band']}")
    print(f"fine_code = {tdc_edges.FINE_CODE}")
    print(f"period_ps = {period_ps:.2f}")
    print(f"frequency_ghz = {1e-9 / nominal['period_s']:.4f}")
    print(f"vm_v = {nominal['vm_v']:.4f}")
    print(f"aperture_ps = {-nominal['aperture_ui'] * period_ps:.2f}")
    print(f"nominal_spacing_error_ps = {nominal['spacing_error_ps']:.2f}")
    print(f"nominal_spacing_error_all_ps = {nominal['spacing_error_all_ps']:.2f}")
    print(f"nominal_resolution_ps = {nominal['resolution_ps']:.2f}")
    print(f"nominal_ref_edges = {nominal['samples']}")
    print(f"ref_delay_ps = {nominal['ref_delay_s'] * 1e12:.2f}")
    print(f"kick_ui_per_ref_edge = {nominal['kick_ui']:.4f}")
    print(f"nominal_cpu_minutes = {nominal['cpu_minutes']:.1f}")
    print(f"power_uw_at_250mhz = {nominal['power_w'] * 1e6:.1f}")
    print(f"static_power_uw = {nominal['static_w'] * 1e6:.1f}")
    print(f"energy_fj_per_ref_edge = {nominal['energy_j'] * 1e15:.1f}")
    for k in range(tdc_edges.EDGES):
        print(f"nominal_edge{k:02d}_error_ps = {nominal['edge_error_ps'][k]:+.2f}")
    for seed, result in results.items():
        print(f"seed{seed:02d}_spacing_error_ps = {result['spacing_error_ps']:.2f}")
        print(f"seed{seed:02d}_spacing_error_all_ps = {result['spacing_error_all_ps']:.2f}")
        print(f"seed{seed:02d}_resolution_ps = {result['resolution_ps']:.2f}")
        print(f"seed{seed:02d}_ref_edges = {result['samples']}")
        print(f"seed{seed:02d}_cpu_minutes = {result['cpu_minutes']:.1f}")
    ring, ring_seed = tdc_edges.worst(results, "spacing_error_ps")
    every, every_seed = tdc_edges.worst(results, "spacing_error_all_ps")
    resolution, _ = tdc_edges.worst(results, "resolution_ps")
    print(f"seeds = {len(results)}")
    print(f"mismatch_sigma_mv_one_fin = {SIGMA_ONE_FIN * 1e3:.0f}")
    print(f"spacing_error_ps = {ring:.2f}")
    print(f"spacing_error_seed = {ring_seed}")
    print(f"spacing_error_all_ps = {every:.2f}")
    print(f"spacing_error_all_seed = {every_seed}")
    print(f"seed_resolution_ps = {resolution:.2f}")
    methods = {}
    for result in [nominal, *results.values()]:
        for method, count in result["methods"].items():
            methods[method] = methods.get(method, 0) + count
    for method, count in sorted(methods.items()):
        print(f"runs_{method.replace(' ', '_')} = {count}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"cpu_minutes = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
