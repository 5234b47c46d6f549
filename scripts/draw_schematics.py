#!/usr/bin/env python3
# ==========================================================================
# draw_schematics.py   draws the leaf xschem schematics and symbols
# ==========================================================================
# The schematics in xschem/ are written by this script and are edited here,
# in the size table of main(), then drawn again with
#     python3 scripts/draw_schematics.py xschem
import sys
import os

VERSION = "xschem version=3.4.7 file_version=1.2"

# symbol pins: offset and outward direction in symbol coordinates
PINS = {
    "nfet": {"D": ((20, -30), (0, -1)), "G": ((-20, 0), (-1, 0)),
             "S": ((20, 30), (0, 1)), "B": ((20, 0), (1, 0))},
    "pfet": {"S": ((20, -30), (0, -1)), "G": ((-20, 0), (-1, 0)),
             "D": ((20, 30), (0, 1)), "B": ((20, 0), (1, 0))},
    "res": {"P": ((0, -30), (0, -1)), "M": ((0, 30), (0, 1)),
            "B": ((-20, 0), (-1, 0))},
    "cap": {"c0": ((0, -30), (0, -1)), "c1": ((0, 30), (0, 1))},
    "diode": {"d1": ((0, -30), (0, -1)), "d0": ((0, 30), (0, 1))},
}
SYMFILE = {
    "nfet": "sky130_fd_pr/nfet_01v8.sym",
    "pfet": "sky130_fd_pr/pfet_01v8.sym",
    "res": "sky130_fd_pr/res_high_po.sym",
    "cap": "sky130_fd_pr/cap_mim_m3_1.sym",
    "diode": "sky130_fd_pr/diode.sym",
}


def xform(rot, flip, x, y):
    if flip:
        x = -x
    for _ in range(rot):
        x, y = -y, x
    return x, y


def fmt(v):
    if abs(v - round(v)) < 1e-9:
        return str(int(round(v)))
    return ("%.3f" % v).rstrip("0").rstrip(".")


