# ==============================================================================
# blocks.py   block runs behind the model's phases
# ==============================================================================
"""Decks for the block runs, run by ngspice at one corner and one or more supplies.

Each deck starts from signoff's header (models, temperature, seed) and its
cell netlist (the extracted column, the C-elements, the kit cells), with the
supply replaced by the run's own. The hand-written levels come from spice/.
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"

# As in the column and access benches: a 200 ps step, trtol=1, gear
ANALYSIS = ".option method=gear trtol=1 klu"

# The supply range of the specification and its middle
SUPPLIES = (1.35, 1.65, 1.95)


def supply_tag(vdd):
    """A supply as it appears in a run's name: 1v35."""
    return f"{vdd:.2f}".replace(".", "v")


def supply_list(supplies):
    """Supplies as a deck's title names them: 1.35, 1.65 and 1.95."""
    names = [f"{vdd}" for vdd in supplies]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def header(header_path, vdd):
    """signoff's header with the supply set to vdd."""
    lines = [line for line in Path(header_path).read_text().splitlines()
             if not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(lines + [f".param vdd={vdd}"])


def levels(text, drop=("column.spice",)):
    """Deck text with its spice/ and bench includes made absolute and the drawn column's dropped."""
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match.group(1).endswith(".spice"):
            name = Path(match.group(1)).name
            if name in drop:
                continue
            line = f".include {SPICE / name}"
        elif match and match.group(1).endswith(".inc"):
            line = f".include {BENCHES / Path(match.group(1)).name}"
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            continue
        out.append(line)
    return "\n".join(out)


def column_circuit():
    """The column bench's circuit: column, controller, decoder, the other columns' loads, stimulus."""
    text = (BENCHES / "column_circuit.inc").read_text()
    return levels(text[text.index("* Column with its control"):])


def sweep(supplies, probes, body):
    """Control lines that run body at each supply in turn, in one ngspice process.

    alterparam and reset rebuild the circuit from the deck held in memory, so
    the new vdd reaches every source and .ic line and no file is read again.
    reset also drops the saves, so each supply saves its probes again.
    """
    lines = []
    for n, vdd in enumerate(supplies):
        if n:
            lines += ["delete all", f"alterparam vdd={vdd}", "reset"]
        lines += [f"save {probes}", f"echo {SUPPLY_MARK} {vdd} V", *body(vdd)]
    return lines


def stops(edges):
    """Control lines that run to each (node, rising, level) edge in turn."""
    lines = []
    for n, (node, rising, level) in enumerate(edges):
        sign = ">" if rising else "<"
        if n:
            lines += ["delete all", f"stop when v({node}) {sign} {level:.4f}", "resume"]
        else:
            lines += [f"stop when v({node}) {sign} {level:.4f}", "run"]
    return lines


COLUMN_EDGES = ["t_req1", "t_wl1", "t_close", "t_flip", "t_q_high", "t_qb_low", "t_ack1",
                "t_ack1f", "t_req2", "t_wlr", "t_doner", "t_ack2", "t_req2f", "t_ack2f"]

# A cell that never flips, a read word line that never opens, or a detector
# that never fires
COLUMN_OPTIONAL = ["t_flip", "t_q_high", "t_qb_low", "t_wlr", "t_doner"]


def column_deck(header_path, netlist_path, supplies=SUPPLIES):
    """A flipping write of 1 to row 3, then a read of it, with each edge measured at each supply."""
    def body(vdd):
        high, low = 0.8 * vdd, 0.2 * vdd
        return [
            *stops([("ack", True, high), ("ack", False, low), ("ack", True, high), ("ack", False, low)]),
            "let half = v(vdd_col)[0] / 2",
            "let top = 0.9 * v(vdd_col)[0]",
            "let bottom = 0.1 * v(vdd_col)[0]",
            "meas tran t_req1   when v(req)=half rise=1",
            "meas tran t_wl1    when v(wl3)=half rise=1",
            "meas tran t_close  when v(wl3)=half fall=1",
            "meas tran t_flip   when v(xcol.xc3_q)=half rise=1",
            "meas tran t_q_high when v(xcol.xc3_q)=top rise=1",
            "meas tran t_qb_low when v(xcol.xc3_qb)=bottom fall=1",
            "meas tran t_ack1   when v(ack)=half rise=1",
            "meas tran t_ack1f  when v(ack)=half fall=1",
            "meas tran t_req2   when v(req)=half rise=2",
            "meas tran t_wlr    when v(wl3)=half rise=1 td=t_req2",
            "meas tran t_doner  when v(done)=half rise=1 td=t_wlr",
            "meas tran t_ack2   when v(ack)=half rise=2",
            "meas tran t_req2f  when v(req)=half fall=2",
            "meas tran t_ack2f  when v(ack)=half fall=2",
        ]

    return "\n".join([
        f"* model block: column, write and read at {supply_list(supplies)} V",
        header(header_path, supplies[0]),
        f".include {netlist_path}",
        column_circuit(),
        ANALYSIS,
        ".tran 200p 400n",
        ".control",
        *sweep(supplies, "req ack wl3 done xcol.xc3_q xcol.xc3_qb vdd_col", body),
        ".endc",
        ".end",
    ]) + "\n"


TREE_EDGES = ["t_in_rise", "t_out_rise", "t_in_fall", "t_out_fall"]


def tree_deck(header_path, netlist_path, supplies=SUPPLIES):
    """The done tree over 16 columns, all inputs rising together, then falling, at each supply."""
    inputs = " ".join(f"done{n}" for n in range(16))
    zeros = " ".join(["0"] * 32)
    buffers = "\n".join(f"xin{n} s_in 0 0 vdd vdd done{n} sky130_fd_sc_hd__buf_1" for n in range(16))
    measured = [
        "run",
        "let half = v(vdd)[0] / 2",
        "meas tran t_in_rise  when v(done0)=half rise=1",
        "meas tran t_out_rise when v(done)=half rise=1",
        "meas tran t_in_fall  when v(done0)=half fall=1",
        "meas tran t_out_fall when v(done)=half fall=1",
    ]
    return "\n".join([
        f"* model block: done tree at {supply_list(supplies)} V",
        header(header_path, supplies[0]),
        f".include {netlist_path}",
        f".include {SPICE / 'gates.spice'}",
        f".include {SPICE / 'completion.spice'}",
        "vdd vdd 0 {vdd}",
        "vin s_in 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)",
        buffers,
        f"xtree {inputs} {zeros} 0 done match mismatch vdd 0 completion",
        "* the controller's two C-element inputs on done",
        "xl1 done done done 0 l1 vdd 0 celement3",
        "xl2 done done 0 l2 vdd 0 celement",
        ANALYSIS,
        ".tran 20p 30n",
        ".control",
        *sweep(supplies, "done0 done vdd", lambda vdd: measured),
        ".endc",
        ".end",
    ]) + "\n"


READ_EDGES = ["t_req", "t_ack", "t_reqf", "t_ackf"]


def read_deck(header_path, netlist_path, vdd):
    """One read of row 3 on the whole macro, timed at its pins as the access bench does."""
    pins = "\n".join((BENCHES / name).read_text() for name in ("macro_core.inc", "macro.inc"))
    pins = re.sub(r"(?m)^\.include\s.*$", "", pins)
    ic = (BENCHES / "ic_zero.inc").read_text()
    high, low = 0.8 * vdd, 0.2 * vdd
    zeros = "\n".join(f"vd{n} drive_d{n} 0 0" for n in range(16))
    return "\n".join([
        f"* model block: whole macro, one read at {vdd} V",
        header(header_path, vdd),
        f".include {netlist_path}",
        levels((SPICE / "sram16x16.spice").read_text()),
        "vmacro vdd_macro 0 {vdd}",
        "venv   vdd_env   0 {vdd}",
        pins,
        ic,
        "vreset drive_reset 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)",
        "vhold  s_hold      0 pwl(0 {vdd} 8n {vdd} 8.1n 0)",
        "vwe    drive_we    0 0",
        "va0    drive_a0    0 {vdd}",
        "va1    drive_a1    0 {vdd}",
        "va2    drive_a2    0 0",
        "va3    drive_a3    0 0",
        zeros,
        "* req rises after reset and falls at ack, through kit gates",
        "xhold s_hold 0 0 vdd_env vdd_env hold sky130_fd_sc_hd__buf_2",
        "xreq  hold ack 0 0 vdd_env vdd_env drive_req sky130_fd_sc_hd__nor2_2",
        ANALYSIS,
        ".tran 200p 400n",
        ".control",
        "save req ack vdd_macro",
        *stops([("ack", True, high), ("ack", False, low)]),
        "let half = v(vdd_macro)[0] / 2",
        "meas tran t_req  when v(req)=half rise=1",
        "meas tran t_ack  when v(ack)=half rise=1",
        "meas tran t_reqf when v(req)=half fall=1",
        "meas tran t_ackf when v(ack)=half fall=1",
        ".endc",
        ".end",
    ]) + "\n"


CHAIN_EDGES = ["t_in", "t_out"]


def chain_deck(header_path, netlist_path, vdd, stages=20):
    """A chain of kit inverters, each loading the next."""
    nodes = [f"n{n}" for n in range(stages + 1)]
    chain = "\n".join(f"xc{n} {nodes[n]} 0 0 vdd vdd {nodes[n + 1]} sky130_fd_sc_hd__inv_1"
                      for n in range(stages))
    edge = "rise" if stages % 2 == 0 else "fall"
    return "\n".join([
        f"* model block: inverter chain of {stages} stages at {vdd} V",
        header(header_path, vdd),
        f".include {netlist_path}",
        "vdd vdd 0 {vdd}",
        "vin s_in 0 pwl(0 0 1n 0 1.1n {vdd})",
        "xbuf s_in 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_1",
        chain,
        f"xload {nodes[-1]} 0 0 vdd vdd out sky130_fd_sc_hd__inv_1",
        ANALYSIS,
        ".tran 10p 40n",
        ".control",
        f"save n0 {nodes[-1]} vdd",
        "run",
        "let half = v(vdd)[0] / 2",
        "meas tran t_in  when v(n0)=half rise=1",
        f"meas tran t_out when v({nodes[-1]})=half {edge}=1",
        ".endc",
        ".end",
    ]) + "\n"


POINT_EDGES = ["t_req2", "t_wlr", "t_doner", "t_chain"]


def chain_read_deck(header_path, netlist_path, vdd, stages):
    """The column's read timed both ways: its detector, and a chain of kit inverters from the word line."""
    nodes = ["wl3"] + [f"chain{n}" for n in range(1, stages + 1)]
    chain = "\n".join(f"xchain{n} {nodes[n]} 0 0 vdd_col vdd_col {nodes[n + 1]} sky130_fd_sc_hd__inv_1"
                      for n in range(stages))
    high, low = 0.8 * vdd, 0.2 * vdd
    return "\n".join([
        f"* model block: column read, self-timed and chain-timed, at {vdd} V",
        header(header_path, vdd),
        f".include {netlist_path}",
        column_circuit(),
        chain,
        f"xchain_load {nodes[-1]} 0 0 vdd_col vdd_col chain_out_n sky130_fd_sc_hd__inv_1",
        ANALYSIS,
        ".tran 200p 400n",
        ".control",
        f"save req ack wl3 done {nodes[-1]} vdd_col",
        *stops([("ack", True, high), ("ack", False, low), ("ack", True, high)]),
        "let half = v(vdd_col)[0] / 2",
        "meas tran t_req2  when v(req)=half rise=2",
        "meas tran t_wlr   when v(wl3)=half rise=1 td=t_req2",
        "meas tran t_doner when v(done)=half rise=1 td=t_wlr",
        f"meas tran t_chain when v({nodes[-1]})=half rise=1 td=t_wlr",
        ".endc",
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")

# Printed before each supply's part of a swept run
SUPPLY_MARK = "supply run at"
SUPPLY = re.compile(rf"^\s*{SUPPLY_MARK}\s+(\S+)\s+V\s*$")


def measures(log_text, names, optional=()):
    """The named measures of one run, each once; a missing, failed or repeated one raises.

    An optional measure is an edge that a faulty circuit may never make; it is
    None when the run did not print it.
    """
    found = {name: None for name in optional}
    for line in log_text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            if found.get(match.group(1)) is not None:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found and name not in optional]
    if missing:
        raise ValueError(f"not measured: {', '.join(missing)}")
    return found


def supply_parts(log_text, supplies, names):
    """A swept run's log cut at its supply marks, by supply.

    A supply without its part, a part printed twice or for a supply not asked
    for, or a named measure ahead of the first mark raises.
    """
    parts, lines = {}, None
    for line in log_text.splitlines():
        match = SUPPLY.match(line)
        if match:
            vdd = float(match.group(1))
            if vdd not in supplies:
                raise ValueError(f"a run at {vdd} V, which was not asked for")
            if vdd in parts:
                raise ValueError(f"the run at {vdd} V printed twice")
            parts[vdd] = lines = []
        elif lines is not None:
            lines.append(line)
        elif (match := MEASURE.match(line)) and match.group(1) in names:
            raise ValueError(f"{match.group(1)} printed before any supply")
    missing = [f"{vdd} V" for vdd in supplies if vdd not in parts]
    if missing:
        raise ValueError(f"no run at {', '.join(missing)}")
    return {vdd: "\n".join(parts[vdd]) + "\n" for vdd in supplies}


def supply_measures(log_text, supplies, names, optional=()):
    """The named measures of each supply's part of a swept run, read as measures() reads one run."""
    return parts_measures(supply_parts(log_text, supplies, names), names, optional)


def parts_measures(parts, names, optional=()):
    """The named measures of each supply's part of a log, already cut by supply_parts()."""
    found = {}
    for vdd, text in parts.items():
        try:
            found[vdd] = measures(text, names, optional)
        except ValueError as error:
            raise ValueError(f"at {vdd} V: {error}") from None
    return found


def simulate(deck_text, folder, name):
    """Runs one deck in its folder and returns its log; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return log.read_text()


def run(deck_text, folder, name, names, optional=()):
    """Runs one deck in its folder and returns its measures; any failure raises."""
    return measures(simulate(deck_text, folder, name), names, optional)


def run_supplies(deck_text, folder, name, supplies, names, optional=()):
    """Runs one swept deck and returns its measures by supply; any failure raises.

    Each supply's part of the log is also written as NAME_1v35.log, where the
    datasheet plots read it.
    """
    try:
        parts = supply_parts(simulate(deck_text, folder, name), supplies, names)
        for vdd, part in parts.items():
            (Path(folder) / f"{name}_{supply_tag(vdd)}.log").write_text(part)
        return parts_measures(parts, names, optional)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def block_runs(folder, header, netlist, supplies=SUPPLIES):
    """Column and tree edges at each supply, each block in one ngspice process."""
    column = run_supplies(column_deck(header, netlist, supplies), folder, "column", supplies,
                          COLUMN_EDGES, COLUMN_OPTIONAL)
    tree = run_supplies(tree_deck(header, netlist, supplies), folder, "tree", supplies, TREE_EDGES)
    return column, tree
