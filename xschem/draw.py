#!/usr/bin/env python3
# ==============================================================================
# draw.py   types out the leaf xschem schematics
# ==============================================================================
"""Writes xschem/CELL.sch for every leaf cell below.

Each device is one line of the table: its name, kind, drain, gate, source, bulk,
width and length in um, and the reason for its size. The schematic places the
devices on a grid and joins their pins by net labels, so it reads and edits as
any other xschem schematic. Run `python3 xschem/draw.py` after editing a table.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

CELLS = {}

CELLS["bitcell"] = dict(
    about="6T cell, cell ratio 3",
    pins=[("bl", "io"), ("blb", "io"), ("wl", "in"), ("vdd", "io"), ("vss", "io")],
    devices=[
        ("MPD1", "n", "q", "qb", "vss", "vss", 1.26, 0.15, "ratio 3 to access, read stability at sf_hot"),
        ("MPD2", "n", "qb", "q", "vss", "vss", 1.26, 0.15, "ratio 3 to access, read stability at sf_hot"),
        ("MPU1", "p", "q", "qb", "vdd", "vdd", 0.42, 0.15, "least width, weak for the write at fs_cold"),
        ("MPU2", "p", "qb", "q", "vdd", "vdd", 0.42, 0.15, "least width, weak for the write at fs_cold"),
        ("MAX1", "n", "bl", "wl", "q", "vss", 0.42, 0.15, "least width and length, keeps the write"),
        ("MAX2", "n", "blb", "wl", "qb", "vss", 0.42, 0.15, "least width and length, keeps the write"),
    ],
)

CELLS["precharge"] = dict(
    about="bitline pull-ups and equaliser",
    pins=[("bl", "io"), ("blb", "io"), ("pc_n", "in"), ("vdd", "io")],
    devices=[
        ("MPL", "p", "bl", "pc_n", "vdd", "vdd", 0.84, 0.15, "20 fF to 95% in 1 ns at tt"),
        ("MPR", "p", "blb", "pc_n", "vdd", "vdd", 0.84, 0.15, "20 fF to 95% in 1 ns at tt"),
        ("MEQ", "p", "bl", "pc_n", "blb", "vdd", 0.42, 0.15, "equaliser, least width"),
    ],
)

CELLS["write_driver"] = dict(
    about="cross-coupled bitline write driver",
    pins=[("bl", "io"), ("blb", "io"), ("d", "in"), ("wen", "in"), ("vdd", "io"), ("vss", "io")],
    devices=[
        ("MDN", "n", "dn", "d", "vss", "vss", 0.42, 0.15, "local data inverse"),
        ("MDP", "p", "dn", "d", "vdd", "vdd", 0.42, 0.15, "local data inverse"),
        ("MWN", "n", "wn", "wen", "vss", "vss", 0.42, 0.15, "local enable inverse"),
        ("MWP", "p", "wn", "wen", "vdd", "vdd", 0.42, 0.15, "local enable inverse"),
        ("MLE", "n", "bl", "wen", "sl", "vss", 1.0, 0.15, "low side to 10% in 0.3 ns"),
        ("MLD", "n", "sl", "dn", "vss", "vss", 1.0, 0.15, "low side to 10% in 0.3 ns"),
        ("MRE", "n", "blb", "wen", "sr", "vss", 1.0, 0.15, "low side to 10% in 0.3 ns"),
        ("MRD", "n", "sr", "d", "vss", "vss", 1.0, 0.15, "low side to 10% in 0.3 ns"),
        ("MHP", "p", "ph", "wn", "vdd", "vdd", 0.84, 0.15, "feeds both pull-ups"),
        ("MXL", "p", "bl", "blb", "ph", "vdd", 0.42, 0.15, "holds the high side, least width"),
        ("MXR", "p", "blb", "bl", "ph", "vdd", 0.42, 0.15, "holds the high side, least width"),
    ],
)


def nor2(out, a, b, mid, pw, note):
    """Static NOR2 as four devices."""
    return [
        (f"MN{out}A", "n", out, a, "vss", "vss", 0.42, 0.15, note),
        (f"MN{out}B", "n", out, b, "vss", "vss", 0.42, 0.15, note),
        (f"MP{out}A", "p", mid, a, "vdd", "vdd", pw, 0.15, note),
        (f"MP{out}B", "p", out, b, mid, "vdd", pw, 0.15, note),
    ]


def inverter(out, a, note, wn=0.42, wp=0.42):
    return [
        (f"MN{out}", "n", out, a, "vss", "vss", wn, 0.15, note),
        (f"MP{out}", "p", out, a, "vdd", "vdd", wp, 0.15, note),
    ]


def match_gate(out, tail, first, second):
    """out low when verify and (t and first, or f and second)."""
    return [
        (f"MN{out}V", "n", out, "verify", f"{out}m", "vss", 0.42, 0.15, "least width"),
        (f"MN{out}T", "n", f"{out}m", "t", f"{out}t", "vss", 0.42, 0.15, "least width"),
        (f"MN{out}D", "n", f"{out}t", first, "vss", "vss", 0.42, 0.15, "least width"),
        (f"MN{out}F", "n", f"{out}m", "f", f"{out}f", "vss", 0.42, 0.15, "least width"),
        (f"MN{out}E", "n", f"{out}f", second, "vss", "vss", 0.42, 0.15, "least width"),
        (f"MP{out}V", "p", out, "verify", "vdd", "vdd", 0.42, 0.15, "least width"),
        (f"MP{out}T", "p", f"{out}u", "t", "vdd", "vdd", 0.42, 0.15, "least width"),
        (f"MP{out}D", "p", f"{out}u", first, "vdd", "vdd", 0.42, 0.15, "least width"),
        (f"MP{out}F", "p", out, "f", f"{out}u", "vdd", 0.42, 0.15, "least width"),
        (f"MP{out}E", "p", out, second, f"{out}u", "vdd", 0.42, 0.15, "least width"),
    ] + inverter(tail, out, "match rail driver")


CELLS["detector"] = dict(
    about="dual-rail bitline completion, q latch, match rails",
    pins=[("bl", "io"), ("blb", "io"), ("d", "in"), ("verify", "in"), ("done", "out"), ("mt", "out"),
          ("mf", "out"), ("q", "out"), ("vdd", "io"), ("vss", "io")],
    devices=[
        *nor2("t", "blb", "f", "tp", 0.84, "wide pull-ups raise the bitline threshold"),
        *nor2("f", "bl", "t", "fp", 0.84, "wide pull-ups raise the bitline threshold"),
        *nor2("dnn", "t", "f", "dp", 0.42, "least width"),
        *inverter("done", "dnn", "drives one tree input"),
        *nor2("qs", "f", "qn", "qsp", 0.42, "q latch, least width"),
        *nor2("qn", "t", "qs", "qnp", 0.42, "q latch, least width"),
        *inverter("q", "qn", "q output buffer", 0.84, 1.26),
        *inverter("dn", "d", "local data inverse"),
        *match_gate("xt", "mt", "d", "dn"),
        *match_gate("xf", "mf", "dn", "d"),
    ],
)


def celement(inputs, reset=True, stack=0.42):
    """Static C-element: a series stack and a keeper branch on each side, with or without reset to 0."""
    names = "abcd"[:inputs]
    note = "series stack, least width" if stack == 0.42 else "series stack, wide for the tree's delay"
    foot = "nr" if reset else "vss"
    up = ["vdd", *(f"ps{n}" for n in range(1, inputs)), "yn"]
    down = ["yn", *(f"ns{n}" for n in range(1, inputs)), foot]
    devices = []
    for n, name in enumerate(names):
        devices.append((f"MPS{name.upper()}", "p", up[n + 1], name, up[n], "vdd", stack, 0.15, note))
        devices.append((f"MNS{name.upper()}", "n", down[n], name, down[n + 1], "vss", stack, 0.15, note))
    devices.append(("MPKY", "p", "pk", "y", "vdd", "vdd", 0.42, 0.15, "keeper, least width"))
    devices.append(("MNKY", "n", "yn", "y", "nk", "vss", 0.42, 0.15, "keeper, least width"))
    for name in names:
        devices.append((f"MPK{name.upper()}", "p", "yn", name, "pk", "vdd", 0.42, 0.15, "keeper, least width"))
        devices.append((f"MNK{name.upper()}", "n", "nk", name, foot, "vss", 0.42, 0.15, "keeper, least width"))
    if reset:
        devices += [
            ("MNR", "n", "nr", "rn", "vss", "vss", 0.84, 0.15, "shared by stack and keeper, twice least width"),
            ("MPR", "p", "yn", "rn", "vdd", "vdd", 0.42, 0.15, "forces y low in reset"),
            *inverter("rn", "reset", "local reset inverse"),
        ]
    devices += inverter("y", "yn", "output, least width")
    pins = ([(name, "in") for name in names] + [("reset", "in")] * reset
            + [("y", "out"), ("vdd", "io"), ("vss", "io")])
    about = f"Muller C-element of {inputs} inputs" + (" with reset" if reset else ", no reset")
    return dict(about=about, pins=pins, devices=devices)


CELLS["celement"] = celement(2)
CELLS["celement3"] = celement(3)
# The completion trees need no reset: reset holds the precharge on, so every
# input of a tree is low and each output follows them low. Their four-high
# stacks are twice least width, because at least width the two levels took
# 0.58 ns to rise and 1 ns to fall at tt, the largest share of the read
# after the detector.
CELLS["celement4"] = celement(4, reset=False, stack=0.84)

# ------------------------------------------------------------------------------
# Schematic text
# ------------------------------------------------------------------------------

SYMBOL = {"n": "sky130_fd_pr/nfet_01v8.sym", "p": "sky130_fd_pr/pfet_01v8.sym"}
PIN = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
COLUMNS = 4
PITCH_X, PITCH_Y = 520, 200


def schematic(name, cell):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    rule = "=" * 60
    lines.append(f"T {{{rule}\n{name}.sch   {cell['about']}\n{rule}\n"
                 f"Typed out by draw.py from its table; edit the table.}} 0 -260 0 0 0.4 0.4 {{}}")
    for n, (pin, kind) in enumerate(cell["pins"]):
        lines.append(f"C {{{PIN[kind]}}} {-200 if kind != 'out' else -100} {n * 30} 0 0 {{name=p{n + 1} lab={pin}}}")
    label = 0
    for n, (device, kind, drain, gate, source, bulk, width, length, note) in enumerate(cell["devices"]):
        x, y = 100 + (n % COLUMNS) * PITCH_X, 40 + (n // COLUMNS) * PITCH_Y
        lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{name={device} L={length} W={width} nf=1 mult=1 {JUNCTIONS} "
                     f"model={'nfet_01v8' if kind == 'n' else 'pfet_01v8'} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        for dx, dy, net in ((20, -30, top), (-20, 0, gate), (20, 30, bottom), (20, 0, bulk)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx > 0 else 0} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{note}}} {x + 90} {y + 30} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(names):
    for name in names or CELLS:
        (HERE / f"{name}.sch").write_text(schematic(name, CELLS[name]))


if __name__ == "__main__":
    main(sys.argv[1:])