class Sheet:
    def __init__(self, cell, banner):
        self.cell = cell
        self.banner = banner
        self.wires = []
        self.insts = []
        self.texts = []
        self.lines = []
        self.labels = 0
        self.devices = {}

    # -------------------------------------------------------------------
    def device(self, kind, name, x, y, props, rot=0, flip=0):
        self.insts.append((SYMFILE[kind], x, y, rot, flip, props))
        pins = {}
        for pin, ((px, py), (dx, dy)) in PINS[kind].items():
            ox, oy = xform(rot, flip, px, py)
            ddx, ddy = xform(rot, flip, dx, dy)
            pins[pin] = ((x + ox, y + oy), (ddx, ddy))
        self.devices[name] = pins
        return pins

    def pin(self, dev, pin):
        return self.devices[dev][pin][0]

    def label(self, x, y, net, side):
        """lab_pin at (x, y); side is where the text goes."""
        self.labels += 1
        rot, flip = {"left": (0, 0), "right": (0, 1)}[side]
        self.insts.append(("devices/lab_pin.sym", x, y, rot, flip,
                           "name=l%d sig_type=std_logic lab=%s" % (self.labels, net)))

    def wire_label(self, x, y, net):
        self.labels += 1
        self.insts.append(("devices/lab_wire.sym", x, y, 0, 0,
                           "name=l%d sig_type=std_logic lab=%s" % (self.labels, net)))

    def stub(self, dev, pin, net, length=20, side=None):
        (x, y), (dx, dy) = self.devices[dev][pin]
        ex, ey = x + dx * length, y + dy * length
        self.wires.append((x, y, ex, ey, net))
        if side is None:
            side = "left" if dx < 0 else "right"
        self.label(ex, ey, net, side)

    def path(self, points, net, label_at=None):
        """Manhattan polyline; label_at splits a segment for a lab_wire."""
        pts = list(points)
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            assert x1 == x2 or y1 == y2, (points, net)
            if label_at is not None and self._on(label_at, (x1, y1), (x2, y2)):
                lx, ly = label_at
                self.wires.append((x1, y1, lx, ly, net))
                self.wires.append((lx, ly, x2, y2, net))
                self.wire_label(lx, ly, net)
                label_at = None
            else:
                self.wires.append((x1, y1, x2, y2, net))
        assert label_at is None, ("label not on path", net)

    @staticmethod
    def _on(p, a, b):
        (x, y), (x1, y1), (x2, y2) = p, a, b
        if p == a or p == b:
            return False
        if x1 == x2 == x:
            return min(y1, y2) < y < max(y1, y2)
        if y1 == y2 == y:
            return min(x1, x2) < x < max(x1, x2)
        return False

    def text(self, x, y, s, size=0.3, layer=None):
        attr = "layer=%d" % layer if layer is not None else ""
        self.texts.append((s, x, y, size, attr))

    def title(self, x, y, s, width):
        self.text(x, y - 40, s, size=0.5, layer=4)
        self.lines.append((4, x, y, x + width, y))

    def port(self, kind, net, x, y):
        self.labels += 1
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym",
               "inout": "devices/iopin.sym"}[kind]
        self.insts.append((sym, x, y, 0, 0, "name=p%d lab=%s" % (self.labels, net)))

    def split_wires(self):
        """Break wires where another wire ends on them, so every T is a node."""
        ends = set()
        for x1, y1, x2, y2, _ in self.wires:
            ends.add((x1, y1))
            ends.add((x2, y2))
        result = []
        for x1, y1, x2, y2, net in self.wires:
            inner = sorted(p for p in ends if self._on(p, (x1, y1), (x2, y2)))
            if (x2, y2) < (x1, y1):
                inner.reverse()
            pts = [(x1, y1)] + inner + [(x2, y2)]
            for (a, b), (c, d) in zip(pts, pts[1:]):
                result.append((a, b, c, d, net))
        return result

    # -------------------------------------------------------------------
    def write(self, folder):
        out = ["v {%s\n%s\n}" % (VERSION, self.banner), "G {}", "K {}",
               "V {}", "S {}", "E {}"]
        for layer, x1, y1, x2, y2 in self.lines:
            out.append("L %d %s %s %s %s {}" % (layer, fmt(x1), fmt(y1), fmt(x2), fmt(y2)))
        for s, x, y, size, attr in self.texts:
            out.append("T {%s} %s %s 0 0 %s %s {%s}" % (s, fmt(x), fmt(y), size, size, attr))
        for x1, y1, x2, y2, net in self.split_wires():
            if (x2, y2) < (x1, y1):
                x1, y1, x2, y2 = x2, y2, x1, y1
            out.append("N %s %s %s %s {lab=%s}" % (fmt(x1), fmt(y1), fmt(x2), fmt(y2), net))
        for sym, x, y, rot, flip, props in self.insts:
            out.append("C {%s} %s %s %d %d {%s}" % (sym, fmt(x), fmt(y), rot, flip, props))
        with open(os.path.join(folder, self.cell + ".sch"), "w") as f:
            f.write("\n".join(out) + "\n")


def banner(name, description):
    rule = "*" * 60
    return "%s\n* %s\n* %s\n* Generated by scripts/draw_schematics.py, edit sizes there\n%s" % (
        rule, name, description, rule)


# ---------------------------------------------------------------------------
# device property strings

def mos_props(name, model, width, nf):
    return ("name=%s\nW=%s\nL=0.15\nnf=%s\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X" % (name, fmt(width), nf, model))


def res_props(name, width, length, units=1):
    inst = name if units == 1 else "%s[%d:0]" % (name, units - 1)
    return ("name=%s\nW=%s\nL=%s\nmodel=res_high_po\nspiceprefix=X\nmult=1"
            % (inst, fmt(width), fmt(length)))


def cap_props(name, side):
    return ("name=%s\nmodel=cap_mim_m3_1\nW=%s\nL=%s\nMF=1\nspiceprefix=X"
            % (name, fmt(side), fmt(side)))


def diode_props(name, model, area, perim):
    return ("name=%s\nmodel=%s\narea=%s\nperim=%s\nspiceprefix=X"
            % (name, model, fmt(area), fmt(perim)))


# ---------------------------------------------------------------------------
# drawing blocks

