#!/usr/bin/env python3
# ==============================================================================
# mdac.py  MDAC assembly: array, OTA, switches and their wiring
# ==============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from primitives import MET1, MET2, MET3, MET4, MET5, VIA2, VIA3, VIA4, WIRE, Drawing, grid

# ------------------------------------------------------------------------------
# Rules and pitches (nm)
# ------------------------------------------------------------------------------
TOP_WIDTH    = 1600    # met5 wire, and its spacing
VIA4_CUT     = 800
VIA4_PAD     = 1200    # met4 round a via4
WIDE_SPACE   = 400     # to met3 or met4 over 3 um wide
LANE         = 600     # met2 lanes beside the array and the OTA
LANE_W       = 300
TRACK        = 600     # channel track pitch
MARGIN       = 1000    # outermost lane to the cell's edge

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
SWITCH_Y     = 4000    # array top to the OTA switches, room for their bottom pads' tracks
OTA_GAP      = 2100    # OTA switches to the OTA's outline, room for their top pads' tracks
SUM_DROP     = 4200    # summing-node via stacks from the axis, on the input pair's gate bars
SUM_LEG      = 6000    # summing-node met5 up into the OTA, clear of the switches' top pads
SUM_PAD      = 1700    # the legs' met4 landing above the OTA's origin, between its VSS and PD buses
SUM_FROM     = 66000   # each run leaves its strap at the upper summing bus, which both straps cover
OUT_TAP      = 49990   # array's middle VSS track, where each output leaves through the Cf straps
CF_STRAP     = 750     # met2 joining each side's Cf bottom plates, in from the array's edge
SWITCH_STACK = 400     # via stacks onto the OTA switches' side pins, out from their edge
WALL         = 3000    # VSS met4 beside the OTA switches, out from their edge
BOOT_GAP     = 2000    # between two bootstraps of a row
PHASE_BAR    = 250     # P1B line under the input bootstraps, on met3
PHASE        = 1300    # P1 line above it, on met4
BOOT_Y       = 2100    # input bootstraps' bottom edge
FEED         = 800     # input bootstraps' GATE and IN lines above them, and their pitch (met3)
ROW_GAP      = 2400    # input bootstraps to the unit switches
CHANNEL      = 800     # a cell's edge to the first track of a channel

# Lanes from the array's edge outwards, by side. Each side's lower bottom-plate
# tracks take the outer lanes, so that no track crosses another's lane. Lanes
# 1 to 8 serve the bottom plates beside the array and the OTA switches and
# bootstraps above it, where no switched capacitor's plate lies beside a
# bootstrapped gate, because each edge of the gate would move its charge.
SHARED = {"out": 0, **{f"plate{unit}": 9 - unit for unit in range(1, 9)}, "phase": 9, "phase bar": 10, "VDD": 11}
LANES = {-1: SHARED | {"TOPP": 1, "BOTTOMP": 2, "VBP": 3, "CMFB": 4, "VCMI": 5, "SHORTGATE": 6, "BOTTOMGATE": 7},
         1: SHARED | {"TOPN": 1, "BOTTOMN": 2, "VBP": 3, "VCM": 4, "REFGATE": 5, "BIASGATE": 6, "TOPGATE": 7}}
PHASES = {-1: ("P1", "P1B"), 1: ("P2", "P2B")}
UNITS = 8

# Bootstraps over the OTA, in rows from the bottom, P side first: name, input, phase side
GATE_BOOTS = [(("BOTTOMGATE", "VBP", -1), ("BIASGATE", "VBP", 1)),
              (("SHORTGATE", "VCM", -1), ("REFGATE", "VCM", 1)),
              (("TOPGATE", "VCMI", 0),)]

# OTA switches' bottom pads: channel track from the top, and the side each leaves on
SWITCH_BOTTOM = {"BOTTOMGATE": (0, -1), "BIASGATE": (0, 1), "CMFB": (1, -1), "VCM": (1, 1), "SHORTGATE": (2, -1),
                 "REFGATE": (2, 1), "VBP": (3, -1), "INIT": (3, 1)}
SWITCH_TOP = {"TOPGATE": (0, 1), "VCMI": (1, -1)}
EDGE_PINS = ("VCM", "VCMI", "INIT")
SWITCH_SIDES = {-1: (("OUTP", "out"), ("TOPP", "TOPP"), ("BOTTOMP", "BOTTOMP")),
                1: (("OUTN", "out"), ("TOPN", "TOPN"), ("BOTTOMN", "BOTTOMN"))}

