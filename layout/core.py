# ----------------------------------------------------------------------------
# layout/core.py
# Drawing of the core: switch, tail, divider, replicas
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- device sizes

SWITCH_FINGER_W = 13.0      # XM1, XM2
SWITCH_FINGERS  = 40
SWITCH_L        = 0.2
REPLICA_FINGERS = 2         # XMR, XMB, fingers of SWITCH_FINGER_W
OFF_FINGERS     = 4         # XMRO, XMBO, twice the replica unit
TAIL_UNITS      = 20        # XT1 to XT20, besides XTR and XTB
TAIL_FINGER_W   = 35.0
TAIL_FINGERS    = 2
TAIL_L          = 0.35
TAIL_DUMMIES    = 1         # at each end of each tail half
RES_W           = 0.69      # XRT*, XRB*
RES_TOP_L       = 7.97
RES_BOTTOM_L    = 80.63
CAP_SIDE        = 5.5       # XCB*, square

# ---------------------------------------------------------------- drawing

GDS_OUT        = Path("build/layout/core.gds")
PNG_OUT        = Path("doc/core_layout.png")
PNG_SIZE       = 640
LYP            = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

DRAIN_SD       = 0.42           # switch drain strip, narrow for low drain capacitance
SOURCE_SD      = 0.50
STRIP_M1       = 0.30           # met1 on every strip, 400 uA at most
LI_INSET       = 0.08           # li kept off the gates beside a strip
TAIL_DRAIN_SD  = 0.29           # node A, as narrow as its contacts allow
TAIL_SOURCE_SD = 0.81           # sets the unit pitch of 1.8 for two resistors
TAP_SPACE      = 0.55           # tail diffusion to a tap column
TAP_W          = 0.5
RES_SEP        = 0.9            # resistor pitch
RES_SPACE      = 0.21           # between resistor bodies (poly.2)
A_BAR          = 2.4            # height of the A bar between the rows
OUT_BUS        = 2.5            # OUT and OUTB buses, each at one end of the switch fingers
VSS_BUS        = 4.0
ROW_GAP        = 0.4            # diffusion edge to the A bar
BAR_LOW        = 0.15           # diffusion edge to a gate bar
BAR_HIGH       = 0.62
RES_DROP       = 2.2            # tail diffusion to the top of the resistors, room for straps and jogs
CAP_DROP       = 3.0            # top of the resistors to the first capacitor row
CAP_SPACE      = 0.84
CAP_ROWS       = 5              # main capacitors of one side, rows of a block
CAP_ROW_SPACE  = 1.24           # row gap, see capacitors()
PLATE_GAP      = 1.3            # between bottom plates of different nets
A_LINE         = 0.4            # met4 lines of A, AR and AB through the divider
SPLIT_GAP      = 1.0            # switch halves to the replica switches
VH_GAP         = 1.4            # between the replica switches, room for the VH contact
RING_GAP       = 1.5
RING_W         = 0.5
GRID           = 5              # nm