def switch_unit(sh, x, y, tag, drain, source, control, width, nf, rg_length,
                drain_wired=False, source_wired=False, notes=()):
    """nfet with gate resistor, body resistor and p-well diode.

    (x, y) is the nfet origin. Returns the drain and source pin points.
    """
    gate, body = "g" + tag.lower(), "b" + tag.lower()
    sh.device("nfet", "MS" + tag, x, y, mos_props("MS" + tag, "nfet_01v8", width, nf))
    if not drain_wired:
        sh.stub("MS" + tag, "D", drain)
    if not source_wired:
        sh.stub("MS" + tag, "S", source)

    # gate resistor, drawn horizontally left of the gate
    sh.device("res", "RG" + tag, x - 120, y, res_props("RG" + tag, 0.35, rg_length), rot=1)
    sh.path([sh.pin("RG" + tag, "P"), sh.pin("MS" + tag, "G")], gate,
            label_at=(x - 50, y))
    sh.stub("RG" + tag, "M", control)
    sh.stub("RG" + tag, "B", "vss", side="right")

    # body resistor and p-well diode right of the body pin
    rb_x, d_x = x + 160, x + 300
    sh.device("res", "RB" + tag, rb_x, y + 70, res_props("RB" + tag, 0.35, 20.56), flip=1)
    sh.device("diode", "DB" + tag, d_x, y + 70,
              diode_props("DB" + tag, "model__parasitic__diode_pw2dn",
                          1.2 * width + 20, 2 * width + 20), rot=2, flip=1)
    body_pin = sh.pin("MS" + tag, "B")
    sh.path([body_pin, (rb_x, y)], body)
    sh.path([(rb_x, y), (d_x, y), sh.pin("DB" + tag, "d0")], body, label_at=(rb_x + 60, y))
    sh.path([(rb_x, y), sh.pin("RB" + tag, "P")], body)
    low = sh.pin("RB" + tag, "M")
    sh.path([low, (rb_x, low[1] + 20)], "vss")
    sh.path([sh.pin("RB" + tag, "B"), (rb_x + 20, low[1] + 20), (rb_x, low[1] + 20)], "vss")
    sh.label(rb_x, low[1] + 20, "vss", "left")
    sh.stub("DB" + tag, "d1", "dnw")

    # reasons
    for i, note in enumerate(notes):
        sh.text(x + 480, y - 60 + 30 * i, note, size=0.25)
    return sh.pin("MS" + tag, "D"), sh.pin("MS" + tag, "S")


RG_NOTE = [
    "The gate resistors (RG) exceed ten times the gate reactance at 1 GHz,",
    "to let the gate follow the RF swing, and stay low enough for settling.",
]
RB_NOTE = "The body resistors (RB) exceed ten times the body junction reactance at 1 GHz."
WELL_NOTE = "The diodes DB are junction estimates of the isolated p-wells."


def well_bias(sh, x, y, switch_total):
    sh.title(x - 60, y - 80, "Deep n-well bias", 620)
    sh.device("res", "RDNW", x, y, res_props("RDNW", 0.35, 214.4))
    sh.device("diode", "DDNW", x, y + 200,
              diode_props("DDNW", "model__parasitic__diode_ps2dn",
                          2 * switch_total, 0.3 * switch_total))
    sh.stub("RDNW", "P", "vdd")
    sh.stub("RDNW", "B", "vss")
    sh.path([sh.pin("RDNW", "M"), sh.pin("DDNW", "d1")], "dnw", label_at=(x, y + 100))
    sh.stub("DDNW", "d0", "vss")
    sh.text(x + 200, y - 40, "RDNW ties the deep n-well to vdd. Its high value", size=0.25)
    sh.text(x + 200, y - 15, "keeps supply ripple off the switch bodies.", size=0.25)
    sh.text(x + 200, y + 190, "DDNW is a junction estimate of the deep n-well.", size=0.25)


def ports(sh, spec, x=-1100, y=-900):
    sh.title(x - 20, y - 40, "Ports", 240)
    for i, (kind, net) in enumerate(spec):
        sh.port(kind, net, x, y + 30 * i)


