#!/usr/bin/env python3
# ==============================================================================
# energy_split.py   access deck with every macro block on its own supply
# ==============================================================================
"""energy_split.py RUN_DIR OUT_DIR

Takes the access bench's signoff run folder at one corner (run.sp with its
cells.spice) and writes OUT_DIR/run.sp: the same deck, step and stimulus,
with the supply pin of every device of the macro moved to a supply of its
block, and the energy of each block measured over the bench's own windows.
"""

import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

BLOCKS = ["pre", "wd", "rail", "pcinv", "done", "match", "qlatch", "cell", "ctl", "drv", "tree", "dec"]
PHASES = [("drive", "t_req1", "t_drive"), ("verify", "t_drive", "t_ack1f"), ("read", "t_req2", "t_next")]
DRIVERS = ("xpc_n", "xwl_en", "xwen", "xverify")
TOP = {"controller": "ctl", "buf": "ctl", "decoder": "dec", "completion": "tree"}

# Detector nets by group, as the extraction names them after the schematic
DETECTOR = [("pcinv", r"xdet_pc$"),
            ("match", r"xdet_(xt|xf)|^m[tf]$"),
            ("done", r"xdet_(dnn|dp|raised|donep)$|^done$"),
            ("qlatch", r"xdet_(q|dn$)|^q$"),
            ("rail", r"xdet_[tf]")]


def column_block(nets):
    """Block of one device of the flat extracted column, from the nets on its channel."""
    if any(re.match(r"xc\d+_", n) for n in nets):
        return "cell"
    if any(n.startswith("xwd_") for n in nets):
        return "wd"
    for block, pattern in DETECTOR:
        if any(re.search(pattern, n) for n in nets):
            return block
    if "pc_n" in nets or "bl" in nets or "blb" in nets:
        return "pre"
    raise SystemExit(f"energy_split: no block for a column device on {nets}")


def split_column(text):
    """Moves each pfet's vdd in the column subcircuit to its block's supply."""
    out, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(".subckt column"):
            inside = True
        elif inside and line.startswith(".ends"):
            inside = False
        elif inside and fields and fields[0][0] in "Xx" and "vdd" in fields[1:5]:
            channel = [n for n in (fields[1], fields[3]) if n not in ("vdd", "vss")]
            block = column_block(channel + [fields[2]] if not channel else channel)
            fields[1:5] = [f"vdd_{block}" if n == "vdd" else n for n in fields[1:5]]
            line = " ".join(fields)
        out.append(line)
    if not any(line.startswith(".subckt column") for line in out):
        raise SystemExit("energy_split: no column subcircuit in cells.spice")
    return "\n".join(out) + "\n"


def resupply(lines, subckt, supply_of):
    """Moves the vdd pin of each instance inside subckt to supply_of(fields)."""
    inside, moved = False, 0
    for i, line in enumerate(lines):
        fields = line.split()
        if line.startswith(f".subckt {subckt} "):
            inside = True
        elif inside and line.startswith(".ends"):
            inside = False
        elif inside and fields and fields[0][0] in "Xx":
            supply = supply_of(fields)
            if supply:
                lines[i] = " ".join(supply if n == "vdd" else n for n in fields)
                moved += 1
    if not moved:
        raise SystemExit(f"energy_split: nothing moved in {subckt}")


def joined(text):
    """Deck text with continuation lines joined, so each instance is one line."""
    return re.sub(r"\n\+", " ", text)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def measures():
    lines = []
    for block in BLOCKS:
        lines.append(f"let p_{block} = -v(vdd_macro) * i(v_{block})")
        for phase, start, stop in PHASES:
            lines.append(f"meas tran e_{block}_{phase} integ p_{block} from=$&{start} to=$&{stop}")
        lines.append(f"print e_{block}_drive e_{block}_verify e_{block}_read")
    return "\n".join(lines)


def main(run_dir, out_dir):
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = split_column((run_dir / "cells.spice").read_text())
    deck = joined((run_dir / "run.sp").read_text())
    if ".include cells.spice" not in deck:
        raise SystemExit("energy_split: run.sp does not include cells.spice")
    deck = deck.replace(".include cells.spice", cells, 1)

    lines = deck.splitlines()
    resupply(lines, "sram16x16", lambda f: f"vdd_{TOP[f[-1]]}" if f[-1] in TOP and "vdd" in f else None)
    resupply(lines, "controller", lambda f: "vdd_drv" if f[0] in DRIVERS else None)
    deck = "\n".join(lines)

    supplies = ".global " + " ".join(f"vdd_{b}" for b in BLOCKS) + "\n"
    supplies += "".join(f"v_{b} vdd_{b} 0 {{vdd}}\n" for b in BLOCKS)
    if "\nvmacro " not in deck:
        raise SystemExit("energy_split: no vmacro source in run.sp")
    deck = deck.replace("\nvmacro ", "\n" + supplies + "vmacro ", 1)
    deck = re.sub(r"^save (.*)$", lambda m: "save " + m.group(1) + " " + " ".join(f"i(v_{b})" for b in BLOCKS),
                  deck, count=1, flags=re.M)
    end = deck.rindex(".endc")
    deck = deck[:end] + measures() + "\n" + deck[end:]

    # d_cosim finds its compiled module through the run folder's link
    for link in run_dir.glob("cosim*"):
        target = out_dir / link.name
        if not target.exists():
            target.symlink_to(link.resolve())
    (out_dir / "run.sp").write_text(deck)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
