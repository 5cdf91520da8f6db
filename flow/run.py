#!/usr/bin/env python3
"""Correlator through the stock OpenROAD flow"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from flowreports import ReportError, route_violations, timing

DESIGN = "correlator"
PLATFORM = "ihp-sg13g2"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        sys.exit("flow: FLOW_HOME does not hold the flow's Makefile")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"

    # Start from an empty work folder, since make would keep old results
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cores = os.cpu_count() or 1
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    print(f"flow: running the flow on {cores} cores in {work}", file=sys.stderr, flush=True)
    started = time.monotonic()
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    minutes = (time.monotonic() - started) / 60
    if done.returncode != 0:
        sys.exit(f"flow: make exited with {done.returncode}; see {work / 'make.log'}")
    print(f"flow: flow done in {minutes:.1f} min", file=sys.stderr, flush=True)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       PLATFORM_DIR=f"{flow_home}/platforms/{PLATFORM}")
    print("flow: timing the routed design at slow and fast", file=sys.stderr, flush=True)
    sta = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "sta.tcl")], cwd=work,
                         env=environment, capture_output=True, text=True, timeout=600)
    (work / "sta.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        sys.exit(f"flow: the timing run exited with {sta.returncode}; see {work / 'sta.log'}")
    try:
        violations = route_violations((logs / "5_2_route.json").read_text(),
                                      (reports / "5_route_drc.rpt").read_text())
        slacks, derate = timing(sta.stdout)
    except (ReportError, OSError) as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {violations}")
    # Round the derate to 0.01 %. The arrivals carry six decimals of a nanosecond, so an
    # applied 5 % reads 5.00 rather than 4.9999.
    print(f"derate_pct = {derate:.2f}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {slacks[name]:.4f}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