def pad_and_compensation(sh, x, ytop, row, top, r2_width, r2, cc_side):
    """R2 with CC across it at height row, fed by net top from (x, ytop).

    Returns the point where net x leaves downwards.
    """
    units, length = r2
    r2_x, cc_x = x - 140, x + 140
    sh.device("res", "R2", r2_x, row, res_props("R2", r2_width, length, units))
    sh.device("cap", "CC", cc_x, row, cap_props("CC", cc_side))
    sh.path([(x, ytop), (x, row - 50)], top)
    sh.path([(r2_x, row - 50), (x, row - 50), (cc_x, row - 50), sh.pin("CC", "c0")], top)
    sh.path([(r2_x, row - 50), sh.pin("R2", "P")], top)
    sh.path([sh.pin("R2", "M"), (r2_x, row + 50), (x, row + 50)], "x")
    sh.path([sh.pin("CC", "c1"), (cc_x, row + 50), (x, row + 50)], "x")
    sh.stub("R2", "B", "vss")
    notes = ["R2 is a pad value centred over the whole chain,",
             "with the switch resistance absorbed."]
    if units > 1:
        notes.append("Its units are in parallel for the same reason as R1A and R1B.")
    notes.append("CC is the phase compensation, sized from the section phase equation.")
    for i, note in enumerate(notes):
        sh.text(x + 460, row - 60 + 25 * i, note, size=0.25)
    return (x, row + 50)


def stack(sh, x, ytop, width, nf, rg_length):
    """MS2A over MS2B from net x at (x, ytop) to vss, RM on the middle node."""
    ms_x = x - 20
    ya = ytop + 170
    yb = ya + 360
    notes_a = ["MS2A and MS2B in series halve the off swing on each (compression).",
               "Their width keeps the on resistance near 5% of R2 (corner drift)."]
    notes_b = RG_NOTE + [RB_NOTE, WELL_NOTE]
    da, sa = switch_unit(sh, ms_x, ya, "2A", "x", "y", "vc", width, nf, rg_length,
                         drain_wired=True, source_wired=True, notes=notes_a)
    db, sb = switch_unit(sh, ms_x, yb, "2B", "y", "vss", "vc", width, nf, rg_length,
                         drain_wired=True, notes=notes_b)
    sh.path([(x, ytop), da], "x", label_at=(x, ytop + 60))
    mid = (x, ya + 180)
    sh.path([sa, mid], "y", label_at=(x, sa[1] + 50))
    sh.path([mid, db], "y")

    # stack mid-node to ground
    rm_x = x + 60
    sh.device("res", "RM", rm_x, mid[1] + 60, res_props("RM", 0.35, 20.56))
    sh.path([mid, (rm_x, mid[1]), sh.pin("RM", "P")], "y")
    low = sh.pin("RM", "M")
    sh.path([low, (rm_x, low[1] + 20)], "vss")
    sh.path([sh.pin("RM", "B"), (rm_x - 20, low[1] + 20), (rm_x, low[1] + 20)], "vss")
    sh.label(rm_x, low[1] + 20, "vss", "right")
    sh.text(x + 460, mid[1] + 40, "RM holds the stack middle node at DC ground.", size=0.25)


def shunt_cell(name, description, width, nf, rg_length, r2_width, r2_length, cc_side):
    sh = Sheet(name, banner(name + ".sch", description))
    ports(sh, [("inout", "rf"), ("in", "vc"), ("inout", "vdd"), ("inout", "vss")])
    sh.title(-260, -760, "Shunt arm", 1500)

    # rf arrives on a label, the series arm is the wire in the level above
    top = (0, -680)
    sh.label(top[0], top[1], "rf", "right")
    sh.text(60, top[1] - 10, "The series arm is the through line in the level above.", size=0.25)
    x_node = pad_and_compensation(sh, 0, top[1], top[1] + 160, "rf", r2_width,
                                  (1, r2_length), cc_side)
    stack(sh, 0, x_node[1], width, nf, rg_length)
    well_bias(sh, 1800, -600, 2 * width)
    return sh


