# ==============================================================================
# macro.py   access phases of the self-timed macro
# ==============================================================================
"""The macro's access as a sum of alpha-power phases, in ns.

Read, from req rising at the pin:
    latency     = read + tree_rise
    cycle       = latency + return + tree_fall
    read margin = read - detect            (ack after the detector fired)
Write, from the word line opening:
    drive margin = close - flip            (the cell flips before the word line closes)
    write margin = write_acknowledge - settle   (ack after the cell settled)

The column runs time one column with the controller and decoder, whose done
reaches the controller directly; the tree runs add the two C-element levels
over 16 columns, rising and falling. A margin whose edge never came in a
block run is minus infinity: the cell never flipped, or ack rose with no
detector rail.
"""

import math

from model.alpha import fit

# Phase, with the edges that bound it in the column or tree run
COLUMN_PHASES = {
    "write_open":        ("t_req1", "t_wl1"),
    "read":              ("t_req2", "t_ack2"),
    "return":            ("t_req2f", "t_ack2f"),
    "close":             ("t_wl1", "t_close"),
    "write_acknowledge": ("t_wl1", "t_ack1"),
}
# Phases whose edges a faulty circuit may never make
OPTIONAL_PHASES = {
    "open":   ("t_req2", "t_wlr"),
    "detect": ("t_req2", "t_doner"),
    "sense":  ("t_wlr", "t_doner"),
    "flip":   ("t_wl1", "t_flip"),
    "settle": ("t_wl1", "t_settle"),
}
TREE_PHASES = {
    "tree_rise": ("t_in_rise", "t_out_rise"),
    "tree_fall": ("t_in_fall", "t_out_fall"),
}


def span_ns(edges, start, stop):
    """Time from one edge to a later one, in ns; an edge that came first raises."""
    delay = (edges[stop] - edges[start]) * 1e9
    if not delay > 0:
        raise ValueError(f"{stop} at {edges[stop]:.4g} s is not after {start} at {edges[start]:.4g} s")
    return delay


def error_pct(model, transistors):
    """Absolute difference in per cent of the transistors' figure."""
    if not transistors > 0:
        raise ValueError(f"transistor figure {transistors} is not positive")
    return abs(model - transistors) / transistors * 100


def settled(edges):
    """The written cell settles when both of its nodes are within 10% of their rails."""
    q_high, qb_low = edges.get("t_q_high"), edges.get("t_qb_low")
    settle = None if q_high is None or qb_low is None else max(q_high, qb_low)
    return dict(edges, t_settle=settle)


def fitted(name, runs, start, stop):
    """The phase fitted over the supplies, or None where an edge never came."""
    if any(edges[start] is None or edges[stop] is None for edges in runs.values()):
        return None
    return fit(name, [(vdd, span_ns(edges, start, stop)) for vdd, edges in runs.items()])


class Macro:
    """Phases fitted at one corner from runs at three supplies."""

    def __init__(self, column_runs, tree_runs):
        column = {vdd: settled(edges) for vdd, edges in column_runs.items()}
        self.phases = {}
        for phases, runs in ((COLUMN_PHASES, column), (OPTIONAL_PHASES, column), (TREE_PHASES, tree_runs)):
            for name, (start, stop) in phases.items():
                self.phases[name] = fitted(name, runs, start, stop)
        missing = [name for name in (*COLUMN_PHASES, *TREE_PHASES) if self.phases[name] is None]
        if missing:
            raise ValueError(f"no edges for {', '.join(missing)}")

    def t(self, name, vdd):
        return self.phases[name].delay(vdd)

    def margin(self, late, early, vdd):
        if self.phases[early] is None:
            return -math.inf
        return self.t(late, vdd) - self.t(early, vdd)

    def read_latency(self, vdd):
        return self.t("read", vdd) + self.t("tree_rise", vdd)

    def read_cycle(self, vdd):
        return self.read_latency(vdd) + self.t("return", vdd) + self.t("tree_fall", vdd)

    def read_margin(self, vdd):
        return self.margin("read", "detect", vdd)

    def drive_margin(self, vdd):
        return self.margin("close", "flip", vdd)

    def write_margin(self, vdd):
        return self.margin("write_acknowledge", "settle", vdd)

    def sense(self, vdd):
        return self.t("sense", vdd)
