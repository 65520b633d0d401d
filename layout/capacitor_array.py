#!/usr/bin/env python3
# ==============================================================================
# capacitor_array.py  common-centroid MDAC capacitor array
# ==============================================================================

import sys
from pathlib import Path

import gdstk

from primitives import CAPM, LABEL_TYPE, MET1, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------
CAP          = 6920    # capm side, cap_mim_m3_1 w = l = 6.92
RIM          = 140     # met3 plate beyond capm
TAB          = 1100    # plate beyond capm on the bottom-plate side, for its vias
CLEAR        = 1340    # unrelated met3 to capm, the larger of KLayout's and Magic's rule
WIDE         = 400     # spacing to metal over 3 um wide
STRIP        = 600     # VSS met3 between columns
STRIP_GAP    = 1000    # top plate to the VSS met4 over a column strip
NECK         = 1200    # met4 from a top plate across both summing buses
NECK_X       = 1960    # neck centre from the capm's near edge
DROP_X       = 1200    # bottom-plate drop centre from the capm's near edge
BUS          = 1600    # met5 summing bus
BUS_SPACE    = 1600
BUS_MARGIN   = 1500    # met3 shield edge to the nearer bus
TRACK        = 300     # met1 bottom-plate track
TRACK_PITCH  = 600
TRACKS       = 13      # five units of each row beside the channel, VSS between and outside
TRACK_SHIELD = 1000    # shield edge to the outer track
RING         = 4000    # VSS band at the left and right holding the straps
PITCH_X      = CAP + 2 * CLEAR + STRIP

# Channels between rows: buses between two rows' necks, tracks between two rows' tabs
BUS_CHANNEL   = 2 * (CLEAR + BUS_MARGIN) + 2 * BUS + BUS_SPACE
TRACK_CHANNEL = 2 * (TAB + WIDE + TRACK_SHIELD) + (TRACKS - 1) * TRACK_PITCH + TRACK
NECK_LENGTH   = BUS_CHANNEL - CLEAR - BUS_MARGIN

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows from the top. P and N are units, p and n the feedback halves, D dummies.
# Each side's units and its feedback pair share the array's centre.
PLAN = ("DDDDDDD",
        "DPNnNPD",
        "DNPpPND",
        "DNPpPND",
        "DPNnNPD",
        "DDDDDDD")
ROWS, COLUMNS = len(PLAN), len(PLAN[0])
TOP_NET = {"P": "SUMP", "p": "SUMP", "N": "SUMN", "n": "SUMN", "D": "VSS"}

# Odd rows (from the bottom) have their tab below and neck above, and even rows
# are the same unit turned by 180 degrees. A bus channel then holds only
# top-plate wiring and a track channel only bottom-plate wiring, which keeps
# the two apart.


def turned(row):
    return row % 2 == 0


def row_bottoms():
    """capm bottom of each row, from the bottom up."""
    bottoms, y = [], 0
    for row in range(ROWS):
        bottoms.append(y)
        y += CAP + (TRACK_CHANNEL if turned(row) else BUS_CHANNEL)
    return bottoms


def placement():
    """(row, column, kind, bottom net, top net), units numbered from the bottom left."""
    count = {"P": 0, "N": 0}
    units = []
    for row in range(ROWS):
        for column, kind in enumerate(PLAN[ROWS - 1 - row]):
            if kind in count:
                count[kind] += 1
                bottom = f"B{kind}{count[kind]}"
            else:
                bottom = {"p": "OUTP", "n": "OUTN", "D": "VSS"}[kind]
            units.append((row, column, kind, bottom, TOP_NET[kind]))
    return units


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                           layer=layer[0], datatype=layer[1])


def cuts(x0, y0, count, size, pitch, layer):
    return [box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size, layer)
            for i in range(count) for j in range(count)]


def label(cell, text, x, y, layer):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL_TYPE))


def merged(shapes, layer):
    return gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1])


