#!/usr/bin/env python3
# Drawn receiver core rx_core, written to build/rx_core.gds
import os
import sys

KIT = os.environ.get("KLAYOUT_PATH", "").split(":")[0] or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import pya  # noqa: F401  (the kit's PCell library imports it)
import sg13g2_pycell_lib  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/rx_core.gds")
SCHEMATICS = ["ip/rx_core.spice", "ip/rx_mixer.spice", "ip/rx_if1.spice", "ip/rx_if2.spice"]


# Placement table

# Every block is drawn as its left half, placed as drawn and mirrored about the
# block's centre, so each P net and its N twin see mirror images of the same
# neighbours. Unit orders give the whole row and must read as their own mirror
# with P and N exchanged (ABBA then BAAB, or ABBAA then BBAAB for five a side);
# "+" is a gap between groups. Strap levels run from the bottom up. The left
# half carries a pair's nets on their levels, the mirror carries the twins, so
# the pair crosses over in the middle of the row. A strap rises to its lane at
# the row's outer end unless its riser is "none" or "middle" (beside the
# crossing). Passives are listed for the left half from the outside in;
# "centre" ones are drawn once on the centre line, and "above" ones once on an
# upper tier over the centre. The MIM modes are described at cap_stack.
BLOCKS = [
    dict(
        key="mix", instance="XMIX", gap=4.0,
        rows=[dict(
            units=["XMP1", "XMN1", "XMN2", "XMP2", "x", "XMN3", "XMP3", "XMP4", "XMN4"],
            gates=["GP", "GN"], gate_width=0.4, gate_gap=2.0, levels=[["VSS"], ["IFN"], ["IFP"], ["RF"]],
            wide={"RF": 0.6}, strap_gap=1.5, risers={"RF": "none", "GN": "none"},
            inner={"GP", "GN", "RF"},
        )],
        passives=[("resistors", ["XRBP", "XRDP"]), ("caps", ["XCHP"])],
        centre=[],
        above=[("caps_centred", ["XCVB"])],
    ),
    dict(
        key="if1", instance="XIF1", gap=6.0,
        rows=[
            dict(units=["XMCP", "XMCN"], gates=["VBC"], levels=[["OUTP", "OUTN"], ["sp", "sn"]],
                 strap_gap=1.4, risers={"OUTP": "middle", "sp": "middle"}),
            dict(
                units=["XMA3P1", "XMA2P1", "XMA1P1", "XMA3P2", "XMA2P2", "XMA1P2", "XMA2P3", "XMA1P3", "+",
                       "XMMP1", "XMMN1", "XMMN2", "XMMP2", "XMMP3", "x",
                       "XMMN3", "XMMN4", "XMMP4", "XMMP5", "XMMN5",
                       "+", "XMA1N3", "XMA2N3", "XMA1N2", "XMA2N2", "XMA3N2", "XMA1N1", "XMA2N1", "XMA3N1"],
                gates=["gmp", "gmn"], gate_gap=2.0, levels=[["VSS"], ["sn"], ["sp"]], strap_gap=1.4,
                risers={"gmn": "none", "sn": "middle", "sp": "middle"},
            ),
        ],
        passives=[("caps", ["XCTP"]), ("resistors", ["XRQP", "XRA3P", "XRA2P", "XRA1P", "XRMP"]),
                  ("caps_joined", ["XCA3P", "XCA2P", "XCA1P"]), ("caps_inner", ["XCMP"])],
        centre=[("resistors", ["XRT"])],
        above=[("caps_centred", ["XCBC"])],
    ),
    dict(
        key="if2", instance="XIF2", gap=6.0,
        rows=[dict(
            units=["XMA3P1", "XMA2P1", "XMA1P1", "XMA3P2", "XMA2P2", "XMA1P2", "XMA3P3", "XMA2P3", "XMA1P3", "+",
                   "XMMP1", "XMMN1", "XMMN2", "XMMP2", "x", "XMMN3", "XMMP3", "XMMP4", "XMMN4",
                   "+", "XMA1N3", "XMA2N3", "XMA3N3", "XMA1N2", "XMA2N2", "XMA3N2", "XMA1N1", "XMA2N1", "XMA3N1"],
            gates=["gmp", "gmn"], gate_gap=2.0, levels=[["VSS"], ["OUTN"], ["OUTP"]], strap_gap=1.4,
            risers={"gmn": "none"},
        )],
        passives=[("resistors", ["XRMP"]), ("caps_inner", ["XCMP"]), ("resistors", ["XRA1P", "XRA2P", "XRA3P"]),
                  ("caps", ["XCA3P", "XCA2P", "XCA1P"]), ("caps", ["XCTP"])],
        centre=[],
    ),
]

# P and N twins among the blocks' own port and net names
TWINS = {"INP": "INN", "OUTP": "OUTN", "GP": "GN", "IFP": "IFN", "gmp": "gmn", "sp": "sn",
         "ga1p": "ga1n", "ga2p": "ga2n", "ga3p": "ga3n"}
