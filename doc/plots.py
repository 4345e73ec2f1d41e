#!/usr/bin/env python3
# ==============================================================================
# plots.py   datasheet plots from bench runs
# ==============================================================================
"""Draws doc/snm_butterfly.png, doc/write_retry.png and doc/timing.png.

They come from one run folder each of the snm, retry and typical benches, as
signoff leaves them:

    python3 doc/plots.py SNM_RUN_FOLDER RETRY_RUN_FOLDER TYPICAL_RUN_FOLDER
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent


def columns(path, count):
    """Returns the scale and count traces of a wrdata file, one scale or one a trace."""
    with open(path) as stream:
        first = stream.readline().split()
    try:
        float(first[0])
        header = 0
    except (IndexError, ValueError):
        header = 1
    data = np.loadtxt(path, skiprows=header)
    if data.ndim == 2 and data.shape[1] == count + 1:
        return data[:, 0], [data[:, k + 1] for k in range(count)]
    if data.ndim == 2 and data.shape[1] == 2 * count:
        return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
    raise SystemExit(f"{path}: expected {count + 1} or {2 * count} columns")


# ------------------------------------------------------------------------------
# Read butterfly
# ------------------------------------------------------------------------------

def butterfly_curves(folder):
    """Returns the two sweeps of an snm run folder, each as its q and qb traces."""
    _, (q_a, qb_a) = columns(folder / "snm_q.dat", 2)
    _, (q_b, qb_b) = columns(folder / "snm_qb.dat", 2)
    return (q_a, qb_a), (q_b, qb_b)


def butterfly(folder):
    (q_a, qb_a), (q_b, qb_b) = butterfly_curves(folder)
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(q_a, qb_a, label="qb against q")
    axes.plot(q_b, qb_b, label="q against qb")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"Read butterfly, {folder.name}", fontsize=8)
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "snm_butterfly.png")


# ------------------------------------------------------------------------------
# Stacked traces
# ------------------------------------------------------------------------------

def stacked(path, names, title, height, out):
    """One panel a trace of a wrdata file, sharing the time axis."""
    time, traces = columns(path, len(names))
    figure, axes = plt.subplots(len(names), 1, figsize=(6, height), dpi=100, sharex=True)
    for axis, name, trace in zip(axes, names, traces):
        axis.plot(time * 1e9, trace, linewidth=1)
        axis.set_ylabel(name, rotation=0, ha="right", fontsize=7)
        axis.set_yticks([])
    axes[0].set_title(title, fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(HERE / out)


def retry(folder):
    stacked(folder / "retry_wave.dat", ["req", "ack", "wl3", "verify", "mismatch", "match", "long drive"],
            f"Write retried after a one-column mismatch, {folder.name}", 5, "write_retry.png")


def timing(folder):
    stacked(folder / "typical_wave.dat", ["req", "we", "pc_n", "wl3", "ack", "d0", "q0"],
            f"A write of FFFF to row 3 and its read, {folder.name}", 4.5, "timing.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    butterfly(Path(sys.argv[1]))
    retry(Path(sys.argv[2]))
    timing(Path(sys.argv[3]))
