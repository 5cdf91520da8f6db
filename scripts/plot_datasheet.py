#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "slow", "fast"]
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
BER_COLUMNS = ["prf_dbm", "corner", "ber", "bits"]

# Limits of the specification drawn on the plots
PSRR_MIN_DB = 45
OFFSET_MAX_MV = 5
SAMPLE_GAIN_MIN_DB = 32.2
BER_MAX = 1e-3


class DataError(ValueError):
    pass


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name"""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path} holds fewer than two points")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)} (columns {' '.join(header)})")
    try:
        rows = np.array([[float(cell) for cell in line] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise DataError(f"{path}: rows do not match the {len(header)} columns of its header")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a value is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def read_values(path):
    """Figures of signoff's values.csv as {row: {where: value}}"""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        # The sweep's file opens with a comment line, and lists runs that failed and runs
        # with the threshold moved; the curve takes the runs that ran at the own threshold.
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        needed = {"row", "where", "value"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise DataError(f"{path} has no columns {sorted(needed)}")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}: unreadable value {line['value']!r} in row {line['row']}") from None
            if not line["row"] or not line["where"] or not math.isfinite(number):
                raise DataError(f"{path}: unreadable line {line}")
            values.setdefault(line["row"], {})[line["where"].strip()] = number
    if not values:
        raise DataError(f"{path} holds no figure")
    return values


def samples(values, row, corner):
    """A row's mismatch figures at one corner, in sample order"""
    if row not in values:
        raise DataError(f"values.csv has no row {row}")
    found = []
    for where, value in values[row].items():
        match = re.fullmatch(rf"{corner} sample (\d+)", where)
        if match:
            found.append((int(match[1]), value))
    if not found:
        raise DataError(f"values.csv has no mismatch sample of {row} at {corner}")
    return [value for _, value in sorted(found)]


def read_ber(path):
    """Bit error rate sweep as {corner: (prf_dbm, ber, bits)}, each sorted by power"""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    points = {}
    with path.open(newline="") as handle:
        # The sweep's file opens with a comment line, and lists runs that failed and runs
        # with the threshold moved; the curve takes the runs that ran at the own threshold.
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if not reader.fieldnames or not set(BER_COLUMNS) <= {name.strip() for name in reader.fieldnames}:
            raise DataError(f"{path} has no columns {BER_COLUMNS}")
        for number, line in enumerate(reader, start=2):
            line = {key.strip(): (value or "").strip() for key, value in line.items() if key}
            if line.get("status", "ran") != "ran" or float(line.get("tshift_mv") or 0) != 0:
                continue
            try:
                power, ber, bits = float(line["prf_dbm"]), float(line["ber"]), float(line["bits"])
            except ValueError:
                raise DataError(f"{path}:{number}: unreadable line") from None
            if not line["corner"] or not all(map(math.isfinite, (power, ber, bits))):
                raise DataError(f"{path}:{number}: unreadable line")
            if not 0 <= ber <= 1 or bits < 1 or bits != int(bits):
                raise DataError(f"{path}:{number}: ber {ber} over {bits} bits is not a rate")
            points.setdefault(line["corner"], []).append((power, ber, int(bits)))
    if not points:
        raise DataError(f"{path} holds no point")
    sweep = {}
    for corner, rows in points.items():
        rows.sort()
        powers = [row[0] for row in rows]
        if len(set(powers)) != len(powers):
            raise DataError(f"{path}: a power appears twice at {corner}")
        sweep[corner] = tuple(np.array(column) for column in zip(*rows))
    return sweep


def ber_marks(ber, bits):
    """Points to draw on a log axis: a counted rate, or 1/bits where no error was counted"""
    counted = ber > 0
    return np.where(counted, ber, 1.0 / bits), counted


def nominal_run(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder} is missing; run signoff sim with {bench} at {corner}")
    return folder


def sample_runs(spec, bench, corner):
    """Mismatch runs of a bench at a corner, in sample order"""
    bench_folder = Path(spec) / bench
    found = []
    for folder in bench_folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            found.append((int(match[1]), folder))
    if not found:
        raise DataError(f"{bench_folder} has no mismatch run at {corner}")
    return [folder for _, folder in sorted(found)]


def view_of(run):
    """'extracted' or 'schematic', from the core that signoff put into the run's cells"""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    inside, children = False, None
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "core"]:
            inside, children = True, []
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x"):
            children.append(words[-1])
    if children is None:
        raise DataError(f"{path} holds no core")
    return "schematic" if {"envdet", "preamp"} & set(children) else "extracted"


def views(spec, bench):
    """The one view of every nominal run of a bench"""
    found = {view_of(nominal_run(spec, bench, corner)) for corner in CORNERS}
    if len(found) != 1:
        raise DataError(f"{spec}/{bench} mixes views {sorted(found)}")
    return found.pop()


def decibels(gain):
    return 20 * np.log10(gain)


def save(figure, target):
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    plt.close(figure)
    print(f"plot_datasheet: wrote {target} ({target.stat().st_size // 1024} kB)")


