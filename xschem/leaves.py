#!/usr/bin/env python3
# ==============================================================================
# leaves.py   places and wires the leaf schematics
# ==============================================================================

import sys
from pathlib import Path

from sheet import Sheet

HERE = Path(__file__).resolve().parent
CELLS = {}


def cell(draw):
    CELLS[draw.__name__] = draw
    return draw


# ------------------------------------------------------------------------------
# Column cells
# ------------------------------------------------------------------------------

@cell
def bitcell():
    s = Sheet("bitcell", "6T cell, cell ratio 3")
    s.banner_x, s.banner_y = -80, -420
    s.port("io", "bl", 20, -260)
    s.port("io", "blb", 880, -260)
    s.port("in", "wl", -60, -200)
    s.port("io", "vdd", -60, 220)
    s.port("io", "vss", -60, 260)

    # storage inverters
    weak = "least width, weak for the fs_cold write"
    ratio = "cell ratio 3, read SNM at sf_hot"
    s.fet("MPU1", "p", 320, -80, 0.42, weak, d="q", g="qb", s="vdd", flip=1, note_at=(300, -180, 1))
    s.fet("MPD1", "n", 320, 80, 1.26, ratio, d="q", g="qb", s="vss", flip=1, note_at=(300, 160, 1))
    s.fet("MPU2", "p", 580, -80, 0.42, weak, d="qb", g="q", s="vdd", note_at=(600, -180))
    s.fet("MPD2", "n", 580, 80, 1.26, ratio, d="qb", g="q", s="vss", note_at=(600, 160))
    for x in (300, 600):
        s.wire("vdd", (x, -110), (x, -130))
        s.vdd(x, -130)
        s.wire("vss", (x, 110), (x, 130))
        s.gnd(x, 130)
    s.wire("q", (300, -50), (300, 50))
    s.wire("qb", (600, -50), (600, 50))
    s.wire("qb", (340, -80), (340, 80))
    s.wire("q", (560, -80), (560, 80))
    s.wire("q", (300, 0), (560, 0))
    s.wire("qb", (600, 30), (340, 30))
    s.wire_label("q", 430, 0)
    s.wire_label("qb", 470, 30)

    # access devices
    keep = "least W and L, keeps the write"
    s.fet("MAX1", "n", 190, -40, 0.42, keep, d="bl", g="wl", s="q", rotation=3, flip=1, bulk=False,
          note_at=(50, 25))
    s.fet("MAX2", "n", 710, -40, 0.42, keep, d="blb", g="wl", s="qb", rotation=1, bulk=False,
          note_at=(850, 25, 1))
    s.label("vss", 190, -20, rotation=3)
    s.label("vss", 710, -20, rotation=3)
    s.wire("q", (220, -20), (300, -20))
    s.wire("qb", (680, -20), (600, -20))
    s.wire("bl", (20, -260), (20, -20), (160, -20))
    s.wire("blb", (880, -260), (880, -20), (740, -20))
    s.wire("wl", (-60, -200), (190, -200), (710, -200))
    s.wire("wl", (190, -200), (190, -60))
    s.wire("wl", (710, -200), (710, -60))
    return s


@cell
def precharge():
    s = Sheet("precharge", "bitline pull-ups and equaliser")
    s.banner_x, s.banner_y = -40, -260
    s.port("io", "bl", 100, 200)
    s.port("io", "blb", 500, 200)
    s.port("in", "pc_n", 0, 60)
    s.port("io", "vdd", 0, -100)
    rise = "20 fF to 95% in 1 ns at tt"
    s.fet("MPL", "p", 120, 0, 0.84, rise, d="bl", g="pc_n", s="vdd", flip=1, note_at=(80, -40, 1))
    s.fet("MPR", "p", 480, 0, 0.84, rise, d="blb", g="pc_n", s="vdd", note_at=(520, -40))
    s.fet("MEQ", "p", 300, 80, 0.42, "equaliser, least width", d="bl", g="pc_n", s="blb", rotation=1,
          bulk=False, note_at=(230, 150))
    s.label("vdd", 300, 100, rotation=3)
    for x in (100, 500):
        s.wire("vdd", (x, -30), (x, -50))
        s.vdd(x, -50, right=x > 300)
    s.wire("bl", (100, 30), (100, 100), (100, 200))
    s.wire("bl", (100, 100), (270, 100))
    s.wire("blb", (500, 30), (500, 100), (500, 200))
    s.wire("blb", (500, 100), (330, 100))
    s.wire("pc_n", (0, 60), (140, 60), (300, 60), (460, 60))
    s.wire("pc_n", (140, 0), (140, 60))
    s.wire("pc_n", (460, 0), (460, 60))
    return s