LAYERS = {
    "diff":    (65, 20), "tap":  (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc":  (95, 20), "nsdm": (93, 44), "psdm":  (94, 20),
    "lvtn":    (125, 44), "rpm": (86, 20), "li":   (67, 20), "mcon":  (67, 44),
    "met1":    (68, 20), "via1": (68, 44), "met2": (69, 20), "via2":  (69, 44),
    "met3":    (70, 20), "via3": (70, 44), "met4": (71, 20), "capm":  (89, 44),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and space
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2":  (0.20, 0.20), "via3": (0.20, 0.20),
}
# metal, the via above it, enclosure of vias
STACK = [("met1", "via1", 0.085), ("met2", "via2", 0.085), ("met3", "via3", 0.09), ("met4", None, 0.09)]


# ---------------------------------------------------------------- shapes

def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.labels = {key: self.layout.layer(*pair) for key, pair in LABEL_LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def cuts(self, layer, x0, y0, x1, y1, rows=None, columns=None):
        size, space = CUTS[layer]
        pitch = size + space
        across = columns or max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        along = rows or max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (across - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (along - 1) * pitch - size) / 2
        for i in range(across):
            for j in range(along):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def stack(self, x, y, low, high, columns=1, rows=1):
        """Via stack centred at (x, y) from metal low up to metal high."""
        names = [entry[0] for entry in STACK]
        for metal, via, margin in STACK[names.index(low):names.index(high)]:
            size, space = CUTS[via]
            half_x = (columns * size + (columns - 1) * space) / 2
            half_y = (rows * size + (rows - 1) * space) / 2
            # Met3 pads are grown to 0.5 um square to meet met3's minimum area.
            grow = max(margin, 0.25 - half_x) if metal == "met3" else margin
            self.rect(metal, x - half_x - grow, y - half_y - grow, x + half_x + grow, y + half_y + grow)
            self.cuts(via, x - half_x, y - half_y, x + half_x, y + half_y, rows, columns)
            upper = STACK[names.index(metal) + 1]
            grow = max(upper[2], 0.25 - half_x) if upper[0] == "met3" else upper[2]
            self.rect(upper[0], x - half_x - grow, y - half_y - grow, x + half_x + grow, y + half_y + grow)


# ---------------------------------------------------------------- transistor rows

def row(islands, gate_l, gap):
    """Lay islands of strips and gates left to right, centred on x = 0."""
    placed, x = [], 0.0
    for number, island in enumerate(islands):
        if number:
            x += gap[number - 1] if isinstance(gap, list) else gap
        start = x
        items = []
        for kind, width, net in island:
            size = gate_l if kind == "gate" else width
            items.append({"kind": kind, "x0": x, "x1": x + size, "net": net})
            x += size
        placed.append({"x0": start, "x1": x, "items": items})
    shift = -x / 2
    for island in placed:
        island["x0"] += shift
        island["x1"] += shift
        for item in island["items"]:
            item["x0"] += shift
            item["x1"] += shift
    return placed


def unit(drain, gate, source, fingers, drain_sd, source_sd, first=True):
    """One unit of fingers around its own drains, sources at both ends."""
    strips = [("strip", source_sd, source)] if first else []
    for finger in range(fingers):
        strips.append(("gate", None, gate))
        if finger % 2 == 0:
            strips.append(("strip", drain_sd, drain))
        else:
            strips.append(("strip", source_sd, source))
    return strips


def diffusion(sheet, islands, y0, y1, gate_top, gate_bottom, apart=False):
    """Diffusion and gates, with implants over all islands or over each island apart."""
    for island in islands:
        sheet.rect("diff", island["x0"], y0, island["x1"], y1)
        for item in island["items"]:
            if item["kind"] == "gate":
                sheet.rect("poly", item["x0"], gate_bottom, item["x1"], gate_top)
    spans = [(island["x0"], island["x1"]) for island in islands]
    if not apart:
        spans = [(spans[0][0], spans[-1][1])]
    for x0, x1 in spans:
        sheet.rect("nsdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        sheet.rect("lvtn", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def strip_contacts(sheet, item, y0, y1):
    """Licon, li and mcon columns over one strip. Gives its centre and met1 width."""
    middle = (item["x0"] + item["x1"]) / 2
    width = item["x1"] - item["x0"]
    low, high = min(y0, y1), max(y0, y1)
    half = max(0.085, min(0.165, width / 2 - LI_INSET))
    sheet.cuts("licon", middle - 0.085, low + 0.1, middle + 0.085, high - 0.1, columns=1)
    sheet.rect("li", middle - half, low + 0.02, middle + half, high - 0.02)
    sheet.cuts("mcon", middle - 0.085, low + 0.1, middle + 0.085, high - 0.1, columns=1)
    return middle, STRIP_M1


def strip_metal(sheet, middle, width, y0, y1):
    sheet.rect("met1", middle - width / 2, y0, middle + width / 2, y1)


def via_pad(sheet, x, y, reach):
    """Met1 pad on a gate contact, widened for a via1, and met2 from it to reach."""
    sheet.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.24)
    sheet.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.rect("met2", x - 0.16, min(y - 0.16, reach), x + 0.16, max(y + 0.16, reach))


def tap(sheet, x0, y0, x1, y1, start, end, metal=False):
    """P+ tap with contacts from start to end along its length, li over it, met1 if asked."""
    sheet.rect("tap", x0, y0, x1, y1)
    sheet.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.rect("li", x0, y0, x1, y1)
    inset = 0.165
    if x1 - x0 > y1 - y0:
        box = (start, y0 + inset, end, y1 - inset)
    else:
        box = (x0 + inset, start, x1 - inset, end)
    sheet.cuts("licon", *box)
    if metal:
        sheet.rect("met1", x0, y0, x1, y1)
        sheet.cuts("mcon", *box)


def gate_contact(sheet, x, y):
    """Poly contact centred at (x, y), up to a met1 pad."""
    sheet.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    sheet.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# ---------------------------------------------------------------- switch row

def switch_row(sheet, y0):
    width = SWITCH_FINGER_W
    units = SWITCH_FINGERS // 2
    order = ["OUT" if number % 2 == 0 else "OUTB" for number in range(units)]
    halves = [order, order[::-1]]

    def half(drains):
        strips = []
        for number, drain in enumerate(drains):
            gate = "GP" if drain == "OUT" else "GN"
            strips += unit(drain, gate, "A", 2, DRAIN_SD, SOURCE_SD, first=number == 0)
        return strips

    # each replica with its off partner on the outer side, sharing a source
    replica_r = (unit("OUTB", "VL", "AR", OFF_FINGERS, DRAIN_SD, SOURCE_SD)
                 + unit("SNS", "VH", "AR", REPLICA_FINGERS, DRAIN_SD, SOURCE_SD, first=False))
    replica_b = (unit("XREF", "VH", "AB", REPLICA_FINGERS, DRAIN_SD, SOURCE_SD)
                 + unit("OUTB", "VL", "AB", OFF_FINGERS, DRAIN_SD, SOURCE_SD, first=False))
    gaps = [SPLIT_GAP, VH_GAP, SPLIT_GAP]
    islands = row([half(halves[0]), replica_r, replica_b, half(halves[1])], SWITCH_L, gaps)
    y1 = y0 + width
    bar0, bar1 = y1 + BAR_LOW, y1 + BAR_HIGH
    diffusion(sheet, islands, y0, y1, bar1, y0 - 0.13)

    # bus heights over the diffusion
    lower = (y0 + 0.2, y0 + 0.2 + OUT_BUS)
    upper = (y1 - 0.2 - OUT_BUS, y1 - 0.2)
    pad_y = (bar0 + bar1) / 2
    tie = (y0 + width / 2 - 0.5, y0 + width / 2 + 0.5)
    gp = (y1 + 0.9, y1 + 1.6)
    gn = (y1 + 1.9, y1 + 2.6)
    vl = (y1 + 2.9, y1 + 3.4)
    top = y1 + 3.4
    a_top = y0 - ROW_GAP
    inner = {"AR": islands[1]["items"][-1], "AB": islands[2]["items"][0]}

    # strips and their buses. Only the inner source of each replica island
    # reaches down to its own segment of the A bar. The others join it in met2
    # on the tie, clear of the off partner's OUTB pad.
    for island in islands:
        for item in island["items"]:
            if item["kind"] != "strip":
                continue
            middle, metal = strip_contacts(sheet, item, y0, y1)
            net = item["net"]
            if net in ("A", "AR", "AB"):
                reach = a_top - 0.2 if net == "A" or item is inner.get(net) else y0 + 0.02
                strip_metal(sheet, middle, metal, reach, y1 - 0.02)
                if net != "A":
                    sheet.cuts("via1", middle - 0.075, tie[0] + 0.1, middle + 0.075, tie[1] - 0.1, columns=1)
            else:
                strip_metal(sheet, middle, metal, y0 + 0.02, y1 - 0.02)
                span = upper if net in ("OUT", "SNS", "XREF") else lower
                sheet.cuts("via1", middle - 0.075, span[0] + 0.1, middle + 0.075, span[1] - 0.1, columns=1)
                if net == "OUTB" and island in islands[1:3]:
                    sheet.rect("met2", item["x0"], lower[0], item["x1"], lower[1])
                    sheet.cuts("via2", middle - 0.1, lower[0] + 0.1, middle + 0.1, lower[1] - 0.1, columns=1)
                if net in ("SNS", "XREF"):
                    sheet.rect("met2", middle - 0.15, upper[0], middle + 0.15, top)
                    sheet.label("met2", net, middle, top - 0.2)

    # output buses, met2 in each half, met3 across
    left, right = islands[0], islands[3]
    for net, span in (("OUT", upper), ("OUTB", lower)):
        for island in (left, right):
            sheet.rect("met2", island["x0"], span[0], island["x1"], span[1])
            sheet.cuts("via2", island["x0"] + 0.1, span[0] + 0.1, island["x1"] - 0.1, span[1] - 0.1)
        sheet.rect("met3", left["x0"], span[0], right["x1"], span[1])
        sheet.label("met3", net, left["x0"] + 0.5, (span[0] + span[1]) / 2)

    # replica sources joined in met2
    for island in islands[1:3]:
        sheet.rect("met2", island["x0"], tie[0], island["x1"], tie[1])

    # gate bars and pads
    sheet.rect("npc", islands[0]["x0"], pad_y - 0.185, islands[-1]["x1"], pad_y + 0.185)
    for island in (left, right):
        items = island["items"]
        for first in range(1, len(items) - 1, 4):
            gate = items[first]
            x0, x1 = gate["x0"], items[first + 2]["x1"]
            middle = (x0 + x1) / 2
            sheet.rect("poly", x0, bar0, x1, bar1)
            gate_contact(sheet, middle, pad_y)
            if gate["net"] == "GP":
                sheet.rect("met1", middle - 0.145, pad_y, middle + 0.145, gp[0] + 0.1)
            else:
                via_pad(sheet, middle, pad_y, gn[1] - 0.05)
                sheet.cuts("via1", middle - 0.075, gn[0] + 0.15, middle + 0.075, gn[1] - 0.15, columns=1)
    x0, x1 = left["x0"], right["x1"]
    sheet.rect("met1", x0, gp[0], x1, gp[1])
    sheet.rect("met1", x0, gn[0], x1, gn[1])
    sheet.label("met1", "GP", x0 + 0.5, sum(gp) / 2)
    sheet.label("met1", "GN", x0 + 0.5, sum(gn) / 2)

    # replica gates, one bar across both units
    first, last = 1 + 2 * OFF_FINGERS, 2 * REPLICA_FINGERS - 1
    sheet.rect("poly", islands[1]["items"][first]["x0"], bar0, islands[2]["items"][last]["x1"], bar1)
    middle = (islands[1]["x1"] + islands[2]["x0"]) / 2
    gate_contact(sheet, middle, pad_y)
    via_pad(sheet, middle, pad_y, top)
    sheet.label("met2", "VH", middle, top - 0.2)

    # off partners' gates, each its own bar, joined on the VL line in met1
    pads = []
    for island, first in ((islands[1], 1), (islands[2], 1 + 2 * REPLICA_FINGERS)):
        gates = island["items"][first:first + 2 * OFF_FINGERS - 1]
        middle = (gates[0]["x0"] + gates[-1]["x1"]) / 2
        sheet.rect("poly", gates[0]["x0"], bar0, gates[-1]["x1"], bar1)
        gate_contact(sheet, middle, pad_y)
        via_pad(sheet, middle, pad_y, vl[1] - 0.05)
        sheet.cuts("via1", middle - 0.075, vl[0] + 0.1, middle + 0.075, vl[1] - 0.1, columns=1)
        pads.append(middle)
    sheet.rect("met1", pads[0] - 0.16, vl[0], pads[1] + 0.16, vl[1])
    sheet.label("met1", "VL", pads[0] + 0.5, sum(vl) / 2)
    return islands, inner


# ---------------------------------------------------------------- tail row

def tail_row(sheet, y1):
    half = TAIL_UNITS // 2
    dummies = ["dummy"] * TAIL_DUMMIES
    sides = [dummies + ["main"] * half + ["R"] + dummies, dummies + ["B"] + ["main"] * half + dummies]
    nets = {"dummy": ("VSS", "VSS"), "main": ("A", "TG"), "R": ("AR", "TGR"), "B": ("AB", "TGB")}
    lists = []
    for roles in sides:
        strips = []
        for number, role in enumerate(roles):
            drain, gate = nets[role]
            strips += unit(drain, gate, "VSS", TAIL_FINGERS, TAIL_DRAIN_SD, TAIL_SOURCE_SD, first=number == 0)
        lists.append(strips)
    islands = row(lists, TAIL_L, 2 * TAP_SPACE + TAP_W)
    y0 = y1 - TAIL_FINGER_W
    bar0, bar1 = y0 - BAR_HIGH, y0 - BAR_LOW
    pad_y = (bar0 + bar1) / 2
    diffusion(sheet, islands, y0, y1, y1 + 0.13, bar0, apart=True)
    vss = (y0 + 1.6, y0 + 1.6 + VSS_BUS)
    a_bottom = y1 + ROW_GAP

    # tap columns at the centre and both ends. Taps above and below a 35 um
    # finger cannot reach its middle within 15 um, and these columns reach the
    # whole tail and the switch row.
    edges = [islands[0]["x0"] - TAP_SPACE - TAP_W, islands[0]["x1"] + TAP_SPACE, islands[1]["x1"] + TAP_SPACE]
    for x in edges:
        tap(sheet, x, y0, x + TAP_W, y1, y0 + 0.2, y1 - 0.2)

    # units, their drains and gate groups
    units, items = [], []
    for island, roles in zip(islands, sides):
        for number, role in enumerate(roles):
            first = 1 + number * 2 * TAIL_FINGERS
            fingers = island["items"][first:first + 2 * TAIL_FINGERS - 1]
            middle = (fingers[0]["x0"] + fingers[-1]["x1"]) / 2
            units.append({"role": role, "x0": fingers[0]["x0"], "x1": fingers[-1]["x1"], "x": middle,
                          "gate": nets[role][1]})
        items += island["items"]

    # strips
    found = {}
    for item in items:
        if item["kind"] != "strip":
            continue
        middle, metal = strip_contacts(sheet, item, y0, y1)
        if item["net"] != "VSS":
            found.setdefault(item["net"], []).append(item)
            strip_metal(sheet, middle, metal, y0 + 0.02, a_bottom + 0.2)
        else:
            strip_metal(sheet, middle, metal, y0 + 0.02, y1 - 0.02)
            sheet.cuts("via1", middle - 0.075, vss[0] + 0.1, middle + 0.075, vss[1] - 0.1, columns=1)
            sheet.rect("met2", middle - 0.15, vss[0], middle + 0.15, vss[1])
            sheet.cuts("via2", middle - 0.1, vss[0] + 0.1, middle + 0.1, vss[1] - 0.1, columns=1)

    # gate bars, one per group of equal gates
    groups = []
    for entry in units:
        if groups and groups[-1]["gate"] == entry["gate"] and entry["role"] == "main" == groups[-1]["role"]:
            groups[-1]["x1"] = entry["x1"]
            groups[-1]["units"].append(entry)
        else:
            groups.append({"gate": entry["gate"], "role": entry["role"], "x0": entry["x0"], "x1": entry["x1"],
                           "units": [entry]})
    sheet.rect("npc", islands[0]["x0"], pad_y - 0.185, islands[-1]["x1"], pad_y + 0.185)
    for group in groups:
        sheet.rect("poly", group["x0"], bar0, group["x1"], bar1)
        for entry in group["units"]:
            gate_contact(sheet, entry["x"], pad_y)
        if group["role"] == "dummy":
            x = group["units"][0]["x"]
            via_pad(sheet, x, pad_y, vss[1])
        else:
            sheet.rect("met1", group["x0"], y0 - 1.2, group["x1"], bar1 - 0.09)
            group["strap"] = (group["x0"], group["x1"])
    return units, groups, found, y0, vss


# ---------------------------------------------------------------- divider

def resistor(sheet, x, top, length):
    """One res_high_po, contacts at both heads, met1 over each head."""
    head = 2.0 + 0.08
    bottom = top - length - 2 * head
    half = RES_W / 2
    sheet.rect("poly", x - half, bottom, x + half, top)
    sheet.rect("polyres", x - half, bottom + head, x + half, top - head)
    for edge in (top - 0.08, bottom + 0.08 + 2.0):
        sheet.rect("licon", x - 0.095, edge - 2.0, x + 0.095, edge)
        sheet.rect("li", x - half, edge - 2.08, x + half, edge + 0.08)
        sheet.cuts("mcon", x - 0.085, edge - 2.0, x + 0.085, edge, columns=1)
        sheet.rect("met1", x - half, edge - 2.08, x + half, edge + 0.08)
    return bottom


def divider(sheet, units, groups, tail_bottom):
    """Both resistors of every unit in one array of even pitch, in the units' order.

    The tail's tap column and dummies at the centre are left out of the array,
    so that the replicas' resistors keep neighbours on both sides. Every unit's
    resistors then sit 3 um nearer the centre than its tail unit.
    """
    top = tail_bottom - RES_DROP
    chosen = [entry for entry in units if entry["role"] != "dummy"]
    heads = []
    for number, entry in enumerate(chosen):
        x = (number - (len(chosen) - 1) / 2) * 2 * RES_SEP
        side = -1 if x < 0 else 1
        upper_x = x - side * RES_SEP / 2
        lower_x = x + side * RES_SEP / 2
        upper_bottom = resistor(sheet, upper_x, top, RES_TOP_L)
        lower_bottom = resistor(sheet, lower_x, top, RES_BOTTOM_L)
        heads.append({"unit": entry, "side": side, "upper": upper_x, "lower": lower_x,
                      "upper_bottom": upper_bottom, "lower_bottom": lower_bottom})

    # upper heads to the gate straps. A main side's heads share a bar and rise
    # where its strap is above them; a replica's rise to a jog over to its own.
    half = RES_W / 2
    strap_low = tail_bottom - 1.2
    for group in groups:
        if group["role"] == "dummy":
            continue
        side = -1 if group["x0"] < 0 else 1
        own = [head for head in heads if head["unit"] in group["units"] or
               (group["role"] == "main" and head["unit"]["role"] == "main" and head["side"] == side)]
        xs = [x for head in own for x in (head["upper"], head["lower"])]
        x0, x1 = group["strap"]
        if group["role"] == "main":
            sheet.rect("met1", min(xs) - half, top - 0.3, max(xs) + half, top + 0.15)
            for x in xs:
                if x0 <= x - half and x + half <= x1:
                    sheet.rect("met1", x - half, top, x + half, strap_low + 0.1)
        else:
            jog = strap_low - 0.45
            for x in xs:
                sheet.rect("met1", x - half, top, x + half, jog)
            sheet.rect("met1", min(xs + [x0]) - half, jog, max(xs + [x1]) + half, strap_low + 0.1)

    # implants over the whole array
    every = [x for head in heads for x in (head["upper"], head["lower"])]
    x0, x1 = min(every) - RES_W / 2, max(every) + RES_W / 2
    y0 = heads[0]["lower_bottom"]
    sheet.rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, top + 0.2)
    sheet.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, top + 0.11)
    sheet.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, top + 0.095)

    # VGT along the top resistors' lower heads
    vgt_y = heads[0]["upper_bottom"]
    sheet.rect("met1", x0, vgt_y - 1.0, x1, vgt_y + 0.1)
    sheet.label("met1", "VGT", x0 + 0.5, vgt_y - 0.5)

    # A, AR and AB along the bottom resistors' lower heads
    bottoms = {}
    for net, role in (("A", "main"), ("AR", "R"), ("AB", "B")):
        for side in (-1, 1):
            xs = [head["lower"] for head in heads if head["unit"]["role"] == role and head["side"] == side]
            if not xs:
                continue
            bottoms[(net, side)] = (min(xs) - RES_W / 2, max(xs) + RES_W / 2)
    return top, heads, bottoms


