#!/usr/bin/env python3
# ==============================================================================
# ota_switches.py  top-plate, output and CMFB phase switches of the OTA
# ==============================================================================

import sys
from pathlib import Path

import gdstk

from primitives import (IMPLANT, MET2, MET3, MET4, PAD, RING, VIA1, VIA2, VIA3, Block, Drawing, Island, Paired, Point,
                        Strap, chain, connect, land, on_bar, on_ring, on_track, read_devices, read_subcircuits)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "ota_switches.spice"

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
LANE     = 800     # riser columns either side of the axis
EDGE_PAD = 600     # pad length on the top and bottom edges
SIDE     = 4000    # side pins' landings from the axis, over the ring
SHIELD   = 600     # VSS bars over the strap under the summing nodes' row
SPINE    = 300     # met4 column of the output short's gate

# Columns, in lanes from the axis, of the pads on the bottom and top edges
BOTTOM = {"BOTTOMGATE": -3, "CMFB": -2, "VBP": -1, "SHORTGATE": 0, "VCM": 1, "REFGATE": 2, "INIT": 3, "BIASGATE": 4}
TOP = {"VSS": -4, "VCMI": -2, "TOPGATE": 0}


def island(devices, flip=False, kind=Island, order=None):
    stripes, gates = chain(*devices)
    order = order or list(dict.fromkeys(stripes + gates))
    if flip:
        stripes, gates = stripes[::-1], gates[::-1]
    first = devices[0]
    return kind(first.kind, first.width, first.length, stripes, gates, order=order)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