@cell
def write_driver():
    s = Sheet("write_driver", "cross-coupled bitline write driver")
    s.banner_x, s.banner_y = -40, -400
    s.port("io", "bl", 880, -20)
    s.port("io", "blb", 880, 40)
    s.port("in", "d", 0, 10)
    s.port("in", "wen", 0, 250)
    s.port("io", "vdd", 0, -160)
    s.port("io", "vss", 0, -120)

    # local inverses
    s.fet("MDP", "p", 100, -40, 0.42, "local data inverse", d="dn", g="d", s="vdd", note_at=(140, -20))
    s.fet("MDN", "n", 100, 60, 0.42, "local data inverse", d="dn", g="d", s="vss", note_at=(140, 80))
    s.fet("MWP", "p", 100, 200, 0.42, "local enable inverse", d="wn", g="wen", s="vdd", note_at=(140, 220))
    s.fet("MWN", "n", 100, 300, 0.42, "local enable inverse", d="wn", g="wen", s="vss", note_at=(140, 320))
    s.wire("vdd", (120, -70), (120, -90))
    s.vdd(120, -90)
    s.wire("vss", (120, 90), (120, 110))
    s.gnd(120, 110)
    s.wire("vdd", (120, 170), (120, 150))
    s.vdd(120, 150)
    s.wire("vss", (120, 330), (120, 350))
    s.gnd(120, 350)
    s.wire("d", (80, -40), (80, 60))
    s.wire("d", (0, 10), (40, 10), (80, 10))
    s.wire("dn", (120, -10), (120, 30))
    s.wire("dn", (120, 10), (400, 10), (400, 200), (480, 200))
    s.wire_label("dn", 300, 10)
    s.wire("wen", (80, 200), (80, 300))
    s.wire("wen", (0, 250), (60, 250), (80, 250))
    s.wire("wn", (120, 230), (120, 270))
    s.wire("wn", (120, 250), (200, 250), (200, -190), (580, -190))
    s.wire_label("wn", 400, -190)

    # pull-up header and cross-coupled pair
    s.fet("MHP", "p", 600, -190, 0.84, "feeds both pull-ups", d="ph", g="wn", s="vdd", note_at=(650, -220))
    s.fet("MXL", "p", 540, -100, 0.42, "holds the high side, least width", d="bl", g="blb", s="ph", flip=1,
          note_at=(480, -60, 1))
    s.fet("MXR", "p", 700, -100, 0.42, "holds the high side, least width", d="blb", g="bl", s="ph",
          note_at=(760, -120))
    s.wire("vdd", (620, -220), (620, -240))
    s.vdd(620, -240)
    s.wire("ph", (520, -130), (520, -160), (620, -160), (720, -160), (720, -130))
    s.wire_label("ph", 680, -160)
    s.wire("bl", (520, -70), (520, -20), (520, 70))
    s.wire("bl", (520, -20), (680, -20), (680, -100))
    s.wire("bl", (680, -20), (880, -20))
    s.wire("blb", (720, -70), (720, 20), (720, 40), (720, 70))
    s.wire("blb", (720, 20), (560, 20), (560, -100))
    s.wire("blb", (720, 40), (880, 40))

    # pull-down stacks
    low = "low side to 10% in 0.3 ns"
    s.fet("MLE", "n", 500, 100, 1.0, low, d="bl", g="wen", s="sl", flip=0, note_at=(300, 120))
    s.fet("MLD", "n", 500, 200, 1.0, low, d="sl", g="dn", s="vss", note_at=(300, 220))
    s.fet("MRE", "n", 740, 100, 1.0, low, d="blb", g="wen", s="sr", flip=1, note_at=(840, 120))
    s.fet("MRD", "n", 740, 200, 1.0, low, d="sr", g="d", s="vss", flip=1, note_at=(840, 240))
    s.wire("sl", (520, 130), (520, 170))
    s.wire_label("sl", 520, 150)
    s.wire("sr", (720, 130), (720, 170))
    s.wire_label("sr", 720, 150)
    for x in (520, 720):
        s.wire("vss", (x, 230), (x, 250))
        s.gnd(x, 250, right=x < 600)
    s.wire("wen", (60, 250), (60, 380), (440, 380), (800, 380), (800, 100), (760, 100))
    s.wire("wen", (440, 380), (440, 100), (480, 100))
    s.wire("d", (40, 10), (40, 400), (820, 400), (820, 200), (760, 200))
    return s


