# seitia core layout
import json
import math
import os
import re

import klayout.db as db

# Device sizes
# Every size is in um and copies circuits/seitia_chain.sp (stages X1 to X3, bleeds XB1 and XB2) and
# seitia_bias.sp. Stage 3 has no bleed.
STAGES = [
    dict(w=193.32, ng=78, rlw=7.7, rll=10.051, rfw=2, rfl=5.27, rpw=2, rpl=0.729, bw=206.3, bng=42),
    dict(w=120.29, ng=48, rlw=4.8, rll=4.569, rfw=2, rfl=41.452, rpw=2, rpl=6.238, bw=87.2, bng=18),
    dict(w=46.79, ng=18, rlw=1.9, rll=2.497, rfw=1, rfl=51.157, rpw=2, rpl=15.625),
]
STAGE_L = 0.13
BIAS_MOS = {  # kind, w, l, fingers, drain, gate, source
    "XM1": ("nmos", 20, 0.13, 8, "vref", "vref", "vss"),
    "XM2": ("nmos", 80, 0.13, 32, "n2", "vref", "ns"),
    "XMt": ("nmos", 1, 0.5, 1, "otail", "vbn", "vss"),
    "XMa": ("nmos", 2, 1, 1, "da", "n2", "otail"),
    "XMb": ("nmos", 2, 1, 1, "vpgo", "vref", "otail"),
    "XMn": ("nmos", 10, 0.5, 2, "vbn", "vbn", "vss"),
    "XS2": ("nmos", 2, 0.5, 1, "sense", "vbn", "vss"),
    "XS3": ("nmos", 1, 0.5, 1, "vpg", "sense", "vss"),
    "XM3": ("pmos", 80, 1, 16, "vref", "vpg", "vdd"),
    "XM4": ("pmos", 20, 1, 4, "n2", "vpg", "vdd"),
    "XMc": ("pmos", 1, 2, 1, "da", "da", "vdd"),
    "XMd": ("pmos", 1, 2, 1, "vpgo", "da", "vdd"),
    "XM5": ("pmos", 4.3, 1, 1, "vbn", "vpg", "vdd"),
    "XS1": ("pmos", 0.3, 10, 1, "sense", "vss", "vdd"),
}
BIAS_RB = (2, 5.28)  # rppd from nr to vss
BIAS_RH = (4, 1.96)  # rhigh from ns to nr
BIAS_CAPS = {"XC1": (36, 36, "vbn", "vss"), "XC2": (20, 20, "vref", "vss"), "XCc": (40, 40, "vpgo", "vdd")}
DUMMY_CAP = (10, 10)  # at inr

DUMMIES = 2  # dummy fingers at each end of a gain device
SEGMENT = 12  # longest feedback resistor segment
CONTACT_REACH = 0.7  # drain contacts within this of the gate edge
CONTACT_GAP = 0.6  # no contact of either kind in the next band
SHIELD = 1.5  # vss lines on both sides of inp and f1, centre to centre

# Another size table, its netlists and the GDS can be given with klayout -rd sizes=... circuits=... out=...
OUT = globals().get("out", "build/gds/seitia_core.gds")
CIRCUITS = globals().get("circuits", "circuits")
if "sizes" in globals():
    STAGES = json.load(open(globals()["sizes"]))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Via4": (66, 0), "TopVia1": (125, 0), "NWell": (31, 0),
}
PIN_LAYERS = [(8, 2), (5, 2), (31, 2)]
VIA = 0.19
VIA_PITCH = 0.41
PIN_WIDTH = 0.2  # Metal5 minimum


