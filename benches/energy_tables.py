#!/usr/bin/env python3
# ==============================================================================
# energy_tables.py   energy split table from a split run's log
# ==============================================================================
"""energy_tables.py SPLIT_LOG BENCH_LOG

Prints the energy of each block in the drive, the verify and the read, in
pJ, the rest left on the macro's own supply, their sum, and the access
bench's own figures from BENCH_LOG. A block or phase that a log does not
give, or a value that does not parse, stops it.
"""

import re
import sys

BLOCKS = [("pre", "precharge"), ("wd", "write driver"), ("rail", "detector rails"),
          ("pcinv", "detector reset inverter"), ("done", "detector done gates"),
          ("match", "match gates"), ("qlatch", "q latch and data inverse"), ("cell", "cells"),
          ("ctl", "controller logic"), ("drv", "controller line drivers"),
          ("tree", "completion trees"), ("dec", "decoder")]
PHASES = ["drive", "verify", "read"]
BENCH = [("energy_drive_pj", "drive"), ("energy_verify_pj", "verify"), ("energy_read_pj", "read")]


def values(log):
    found = {}
    for match in re.finditer(r"^(e_\w+|energy\w*_pj)\s*=\s*(\S+)", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SystemExit(f"energy_tables: garbled value for {match.group(1)}: {match.group(2)}")
    return found


def table(found, bench_found):
    missing = [f"e_{b}_{p}" for b, _ in BLOCKS for p in PHASES if f"e_{b}_{p}" not in found]
    missing += [key for key, _ in BENCH if key not in found]
    missing += ["bench " + key for key, _ in BENCH if key not in bench_found]
    if missing:
        raise SystemExit("energy_tables: missing from the log: " + ", ".join(missing))
    rows = ["| block | drive pJ | verify pJ | read pJ | total pJ |", "|---|---|---|---|---|"]
    total = [0.0] * 3
    for key, name in BLOCKS:
        row = [found[f"e_{key}_{p}"] * 1e12 for p in PHASES]
        total = [a + b for a, b in zip(total, row)]
        rows.append(f"| {name} | " + " | ".join(f"{x:.3f}" for x in row) + f" | {sum(row):.3f} |")
    rest = [found[key] for key, _ in BENCH]
    rows.append("| rest on the macro supply | " + " | ".join(f"{x:.3f}" for x in rest) + f" | {sum(rest):.3f} |")
    total = [a + b for a, b in zip(total, rest)]
    rows.append("| sum | " + " | ".join(f"{x:.3f}" for x in total) + f" | {sum(total):.3f} |")
    bench = [bench_found[key] for key, _ in BENCH]
    rows.append("| access bench | " + " | ".join(f"{x:.3f}" for x in bench) + f" | {sum(bench):.3f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    print(table(values(open(sys.argv[1]).read()), values(open(sys.argv[2]).read())))