# ------------------------------------------------------------------------------
# C-elements
# ------------------------------------------------------------------------------

def celement_sheet(name, inputs, reset, stack, stack_note, about):
    s = Sheet(name, about)
    n = inputs
    names = "abcd"[:n]
    top = -40 - 20 * (n - 1)
    s.banner_x, s.banner_y = -40, top - 260
    offset = (n - 1) * 100 + 80 - 180
    yn_y = offset + 180
    foot = "nr" if reset else "vss"
    first_n = n * 100 + 60
    foot_y = max(200 * n - 10, offset + 410) + 40
    out_x = 560 + 160 * (n + 1) + 40

    # ports
    for k, input_name in enumerate(names):
        s.port("in", input_name, 0, top + 20 * k)
    if reset:
        s.port("in", "reset", 0, foot_y + 150)
    s.port("out", "y", out_x + 140, yn_y)
    s.port("io", "vdd", 0, top - 80)
    s.port("io", "vss", 0, top - 40)

    # series stacks
    up = ["vdd", *(f"ps{k}" for k in range(1, n)), "yn"]
    down = ["yn", *(f"ns{k}" for k in range(1, n)), foot]
    for k, input_name in enumerate(names):
        yp = 100 * k
        yq = first_n + 100 * k
        s.fet(f"MPS{input_name.upper()}", "p", 300, yp, stack, stack_note, d=up[k + 1], g=input_name,
              s=up[k],
              note_at=(340, yp + 24))
        s.fet(f"MNS{input_name.upper()}", "n", 300, yq, stack, stack_note, d=down[k], g=input_name,
              s=down[k + 1],
              note_at=(340, yq + 24))
        bus = 220 - 20 * k
        s.wire(input_name, (0, top + 20 * k), (bus, top + 20 * k), (bus, yp), (bus, yq))
        s.wire(input_name, (bus, yp), (280, yp))
        s.wire(input_name, (bus, yq), (280, yq))
        if k:
            s.wire(up[k], (320, yp - 70), (320, yp - 30))
            s.wire_label(up[k], 320, yp - 50)
            s.wire(down[k], (320, yq - 70), (320, yq - 30))
            s.wire_label(down[k], 320, yq - 50)
    s.wire("vdd", (320, -30), (320, -50))
    s.vdd(320, -50)
    s.wire("yn", (320, 100 * (n - 1) + 30), (320, yn_y), (320, first_n - 30))
    s.wire(foot, (320, first_n + 100 * (n - 1) + 30), (320, foot_y))

    # keeper
    keep = "keeper, least width"
    s.fet("MPKY", "p", 560, offset, 0.42, keep, d="pk", g="y", s="vdd", note_at=(600, offset + 24))
    s.fet("MNKY", "n", 560, offset + 260, 0.42, keep, d="yn", g="y", s="nk", note_at=(600, offset + 284))
    s.wire("vdd", (580, offset - 30), (580, offset - 50))
    s.vdd(580, offset - 50)
    pk_row, nk_row = [], []
    for k, input_name in enumerate(names):
        x = 560 + 160 * k
        yp, yq = offset + 120, offset + 380
        s.fet(f"MPK{input_name.upper()}", "p", x, yp, 0.42, keep, d="yn", g=input_name, s="pk",
              note_at=(x + 30, yp + 24))
        s.fet(f"MNK{input_name.upper()}", "n", x, yq, 0.42, keep, d="nk", g=input_name, s=foot,
              note_at=(x + 30, yq + 24))
        s.label(input_name, x - 20, yp)
        s.label(input_name, x - 20, yq)
        s.wire("pk", (x + 20, yp - 30), (x + 20, offset + 60))
        s.wire("yn", (x + 20, yp + 30), (x + 20, yn_y))
        s.wire("nk", (x + 20, yq - 30), (x + 20, offset + 320))
        s.wire(foot, (x + 20, yq + 30), (x + 20, foot_y))
        pk_row.append(x + 20)
    s.wire("pk", (580, offset + 30), (580, offset + 60), (pk_row[-1], offset + 60))
    s.wire_label("pk", 580 + 80, offset + 60)
    s.wire("nk", (580, offset + 290), (580, offset + 320), (pk_row[-1], offset + 320))
    s.wire_label("nk", 580 + 80, offset + 320)
    s.wire("yn", (580, offset + 230), (580, yn_y))
    s.wire("y", (540, offset), (520, offset), (520, offset + 260), (540, offset + 260))
    s.wire("y", (520, offset), (520, top - 100), (out_x + 100, top - 100), (out_x + 100, yn_y))

    # reset
    foot_end = pk_row[-1]
    if reset:
        xr = 560 + 160 * n
        s.fet("MPR", "p", xr, offset + 120, 0.42, "forces y low in reset", d="yn", g="rn", s="vdd",
              note_at=(xr + 30, offset + 144))
        s.label("rn", xr - 20, offset + 120)
        s.wire("vdd", (xr + 20, offset + 90), (xr + 20, offset + 70))
        s.vdd(xr + 20, offset + 70)
        s.wire("yn", (xr + 20, offset + 150), (xr + 20, yn_y))
        s.fet("MNR", "n", xr, foot_y + 60, 0.84, "shared by stack and keeper, twice least width", d="nr",
              g="rn", s="vss", note_at=(xr + 30, foot_y + 84))
        s.wire("nr", (xr + 20, foot_y + 30), (xr + 20, foot_y))
        s.wire("vss", (xr + 20, foot_y + 90), (xr + 20, foot_y + 110))
        s.gnd(xr + 20, foot_y + 110)
        foot_end = xr + 20
        s.fet("MPrn", "p", 140, foot_y + 100, 0.42, "local reset inverse", d="rn", g="reset", s="vdd",
              note_at=(180, foot_y + 124))
        s.fet("MNrn", "n", 140, foot_y + 200, 0.42, "local reset inverse", d="rn", g="reset", s="vss",
              note_at=(180, foot_y + 224))
        s.wire("vdd", (160, foot_y + 70), (160, foot_y + 50))
        s.vdd(160, foot_y + 50)
        s.wire("vss", (160, foot_y + 230), (160, foot_y + 250))
        s.gnd(160, foot_y + 250)
        s.wire("reset", (120, foot_y + 100), (120, foot_y + 200))
        s.wire("reset", (0, foot_y + 150), (120, foot_y + 150))
        s.wire("rn", (160, foot_y + 130), (160, foot_y + 170))
        s.wire("rn", (160, foot_y + 150), (xr - 60, foot_y + 150), (xr - 60, foot_y + 60), (xr - 20, foot_y + 60))
        s.wire_label("rn", 300, foot_y + 150)
    s.wire(foot, (320, foot_y), (foot_end, foot_y))
    if reset:
        s.wire_label("nr", 440, foot_y)
    else:
        s.gnd(foot_end, foot_y)

    # output inverter
    s.fet("MPy", "p", out_x, yn_y - 60, 0.42, "output, least width", d="y", g="yn", s="vdd",
          note_at=(out_x + 30, yn_y - 110))
    s.fet("MNy", "n", out_x, yn_y + 60, 0.42, "output, least width", d="y", g="yn", s="vss",
          note_at=(out_x + 30, yn_y + 110))
    s.wire("vdd", (out_x + 20, yn_y - 90), (out_x + 20, yn_y - 110))
    s.vdd(out_x + 20, yn_y - 110, right=False)
    s.wire("vss", (out_x + 20, yn_y + 90), (out_x + 20, yn_y + 110))
    s.gnd(out_x + 20, yn_y + 110, right=False)
    s.wire("yn", (320, yn_y), (580, yn_y), (out_x - 20, yn_y))
    s.wire("yn", (out_x - 20, yn_y - 60), (out_x - 20, yn_y + 60))
    s.wire("y", (out_x + 20, yn_y - 30), (out_x + 20, yn_y + 30))
    s.wire("y", (out_x + 20, yn_y), (out_x + 100, yn_y), (out_x + 140, yn_y))
    s.wire_label("yn", 440, yn_y)
    return s


