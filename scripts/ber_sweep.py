#!/usr/bin/env python3
"""Bit error rate against input power on the model"""

import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "ber_sweep"
RESULT = ROOT / "doc" / "ber_sweep.csv"
CORNERS = "tt,slow,fast"
POWERS = "-58,-56,-54,-52,-50"
FIELDS = ["prf_dbm", "ripple_mv", "tshift_mv", "errors", "bits", "ber", "noise_ratio"]

# Threshold moved by the worst threshold_error sample, both ways, at -50 dBm
SHIFTS = "-1.86,1.86"


def figures_of(log_text, names):
    """name = value figures that a bench printed"""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log_text)
        if not found:
            raise MeasureError(f"the log holds no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise MeasureError(f"{name} reads {found[-1]!r}") from error
    return values


def corner_of(header_text):
    """Corner name from the first line of signoff's header"""
    found = re.match(r"\*\s*(\w+)", header_text)
    if not found:
        raise MeasureError("the header names no corner")
    return found[1]


def settings_of(header_text):
    """The bench parameters that the first line of signoff's header names"""
    first = header_text.splitlines()[0] if header_text else ""
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", first)}


def reason_of(log_text):
    """The bench's last line of its own, which names why it stopped"""
    lines = [line for line in log_text.splitlines() if line.startswith("ber:")]
    return lines[-1][4:].strip() if lines else "the bench printed nothing"


def collect(folder):
    """One row a run folder of the ber bench; a run that printed no figures is a failure"""
    rows = []
    for run in sorted(folder.glob("spec/ber/*/")):
        header = (run / "header.spice").read_text()
        corner = corner_of(header)
        log = run / "command.log"
        try:
            values = figures_of(log.read_text(), FIELDS)
            rows.append({"corner": corner, **values, "status": "ran"})
        except (OSError, MeasureError):
            reason = reason_of(log.read_text()) if log.exists() else "no log"
            rows.append({"corner": corner, **settings_of(header), "status": f"failed: {reason}"})
    if not rows:
        raise MeasureError(f"{folder} holds no run of the ber bench")
    return rows


def sweep(out, at):
    command = ["signoff", "sim", "signoff/instar.toml", "ber", "--corner", CORNERS,
               "-j", os.environ.get("JOBS", "4"), "--out", str(out)] + [arg for pair in at for arg in ("--at", pair)]
    print("ber_sweep:", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    return collect(out)


def main():
    # Read the last sweep's runs again with --collect
    if sys.argv[1:] == ["--collect"]:
        rows = collect(WORK / "power") + collect(WORK / "shift")
    else:
        rows = sweep(WORK / "power", [f"prf_dbm={POWERS}", "ripple_mv=10"])
        rows += sweep(WORK / "shift", ["prf_dbm=-50", "ripple_mv=10", f"tshift_mv={SHIFTS}"])
    lines = [f"# Written by scripts/ber_sweep.py (make ber-sweep) on {datetime.date.today()}; "
             "Verilog-A model, noise an estimate from .noise, 20,000 bits a point",
             "corner," + ",".join(FIELDS) + ",status"]
    for row in rows:
        lines.append(",".join([row["corner"]] + [f"{row[name]:g}" if name in row else "" for name in FIELDS]
                              + [row["status"].replace(",", ";")]))
    RESULT.write_text("\n".join(lines) + "\n")
    print(f"ber_sweep: wrote {len(rows)} rows to {RESULT.relative_to(ROOT)}")
    failed = [row for row in rows if row["status"] != "ran"]
    if failed:
        sys.exit(f"ber_sweep: {len(failed)} runs failed, listed in the result")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ber_sweep: {error}")