def check_sizes():
    """Stop before drawing when the size table differs from the netlists, which LVS would refuse."""
    chain = open(os.path.join(CIRCUITS, "seitia_chain.sp")).read()
    wrong = []
    for number, size in enumerate(STAGES, 1):
        line = re.search(rf"^X{number} .* seitia_stage (.*)$", chain, re.M)
        given = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)u?", line[1])}
        wrong += [f"X{number} {key}" for key in given if abs(given[key] - size[key]) > 1e-6]
        bleed = re.search(rf"^XB{number} .* sg13_lv_pmos w=([\d.]+)u l=\S+ ng=(\d+)", chain, re.M)
        if bleed and (float(bleed[1]), int(bleed[2])) != (size.get("bw"), size.get("bng")):
            wrong.append(f"XB{number}")
        elif bool(bleed) != ("bw" in size):
            wrong.append(f"XB{number}")
    bias = open(os.path.join(CIRCUITS, "seitia_bias.sp")).read()
    for name, pattern, size in (("XRB", "nr vss vss rppd", BIAS_RB), ("XRH", "ns nr vss rhigh", BIAS_RH)):
        resistor = re.search(rf"^{name} {pattern} w=([\d.]+)u l=([\d.]+)u", bias, re.M)
        if not resistor or (float(resistor[1]), float(resistor[2])) != size:
            wrong.append(name)
    if wrong:
        raise SystemExit(f"seitia_core: the size table differs from {CIRCUITS}/ in {', '.join(wrong)}")


check_sizes()
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def line(cell, layer, x1, y1, x2, y2, width=0.4):
    """A wire of the given width, vertical when x1 == x2, else horizontal."""
    if x1 == x2:
        rect(cell, layer, x1 - width / 2, y1, x1 + width / 2, y2)
    else:
        rect(cell, layer, x1, y1 - width / 2, x2, y1 + width / 2)


def span(count):
    return (count * VIA_PITCH - 0.22) / 2


def cuts(cell, level, x, y, columns=1, rows=1):
    for column in range(columns):
        for row in range(rows):
            left, bottom = x - span(columns) + column * VIA_PITCH, y - span(rows) + row * VIA_PITCH
            rect(cell, f"Via{level}", left, bottom, left + VIA, bottom + VIA)


def vias(cell, x, y, low, high, columns=1, rows=1):
    """A via array centred at x, y from Metal<low> to Metal<high>, with a pad on every metal between."""
    for metal in range(low, high + 1):
        rect(cell, f"Metal{metal}", x - span(columns) - 0.1, y - span(rows) - 0.1, x + span(columns) + 0.1, y + span(rows) + 0.1)
    for level in range(low, high):
        cuts(cell, level, x, y, columns, rows)


def label(cell, net, layer, x, y):
    number, _ = LAYERS[layer]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(net, snap(x), snap(y)))


def kit_cell(name, params):
    """One variant of a kit PCell from SG13_dev, every parameter given as a string."""
    device = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if device is None:
        raise RuntimeError(f"the kit has no PCell {name}; check KLAYOUT_PATH")
    return device


def pcell(cell, name, x, y, **params):
    """One kit PCell, placed with its origin at x, y."""
    device = kit_cell(name, params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(x), snap(y))))
    return device


def split_pcell(cell, kind, x, y, params, finger, strips, drains, gate):
    """A kit transistor, flattened, whose drain contacts keep to the gate edge and source contacts to the far edge.
    Its drain and source Metal1 then face each other only across the empty band, not along the whole finger."""
    copy = layout.create_cell(f"{kind}_split")
    copy.insert(db.DCellInstArray(kit_cell(kind, params).cell_index(), db.DTrans()))
    copy.flatten(True)
    for pin in PIN_LAYERS:
        copy.shapes(layout.layer(*pin)).clear()

    # keep the contacts of each strip in its own band and trim its Metal1 to them
    contacts, metal = copy.shapes(layout.layer(*LAYERS["Cont"])), copy.shapes(layout.layer(*LAYERS["Metal1"]))
    for index, centre in enumerate(strips):
        column = db.DBox(centre - 0.1, 0, centre + 0.1, finger)
        kept = []
        for shape in list(contacts.each_overlapping(column)):
            box = shape.dbbox()
            reach = box.center().y if gate < 0 else finger - box.center().y
            if (reach < CONTACT_REACH) if index in drains else (reach > CONTACT_REACH + CONTACT_GAP):
                kept.append(box)
            else:
                contacts.erase(shape)
        for shape in list(metal.each_overlapping(column)):
            metal.erase(shape)
        low, high = min(box.bottom for box in kept) - 0.05, max(box.top for box in kept) + 0.05
        if index not in drains:
            low, high = (low, finger) if gate < 0 else (0, high)
        metal.insert(db.DBox(centre - 0.08, low, centre + 0.08, high))
    cell.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(snap(x), snap(y))))


