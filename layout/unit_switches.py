#!/usr/bin/env python3
# ==============================================================================
# unit_switches.py  input and reference switches of one unit pair
# ==============================================================================

import sys
from dataclasses import replace
from pathlib import Path

import gdstk

from primitives import (IMPLANT, MET2, MET3, MET4, NSDM, PAD, PSDM, WELL, WIRE, Block, Drawing, Island, Point,
                        chain, connect, on_bar, on_track, read_devices, read_subcircuits)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "unit_switches.spice"

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
PITCH    = 10400   # cell width, copies abut side by side
CENTRE   = PITCH // 2
GAP      = 600     # between blocks
WELL_GAP = 1300    # between the VDD and VREFP n-wells
INSET    = 20      # n block edge, so abutted p-tap rings keep 270 apart
TOP_PAD  = 800     # BOTP, BOTN, D and DB pads on the top edge
LANE     = 800     # met4 bus beside another

# Riser columns, counted from the centre line outwards. The bottom plate runs
# between the decision and the other half's NAND output, which move with it.
COLUMN = {"up": 600, "input": 600, "phase": 1400, "link": 1600, "decision": 2200, "plate": 3000,
          "crossing": 3800, "inverted": 4600}

# Folded devices: the reference switches to fit the pitch, the inverter PMOS
# so that its drain is one inner stripe
FINGERS = {"XMrpp": 4, "XMrnp": 4, "XMrpn": 2, "XMrnn": 2, "XMiup": 2, "XMidp": 2}

# P-side devices and nets, with their N-side mirrors. Each half holds the NAND
# of its PMOS switch and the inverter of its NMOS switch.
LEFT = {"XMpd1": "XMpb1", "XMpd2": "XMpb2", "XMnd1": "XMnb1", "XMnd2": "XMnb2", "XMid": "XMiu", "XMidp": "XMiup",
        "XMinp": "XMinn", "XMrpp": "XMrnp", "XMrpn": "XMrnn"}
HALVES = {"BOTP": "BOTN", "INP": "INN", "GATEP": "GATEN", "D": "DB", "up": "down", "up_b": "down_b",
          "up_stack": "down_stack"}
HALVES |= {value: key for key, value in HALVES.items()}


def island(devices, flip=False):
    stripes, gates = chain(*devices)
    order = list(dict.fromkeys(stripes + gates))
    if flip:
        stripes, gates = stripes[::-1], gates[::-1]
    first = devices[0]
    return Island(first.kind, first.width, first.length, stripes, gates, order=order)


def pair(d, *names):
    """The P-side island and its mirror, as one row."""
    return [island([d[name] for name in names]), island([d[LEFT[name]] for name in names], True)]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