@cell
def celement():
    return celement_sheet("celement", 2, True, 0.42, "series stack, least width",
                          "Muller C-element of 2 inputs with reset")


@cell
def celement3():
    return celement_sheet("celement3", 3, True, 0.42, "series stack, least width",
                          "Muller C-element of 3 inputs with reset")


@cell
def celement4():
    s = celement_sheet("celement4", 4, False, 0.84, "stack, twice least width",
                       "Muller C-element of 4 inputs, no reset")
    s.text("No reset is needed because reset holds the precharge on, so every input\n"
           "is low and y follows them low. At least width the four-high stacks took\n"
           "0.58 ns to rise and 1 ns to fall across the two tree levels at tt, the\n"
           "largest share of the read after the detector, so they are twice least width.",
           0, -480, 0.25)
    return s


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def supply_stub(s, x, y, net, up):
    y2 = y - 20 if up else y + 20
    s.wire(net, (x, y), (x, y2))
    s.label(net, x, y2, right=True)


def nor2_block(s, out, a, b, mid, pw, notes, x0, y0):
    note_p, note_n = notes
    s.fet(f"MP{out}A", "p", x0 + 100, y0, pw, note_p, d=mid, g=a, s="vdd", note_at=(x0 + 130, y0 + 24))
    s.fet(f"MP{out}B", "p", x0 + 100, y0 + 100, pw, note_p, d=out, g=b, s=mid, note_at=(x0 + 130, y0 + 124))
    s.fet(f"MN{out}A", "n", x0 + 100, y0 + 220, 0.42, note_n, d=out, g=a, s="vss", note_at=(x0 + 130, y0 + 244))
    s.fet(f"MN{out}B", "n", x0 + 260, y0 + 220, 0.42, note_n, d=out, g=b, s="vss", note_at=(x0 + 290, y0 + 244))
    supply_stub(s, x0 + 120, y0 - 30, "vdd", True)
    supply_stub(s, x0 + 120, y0 + 250, "vss", False)
    supply_stub(s, x0 + 280, y0 + 250, "vss", False)
    s.wire(mid, (x0 + 120, y0 + 30), (x0 + 120, y0 + 70))
    s.wire_label(mid, x0 + 120, y0 + 50)
    s.wire(out, (x0 + 120, y0 + 130), (x0 + 120, y0 + 160), (x0 + 120, y0 + 190))
    s.wire(out, (x0 + 120, y0 + 160), (x0 + 280, y0 + 160), (x0 + 280, y0 + 190))
    s.wire(out, (x0 + 280, y0 + 160), (x0 + 360, y0 + 160))
    s.label(out, x0 + 360, y0 + 160, right=True)
    s.wire(a, (x0 + 80, y0), (x0 + 40, y0), (x0 + 40, y0 + 220), (x0 + 80, y0 + 220))
    s.wire(a, (x0 + 40, y0), (x0, y0))
    s.label(a, x0, y0)
    s.wire(b, (x0 + 80, y0 + 100), (x0, y0 + 100))
    s.label(b, x0, y0 + 100)
    s.wire(b, (x0 + 240, y0 + 220), (x0 + 200, y0 + 220))
    s.label(b, x0 + 200, y0 + 220)