class Mos:
    """A transistor with its active from y to y + finger, its gate strap on the side `gate` (+1 above, -1 below),
    its sources run to a Metal1 bus on the other side, and its drains joined by a Metal2 bus. A split device keeps
    its drain contacts and drain bus near the gate edge and its source contacts near the source edge."""

    def __init__(self, cell, kind, x, y, w, l, fingers, gate=1, dummies=0, bus=0.5, split=False):
        # The PCell floors w / ng to the 5 nm grid and leaves every gate, source and drain unconnected,
        # so w carries half a nanometre more and the wiring below joins the fingers.
        self.cell, self.finger = cell, snap(w / fingers)
        total, pitch = fingers + 2 * dummies, l + 0.38
        params = dict(w=f"{total * self.finger + 0.0005:.4f}u", l=f"{l}u", ng=total)
        self.left, self.right = x, x + total * pitch + 0.3
        stripe = [x + 0.15 + i * pitch for i in range(total + 1)]
        gates = [x + 0.34 + i * pitch for i in range(total)]
        drains = list(range(dummies + 1, total - dummies + 1, 2))
        split = split and self.finger >= CONTACT_REACH + CONTACT_GAP + 0.3
        if split:
            split_pcell(cell, kind, x, y, params, self.finger, [s - x for s in stripe], drains, gate)
        else:
            pcell(cell, kind, x, y, **params)
        gate_edge, source_edge = (y + self.finger, y) if gate > 0 else (y, y + self.finger)
        out = -gate

        # run the sources and the dummies to the source bus
        sources = [i for i in range(total + 1) if i < dummies or i > total - dummies or (i - dummies) % 2 == 0]
        for i in sources:
            rect(cell, "Metal1", stripe[i] - 0.08, source_edge, stripe[i] + 0.08, source_edge + out * (0.3 + bus))
        self.source_x = (stripe[sources[0]] - 0.08, stripe[sources[-1]] + 0.08)
        self.source_y = source_edge + out * (0.3 + bus / 2)
        self.source_reach = source_edge + out * (0.3 + bus)
        rect(cell, "Metal1", self.source_x[0], source_edge + out * 0.3, self.source_x[1], self.source_reach)
        for i in list(range(dummies)) + list(range(total - dummies, total)):
            centre = gates[i] + l / 2
            rect(cell, "GatPoly", gates[i], source_edge, gates[i] + l, source_edge + out * 0.65)
            rect(cell, "GatPoly", centre - 0.15, source_edge + out * 0.35, centre + 0.15, source_edge + out * 0.65)
            rect(cell, "Cont", centre - 0.08, source_edge + out * 0.42, centre + 0.08, source_edge + out * 0.58)

        # join the drains
        self.drain_x = (stripe[drains[0]], stripe[drains[-1]])
        if split:
            self.rows, self.drain_y = 1, gate_edge - gate * CONTACT_REACH / 2
            for i in drains:
                rect(cell, "Metal1", stripe[i] - 0.105, self.drain_y - 0.145, stripe[i] + 0.105, self.drain_y + 0.145)
                cuts(cell, 1, stripe[i], self.drain_y)
        else:
            self.rows = min(2, max(1, int((self.finger + 0.12) / VIA_PITCH)))
            self.drain_y = y + self.finger / 2
            reach = max(0, 0.45 - self.finger) / 2
            for i in drains:
                rect(cell, "Metal1", stripe[i] - 0.105, y - reach, stripe[i] + 0.105, y + self.finger + reach)
                cuts(cell, 1, stripe[i], self.drain_y, rows=self.rows)
        self.drain_to(stripe[drains[0]], via=False)

        # tie the inner gates to one poly bar and its Metal1 strap
        inner = [gates[i] for i in range(dummies, total - dummies)]
        for left in inner:
            rect(cell, "GatPoly", left, gate_edge, left + l, gate_edge + gate * 0.6)
            rect(cell, "Cont", left + l / 2 - 0.08, gate_edge + gate * 0.35, left + l / 2 + 0.08, gate_edge + gate * 0.51)
        self.gate_x = (min(inner[0], inner[0] + l / 2 - 0.15), max(inner[-1] + l, inner[-1] + l / 2 + 0.15))
        self.gate_y = gate_edge + gate * 0.43
        rect(cell, "GatPoly", self.gate_x[0], gate_edge + gate * 0.26, self.gate_x[1], gate_edge + gate * 0.6)
        rect(cell, "Metal1", self.gate_x[0], gate_edge + gate * 0.28, self.gate_x[1], gate_edge + gate * 0.58)

    def gate_to(self, x, high=3):
        """Run the gate strap to x and drop a via stack there up to Metal<high>."""
        rect(self.cell, "Metal1", min(x, self.gate_x[0]), self.gate_y - 0.15, max(x, self.gate_x[1]), self.gate_y + 0.15)
        vias(self.cell, x, self.gate_y, 1, high)

    def source_to(self, x):
        """Run the source bus to x and drop a via stack there up to Metal3."""
        rect(self.cell, "Metal1", min(x, self.source_x[0]), self.source_y - 0.15, max(x, self.source_x[1]), self.source_y + 0.15)
        vias(self.cell, x, self.source_y, 1, 3)

    def drain_to(self, x, columns=1, via=True):
        """Run the drain bus to x and drop Via2 there up to Metal3."""
        half = span(self.rows) + 0.06
        rect(self.cell, "Metal2", min(x - 0.3, self.drain_x[0] - 0.2), self.drain_y - half,
             max(x + 0.3, self.drain_x[1] + 0.2), self.drain_y + half)
        if via:
            vias(self.cell, x, self.drain_y, 2, 3, columns=columns, rows=self.rows)


