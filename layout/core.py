#!/usr/bin/env python3
"""DANSAR drawn leaves: the bridge capacitors, the ci-cell array and ci_bias."""

import argparse
import math
from pathlib import Path

import klayout.db as db

# bridge
BRIDGE_CAP = 2.03         # capm side, as the schematic
BRIDGE_GAP = 1.6          # between the two bottom plates
BRIDGE_CUTS = 0.8         # a single top-plate cut in the middle, for the least met4

# ci-cell array
CELL_W = 2.0              # injection NMOS
CELL_L = 1.0
CELL_CAP = 1.0            # node MIM side
CELL_PITCH = 3.0          # unit cell width, P and N alternate
ROW_HEIGHT = 4.2
TRACK_PITCH = 0.4
GATE_PITCH = 0.7          # gate lines apart, for less load on vb
BUS_PITCH = 0.4
ARRAY_BUS_PITCH = 0.6     # wider than the bias buses, for less coupling between group lines
# The group of 16 shares its buses among the most cells, so its lines run on past its last
# cell until they carry as much capacitance a cell as the smaller groups' lines do. At ff_hot
# 0.9 fF a cell less on its node line gave a 15-to-16 step of 1.47 count.
LINE_EXTENSION = 14.0

# The P bank, bottom row first: groups 0 to 4, the half cell's lower and upper unit (L, U)
# and dummies (D). Every group but group 0 is point-symmetric about the bank centre. The N
# bank is this plan turned by half a turn, so that each N cell sits where its P cell would
# after the array is mirrored left to right and top to bottom.
# The P lines leave on the left. The largest groups take the outer rows, where their long
# buses are shared by the most cells, and the small groups sit near the left end of their
# rows, so that every group's gate and node lines carry about the same capacitance a cell.
BANK_PLAN = [
    ["g4", "g4", "g4", "g4"],
    ["g4", "g4", "g4", "g4"],
    ["g3", "g3", "g3", "g3"],
    ["g2", "g2", "D", "D"],
    ["g0", "g1", "D", "D"],
    ["L", "U", "g1", "D"],
    ["D", "D", "g2", "g2"],
    ["g3", "g3", "g3", "g3"],
    ["g4", "g4", "g4", "g4"],
    ["g4", "g4", "g4", "g4"],
]

# ci_bias devices: drain, gate, source, finger width and length, and fingers (the
# schematic's m), one letter each in the rows below
REPLICA_FINGERS = 197     # Nreplica's m, set by the cell current
REPLICA_ROWS = 10
BIAS_DEVICES = {
    "d": ("pgate", "pgate", "vdda", 5.0, 2.0, 4),                 # Pdiode
    "w": ("ngate", "pgate", "degen", 5.0, 2.0, 16),               # Pwide
    "p": ("shift", "pgate", "vdda", 5.0, 2.0, 1),                 # Preplica
    "e": ("gs_drain", "pgate", "vdda", 5.0, 2.0, 1),              # Pfeed
    "c": ("pgate", "shift", "mirror_drain", 4.0, 1.0, 1),         # Ncascode
    "m": ("mirror_drain", "ngate", "vssa", 2.0, 4.0, 1),          # Nmirror
    "n": ("ngate", "ngate", "vssa", 2.0, 4.0, 1),                 # Ndiode
    "s": ("vb", "ngate", "vssa", 2.0, 4.0, 7),                    # Nsink
    "g": ("gs_drain", "gs_gate", "vssa", 2.0, 4.0, 1),            # Ngs
    "o": ("vdda", "gs_drain", "gs_gate", 4.0, 1.0, 1),            # Ncopy
    "k": ("pgate", "kick", "vssa", 0.42, 1.0, 1),                 # Nkick
    "q": ("kick", "replica", "vssa", 4.0, 1.0, 1),                # Nquiet
    "t": ("pgate", "st", "vssa", 0.42, 1.0, 1),                   # Nstart
    "u": ("st", "ngate", "vssa", 4.0, 1.0, 1),                    # Nsense
    "a": ("hold", "ngate", "vdda", 0.42, 20.0, 1),                # Phold1
    "b": ("st", "ngate", "hold", 0.42, 20.0, 1),                  # Phold2
    "h": ("shift", "shift", "replica", 4.0, 2.0, 1),              # Nshift
    "f": ("vdda", "shift", "vb", 4.0, 2.0, 28),                   # Nfollow
    "r": ("replica", "replica", "replica_source", 2.0, 1.0, REPLICA_FINGERS),  # Nreplica
}