TWINS.update({n: p for p, n in list(TWINS.items())})

# Channel lanes, bottom up, named as the I path's nets, with "gap" for an empty
# track. AC grounds sit between the IF inputs and outputs and the LO lanes stay
# off the IF ones. A pair that runs from one block to the next takes two tracks,
# drawn equally long, as does a pair that carries a row's current. Their lanes
# keep two empty tracks from each other and from their neighbours, because a
# shield or bias lane at the next track adds as much load as the twin does.
# A block's other pairs share one track, P left and N right.
PATH_LANES = ["VSS", "gap", "M1IP", "gap", "gap", "M1IN", "gap", "shield", "VDD", "VBC", "VBA1",
              "VBA2", "VBA3", "VBM", "VBM2", "VB2A1", "VB2A2", "VB2A3", "gap", "gap", "IIP", "gap", "gap",
              "IIN", "gap", "gap", "shield"]
SHARED = {"VSS", "VDD", "VBC", "VBA1", "VBA2", "VBA3", "VBM", "VBM2", "VB2A1", "VB2A2", "VB2A3"}
PAIRS = [("IIP", "IIN"), ("M1IP", "M1IN"), ("OIP", "OIN"), ("if1.sp", "if1.sn")]
PAIR_TWIN = {net: twin for pair in PAIRS for net, twin in (pair, pair[::-1])}
LOCAL_LANES = {
    "mix": ["gap", "GIP", "gap", "VBMI"],
    "if1": ["if1.gmp", "if1.ga1p", "if1.ga2p", "if1.ga3p", "TRAPRI", "TRAPI", "shield", "gap",
            "if1.sp", "gap", "gap", "if1.sn", "gap", "shield"],
    "if2": ["gap", "OIP", "gap", "gap", "OIN", "gap", "shield", "gap", "if2.gmp", "gap", "gap",
            "if2.ga1p", "if2.ga2p", "if2.ga3p"],
}


# Kit layers and rules used here

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PAD = {"Metal1": (0.31, 0.31), "Metal2": (0.4, 0.4), "Metal3": (0.3, 0.5), "Metal4": (0.4, 0.4),
       "Metal5": (0.62, 0.62), "TopMetal1": (1.64, 1.64)}
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}

# M3 columns: risers from the transistors sit on the even grid, drops from the
# passives on the odd one, so the two kinds never touch.
COLUMN = 1.2
WIRE3 = 0.3
LANE_PITCH = 1.0
LANE_WIDTH = 0.5
SHIELD_REACH = 3
STRAP_WIDTH = 0.8
STRAP_PITCH = 1.4
GATE_STRAP_WIDTH = 0.4
GATE_STRAP_PITCH = 0.8
UNIT_GAP = 1.0
GAPS = {"+": 3.6, "x": 4.8}
CROSS_GAP = 1.0
ROW_GAP = 1.2
PASSIVE_GAP = 4.0
CAP_STACK_GAP = 5.0


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# Schematic

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            line = raw.rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "devices": {}}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["devices"][words[0]] = {"nodes": plain[:-1], "model": plain[-1], "params": params}
    return subckts


SUBCKTS = read_subckts(SCHEMATICS)
CORE = SUBCKTS["rx_core"]


def block_nets(block, path):
    """Local net name to core net name, for one block of the I or Q path."""
    line = CORE["devices"][block["instance"] + path]
    ports = SUBCKTS[line["model"]]["ports"]
    return dict(zip(ports, line["nodes"]))


def block_devices(block):
    return SUBCKTS[CORE["devices"][block["instance"] + "I"]["model"]]["devices"]


def net_name(block, local):
    """A block's net as named in the path cell: core nets as in the I path."""
    mapping = block_nets(block, "I")
    return mapping.get(local, block["key"] + "." + local)


# Layout

LANE_Y = {}
layout = db.Layout()
layout.dbu = 0.001
LAYERS = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell " + name)
    return cell


