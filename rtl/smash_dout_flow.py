#!/usr/bin/env python3
"""smash_dout through the stock ORFS flow on ihp-sg13g2, then slack and violations of the routed block."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "rtl" / "flow" / "config.mk"
STA = ROOT / "rtl" / "flow" / "sta.tcl"
CORES = 2
PERIOD_NS = 100.0


def liberty(corner):
    lib = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    return {"slow": lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]


def printed(log_text, name):
    """The one value printed as 'name = number' in a log."""
    values = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"'{name} = ...' printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"'{name}' is not a number: {values[0]}") from None


def route_violations(report_text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def corner_figures(log_text):
    figures = {name: printed(log_text, name)
               for name in ("setup_slack_ns", "hold_slack_ns", "unrouted_nets", "antenna_violations")}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        # OpenSTA reports a huge slack when no path is constrained
        if not abs(figures[name]) < PERIOD_NS:
            raise ValueError(f"{name} of {figures[name]} ns: no constrained path")
    if "Found 0 partially unannotated drivers" not in log_text:
        raise ValueError("parasitics not read for every driver")
    return figures


def worst(by_corner):
    """Worst slack and total violations over the corners."""
    if set(by_corner) != {"slow", "fast"}:
        raise ValueError(f"corners {sorted(by_corner)} instead of slow and fast")
    return {"setup_slack_ns": min(f["setup_slack_ns"] for f in by_corner.values()),
            "hold_slack_ns": min(f["hold_slack_ns"] for f in by_corner.values()),
            "unrouted_nets": max(f["unrouted_nets"] for f in by_corner.values()),
            "antenna_violations": max(f["antenna_violations"] for f in by_corner.values())}


def run(command, log, **kwargs):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, **kwargs)
    if done.returncode != 0:
        sys.exit(f"logic_flow: {command[0]} exited with {done.returncode}, see {log}")
    return pathlib.Path(log).read_text()


def main():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("logic_flow: FLOW_HOME does not name the ORFS flow folder")
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / "ihp-sg13g2" / "smash_dout" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "smash_dout" / "base"

    # synthesis to routing and the final database
    start = time.time()
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], out / "flow.log")
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # one Liberty corner loaded at a time
    by_corner = {}
    for corner in ("slow", "fast"):
        env = dict(os.environ, RESULTS_DIR=str(results), LIBERTY=str(liberty(corner)))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)], out / f"sta_{corner}.log", env=env)
        try:
            by_corner[corner] = corner_figures(text)
        except ValueError as error:
            sys.exit(f"logic_flow: {corner} corner: {error}")
        for name, value in by_corner[corner].items():
            print(f"{name.replace('_ns', '')}_{corner}{'_ns' if name.endswith('_ns') else ''} = {value:g}")

    drc = route_violations((reports / "5_route_drc.rpt").read_text())
    figures = worst(by_corner)
    violations = int(drc + figures["unrouted_nets"] + figures["antenna_violations"])
    print(f"route_drc = {drc}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {violations}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
