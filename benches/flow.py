#!/usr/bin/env python3
"""The calibration logic through the kit's stock OpenROAD flow, figures from its own reports."""
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RUN_DIR = Path("logs") / "sky130hd" / "ligaf_cal" / "base"


class FlowReportError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None


def number(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a finite number")
    return float(value)


def worst_slack(metrics, kind, source):
    """Worst slack of kind (setup or hold) over CORNERS, checked against the flow's overall figure."""
    by_corner = {corner: number(metrics, f"finish__timing__{kind}__ws__corner:{corner}", source)
                 for corner in CORNERS}
    worst = min(by_corner.values())
    overall = number(metrics, f"finish__timing__{kind}__ws", source)
    # the merged figure is the worst over the flow's corners, to the metrics' 6 digits
    if overall < worst - max(1e-4, 1e-5 * abs(worst)):
        raise FlowReportError(f"{source}: {kind} slack {overall} overall is below both corners' {by_corner}")
    return worst, by_corner


def parse(report_json, route_json):
    """Figures from the finish metrics and the detailed router's metrics."""
    metrics = load(report_json)
    route = load(route_json)
    setup, setup_corners = worst_slack(metrics, "setup", report_json)
    hold, hold_corners = worst_slack(metrics, "hold", report_json)
    violations = number(route, "detailedroute__route__drc_errors", route_json)
    if violations != int(violations):
        raise FlowReportError(f"{route_json}: violation count {violations} is not whole")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(violations),
        "setup_by_corner": setup_corners,
        "hold_by_corner": hold_corners,
    }


def logic_size(metrics, source):
    """Cells and area of the logic: standard cells without tap and fill cells."""
    count = number(metrics, "finish__design__instance__count__stdcell", source)
    area = number(metrics, "finish__design__instance__area__stdcell", source)
    taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
    tap_area = metrics.get("finish__design__instance__area__class:tap_cell", 0.0)
    return int(count - taps), area - tap_area, int(taps)


def main(argv):
    if len(argv) == 2 and argv[0] == "--reuse":
        work = Path(argv[1])
    elif not argv:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
        run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
        if run.returncode != 0:
            print(f"flow/run.sh failed with exit code {run.returncode}", file=sys.stderr)
            return 1
    else:
        print(__doc__, file=sys.stderr)
        return 2

    report_json = work / RUN_DIR / "6_report.json"
    try:
        figures = parse(report_json, work / RUN_DIR / "5_2_route.json")
        cells, area, taps = logic_size(load(report_json), report_json)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"# {corner}: setup slack {figures['setup_by_corner'][corner]:.4f} ns, "
              f"hold slack {figures['hold_by_corner'][corner]:.4f} ns")
    print(f"# logic after the flow: {cells} cells, {area:.1f} um2 (without {taps} tap cells)")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
