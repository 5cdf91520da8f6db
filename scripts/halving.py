#!/usr/bin/env python3
"""Detector step against time step and tolerance"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
DEFAULT_RELTOL = 1e-3

# A step halved in the half run must take at least this many more points in the mark
HALVED_POINTS = 1.6


def seconds(text):
    """A SPICE number with its scale suffix"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parse_tran(line):
    """tstep, tstop, tstart and the max step that ngspice takes from a tran line"""
    words = line.split()
    if not words or words[0].lower() != "tran" or len(words) < 3:
        raise MeasureError(f"'{line.strip()}' is not a tran line")
    numbers = [seconds(word) for word in words[1:] if word.lower() != "uic"]
    tstep, tstop = numbers[0], numbers[1]
    tstart = numbers[2] if len(numbers) > 2 else 0.0
    tmax = numbers[3] if len(numbers) > 3 else min(tstep, (tstop - tstart) / 50)
    if not (0 < tstep and tstart < tstop and 0 < tmax):
        raise MeasureError(f"'{line.strip()}' has no usable times")
    return tstep, tstop, tstart, tmax


def reltol(texts):
    """The reltol in force at the end of these texts, the last one set"""
    found = [float(value) for text in texts
             for value in re.findall(r"(?im)^\s*\.?options?\b.*?\breltol\s*=\s*([-+.\deE]+)", text)]
    return found[-1] if found else DEFAULT_RELTOL


def mark_window(lines):
    """from and to of the measure of the mark"""
    for line in lines:
        match = re.match(r"\s*meas\s+tran\s+\w*mark\w*\s+avg\s.*\bfrom=(\S+)\s+to=(\S+)", line, re.I)
        if match:
            return seconds(match[1]), seconds(match[2])
    raise MeasureError("no averaged measure of the mark")


def step_deck(text, resolve=lambda path: path, dropped=()):
    """The deck cut after the control line that prints step_mv, with the run stopped at its last measure.

    Returns the deck's lines around the tran line, the tran line's times and the mark window.
    resolve maps an include's path to the one that the run folder reaches; includes whose
    path ends in one of dropped are left out."""
    circuit, control, inside = [], [], False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".include"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            if not any(path.endswith(name) for name in dropped):
                circuit.append(f".include {resolve(path)}")
        elif lowered == ".control":
            inside = True
        elif lowered == ".endc":
            inside = False
        elif lowered == ".end":
            continue
        elif inside:
            control.append(line)
        else:
            circuit.append(line)

    trans = [index for index, line in enumerate(control) if line.strip().lower().startswith("tran ")]
    if len(trans) != 1:
        raise MeasureError(f"the deck has {len(trans)} tran lines, not one")
    tran = trans[0]
    prints = [index for index, line in enumerate(control)
              if index > tran and line.strip().lower().startswith("print") and "step_mv" in line.split()]
    if not prints:
        raise MeasureError("the deck prints no step_mv after its tran")
    before, after = control[:tran], control[tran + 1:prints[0] + 1]

    tstep, tstop, tstart, tmax = parse_tran(control[tran])
    ends = [seconds(value) for line in after for value in re.findall(r"\b(?:to|at)=(\S+)", line, re.I)]
    stop = min(tstop, max(ends)) if ends else tstop
    return {"circuit": circuit, "before": before, "after": after, "tstep": tstep, "stop": stop,
            "tstart": tstart, "tmax": tmax, "window": mark_window(after)}


def render(parts, tmax, reltol_value=None):
    """A runnable deck from step_deck's parts with this max step and, if given, this reltol"""
    start, end = parts["window"]
    lines = [*parts["circuit"], ".control", *parts["before"]]
    if reltol_value is not None:
        lines.append(f"option reltol={reltol_value:.3g}")
    lines += [f"tran {parts['tstep']:.6g} {parts['stop']:.6g} {parts['tstart']:.6g} {tmax:.6g}",
              f"let halving_inside = (time ge {start:.6g}) * (time le {end:.6g})",
              "let halving_points = mean(halving_inside) * length(time)",
              "print halving_points",
              *parts["after"], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def change_pct(base, other):
    """Relative change in percent"""
    if not base:
        raise MeasureError("a zero step has no relative change")
    return 100 * (other - base) / base


def spread_pct(values):
    """Largest minus least, in percent of the least"""
    values = list(values)
    if not values or min(values) <= 0:
        raise MeasureError(f"steps {values} give no spread")
    return 100 * (max(values) - min(values)) / min(values)


def worst(changes):
    """The change of largest magnitude, with its name"""
    if not changes:
        raise MeasureError("no changes to compare")
    return max(changes.items(), key=lambda item: abs(item[1]))


def figures(text):
    """Printed name = value pairs"""
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def simulate(deck, name, folder):
    path = folder / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=7200)
    log = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error|simulation interrupted|Transient op started|Timestep too small", log, re.I):
        raise MeasureError(f"ngspice failed on {name}; see {path.stem}.log")
    values = figures(done.stdout)
    missing = [key for key in ("step_mv", "halving_points") if key not in values]
    if missing:
        raise MeasureError(f"{name} printed no {', '.join(missing)}")
    if values["halving_points"] < 10:
        raise MeasureError(f"{name} took {values['halving_points']:.0f} points in the mark")
    return values["step_mv"], values["halving_points"]


