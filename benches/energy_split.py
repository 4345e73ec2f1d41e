#!/usr/bin/env python3
# ==============================================================================
# energy_split.py   access deck with every macro block on its own supply
# ==============================================================================
"""energy_split.py RUN_DIR ACCESS_RUN_DIR OUT_DIR

Takes a signoff run folder of a macro bench at one corner (run.sp with its
cells.spice), keeps its models and subcircuits, puts every block of the macro
on its own supply and appends the environment of an access run (any corner)
for its first two accesses, with energy and read-chain measures.
"""

import re
import sys
from pathlib import Path

BLOCKS = ["pre", "wd", "det", "match", "cell", "wire", "ctl", "drv", "tree", "dec"]
DRIVERS = ("xbp", "xwl", "xwe", "xvf")

# ------------------------------------------------------------------------------
# Column devices by block
# ------------------------------------------------------------------------------


def block_of(nets):
    if any(re.match(r"xc\d+_", n) for n in nets):
        return "cell"
    if any(n.startswith("xwd_") for n in nets):
        return "wd"
    if any(re.match(r"xdet_(x[tf]|dn$)", n) or n in ("mt", "mf") for n in nets):
        return "match"
    if any(n.startswith("xdet_") for n in nets) or "done" in nets or "q" in nets:
        return "det"
    if "pc_n" in nets:
        return "pre"
    raise SystemExit(f"no block for {nets}")


def split_column(text):
    out = []
    inside = False
    for line in text.splitlines():
        if line.startswith(".subckt column"):
            inside = True
        elif line.startswith(".ends") and inside:
            inside = False
        elif inside and line[:1] in "Xx":
            f = line.split()
            nets = f[1:5]
            if "vdd" in nets:
                block = block_of([n for n in nets if n not in ("vdd", "vss")])
                f[1:5] = [f"vdd_{block}" if n == "vdd" else n for n in nets]
                line = " ".join(f)
        elif inside and line[:1] in "Cc":
            f = line.split()
            f[1:3] = ["vdd_wire" if n == "vdd" else n for n in f[1:3]]
            line = " ".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

BENCH = """
.global {globals}
{sources}
xdut vdd_macro 0 reset req we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 ack q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sram16x16
{loads}
.option method=gear trtol=1 klu
.tran 200p 200n

.control
save req ack drive_a3 vdd_macro {currents}
save xdut.xctl.rdsel xdut.xctl.r xdut.pc_n xdut.wl_en xdut.wl3 xdut.row
save xdut.xcol0.blb xdut.xcol0.xdet_t xdut.done0 xdut.done xdut.xctl.araw
save xdut.xctl.xr xdut.xctl.vlr xdut.wen xdut.verify xdut.xctl.wrsel xdut.match
stop when v(drive_a3) > {stop}
run
rusage all
let half = v(vdd_macro)[0] / 2
meas tran t_req1  when v(req)=$&half rise=1
meas tran t_drive when v(xdut.xctl.vlr)=$&half rise=1
meas tran t_ack1f when v(ack)=$&half fall=1
meas tran t_req2  when v(req)=$&half rise=2
meas tran t_ack2  when v(ack)=$&half rise=2
meas tran t_req2f when v(req)=$&half fall=2
meas tran t_ack2f when v(ack)=$&half fall=2
meas tran t_next  when v(drive_a3)=$&half rise=1
{energy}
* Read chain after req rising at the pin
{chain}
.endc
.end
"""

CHAIN = [
    ("rdsel", "xdut.xctl.rdsel", "rise=1", "t_req2"),
    ("r", "xdut.xctl.r", "rise=1", "t_req2"),
    ("pc_n", "xdut.pc_n", "rise=1", "t_req2"),
    ("wl_en", "xdut.wl_en", "rise=1", "t_req2"),
    ("wl3", "xdut.wl3", "rise=1", "t_req2"),
    ("row", "xdut.row", "rise=1", "t_req2"),
    ("blb", "xdut.xcol0.blb", "fall=1", "t_req2"),
    ("rail", "xdut.xcol0.xdet_t", "rise=1", "t_req2"),
    ("done0", "xdut.done0", "rise=1", "t_req2"),
    ("done", "xdut.done", "rise=1", "t_req2"),
    ("xr", "xdut.xctl.xr", "rise=1", "t_req2"),
    ("araw", "xdut.xctl.araw", "rise=1", "t_req2"),
    ("wl3_close", "xdut.wl3", "fall=1", "t_req2"),
    ("row_close", "xdut.row", "fall=1", "t_req2"),
    ("pc_n_on", "xdut.pc_n", "fall=1", "t_req2"),
    ("ack", "ack", "rise=1", "t_req2"),
    ("rdsel_fall", "xdut.xctl.rdsel", "fall=1", "t_req2f"),
    ("done0_fall", "xdut.done0", "fall=1", "t_req2"),
    ("done_fall", "xdut.done", "fall=1", "t_req2"),
    ("araw_fall", "xdut.xctl.araw", "fall=1", "t_req2"),
    ("xr_fall", "xdut.xctl.xr", "fall=1", "t_req2f"),
    ("ack_fall", "ack", "fall=1", "t_req2f"),
]