def shapes_of(cell, layer):
    boxes = []
    for shape in cell.shapes(LAYERS[layer]).each():
        boxes.append(shape.bbox().to_dtype(layout.dbu))
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Canvas:
    """Shapes of one cell, with the M3 columns taken so far."""

    def __init__(self, cell):
        self.cell = cell
        self.columns = []
        self.lane_points = {}
        self.pins = []
        self.split_vias = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(LAYERS[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, y, x1, x2, width):
        self.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def stack(self, x, y, bottom, top, pads=True):
        """Vias from metal bottom to metal top at one point, with landing pads."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high):
            via = VIAS[index]
            self.centred(via, x, y, VIA_SIZE[via], VIA_SIZE[via])
        if pads:
            for metal in METALS[low:high + 1]:
                self.centred(metal, x, y, *PAD[metal])

    # M3 columns

    def free(self, x, y1, y2):
        low, high = min(y1, y2) - 0.8, max(y1, y2) + 0.8
        return all(abs(x - other) > COLUMN / 2 - 0.01 or high < lo or low > hi
                   for other, lo, hi in self.columns)

    def column(self, start, step, y1, y2, limit=None):
        """The first free column from start, walking by step (a multiple of COLUMN)."""
        x = start
        while not self.free(x, y1, y2):
            x += step
            if limit is not None and (x - limit) * step > 0:
                raise RuntimeError("no free column near %.2f" % start)
        return x

    def take(self, x, y1, y2):
        self.columns.append((x, min(y1, y2), max(y1, y2)))

    def to_lane(self, net, x, y):
        """M3 from (x, y) to the net's lane, with its via. A column to a pair on
        two tracks reaches both, and the via is left to the path, which puts it
        on the P lane here and on the N lane in the mirror."""
        lane = reach(net, y)
        end = lane + (0.145 if lane > y else -0.145)
        self.vwire("Metal3", x, y, end, WIRE3)
        if net in PAIR_TWIN:
            self.split_vias.append((net, x))
        else:
            self.centred("Via3", x, LANE_Y[net], 0.19, 0.19)
        self.take(x, y, lane)
        self.lane_points.setdefault(net, []).append(x)

    def pin(self, net, metal, x, y):
        self.pins.append((net, metal, x, y))


def reach(net, y):
    """The lane a column from y must reach for net: for a pair on two tracks, the farther one."""
    lanes = [LANE_Y[net], LANE_Y[PAIR_TWIN.get(net, net)]]
    return max(lanes) if max(lanes) > y else min(lanes)


def up_grid(x, direction=1):
    """Nearest riser column at or beyond x in the given direction."""
    k = (x / COLUMN)
    k = int(-(-k // 1)) if direction > 0 else int(k // 1)
    return round(k * COLUMN, 3)


def down_grid(x, direction=1):
    return round(up_grid(x - COLUMN / 2, direction) + COLUMN / 2, 3)


# Transistor rows

def mos_unit(device):
    params = device["params"]
    width, fingers = microns(params["w"]), int(params["ng"])
    finger = width / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError("finger width %.4f um is not a whole 10 nm step" % finger)
    cell = pcell("nmos", model="sg13_lv_nmos", w=params["w"], l=params["l"], ng=params["ng"])
    active = db.DBox()
    for box in shapes_of(cell, "Activ"):
        active += box
    stripes = [box for box in shapes_of(cell, "Metal1") if box.bottom >= -0.001 and box.top <= active.top + 0.001]
    gates = [box for box in shapes_of(cell, "GatPoly")]
    return dict(cell=cell, active=active, stripes=[box.center().x for box in stripes],
                gates=[(box.left, box.right) for box in gates])


def plan_row(block, row, x0, y0):
    """Where the units, straps and gate bars of one row go."""
    devices = block_devices(block)
    units = []
    x = x0
    for name in row["units"]:
        if name in GAPS:
            x += GAPS[name] - UNIT_GAP
            continue
        unit = mos_unit(devices[name])
        unit.update(name=name, x=x, nodes=devices[name]["nodes"])
        units.append(unit)
        x += unit["active"].width() + UNIT_GAP
    plan = dict(units=units, x0=x0, y0=y0, x_end=x - UNIT_GAP)

    # strap levels from the bottom up
    levels = row["levels"]
    wide = row.get("wide", {})
    plan["ptap"] = levels[0] == ["VSS"]
    level_y = []
    y = y0 + (0.5 if plan["ptap"] else 0.4) - STRAP_WIDTH / 2
    for level in levels:
        width = max(wide.get(net, STRAP_WIDTH) for net in level)
        level_y.append(y + width / 2)
        y += width + row.get("strap_gap", STRAP_PITCH - STRAP_WIDTH)
    plan["level_y"] = level_y

    # The top strap sits at the usual pitch below the active, whatever the
    # gap between straps, so that the stripes stay short.
    y = level_y[-1] + width / 2 + STRAP_PITCH - STRAP_WIDTH
    plan["y_active"] = y_active = y + 0.4
    plan["finger"] = finger = max(unit["active"].height() for unit in units)

    # gate bar and gate straps above
    plan["gate_y0"] = gate_y0 = y_active + finger + 0.25
    gate_width = row.get("gate_width", GATE_STRAP_WIDTH)
    gate_pitch = gate_width + row.get("gate_gap", GATE_STRAP_PITCH - GATE_STRAP_WIDTH)
    plan["gate_width"] = gate_width
    plan["gate_strap_y"] = {net: gate_y0 + 0.6 + gate_width / 2 + k * gate_pitch
                            for k, net in enumerate(row["gates"])}
    plan["top"] = gate_y0 + 0.6 + len(row["gates"]) * gate_pitch
    return plan


def crossing(canvas, x, y_first, y_second, width_first, width_second):
    """Cross a pair over in the gap the two halves of a row leave at x. The
    half's strap at y_first steps across to the mirror's strap at y_second on
    Metal3, and the half's strap at y_second hops over it on Metal4 to the
    mirror's at y_first. Both halves stop CROSS_GAP short of x."""
    bottom, top = min(y_first, y_second) - 0.145, max(y_first, y_second) + 0.145
    before, after = x - COLUMN, x + COLUMN
    canvas.hwire("Metal2", y_first, x - CROSS_GAP, x + 0.2, width_first)
    canvas.hwire("Metal2", y_second, x - 0.2, x + CROSS_GAP, width_second)
    canvas.centred("Via2", x, y_first, 0.19, 0.19)
    canvas.centred("Via2", x, y_second, 0.19, 0.19)
    canvas.vwire("Metal3", x, bottom, top, WIRE3)

    canvas.stack(before, y_second, "Metal2", "Metal4", pads=False)
    canvas.centred("Metal3", before, y_second, *PAD["Metal3"])
    canvas.hwire("Metal4", y_second, before - 0.2, after + 0.2, 0.4)
    canvas.centred("Via3", after, y_second, 0.19, 0.19)
    canvas.vwire("Metal3", after, bottom, top, WIRE3)
    canvas.centred("Via2", after, y_first, 0.19, 0.19)
    for column in (before, x, after):
        canvas.take(column, bottom, top)


def mos_row(canvas, block, row, y0, centre):
    """The left half of one row, centred on x = 0 and placed at centre: S/D
    straps below, gate bar and straps above. Returns the row's top, and its
    ptap and crossings for the path to draw once. Inner straps run on to the
    path's centre line, and their mirror images as far the other way, so that
    both nets of a pair carry the same length on either level."""
    plan = plan_row(block, row, snap(-row_width(block, row) / 2), y0)
    units = [unit for unit in plan["units"] if unit["x"] + unit["active"].width() / 2 < 0]
    levels, level_y = row["levels"], plan["level_y"]
    y_active, finger, gate_y0 = plan["y_active"], plan["finger"], plan["gate_y0"]
    x0, x_end = plan["x0"], plan["x_end"]
    wide = row.get("wide", {})
    for unit in units:
        canvas.place(unit["cell"], unit["x"], y_active)

    # S/D stripes down to their straps
    strap_span = {}
    if plan["ptap"]:
        strap_span[("VSS", 0)] = (x0 + 0.5, x0 + 0.5)
    level_of = {net: k for k, nets in enumerate(levels) for net in nets}
    for unit in units:
        drain, source = unit["nodes"][0], unit["nodes"][2]
        for index, stripe in enumerate(unit["stripes"]):
            net = source if index % 2 == 0 else drain
            level = level_of[net]
            sx = unit["x"] + stripe
            strap = level_y[level]
            canvas.box("Metal1", sx - 0.105, strap - 0.145, sx + 0.105, y_active + 0.2)
            canvas.centred("Via1", sx, strap, 0.19, 0.19)
            left, right = strap_span.get((net, level), (sx, sx))
            strap_span[(net, level)] = (min(left, sx), max(right, sx))

    # ptap vias clear of the stripes' own and of their mirror images
    if plan["ptap"]:
        taken = [unit["x"] + stripe for unit in units for stripe in unit["stripes"][::2]
                 if unit["nodes"][2] == "VSS"]
        for k in range(int(-x0 - 0.5) + 1):
            via_x = x0 + 0.5 + k
            if via_x < -0.3 and all(abs(via_x - other) > 0.45 for other in taken):
                canvas.centred("Via1", via_x, y0 + 0.5, 0.19, 0.19)

    # gate bars and tabs
    gate_strap_y = plan["gate_strap_y"]
    gate_span = {}
    own_gates = []
    for unit in units:
        ux, gate_net = unit["x"], unit["nodes"][1]
        first, last = unit["gates"][0], unit["gates"][-1]
        for left, right in unit["gates"]:
            canvas.box("GatPoly", ux + left, y_active + finger, ux + right, gate_y0 + 0.3)
            canvas.centred("Cont", ux + (left + right) / 2, gate_y0 + 0.15, 0.16, 0.16)
        canvas.box("GatPoly", ux + first[0] - 0.1, gate_y0, ux + last[1] + 0.1, gate_y0 + 0.3)
        bar_left = ux + (first[0] + first[1]) / 2 - 0.13
        bar_right = ux + (last[0] + last[1]) / 2 + 0.13
        canvas.box("Metal1", bar_left, gate_y0 + 0.02, bar_right, gate_y0 + 0.28)
        if gate_net in gate_strap_y:
            strap = gate_strap_y[gate_net]
            tabs = max(1, int(round((bar_right - bar_left) / 6.0)))
            for k in range(tabs):
                tab_x = snap(bar_left + (k + 0.5) * (bar_right - bar_left) / tabs)
                canvas.box("Metal1", tab_x - 0.155, gate_y0 + 0.1, tab_x + 0.155, strap + 0.155)
                canvas.centred("Via1", tab_x, strap, 0.19, 0.19)
            left, right = gate_span.get(gate_net, (bar_left, bar_right))
            gate_span[gate_net] = (min(left, bar_left), max(right, bar_right))
        else:
            own_gates.append((gate_net, bar_left, bar_right))

    # pairs that cross over on the centre line
    crossings = []
    crossed = set()
    strap_level = {net: k for net, k in strap_span}
    for net, k in sorted(strap_level.items(), key=lambda item: -item[1]):
        twin = TWINS.get(net, net)
        if twin != net and twin in strap_level and net not in crossed:
            crossings.append((level_y[k], level_y[strap_level[twin]],
                              wide.get(net, STRAP_WIDTH), wide.get(twin, STRAP_WIDTH)))
            crossed.update((net, twin))
    if len(row["gates"]) == 2 and TWINS.get(row["gates"][0]) == row["gates"][1]:
        crossings.append((gate_strap_y[row["gates"][0]], gate_strap_y[row["gates"][1]],
                          plan["gate_width"], plan["gate_width"]))
        crossed.update(row["gates"])

    # straps and their risers, on the outer side or next to the crossing
    # Risers by the crossing stay clear of the centre band, whose resistors
    # take their columns without a search.
    sides = row.get("risers", {})
    middle = up_grid(-max(band_width(block, block["centre"]) / 2, CROSS_GAP + 1.6) - 1.0, -1)
    inner = row.get("inner", set())
    straps = [(net, level_y[k], wide.get(net, STRAP_WIDTH), span)
              for (net, k), span in sorted(strap_span.items())]
    straps += [(net, gate_strap_y[net], plan["gate_width"], gate_span[net])
               for net in row["gates"] if net in gate_span]
    for net, y, width, (left, right) in straps:
        core = net_name(block, net)
        ends = [left - 0.2, right + 0.2]
        if TWINS.get(net, net) == net:
            ends.append(0.0)
        elif net in crossed:
            ends.append(-CROSS_GAP)
        if sides.get(net, "left") in ("left", "middle"):
            if sides.get(net) == "middle":
                x = canvas.column(middle, -COLUMN, y, reach(core, y), limit=left)
            else:
                x = canvas.column(up_grid(left - 0.5, -1), -COLUMN, y, reach(core, y))
            canvas.centred("Via2", x, y, 0.19, 0.19)
            canvas.to_lane(core, x, y - 0.145)
            ends.append(x - 0.2)
        if net in inner:
            ends.append(0.6 - centre)
            canvas.pin(core, "Metal2", 1.0 - centre, y)
        canvas.hwire("Metal2", y, min(ends), max(ends), width)

    # aux gates rise on their own columns
    # A bar of one or two fingers may hold no riser column, so the bar runs on
    # in Metal1 to the nearest free one, which stays on the riser grid to keep
    # clear of the passives' drops.
    for gate_net, left, right in own_gates:
        core = net_name(block, gate_net)
        x = up_grid(left + 0.2, 1)
        if x > right - 0.2:
            middle = (left + right) / 2
            near = sorted((up_grid(middle, 1), up_grid(middle, -1)), key=lambda column: abs(column - middle))
            near = [column for column in near
                    if abs(column - middle) < 0.75 and canvas.free(column, gate_y0 + 0.15, reach(core, gate_y0))]
            if not near:
                raise RuntimeError("no free column near the gate bar at %.2f" % middle)
            x = near[0]
            canvas.box("Metal1", min(x - 0.155, left), gate_y0 + 0.02, max(x + 0.155, right), gate_y0 + 0.28)
        else:
            x = canvas.column(x, COLUMN, gate_y0 + 0.15, reach(core, gate_y0), limit=right - 0.2)
        canvas.stack(x, gate_y0 + 0.15, "Metal1", "Metal2")
        canvas.centred("Via2", x, gate_y0 + 0.15, 0.19, 0.19)
        canvas.to_lane(core, x, gate_y0 + 0.15 - 0.145)
    ptap = (x0, y0, x_end - x0) if plan["ptap"] else None
    return plan["top"], ptap, crossings


def row_width(block, row):
    plan = plan_row(block, row, 0.0, 0.0)
    return plan["x_end"]


def stack_height(block):
    return sum(plan_row(block, row, 0.0, 0.0)["top"] + ROW_GAP for row in block["rows"]) - ROW_GAP


# Passives

def resistor_group(canvas, block, names, x0, y0):
    """Resistors side by side, bodies from y0 up, both ends dropped to the lanes."""
    devices = block_devices(block)
    x = x0
    for name in names:
        device = devices[name]
        width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
        kind = device["model"]
        cell = pcell(kind, model="res_" + kind, w=device["params"]["w"], l=device["params"]["l"], b="0")
        column = down_grid(x + 0.25)
        left = column - 0.25
        canvas.place(cell, left, y0)
        low, high = net_name(block, device["nodes"][0]), net_name(block, device["nodes"][1])

        # lower end straight down
        bottom, top = y0 - 0.28, y0 + length + 0.28
        canvas.stack(column, bottom, "Metal1", "Metal3")
        canvas.to_lane(low, column, bottom)

        # upper end on the next column, over the body where it is wide enough
        if width >= 1.7:
            canvas.stack(column + COLUMN, top, "Metal1", "Metal3")
        else:
            canvas.centred("Via1", column, top, 0.19, 0.19)
            canvas.hwire("Metal2", top, column - 0.2, column + COLUMN + 0.2, 0.4)
            canvas.centred("Via2", column + COLUMN, top, 0.19, 0.19)
            canvas.centred("Metal3", column + COLUMN, top, *PAD["Metal3"])
        canvas.to_lane(high, column + COLUMN, top)
        x = max(left + width, column + COLUMN + 0.2) + 1.2
    return x - 1.2


def cap_stack(canvas, block, names, x0, y0, mode="caps", centre=None):
    """MIMs stacked from y0 up, each plate dropped to its lane on its own column.
    The top plate's island sits at the plate's left edge ("caps"), at its right
    edge ("caps_inner"), or next to centre ("caps_centred"). A "caps_joined"
    stack has no islands: its top plates are tied on TopMetal1 along the right
    edge and bridged to the plate of the next group."""
    devices = block_devices(block)
    y = y0
    right = x0
    plates = []
    for name in names:
        params = devices[name]["params"]
        nodes = devices[name]["nodes"]
        width, length = microns(params["w"]), microns(params["l"])
        cell = pcell("cmim", model="cap_cmim", w=params["w"], l=params["l"])
        plate = shapes_of(cell, "TopMetal1")[0]
        mim_x = x0 + 0.6
        canvas.place(cell, mim_x, y)
        top_net, bottom_net = net_name(block, nodes[0]), net_name(block, nodes[1])
        plates.append(db.DBox(mim_x + plate.left, y + plate.bottom, mim_x + plate.right, y + plate.top))

        # top plate: TopMetal1 tab down to an island below the Metal5 plate
        island_y = y - 1.51
        tab_y = y - 1.3
        if mode == "caps_joined":
            first_tab = down_grid(mim_x + plate.left + 0.82)
        else:
            if mode == "caps_inner":
                start, step, limit = down_grid(mim_x + plate.right - 0.82, -1), -COLUMN, mim_x + 4.0
            elif mode == "caps_centred":
                middle = mim_x + plate.center().x if centre is None else centre
                start, step, limit = down_grid(middle, -1), COLUMN, mim_x + width - 4.0
            else:
                start, step, limit = down_grid(mim_x + plate.left + 0.82), COLUMN, mim_x + width - 4.0
            island = canvas.column(start, step, island_y, reach(top_net, island_y), limit=limit)
            canvas.vwire("TopMetal1", island, y + plate.bottom + 0.5, island_y - 0.82, 1.64)
            canvas.stack(island, island_y, "Metal3", "TopMetal1")
            canvas.to_lane(top_net, island, island_y)
            first_tab = down_grid(island + (-2.4 if mode == "caps_inner" else 2.4), -1 if mode == "caps_inner" else 1)

        # bottom plate: Metal5 tab
        if mode == "caps_inner":
            tab = canvas.column(down_grid(mim_x + plate.left + 0.6), COLUMN, tab_y, reach(bottom_net, tab_y),
                                limit=island - 2.4)
        else:
            tab = canvas.column(first_tab, COLUMN, tab_y, reach(bottom_net, tab_y),
                                limit=mim_x + width - 0.6)
        canvas.vwire("Metal5", tab, y - 0.3, y - 1.6, 0.6)
        canvas.stack(tab, tab_y, "Metal3", "Metal5", pads=False)
        canvas.centred("Metal4", tab, tab_y, *PAD["Metal4"])
        canvas.centred("Metal3", tab, tab_y, *PAD["Metal3"])
        canvas.to_lane(bottom_net, tab, tab_y)

        y += length + 1.2 + CAP_STACK_GAP
        right = max(right, mim_x + width + 0.6)

    # joined top plates: spine up the right edge, bridge to the next group
    if mode == "caps_joined":
        edge = min(box.right for box in plates)
        canvas.box("TopMetal1", edge - 2.0, plates[0].bottom, edge, plates[-1].top)
        bridge_y = plates[0].bottom + 1.0
        canvas.box("TopMetal1", edge - 2.0, bridge_y, right + PASSIVE_GAP + 0.6 + 2.0, bridge_y + 3.0)
    return right


def group_height(block, kind, names):
    devices = block_devices(block)
    lengths = [microns(devices[name]["params"]["l"]) for name in names]
    if kind == "resistors":
        return 0.5 + max(lengths) + 0.28
    return 2.5 + sum(lengths) + (len(lengths) - 1) * (1.2 + CAP_STACK_GAP)


def passive_band(canvas, block, groups, x0, y0, centre=None):
    """Resistor groups and MIM stacks side by side; returns the band's right end."""
    x = x0
    for kind, names in groups:
        if kind == "resistors":
            x = resistor_group(canvas, block, names, x, y0 + 0.5)
        else:
            x = cap_stack(canvas, block, names, x, y0 + 2.5, kind, centre)
        x += PASSIVE_GAP
    return x - PASSIVE_GAP


def band_width(block, groups):
    """A band's width, drawn once on a scratch cell."""
    if not groups:
        return 0.0
    scratch = Canvas(layout.create_cell("scratch"))
    width = passive_band(scratch, block, groups, 0.0, 0.0)
    layout.delete_cell(scratch.cell.cell_index())
    return width


# Floorplan

def twin_nets():
    """Each core net of a P/N pair in the I path against its twin."""
    twins = {}
    for block in BLOCKS:
        for local, twin in TWINS.items():
            twins[net_name(block, local)] = net_name(block, twin)
    return twins


TWIN_NET = twin_nets()


def check_mirror(block):
    """The mirror of the left half must hold the twin of every unit and passive."""
    devices = block_devices(block)

    def twin_of(name, other):
        mine, theirs = devices[name], devices[other]
        nodes = [TWINS.get(node, node) for node in mine["nodes"]]
        if theirs["nodes"] != nodes or theirs["params"] != mine["params"]:
            raise RuntimeError("%s %s is no twin of %s" % (block["instance"], other, name))

    for row in block["rows"]:
        for name, other in zip(row["units"], reversed(row["units"])):
            if name in GAPS or other in GAPS:
                if name != other:
                    raise RuntimeError("%s row %s is not symmetric" % (block["instance"], row["units"]))
            else:
                twin_of(name, other)
    placed = set()
    for _, names in block["passives"]:
        for name in names:
            twin_of(name, name[:-1] + "N")
            placed.update((name, name[:-1] + "N"))
    for _, names in block["centre"] + block.get("above", []):
        for name in names:
            twin_of(name, name)
            placed.add(name)
    passives = {name for name, device in devices.items() if not device["model"].startswith("sg13_")}
    if placed != passives:
        raise RuntimeError("%s passives placed: %s" % (block["instance"], " ".join(sorted(placed ^ passives))))


def place_block(canvas, block, x, band, passives_y):
    """One block from x: its left half drawn once and placed twice, the second
    mirrored about the block's centre, then the parts on the centre line."""
    rows = max(row_width(block, row) for row in block["rows"])
    half_band = band_width(block, block["passives"])
    centre_band = band_width(block, block["centre"])
    above_band = band_width(block, block.get("above", []))
    passives = 2 * half_band + (centre_band + 2 * PASSIVE_GAP if block["centre"] else PASSIVE_GAP)
    span = snap(max(rows, passives, above_band) + 2 * block["gap"])
    centre = snap(x + span / 2)

    half = Canvas(layout.create_cell("rx_core_" + block["key"]))
    y = band - stack_height(block)
    ptaps, crossings = [], []
    for row in block["rows"]:
        top, ptap, row_crossings = mos_row(half, block, row, snap(y), centre)
        ptaps += [ptap] if ptap else []
        crossings += row_crossings
        y = top + ROW_GAP
    passive_band(half, block, block["passives"], snap(-passives / 2), passives_y)

    canvas.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DVector(centre, 0))))
    canvas.cell.insert(db.DCellInstArray(half.cell.cell_index(),
                                         db.DTrans(db.DTrans.M90, db.DVector(centre, 0))))
    for column, low, high in half.columns:
        canvas.take(centre + column, low, high)
        canvas.take(centre - column, low, high)
    for net, points in half.lane_points.items():
        canvas.lane_points.setdefault(net, []).extend(centre + point for point in points)
        twin = TWIN_NET.get(net, net)
        canvas.lane_points.setdefault(twin, []).extend(centre - point for point in points)
    for net, point in half.split_vias:
        canvas.centred("Via3", centre + point, LANE_Y[net], 0.19, 0.19)
        canvas.centred("Via3", centre - point, LANE_Y[PAIR_TWIN[net]], 0.19, 0.19)
    for net, metal, px, py in half.pins:
        canvas.pin(net, metal, centre + px, py)

    # ptaps, crossings and the centre passives
    for tap_x, tap_y, width in ptaps:
        tap = pcell("ptap1", w="%gu" % round(width, 2), l="1u")
        canvas.place(tap, centre + tap_x, tap_y)
    for crossing_args in crossings:
        crossing(canvas, centre, *crossing_args)
    if block["centre"]:
        passive_band(canvas, block, block["centre"], snap(centre - centre_band / 2), passives_y)

    # The upper tier sits over the inner group of each half and the centre
    # band, and its plates drop to the lanes between the inner groups.
    if block.get("above"):
        inner = [block["passives"][-1]] + block["centre"]
        tier = max(group_height(block, kind, names) for kind, names in inner) + CAP_STACK_GAP
        passive_band(canvas, block, block["above"], snap(centre - above_band / 2), passives_y + tier,
                     centre)
    return x + span