# Chain rows, from the vdd rail on the axis outward
RAIL = -2.5
PTAP = (-4.0, -3.0)
ROW_TOP = -4.8  # highest active or load head below the tap row
TIE = (3.0, 4.0)  # the bias's well tie, above the axis


def segments(length, odd):
    """Split a resistor into equal segments, an odd or an even count of them."""
    count = math.ceil(length / SEGMENT)
    count += (count % 2) != odd
    return [snap(length / count)] * count


def resistor(cell, kind, x, w, l, top):
    """A straight resistor hanging from top: its upper and lower terminals as (bottom, top)."""
    head, height = {"rppd": (0.43, 0.30), "rhigh": (0.41, 0.26), "rsil": (0.33, 0.26)}[kind]
    l = snap(l)
    y = top - head - l
    extra = {"b": 0} if kind != "rsil" else {}
    pcell(cell, kind, x, y, w=f"{w}u", l=f"{l}u", **extra)
    return (top - height, top), (y - head, y - head + height)


def riser(cell, x1, x2, bottom):
    """Metal1 from bottom up over the vdd rail, with Via1 onto it."""
    rect(cell, "Metal1", x1, bottom, x2, RAIL + 2.0)
    columns = max(1, int((x2 - x1 - 0.2) / VIA_PITCH))
    cuts(cell, 1, (x1 + x2) / 2, RAIL / 2, columns=columns, rows=3)