def inverter_block(s, out, a, note, x0, y0, wn=0.42, wp=0.42, wired_input=False):
    s.fet(f"MP{out}", "p", x0 + 100, y0, wp, note, d=out, g=a, s="vdd", note_at=(x0 + 130, y0 + 24))
    s.fet(f"MN{out}", "n", x0 + 100, y0 + 120, wn, note, d=out, g=a, s="vss", note_at=(x0 + 130, y0 + 144))
    supply_stub(s, x0 + 120, y0 - 30, "vdd", True)
    supply_stub(s, x0 + 120, y0 + 150, "vss", False)
    s.wire(a, (x0 + 80, y0), (x0 + 80, y0 + 120))
    if not wired_input:
        s.wire(a, (x0 + 80, y0 + 60), (x0 + 20, y0 + 60))
        s.label(a, x0 + 20, y0 + 60)
    s.wire(out, (x0 + 120, y0 + 30), (x0 + 120, y0 + 90))
    s.wire(out, (x0 + 120, y0 + 60), (x0 + 200, y0 + 60))
    s.label(out, x0 + 200, y0 + 60, right=True)


def gate_label(s, pins, net):
    gx, gy = pins["G"]
    s.wire(net, (gx, gy), (gx - 20, gy))
    s.label(net, gx - 20, gy)


