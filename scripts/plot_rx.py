#!/usr/bin/env python3
"""Receiver waveforms"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Columns written by wrdata in benches/rx.sp: time and value pairs
NAMES = ["det", "rep", "out", "mir", "outp", "outn", "gout", "gmir", "dout"]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"plot_rx: {path} has {data.shape} columns, expected {2 * len(NAMES)}")
    time = data[:, 0] * 1e6
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_rx.py WAVE.txt OUT.png [CORNER]")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    corner = sys.argv[3] if len(sys.argv) == 4 else "tt"
    if not source.is_file():
        raise SystemExit(f"plot_rx: {source} is missing; run the rx bench first")
    print(f"plot_rx: reading {source}")
    time, wave = load(source)

    # Draw detector, preamp and comparator
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7.5))
    axes[0].plot(time, 1e3 * (wave["det"] - wave["rep"]), color="tab:blue")
    axes[0].set_ylabel("det - rep (mV)")
    axes[1].plot(time, 1e3 * (wave["out"] - wave["mir"]), color="tab:green", label="out - mir")
    axes[1].plot(time, 1e3 * (wave["outp"] - wave["outn"]), color="tab:orange", label="outp - outn")
    axes[1].set_ylabel("mV")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time, wave["gout"], color="tab:purple", label="gout")
    axes[2].plot(time, wave["gmir"], color="tab:gray", label="gmir")
    axes[2].set_ylabel("comparator in (V)")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[3].plot(time, wave["dout"], color="tab:red")
    axes[3].set_ylabel("dout (V)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Instar receiver at {corner}, -50 dBm: space, mark, space\n"
                    f"drawn core extracted, rx bench at {corner} (signoff)", fontsize=10)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot_rx: wrote {target}")


if __name__ == "__main__":
    main()