def build_path():
    """One receive path, drawn outwards from the centre line at x = 0."""
    cell = layout.create_cell("rx_core_path")
    canvas = Canvas(cell)

    # channel lanes over the tallest transistor stack
    band = max(stack_height(block) for block in BLOCKS)
    channel = band + 1.5
    shields = []
    for index, net in enumerate(PATH_LANES):
        if net == "gap":
            continue
        if net == "shield":
            shields.append((channel + index * LANE_PITCH, None))
        else:
            LANE_Y[net] = channel + index * LANE_PITCH
    for key, lanes in LOCAL_LANES.items():
        for index, net in enumerate(lanes):
            y = channel + (len(PATH_LANES) + index) * LANE_PITCH
            if net == "gap":
                continue
            if net == "shield":
                shields.append((y, key))
            else:
                LANE_Y[net] = y
                if net not in PAIR_TWIN:
                    LANE_Y[TWIN_NET.get(net, net)] = y
    passives_y = max(LANE_Y.values()) + 2.0

    # blocks side by side
    x = 2.0
    extents = []
    for block in BLOCKS:
        end = place_block(canvas, block, x, band, passives_y)
        extents.append((x + 1.0, end - 1.0))
        x = end

    # lanes, the two of a pair on two tracks equally long
    spans = {net: (min(points) - 0.3, max(points) + 0.3) for net, points in canvas.lane_points.items()}
    for pair in PAIRS:
        both = (min(spans[net][0] for net in pair), max(spans[net][1] for net in pair))
        spans.update({net: both for net in pair})

    # A shared lane runs to the far end of the last block, so that it crosses
    # the columns of both halves of every block alike.
    for net in SHARED:
        spans[net] = (0.0, max(spans[net][1], extents[-1][1] + 0.3))
    drawn = []
    for net, (left, right) in spans.items():
        for other, y, a, b in drawn:
            if y == LANE_Y[net] and left < b + 0.6 and right > a - 0.6:
                raise RuntimeError("lanes %s and %s overlap" % (net, other))
        drawn.append((net, LANE_Y[net], left, right))
        canvas.hwire("Metal4", LANE_Y[net], left, right, LANE_WIDTH)
        if net in SHARED:
            canvas.pin(net, "Metal4", 0.3, LANE_Y[net])
        elif "." not in net:
            canvas.pin(net, "Metal4", left + 0.3, LANE_Y[net])

    # shields over the lanes within SHIELD_REACH tracks, tied to the VSS lane at both ends
    block_of = {}
    for key, lanes in LOCAL_LANES.items():
        block_of.update({net: key for net in lanes})
        block_of.update({TWIN_NET[net]: key for net in lanes if net in TWIN_NET})
    for y, key in shields:
        beside = [(left, right) for net, lane_y, left, right in drawn
                  if net not in SHARED and abs(lane_y - y) < SHIELD_REACH * LANE_PITCH + 0.01
                  and (key is None or block_of.get(net) == key)]
        left = min(span[0] for span in beside)
        right = max(span[1] for span in beside)

        # A shield is tied at both ends of every block it passes, in the gaps
        # between blocks, so that no half has a tie nearer its columns.
        reached = [extent for extent in extents if extent[0] < right and extent[1] > left]
        left, right = min(left, reached[0][0] - 0.3), max(right, reached[-1][1] + 0.3)
        canvas.hwire("Metal4", y, left, right, LANE_WIDTH)
        for x in [end for extent in reached for end in extent]:
            canvas.vwire("Metal3", x, LANE_Y["VSS"] - 0.145, y + 0.145, WIRE3)
            canvas.centred("Via3", x, y, 0.19, 0.19)
            canvas.centred("Via3", x, LANE_Y["VSS"], 0.19, 0.19)
    return cell, canvas