class Plan:
    """Rows from the bottom: the CMFB capacitors' switches either side of the INIT hold, the top-plate CMFB switches,
    the output short, a substrate strap under the VSS shield, and the summing nodes' switches at the top. Every row
    is its own mirror image about the axis, P side on the left, but for the INIT hold."""

    def __init__(self, d):
        self.bottoms = [island([d["XNC3"], d["XNR3"]]), island([d["XNC4"], d["XNR4"]], True)]
        self.hold = island([d["XNI"]], order=["CMFB", "VBP", "INIT"])
        self.tops = [island([d["XNC1"], d["XNR1"]]), island([d["XNC2"], d["XNR2"]], True)]
        self.short = island([d["XNS"]], True, Paired)
        self.strap = Strap()
        self.sums = island([d["XNT1"], d["XNT2"]], kind=Paired, order=["VCMI", "SUMP", "SUMN", "TOPGATE"])
        bottom_p, bottom_n = self.bottoms
        self.block = Block("n", "VSS", [[bottom_p, self.hold, bottom_n], self.tops, [self.short], [self.strap],
                                        [self.sums]])
        self.block.place(-self.block.w // 2, 0)
        # the bottom row centres its short islands on the INIT hold, half a grid step off
        for side in self.bottoms:
            side.y -= side.y % 5
        self.left, self.right = -self.block.w // 2, self.block.w // 2
        self.bottom, self.top = 0, self.block.h


def lane(index):
    return index * LANE


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
def bridge(drawing, left, right):
    """Met2 between two points at one height, through via1 where they are gate bars."""
    for point in (left, right):
        if point.layer == 1:
            drawing.via1(point.x, point.y)
    drawing.box(MET2, left.x - 160, left.y - 160, right.x + 160, right.y + 160)


def side_pad(drawing, net, point, edge):
    """A landing taken on met4 to the left or right edge."""
    connect(drawing, net, [point], point.y)
    drawing.box(MET4, min(point.x, edge), point.y - PAD // 2, max(point.x, edge), point.y + PAD // 2, net)
    drawing.label(net, MET4, edge + (PAD // 2 if edge < 0 else -PAD // 2), point.y)


def edge_pad(drawing, plan, net, points, x, top):
    """Points joined on one met3 column that runs on to the top or bottom edge."""
    edge = plan.top if top else plan.bottom
    connect(drawing, net, points + [Point(x, edge + (-PAD // 2 if top else PAD // 2), 3)])
    drawing.box(MET3, x - PAD // 2, edge - EDGE_PAD if top else edge, x + PAD // 2, edge if top else edge + EDGE_PAD, net)
    drawing.label(net, MET3, x, edge + (-PAD // 2 if top else PAD // 2))


def spine(drawing, plan, net, points, x):
    """Points joined on a met4 column down to a met3 pad on the bottom edge."""
    pad_y = plan.bottom + PAD // 2
    for point in points + [Point(x, pad_y, 3)]:
        land(drawing, point, net)
        drawing.square(VIA3, x, point.y, 200)
        drawing.square(MET4, x, point.y, PAD, net)
    drawing.box(MET4, x - SPINE // 2, pad_y, x + SPINE // 2, max(point.y for point in points), net)
    drawing.box(MET3, x - PAD // 2, plan.bottom, x + PAD // 2, plan.bottom + EDGE_PAD, net)
    drawing.label(net, MET3, x, pad_y)


def jumper(drawing, left, right, low, high):
    """Met2 across the gap between two islands of a row, joining their tracks of one net."""
    drawing.box(MET2, left.x + left.span, low, right.x, high)


def summing_row(drawing, plan):
    """Each summing node leaves on met4 from over the ring; the VCMI track rises at both ends to a met4 bus, and the
    top-plate gate leaves on the axis."""
    sums = plan.sums
    side_pad(drawing, "SUMP", on_track(sums, "SUMP", -SIDE), plan.left)
    side_pad(drawing, "SUMN", on_track(sums, "SUMN", SIDE), plan.right)
    x = lane(TOP["VCMI"])
    bus_y = plan.top - EDGE_PAD - PAD
    connect(drawing, "VCMI", [on_track(sums, "VCMI", x), on_track(sums, "VCMI", -x)], bus_y)
    edge_pad(drawing, plan, "VCMI", [Point(x, bus_y, 3)], x, True)
    edge_pad(drawing, plan, "TOPGATE", [on_bar(sums, "TOPGATE")], lane(TOP["TOPGATE"]), True)

    # substrate ring to the top edge, on both sides
    _, _, _, ring_top = plan.block.ring_inner
    for sign in (1, -1):
        x = sign * lane(TOP["VSS"])
        edge_pad(drawing, plan, "VSS", [on_ring(x, ring_top + RING // 2)], x, True)


def shield(drawing, plan):
    """Met2, met3 and met4 on the strap from edge to edge, tied to it, between the summing nodes and the rest."""
    strap = plan.strap
    middle = strap.y + IMPLANT + 150 + RING // 2
    low, high = middle - SHIELD // 2, middle + SHIELD // 2
    left, right = strap.x, strap.x + strap.span
    drawing.box(MET2, left, low, right, high)
    drawing.cuts(VIA1, left + 400, right - 400, middle - 75, middle + 75, 150, 320)
    drawing.cuts(VIA2, left + 400, right - 400, middle - 100, middle + 100, 200, 400)
    drawing.cuts(VIA3, left + 400, right - 400, middle - 100, middle + 100, 200, 400)
    drawing.box(MET3, plan.left, low, plan.right, high, "VSS")
    drawing.box(MET4, plan.left, low, plan.right, high, "VSS")


def output_rows(drawing, plan):
    short = plan.short
    top_p, top_n = plan.tops

    # outputs: the short's track with the top-plate switches' outer stripes
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        tops = top_p if sign < 0 else top_n
        x = sign * (SIDE - LANE)
        point = on_track(short, net, x)
        connect(drawing, net, [point, on_track(tops, net, x)])
        side_pad(drawing, net, point, plan.left if sign < 0 else plan.right)

    # top plates of the CMFB capacitors to the sides
    side_pad(drawing, "TOPP", on_track(top_p, "TOPP", -SIDE), plan.left)
    side_pad(drawing, "TOPN", on_track(top_n, "TOPN", SIDE), plan.right)

    # The output short's gate runs down the axis on met4, with both top-plate switches' bars bridged on met2. A met3
    # column there would run beside VCM and VBP and load the bootstrapped gate.
    left, right = on_bar(top_p, "SHORTGATE"), on_bar(top_n, "SHORTGATE")
    bridge(drawing, left, right)
    x = lane(BOTTOM["SHORTGATE"])
    spine(drawing, plan, "SHORTGATE", [on_bar(short, "SHORTGATE"), Point(x, left.y, 2)], x)

    # VCM and the reference gate, bridged under the axis, down to the bottom edge
    left, right = on_track(top_p, "VCM", top_p.x + top_p.span - 200), on_track(top_n, "VCM", top_n.x + 200)
    bridge(drawing, left, right)
    x = lane(BOTTOM["VCM"])
    edge_pad(drawing, plan, "VCM", [on_track(top_n, "VCM", x)], x, False)
    x = lane(BOTTOM["REFGATE"])
    left, right = on_bar(top_p, "REFGATE"), on_bar(top_n, "REFGATE")
    bridge(drawing, left, Point(x, right.y, 2))
    drawing.via1(right.x, right.y)
    edge_pad(drawing, plan, "REFGATE", [Point(x, left.y, 2)], x, False)


def bottom_row(drawing, plan):
    hold = plan.hold
    bottom_p, bottom_n = plan.bottoms

    # CMFB capacitors' bottom plates to the sides
    side_pad(drawing, "BOTTOMP", on_track(bottom_p, "BOTTOMP", -SIDE), plan.left)
    side_pad(drawing, "BOTTOMN", on_track(bottom_n, "BOTTOMN", SIDE), plan.right)

    # CMFB and VBP joined across the gaps to the INIT hold, and down to the bottom edge
    for net in ("CMFB", "VBP"):
        low, high = (bottom_p.y + end for end in bottom_p.tracks[net])
        inner_low, inner_high = (hold.y + end for end in hold.tracks[net])
        low, high = min(low, inner_high - 300), max(high, inner_low + 300)
        jumper(drawing, bottom_p, hold, low, high)
        jumper(drawing, hold, bottom_n, low, high)
    x = lane(BOTTOM["CMFB"])
    edge_pad(drawing, plan, "CMFB", [Point(x, bottom_p.track("CMFB"), 2)], x, False)
    x = lane(BOTTOM["VBP"])
    edge_pad(drawing, plan, "VBP", [Point(x, bottom_p.track("VBP"), 2)], x, False)

    # Gate bars of the two sides joined on met2 across the INIT hold, between its tracks and the ends of its diffusion
    for net, height in (("BOTTOMGATE", hold.y + hold.width - 40), ("BIASGATE", hold.y + 160)):
        left, right = on_bar(bottom_p, net), on_bar(bottom_n, net)
        for point in (left, right):
            drawing.via1(point.x, point.y)
            drawing.box(MET2, point.x - 150, min(point.y, height), point.x + 150, max(point.y, height))
        x = lane(BOTTOM[net])
        end = Point(max(right.x, x), height, 2)
        bridge(drawing, Point(min(left.x, x), height, 2), end)
        edge_pad(drawing, plan, net, [Point(x, height, 2)], x, False)

    # INIT from its bar across to its column
    x = lane(BOTTOM["INIT"])
    edge_pad(drawing, plan, "INIT", [on_bar(hold, "INIT", x)], x, False)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(netlist=NETLIST):
    plan = Plan(read_devices(read_subcircuits(netlist), "ota_switches"))
    drawing = Drawing("ota_switches")
    plan.block.draw(drawing)
    summing_row(drawing, plan)
    shield(drawing, plan)
    output_rows(drawing, plan)
    bottom_row(drawing, plan)
    drawing.check_routes()
    return drawing.cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ota_switches.py OUTPUT.gds")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
