#!/usr/bin/env python3
# ==============================================================================
# symbols.py   draws the leaf symbols from their schematics
# ==============================================================================

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = ["bitcell", "precharge", "write_driver", "detector", "celement", "celement3", "celement4"]
DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}
WIDTH = 140


def symbol(cell):
    text = (HERE / f"{cell}.sch").read_text()
    ports = re.findall(r"^C \{(ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=(\S+)\}", text, re.M)
    about = re.search(r"^" + cell + r"\.sch   (.*)$", text, re.M).group(1)

    # pin positions
    left = [net for kind, net in ports if kind != "opin" and net not in ("vdd", "vss")]
    right = [net for kind, net in ports if kind == "opin"]
    rows = max(len(left), len(right), 1)
    half = 20 * rows + 10
    edge = WIDTH // 2
    position = {}
    for i, net in enumerate(left):
        position[net] = (-edge - 20, -half + 30 + 40 * i)
    for i, net in enumerate(right):
        position[net] = (edge + 20, -half + 30 + 40 * i)
    if any(net == "vdd" for _, net in ports):
        position["vdd"] = (0, -half - 20)
    if any(net == "vss" for _, net in ports):
        position["vss"] = (0, half + 20)

    # header and box
    rule = "=" * 60
    lines = [f"v {{xschem version=3.4.5 file_version=1.2\n* {rule}\n* {cell}.sym   {about}\n* {rule}\n"
             f"* Drawn by symbols.py.\n}}",
             "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"P 4 5 {-edge} {-half} {edge} {-half} {edge} {half} {-edge} {half} {-edge} {-half} {{}}"]

    # pins
    for kind, net in ports:
        x, y = position[net]
        if net == "vdd":
            lines.append(f"L 7 0 {y} 0 {-half} {{}}")
            lines.append(f"T {{{net}}} 5 {-half + 4} 0 0 0.2 0.2 {{}}")
        elif net == "vss":
            lines.append(f"L 7 0 {y} 0 {half} {{}}")
            lines.append(f"T {{{net}}} 5 {half - 16} 0 0 0.2 0.2 {{}}")
        elif x < 0:
            lines.append(f"L 7 {x} {y} {-edge} {y} {{}}")
            lines.append(f"T {{{net}}} {-edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 7 {edge} {y} {x} {y} {{}}")
            lines.append(f"T {{{net}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={DIRECTION[kind]}}}")
    lines.append(f"T {{@symname}} {-edge} {-half - 40} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {edge} {-half - 40} 0 1 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n", [net for _, net in ports]


if __name__ == "__main__":
    for cell in CELLS:
        text, nets = symbol(cell)
        (HERE / f"{cell}.sym").write_text(text)
        print(cell, nets)