def capacitors(sheet, heads, top):
    """Speed-up capacitors in a block each side, the replicas' at the centre of the upper row."""
    pitch = CAP_SIDE + CAP_SPACE
    across = PLATE_GAP + 0.28
    columns = TAIL_UNITS // 2 // CAP_ROWS
    row_top = [top - CAP_DROP - line * (CAP_SIDE + CAP_ROW_SPACE) for line in range(CAP_ROWS)]
    replica_edge = across / 2
    block_edge = replica_edge + CAP_SIDE + across
    squares, plates = [], {}
    for side in (-1, 1):
        xs = [side * (block_edge + k * pitch) for k in range(columns)]
        spans = [(min(x, x + side * CAP_SIDE), max(x, x + side * CAP_SIDE)) for x in xs]
        for y1 in row_top:
            for span in spans:
                squares.append(("A", span, y1))
        plates[("TG", side)] = (min(s[0] for s in spans) - 0.14, max(s[1] for s in spans) + 0.14,
                                row_top[-1] - CAP_SIDE - 0.14, row_top[0] + 0.14)
        top_net, bottom_net = ("AR", "TGR") if side < 0 else ("AB", "TGB")
        span = (min(side * replica_edge, side * (replica_edge + CAP_SIDE)),
                max(side * replica_edge, side * (replica_edge + CAP_SIDE)))
        squares.append((top_net, span, row_top[0]))
        plates[(bottom_net, side)] = (span[0] - 0.14, span[1] + 0.14, row_top[0] - CAP_SIDE - 0.14, row_top[0] + 0.14)

    # capm squares with their top-plate vias
    for net, (x0, x1), y1 in squares:
        sheet.rect("capm", x0, y1 - CAP_SIDE, x1, y1)
        sheet.cuts("via3", x0 + 0.25, y1 - CAP_SIDE + 0.25, x1 - 0.25, y1 - 0.25)
        sheet.rect("met4", x0, y1 - CAP_SIDE, x1, y1)

    # bottom plates, each tabbed up over resistor heads of its own net. The plates
    # carry TG, TGR and TGB, so their substrate capacitance lands on the tail
    # gate and node A keeps only the top plates.
    head_y = top - 1.08
    for (net, side), (x0, x1, y0, y1) in plates.items():
        sheet.rect("met3", x0, y0, x1, y1)
        if net == "TG":
            chosen = [head["upper"] for head in heads
                      if head["unit"]["role"] == "main" and x0 + 0.4 < head["upper"] < x1 - 0.4]
        else:
            role = "R" if side < 0 else "B"
            chosen = [head["lower"] for head in heads if head["unit"]["role"] == role]
        sheet.rect("met3", min(chosen) - 0.3, y1, max(chosen) + 0.3, top - 0.6)
        for x in chosen:
            sheet.stack(x, head_y, "met1", "met3")

    # the two main plates joined under the replicas
    left, right = plates[("TG", -1)], plates[("TG", 1)]
    sheet.rect("met3", left[1] - 0.1, left[2], right[0] + 0.1, left[2] + 1.0)

    # A top plates joined per row and block. The 5.5 um plates are large metal4,
    # and a row gap of 0.84 um would leave the two 0.4 um halos on the A line
    # 0.04 um apart (met4.5a), so the rows are 1.24 um apart.
    for side in (-1, 1):
        x0, x1 = plates[("TG", side)][0] + 0.14, plates[("TG", side)][1] - 0.14
        for y1 in row_top:
            sheet.rect("met4", x0, y1 - CAP_SIDE, x1, y1)
    return plates