def tee_cell(name, description, r1, w1, nf1, r2, cc_side, width2, nf2):
    """r1 = (units, length), r2 = (units, length)."""
    sh = Sheet(name, banner(name + ".sch", description))
    ports(sh, [("inout", "a"), ("inout", "b"), ("in", "vc"), ("in", "vcn"),
               ("inout", "vdd"), ("inout", "vss")])

    # series arm
    sh.title(-260, -1120, "Series arm", 1500)
    units1, length1 = r1
    y = -700
    sh.device("res", "R1A", -320, y, res_props("R1A", 5.73, length1, units1), rot=1)
    sh.device("res", "R1B", 320, y, res_props("R1B", 5.73, length1, units1), rot=1)
    sh.stub("R1A", "M", "a")
    sh.stub("R1B", "P", "b")
    sh.stub("R1A", "B", "vss", side="right")
    sh.stub("R1B", "B", "vss", side="right")
    sh.path([sh.pin("R1A", "P"), (0, y)], "m", label_at=(-60, y))
    sh.path([(0, y), sh.pin("R1B", "M")], "m")
    notes = ["R1A and R1B are pad values centred over the whole chain, with the",
             "switch resistance absorbed. Their units are in parallel because the",
             "head resistance dominates short wide units."]
    for i, note in enumerate(notes):
        sh.text(460, y - 40 + 25 * i, note, size=0.25)

    switch_unit(sh, -20, -1000, "1", "a", "b", "vcn", w1, nf1, 2.25,
                notes=["MS1 is about 1.9 ohm when on, for 0.2 dB of reference loss.",
                       "It is driven from vcn and conducts in the reference state."])

    # shunt arm
    sh.title(-260, -440, "Shunt arm", 1500)
    x_node = pad_and_compensation(sh, 0, y, -290, "m", 5.73, r2, cc_side)
    stack(sh, 0, x_node[1], width2, nf2, 2.25)
    well_bias(sh, 1800, -600, w1 + 2 * width2)
    return sh


def driver_cell():
    name = "atten_drv"
    sh = Sheet(name, banner(name + ".sch", "Control driver, true and complement"))
    ports(sh, [("in", "d"), ("out", "vc"), ("out", "vcn"), ("inout", "vdd"),
               ("inout", "vss")], x=-700, y=-560)
    sh.title(-300, -600, "Inverter pair", 900)
    for i, (tag, inp, out) in enumerate([("1", "d", "vcn"), ("2", "vcn", "vc")]):
        x = -100 + 460 * i
        sh.device("pfet", "MP" + tag, x, -440, mos_props("MP" + tag, "pfet_01v8", 2, 1))
        sh.device("nfet", "MN" + tag, x, -260, mos_props("MN" + tag, "nfet_01v8", 1, 1))
        sh.path([sh.pin("MP" + tag, "G"), (x - 60, -440), (x - 60, -260),
                 sh.pin("MN" + tag, "G")], inp)
        sh.path([(x - 60, -350), (x - 100, -350)], inp)
        sh.label(x - 100, -350, inp, "left")
        sh.path([sh.pin("MP" + tag, "D"), (x + 20, -350), sh.pin("MN" + tag, "D")], out)
        sh.path([(x + 20, -350), (x + 100, -350)], out)
        sh.label(x + 100, -350, out, "right")
        sh.stub("MP" + tag, "S", "vdd")
        sh.stub("MN" + tag, "S", "vss")
        sh.stub("MP" + tag, "B", "vdd", length=120)
        sh.stub("MN" + tag, "B", "vss", length=120)
    sh.text(-300, -140, "The inverters are minimum size because the gate resistors in the", size=0.25)
    sh.text(-300, -115, "sections, not this driver, set the switching edge.", size=0.25)
    return sh


# ---------------------------------------------------------------------------
# symbols