class Unit:
    """Places unit-local boxes, given for a row with its tab below, in the array."""

    def __init__(self, x, y, turn):
        self.x, self.y, self.turn = x, y, turn

    def box(self, x0, y0, x1, y1, layer):
        if self.turn:
            x0, y0, x1, y1 = CAP - x1, CAP - y1, CAP - x0, CAP - y0
        return box(self.x + x0, self.y + y0, self.x + x1, self.y + y1, layer)

    def local_y(self, y):
        return self.y + CAP - y if self.turn else y - self.y


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
def draw():
    cell = gdstk.Cell("capacitor_array")
    units = placement()
    bottoms = row_bottoms()
    left, right = -CLEAR - RING, (COLUMNS - 1) * PITCH_X + CAP + CLEAR + RING
    bottom, top = -NECK_LENGTH - 1000, bottoms[-1] + CAP + NECK_LENGTH + 1000
    plates, clearances, summing, vss_met4, shapes = [], [], [], [], []

    # channels: buses above each unturned row, tracks above each turned one
    bus_y, tracks = {}, {}
    for row in range(ROWS):
        above = bottoms[row] + CAP
        if turned(row) and row + 1 < ROWS:
            first = above + TAB + WIDE + TRACK_SHIELD + TRACK // 2
            tracks[row] = [first + index * TRACK_PITCH for index in range(TRACKS)]
        elif not turned(row) and row + 1 < ROWS:
            bus_y[row] = {"SUMP": above + CLEAR + BUS_MARGIN,
                          "SUMN": above + CLEAR + BUS_MARGIN + BUS + BUS_SPACE}

    # units
    nets, reach = {}, {"SUMP": [], "SUMN": []}
    for row, column, kind, bottom_net, top_net in units:
        turn = turned(row)
        unit = Unit(column * PITCH_X, bottoms[row], turn)
        shapes.append(unit.box(0, 0, CAP, CAP, CAPM))
        plates.append(unit.box(-RIM, -TAB, CAP + RIM, CAP + RIM, MET3))
        clearances.append(unit.box(-CLEAR, -TAB - WIDE, CAP + CLEAR, CAP + CLEAR, MET3))
        shapes += cuts(unit.x + 360, unit.y + 360, 16, 200, 400, VIA3)

        # top plate and its neck across the channel's buses
        plate = [unit.box(0, 0, CAP, CAP, MET4),
                 unit.box(NECK_X - NECK // 2, CAP - 10, NECK_X + NECK // 2, CAP + NECK_LENGTH, MET4)]
        neck_x = unit.x + (CAP - NECK_X if turn else NECK_X)
        if kind == "D":
            # a dummy's neck ends in two via3 to the shield
            vss_met4 += plate
            shapes += [unit.box(NECK_X + offset, CAP + NECK_LENGTH - 600, NECK_X + offset + 200,
                                CAP + NECK_LENGTH - 400, VIA3) for offset in (-300, 100)]
        else:
            summing += plate
            channel = row - 1 if turn else row
            y = bus_y[channel][top_net] + BUS // 2
            shapes.append(box(neck_x - 400, y - 400, neck_x + 400, y + 400, VIA4))
            reach[top_net].append(neck_x)

        # bottom plate: two via2 in the tab, a met2 drop across every track, via1 on its own
        shapes += [unit.box(DROP_X - 100, -950, DROP_X + 100, -750, VIA2),
                   unit.box(DROP_X - 100, -550, DROP_X + 100, -350, VIA2)]
        channel = row if turn else row - 1
        ys = tracks[channel]
        far = unit.local_y(ys[-1] + 160 if turn else ys[0] - 160)
        shapes.append(unit.box(DROP_X - 150, far, DROP_X + 150, -265, MET2))
        if 0 < column < COLUMNS - 1:
            index = column + (0 if turn else TRACKS // 2)
            nets[channel, index] = bottom_net
        else:
            index = TRACKS // 2
        drop_x, y = unit.x + (CAP - DROP_X if turn else DROP_X), ys[index]
        shapes.append(box(drop_x - 75, y - 75, drop_x + 75, y + 75, VIA1))

    # bottom-plate tracks, full width in every track channel
    labelled = set()
    for channel, ys in tracks.items():
        for index, y in enumerate(ys):
            net = nets.get((channel, index), "VSS")
            shapes.append(box(left, y - TRACK // 2, right, y + TRACK // 2, MET1))
            if net == "VSS":
                for x in (left + 1800, right - 1800):
                    shapes += [box(x - 75, y - 75, x + 75, y + 75, VIA1),
                               box(x - 100, y - 100, x + 100, y + 100, VIA2),
                               box(x - 200, y - 200, x + 200, y + 200, MET2)]
            elif net not in labelled:
                labelled.add(net)
                plus = net.startswith("BP") or net == "OUTP"
                label(cell, net, left + 100 if plus else right - 100, y, MET1)

    # feedback bottom plates joined at the edges
    for net, x in (("OUTP", left + 750), ("OUTN", right - 750)):
        ys = [tracks[channel][index] for (channel, index), name in nets.items() if name == net]
        shapes.append(box(x - 150, min(ys) - 160, x + 150, max(ys) + 160, MET2))
        shapes += [box(x - 75, y - 75, x + 75, y + 75, VIA1) for y in ys]

    # summing buses, each from its strap to its farthest neck
    strap = 2000
    for net, strap_x in (("SUMP", left + 400), ("SUMN", right - 400 - strap)):
        x0 = min(strap_x, min(reach[net]) - 1000)
        x1 = max(strap_x + strap, max(reach[net]) + 1000)
        ys = [channel[net] for channel in bus_y.values()]
        shapes += [box(x0, y, x1, y + BUS, MET5) for y in ys]
        shapes.append(box(strap_x, min(ys), strap_x + strap, max(ys) + BUS, MET5))
        label(cell, net, strap_x + strap // 2, min(ys) + BUS // 2, MET5)

    # VSS: met3 shield, and met4 over each column strip with via3 to it
    shield = gdstk.boolean(box(left, bottom, right, top, MET3), clearances, "not", layer=MET3[0], datatype=MET3[1])
    for column in range(COLUMNS + 1):
        x0 = (column - 1) * PITCH_X + CAP + STRIP_GAP
        vss_met4.append(box(x0, bottom, column * PITCH_X - STRIP_GAP, top, MET4))
        x = column * PITCH_X - CLEAR - STRIP // 2 - 100
        for y in range(bottom + 1000, top - 1000, 4000):
            shapes.append(box(x, y, x + 200, y + 200, VIA3))
    label(cell, "VSS", left + 200, bottom + 200, MET3)

    cell.add(*shapes)
    cell.add(*merged(plates, MET3), *shield)
    cell.add(*merged(summing, MET4), *merged(vss_met4, MET4))
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: capacitor_array.py OUTPUT.gds")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw())
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
