#!/usr/bin/env python3
# Sweep the sg13_lv devices in ngspice

import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

VGS_START = -0.2
VGS_STOP = 1.2
VGS_STEP = 0.005
RAMP_TIME = 1.4e-6
RAMP_STEP = 5e-9


def kit_models(env):
    models = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for needed in (models / ".spiceinit", models / "models" / "cornerMOSlv.lib"):
        if not needed.is_file():
            sys.exit(f"sweep: kit file {needed} is missing (is PDK_ROOT right?)")
    return models


def instance(kind, index):
    return f"@n.xm{index}.n{tables.DEVICES[kind]}"


def write_deck(kind, corner, folder):
    section, temp = tables.CORNERS[corner]
    sign = 1.0 if kind == "nmos" else -1.0
    lines = [
        f"* {tables.DEVICES[kind]} sweep at {corner}",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temp}",
        f"vg g 0 dc {sign * VGS_START} pwl(0 {sign * VGS_START} {RAMP_TIME} {sign * VGS_STOP})",
        f"vd d 0 dc {sign * tables.FIT_VDS}",
    ]

    # Give each device its own gate sense source for Cgg
    saves = []
    for index, length in enumerate(tables.SWEEP_L):
        lines.append(f"vs{index} g g{index} 0")
        lines.append(f"xm{index} d g{index} 0 0 {tables.DEVICES[kind]} w={tables.SWEEP_W} l={length} ng=1")
        name = instance(kind, index)
        saves += [f"{name}[{quantity}]" for quantity in ("ids", "gm", "gds", "vth", "vdss")]
    lines.append(".save v(g) " + " ".join(saves + [f"i(vs{index})" for index in range(len(tables.SWEEP_L))]))

    # Sweep VGS at each VDS
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for step, vds in enumerate(tables.SWEEP_VDS):
        lines.append(f"alter vd dc = {sign * vds}")
        lines.append(f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}")
        lines.append(f"wrdata dc{step}.txt " + " ".join(saves))

    # Ramp the gate at the fit VDS and read Cgg as I / (dV/dt)
    lines.append(f"alter vd dc = {sign * tables.FIT_VDS}")
    lines.append(f"tran {RAMP_STEP} {RAMP_TIME} 0 {RAMP_STEP}")
    lines.append("wrdata ramp.txt v(g) " + " ".join(f"i(vs{index})" for index in range(len(tables.SWEEP_L))))
    lines += [".endc", ".end", ""]
    (folder / "sweep.sp").write_text("\n".join(lines))


def read_wrdata(path, count):
    if not path.is_file():
        raise tables.TableError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1:
        raise tables.TableError(f"{path}: {data.shape[1]} columns, expected {count + 1}")
    return data


def weak_inversion_start(ids, gm_id, ut):
    """Index of the first trusted point and of the gm/ID peak.

    Below the weak-inversion plateau the kit's leakage terms dominate ID, and gm/ID there
    swings through any value. Find the plateau by walking down from strong inversion while
    gm/ID rises, then keep the points where gm/ID stays within 10 % of that peak."""
    peak = len(gm_id) - 1
    while peak > 0 and gm_id[peak - 1] > gm_id[peak] and ids[peak - 1] > 0:
        peak -= 1
    if gm_id[peak] * ut >= 1.0 or gm_id[peak] <= 0:
        raise tables.TableError(f"gm/ID peak of {gm_id[peak]:.3g} 1/V is not physical")
    start = peak
    while start > 0 and gm_id[start - 1] >= 0.9 * gm_id[peak] and 0 < ids[start - 1] < ids[start]:
        start -= 1
    return start, peak