def match_block(s, out, tail, first, second, x0, y0):
    least = "least width"
    up, mid, tpath, fpath = f"{out}u", f"{out}m", f"{out}t", f"{out}f"
    gates = [
        (s.fet(f"MP{out}T", "p", x0 + 100, y0, 0.42, least, d=up, g="t", s="vdd"), "t"),
        (s.fet(f"MP{out}D", "p", x0 + 260, y0, 0.42, least, d=up, g=first, s="vdd"), first),
        (s.fet(f"MP{out}F", "p", x0 + 100, y0 + 120, 0.42, least, d=out, g="f", s=up), "f"),
        (s.fet(f"MP{out}E", "p", x0 + 260, y0 + 120, 0.42, least, d=out, g=second, s=up), second),
        (s.fet(f"MP{out}V", "p", x0 + 420, y0 + 120, 0.42, least, d=out, g="verify", s="vdd"), "verify"),
        (s.fet(f"MN{out}V", "n", x0 + 100, y0 + 260, 0.42, least, d=out, g="verify", s=mid), "verify"),
        (s.fet(f"MN{out}T", "n", x0 + 100, y0 + 380, 0.42, least, d=mid, g="t", s=tpath), "t"),
        (s.fet(f"MN{out}D", "n", x0 + 100, y0 + 480, 0.42, least, d=tpath, g=first, s="vss"), first),
        (s.fet(f"MN{out}F", "n", x0 + 260, y0 + 380, 0.42, least, d=mid, g="f", s=fpath), "f"),
        (s.fet(f"MN{out}E", "n", x0 + 260, y0 + 480, 0.42, least, d=fpath, g=second, s="vss"), second),
    ]
    for pins, net in gates:
        gate_label(s, pins, net)
    supply_stub(s, x0 + 120, y0 - 30, "vdd", True)
    supply_stub(s, x0 + 280, y0 - 30, "vdd", True)
    supply_stub(s, x0 + 440, y0 + 90, "vdd", True)
    supply_stub(s, x0 + 120, y0 + 510, "vss", False)
    supply_stub(s, x0 + 280, y0 + 510, "vss", False)
    s.wire(up, (x0 + 120, y0 + 30), (x0 + 120, y0 + 60), (x0 + 280, y0 + 60), (x0 + 280, y0 + 30))
    s.wire(up, (x0 + 120, y0 + 60), (x0 + 120, y0 + 90))
    s.wire(up, (x0 + 280, y0 + 60), (x0 + 280, y0 + 90))
    s.wire_label(up, x0 + 200, y0 + 60)
    s.wire(out, (x0 + 120, y0 + 150), (x0 + 120, y0 + 180), (x0 + 280, y0 + 180), (x0 + 440, y0 + 180),
           (x0 + 440, y0 + 150))
    s.wire(out, (x0 + 280, y0 + 150), (x0 + 280, y0 + 180))
    s.wire(out, (x0 + 120, y0 + 180), (x0 + 120, y0 + 230))
    s.wire_label(out, x0 + 360, y0 + 180)
    s.wire(mid, (x0 + 120, y0 + 290), (x0 + 120, y0 + 320), (x0 + 280, y0 + 320), (x0 + 280, y0 + 350))
    s.wire(mid, (x0 + 120, y0 + 320), (x0 + 120, y0 + 350))
    s.wire_label(mid, x0 + 200, y0 + 320)
    s.wire(tpath, (x0 + 120, y0 + 410), (x0 + 120, y0 + 450))
    s.wire_label(tpath, x0 + 120, y0 + 430)
    s.wire(fpath, (x0 + 280, y0 + 410), (x0 + 280, y0 + 450))
    s.wire_label(fpath, x0 + 280, y0 + 430)
    inverter_block(s, tail, out, "match rail driver", x0 + 500, y0 + 200, wired_input=True)
    s.wire(out, (x0 + 440, y0 + 180), (x0 + 540, y0 + 180), (x0 + 540, y0 + 260), (x0 + 580, y0 + 260))


