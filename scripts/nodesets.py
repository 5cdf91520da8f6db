#!/usr/bin/env python3
"""Receiver operating-point guesses"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "benches" / "nodesets.sp"

# Benches that instantiate the bias and detector blocks without the receiver get the same
# solution under their own names: file, then (receiver prefix, bench prefix) pairs.
# Only the bias and core nets are kept; the coupling and slicer are not in these benches.
BIAS_CORE_NETS = ["vbn", "vbp", "vgb", "vref", "vthr", "vpr", "det", "rep", "out", "mir"]
VIEWS = {
    "nodesets_core.sp": [("xdut.xbias.", "xbias."), ("xdut.xcore.", "xcore.")],
    "nodesets_blocks.sp": [("xdut.xbias.", "xbias."), ("xdut.xcore.xdet_", "xdet."),
                           ("xdut.xcore.xrep_", "xrep."), ("xdut.xcore.xpre_", "xpre.")],
}

# Benches of the bias and slicer blocks without the detectors
SLICER_NETS = ["vbn", "vbp", "vgb", "vref", "vthr", "vpr", "out", "mir", "outp", "outn", "gout", "gmir", "dout"]
SLICER_VIEW = ("nodesets_slicer.sp", SLICER_NETS,
               [("xdut.xbias.", "xbias."), ("xdut.xacc.", "xacc."), ("xdut.xgain.", "xgain."), ("xdut.xcmp.", "xcmp.")])
CELLS = ["bias", "accouple", "offsetloop", "gainstage", "comparator"]

# The core is solved as drawn, from the netlist that `signoff extract` writes, so the
# guesses carry its inner nets under their extracted names (xcore.xdet_gate).
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"

# Corners whose solutions are kept: slow serves every vdd below 1.1 V, high every vdd
# above 1.26 V (ss at 1.32 V and 0 C, from which the ff corners at 1.32 V also converge),
# and tt the rest
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss", "vdd": 1.08, "temp": 0},
    "high": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss", "vdd": 1.32, "temp": 0},
}
LOW_VDD = 1.1
HIGH_VDD = 1.26

# Steps from the typical solution to the slow corner
SLOW_PATH = [
    {"temp": 27, "vdd": 1.2}, {"temp": 27, "vdd": 1.14}, {"temp": 27, "vdd": 1.08},
    {"temp": 18, "vdd": 1.08}, {"temp": 9, "vdd": 1.08}, {"temp": 0, "vdd": 1.08},
]
assert SLOW_PATH[-1] == {key: CORNERS["slow"][key] for key in ("temp", "vdd")}

# Steps from the slow solution up the supply. From the typical solution Newton stops at
# ss, 1.32 V and 0 C on the false point with the detector gates at vss.
HIGH_PATH = [{"vdd": 1.14}, {"vdd": 1.2}, {"vdd": 1.26}, {"vdd": 1.32}]
assert HIGH_PATH[-1]["vdd"] == CORNERS["high"]["vdd"]

# Designed levels at tt that start the first Newton solve. From zero Newton can stop on
# the false point with vpr near 0.68 V, where the bias has not started and the detector
# gates float; the offset loop's held nodes and idle gate then wander too.
SEED = {
    "xdut.vpr": 0.22, "xdut.vgb": 0.345, "xdut.vref": 0.417, "xdut.vthr": 0.428,
    "xdut.det": 0.19, "xdut.rep": 0.19, "xdut.out": 0.34, "xdut.mir": 0.34,
    "xdut.xloop.heldo": 0.345, "xdut.xloop.heldm": 0.345, "xdut.xloop.quiet": 0.0,
    "xdut.xloop.idle": 1.2, "xdut.dout": 0.0,
}

# Option sets tried in turn until the operating point is sane
ATTEMPTS = ["reltol=1e-4 klu", "reltol=1e-4", "reltol=1e-3", "reltol=1e-3 klu", "reltol=1e-3 gminsteps=0"]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("nodesets: PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    stdcell = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for needed in (models / ".spiceinit", models / "models" / "cornerMOSlv.lib", stdcell):
        if not needed.is_file():
            sys.exit(f"nodesets: kit file {needed} is missing")
    if not EXTRACTED.is_file():
        sys.exit(f"nodesets: {EXTRACTED.relative_to(ROOT)} is missing; run make extract")
    if not shutil.which("ngspice"):
        sys.exit("nodesets: ngspice is not on PATH")
    return models, stdcell


def deck(corner, options, models, stdcell, work, guesses=None, step=None):
    folder = models / "models"
    setting = dict(CORNERS[corner], **(step or {}))
    lines = [
        f"* receiver operating point at {corner}",
        f".lib {folder}/cornerMOSlv.lib {setting['mos']}",
        f".lib {folder}/cornerMOShv.lib {setting['mos']}",
        f".lib {folder}/cornerRES.lib {setting['res']}",
        f".lib {folder}/cornerCAP.lib {setting['cap']}",
        f".lib {folder}/cornerHBT.lib {setting['hbt']}",
        f".lib {folder}/cornerDIO.lib {setting['dio']}",
        f".include {folder}/sg13g2_bondpad.lib",
        f".include {stdcell}",
        f".option method=gear {options}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    lines += [f".include {ROOT / 'ip' / (cell + '.sp')}" for cell in CELLS]
    lines += [
        f".include {EXTRACTED}",
        f".include {work / 'instar_afe.sp'}",
        f".include {ROOT / 'benches' / 'parts' / 'pad.sp'}",
        "vsup vdd 0 {vdd}",
        "vdig vddd 0 {vdd}",
        "rsig rfin 0 50",
        "xpad rfin 0 pad",
        "xdut rfin vdd 0 dout instar_afe",
        "xload dbuf dout vddd 0 sg13g2_buf_1",
    ]
    lines += [f".nodeset v({node})={value:.7f}" for node, value in (guesses or {}).items()]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Newton to the rx bench's own tolerance, from a solution already found. Near the
# solution Newton converges slowly on the picoampere nodes, so it gets many iterations.
REFINE = ["reltol=1e-6 vntol=1e-5 itl1=5000", "reltol=1e-6 itl1=5000", "reltol=1e-5 itl1=5000"]


def solve(corner, models, stdcell, work, guesses=None, step=None, attempts=ATTEMPTS):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    shutil.copy(models / ".spiceinit", work / ".spiceinit")
    # Take the receiver without its schematic core
    receiver = (ROOT / "ip" / "instar_afe.sp").read_text()
    (work / "instar_afe.sp").write_text("".join(line for line in receiver.splitlines(keepends=True)
                                                if not line.lower().startswith(".include core.sp")))
    where = corner + "".join(f" {key} {value}" for key, value in (step or {}).items())
    for options in attempts:
        path = work / f"op_{corner}.sp"
        path.write_text(deck(corner, options, models, stdcell, work, guesses, step))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, env=environment, timeout=600)
        text = done.stdout + done.stderr
        volts = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xdut\.[\w.]+) = (\S+)$", done.stdout)}
        fallback = "Transient op started" in text
        det, vpr, vref = volts.get("xdut.det", 0.0), volts.get("xdut.vpr", 0.0), volts.get("xdut.vref", 0.0)
        sane = 0.12 < det < 0.3 and 0.1 < vpr < 0.35 and 0.3 < vref < 0.55
        print(f"nodesets: {where} with {options}: det {det:.4f} V, vpr {vpr:.4f} V, "
              f"{'transient fallback' if fallback else 'Newton'}, {'kept' if sane and not fallback else 'rejected'}")
        if sane and not fallback:
            return volts
    sys.exit(f"nodesets: no sane operating point at {where}")


def refine(corner, models, stdcell, work, guesses):
    """Solution at the rx bench's tolerance, or the guesses themselves where Newton cannot
    tighten them; the benches print det, so a false point they then reach still shows"""
    for options in REFINE:
        try:
            return solve(corner, models, stdcell, work, guesses, attempts=[options])
        except SystemExit:
            continue
    print(f"nodesets: {corner} kept at reltol 1e-4, since no tighter Newton solution was found")
    return guesses


def rename(node, pairs, nets=BIAS_CORE_NETS):
    """Name of a receiver node in a bench of bias and core blocks, or None"""
    if node.startswith("xdut.") and node[len("xdut."):] in nets:
        return node[len("xdut."):]
    for old, new in pairs:
        if node.startswith(old):
            return drawn(new + node[len(old):])
    return None


def drawn(node):
    """The node itself, or None for a node inside one of the core's kit devices, which the
    extraction numbers afresh for every layout"""
    head, found, inner = node.partition("xcore.")
    if found and "." in inner:
        return None
    return node


def guess(node, solutions):
    """Expression that picks a node's guess by the supply"""
    slow, high, typical = (solutions[corner][node] for corner in ("slow", "high", "tt"))
    return f"{{vdd < {LOW_VDD} ? {slow:.7f} : vdd > {HIGH_VDD} ? {high:.7f} : {typical:.7f}}}"