def plot_gain(specs, target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for view, spec, style in specs:
        for corner in CORNERS:
            curve = read_columns(nominal_run(spec, "preamp", corner) / "gain_curve.txt",
                                 ["frequency", "preamp", "chain"])
            axis.semilogx(curve["frequency"], decibels(curve["preamp"]), color=COLORS[corner],
                          linestyle=style, label=f"preamp, {corner}, {view}")
            axis.semilogx(curve["frequency"], decibels(curve["chain"]), color=COLORS[corner],
                          linestyle=style, alpha=0.45, label=f"to slicer, {corner}, {view}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from det - rep (dB)")
    axis.set_ylim(0, 40)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower center")
    axis.set_title("Preamp (out) and chain (outp - outn) gain", fontsize=9)
    save(figure, target)


def plot_noise(specs, target):
    figure, (input_axis, slicer_axis) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for view, spec, style in specs:
        for corner in CORNERS:
            run = nominal_run(spec, "noise", corner)
            referred = read_columns(run / "noise_input.txt", ["frequency", "referred"])
            slicer = read_columns(run / "noise_slicer.txt", ["frequency", "onoise_spectrum"])
            input_axis.semilogx(referred["frequency"], 1e9 * referred["referred"], color=COLORS[corner],
                                linestyle=style, label=f"{corner}, {view}")
            slicer_axis.loglog(slicer["frequency"], 1e6 * slicer["onoise_spectrum"], color=COLORS[corner],
                               linestyle=style, label=f"{corner}, {view}")
    input_axis.set_xlabel("frequency (Hz)")
    input_axis.set_ylabel("nV/sqrt(Hz)")
    input_axis.set_title("Input-referred, at det - rep", fontsize=9)
    slicer_axis.set_xlabel("frequency (Hz)")
    slicer_axis.set_ylabel("uV/sqrt(Hz)")
    slicer_axis.set_title("At the slicer (outp - outn)", fontsize=9)
    for axis in (input_axis, slicer_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, target)


def plot_psrr(specs, target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    counts = set()
    for view, spec, style in specs:
        for corner in CORNERS:
            runs = sample_runs(spec, "psrr", corner)
            counts.add(len(runs))
            for index, run in enumerate(runs):
                curve = read_columns(run / "psrr_curve.txt", ["frequency", "rejection"])
                axis.semilogx(curve["frequency"], curve["rejection"], color=COLORS[corner], linestyle=style,
                              linewidth=0.7, alpha=0.6,
                              label=f"{corner}, {view}" if index == 0 else None)
    axis.axhline(PSRR_MIN_DB, color="black", linewidth=1, linestyle="--", label=f"limit {PSRR_MIN_DB} dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection at det (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    if len(counts) != 1:
        raise DataError(f"psrr runs differ in their number of samples ({sorted(counts)})")
    axis.set_title(f"Supply rejection, {counts.pop()} mismatch samples a corner", fontsize=9)
    save(figure, target)


def plot_spread(values, row, target):
    limits = {"offset": ("offset at det, magnitude (mV)", OFFSET_MAX_MV, "at most"),
              "sample_gain": ("gain from det - rep to the slicer (dB)", SAMPLE_GAIN_MIN_DB, "at least")}
    if row not in limits:
        raise DataError(f"no spread plot for row {row}")
    label, limit, sense = limits[row]
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    counts = set()
    for position, corner in enumerate(CORNERS):
        figures = samples(values, row, corner)
        counts.add(len(figures))
        jitter = np.linspace(-0.15, 0.15, len(figures))
        axis.plot(position + jitter, sorted(figures), "o", color=COLORS[corner], markersize=4)
    axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"{sense} {limit}")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel(label)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    if len(counts) != 1:
        raise DataError(f"{row} has unequal numbers of samples at the corners ({sorted(counts)})")
    axis.set_title(f"{row} over {counts.pop()} mismatch samples a corner", fontsize=9)
    save(figure, target)


def plot_ber(sweep, target):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner, (power, ber, bits) in sorted(sweep.items()):
        marks, counted = ber_marks(ber, bits)
        color = COLORS.get(corner)
        axis.semilogy(power[counted], marks[counted], "o-", color=color, label=corner)
        if not counted.all():
            axis.semilogy(power[~counted], marks[~counted], "v", color=color, markerfacecolor="none",
                          label=f"{corner}, no error (at 1/bits)")
    axis.axhline(BER_MAX, color="black", linestyle="--", linewidth=1, label=f"limit {BER_MAX:g}")
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("bit error rate")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Bit error rate against input power (model)", fontsize=9)
    save(figure, target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff run folders")
    parser.add_argument("--runs", required=True, type=Path,
                        help="spec folder of a signoff run with the noise, psrr and preamp benches")
    parser.add_argument("--compare", type=Path, help="spec folder of the same benches in the other view")
    parser.add_argument("--values", type=Path, help="values.csv with 20 samples of the spread row")
    parser.add_argument("--spread", default="offset", help="row whose mismatch spread is drawn")
    parser.add_argument("--ber", type=Path, help="CSV of the model's sweep: prf_dbm, corner, ber, bits")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)

    try:
        # Name each run folder by its view
        specs = [(views(options.runs, "noise"), options.runs, "-")]
        if options.compare:
            specs.append((views(options.compare, "noise"), options.compare, ":"))
        for view, spec, _ in specs:
            print(f"plot_datasheet: {spec} holds the {view} view")

        # Draw the curves
        plot_gain(specs, options.out / "gain.png")
        plot_noise(specs, options.out / "noise.png")
        plot_psrr(specs, options.out / "psrr.png")

        # Draw the mismatch spread
        values_path = options.values or options.runs / "values.csv"
        print(f"plot_datasheet: reading {values_path}")
        plot_spread(read_values(values_path), options.spread, options.out / f"{options.spread}_spread.png")

        # Draw the bit error rate when a sweep is given
        if options.ber:
            print(f"plot_datasheet: reading {options.ber}")
            plot_ber(read_ber(options.ber), options.out / "ber.png")
        else:
            print(f"plot_datasheet: no bit error rate sweep given, so {options.out / 'ber.png'} is not drawn")
    except DataError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