@cell
def detector():
    s = Sheet("detector", "dual-rail bitline completion, q latch, match rails")
    s.banner_x, s.banner_y = -300, -300
    for k, (net, kind) in enumerate([("bl", "io"), ("blb", "io"), ("d", "in"), ("verify", "in"),
                                     ("done", "out"), ("mt", "out"), ("mf", "out"), ("q", "out"),
                                     ("vdd", "io"), ("vss", "io")]):
        s.port(kind, net, -200 if kind != "out" else 1700, -100 + 40 * k)

    # dual-rail latch and completion
    wide = ("wide, raises bitline threshold", "least width, pull-ups set threshold")
    nor2_block(s, "t", "blb", "f", "tp", 0.84, wide, 0, 0)
    nor2_block(s, "f", "bl", "t", "fp", 0.84, wide, 440, 0)
    nor2_block(s, "dnn", "t", "f", "dp", 0.42, ("least width", "least width"), 880, 0)
    inverter_block(s, "done", "dnn", "drives one tree input", 1300, 60)

    # q latch and data inverse
    latch = ("q latch, least width", "q latch, least width")
    nor2_block(s, "qs", "f", "qn", "qsp", 0.42, latch, 0, 420)
    nor2_block(s, "qn", "t", "qs", "qnp", 0.42, latch, 440, 420)
    inverter_block(s, "q", "qn", "q output buffer", 880, 480, wn=0.84, wp=1.26)
    inverter_block(s, "dn", "d", "local data inverse", 1200, 480)

    # match rails
    match_block(s, "xt", "mt", "d", "dn", 0, 880)
    match_block(s, "xf", "mf", "dn", "d", 800, 880)
    return s

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        (HERE / f"{name}.sch").write_text(CELLS[name]().finish())
        print("wrote", name)