def devices():
    found = read_devices(read_subcircuits(NETLIST), "unit_switches")
    for name, fingers in FINGERS.items():
        device = found[name]
        found[name] = replace(device, width=device.width * device.fingers // fingers, fingers=fingers)
    return found


class Plan:
    """Switch NMOS and logic NMOS below, logic PMOS, then the reference PMOS turned over."""

    def __init__(self, d):
        self.switches = Block("n", "VSS", [pair(d, "XMinp"), pair(d, "XMrpn"), pair(d, "XMid"),
                                           pair(d, "XMnd1", "XMnd2")], PITCH - 2 * INSET)
        self.logic = Block("p", "VDD", [pair(d, "XMidp"), pair(d, "XMpd1", "XMpd2")], PITCH)
        self.reference = Block("p", "VREFP", [pair(d, "XMrpp")], PITCH)
        if max(block.w for block in (self.switches, self.logic, self.reference)) > PITCH:
            raise ValueError("a block is wider than the pitch")
        self.switches.place(INSET, 0)
        self.logic.place(0, self.switches.h + GAP)
        self.reference.place(0, 0)
        self.turn = self.logic.y + self.logic.h + WELL_GAP + self.reference.h   # local y of the reference block runs down from here
        self.top = self.turn + TOP_PAD

        # input switch tracks end on its island
        for each in self.switches.rows[0]:
            each.reach = (0, 0)

    def turned(self, point):
        return Point(point.x, self.turn - point.y, point.layer, point.via)

    def turned_y(self, y):
        return self.turn - y


class Half:
    """One half's islands, nets and mirrored columns."""

    def __init__(self, plan, side):
        end = 0 if side == "P" else -1
        self.sign = -1 if side == "P" else 1
        self.net = (lambda name: name) if side == "P" else (lambda name: HALVES.get(name, name))
        self.input, self.reference_n, self.inverter_n, self.nand_n = (row[end] for row in plan.switches.rows)
        self.inverter_p, self.nand_p = (row[end] for row in plan.logic.rows)
        self.reference_p = plan.reference.rows[0][end]

    def x(self, column):
        return CENTRE + self.sign * COLUMN[column]


def heights(plan):
    left = Half(plan, "P")
    gap = (plan.switches.y + plan.switches.h + plan.logic.y) // 2
    inputs, gates = left.input.track("INP"), left.input.bar_y("GATEP")
    return {"P2B": plan.switches.y + 270, "INP": inputs, "INN": inputs + LANE, "GATEP": gates, "GATEN": gates + LANE,
            "VREFN": left.reference_n.track("VREFN"), "VSS": left.inverter_n.track("VSS"),
            "up": gap - LANE // 2, "down": gap + LANE // 2,
            "VDD": left.nand_p.track("VDD"), "P2": left.nand_p.bar_y("P2"),
            "VREFP": plan.turned_y(left.reference_p.track("VREFP")), "pads": plan.top - TOP_PAD // 2}


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
def wire_half(drawing, plan, side, y):
    h = Half(plan, side)
    other = Half(plan, "N" if side == "P" else "P")
    net, x = h.net, h.x

    # NAND output to its PMOS switch, and across the centre line to the other half's inverter
    up = net("up")
    connect(drawing, up, [on_track(h.nand_n, up, x("up")), on_track(h.nand_p, up, x("up")),
                          plan.turned(on_bar(h.reference_p, up, x("up"))),
                          on_bar(other.inverter_n, up, other.x("crossing")),
                          on_bar(other.inverter_p, up, other.x("crossing"))], y[up])
    drawing.label(up, MET3, x("up"), h.nand_n.track(up))

    # inverter output to its NMOS switch
    inverted = net("down_b")
    connect(drawing, inverted, [on_bar(h.reference_n, inverted, x("inverted")),
                                on_track(h.inverter_n, inverted, x("inverted")),
                                on_track(h.inverter_p, inverted, x("inverted"))])
    drawing.label(inverted, MET3, x("inverted"), h.inverter_n.track(inverted))

    # bottom plate and decision up to the top edge; the input switch joins on the NMOS switch's track
    plate, decision = net("BOTP"), net("D")
    connect(drawing, plate, [on_track(h.input, plate, x("link")), on_track(h.reference_n, plate, x("link"))])
    connect(drawing, plate, [on_track(h.reference_n, plate, x("plate")),
                             plan.turned(on_track(h.reference_p, plate, x("plate"))), Point(x("plate"), y["pads"], 3)])
    connect(drawing, decision, [on_bar(h.nand_n, decision, x("decision")), on_bar(h.nand_p, decision, x("decision")),
                                Point(x("decision"), y["pads"], 3)])
    for name, column in ((plate, "plate"), (decision, "decision")):
        drawing.box(MET3, x(column) - PAD // 2, y["pads"] - TOP_PAD // 2, x(column) + PAD // 2, y["pads"] + TOP_PAD // 2, name)
        drawing.label(name, MET3, x(column), y["pads"])

    # phase and input switch
    connect(drawing, "P2", [on_bar(h.nand_n, "P2", x("phase")), on_bar(h.nand_p, "P2", x("phase"))], y["P2"])
    connect(drawing, net("INP"), [on_track(h.input, net("INP"), x("input"))], y[net("INP")])
    connect(drawing, net("GATEP"), [on_bar(h.input, net("GATEP"), x("input"))], y[net("GATEP")])

    # references and supplies straight down from their buses
    connect(drawing, "VREFN", [on_track(h.reference_n, "VREFN", x(c)) for c in ("phase", "decision", "crossing", "inverted")],
            y["VREFN"])
    connect(drawing, "VREFP", [plan.turned(on_track(h.reference_p, "VREFP", x(c))) for c in ("phase", "crossing", "inverted")],
            y["VREFP"])
    connect(drawing, "VSS", [on_track(h.inverter_n, "VSS", x(c)) for c in ("up", "phase", "decision")], y["VSS"])
    connect(drawing, "VDD", [on_track(h.nand_p, "VDD", x(c)) for c in ("crossing", "inverted")], y["VDD"])


def wire(drawing, plan):
    y = heights(plan)
    for side in ("P", "N"):
        wire_half(drawing, plan, side, y)

    # buses edge to edge, so that abutted copies join
    for name in ("INP", "INN", "GATEP", "GATEN", "P2", "P2B", "VREFP", "VREFN", "VDD", "VSS"):
        drawing.box(MET4, 0, y[name] - WIRE // 2, PITCH, y[name] + WIRE // 2, name)
        drawing.label(name, MET4, CENTRE, y[name])

    # implants bridged across the abutted edges
    reference_y = plan.turn - plan.reference.h
    for bottom, height, implant, reach, inset in ((plan.switches.y, plan.switches.h, PSDM, INSET, 0),
                                                  (plan.logic.y, plan.logic.h, NSDM, WELL, WELL),
                                                  (reference_y, plan.reference.h, NSDM, WELL, WELL)):
        for x0, x1 in ((0, reach + IMPLANT), (PITCH - reach - IMPLANT, PITCH)):
            drawing.box(implant, x0, bottom + inset, x1, bottom + height - inset)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def widen_tracks(drawing, island):
    """Tracks run 30 nm further at both ends, and the outer two 30 nm outwards.

    A 1.5 um finger leaves 60 nm of met2 above and below its via1 pairs, and
    m2.5 wants 85 nm on two adjacent sides of each.
    """
    low, high = min(island.tracks.values()), max(island.tracks.values())
    left, right = island.x - island.reach[0] - 30, island.x + island.span + island.reach[1] + 30
    for bottom, top in island.tracks.values():
        drawing.box(MET2, left, island.y + bottom - 30 * (bottom == low[0]), right, island.y + top + 30 * (top == high[1]))


def trim_tracks(drawing, island):
    """Each met2 track of the input switch runs over its own stripes only.

    Full tracks cross the other net's met1 stripes, which couples about 1 fF
    from INP into the bottom plate and lets an input step in P2 disturb it.
    """
    left, right = island.x - island.reach[0], island.x + island.span + island.reach[1]
    for net, (low, high) in island.tracks.items():
        drawn = (left, island.y + low, right, island.y + high)
        tracks = [polygon for polygon in drawing.cell.polygons
                  if (polygon.layer, polygon.datatype) == MET2 and outline(polygon) == drawn]
        if len(tracks) != 1:
            raise ValueError(f"{net}: the drawn track is not where the island puts it")
        drawing.cell.remove(*tracks)
        stripes = [island.stripe_x(index) for index, each in enumerate(island.stripes) if each == net]
        drawing.box(MET2, min(stripes) - 200, island.y + low, max(stripes) + 200, island.y + high)


def outline(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(value * 1000) for value in (x0, y0, x1, y1))


def build():
    plan = Plan(devices())
    drawing = Drawing("unit_switches")
    for block in (plan.switches, plan.logic):
        block.draw(drawing)
    for island in plan.switches.rows[0]:
        trim_tracks(drawing, island)
    for island in plan.switches.rows[2]:
        widen_tracks(drawing, island)

    # The reference PMOS is drawn upright and turned over, so that its gate bar faces the NANDs below.
    reference = Drawing("unit_switches_reference")
    plan.reference.draw(reference)
    drawing.cell.add(gdstk.Reference(reference.cell, (0, plan.turn / 1000), x_reflection=True))

    wire(drawing, plan)
    drawing.check_routes()
    return drawing.cell.flatten()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: unit_switches.py OUTPUT.gds")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
