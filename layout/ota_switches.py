#!/usr/bin/env python3
# ==============================================================================
# ota_switches.py  top-plate, output and CMFB phase switches of the OTA
# ==============================================================================

import sys
from pathlib import Path

import gdstk

from primitives import (MET2, MET3, MET4, PAD, RING, Block, Drawing, Island, Point, chain, connect, on_bar,
                        on_ring, on_track, read_devices, read_subcircuits)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "ota_switches.spice"

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
LANE     = 800     # riser columns either side of the axis
EDGE_PAD = 600     # pad length on the top and bottom edges

# Columns, in lanes from the axis, of the pads on the bottom and top edges
BOTTOM = {"BOTTOMGATE": -3, "CMFB": -2, "BIASGATE": -1, "VCM": 0, "REFGATE": 1, "VBP": 2, "INIT": 3}
TOP = {"VSS": -3, "SHORTGATE": -1, "VCMI": 0, "TOPGATE": 1}


def island(devices, flip=False):
    stripes, gates = chain(*devices)
    order = list(dict.fromkeys(stripes + gates))
    if flip:
        stripes, gates = stripes[::-1], gates[::-1]
    first = devices[0]
    return Island(first.kind, first.width, first.length, stripes, gates, order=order)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
class Plan:
    """One row a group, P side on the left: INIT hold, CMFB capacitors' switches, top-plate
    CMFB switches, output short, and the summing nodes' switches at the top."""

    def __init__(self, d):
        self.hold = island([d["XNI"]])
        self.bottoms = island([d[name] for name in ("XNC3", "XNR3", "XNR4", "XNC4")])
        self.tops = [island([d["XNC1"], d["XNR1"]]), island([d["XNC2"], d["XNR2"]], True)]
        self.short = island([d["XNS"]], True)
        self.sums = island([d["XNT1"], d["XNT2"]])
        self.block = Block("n", "VSS", [[self.hold], [self.bottoms], self.tops, [self.short], [self.sums]])
        self.block.place(-self.block.w // 2, 0)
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


def wire(drawing, plan):
    hold, bottoms, short, sums = plan.hold, plan.bottoms, plan.short, plan.sums
    top_p, top_n = plan.tops

    # summing nodes to the sides, Vcmi and the top-plate gate up
    side_pad(drawing, "SUMP", on_track(sums, "SUMP", lane(-2)), plan.left)
    side_pad(drawing, "SUMN", on_track(sums, "SUMN", lane(2)), plan.right)
    edge_pad(drawing, plan, "VCMI", [on_track(sums, "VCMI", lane(TOP["VCMI"]))], lane(TOP["VCMI"]), True)
    edge_pad(drawing, plan, "TOPGATE", [on_bar(sums, "TOPGATE", lane(TOP["TOPGATE"]))], lane(TOP["TOPGATE"]), True)

    # outputs: the short's tracks with the top-plate switches' outer stripes
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        tops = top_p if sign < 0 else top_n
        point = on_track(short, net, lane(2 * sign))
        connect(drawing, net, [point, on_track(tops, net, lane(2 * sign))])
        side_pad(drawing, net, point, plan.left if sign < 0 else plan.right)

    # top plates of the CMFB capacitors to the sides
    side_pad(drawing, "TOPP", on_track(top_p, "TOPP", lane(-3)), plan.left)
    side_pad(drawing, "TOPN", on_track(top_n, "TOPN", lane(3)), plan.right)

    # the output short's gate, with both top-plate switches' bars bridged on met2
    left, right = on_bar(top_p, "SHORTGATE"), on_bar(top_n, "SHORTGATE")
    bridge(drawing, left, right)
    x = lane(TOP["SHORTGATE"])
    edge_pad(drawing, plan, "SHORTGATE", [Point(x, left.y, 2), on_bar(short, "SHORTGATE", x)], x, True)

    # VCM and the reference gate, bridged under the axis, down to the bottom edge
    left, right = on_bar(top_p, "REFGATE"), on_bar(top_n, "REFGATE")
    bridge(drawing, left, right)
    x = lane(BOTTOM["REFGATE"])
    edge_pad(drawing, plan, "REFGATE", [Point(x, left.y, 2)], x, False)
    left, right = on_track(top_p, "VCM", top_p.x + top_p.span - 200), on_track(top_n, "VCM", top_n.x + 200)
    bridge(drawing, left, right)
    edge_pad(drawing, plan, "VCM", [Point(lane(BOTTOM["VCM"]), left.y, 2)], lane(BOTTOM["VCM"]), False)

    # CMFB capacitors' bottom plates to the sides, between the gate risers
    side_pad(drawing, "BOTTOMP", on_track(bottoms, "BOTTOMP", lane(-1)), plan.left)
    side_pad(drawing, "BOTTOMN", on_track(bottoms, "BOTTOMN", lane(3)), plan.right)

    # CMFB, VBP and the gates of the bottom rows down to the bottom edge
    for net in ("CMFB", "VBP"):
        x = lane(BOTTOM[net])
        edge_pad(drawing, plan, net, [on_track(bottoms, net, x), on_track(hold, net, x)], x, False)
    for net, owner in (("BOTTOMGATE", bottoms), ("BIASGATE", bottoms), ("INIT", hold)):
        x = lane(BOTTOM[net])
        edge_pad(drawing, plan, net, [on_bar(owner, net, x)], x, False)

    # substrate ring
    _, _, _, ring_top = plan.block.ring_inner
    x = lane(TOP["VSS"])
    edge_pad(drawing, plan, "VSS", [on_ring(x, ring_top + RING // 2)], x, True)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(netlist=NETLIST):
    plan = Plan(read_devices(read_subcircuits(netlist), "ota_switches"))
    drawing = Drawing("ota_switches")
    plan.block.draw(drawing)
    wire(drawing, plan)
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