def write(target, title, names, solutions):
    lines = [
        f"* {title}",
        "* Generated by scripts/nodesets.py from Newton solutions at tt, slow and ss 1.32 V 0 C; do not edit.",
        f"* A supply below {LOW_VDD} V takes the slow solution, one above {HIGH_VDD} V the ss 1.32 V one,",
        "* and any other the typical one.",
    ]
    lines += [f".nodeset v({name})={guess(node, solutions)}"
              for node, name in sorted(names.items(), key=lambda item: item[1])]
    target.write_text("\n".join(lines) + "\n")
    print(f"nodesets: wrote {len(names)} guesses to {target.relative_to(ROOT)}")


def main():
    models, stdcell = kit()
    with tempfile.TemporaryDirectory() as folder:
        solutions = {"tt": solve("tt", models, stdcell, Path(folder), SEED)}
        # From zero, or from the typical solution, Newton stops at slow on a false point
        # where the detector gates have fallen to vss. Walk there instead: slow models at
        # 27 C and 1.2 V, then down in supply and temperature, each step from the last.
        guesses = solutions["tt"]
        for step in SLOW_PATH:
            guesses = solve("slow", models, stdcell, Path(folder), guesses, step)
        solutions["slow"] = guesses
        for step in HIGH_PATH:
            guesses = solve("high", models, stdcell, Path(folder), guesses, step)
        solutions["high"] = guesses
        solutions = {corner: refine(corner, models, stdcell, Path(folder), solutions[corner])
                     for corner in solutions}
    nodes = sorted(set.intersection(*(set(solution) for solution in solutions.values())))
    write(TARGET, "Receiver operating-point guesses",
          {node: drawn(node) for node in nodes if drawn(node)}, solutions)
    for file, pairs in VIEWS.items():
        names = {node: rename(node, pairs) for node in nodes if rename(node, pairs)}
        write(TARGET.parent / file, "Operating-point guesses for benches of the bias and core blocks", names, solutions)
    file, nets, pairs = SLICER_VIEW
    names = {node: rename(node, pairs, nets) for node in nodes if rename(node, pairs, nets)}
    write(TARGET.parent / file, "Operating-point guesses for benches of the bias and slicer blocks", names, solutions)


if __name__ == "__main__":
    main()