# rows bottom up, left to right; x is an end dummy on the row's bulk, a res row holds resistors
REPLICA_ROW = -(-REPLICA_FINGERS // REPLICA_ROWS)
BIAS_ROWS = [("nfet", "x" + "r" * min(REPLICA_ROW, REPLICA_FINGERS - row * REPLICA_ROW) + "x")
             for row in range(REPLICA_ROWS)] + [
    ("nfet", "x" + "f" * 14 + "x"),
    ("nfet", "x" + "f" * 7 + "h" + "f" * 7 + "x"),
    ("nfet", "xsssmsnsssx"),
    ("nfet", "kqcogtu"),
    ("res", "RTB"),
    ("pfet", "xwwdwwwwdwwpewwdwwwwdwwx"),
    ("pfet", "xabx"),
]

# resistors: first and second terminal, length and segments, all res_high_po of RES_W; the
# divider's two resistors share one segment length
BIAS_RESISTORS = {
    "R": ("vdda", "degen", 250.0, 10),                            # Rdegen
    "T": ("gs_gate", "replica_source", 1200.0, 40),               # Rtop
    "B": ("replica_source", "vssa", 60.0, 2),                     # Rbottom
}
RES_W = 0.35
RES_SPACE = 0.48

# capacitors: top plate, bottom plate and side, bottom up left of the buses
BIAS_CAPS = [
    ("vb", "vssa", 28.0),                                # Cvb
    ("shift", "vssa", 20.0),                             # Cshift
    ("gs_drain", "vssa", 5.0),                           # Ccomp
    ("kick", "vdda", 3.0),                               # Cstart
]
BIAS_PORTS = ["vb", "vdda", "vssa"]

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell and the shapes drawn into it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.reach = {}
        self.mirror = None

    def x(self, value):
        """A horizontal position as drawn, mirrored about self.mirror when that is set."""
        return value if self.mirror is None else 2 * self.mirror - value

    def bus_tap(self, net, level):
        """Note a connection to a net's bus, so that the bus ends where its last tap is."""
        self.reach.setdefault(net, []).append(level)

    def box(self, layer, x1, y1, x2, y2):
        """Draw a box; returns it as given, before any mirroring."""
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(self.x(x1), self.x(x2)), y1, max(self.x(x1), self.x(x2)), y2))
        return (x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*LABELS[metal])
        self.cell.shapes(index).insert(db.DText(text, snap(self.x(x)), snap(y)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def bbox(self):
        box = self.cell.dbbox()
        return box.left, box.bottom, box.right, box.top


def cuts(start, stop, size, space, margin):
    """Centres of a row of cuts between start and stop, centred, at least margin inside."""
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2 + size / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


# contacts and vias
def via3_array(d, x1, y1, x2, y2, margin=0.2):
    """Via3 cuts inside a box, and the bounding box of the cuts."""
    xs = cuts(x1, x2, 0.2, 0.2, margin)
    ys = cuts(y1, y2, 0.2, 0.2, margin)
    for x in xs:
        for y in ys:
            d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return (xs[0] - 0.1, ys[0] - 0.1, xs[-1] + 0.1, ys[-1] + 0.1)


def licon_column(d, x, y1, y2, margin=0.06):
    """Licons centred on x between y1 and y2, with li over them; returns the li box."""
    ys = cuts(y1, y2, 0.17, 0.17, margin)
    for y in ys:
        d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return d.box("li", x - 0.085, ys[0] - 0.085 - 0.08, x + 0.085, ys[-1] + 0.085 + 0.08)


def mcon_stripe(d, x, y1, y2):
    """Mcons on an li column and a met1 stripe over them; returns the stripe."""
    ys = cuts(y1, y2, 0.17, 0.19, 0.0)
    for y in ys:
        d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return d.box("met1", x - 0.13, ys[0] - 0.145, x + 0.13, ys[-1] + 0.145)


def mcon(d, x, y):
    x, y = snap(x), snap(y)
    d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def via1(d, x, y):
    x, y = snap(x), snap(y)
    d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(d, x, y):
    x, y = snap(x), snap(y)
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(d, x, y):
    x, y = snap(x), snap(y)
    d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# devices
def mos(d, kind, x, y, w, l, implant=True):
    """One gate finger with its diffusion lower left at (x, y), the gate contacted above.

    Returns the centres of the source and drain contact columns, the gate contact, the top
    of the drawing and the height range of the contacts."""
    length = 0.29 + l + 0.29
    d.box("diff", x, y, x + length, y + w)
    if implant:
        d.box("nsdm" if kind == "nfet" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    source = x + 0.145
    drain = x + length - 0.145
    column = licon_column(d, source, y, y + w)
    licon_column(d, drain, y, y + w)

    # gate with its contact row above the diffusion, further from P+ diffusion
    gate = x + 0.29 + l / 2
    head = y + w + (0.19 if kind == "nfet" else 0.25)
    d.box("poly", x + 0.29, y - 0.13, x + 0.29 + l, head + 0.17 + 0.05)
    xs = cuts(x + 0.29, x + 0.29 + l, 0.17, 0.17, 0.08)
    for cut in xs:
        d.box("licon", cut - 0.085, head, cut + 0.085, head + 0.17)
    d.box("npc", xs[0] - 0.185, head - 0.1, xs[-1] + 0.185, head + 0.27)
    d.box("li", xs[0] - 0.165, head, xs[-1] + 0.165, head + 0.17)
    return {"source": source, "drain": drain, "gate": gate, "gate_y": head + 0.085,
            "top": head + 0.27, "contacts": (column[1], column[3])}


def ptap(d, x1, x2, y, implant="psdm"):
    """A tap stripe from x1 to x2 with its bottom at y; returns its li box."""
    d.box("tap", x1, y, x2, y + 0.41)
    d.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    for x in cuts(x1, x2, 0.17, 0.17, 0.12):
        d.box("licon", x - 0.085, y + 0.12, x + 0.085, y + 0.29)
    return d.box("li", x1 + 0.035, y + 0.12, x2 - 0.035, y + 0.29)


def cap_mim_m3_1(d, x, y, w, l, margin=0.2):
    """A MIM capacitor with its capm at (x, y); met4 on the top plate, met3 as the bottom plate.
    The top plate's cuts keep margin from the capm edge."""
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)

    # Met4 covers the cuts alone: a top plate set back from the capm edge couples less
    # to the bottom plate.
    x1, y1, x2, y2 = via3_array(d, x, y, x + w, y + l, margin)
    return d.box("met4", x1 - 0.07, y1 - 0.07, x2 + 0.07, y2 + 0.07)


def res_high_po(d, x, y, l):
    """One straight res_high_po segment of RES_W, its body from y to y + l; returns its head li boxes."""
    d.box("poly", x, y - 2.08, x + RES_W, y + l + 2.08)
    d.box("polyres", x, y, x + RES_W, y + l)
    heads = []
    for bottom in (y - 2.0, y + l):
        d.box("licon", x + 0.08, bottom, x + RES_W - 0.08, bottom + 2.0)
        heads.append(d.box("li", x, bottom - 0.08, x + RES_W, bottom + 2.08))
    return heads


# bridge
def bridge(layout):
    d = Drawing(layout, "bridge")
    side = BRIDGE_CAP
    pitch = side + 0.28 + BRIDGE_GAP
    for index, (top, bottom) in enumerate((("toplp", "topmp"), ("topln", "topmn"))):
        x = index * pitch
        plate = cap_mim_m3_1(d, x, 0, side, side, BRIDGE_CUTS)

        # top plate up to the LSB side, bottom plate down to the MSB side
        middle = x + side / 2
        d.box("met4", middle - 0.15, plate[3] - 0.1, middle + 0.15, side + 1.2)
        d.label("met4", top, middle, side + 0.9)
        d.box("met3", x - 0.14, -1.2, x + side + 0.14, 0)
        d.label("met3", bottom, middle, -0.9)
    return d


# ci-cell array
def cell_nets(kind, bank):
    """Nets of a unit cell's source, gate, drain and capacitor top plate, and its bottom plate."""
    top = "top" + bank
    if kind.startswith("g"):
        node = f"{bank}node{kind[1]}"
        return {"source": node, "gate": f"{bank}gate{kind[1]}", "drain": top, "plate": node}, "vssa"
    gate, node, middle, stack = (f"{bank}half_{name}" for name in ("gate", "node", "middle", "stack"))
    if kind == "U":
        return {"source": stack, "gate": gate, "drain": top, "plate": node}, middle
    return {"source": node, "gate": gate, "drain": stack, "plate": middle}, "vssa"


def track_heights(nets):
    """Heights of a row's tracks, and of the grounded tracks between them: the two top plates
    on either side of a shield, a shield, the gate lines, a shield, then the node lines."""
    heights = dict(zip(nets[:2], (0.1, 0.8)))
    shields = [0.45, 1.2]
    level = 2.0
    gates = [net for net in nets[2:] if "gate" in net]
    for net in gates:
        heights[net] = level
        level += GATE_PITCH
    if gates:
        shields.append(level)
        level += TRACK_PITCH
    for net in nets[2 + len(gates):]:
        heights[net] = level
        level += TRACK_PITCH
    return heights, shields


def row_nets(kinds, first="p"):
    """Track order of a row: the top plates, the gate lines, then the node lines with the half
    cell's middle nodes first, one bank's lines before the other's in each part."""
    nets = set()
    for bank, kind in kinds:
        if kind != "D":
            nets |= set(cell_nets(kind, bank)[0].values())

    # A fixed order inside each bank, so that an N line takes the track of its P line in the
    # row that holds the same cells turned by half a turn.
    order = ["top", "gate0", "gate1", "gate2", "gate3", "gate4", "half_gate", "half_middle",
             "node0", "node1", "node2", "node3", "node4", "half_node", "half_stack"]
    def key(net):
        return (order.index(net[1:]) if net[0] != "t" else 0, net[0] != first and net[-1] != first)
    ranked = sorted(nets, key=lambda net: (key(net)[0] > 0, "gate" not in net, key(net)[1], key(net)[0]))
    return ranked


def unit_cell(d, x, y, height, kind, nets, tracks):
    """One ci-cell at (x, y): the NMOS low, the MIM at the top, the node pad between them."""
    device = mos(d, "nfet", x + 0.3, y + 0.85, CELL_W, CELL_L, implant=False)
    cap_x, cap_y = x + 0.8, y + height - 0.2 - CELL_CAP
    plate = cap_mim_m3_1(d, cap_x, cap_y, CELL_CAP, CELL_CAP, 0.4)
    pad_x, pad_y = x + 2.535, y + 1.6

    # A grounded stripe between the drain and the node pad keeps the node's swing off the top plate.
    mcon(d, x + 2.135, y + 0.3)
    d.box("met1", x + 2.005, y + 0.155, x + 2.265, y + 3.0)

    # top plate over to the pad, or onto the vssa strip beside the capacitor
    arm_y = cap_y + CELL_CAP / 2
    d.box("met4", plate[0], arm_y - 0.2, pad_x + 0.2, arm_y + 0.2)
    low, high = device["contacts"]
    if kind == "D":
        via3(d, pad_x, arm_y)
        for column in (device["source"], device["drain"]):
            d.box("li", column - 0.085, y + 0.215, column + 0.085, low + 0.1)
        d.box("li", device["gate"] - 0.085, y + 0.215, device["gate"] + 0.085, device["gate_y"])
        return []

    d.box("met4", pad_x - 0.2, pad_y, pad_x + 0.2, arm_y + 0.2)
    via3(d, pad_x, pad_y)
    via2(d, pad_x, pad_y)
    via1(d, pad_x, pad_y)
    # The drain's met1 stops below the upper tracks, and li carries the rest of the column.
    stripes = {
        "source": mcon_stripe(d, device["source"], low, high),
        "drain": mcon_stripe(d, device["drain"], low, y + 1.75),
        "plate": (pad_x - 0.13, pad_y - 0.13, pad_x + 0.13, pad_y + 0.13),
    }

    # Grounded met1 over the drain's li keeps the tracks that cross a top-plate drain off it.
    if nets["drain"].startswith("top"):
        d.box("met1", device["drain"] - 0.13, y + 1.96, x + 2.265, y + 3.0)
    mcon(d, device["gate"], device["gate_y"])
    stripes["gate"] = (device["gate"] - 0.13, device["gate_y"] - 0.145, device["gate"] + 0.13, device["gate_y"] + 0.145)
    ends = []
    for terminal, stripe in stripes.items():
        net = nets[terminal]
        track = tracks[net]
        centre = (stripe[0] + stripe[2]) / 2
        d.box("met1", stripe[0], min(stripe[1], track - 0.16), stripe[2], max(stripe[3], track + 0.16))
        via1(d, centre, track)
        ends.append((net, d.x(centre)))
    return ends


def ci_array(layout):
    d = Drawing(layout, "ci_array")
    columns = 2 * len(BANK_PLAN[0]) + 2
    width = columns * CELL_PITCH
    strips = db.Region()
    gaps = db.Region()
    # Buses from the array outwards: top plate, vssa, gate lines, vssa, node lines (None).
    gate_ports = [f"pgate{group}" for group in range(5)] + ["phalf_gate"]
    node_ports = [f"pnode{group}" for group in range(5)] + ["phalf_node", "phalf_middle", "phalf_stack"]
    left_ports = ["topp", None] + gate_ports + [None] + node_ports
    right_ports = ["topn"] + [name and "n" + name[1:] for name in left_ports[1:]]
    bus_x, shields = {}, []
    for index, (left, right) in enumerate(zip(left_ports, right_ports)):
        offset = 0.6 + ARRAY_BUS_PITCH * index
        if left is None:
            shields += [-offset, width + offset]
        else:
            bus_x[left], bus_x[right] = -offset, width + offset
    shields = tuple(shields)
    vssa_left = -0.6 - ARRAY_BUS_PITCH * len(left_ports)
    vssa_right = width + 0.6 + ARRAY_BUS_PITCH * len(right_ports)

    def um(box):
        return db.DBox(*box).to_itype(layout.dbu)

    # rows, a dummy row below and above
    plan = [["D"] * len(BANK_PLAN[0])] + BANK_PLAN + [["D"] * len(BANK_PLAN[0])]
    y = 0.0
    shield_heights = []
    # N cells are drawn mirrored, and the lower half of the rows routes P lines first while
    # the upper half routes N lines first, so that both banks see the same wiring.
    for row, bank_row in enumerate(plan):
        n_row = plan[len(plan) - 1 - row][::-1]
        kinds = [pair for p_kind, n_kind in zip(bank_row, n_row) for pair in (("p", p_kind), ("n", n_kind))]
        nets = row_nets(kinds, "p" if row < len(plan) / 2 else "n")
        heights, shield_levels = track_heights(nets)
        # A row's last track keeps 0.9 um from the top-plate track of the row above.
        height = max(ROW_HEIGHT, snap(max(heights.values()) + 0.65)) if nets else ROW_HEIGHT
        tracks = {net: y + level for net, level in heights.items()}
        ptap(d, 0.1, width - 0.1, y + 0.095)

        # Grounded met2 tracks keep the node lines off the top plates and the gate lines.
        levels = ([y - 0.3] if row > 0 else []) + ([y + level for level in shield_levels] if nets else [])
        shield_heights += levels
        for level in levels:
            d.box("met2", vssa_left - 0.16, level - 0.07, vssa_right + 0.16, level + 0.07)
            for x_bus in (vssa_left, vssa_right) + shields:
                via1(d, x_bus, level)
        d.box("nsdm", 0.175, y + 0.725, width - 0.175, y + 0.975 + CELL_W)
        d.box("li", vssa_left - 0.13, y + 0.215, vssa_right + 0.13, y + 0.385)
        for x_bus in (vssa_left, vssa_right) + shields:
            mcon(d, x_bus, y + 0.3)

        ends = []
        for column in range(columns):
            x = column * CELL_PITCH
            inner = 0 < column < columns - 1 and 0 < row < len(plan) - 1
            bank, kind = kinds[column - 1] if inner else ("p", "D")
            cell_net, bottom = cell_nets(kind, bank) if kind != "D" else ({}, "vssa")
            mirrored = column == columns - 1 or (column % 2 == 0 and column > 0)
            d.mirror = x + CELL_PITCH / 2 if mirrored else None
            ends += unit_cell(d, x, y, height, kind, cell_net, tracks)
            cap_y = y + height - 0.2 - CELL_CAP
            if bottom != "vssa":
                # The upper half unit's bottom plate is an island of its own, and other metal3
                # must keep 1.34 um from its capm.
                left, right = sorted((d.x(x + 0.8 - 1.34), d.x(x + 0.8 + CELL_CAP + 1.34)))
                gaps.insert(um((left, cap_y - 1.34, right, cap_y + CELL_CAP + 1.34)))
                via_y = tracks[bottom]
                assert y + 2.2 <= via_y - 0.2 and via_y + 0.2 <= cap_y - 0.14
                d.box("met3", x + 0.66, via_y - 0.2, x + 0.94 + CELL_CAP, cap_y + CELL_CAP + 0.14)
                via2(d, x + 1.3, via_y)
                ends.append((bottom, d.x(x + 1.3)))
            d.mirror = None

        # The bottom plates of a row share one strip of metal3. Strips stay under 3 um wide,
        # which keeps the wide-metal spacing rules away from the node pads.
        strips.insert(um((vssa_left - 0.5, cap_y - 0.14, vssa_right + 0.5, cap_y + CELL_CAP + 0.14)))

        # tracks out to the buses, P nets left and N nets right
        for net, level in tracks.items():
            xs = [x_end for name, x_end in ends if name == net]
            extra = LINE_EXTENSION if net[1:] in ("gate4", "node4") else 0.0
            if net in bus_x and bus_x[net] < 0:
                d.box("met2", bus_x[net] - 0.16, level - 0.07, max(xs) + 0.16 + extra, level + 0.07)
            else:
                d.box("met2", min(xs) - 0.16 - extra, level - 0.07, bus_x[net] + 0.16, level + 0.07)
            via1(d, bus_x[net], level)
            d.bus_tap(net, level)
        y += height

    # buses and the vssa strips
    for name, x_bus in bus_x.items():
        levels = d.reach[name]
        d.box("met1", x_bus - 0.13, min(levels) - 0.2, x_bus + 0.13, max(levels) + 0.2)
        d.label("met1", name, x_bus, max(levels))
    for x_bus in (vssa_left, vssa_right) + shields:
        d.box("met1", x_bus - 0.13, 0, x_bus + 0.13, y)
        d.label("met1", "vssa", x_bus, y - 0.3)
    for x_bus in (vssa_left, vssa_right):
        strips.insert(um((x_bus - 0.5, 0, x_bus + 0.5, y)))
        # on shield tracks, whose via1 is already there
        for part in (y / 4, y / 2, 3 * y / 4):
            level = min(shield_heights, key=lambda height: abs(height - part))
            via1(d, x_bus, level)
            via2(d, x_bus, level)
    d.region("met3", strips - gaps)
    return d


# ci_bias
def route(d, ends, tracks, bus_x):
    """Tracks from every stripe end out to the buses on the left."""
    for net, level in tracks.items():
        xs = [x for name, x in ends if name == net]
        d.box("met2", bus_x[net] - 0.16, level - 0.07, max(xs) + 0.16, level + 0.07)
        via1(d, bus_x[net], level)
        d.bus_tap(net, level)


def bulk_tie(d, tap, net, bus_x):
    """Tap li out to its bus on the left."""
    d.box("li", bus_x[net] - 0.13, tap[1], tap[0] + 0.2, tap[3])
    mcon(d, bus_x[net], (tap[1] + tap[3]) / 2)
    d.bus_tap(net, (tap[1] + tap[3]) / 2)


def finger_row(d, x0, y0, kind, letters, bus_x):
    """Gate fingers left to right over a channel of tracks, the bulk tap above; returns the top
    and the track heights."""
    bulk = "vdda" if kind == "pfet" else "vssa"
    fingers = [BIAS_DEVICES[letter][:5] if letter != "x" else (bulk, bulk, bulk) + BIAS_DEVICES[letters[1]][3:5]
               for letter in letters]
    nets = []
    for drain, gate, source, *_ in fingers:
        nets += [net for net in (drain, gate, source) if net not in nets]
    tracks = {net: y0 + 0.25 + TRACK_PITCH * index for index, net in enumerate(nets)}
    diff_y = y0 + 0.25 + TRACK_PITCH * len(nets) + 0.3
    implant = "nsdm" if kind == "pfet" else "psdm"
    tall = max(finger[3] for finger in fingers) > 8

    # Tall fingers get a second tap below, because no N+ diffusion may be over 15 um from a P tap.
    if tall:
        lower_tap = ptap(d, x0, x0 + sum(0.58 + finger[4] + 0.42 for finger in fingers) - 0.42, diff_y, implant)
        bulk_tie(d, lower_tap, bulk, bus_x)
        diff_y += 0.41 + 0.535 + 0.125
    ends = []
    x = x0
    top = diff_y
    for drain, gate, source, width, length in fingers:
        device = mos(d, kind, x, diff_y, width, length, implant=False)
        low, high = device["contacts"]
        stripes = {
            source: mcon_stripe(d, device["source"], low, high),
            drain: mcon_stripe(d, device["drain"], low, high),
        }
        mcon(d, device["gate"], device["gate_y"])
        pins = [(source, device["source"], stripes[source][3]), (drain, device["drain"], stripes[drain][3]),
                (gate, device["gate"], device["gate_y"] + 0.145)]
        for net, centre, upper in pins:
            track = tracks[net]
            d.box("met1", centre - 0.13, track - 0.16, centre + 0.13, upper)
            via1(d, centre, track)
            ends.append((net, centre))
        top = max(top, device["top"])
        x += 0.58 + length + 0.42
    route(d, ends, tracks, bus_x)
    d.box("nsdm" if kind == "nfet" else "psdm", x0 - 0.125, diff_y - 0.125, x - 0.42 + 0.125,
          diff_y + max(finger[3] for finger in fingers) + 0.125)

    # bulk tap above the gate contacts
    tap_y = top + 0.15
    tap = ptap(d, x0, x - 0.42, tap_y, implant)
    bulk_tie(d, tap, bulk, bus_x)
    if kind == "pfet":
        d.box("nwell", x0 - 0.18, diff_y - 0.18, x - 0.42 + 0.18, tap_y + 0.41 + 0.18)
    return tap_y + 0.41 + 0.6, set(tracks.values())


def resistor_row(d, x0, y0, letters, bus_x):
    """Resistors side by side over one channel, each as straight segments joined in met1 with
    a dummy segment at each side; returns the top and the track heights."""
    nets = []
    for letter in letters:
        nets += [net for net in BIAS_RESISTORS[letter][:2] + ("vssa",) if net not in nets]
    tracks = {net: y0 + 0.25 + TRACK_PITCH * index for index, net in enumerate(nets)}
    body_y = y0 + 0.25 + TRACK_PITCH * len(nets) + 0.3 + 2.08 + 0.6
    pitch = RES_W + RES_SPACE
    ends = []
    top = body_y
    x = x0 + 0.6
    for letter in letters:
        first, second, length, segments = BIAS_RESISTORS[letter]
        # An even count brings both free ends to the bottom heads, next to the channel.
        segment = snap(length / segments)
        assert segments % 2 == 0 and abs(segment * segments - length) < 0.01 * length
        heads = [res_high_po(d, x + index * pitch, body_y, segment) for index in range(segments + 2)]
        left, right = x, x + (segments + 1) * pitch + RES_W
        d.box("rpm", left - 0.2, body_y - 2.28, right + 0.2, body_y + segment + 2.28)
        d.box("psdm", left - 0.11, body_y - 2.19, right + 0.11, body_y + segment + 2.19)
        d.box("npc", left - 0.1, body_y - 2.18, right + 0.1, body_y + segment + 2.18)

        # met1 joins alternate between the top and the bottom heads
        active = heads[1:-1]
        for index in range(segments - 1):
            end = 1 - index % 2
            near, far = active[index][end], active[index + 1][end]
            for head in (near, far):
                mcon_stripe(d, (head[0] + head[2]) / 2, head[1] + 0.08, head[3] - 0.08)
            low = near[3] - 0.5 if end else near[1] + 0.2
            d.box("met1", near[0] + 0.045, low, far[2] - 0.045, low + 0.3)

        # free ends down to the tracks
        for net, head in ((first, active[0][0]), (second, active[-1][0]), ("vssa", heads[0][0]), ("vssa", heads[-1][0])):
            centre = (head[0] + head[2]) / 2
            stripe = mcon_stripe(d, centre, head[1] + 0.08, head[3] - 0.08)
            d.box("met1", centre - 0.13, tracks[net] - 0.16, centre + 0.13, stripe[3])
            via1(d, centre, tracks[net])
            ends.append((net, centre))
        for dummy in (heads[0], heads[-1]):
            centre = (dummy[0][0] + dummy[0][2]) / 2
            upper = mcon_stripe(d, centre, dummy[1][1] + 0.08, dummy[1][3] - 0.08)
            d.box("met1", centre - 0.13, dummy[0][1] + 0.5, centre + 0.13, upper[3])
        top = max(top, body_y + segment + 2.08)
        x = right + 1.5
    route(d, ends, tracks, bus_x)

    # substrate tap for the resistor bodies
    tap = ptap(d, x0 + 0.4, x - 1.3, top + 0.8)
    bulk_tie(d, tap, "vssa", bus_x)
    return top + 0.8 + 0.41 + 0.6, set(tracks.values())


def stub(d, x, y, net, bus_x, taken):
    """Met2 from (x, y) to the net's bus, jogging first to a height clear of every track."""
    level = y
    while any(abs(level - other) < 0.45 for other in taken):
        level = snap(level + 0.05)
    taken.add(level)
    d.box("met2", x - 0.07, min(y, level) - 0.07, x + 0.07, max(y, level) + 0.07)
    d.box("met2", x - 0.07, level - 0.07, bus_x[net], level + 0.07)
    via1(d, bus_x[net], level)
    d.bus_tap(net, level)


def bias_cap(d, x, y, side, top_net, bottom_net, bus_x, taken):
    """A MIM with its right edge at x; its plates reach the buses on met2."""
    left = x - side
    cap_mim_m3_1(d, left, y, side, side)

    # top plate through a pad that keeps 1.34 um from the capm
    pad_x, arm_y = x + 1.7, y + side - 0.6
    d.box("met4", x - 0.6, arm_y - 0.2, pad_x + 0.2, arm_y + 0.2)
    via3(d, pad_x, arm_y)
    via2(d, pad_x, arm_y)
    stub(d, pad_x, arm_y, top_net, bus_x, taken)

    # bottom plate through a tab
    tab_y = y + 0.6
    d.box("met3", x, tab_y - 0.25, x + 0.8, tab_y + 0.25)
    via2(d, x + 0.5, tab_y)
    stub(d, x + 0.5, tab_y, bottom_net, bus_x, taken)


def bias_nets():
    """Every net of ci_bias, supplies first."""
    nets = ["vssa", "vdda"]
    for drain, gate, source, *_ in BIAS_DEVICES.values():
        nets += [net for net in (drain, gate, source) if net not in nets]
    for first, second, *_ in BIAS_RESISTORS.values():
        nets += [net for net in (first, second) if net not in nets]
    for top, bottom, _ in BIAS_CAPS:
        nets += [net for net in (top, bottom) if net not in nets]
    return nets


def ci_bias(layout):
    for letter, device in BIAS_DEVICES.items():
        assert sum(letters.count(letter) for kind, letters in BIAS_ROWS if kind != "res") == device[5], letter
    d = Drawing(layout, "ci_bias")
    bus_x = {net: 0.2 + BUS_PITCH * index for index, net in enumerate(bias_nets())}
    x0 = max(bus_x.values()) + 1.0
    y = 0.0
    taken = set()
    for kind, letters in BIAS_ROWS:
        if kind == "res":
            y, tracks = resistor_row(d, x0, y, letters, bus_x)
        else:
            y, tracks = finger_row(d, x0, y, kind, letters, bus_x)
        taken |= tracks

    # capacitors left of the buses
    cap_y = 0.5
    for top, bottom, side in BIAS_CAPS:
        bias_cap(d, -2.4, cap_y, side, top, bottom, bus_x, taken)
        cap_y += side + 2.0

    # Buses end at their last tap, which keeps their coupling to each other low.
    for net, x_bus in bus_x.items():
        levels = d.reach[net]
        d.box("met1", x_bus - 0.13, min(levels) - 0.2, x_bus + 0.13, max(levels) + 0.2)
        if net in BIAS_PORTS:
            d.label("met1", net, x_bus, max(levels))
    return d


CELLS = {"bridge": bridge, "ci_array": ci_array, "ci_bias": ci_bias}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build/layout")
    arguments = parser.parse_args()
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = CELLS[name](layout)
        path = Path(arguments.out) / f"{name}.gds"
        layout.write(str(path))
        left, bottom, right, top = drawing.bbox()
        print(f"{name}: {right - left:.2f} x {top - bottom:.2f} um -> {path}")


if __name__ == "__main__":
    main()