def chain():
    """The main chain below the axis, stage 1 to stage 3 from the left; the replica is its mirror image.

    Every device has its gate edge on one line, with its drain bus just inside that edge and its gate strap
    just outside, so each drain, its load, its bleed and the next gate meet on one short Metal2 link. The
    sources face the tap row, the feedback strings hang outward from the loads, and the pins leave the
    outer edge on Metal5."""
    cell = layout.create_cell("seitia_chain")
    fingers = [snap(s["w"] / s["ng"]) for s in STAGES] + [snap(s["bw"] / s["bng"]) for s in STAGES if "bw" in s]
    load = max(snap(s["rll"]) for s in STAGES) + 0.71
    gate_edge = snap(min(ROW_TOP - max(fingers), ROW_TOP + 0.5 - CONTACT_REACH / 2 - load))
    drain_y = gate_edge + CONTACT_REACH / 2
    string_top = gate_edge - 1.8
    jog_y = gate_edge - 1.15

    # place each column: input junction, gain device, load, bleed
    x, columns, blocked = 3.0, [], []
    for size in STAGES:
        finger = snap(size["w"] / size["ng"])
        gain = Mos(cell, "nmos", x + 1.0, gate_edge, size["w"], STAGE_L, size["ng"], gate=-1, dummies=DUMMIES,
                   bus=PTAP[0] - gate_edge - finger, split=True)
        gain.gate_to(x, high=5)
        column = dict(x_in=x, y_in=gain.gate_y, first=gain.drain_x[0] - 0.2)

        # stand the load on its drain, its upper end on the vdd rail
        x_load = gain.right + 0.8
        upper, lower = resistor(cell, "rppd", x_load, size["rlw"], size["rll"], drain_y + snap(size["rll"]) + 0.71)
        riser(cell, x_load + 0.02, x_load + size["rlw"] - 0.02, upper[0])
        cuts(cell, 1, x_load + size["rlw"] / 2, drain_y, columns=max(1, int((size["rlw"] - 0.3) / VIA_PITCH)))
        blocked.append((x_load - 0.6, x_load + size["rlw"] + 0.6))
        column.update(x_load=x_load, size=size)
        x = x_load + size["rlw"]

        # put the bleed beside the load in its own well, its gate strap out to the vb line
        if "bw" in size:
            finger = snap(size["bw"] / size["bng"])
            bleed = Mos(cell, "pmos", x + 1.2, gate_edge, size["bw"], STAGE_L, size["bng"], gate=-1,
                        bus=PTAP[0] - gate_edge - finger, split=True)
            riser(cell, bleed.source_x[0], bleed.source_x[1], bleed.source_reach - 0.3)
            pcell(cell, "ntap1", bleed.left, PTAP[0], w=f"{bleed.right - bleed.left:.3f}u", l="1u")
            rect(cell, "NWell", bleed.left - 0.31, gate_edge - 0.8, bleed.right + 0.31, PTAP[1] + 0.24)
            blocked.append((bleed.left - 1.0, bleed.right + 1.0))
            x_vb = bleed.right + 0.6
            bleed.gate_to(x_vb)
            line(cell, "Metal3", x_vb, bleed.gate_y, x_vb, 0)
            column["x_vb"] = x = x_vb
        x += 1.0
        column["last"] = x
        columns.append(column)

    # join each drain to its load, bleed and the next gate, and bring d3 out beside its load
    for column, after in zip(columns, columns[1:] + [None]):
        end = column["last"]
        rect(cell, "Metal2", column["first"], drain_y - 0.155, end + 0.15, drain_y + 0.155)
        if after:
            rect(cell, "Metal2", end - 0.15, after["y_in"], end + 0.15, drain_y + 0.155)
        else:
            vias(cell, end, drain_y, 2, 5)
            column["x_out"] = end
    width = columns[-1]["last"] + 1.0

    # hang each feedback string, rsil then rppd, from its load and end it at the f pin
    # The segments leave a gap under every Metal5 pin line, so no pin runs over a string.
    pins_x = [column["x_in"] for column in columns] + [columns[-1]["x_out"]]
    start, lowest = 0.0, 0.0
    for column in columns:
        size, x_load = column["size"], column["x_load"]
        string = [("rsil", size["rfw"], l) for l in segments(size["rfl"], False)]
        string += [("rppd", size["rpw"], l) for l in segments(size["rpl"], True)]
        x = start = max(x_load, start)
        ends = []
        for kind, w, l in string:
            for pin in sorted(pins_x):
                if x - 0.3 < pin < x + w + 0.3:
                    x = pin + 0.3
            ends.append((x, w) + resistor(cell, kind, x, w, l, string_top))
            x += w + 1.0
        start = x
        for j in range(len(ends) - 1):
            (xa, _, _, low_a), (xb, wb, _, low_b) = ends[j], ends[j + 1]
            ys = (max(low_a[0], low_b[0]), min(low_a[1], low_b[1])) if j % 2 == 0 else (string_top - 0.26, string_top)
            rect(cell, "Metal1", xa + 0.02, ys[0], xb + wb - 0.02, ys[1])
        x_head = ends[0][0] + 0.3
        if ends[0][0] == x_load:
            rect(cell, "Metal1", x_head - 0.28, string_top - 0.2, x_head + 0.28, drain_y)
        else:
            rect(cell, "Metal1", x_load + 0.02, jog_y - 0.15, x_load + 0.58, drain_y)
            rect(cell, "Metal2", x_load + 0.02, jog_y - 0.15, x_head + 0.28, jog_y + 0.15)
            cuts(cell, 1, x_load + 0.3, jog_y)
            cuts(cell, 1, x_head, jog_y)
            rect(cell, "Metal1", x_head - 0.28, string_top - 0.2, x_head + 0.28, jog_y + 0.15)
        x_f, w_f, _, f_end = ends[-1]
        column.update(x_f=x_f + w_f / 2, y_f=sum(f_end) / 2)
        vias(cell, column["x_f"], column["y_f"], 1, 5)
        lowest = min([lowest] + [end[3][0] for end in ends])
        width = max(width, start)
    edge = snap(lowest - 1.7)

    # run the pins out to the edge on Metal5
    for column in columns:
        line(cell, "Metal5", column["x_in"], edge, column["x_in"], column["y_in"], width=PIN_WIDTH)
        line(cell, "Metal5", column["x_f"], edge, column["x_f"], column["y_f"], width=PIN_WIDTH)
    x_out = columns[-1]["x_out"]
    line(cell, "Metal5", x_out, edge, x_out, drain_y, width=PIN_WIDTH)

    # shield inp and f1 with vss lines from the edge strap
    strap = edge + 0.8
    rect(cell, "Metal3", 0.5, strap - 0.3, width - 0.3, strap + 0.3)
    first = columns[0]
    for x, top in ((first["x_in"], gate_edge - 0.8), (first["x_f"], first["y_f"] + 0.5)):
        for side in (-1, 1):
            vias(cell, x + side * SHIELD, strap, 3, 5)
            line(cell, "Metal5", x + side * SHIELD, strap, x + side * SHIELD, top, width=PIN_WIDTH)

    # draw the rails and ties, the ptap broken under each load and each bleed's well
    rect(cell, "Metal2", 0, RAIL, width, 0)
    rect(cell, "Metal2", 0, PTAP[0] + 0.15, width, PTAP[1] - 0.15)
    left = 0.3
    for low, high in sorted(blocked) + [(width - 0.3, width)]:
        if high > left and low - left >= 1.0:
            pcell(cell, "ptap1", left, PTAP[0], w=f"{low - left:.3f}u", l="1u")
            for x in range(max(2, math.ceil(left + 0.6)), math.floor(low - 0.6) + 1, 2):
                cuts(cell, 1, x, sum(PTAP) / 2)
        left = max(left, high)
    vias(cell, 0.8, sum(PTAP) / 2, 1, 3)
    line(cell, "Metal3", 0.8, strap - 0.3, 0.8, 0, width=0.6)
    pins = dict(edge=edge, columns=columns, x_out=x_out)
    return cell, pins, width