def symbol(name, description, left, right, top, bottom, order, label):
    """Box symbol. order gives the pin order written to the file."""
    width = 160
    height = 40 + 40 * max(len(left), len(right), 1)
    x0, y0 = -width // 2, -height // 2
    pins = {}
    for i, p in enumerate(left):
        pins[p] = ("left", x0 - 20, y0 + 40 + 40 * i)
    for i, p in enumerate(right):
        pins[p] = ("right", -x0 + 20, y0 + 40 + 40 * i)
    span = lambda n: [(-20 * (n - 1) + 40 * i) for i in range(n)]
    for p, xx in zip(top, span(len(top))):
        pins[p] = ("top", xx, y0 - 20)
    for p, xx in zip(bottom, span(len(bottom))):
        pins[p] = ("bottom", xx, -y0 + 20)
    direction = {"d": "in", "vc": "in", "vcn": "in"}
    if name == "atten_drv":
        direction = {"d": "in", "vc": "out", "vcn": "out"}

    out = ["v {%s\n%s\n}" % (VERSION, banner(name + ".sym", description)), "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}"]
    lines = [(x0, y0, -x0, y0), (-x0, y0, -x0, -y0), (x0, -y0, -x0, -y0), (x0, y0, x0, -y0)]
    stubs, boxes, texts = [], [], []
    for p in order:
        side, px, py = pins[p]
        d = direction.get(p, "inout")
        boxes.append("B 5 %s %s %s %s {name=%s dir=%s}" % (
            fmt(px - 2.5), fmt(py - 2.5), fmt(px + 2.5), fmt(py + 2.5), p, d))
        if side == "left":
            stubs.append((px, py, x0, py))
            texts.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, x0 + 5, py - 7))
        elif side == "right":
            stubs.append((-x0, py, px, py))
            texts.append("T {%s} %d %d 0 1 0.2 0.2 {}" % (p, -x0 - 5, py - 7))
        elif side == "top":
            stubs.append((px, py, px, y0))
            texts.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, px - 7, y0 + 5))
        else:
            stubs.append((px, -y0, px, py))
            texts.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, px - 7, -y0 - 17))
    for layer, group in ((4, lines), (7, stubs)):
        for x1, y1, x2, y2 in group:
            if (x2, y2) < (x1, y1):
                x1, y1, x2, y2 = x2, y2, x1, y1
            out.append("L %d %d %d %d %d {}" % (layer, x1, y1, x2, y2))
    out += boxes + texts
    out.append("T {%s} 0 -6 0 0 0.25 0.25 {hcenter=true}" % label)
    out.append("T {@symname} %d %d 0 0 0.2 0.2 {}" % (x0, -y0 + 25))
    out.append("T {@name} %d %d 0 0 0.2 0.2 {}" % (-x0 - 10, y0 - 45))
    return "\n".join(out) + "\n"


def main(folder):
    cells = []
    cells.append((driver_cell(), "Control driver, true and complement",
                  (["d"], ["vc", "vcn"], ["vdd"], ["vss"]), ["d", "vc", "vcn", "vdd", "vss"], "DRV"))
    cells.append((shunt_cell("atten_0p5", "0.5 dB shunt section", 75, 15, 9.79, 2.85, 1.956, 4.1),
                  "0.5 dB shunt section",
                  (["rf"], [], ["vc", "vdd"], ["vss"]), ["rf", "vc", "vdd", "vss"], "0.5 dB"))
    cells.append((shunt_cell("atten_1", "1 dB shunt section", 150, 30, 5.48, 5.73, 1.853, 5.69),
                  "1 dB shunt section",
                  (["rf"], [], ["vc", "vdd"], ["vss"]), ["rf", "vc", "vdd", "vss"], "1 dB"))
    tee = (["a"], ["b"], ["vc", "vcn", "vdd"], ["vss"])
    tee_order = ["a", "b", "vc", "vcn", "vdd", "vss"]
    cells.append((tee_cell("atten_2", "2 dB switched T section", (20, 0.989), 400, 80,
                           (1, 2.081), 3.86, 140, 28),
                  "2 dB switched T section", tee, tee_order, "2 dB"))
    cells.append((tee_cell("atten_4", "4 dB switched T section", (10, 0.852), 400, 80,
                           (2, 2.143), 6.35, 300, 60),
                  "4 dB switched T section", tee, tee_order, "4 dB"))
    cells.append((tee_cell("atten_8", "8 dB switched T section", (6, 1.106), 400, 80,
                           (4, 1.824), 12.29, 640, 128),
                  "8 dB switched T section", tee, tee_order, "8 dB"))
    for sh, description, sides, order, label in cells:
        sh.write(folder)
        with open(os.path.join(folder, sh.cell + ".sym"), "w") as f:
            f.write(symbol(sh.cell, description, *sides, order, label))


if __name__ == "__main__":
    main(sys.argv[1])
