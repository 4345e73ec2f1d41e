#!/usr/bin/env python3
# ==============================================================================
# snm.py   read static noise margin from the butterfly sweeps
# ==============================================================================
"""Prints read_snm_mv from the two sweeps that benches/snm.sp writes.

In axes turned by 45 degrees each half of the butterfly is a function of
u = (q - qb) / sqrt(2). The side of the largest square in a lobe is the widest
gap between the halves along v = (q + qb) / sqrt(2), divided by sqrt(2).
"""

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

SCALE       = "v-sweep"
NODES       = ("v(xcell.q)", "v(xcell.qb)")
SWEEPS      = (("snm_q.dat", 0), ("snm_qb.dat", 1))
LEAST_ROWS  = 50
TOLERANCE   = 1e-3


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def read_columns(path):
    """Returns the scale and the (q, qb) points of one wrdata file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror or error}") from error

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise SweepError(f"{path}: empty")

    header = rows[0]
    missing = [name for name in (SCALE,) + NODES if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)}")
    columns = [header.index(name) for name in (SCALE,) + NODES]

    scale, points = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SweepError(f"{path}:{number}: {len(row)} values under {len(header)} names")
        try:
            sweep, q, qb = (float(row[column]) for column in columns)
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in (sweep, q, qb)):
            raise SweepError(f"{path}:{number}: not a finite value")
        scale.append(sweep)
        points.append((q, qb))

    if len(points) < LEAST_ROWS:
        raise SweepError(f"{path}: {len(points)} points, fewer than {LEAST_ROWS}")
    return scale, points


def read_sweep(path, forced):
    """Returns the points and the supply of a sweep that forced node `forced`.

    The deck sweeps 0 to 1 and forces the node to vdd times the sweep, so a
    file cut short or with the wrong node forced fails here.
    """
    scale, points = read_columns(path)
    if abs(scale[0]) > TOLERANCE or abs(scale[-1] - 1) > TOLERANCE:
        raise SweepError(f"{path}: sweep runs {scale[0]:g} to {scale[-1]:g}, not 0 to 1")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise SweepError(f"{path}: sweep does not rise")

    supply = points[-1][forced]
    if supply <= 0 or any(abs(point[forced] - supply * sweep) > TOLERANCE
                          for sweep, point in zip(scale, points)):
        raise SweepError(f"{path}: {NODES[forced]} does not follow the sweep")
    return points, supply


# ------------------------------------------------------------------------------
# Butterfly geometry
# ------------------------------------------------------------------------------

def rotated_curve(points, name):
    """Returns u and v of a transfer curve, u rising, for interpolation."""
    u = [(q - qb) / math.sqrt(2) for q, qb in points]
    v = [(q + qb) / math.sqrt(2) for q, qb in points]
    if u[-1] < u[0]:
        u.reverse()
        v.reverse()

    # An inverter's transfer curve falls, so u moves one way along the sweep.
    # A fold means the file is not one curve.
    if any(later <= earlier for earlier, later in zip(u, u[1:])):
        raise SweepError(f"{name}: q - qb is not monotonic along the sweep")
    return u, v


def interpolate(u, v, at):
    index = bisect_left(u, at)
    if index == 0:
        return v[0]
    if index == len(u):
        return v[-1]
    share = (at - u[index - 1]) / (u[index] - u[index - 1])
    return v[index - 1] + share * (v[index] - v[index - 1])


def lobe_sides(forced_q, forced_qb):
    """Returns the square sides in volts of the q-low and q-high lobes.

    The q-forced half bounds the q-low lobe from above, so the gap is positive
    there and negative in the q-high lobe.
    """
    u_q, v_q = rotated_curve(forced_q, "q forced")
    u_qb, v_qb = rotated_curve(forced_qb, "qb forced")

    low, high = max(u_q[0], u_qb[0]), min(u_q[-1], u_qb[-1])
    if low >= high:
        raise SweepError("the two halves share no range of q - qb")
    grid = sorted({low, high} | {u for u in u_q + u_qb if low < u < high})

    gaps = [interpolate(u_q, v_q, u) - interpolate(u_qb, v_qb, u) for u in grid]
    return max(gaps) / math.sqrt(2), -min(gaps) / math.sqrt(2)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        (forced_q, supply_q), (forced_qb, supply_qb) = (
            read_sweep(Path(folder) / name, forced) for name, forced in SWEEPS)
        if abs(supply_q - supply_qb) > TOLERANCE:
            raise SweepError(f"supplies differ, {supply_q:g} V and {supply_qb:g} V")
        side_q0, side_q1 = lobe_sides(forced_q, forced_qb)
    except SweepError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"read_snm_mv = {1e3 * min(side_q0, side_q1):.2f}")
    print(f"snm_q0_mv = {1e3 * side_q0:.2f}")
    print(f"snm_q1_mv = {1e3 * side_q1:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