CHILDREN = ("capacitor_array", "ota", "ota_switches", "unit_switches", "bootstrap")


# ------------------------------------------------------------------------------
# Children
# ------------------------------------------------------------------------------
@dataclass
class Placed:
    cell: gdstk.Cell
    x: int
    y: int
    turn: bool = False       # by 180 degrees
    flip: bool = False       # upside down, before the turn

    def outward(self, x, y):
        y = -y if self.flip else y
        x, y = (-x, -y) if self.turn else (x, y)
        return x + self.x, y + self.y

    def inward(self, x, y):
        x, y = x - self.x, y - self.y
        x, y = (-x, -y) if self.turn else (x, y)
        return x, -y if self.flip else y

    def pin(self, name):
        """A label of the child, in the assembly's nm."""
        for label in self.cell.labels:
            if label.text == name:
                return self.outward(round(label.origin[0] * 1000), round(label.origin[1] * 1000))
        raise ValueError(f"{self.cell.name} has no label {name}")

    def _box(self, corners):
        (x0, y0), (x1, y1) = [self.outward(round(x * 1000), round(y * 1000)) for x, y in corners]
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def box(self):
        return self._box(self.cell.bounding_box())

    def shape(self, layer, x, y):
        """The child's polygon on layer holding the point, as a box."""
        x, y = self.inward(x, y)
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) == layer and polygon.contain(x / 1000, y / 1000):
                return self._box(polygon.bounding_box())
        raise ValueError(f"{self.cell.name} has nothing on {layer} at ({x}, {y})")

    def reference(self):
        return gdstk.Reference(self.cell, (self.x / 1000, self.y / 1000), rotation=math.pi if self.turn else 0,
                               x_reflection=self.flip)


def load(folder):
    """Each child's cell from the GDS that its own script wrote."""
    cells = {}
    for name in CHILDREN:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        found = {cell.name: cell for cell in library.cells}
        if name not in found:
            raise SystemExit(f"{folder / name}.gds holds no cell {name}")
        cells[name] = found[name]
    return cells


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
@dataclass
class Plan:
    array: Placed
    ota: Placed
    switches: Placed     # OTA switches
    units: list          # unit switches, unit 1 at the left
    boots: dict          # input bootstraps by side
    gate_boots: list     # rows over the OTA, each {side: (Placed, gate, input)}
    tracks: list         # channel track heights from the unit switches up
    edge: int            # array's left edge
    left: int            # cell edge on the P side
    top: int

    def lane(self, name, sign=-1):
        return -sign * (self.edge - 700 - LANE * LANES[sign][name])

    def column(self, index, sign=-1):
        """Met3 columns beside the unit switches, counted outwards."""
        return sign * (self.units[-1].box()[2] + 700 + 800 * index)