def q_name(net):
    """The Q path's name for a core net of the I path."""
    for block in BLOCKS:
        inet, qnet = block_nets(block, "I"), block_nets(block, "Q")
        for port, name in inet.items():
            if name == net:
                return qnet[port]
    return net


def main():
    for block in BLOCKS:
        models = {CORE["devices"][block["instance"] + side]["model"] for side in "IQ"}
        if len(models) != 1:
            raise RuntimeError("I and Q differ in " + block["instance"])
    for net in SHARED:
        if q_name(net) != net:
            raise RuntimeError(net + " is not shared by I and Q")
    for block in BLOCKS:
        check_mirror(block)
    path, canvas = build_path()
    top = layout.create_cell("rx_core")

    # one path cell, mirrored about the centre line for I
    top.insert(db.DCellInstArray(path.cell_index(), db.DTrans(db.DTrans.M90)))
    top.insert(db.DCellInstArray(path.cell_index(), db.DTrans()))

    # pins in the top cell
    pins = set(CORE["ports"])
    labelled = set()
    for net, metal, x, y in canvas.pins:
        for name, px in ((net, -x), (q_name(net), x)):
            if name not in pins or name in labelled:
                continue
            number = LAYER[metal][0]
            top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(db.DVector(px, y))))
            top.shapes(layout.layer(number, 2)).insert(db.DBox(px - 0.1, y - 0.1, px + 0.1, y + 0.1))
            labelled.add(name)
    missing = pins - labelled
    if missing:
        raise RuntimeError("pins without a label: " + " ".join(sorted(missing)))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print("rx_core: %.1f x %.1f um" % (box.width(), box.height()))


if __name__ == "__main__":
    main()
