#!/usr/bin/env python3
"""The loop logic through the stock OpenROAD flow: slack at the slow and fast corners, routing."""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mystic_tick import flow_reports, spice  # noqa: E402

CORNERS = ("slow", "fast")
PS_PER_NS = 1000  # the kit's libraries count time in ps, and so do the flow's reports
STAGE = ("asap7", "adpll_core", "base")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=None)
    parser.add_argument("--config", default=str(ROOT / "flow" / "config.mk"))
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wall = time.time()

    flow = [str(ROOT / "scripts" / "flow.sh"), str(folder / "flow"),
            str(Path(args.config).resolve())]
    reports = folder / "flow" / "reports" / Path(*STAGE)
    cpu = 0.0

    def run(name, *target):
        nonlocal cpu
        code, log, seconds = spice.child(flow + list(target), folder, 7200)
        cpu += seconds
        (folder / f"{name}.log").write_text(log)
        if code != 0:
            print(log[-3000:])
            raise SystemExit(f"stock flow, {name}: exit code {code}")

    def spent():
        print(f"cpu_minutes = {cpu / 60:.2f}")
        print(f"wall_minutes = {(time.time() - wall) / 60:.1f}")

    # Synthesis, then the registers that REF reaches. Slack means nothing for a design with
    # unclocked registers, so the bench stops there and spends no time on placement.
    run("synth", "synth")
    run("clocks", "run", f"RUN_SCRIPT={ROOT / 'flow' / 'clock_check.tcl'}",
        "RUN_LOG_NAME_STEM=1_clocks")
    try:
        registers, unclocked = flow_reports.read_registers((reports / "1_clocks.rpt").read_text())
    except (OSError, flow_reports.ReportError) as error:
        raise SystemExit(f"flow reports: {error}")
    print(f"registers = {registers}")
    print(f"unclocked_registers = {unclocked}")
    if unclocked:
        print("flow stopped after synthesis: registers without a clock")
        spent()
        return

    run("finish", "finish")
    spent()

    logs = folder / "flow" / "logs" / Path(*STAGE)
    results = folder / "flow" / "results" / Path(*STAGE)
    try:
        final = flow_reports.read_metrics(logs / "6_report.json")
        route = flow_reports.read_metrics(logs / "5_2_route.json")
        corners_text = (reports / "6_corners.rpt").read_text()
        slacks = flow_reports.corner_slacks(corners_text, CORNERS)
        period = flow_reports.read_period((results / "6_final.sdc").read_text())
        drc = (reports / "5_route_drc.rpt").read_text()
        violations = flow_reports.route_violations(route, drc)
        cells = flow_reports.number(final, "finish__design__instance__count__stdcell")
        area = flow_reports.number(final, "finish__design__instance__area__stdcell")
    except (OSError, flow_reports.ReportError) as error:
        raise SystemExit(f"flow reports: {error}")

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup / PS_PER_NS:.4f}")
        print(f"hold_slack_{corner}_ns = {hold / PS_PER_NS:.4f}")
    print(f"setup_slack_ns = {min(s for s, _ in slacks.values()) / PS_PER_NS:.4f}")
    print(f"hold_slack_ns = {min(h for _, h in slacks.values()) / PS_PER_NS:.4f}")
    print(f"clock_period_ns = {period / PS_PER_NS:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells:.0f}")
    print(f"cell_area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