def study(bench, parts, base_reltol, folder):
    """Step at the bench's settings, with the step halved and with reltol tightened tenfold"""
    start, end = parts["window"]
    print(f"halving: {bench} at its own settings", file=sys.stderr, flush=True)
    step, points = simulate(render(parts, parts["tmax"]), f"{bench}_base.sp", folder)
    mean_step = (end - start) / points

    # Halve the step that the run took, which the truncation error may hold below its max step
    half_max = min(parts["tmax"], mean_step) / 2
    print(f"halving: {bench} with a max step of {half_max * 1e12:.1f} ps", file=sys.stderr, flush=True)
    half, half_points = simulate(render(parts, half_max), f"{bench}_half.sp", folder)
    if half_points < HALVED_POINTS * points:
        raise MeasureError(f"{bench}: the halved run took {half_points:.0f} points in the mark against "
                           f"{points:.0f}, so its step did not halve")

    print(f"halving: {bench} at reltol {base_reltol / 10:.3g}", file=sys.stderr, flush=True)
    tight, _ = simulate(render(parts, parts["tmax"], base_reltol / 10), f"{bench}_tight.sp", folder)
    return {"step_mv": step, "half_mv": half, "tight_mv": tight, "step_ps": mean_step * 1e12,
            "half_ps": (end - start) / half_points * 1e12}


def benches(header, netlist, folder):
    """Each RF bench's parts and the reltol in force at its tran line"""
    sys.path.insert(0, str(ROOT / "scripts"))
    import eye

    def resolve(path):
        for base in (ROOT / "benches", ROOT):
            if (base / path).is_file():
                return str((base / path).resolve())
        return path

    receiver = (ROOT / "ip" / "instar_afe.sp").read_text().splitlines(keepends=True)
    afe = folder / "instar_afe.sp"
    afe.write_text("".join(line for line in receiver if not line.lower().startswith(".include core.sp")))
    head = [f".include {header}", f".include {netlist}"]
    header_text = Path(header).read_text()

    found = {}
    for name, dropped in [("envdet_rf", ("ip/core.sp",)), ("rx", ())]:
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        text = text.replace("../ip/instar_afe.sp", str(afe))
        parts = step_deck(text, resolve, dropped)
        parts["circuit"][1:1] = head
        found[name] = parts
    eye_text = eye.RF_DECK.format(header=header, netlist=netlist, root=ROOT)
    found["eye"] = step_deck(eye_text)

    tolerances = {}
    for name, parts in found.items():
        tolerances[name] = reltol([header_text, *parts["circuit"][1:], *parts["before"]])
    return found, tolerances


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        sys.exit(f"halving: {error.args[0]} is not set")
    jobs = int(os.environ.get("HALVING_JOBS", "1"))

    found, tolerances = benches(header, netlist, folder)
    chosen = os.environ.get("HALVING_BENCHES")
    if chosen:
        names = chosen.split(",")
        if unknown := [name for name in names if name not in found]:
            raise MeasureError(f"no RF bench {', '.join(unknown)}; there are {', '.join(found)}")
        found = {name: found[name] for name in names}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(study, name, parts, tolerances[name], folder) for name, parts in found.items()}
        results = {name: future.result() for name, future in futures.items()}

    # Print each bench's figures, then the worst change and the spread between benches
    changes = {}
    for name, result in results.items():
        changes[f"{name}_half"] = change_pct(result["step_mv"], result["half_mv"])
        changes[f"{name}_tight"] = change_pct(result["step_mv"], result["tight_mv"])
        for key, value in result.items():
            print(f"{name}_{key} = {value:.6g}")
        print(f"{name}_reltol = {tolerances[name]:.3g}")
        print(f"{name}_half_pct = {changes[name + '_half']:.4g}")
        print(f"{name}_tight_pct = {changes[name + '_tight']:.4g}")
    label, value = worst(changes)
    print(f"halving: the largest change is {label}", file=sys.stderr)
    print(f"worst_pct = {abs(value):.4g}")
    if len(results) > 1:
        print(f"spread_pct = {spread_pct(result['step_mv'] for result in results.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"halving: {error}")