def run_one(kind, corner, output, env, models):
    folder = output / "run" / f"{kind}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    write_deck(kind, corner, folder)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise tables.TableError(f"ngspice failed on {kind} {corner}, see {folder / 'ngspice.log'}")

    # Read the gate ramp; Cgg is taken at the fit VDS and used for every VDS
    sign = 1.0 if kind == "nmos" else -1.0
    lengths = tables.SWEEP_L
    count = len(lengths)
    ramp = read_wrdata(folder / "ramp.txt", 1 + count)
    gate = sign * ramp[:, 1]
    slope = (VGS_STOP - VGS_START) / RAMP_TIME
    settled = ramp[:, 0] > 5 * RAMP_STEP

    # Collect the DC sweeps
    columns = {name: [] for name in tables.COLUMNS}
    fits = {name: [] for name in tables.FIT_COLUMNS}
    ut = tables.thermal_voltage(tables.CORNERS[corner][1])
    for step, vds in enumerate(tables.SWEEP_VDS):
        data = read_wrdata(folder / f"dc{step}.txt", 5 * count)
        vgs = sign * data[:, 0]
        for index, length in enumerate(lengths):
            block = np.abs(data[:, 1 + 5 * index: 1 + 5 * (index + 1)])
            ids, gm, gds, vth, vdsat = block.T
            start, peak = weak_inversion_start(ids, gm / ids, ut)
            if np.any(np.diff(ids[start:]) <= 0):
                raise tables.TableError(f"{kind} {corner} L={length}: ID not rising with VGS")
            cgg = np.interp(vgs, gate[settled], np.abs(ramp[settled, 2 + index]) / slope)
            pick = slice(start, None)
            id_sq = ids[pick] * length / tables.SWEEP_W
            gm_id = gm[pick] / ids[pick]
            columns["l"].append(np.full(id_sq.size, length))
            columns["vds"].append(np.full(id_sq.size, vds))
            columns["vgs"].append(vgs[pick])
            columns["id_sq"].append(id_sq)
            columns["gm_id"].append(gm_id)
            columns["va"].append(ids[pick] / gds[pick])
            columns["cgg_w"].append(cgg[pick] / tables.SWEEP_W)
            columns["vth"].append(vth[pick])
            columns["vdsat"].append(vdsat[pick])
            if np.isclose(vds, tables.FIT_VDS):
                n, ispec = tables.extract_fit(gm_id[peak - start:], id_sq[peak - start:], ut)
                fits["l"].append(length)
                fits["n"].append(n)
                fits["ispec_sq"].append(ispec)

    # Write the tables
    data = {name: np.concatenate(parts) for name, parts in columns.items()}
    device = tables.DEVICES[kind]
    tables.write_csv(tables.table_path(kind, corner, output), tables.COLUMNS, data,
                     f"{device} {corner} W={tables.SWEEP_W} VSB=0; per square ID, gm/ID in 1/V, VA in V, Cgg/W in F/m")
    tables.write_csv(tables.fit_path(kind, corner, output), tables.FIT_COLUMNS, fits,
                     f"{device} {corner} at VDS={tables.FIT_VDS}; n from peak gm/ID, Ispec per square from IC 0.2 to 5")
    return kind, corner


def main():
    parser = argparse.ArgumentParser(description="Sweep sg13_lv_nmos and sg13_lv_pmos and write gm/ID tables.")
    parser.add_argument("--output", type=Path, default=tables.TABLE_DIR, help="table folder (build/sizing)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("sweep: ngspice is not on PATH")
    env = tables.environment()
    models = kit_models(env)

    # Run every device and corner
    start = time.monotonic()
    jobs = [(kind, corner) for corner in tables.CORNERS for kind in tables.DEVICES]
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, kind, corner, args.output, env, models) for kind, corner in jobs]
        for (kind, corner), future in zip(jobs, futures):
            try:
                future.result()
                print(f"sweep: {kind} {corner} done ({time.monotonic() - start:.1f} s)", flush=True)
            except (tables.TableError, subprocess.TimeoutExpired) as error:
                failures.append(f"{kind} {corner}: {error}")
                print(f"sweep: {kind} {corner} FAILED: {error}", flush=True)

    # Check that every table reads back
    for kind, corner in jobs:
        try:
            tables.DeviceTable(kind, corner, args.output)
        except tables.TableError as error:
            failures.append(str(error))
    if failures:
        sys.exit("sweep: failed\n  " + "\n  ".join(failures))
    print(f"sweep: {len(jobs)} tables in {args.output} ({time.monotonic() - start:.1f} s)")


if __name__ == "__main__":
    main()
