#!/usr/bin/env python3
# ==============================================================================
# model_plots.py   datasheet plots from model and sag runs
# ==============================================================================
"""Draws doc/supply_curves.png and doc/sag_study.png.

The first reads the block runs that the model bench leaves in each corner's
folder (MODEL_RUNS/CORNER), the second the sag.csv of each sag run
(SAG_RUNS/CORNER):

    python3 doc/model_plots.py MODEL_RUNS SAG_RUNS
"""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from model import blocks  # noqa: E402
from model.blocks import SUPPLIES, supply_tag  # noqa: E402
from model.macro import Macro, settled, span_ns  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "fs_cold", "sf_hot"]


def corner_runs(folder):
    """Column and tree edges of one model run folder, by supply."""
    column, tree = {}, {}
    for vdd in SUPPLIES:
        tag = supply_tag(vdd)
        column[vdd] = blocks.measures((folder / f"column_{tag}.log").read_text(), blocks.COLUMN_EDGES)
        tree[vdd] = blocks.measures((folder / f"tree_{tag}.log").read_text(), blocks.TREE_EDGES)
    return column, tree


def measured(column, tree):
    """Read latency and write margin of the block runs themselves, by supply."""
    latency, margin = [], []
    for vdd in SUPPLIES:
        edges = settled(column[vdd])
        latency.append(span_ns(edges, "t_req2", "t_ack2") + span_ns(tree[vdd], "t_in_rise", "t_out_rise"))
        margin.append(span_ns(edges, "t_settle", "t_ack1"))
    return latency, margin


# ------------------------------------------------------------------------------
# Latency and margin against supply
# ------------------------------------------------------------------------------

def supply_curves(model_runs):
    supplies = np.linspace(min(SUPPLIES), max(SUPPLIES), 61)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.5), dpi=100, sharex=True)
    for corner in CORNERS:
        column, tree = corner_runs(model_runs / corner)
        macro = Macro(column, tree)
        latency, margin = measured(column, tree)
        line, = top.plot(supplies, [macro.read_latency(v) for v in supplies], linewidth=1, label=corner)
        top.plot(SUPPLIES, latency, "o", color=line.get_color(), markersize=3)
        bottom.plot(supplies, [macro.write_margin(v) for v in supplies], linewidth=1, color=line.get_color())
        bottom.plot(SUPPLIES, margin, "o", color=line.get_color(), markersize=3)
    top.set_ylabel("read latency (ns)")
    bottom.set_ylabel("write margin (ns)")
    bottom.set_xlabel("supply (V)")
    top.set_title("Model (lines) and block runs on the extracted column (points)", fontsize=8)
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "supply_curves.png")


# ------------------------------------------------------------------------------
# Sag study
# ------------------------------------------------------------------------------

def sag_rows(path):
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path}: no accesses")
    try:
        return {name: np.array([float(row[name]) for row in rows])
                for name in ("access", "vdd", "read_latency_ns", "errors_self_timed", "errors_chain_timed")}
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")


def sag_study(sag_runs):
    corners = [corner for corner in CORNERS if (sag_runs / corner / "sag.csv").exists()]
    if not corners:
        raise SystemExit(f"{sag_runs}: no sag.csv under any corner")
    figure, axes = plt.subplots(3, 1, figsize=(5, 6), dpi=100, sharex=True)
    for corner in corners:
        rows = sag_rows(sag_runs / corner / "sag.csv")
        if corner == corners[0]:
            axes[0].plot(rows["access"], rows["vdd"], color="black", linewidth=1)
        line, = axes[1].plot(rows["access"], rows["read_latency_ns"], linewidth=1, label=corner)
        axes[2].plot(rows["access"], rows["errors_chain_timed"], color=line.get_color(), linewidth=1,
                     label=f"chain-timed, {corner}")
        axes[2].plot(rows["access"], rows["errors_self_timed"], color=line.get_color(), linewidth=1,
                     linestyle="--", label=f"self-timed, {corner}")
    axes[0].set_ylabel("supply (V)")
    axes[1].set_ylabel("read latency (ns)")
    axes[2].set_ylabel("errors so far")
    axes[2].set_xlabel("access")
    axes[0].set_title("Supply sag, 1.95 to 1.35 V and back: model", fontsize=8)
    axes[1].legend(fontsize=7)
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "sag_study.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    supply_curves(Path(sys.argv[1]))
    sag_study(Path(sys.argv[2]))