def mim(cell, x, y, w, l, top_at, plate_at, island=2):
    """A cap_cmim with its MIM from x, y; the top plate reaches a via stack down to Metal<island> and the bottom
    plate one down to Metal2."""
    pcell(cell, "cmim", x, y, w=f"{w}u", l=f"{l}u")

    # top plate: TopMetal1 out to a Metal5 island
    xi, yi = top_at
    near_x, near_y = min(max(xi, x + 1), x + w - 1), min(max(yi, y + 1), y + l - 1)
    rect(cell, "TopMetal1", min(xi, near_x) - 0.82, yi - 0.82, max(xi, near_x) + 0.82, yi + 0.82)
    rect(cell, "TopMetal1", near_x - 0.82, min(yi, near_y) - 0.82, near_x + 0.82, max(yi, near_y) + 0.82)
    rect(cell, "TopVia1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
    rect(cell, "Metal5", xi - 0.8, yi - 0.8, xi + 0.8, yi + 0.8)
    vias(cell, xi, yi, island, 5)

    # bottom plate: Metal5 out to a via stack
    xp, yp = plate_at
    near_x, near_y = min(max(xp, x), x + w), min(max(yp, y), y + l)
    rect(cell, "Metal5", min(xp, near_x) - 0.5, yp - 0.5, max(xp, near_x) + 0.5, yp + 0.5)
    rect(cell, "Metal5", near_x - 0.5, min(yp, near_y) - 0.5, near_x + 0.5, max(yp, near_y) + 0.5)
    vias(cell, xp, yp, 2, 5, columns=2, rows=2)


def bias():
    """The constant-gm bias: PMOS above the axis, NMOS below, each net on one track per side."""
    cell = layout.create_cell("seitia_bias")
    lower = ["vbn", "vref", "vpgo", "n2", "da", "ns", "otail", "sense", "vpg"]
    upper = ["vpg", "sense", "da", "n2", "vbn", "vref", "vpgo", "vss"]
    crossing = [net for net in upper if net in lower or net == "vss"]
    x_cross = {net: 1.0 + i * 0.9 for i, net in enumerate(crossing)}
    drops = {("lower", net): [] for net in lower} | {("upper", net): [] for net in upper}
    row_start = x_cross[crossing[-1]] + 1.8

    # place each row, its gates at the left and its drains in the middle
    reach, ends = {}, {}
    for side, kind, y, gate in (("lower", "nmos", ROW_TOP, -1), ("upper", "pmos", TIE[1] + 0.8, 1)):
        x, reach[side] = row_start, 0
        for model, w, l, fingers, drain, gate_net, source in BIAS_MOS.values():
            if model != kind:
                continue
            finger = snap(w / fingers)
            device = Mos(cell, kind, x + 0.8, y - finger if gate < 0 else y, w, l, fingers, gate=gate,
                         bus=0.3 if source not in ("vss", "vdd") else 0.7)
            device.gate_to(x)
            x_drain = snap(sum(device.drain_x) / 2)
            device.drain_to(x_drain)
            drops[(side, gate_net)].append((x, device.gate_y))
            drops[(side, drain)].append((x_drain, device.drain_y))
            x = device.right + 0.6
            if source not in ("vss", "vdd"):
                device.source_to(x)
                drops[(side, source)].append((x, device.source_y))
            reach[side] = min(reach[side], device.gate_y - 0.15) if gate < 0 else max(reach[side], device.gate_y + 0.15)
            x += 1.0
        ends[side] = x
    upper_end = ends["upper"]

    # hang the reference resistor from the vss strip, rppd beside rhigh, their lower ends level and joined
    x = ends["lower"]
    top_end, low_end = resistor(cell, "rppd", x, *BIAS_RB, top=ROW_TOP + 0.25)
    rect(cell, "Metal1", x + 0.02, top_end[0], x + BIAS_RB[0] - 0.02, PTAP[0] + 0.3)
    x_high = x + BIAS_RB[0] + 1.0
    high_end, joint = resistor(cell, "rhigh", x_high, *BIAS_RH, top=low_end[0] + 0.82 + snap(BIAS_RH[1]))
    rect(cell, "Metal1", x + 0.02, joint[0], x_high + BIAS_RH[0] - 0.02, min(joint[1], low_end[1]))
    vias(cell, x_high + BIAS_RH[0] / 2, sum(high_end) / 2, 1, 3)
    drops[("lower", "ns")].append((x_high + BIAS_RH[0] / 2, sum(high_end) / 2))
    reach["lower"] = min(reach["lower"], low_end[0], joint[0])
    rows_end = max(x_high + BIAS_RH[0] + 1.0, upper_end)

    # place the caps over the rows and beside them, each landing on a track or a rail
    track = {(side, net): snap(reach[side] + (i * 0.8 + 0.9) * (1 if side == "upper" else -1))
             for side, nets in (("lower", lower), ("upper", upper)) for i, net in enumerate(nets)}
    for net in crossing:
        drops[("upper", net)].append((x_cross[net], track[("upper", net)]))
        low = track[("lower", net)] if net in lower else sum(PTAP) / 2
        if net in lower:
            drops[("lower", net)].append((x_cross[net], low))
        line(cell, "Metal3", x_cross[net], low, x_cross[net], track[("upper", net)])
    vias(cell, x_cross["vss"], sum(PTAP) / 2, 1, 3)
    w, l, net, _ = BIAS_CAPS["XC1"]
    island = rows_end + 3.6
    mim(cell, rows_end - w, -l / 2, w, l, (island, track[("lower", net)]), (rows_end + 1.5, sum(PTAP) / 2))
    drops[("lower", net)].append((island, None))
    x = island + 7.0
    w, l, net, plate = BIAS_CAPS["XC2"]
    mim(cell, x, 3.0, w, l, (x - 3.6, track[("upper", net)]), (x - 1.5, track[("upper", plate)]))
    drops[("upper", net)].append((x - 3.6, None))
    drops[("upper", plate)].append((x - 1.5, None))
    w, l, net, _ = BIAS_CAPS["XCc"]
    mim(cell, x, -3.0 - l, w, l, (x - 3.6, track[("lower", net)]), (x - 1.5, 0))
    drops[("lower", net)].append((x - 3.6, None))
    width = x + max(BIAS_CAPS["XC2"][0], w) + 1.0

    # draw the tracks and the drops that reach them
    for key, places in drops.items():
        y = track[key]
        line(cell, "Metal2", min(x for x, _ in places) - 0.2, y, max(x for x, _ in places) + 0.2, y)
        for x, start in places:
            if start is not None:
                vias(cell, x, y, 2, 3)
            if start not in (None, y):
                line(cell, "Metal3", x, y, x, start)

    # draw the rails and ties
    p_start = row_start - 0.6
    rect(cell, "Metal2", 0, RAIL, width, -RAIL)
    pcell(cell, "ptap1", 0.3, PTAP[0], w=f"{width - 0.5:.3f}u", l="1u")
    rect(cell, "Metal2", 0, PTAP[0] + 0.15, width, PTAP[1] - 0.15)
    pcell(cell, "ntap1", p_start, TIE[0], w=f"{upper_end - p_start:.3f}u", l="1u")
    rect(cell, "NWell", p_start - 0.4, TIE[0] - 0.4, upper_end + 0.4, reach["upper"] + 0.3)
    rect(cell, "Metal1", p_start, -RAIL - 0.5, upper_end, TIE[0] + 0.2)
    for x in range(int(p_start) + 1, int(width) - 1, 2):
        cuts(cell, 1, x, sum(PTAP) / 2)
        if p_start + 0.5 < x < upper_end - 0.5:
            cuts(cell, 1, x, -RAIL - 0.25)
    return cell, {net: (x_cross[net], track[("lower", net)]) for net in ("vbn", "vref", "vpgo", "vpg")}



# Core: the main chain, its mirror image and the bias at the end of the axis
print("seitia_core: drawing the chains")
top = layout.create_cell("seitia_core")
main, pins, chain_width = chain()
top.insert(db.DCellInstArray(main.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(main.cell_index(), db.DTrans(db.DTrans.M0)))
print("seitia_core: drawing the bias")
reference, bias_pins = bias()
top.insert(db.DCellInstArray(reference.cell_index(), db.DTrans(chain_width, 0)))

# place the replica's dummy input cap left of its first stage, its plate on the edge strap
edge, columns = pins["edge"], pins["columns"]
w, l = DUMMY_CAP
strap_y = -edge - 0.8
cap_y = strap_y - 2.0 - l
rect(top, "Metal3", -w / 2 - 2.5, strap_y - 0.3, 0.8, strap_y + 0.3)
mim(top, -w - 2.0, cap_y, w, l, (columns[0]["x_in"], cap_y + l / 2), (-w / 2 - 2.0, strap_y), island=5)

# label every port on metal
for sign, side, first in ((1, "m", "inp"), (-1, "r", "inr")):
    inputs = [first, "d1" + side, "d2" + side]
    for number, column in enumerate(columns, 1):
        label(top, inputs[number - 1], "Metal5", column["x_in"], sign * (edge + 0.2))
        label(top, f"f{number}{side}", "Metal5", column["x_f"], sign * (edge + 0.2))
    label(top, "d3" + side, "Metal5", pins["x_out"], sign * (edge + 0.2))
for number, column in enumerate(columns, 1):
    if "x_vb" in column:
        label(top, f"vb{number}", "Metal3", column["x_vb"], 0)
for net, (x, y) in bias_pins.items():
    label(top, net, "Metal2", chain_width + x, y)
label(top, "vdd", "Metal2", 1.0, RAIL / 2)
label(top, "vss", "Metal2", 1.0, sum(PTAP) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"seitia_core: {box.width():.1f} um by {box.height():.1f} um, written to {OUT}")
