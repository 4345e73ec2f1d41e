# ==============================================================================
# sheet.py   places, wires and checks an xschem sheet
# ==============================================================================

# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

# Source and drain areas of a single-finger device, as the PDK's own symbols write them.
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

FET_PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}

PORT = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def transform(px, py, rotation, flip):
    if flip:
        px = -px
    if rotation == 0:
        return px, py
    if rotation == 1:
        return -py, px
    if rotation == 2:
        return -px, -py
    return py, -px


# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, name, about):
        self.name = name
        self.about = about
        self.head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.banner_x = self.banner_y = 0
        self.ports, self.body, self.texts = [], [], []
        self.points = []     # x, y, net, owner
        self.segments = []   # x1, y1, x2, y2, net
        self.port_count = self.label_count = 0

    # placement
    def port(self, kind, net, x, y, flip=0):
        self.port_count += 1
        self.ports.append(f"C {{{PORT[kind]}}} {x} {y} 0 {flip} {{name=p{self.port_count} lab={net}}}")
        self.points.append((x, y, net, "port " + net))

    def label(self, net, x, y, right=False, rotation=0):
        self.label_count += 1
        self.body.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {1 if right else 0} "
                         f"{{name=l{self.label_count} lab={net}}}")
        self.points.append((x, y, net, "label " + net))

    def wire_label(self, net, x, y, rotation=0, flip=0):
        self.label_count += 1
        self.body.append(f"C {{lab_wire.sym}} {x} {y} {rotation} {flip} {{name=l{self.label_count} lab={net}}}")
        self.points.append((x, y, net, "wlabel " + net))

    def vdd(self, x, y, right=True):
        self.label("vdd", x, y, right=right)

    def gnd(self, x, y, right=True):
        self.label("vss", x, y, right=right)

    def fet(self, name, kind, x, y, W, note, d, g, s, b=None, rotation=0, flip=0, L=0.15,
            note_at=None, bulk=True):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        b = b or ("vss" if kind == "n" else "vdd")
        self.body.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} {rotation} {flip} {{name={name} L={L} W={W} "
                         f"nf=1 mult=1 {JUNCTIONS} model={model} spiceprefix=X}}")
        nets = {"D": d, "G": g, "S": s, "B": b}
        pins = {}
        for pin, (px, py) in FET_PINS[kind].items():
            dx, dy = transform(px, py, rotation, flip)
            pins[pin] = (x + dx, y + dy)
            self.points.append((x + dx, y + dy, nets[pin], f"{name}.{pin}"))
        if bulk:
            bx, by = pins["B"]
            self.label(b, bx, by, right=bx > x)
        if note:
            if note_at is None:
                note_at = (x + 30 if not flip else x - 30, y + 24, flip)
            note_x, note_y = note_at[0], note_at[1]
            note_flip = note_at[2] if len(note_at) > 2 else 0
            self.texts.append(f"T {{{note}}} {note_x} {note_y} 0 {note_flip} 0.2 0.2 {{layer=8}}")
        return pins

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2, (net, points)
            self.segments.append([x1, y1, x2, y2, net])

    def text(self, words, x, y, size=0.2, flip=0):
        self.texts.append(f"T {{{words}}} {x} {y} 0 {flip} {size} {size} {{}}")

    # connectivity checks
    @staticmethod
    def inside(px, py, segment):
        x1, y1, x2, y2 = segment[:4]
        if (px, py) in ((x1, y1), (x2, y2)):
            return False
        if x1 == x2 == px:
            return min(y1, y2) < py < max(y1, y2)
        if y1 == y2 == py:
            return min(x1, x2) < px < max(x1, x2)
        return False

    def split_segments(self, errors):
        # A point of the same net inside a wire becomes a joint, so xschem sees the connection.
        changed = True
        while changed:
            changed = False
            points = ([(p[0], p[1], p[2]) for p in self.points] +
                      [(s[0], s[1], s[4]) for s in self.segments] +
                      [(s[2], s[3], s[4]) for s in self.segments])
            for segment in list(self.segments):
                for px, py, net in points:
                    if self.inside(px, py, segment):
                        if net != segment[4]:
                            errors.append(f"{net} point {px},{py} on {segment[4]} wire {segment[:4]}")
                            continue
                        self.segments.remove(segment)
                        self.segments.append([segment[0], segment[1], px, py, net])
                        self.segments.append([px, py, segment[2], segment[3], net])
                        changed = True
                        break
                if changed:
                    break

    def check(self):
        errors = []
        self.split_segments(errors)

        # shorts and dangling ends
        where = {}
        for p in self.points:
            where.setdefault((p[0], p[1]), set()).add(p[2])
        ends = {}
        for s in self.segments:
            for end in ((s[0], s[1]), (s[2], s[3])):
                ends.setdefault(end, []).append(s[4])
        for end, nets in ends.items():
            all_nets = set(nets) | where.get(end, set())
            if len(all_nets) > 1:
                errors.append(f"short at {end}: {all_nets}")
            if len(nets) == 1 and end not in where:
                errors.append(f"dangling {nets[0]} at {end}")
        for (x, y), nets in where.items():
            if len(nets) > 1:
                errors.append(f"short at {(x, y)}: {nets}")

        # duplicate wires
        for i, a in enumerate(self.segments):
            for b in self.segments[i + 1:]:
                if a[:4] == b[:4] or a[:4] == [b[2], b[3], b[0], b[1]]:
                    errors.append(f"duplicate {a}")

        # unconnected device pins
        counts = {}
        for p in self.points:
            counts[(p[0], p[1])] = counts.get((p[0], p[1]), 0) + 1
        for p in self.points:
            if p[3].startswith(("label", "port", "wlabel")):
                continue
            if (p[0], p[1]) not in ends and counts[(p[0], p[1])] < 2:
                errors.append(f"pin {p[3]} ({p[2]}) at {p[0]},{p[1]} unconnected")
        if errors:
            raise SystemExit(f"{self.name}:\n  " + "\n  ".join(errors))

    # output
    def finish(self):
        self.check()
        rule = "=" * 52
        lines = list(self.head)
        lines.append(f"T {{{rule}\n{self.name}.sch   {self.about}\n{rule}\n"
                     f"Drawn by leaves.py; edit the placement there.}} "
                     f"{self.banner_x} {self.banner_y} 0 0 0.4 0.4 {{}}")
        lines += self.ports + self.texts
        for s in sorted(self.segments, key=lambda s: (s[4], s[1], s[0])):
            lines.append(f"N {s[0]} {s[1]} {s[2]} {s[3]} {{lab={s[4]}}}")
        lines += self.body
        return "\n".join(lines) + "\n"