WRITE_CHAIN = [
    ("wrsel", "xdut.xctl.wrsel", "rise=1"),
    ("r", "xdut.xctl.r", "rise=1"),
    ("pc_n", "xdut.pc_n", "rise=1"),
    ("wen", "xdut.wen", "rise=1"),
    ("wl3", "xdut.wl3", "rise=1"),
    ("done", "xdut.done", "rise=1"),
    ("araw", "xdut.xctl.araw", "rise=1"),
    ("wl3_close", "xdut.wl3", "fall=1"),
    ("pc_n_on", "xdut.pc_n", "fall=1"),
    ("done_fall", "xdut.done", "fall=1"),
    ("araw_fall", "xdut.xctl.araw", "fall=1"),
    ("vlr", "xdut.xctl.vlr", "rise=1"),
    ("wl3_verify", "xdut.wl3", "rise=2"),
    ("verify", "xdut.verify", "rise=1"),
    ("done_verify", "xdut.done", "rise=2"),
    ("match", "xdut.match", "rise=1"),
    ("wl3_verify_close", "xdut.wl3", "fall=2"),
    ("ack", "ack", "rise=1"),
    ("ack_fall", "ack", "fall=1"),
]


def resupply(lines, subckt, supply_of):
    """Moves the vdd pin of each instance line inside subckt to supply_of(fields)."""
    inside = False
    for i, line in enumerate(lines):
        fields = line.split()
        if line.startswith(f".subckt {subckt}"):
            inside = True
        elif inside and line.startswith(".ends"):
            inside = False
        elif inside and fields:
            supply = supply_of(fields)
            if supply:
                lines[i] = " ".join(supply if n == "vdd" else n for n in fields)


def main(run_dir, access_dir, out_dir):
    run_dir, access_dir, out_dir = Path(run_dir), Path(access_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "cells.spice").write_text(split_column((run_dir / "cells.spice").read_text()))

    deck = (run_dir / "run.sp").read_text()
    head = deck[: deck.index("\nxdut ")]
    lines = head.splitlines()
    blocks = {"controller": "ctl", "buf": "ctl", "decoder": "dec", "completion": "tree"}
    resupply(lines, "sram16x16",
             lambda f: f"vdd_{blocks[f[-1]]}" if f[-1] in blocks and "vdd" in f else None)
    resupply(lines, "controller", lambda f: "vdd_drv" if f[0] in DRIVERS else None)
    head = "\n".join(lines)
    access = (access_dir / "run.sp").read_text()
    loads = access[access.index("\nxdut ") :]
    loads = loads[loads.index("\n", 1) :]
    loads = loads[: loads.index("\n.option")]
    link = out_dir / "cosim"
    if not link.exists():
        link.symlink_to(Path("build/rtl/access_cosim.vvp").resolve())
    loads = re.sub(r"cosim\d+", "cosim", loads)

    sources = "\n".join(f"v{b} vdd_{b} 0 {{vdd}}" for b in BLOCKS)
    currents = " ".join(f"i(v{b})" for b in BLOCKS) + " i(vmacro)"
    energy = []
    for b in BLOCKS + ["macro"]:
        energy.append(f"let p_{b} = -v(vdd_macro) * i(v{b})")
        for phase, start, stop in (("drive", "t_req1", "t_drive"), ("verify", "t_drive", "t_ack1f"),
                                   ("read", "t_req2", "t_next"), ("total", "t_req1", "t_next")):
            energy.append(f"meas tran e_{b}_{phase} integ p_{b} from=$&{start} to=$&{stop}")
        energy.append(f"print e_{b}_drive e_{b}_verify e_{b}_read e_{b}_total")
    chain = []
    for name, node, edge, ref in CHAIN:
        chain.append(f"meas tran c_{name} when v({node})=$&half {edge} td=$&{ref}")
        chain.append(f"let chain_{name} = (c_{name} - t_req2) * 1e9")
        chain.append(f"print chain_{name}")
    for name, node, edge in WRITE_CHAIN:
        chain.append(f"meas tran w_{name} when v({node})=$&half {edge} td=$&t_req1")
        chain.append(f"let write_{name} = (w_{name} - t_req1) * 1e9")
        chain.append(f"print write_{name}")
    for prefix, edges in (("r", ["t_req2", "c_wl3", "c_wl3_close", "c_pc_n_on", "c_done0_fall", "t_next"]),
                          ("w", ["t_req1", "w_wl3", "w_wl3_close", "w_pc_n_on", "w_done_fall", "t_drive"])):
        for n in range(len(edges) - 1):
            chain.append(f"meas tran d{prefix}{n} integ p_det from=$&{edges[n]} to=$&{edges[n + 1]}")
            chain.append(f"let det_{prefix}{n}_pj = d{prefix}{n} * 1e12")
            chain.append(f"print det_{prefix}{n}_pj")
    chain.append("let chain_req_fall = (t_req2f - t_req2) * 1e9")
    chain.append("print chain_req_fall")
    vdd = float(re.search(r"^\.param vdd=([\d.]+)", deck, re.M).group(1))
    bench = BENCH.format(globals=" ".join(f"vdd_{b}" for b in BLOCKS), sources=sources, loads=loads,
                         currents=currents, energy="\n".join(energy), chain="\n".join(chain),
                         stop=0.6 * vdd)
    (out_dir / "run.sp").write_text(head + "\n" + bench)


if __name__ == "__main__":
    main(*sys.argv[1:])
