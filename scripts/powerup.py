#!/usr/bin/env python3
"""Time to the first correct mark"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import MeasureError, crossings, read_columns

SCHEDULE = ["origin_us", "release_us", "first_us", "period_us", "mark_count"]

# dout is read 2.5 us before each mark, 7.5 us into it and 40 us after its start.
BEFORE = -2.5e-6
DURING = 7.5e-6
AFTER = 40e-6
QUIET = 20e-6


def schedule(log_text):
    """Timing that the deck printed into its log"""
    values = {}
    for name in SCHEDULE:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log_text)
        if not found:
            raise MeasureError(f"the log holds no {name}")
        try:
            values[name] = float(found[1])
        except ValueError as error:
            raise MeasureError(f"{name} reads {found[1]!r}") from error
    if values["period_us"] <= 0 or values["mark_count"] < 1:
        raise MeasureError("the mark schedule is empty")
    return values


def marks_read(time, dout, half, first, period, count):
    """For each mark, whether dout is low before it, high in it and low again after it"""
    starts = first + period * np.arange(int(round(count)))
    starts = starts[starts + AFTER <= time[-1]]
    if not len(starts):
        raise MeasureError("the run ends before the first mark is over")
    high = lambda moments: np.interp(moments, time, dout) > half
    return starts, ~high(starts + BEFORE) & high(starts + DURING) & ~high(starts + AFTER)


def recovery(time, dout, half, timing):
    """dout's first fall after the hold lets go, and the first mark read from which every later one is read"""
    origin = timing["origin_us"] * 1e-6
    release = timing["release_us"] * 1e-6
    # dout counts as fallen once it stays low for two bit times
    falls = crossings(time, dout, half, False)
    rises = crossings(time, dout, half, True)
    falls = [fall for fall in falls[falls > release]
             if not np.any((rises > fall) & (rises < fall + QUIET)) and fall + QUIET <= time[-1]]
    starts, correct = marks_read(time, dout, half, timing["first_us"] * 1e-6, timing["period_us"] * 1e-6,
                                 timing["mark_count"])
    figures = {"marks_read": int(np.sum(correct)), "marks_sent": len(starts)}
    if len(falls):
        figures["dout_fall_ms"] = (falls[0] - origin) * 1e3
    wrong = np.nonzero(~correct)[0]
    settled = 0 if not len(wrong) else wrong[-1] + 1
    if settled < len(starts):
        figures["first_mark_ms"] = (starts[settled] - origin) * 1e3
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        sys.exit(f"powerup: cannot read the run's log: {error}")
    try:
        timing = schedule(log)
        wave = read_columns(folder / "powerup_wave.txt", ["time", "v(dout)", "v(vdd)"])
        half = float(np.max(wave["v(vdd)"])) / 2
        figures = recovery(wave["time"], wave["v(dout)"], half, timing)
    except MeasureError as error:
        sys.exit(f"powerup: {error}")
    print(f"powerup: {figures['marks_read']} of {figures['marks_sent']} marks read", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "dout_fall_ms" not in figures:
        print("powerup: dout never fell after the hold let go", file=sys.stderr)
    if "first_mark_ms" not in figures:
        print("powerup: the last mark was not read", file=sys.stderr)


if __name__ == "__main__":
    main()
