#!/usr/bin/env python3
"""Correlator reset test in Icarus"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "correlator.sv", ROOT / "benches" / "reset_tb.sv"]


class ResetError(Exception):
    pass


def unknown_outputs(log):
    """The one count of unknown outputs that the testbench printed"""
    found = re.findall(r"(?m)^unknown_outputs = (\S+)\s*$", log)
    if len(found) != 1:
        raise ResetError(f"the testbench printed {len(found)} unknown_outputs lines, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise ResetError(f"unknown_outputs {found[0]!r} is not a count")
    if not re.search(r"(?m)^\S*reset_tb\.sv:\d+: \$finish called", log):
        raise ResetError("the testbench did not reach its $finish")
    return int(found[0])


def run(folder, sources=SOURCES):
    """Compile and run the testbench in folder, and return Icarus's output"""
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=300)
    (folder / "reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed:\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "reset_run.log").write_text(log)
    if done.returncode != 0:
        raise ResetError(f"vvp exited with {done.returncode}:\n{log}")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            log = run(Path(folder))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                log = run(Path(scratch))
        for line in log.splitlines():
            if line.startswith("reset:"):
                print(line, file=sys.stderr)
        count = unknown_outputs(log)
    except (ResetError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"reset: {error}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