def floorplan(cells):
    (x0, _), (x1, y1) = cells["bootstrap"].bounding_box()
    boot_w, boot_h = round((x1 - x0) * 1000), round(y1 * 1000)
    boot_top = BOOT_Y + boot_h
    boots = {-1: Placed(cells["bootstrap"], -BOOT_GAP // 2, boot_top, turn=True),
             1: Placed(cells["bootstrap"], BOOT_GAP // 2, boot_top, flip=True)}

    (x0, _), (x1, y1) = cells["unit_switches"].bounding_box()
    pitch, row_h = round((x1 - x0) * 1000), round(y1 * 1000)
    row_y = boot_top + ROW_GAP
    units = [Placed(cells["unit_switches"], (index - UNITS // 2) * pitch, row_y) for index in range(UNITS)]
    tracks = [row_y + row_h + 700 + TRACK * index for index in range(2 * UNITS)]

    array_cell = cells["capacitor_array"]
    (x0, y0), (x1, y1) = array_cell.bounding_box()
    array = Placed(array_cell, -round((x0 + x1) * 500), tracks[-1] + 650 - round(y0 * 1000))
    (_, sy0), _ = cells["ota_switches"].bounding_box()
    switches = Placed(cells["ota_switches"], 0, array.box()[3] + SWITCH_Y - round(sy0 * 1000))
    (_, oy0), _ = cells["ota"].bounding_box()
    core = Placed(cells["ota"], 0, switches.box()[3] + OTA_GAP - round(oy0 * 1000))

    # gate bootstraps in rows over the OTA, each row's channel below it
    rows, y = [], core.box()[3]
    for row in GATE_BOOTS:
        y += 2 * CHANNEL + TRACK * 4
        placed = {}
        for name, signal, side in row:
            x = {-1: -BOOT_GAP // 2, 1: BOOT_GAP // 2, 0: -boot_w // 2}[side]
            placed[side] = (Placed(cells["bootstrap"], x, y, turn=side < 0, flip=side < 0), name, signal)
        rows.append(placed)
        y += boot_h

    edge = array.box()[0]
    left = edge - 700 - LANE * SHARED["VDD"] - LANE_W - MARGIN
    return Plan(array, core, switches, units, boots, rows, tracks, edge, left, y)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def mirror(box, sign=1):
    x0, y0, x1, y1 = box
    return box if sign > 0 else (-x1, y0, -x0, y1)


def via2(drawing, x, y, net=None):
    drawing.box(MET2, x - 185, y - 140, x + 185, y + 140)
    drawing.square(VIA2, x, y, 200)
    drawing.square(MET3, x, y, 500, net)


def via3(drawing, x, y, net=None):
    drawing.square(MET3, x, y, 500, net)
    drawing.square(VIA3, x, y, 200)
    drawing.square(MET4, x, y, 500, net)


def via4(drawing, x, y, net=None):
    drawing.square(MET4, x, y, VIA4_PAD, net)
    drawing.square(VIA4, x, y, VIA4_CUT)
    drawing.square(MET5, x, y, TOP_WIDTH)


def down_to_lane(drawing, x, y, net, holes):
    """A met4 line onto a met2 lane."""
    via3(drawing, x, y, net)
    via2(drawing, x, y, net)
    holes.append((x - 250, y - 250, x + 250, y + 250))


def wire(drawing, layer, x0, y0, x1, y1, width, net=None):
    """A straight run between two points, ends squared off by half its width."""
    half = width // 2
    drawing.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def sheet(drawing, layer, outline, holes):
    """A VSS plate with a clearance cut round every pad of another net."""
    x0, y0, x1, y1 = outline
    plate = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))]
    # Cuts that come near each other become one box, so that no sliver or notch of plate is left between them.
    boxes = [(a - WIDE_SPACE, b - WIDE_SPACE, c + WIDE_SPACE, d + WIDE_SPACE) for a, b, c, d in holes
             if a - WIDE_SPACE < x1 and x0 < c + WIDE_SPACE and b - WIDE_SPACE < y1 and y0 < d + WIDE_SPACE]
    # a cut near the plate's edge runs out through it
    boxes = [(x0 if a - x0 < 2 * WIDE_SPACE else a, y0 if b - y0 < 2 * WIDE_SPACE else b,
              x1 if x1 - c < 2 * WIDE_SPACE else c, y1 if y1 - d < 2 * WIDE_SPACE else d) for a, b, c, d in boxes]
    merged = True
    while merged:
        merged = False
        for i, one in enumerate(boxes):
            for other in boxes[i + 1:]:
                if one[0] - 2 * WIDE_SPACE < other[2] and other[0] - 2 * WIDE_SPACE < one[2] and \
                        one[1] - 2 * WIDE_SPACE < other[3] and other[1] - 2 * WIDE_SPACE < one[3]:
                    boxes.remove(other)
                    boxes[i] = (min(one[0], other[0]), min(one[1], other[1]), max(one[2], other[2]), max(one[3], other[3]))
                    merged = True
                    break
            if merged:
                break
    cuts = [gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000)) for a, b, c, d in boxes]
    for polygon in gdstk.boolean(plate, cuts, "not", layer=layer[0], datatype=layer[1]):
        drawing.cell.add(polygon)


# ------------------------------------------------------------------------------
# Summing nodes
# ------------------------------------------------------------------------------
def summing(drawing, plan):
    """Each strap runs on met5 up the array's edge band, across to the OTA switches' pin at the side, and up onto its gate bar."""
    array, core, switches = plan.array, plan.ota, plan.switches
    strap = max(abs(array.pin("SUMP")[0]), abs(array.pin("SUMN")[0]))
    pad = core.y + SUM_PAD
    pins = {name: switches.shape(MET4, *switches.pin(name)) for name in ("SUMP", "SUMN")}
    if pins["SUMP"][1::2] != pins["SUMN"][1::2]:
        raise SystemExit("the OTA switches' summing-node pins are not at one height")
    run = (pins["SUMP"][1] + pins["SUMP"][3]) // 2
    half = TOP_WIDTH // 2
    for name, sign in (("SUMP", -1), ("SUMN", 1)):
        _, bar_y = core.pin(name)
        x = sign * SUM_DROP
        core.shape(MET1, x, bar_y)
        pin = pins[name]
        edge = switches.box()[0] if sign < 0 else switches.box()[2]
        tap = edge + sign * (VIA4_PAD // 2 - 100)
        for box in ((strap - half, array.y + SUM_FROM, strap + half, run + half),
                    (abs(tap), run - half, strap + half, run + half),
                    (SUM_LEG - half, run - half, SUM_LEG + half, pad)):
            drawing.box(MET5, *mirror(box, sign))

        # onto the OTA switches' pin
        via4(drawing, tap, run, name)
        inner, outer = edge - sign * 100, edge + sign * 500
        drawing.box(MET4, min(inner, outer), pin[1], max(inner, outer), pin[3], name)

        # onto the gate bar, with a met4 jog between the OTA's VSS and PD buses
        via4(drawing, sign * SUM_LEG, pad, name)
        wire(drawing, MET4, sign * SUM_LEG, pad, x, pad, 500, name)
        via3(drawing, x, pad, name)
        drawing.box(MET3, x - 250, min(pad, bar_y) - 250, x + 250, max(pad, bar_y) + 250, name)
        drawing.square(VIA2, x, bar_y, 200)
        drawing.box(MET2, x - 185, bar_y - 140, x + 185, bar_y + 140)
        drawing.via1(x, bar_y)
        drawing.label(name, MET5, sign * strap, run)


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def outputs(drawing, plan, holes):
    """OTA output bus out to the cell's edge, and down a lane to the Cf straps at the array's edge."""
    array, core = plan.array, plan.ota
    for name, port, sign in (("OUTP", "RESP", -1), ("OUTN", "RESN", 1)):
        x, y = core.pin(name)
        bus = core.shape(MET4, x, y)
        lane = plan.lane("out", sign)
        end = bus[0] if sign < 0 else bus[2]
        edge = sign * -plan.left
        drawing.box(MET4, min(end, edge), y - WIRE // 2, max(end, edge), y + WIRE // 2, port)
        down_to_lane(drawing, lane, y, port, holes)
        tap = array.y + OUT_TAP
        strap = (array.box()[0] + CF_STRAP) if sign < 0 else (array.box()[2] - CF_STRAP)
        array.shape(MET2, strap, tap)
        wire(drawing, MET2, lane, tap, lane, y, LANE_W)
        wire(drawing, MET2, lane, tap, strap, tap, LANE_W)
        drawing.label(port, MET4, edge - sign * 200, y)


# ------------------------------------------------------------------------------
# OTA switches
# ------------------------------------------------------------------------------
def drop(drawing, x, y0, y1, net):
    """A met3 stub from a pad to a met1 track."""
    drawing.box(MET3, x - 250, min(y0, y1) - 250, x + 250, max(y0, y1) + 250, net)
    via2(drawing, x, y1, net)
    drawing.via1(x, y1)


def to_lane(drawing, x0, x1, y):
    """A met1 track under the lanes, rising into the lane at x1."""
    wire(drawing, MET1, x0, y, x1, y, 280)
    drawing.via1(x1, y)


def side_pin(drawing, plan, name, x_from, layer, holes):
    """A met1 track from a lane, or a met2 branch of one, at the pin's height, up to met4 beside the switches and onto their pin."""
    pin = plan.switches.shape(MET4, *plan.switches.pin(name))
    sign = -1 if pin[0] < 0 else 1
    edge = plan.switches.box()[0] if sign < 0 else plan.switches.box()[2]
    x, y = edge + sign * SWITCH_STACK, (pin[1] + pin[3]) // 2
    if layer == 1:
        to_lane(drawing, x, x_from, y)
        drawing.via1(x, y)
    else:
        wire(drawing, MET2, x_from, y, x, y, LANE_W)
    via2(drawing, x, y, name)
    via3(drawing, x, y, name)
    drawing.box(MET4, min(x, edge - sign * 100), y - 250, max(x, edge - sign * 100), y + 250, name)
    holes.append((x - 250, y - 250, x + 250, y + 250))
    return y


def ota_switches(drawing, plan, holes):
    """Side pins from their lanes; bottom and top pads down or up to channel tracks and out to lanes or the edge."""
    switches, core = plan.switches, plan.ota
    bottom, top = switches.box()[1], switches.box()[3]
    spans = {}          # (side, lane): heights the lane must reach

    for sign, pins in SWITCH_SIDES.items():
        for name, lane in pins:
            layer = 2 if lane == "out" else 1
            y = side_pin(drawing, plan, name, plan.lane(lane, sign), layer, holes)
            spans.setdefault((sign, lane), []).append(y)

    for pads, base, step in ((SWITCH_BOTTOM, bottom - CHANNEL, -TRACK), (SWITCH_TOP, top + CHANNEL, TRACK)):
        for name, (index, sign) in pads.items():
            x, pad_y = switches.pin(name)
            y = base + step * index
            drop(drawing, x, pad_y, y, name)
            edge = sign * -plan.left
            if name in LANES[sign]:
                lane = plan.lane(name, sign)
                to_lane(drawing, x, lane, y)
                spans.setdefault((sign, name), []).append(y)
                drawing.label(name, MET1, (x + lane) // 2, y)
            if name in EDGE_PINS:
                wire(drawing, MET1, x, y, edge - sign * 140, y, 280)
                drawing.label(name, MET1, edge - sign * 200, y)

    # VSS walls on met4 beside the switches, between each side's output pin and summing-node landing
    sums = {sign: switches.shape(MET4, *switches.pin(name)) for sign, name in ((-1, "SUMP"), (1, "SUMN"))}
    landing = (sums[-1][1] + sums[-1][3]) // 2 - VIA4_PAD // 2
    for sign, name in ((-1, "OUTP"), (1, "OUTN")):
        out = switches.shape(MET4, *switches.pin(name))
        low, high = out[3] + WIDE_SPACE, min(sums[sign][1], landing) - WIDE_SPACE
        edge = switches.box()[0] if sign < 0 else switches.box()[2]
        inner, outer = edge + sign * WIDE_SPACE, edge + sign * WALL
        drawing.box(MET4, min(inner, outer), low, max(inner, outer), high, "VSS")
        via3(drawing, edge + sign * (WALL - 500), grid((low + high) // 2), "VSS")

    # VSS pad up into the OTA's VSS bus
    x, pad_y = switches.pin("VSS")
    _, bus_y = core.pin("VSS")
    drawing.box(MET3, x - 250, pad_y - 250, x + 250, bus_y + 250, "VSS")
    drawing.square(VIA3, x, bus_y, 200)
    return spans


# ------------------------------------------------------------------------------
# Gate bootstraps over the OTA
# ------------------------------------------------------------------------------
def gate_bootstraps(drawing, plan, spans, holes):
    """Each row's GATE and IN drop to the channel below it, and its phases rise to the channel above."""
    below = None
    for row in plan.gate_boots:
        bottom = min(placed.box()[1] for placed, _, _ in row.values())
        tracks = [bottom - CHANNEL - TRACK * index for index in range(4)]
        for side, (placed, gate, signal) in row.items():
            for pin, net, index in (("IN", signal, 0), ("GATE", gate, 1)):
                x, pad_y = placed.pin(pin)
                drop(drawing, x, pad_y, tracks[index], net)
                sign = side or (-1 if net == "VCMI" else 1)
                if net == "VCM" and side < 0:
                    continue            # joined by the N side's track
                x_from = -x if net == "VCM" else x
                to_lane(drawing, x_from, plan.lane(net, sign), tracks[index])
                spans.setdefault((sign, net), []).append(tracks[index])
                drawing.label(net, MET1, (x + plan.lane(net, sign)) // 2, tracks[index])
        if below:
            for side, (placed, _, _) in below.items():
                for pin, lane, index in (("P1", "phase", 2), ("P1B", "phase bar", 3)):
                    x, pad_y = placed.pin(pin)
                    drop(drawing, x, pad_y, tracks[index], PHASES[side][index - 2])
                    to_lane(drawing, x, plan.lane(lane, side), tracks[index])
                    spans.setdefault((side, lane), []).append(tracks[index])
        below = row

    # the top bootstrap's phases are the cell's P1E and P1EB
    placed = plan.gate_boots[-1][0][0]
    for pin, port in (("P1", "P1E"), ("P1B", "P1EB")):
        drawing.label(port, MET3, *placed.pin(pin))

    # supply straps out to the VDD lanes and the VSS plates
    for row in plan.gate_boots:
        placed = next(iter(row.values()))[0]
        for name in ("VDD", "VSS"):
            strap = placed.shape(MET4, *placed.pin(name))
            reach_x = plan.lane("VDD") if name == "VDD" else plan.left + 600
            drawing.box(MET4, reach_x - 300, strap[1], -reach_x + 300, strap[3], name)
            y = (strap[1] + strap[3]) // 2
            for sign in (-1, 1):
                if name == "VDD":
                    down_to_lane(drawing, plan.lane("VDD", sign), y, name, holes)
                    spans.setdefault((sign, "VDD"), []).append(y)
                else:
                    via3(drawing, sign * -reach_x, y, name)


# ------------------------------------------------------------------------------
# OTA's CMFB nets and VBP out to their lanes
# ------------------------------------------------------------------------------
def ota_nets(drawing, plan, spans, holes):
    core = plan.ota
    for sign in (-1, 1):
        top, bottom = ("TOPP", "BOTTOMP") if sign < 0 else ("TOPN", "BOTTOMN")
        x, y = core.pin(top)
        line = core.shape(MET4, x, y)
        end = line[0] if sign < 0 else line[2]
        wire(drawing, MET4, end, y, plan.lane(top, sign), y, WIRE, top)
        down_to_lane(drawing, plan.lane(top, sign), y, top, holes)
        spans.setdefault((sign, top), []).append(y)

        x, y = core.pin(bottom)
        line = core.shape(MET3, x, y)
        end = line[0] if sign < 0 else line[2]
        wire(drawing, MET3, end, y, plan.lane(bottom, sign), y, 400, bottom)
        via2(drawing, plan.lane(bottom, sign), y, bottom)
        holes.append((min(end, plan.lane(bottom, sign)) - 250, y - 250, max(end, plan.lane(bottom, sign)) + 250, y + 250))
        spans.setdefault((sign, bottom), []).append(y)

        # VBP: the P side's bus already runs out to the edge
        x, y = core.pin("VBP")
        line = core.shape(MET4, x, y)
        if sign > 0:
            wire(drawing, MET4, line[2], y, plan.lane("VBP", sign), y, WIRE, "VBP")
        down_to_lane(drawing, plan.lane("VBP", sign), y, "VBP", holes)
        spans.setdefault((sign, "VBP"), []).append(y)

    x, y = core.pin("CMFB")
    line = core.shape(MET4, x, y)
    wire(drawing, MET4, line[0], y, plan.lane("CMFB"), y, WIRE, "CMFB")
    down_to_lane(drawing, plan.lane("CMFB"), y, "CMFB", holes)
    spans.setdefault((-1, "CMFB"), []).append(y)


def lanes(drawing, plan, spans):
    for (sign, name), heights in spans.items():
        wire(drawing, MET2, plan.lane(name, sign), min(heights), plan.lane(name, sign), max(heights),
             500 if name == "VDD" else LANE_W)


# ------------------------------------------------------------------------------
# Unit switches: bottom plates to the array, decisions to the cell's edges
# ------------------------------------------------------------------------------
def bottom_plates(drawing, plan):
    """Pads rise on met3 to met2 tracks, which run out to the lanes; decisions leave on met1 under the phase lanes."""
    array = plan.array
    pad_top = plan.units[0].box()[3]
    for unit, placed in enumerate(plan.units, 1):
        for pad, port, sign, track in (("D", f"D{unit}", -1, unit - 1), ("DB", f"DB{unit}", 1, unit - 1),
                                       ("BOTP", f"BP{unit}", -1, UNITS + unit - 1), ("BOTN", f"BN{unit}", 1, UNITS + unit - 1)):
            x, _ = placed.pin(pad)
            y = plan.tracks[track]
            drawing.box(MET3, x - 250, pad_top - 400, x + 250, y + 250, port)
            via2(drawing, x, y, port)
            if pad.startswith("D"):
                turn = plan.lane("plate1", sign)
                wire(drawing, MET2, x, y, turn, y, LANE_W)
                drawing.via1(turn, y)
                edge = sign * -plan.left
                wire(drawing, MET1, turn, y, edge - sign * 140, y, 280)
                drawing.label(port, MET1, edge - sign * 200, y)
            else:
                lane = plan.lane(f"plate{unit}", sign)
                _, plate_y = array.pin(f"B{'P' if sign < 0 else 'N'}{unit}")
                plate_x = array.box()[0] if sign < 0 else array.box()[2]
                wire(drawing, MET2, x, y, lane, y, LANE_W)
                wire(drawing, MET2, lane, y, lane, plate_y, LANE_W)
                drawing.via1(lane, plate_y)
                wire(drawing, MET1, lane, plate_y, plate_x - sign * 100, plate_y, 2 * 140)
                drawing.label(port, MET1, plate_x + sign * 200, plate_y)


# ------------------------------------------------------------------------------
# Unit switch buses and input bootstraps
# ------------------------------------------------------------------------------
def row_buses(drawing, plan, spans, holes):
    first, last = plan.units[0], plan.units[-1]
    row_left, row_right = first.box()[0], last.box()[2]

    def extend(name, sign, to):
        x, y = (first if sign < 0 else last).pin(name)
        end = row_left if sign < 0 else row_right
        drawing.box(MET4, min(end, to), y - WIRE // 2, max(end, to), y + WIRE // 2, name)
        return y

    for sign, (gate, signal) in ((-1, ("GATEP", "INP")), (1, ("GATEN", "INN"))):
        edge = sign * -plan.left
        boot = plan.boots[sign]
        for index, (name, pin) in enumerate(((gate, "GATE"), (signal, "IN"))):
            y = extend(name, sign, edge)
            drawing.label(name, MET4, edge - sign * 200, y)
            column = plan.column(1 - index, sign)
            x, pad_y = boot.pin(pin)
            line = boot.box()[3] + FEED * (index + 1)
            drawing.box(MET3, x - 250, pad_y - 250, x + 250, line + 250, name)
            wire(drawing, MET3, x, line, column, line, 500, name)
            wire(drawing, MET3, column, line, column, y, 500, name)
            via3(drawing, column, y, name)

        # phases of the N side's buses rise in lanes on that side
        phase, phase_bar = PHASES[sign]
        for name, lane in ((phase, "phase"), (phase_bar, "phase bar")):
            if sign > 0:
                y = extend(name, sign, edge)
                down_to_lane(drawing, plan.lane(lane, sign), y, name, holes)
                spans.setdefault((sign, lane), []).append(y)
                drawing.label(name, MET4, edge - sign * 200, y)

        # references and supplies
        for name in ("VREFP", "VREFN"):
            if sign < 0:
                y = extend(name, sign, edge)
                drawing.label(name, MET4, edge - sign * 200, y)
        y = extend("VDD", sign, plan.lane("VDD", sign))
        down_to_lane(drawing, plan.lane("VDD", sign), y, "VDD", holes)
        spans.setdefault((sign, "VDD"), []).append(y)
        y = extend("VSS", sign, edge)
        via3(drawing, edge - sign * 600, y, "VSS")


def input_bootstraps(drawing, plan, spans, holes):
    """P1 and P1B under the bootstraps to their lanes; the supply straps joined and taken to the lanes and spines."""
    boots = plan.boots
    x_p1 = {sign: boots[sign].pin("P1")[0] for sign in (-1, 1)}
    x_p1b = {sign: boots[sign].pin("P1B")[0] for sign in (-1, 1)}
    edge = plan.left
    for sign in (-1, 1):
        _, pad_y = boots[sign].pin("P1")
        drawing.box(MET3, x_p1[sign] - 250, PHASE - 250, x_p1[sign] + 250, pad_y + 250, "P1")
        via3(drawing, x_p1[sign], PHASE, "P1")
        drawing.box(MET3, x_p1b[sign] - 250, PHASE_BAR - 250, x_p1b[sign] + 250, pad_y + 250, "P1B")
    wire(drawing, MET4, edge + WIRE // 2, PHASE, x_p1[1], PHASE, WIRE, "P1")
    wire(drawing, MET3, edge + WIRE // 2, PHASE_BAR, x_p1b[1], PHASE_BAR, WIRE, "P1B")
    down_to_lane(drawing, plan.lane("phase"), PHASE, "P1", holes)
    via2(drawing, plan.lane("phase bar"), PHASE_BAR, "P1B")
    spans.setdefault((-1, "phase"), []).append(PHASE)
    spans.setdefault((-1, "phase bar"), []).append(PHASE_BAR)
    drawing.label("P1", MET4, edge + 200, PHASE)
    drawing.label("P1B", MET3, edge + 200, PHASE_BAR)

    for name in ("VDD", "VSS"):
        strap = boots[1].shape(MET4, *boots[1].pin(name))
        reach, y = plan.lane("VDD") if name == "VDD" else plan.left + 600, (strap[1] + strap[3]) // 2
        drawing.box(MET4, reach - 300, strap[1], -reach + 300, strap[3], name)
        for sign in (-1, 1):
            if name == "VDD":
                down_to_lane(drawing, plan.lane("VDD", sign), y, name, holes)
                spans.setdefault((sign, "VDD"), []).append(y)
            else:
                via3(drawing, sign * -reach, y, name)


# ------------------------------------------------------------------------------
# Supplies and biases
# ------------------------------------------------------------------------------
BUSES = ("PD", "VBOOSTN", "VBP", "VBN", "VBOOSTP", "PDB")


def supplies(drawing, plan, spans, holes):
    array, core = plan.array, plan.ota

    # OTA bias buses out to the P side's edge
    for name in BUSES:
        x, y = core.pin(name)
        bus = core.shape(MET4, x, y)
        drawing.box(MET4, plan.left, y - WIRE // 2, bus[0], y + WIRE // 2, name)
        drawing.label(name, MET4, plan.left + 200, y)
    x, y = core.pin("VDD")
    bus = core.shape(MET4, x, y)
    drawing.box(MET4, plan.left, y - WIRE // 2, -plan.left, y + WIRE // 2, "VDD")
    drawing.label("VDD", MET4, plan.left + 200, y)
    for sign in (-1, 1):
        down_to_lane(drawing, plan.lane("VDD", sign), y, "VDD", holes)
        spans.setdefault((sign, "VDD"), []).append(y)

    # the OTA's VSS bus out to the plates
    x, y = core.pin("VSS")
    vss = core.shape(MET4, x, y)
    drawing.box(MET4, plan.left + 300, vss[1], -plan.left - 300, vss[3], "VSS")
    for sign in (-1, 1):
        via3(drawing, sign * -(plan.left + 600), y, "VSS")

    # VSS plates over the lanes on both sides and round the OTA switches, and spines down to the bootstraps
    array_box, ota_box, switch_box = array.box(), core.box(), plan.switches.box()
    boots_left = min(placed.box()[0] for row in plan.gate_boots for placed, _, _ in row.values())
    spine = plan.column(1) - 250 - WIDE_SPACE
    for sign in (-1, 1):
        for outline in ((plan.left, array_box[1], array_box[0], array_box[3]),
                        (plan.left, array_box[3], switch_box[0] - WIDE_SPACE, ota_box[1] - WIDE_SPACE),
                        (plan.left, ota_box[1] - WIDE_SPACE, ota_box[0] - WIDE_SPACE, ota_box[3]),
                        (plan.left, ota_box[3], boots_left - WIDE_SPACE, plan.top),
                        (plan.left, plan.boots[1].box()[3] - 1600, spine, array_box[1])):
            sheet(drawing, MET3, mirror(outline, sign), holes)
    drawing.label("VSS", MET3, plan.left + 200, array_box[1] + 200)


def inner_labels(drawing, plan):
    """Nets inside the children, named for probing."""
    for name in ("CMFB", "TOPP", "TOPN"):
        drawing.label(name, MET4, *plan.ota.pin(name))
    for name in ("BOTTOMP", "BOTTOMN"):
        drawing.label(name, MET3, *plan.ota.pin(name))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(folder):
    plan = floorplan(load(folder))
    drawing = Drawing("mdac")
    gate_boots = [placed for row in plan.gate_boots for placed, _, _ in row.values()]
    for child in (plan.array, plan.ota, plan.switches, *plan.units, *plan.boots.values(), *gate_boots):
        drawing.cell.add(child.reference())
    holes = []
    summing(drawing, plan)
    outputs(drawing, plan, holes)
    spans = ota_switches(drawing, plan, holes)
    gate_bootstraps(drawing, plan, spans, holes)
    ota_nets(drawing, plan, spans, holes)
    bottom_plates(drawing, plan)
    row_buses(drawing, plan, spans, holes)
    input_bootstraps(drawing, plan, spans, holes)
    supplies(drawing, plan, spans, holes)
    lanes(drawing, plan, spans)
    inner_labels(drawing, plan)
    drawing.check_routes()
    return drawing.cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: mdac.py OUTPUT.gds, with the children's GDS beside it")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = build(output.parent)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
