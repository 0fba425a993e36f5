#!/usr/bin/env python3
"""flow: the logic through the kit's stock OpenROAD flow (flow/run.sh), and its figures."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NICK = "asap7/clockmult_logic/base"
TIMEOUT_S = 3600

LINE = re.compile(r"^(\w+) = (.+)$")
SLACKS = [f"{kind}_slack_{corner}" for corner in ("slow", "fast") for kind in ("setup", "hold")]


def read_corners(text):
    """corners.rpt (flow/corners.tcl) -> {setup_slack_slow_ns, ..., derate_pct, derate_late,
    derate_early}. A line that is not 'name = value', or a figure missing, raises."""
    got = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line.strip())
        if not m:
            raise ValueError(f"corners.rpt line {n} not read: {line!r}")
        got[m.group(1)] = m.group(2)
    out = {}
    for name in SLACKS:
        key = name + "_ps"
        if key not in got:
            raise ValueError(f"corners.rpt holds no {key}")
        out[name + "_ns"] = float(got[key]) / 1000.0
    for key in ("derate_late", "derate_early"):
        if key not in got:
            raise ValueError(f"corners.rpt holds no {key}")
        out[key] = float(got[key])
    if out["derate_late"] <= 0 or out["derate_early"] <= 0:
        raise ValueError("corners.rpt: a derate factor is not positive")
    # the smaller of the two margins that the timer applied
    out["derate_pct"] = 100.0 * min(out["derate_late"] - 1.0, 1.0 - out["derate_early"])
    return out


def read_route(metrics):
    """The detailed router's metrics (5_2_route.json) -> violations left after routing."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"route metrics hold no {key}")
    return int(metrics[key])


def read_final(metrics):
    """The final report's metrics (6_report.json) -> area and cell counts."""
    keys = {"stdcell_area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area",
            "die_area_um2": "finish__design__die__area"}
    out = {}
    for name, key in keys.items():
        if key not in metrics:
            raise ValueError(f"final metrics hold no {key}")
        out[name] = float(metrics[key])
    # the logic's cells by class, less the physical-only fill and tap cells
    prefix = "finish__design__instance__count__class:"
    classes = {k[len(prefix):]: int(v) for k, v in metrics.items() if k.startswith(prefix)}
    if not classes:
        raise ValueError("final metrics hold no cell count by class")
    out["instances"] = sum(n for c, n in classes.items() if c not in ("fill_cell", "tap_cell"))
    return out


def read_synth(text):
    """yosys's stat (synth_stat.txt) -> the number of cells after synthesis."""
    m = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    if not m:
        raise ValueError("synth_stat.txt holds no cell count")
    return int(m.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    t0 = time.time()
    with open(work.parent / "flow.log", "w") as log:
        try:
            rc = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            print(f"flow: timed out after {TIMEOUT_S} s", file=sys.stderr)
            return 1
    wall = time.time() - t0
    if rc != 0:
        print(f"flow: flow/run.sh exited {rc} (see flow.log)", file=sys.stderr)
        return 1
    reports = work / "reports" / NICK
    logs = work / "logs" / NICK
    corners = read_corners((reports / "corners.rpt").read_text())
    violations = read_route(json.loads((logs / "5_2_route.json").read_text()))
    final = read_final(json.loads((logs / "6_report.json").read_text()))
    cells = read_synth((reports / "synth_stat.txt").read_text())
    for name in SLACKS:
        print(f"{name}_ns = {corners[name + '_ns']:.4f}")
    print(f"derate_pct = {corners['derate_pct']:.2f}")
    print(f"derate_late = {corners['derate_late']:.4f}")
    print(f"derate_early = {corners['derate_early']:.4f}")
    print(f"route_violations = {violations}")
    print(f"synth_cells = {cells}")
    print(f"placed_cells = {final['instances']:.0f}")
    print(f"stdcell_area_um2 = {final['stdcell_area_um2']:.2f}")
    print(f"core_area_um2 = {final['core_area_um2']:.2f}")
    print(f"die_area_um2 = {final['die_area_um2']:.2f}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
