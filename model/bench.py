#!/usr/bin/env python3
# ==============================================================================
# bench.py   model bench: block runs, fit, one transistor read cycle
# ==============================================================================
"""Fits the model at signoff's corner and compares it with the transistors.

Runs the column and done-tree blocks at three supplies, fits each phase, then
runs one read cycle of the whole macro at the corner's own supply. Every
figure printed here comes from the model, except read_cycle_transistor_ns.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, sag
from model.blocks import block_runs
from model.macro import Macro, error_pct, span_ns

# Short sag run of the bench; make sag runs the long one
SAG_ACCESSES = 1000


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"model bench: signoff's environment is incomplete: {error}")


def transistor_read_cycle(folder, header, netlist, vdd):
    """Read latency plus return phase of one read of the whole macro, in ns."""
    edges = blocks.run(blocks.read_deck(header, netlist, vdd), folder, "macro_read", blocks.READ_EDGES)
    return span_ns(edges, "t_req", "t_ack") + span_ns(edges, "t_reqf", "t_ackf")


def main():
    folder, header, netlist, vdd = environment()
    try:
        column, tree = block_runs(folder, header, netlist)
        macro = Macro(column, tree)
        transistors = transistor_read_cycle(folder, header, netlist, vdd)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model bench: {error}")

    for name, phase in macro.phases.items():
        if phase is None:
            print(f"phase {name}: an edge never came")
            continue
        print(f"phase {name}: k {phase.k:.4g} ns/V^(1-a), vt {phase.vt:.3f} V, a {phase.a:.3f}")
    model_cycle = macro.read_cycle(vdd)
    profile = sag.profile(SAG_ACCESSES)
    print(f"read_latency_ns = {macro.read_latency(vdd):.4f}")
    print(f"read_cycle_ns = {model_cycle:.4f}")
    print(f"transistor read cycle, whole macro at {vdd} V: {transistors:.4f} ns")
    print(f"read_cycle_error_pct = {error_pct(model_cycle, transistors):.3f}")
    for name, margin in (("read", macro.read_margin), ("drive", macro.drive_margin), ("write", macro.write_margin)):
        # A margin whose edge never came prints as -10 ns
        print(f"{name}_margin_ns = {max(margin(vdd), -10):.4f}")
    print(f"sag_errors_self_timed = {sag.self_timed_errors(macro, profile)}")


if __name__ == "__main__":
    main()
