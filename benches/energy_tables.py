#!/usr/bin/env python3
# ==============================================================================
# energy_tables.py   energy split and read chain from a split run
# ==============================================================================
import re
import sys

BLOCKS = [("pre", "precharge"), ("ctl", "controller logic"), ("drv", "controller line drivers"), ("det", "detector"), ("match", "match logic"),
          ("wd", "write driver"), ("tree", "trees"), ("dec", "decoder"), ("cell", "cells"),
          ("wire", "wire caps to vdd")]

log = open(sys.argv[1]).read()
val = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}

print("| block | drive pJ | verify pJ | read pJ | total pJ |")
print("|---|---|---|---|---|")
total = [0.0] * 4
for key, name in BLOCKS:
    if f"e_{key}_total" not in val:
        continue
    row = [val[f"e_{key}_{p}"] * 1e12 for p in ("drive", "verify", "read", "total")]
    total = [a + b for a, b in zip(total, row)]
    print(f"| {name} | " + " | ".join(f"{x:.2f}" for x in row) + " |")
print("| sum | " + " | ".join(f"{x:.2f}" for x in total) + " |")
print()
print("| read edge | ns after req | | write edge | ns after req |")
print("|---|---|---|---|---|")
read = [(k[6:], v) for k, v in val.items() if k.startswith("chain_")]
write = [(k[6:], v) for k, v in val.items() if k.startswith("write_")]
for i in range(max(len(read), len(write))):
    r = read[i] if i < len(read) else ("", None)
    w = write[i] if i < len(write) else ("", None)
    fr = f"{r[1]:.3f}" if r[1] is not None else ""
    fw = f"{w[1]:.3f}" if w[1] is not None else ""
    print(f"| {r[0]} | {fr} | | {w[0]} | {fw} |")