# ---------------------------------------------------------------- assembly

def draw():
    if SWITCH_FINGERS % 4 or TAIL_UNITS % 4 or TAIL_FINGERS % 2:
        raise SystemExit("the switch fingers and tail units must come in fours, the tail fingers in pairs")
    if TAIL_UNITS // 2 % CAP_ROWS:
        raise SystemExit("the capacitor rows must divide each side's capacitors evenly")
    pitch = TAIL_FINGERS * TAIL_L + TAIL_DRAIN_SD + TAIL_SOURCE_SD
    if pitch < 2 * RES_SEP - 1e-6 or RES_SEP - RES_W < RES_SPACE - 1e-6:
        raise SystemExit("a tail unit is narrower than the two resistors drawn under it")
    sheet = Sheet("core")
    switch, switch_inner = switch_row(sheet, 0.0)
    a_top = -ROW_GAP
    a_low = a_top - A_BAR
    tail_top = a_low - ROW_GAP
    units, groups, tail_found, tail_bottom, vss = tail_row(sheet, tail_top)

    # A bar and the replica sources between the rows
    reach = {}
    for net in ("AR", "AB"):
        strips = [switch_inner[net]] + tail_found[net]
        x0 = min(item["x0"] for item in strips)
        x1 = max(item["x1"] for item in strips)
        reach[net] = (x0, x1)
        sheet.rect("met1", x0, a_low, x1, a_top)
        sheet.label("met1", net, (x0 + x1) / 2, a_top - 0.3)
    switch_x0, switch_x1 = switch[0]["x0"], switch[-1]["x1"]
    left_end = reach["AR"][0] - 0.4
    right_start = reach["AB"][1] + 0.4
    sheet.rect("met1", switch_x0, a_low, left_end, a_top)
    sheet.rect("met1", right_start, a_low, switch_x1, a_top)
    sheet.label("met1", "A", switch_x0 + 0.5, (a_low + a_top) / 2)
    bridge = (a_top - 0.9, a_top - 0.1)
    sheet.rect("met2", left_end - 1.0, bridge[0], right_start + 1.0, bridge[1])
    for x in (left_end - 0.5, right_start + 0.5):
        sheet.cuts("via1", x - 0.4, bridge[0] + 0.05, x + 0.4, bridge[1] - 0.05)

    # divider and speed-up capacitors
    top, heads, bottoms = divider(sheet, units, groups, tail_bottom)
    plates = capacitors(sheet, heads, top)

    # labels of the gate straps
    for group in groups:
        if group["role"] == "R":
            sheet.label("met1", "TGR", sum(group["strap"]) / 2, tail_bottom - 0.8)
        elif group["role"] == "B":
            sheet.label("met1", "TGB", sum(group["strap"]) / 2, tail_bottom - 0.8)
    main = [group for group in groups if group["role"] == "main"]
    sheet.label("met1", "TG", main[0]["strap"][0] + 0.5, tail_bottom - 0.8)

    # A, AR and AB from the bottom resistor heads, past the capacitors, up to
    # the lower end of one of their own tail drains. Node A then carries no
    # line over the tail.
    bottom_y = heads[0]["lower_bottom"]
    line = (bottom_y - 1.0, bottom_y + 0.1)
    drop = tail_bottom + 0.6
    for (net, side), (x0, x1) in bottoms.items():
        if net == "A":
            foot = (plates[("TG", side)][0] + plates[("TG", side)][1]) / 2
            drain = min(tail_found["A"], key=lambda item: abs((item["x0"] + item["x1"]) / 2 - foot))
            width = CAP_SPACE + 1.0
        else:
            foot = min(max(reach[net][0], x0 + 0.3), x1 - 0.3)
            drain = tail_found[net][0]
            width = A_LINE
        centre = (drain["x0"] + drain["x1"]) / 2
        sheet.rect("met1", x0, line[0], x1, line[1])
        sheet.stack(foot, line[0] + 0.4, "met1", "met4")
        sheet.rect("met4", foot - width / 2, line[0] + 0.1, foot + width / 2, drop + 0.3)
        sheet.rect("met4", min(foot, centre) - A_LINE / 2, drop - 0.3, max(foot, centre) + A_LINE / 2, drop + 0.3)
        sheet.stack(centre, drop, "met1", "met4")

    # substrate ring. The tail's tap columns keep every n-diffusion within 15 um
    # of a tap, so no tap line runs under the A bar to load node A.
    box = sheet.cell.bbox().enlarged(nm(RING_GAP), nm(RING_GAP))
    x0, y0, x1, y1 = box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000
    inner = RING_W + 0.2
    tap(sheet, x0, y0, x1, y0 + RING_W, x0 + 0.2, x1 - 0.2, metal=True)
    tap(sheet, x0, y1 - RING_W, x1, y1, x0 + 0.2, x1 - 0.2, metal=True)
    tap(sheet, x0, y0, x0 + RING_W, y1, y0 + inner, y1 - inner, metal=True)
    tap(sheet, x1 - RING_W, y0, x1, y1, y0 + inner, y1 - inner, metal=True)

    # tail VSS bus out to the ring, in met3 to keep it away from the A strips
    sheet.rect("met3", x0, vss[0], x1, vss[1])
    for x in (x0, x1 - RING_W):
        sheet.cuts("via1", x + 0.1, vss[0] + 0.1, x + RING_W - 0.1, vss[1] - 0.1)
        sheet.rect("met2", x, vss[0], x + RING_W, vss[1])
        sheet.cuts("via2", x + 0.1, vss[0] + 0.1, x + RING_W - 0.1, vss[1] - 0.1)
    sheet.label("met3", "VSS", x0 + 2.0, (vss[0] + vss[1]) / 2)
    return sheet


# ---------------------------------------------------------------- picture

def picture(layout_path, png_path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(layout_path), 0)
    lyp = Path(os.environ.get("PDK_ROOT", "")) / LYP
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png_path), PNG_SIZE, PNG_SIZE)


def main():
    sheet = draw()
    GDS_OUT.parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(str(GDS_OUT))
    PNG_OUT.parent.mkdir(parents=True, exist_ok=True)
    picture(GDS_OUT, PNG_OUT)
    box = sheet.cell.dbbox()
    print(f"core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
