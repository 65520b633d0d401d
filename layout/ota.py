#!/usr/bin/env python3
# ==============================================================================
# ota.py  gain-boosted telescopic OTA with boosters and CMFB capacitors
# ==============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from primitives import (BUS_PITCH, CAP_CLEAR, CAP_RIM, IMPLANT, MET1, MET3, MET4, PAD, RING, STRIPE, TAB, WELL,
                        WIRE, Block, Drawing, Island, Mos, Point, Strap, chain, connect, draw_mim, grid,
                        interleaved, on_bar, on_ring, on_track, read_devices, read_subcircuits, split)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "ota.spice"

# ------------------------------------------------------------------------------
# Blocks of the cell
# ------------------------------------------------------------------------------
HALVES = {"SUMP": "SUMN", "OUTP": "OUTN", "SOURCEP": "SOURCEN", "DRAINP": "DRAINN", "GATEN1": "GATEN2",
          "GATEP1": "GATEP2", "TOPP": "TOPN", "BOTTOMP": "BOTTOMN", "XBN1": "XBN2", "XBP1": "XBP2"}
HALVES |= {value: key for key, value in HALVES.items()}


def other_half(net):
    head, dot, tail = net.partition(".")
    return HALVES.get(head, head) + dot + tail if dot else HALVES.get(net, net)


def island(devices, flip=False):
    first = devices[0]
    if any((d.kind, d.width, d.length) != (first.kind, first.width, first.length) for d in devices):
        raise ValueError(f"{[d.name for d in devices]} differ in kind or size and can't share a diffusion")
    stripes, gates = chain(*devices)
    order = list(dict.fromkeys(stripes + gates))
    if flip:
        stripes, gates = stripes[::-1], gates[::-1]
    return Island(first.kind, first.width, first.length, stripes, gates, order=order)


def rows_of(rows, flip):
    return [row[::-1] if flip else row for row in rows]


def folded(devices, target):
    """One device, or a pair sharing a source, in as many rows as keep each within target."""
    first = devices[0]
    total = sum(d.fingers for d in devices) * (first.length + STRIPE)
    parts = max(1, math.ceil(total / target))
    rows = []
    for count in split(first.fingers, parts):
        if len(devices) == 1:
            stripes, gates = chain(Mos(**{**first.__dict__, "fingers": count}))
        else:
            stripes, gates = interleaved(*devices, count)
        rows.append([Island(first.kind, first.width, first.length, stripes, gates)])
    return rows


def crossed(first, second, fingers):
    """Two rows of finger pairs around each drain, the upper row the lower with
    the devices exchanged, so both devices share one centroid in x and lie
    within one finger pair in y."""
    if fingers % 2:
        raise ValueError(f"{first.name}: crossed rows need an even finger count, not {fingers}")
    units = fingers // 2
    rows = []
    for lead, other in ((first, second), (second, first)):
        stripes, gates = [first.source], []
        for index in range(units):
            device = lead if index % 2 == 0 else other
            stripes += [device.drain, first.source]
            gates += [device.gate, device.gate]
        rows.append((stripes, gates))
    return rows


def core(d):
    first, second = d["XM1"], d["XM2"]
    if (first.width, first.length, first.fingers) != (second.width, second.length, second.fingers):
        raise ValueError("XM1 and XM2 must match")
    order = [first.gate, second.gate, first.source, first.drain, second.drain]
    pair = [Island("n", first.width, first.length, *plan, order=order) for plan in crossed(first, second, first.fingers)]
    target = 2 * pair[0].span
    lower = Block("n", "VSS", [[pair[0]], [pair[1]], *folded([d["XM9"]], target),
                               [island([d["XM3"]]), island([d["XM4"]], True)]])
    loads = folded([d["XM7"], d["XM8"]], target)
    upper = Block("p", "VDD", [[island([d["XM5"]]), island([d["XM6"]], True)], *[row for load in loads for row in ([Strap()], load)]])
    return lower, upper


def booster_n(d, name, flip, width):
    part = lambda device: d[f"{name}.{device}"]
    lower = Block("n", "VSS", rows_of([[island([part("XME"), part("XMC")], flip), island([part("XMD"), part("XMF")], flip)],
                                       [island([part("XMPD")], flip)]], flip), width)
    well = Block("p", f"{name}.TAIL", [[island([part("XMA"), part("XMB")], flip)]], width)
    upper = Block("p", "VDD", [[island([part("XMT")], flip)], [island([part("XMG"), part("XMH")], flip)]], width)
    return [lower, well, upper]


def booster_p(d, name, flip, width):
    part = lambda device: d[f"{name}.{device}"]
    lower = Block("n", "VSS", [[island([part("XMT")], flip)], [island([part("XMA"), part("XMB")], flip)],
                               [island([part("XMG"), part("XMH")], flip)]], width)
    upper = Block("p", "VDD", rows_of([[island([part("XMPD")], flip)],
                                       [island([part("XME"), part("XMC")], flip), island([part("XMD"), part("XMF")], flip)]], flip), width)
    return [lower, upper]


def clamps(d, side, width):
    """The power-down clamps of one output, in the column beside it; XPU1 goes with the P side."""
    flip = side == "N"
    names = {"P": ("XND1", "XND3", "XPD1", "XPD3"), "N": ("XND2", "XND4", "XPD2", "XPD4")}[side]
    lower = Block("n", "VSS", [[island([d[names[0]]], flip)], [island([d[names[1]]], flip)]], width)
    rows = [[island([d[names[2]]], flip)], [island([d[names[3]]], flip)]] + ([[island([d["XPU1"]])]] if side == "P" else [])
    return [lower, Block("p", "VDD", rows, width)]


def column_width(d):
    widths = [block.w for name in ("XBN1", "XBN2") for block in booster_n(d, name, False, 0)]
    widths += [block.w for name in ("XBP1", "XBP2") for block in booster_p(d, name, False, 0)]
    return max(widths)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
GAP = 1400      # between blocks
CORE_LIFT = 1000   # the core above the columns' base, so the cascode gate buses clear the bias buses


@dataclass
class Plan:
    lower: Block
    upper: Block
    columns: dict         # side: blocks from the bottom, boosters then clamps
    mims: dict            # name: (capacitor, x, y)
    bus: int              # the lowest of the supply, CMFB and output buses over the core


def floorplan(d):
    lower, upper = core(d)
    width = column_width(d)
    columns = {"P": booster_n(d, "XBN1", False, width) + booster_p(d, "XBP1", False, width) + clamps(d, "P", width),
               "N": booster_n(d, "XBN2", True, width) + booster_p(d, "XBP2", True, width) + clamps(d, "N", width)}
    core_w = max(lower.w, upper.w)
    lower.place(-lower.w // 2, CORE_LIFT)
    upper.place(-upper.w // 2, CORE_LIFT + lower.h + GAP)
    for side, blocks in columns.items():
        x = -core_w // 2 - GAP - width if side == "P" else core_w // 2 + GAP
        y = 0
        for block in blocks:
            block.place(x, y)
            y += block.h + GAP

    # buses on the core's top ring side, or above the boosters where those reach higher
    bus = max(upper.ring_inner[3] + RING // 2, max(blocks[4].y + blocks[4].h for blocks in columns.values()) + PAD)

    # sense capacitors over the CMFB and output buses, switched ones above them
    sense, switched = d["XCCP"], d["XCSP"]
    inner = GAP
    base = bus + 2 * BUS_PITCH + PAD + CAP_CLEAR + CAP_RIM + TAB
    high = base + sense.length + CAP_RIM + CAP_CLEAR + CAP_RIM
    mims = {"XCCP": (sense, -inner - sense.width, base), "XCCN": (d["XCCN"], inner, base),
            "XCSP": (switched, -inner - switched.width, high), "XCSN": (d["XCSN"], inner, high)}
    return Plan(lower, upper, columns, mims, bus)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
def holder(block, *nets):
    """The island of a block whose tracks or gates hold every net given."""
    for each in block.islands:
        if all(net in each.tracks or net in each.gates for net in nets):
            return each
    raise ValueError(f"no island holds {nets}")


class Side:
    """One half's blocks, nets and mirrored x."""

    def __init__(self, plan, side):
        self.sign = -1 if side == "P" else 1
        self.net = (lambda name: name) if side == "P" else other_half
        (self.bn_lower, self.bn_well, self.bn_upper, self.bp_lower, self.bp_upper,
         self.clamp_lower, self.clamp_upper) = plan.columns[side]
        column = self.bn_lower
        self.outer = column.x if side == "P" else column.x + column.w
        inset = IMPLANT + RING // 2
        self.vss_lane = self.outer - self.sign * inset
        self.vdd_lane = self.outer - self.sign * (column.w - inset - WELL)
        self.bn = "XBN1" if side == "P" else "XBN2"
        self.bp = "XBP1" if side == "P" else "XBP2"
        core_rows = plan.lower.rows
        self.pairs = [core_rows[0][0], core_rows[1][0]]
        self.pair = self.pairs[0]
        self.lower_half = (plan.lower.ring_inner[2] - plan.lower.ring_inner[0]) // 2
        self.upper_half = (plan.upper.ring_inner[2] - plan.upper.ring_inner[0]) // 2
        self.tails = [row[0] for row in core_rows[2:-1]]
        self.cascode_n = core_rows[-1][0 if side == "P" else -1]
        self.cascode_p = plan.upper.rows[0][0 if side == "P" else -1]
        self.loads = [row[0] for row in plan.upper.rows[1:] if isinstance(row[0], Island)]
        self.sense, self.switched = (plan.mims["XCCP"], plan.mims["XCSP"]) if side == "P" else (plan.mims["XCCN"], plan.mims["XCSN"])

    def x(self, distance):
        return self.sign * grid(distance, 10)

    def along(self, island, fraction):
        """A point of an island's span, counted from its outer end."""
        return grid(island.x + island.span * (fraction if self.sign < 0 else 1 - fraction), 10)

    def lane(self, index):
        """Riser columns of the booster column, counted from the cell's edge."""
        return self.outer - self.sign * (IMPLANT + RING // 2 + BUS_PITCH * index)

    def ring_corners(self, block):
        """Heights of the middle of a block's bottom and top ring sides."""
        _, bottom, _, top = block.ring_inner
        return bottom - RING // 2, top + RING // 2


def wire_side(drawing, plan, side, shared):
    s = Side(plan, side)
    net, lane = s.net, s.lane

    # core: tail, input-pair drains, cascodes
    for fraction in (1 / 8, 3 / 8):
        connect(drawing, "TAIL", [on_track(pair, "TAIL", s.x(s.pair.span * fraction)) for pair in s.pairs] +
                [on_track(tail, "TAIL", s.x(s.pair.span * fraction)) for tail in s.tails])
    source = net("SOURCEP")
    well = holder(s.bn_well, source)
    connect(drawing, source, [on_track(pair, source, s.x(s.pair.span / 4)) for pair in s.pairs] +
            [on_track(s.cascode_n, source, s.x(s.pair.span / 4)),
                              on_bar(well, source, lane(6))], well.bar_y(source))
    drain = net("DRAINP")
    pair_p = holder(s.bp_lower, drain)
    column = s.along(s.cascode_p, 0.25)
    connect(drawing, drain, [on_track(s.cascode_p, drain, column)] + [on_track(load, drain, column) for load in s.loads] +
            [on_bar(pair_p, drain, lane(6))], pair_p.bar_y(drain))

    # booster outputs onto the cascode gates
    gate_n, gate_p = net("GATEN1"), net("GATEP1")
    connect(drawing, gate_n, [on_bar(s.cascode_n, gate_n)] +
            [on_track(each, gate_n, lane(8)) for each in s.bn_lower.islands + s.bn_upper.islands if gate_n in each.tracks],
            s.cascode_n.bar_y(gate_n))
    connect(drawing, gate_p, [on_bar(s.cascode_p, gate_p)] +
            [on_track(each, gate_p, lane(8)) for each in s.bp_lower.islands + s.bp_upper.islands if gate_p in each.tracks],
            s.cascode_p.bar_y(gate_p))

    # NMOS-cascode booster
    inner = lambda name: f"{s.bn}.{name}"
    pair_n = holder(s.bn_well, inner("TAIL"))
    connect(drawing, inner("TAIL"), [on_track(pair_n, inner("TAIL"), lane(7)), on_track(holder(s.bn_upper, inner("TAIL")), inner("TAIL"), lane(7))])
    mirror_left = holder(s.bn_lower, inner("LEFT"))
    connect(drawing, inner("LEFT"), [on_track(pair_n, inner("LEFT"), lane(3)), on_track(mirror_left, inner("LEFT"), lane(3)),
                                     on_bar(mirror_left, inner("LEFT"), lane(3))])
    mirror_right = holder(s.bn_lower, inner("RIGHT"))
    connect(drawing, inner("RIGHT"), [on_track(pair_n, inner("RIGHT"), lane(7)), on_track(mirror_right, inner("RIGHT"), lane(7)),
                                      on_bar(mirror_right, inner("RIGHT"), lane(7))])
    load_n = holder(s.bn_upper, inner("MIRROR"))
    connect(drawing, inner("MIRROR"), [on_track(mirror_left, inner("MIRROR"), lane(4)), on_track(load_n, inner("MIRROR"), lane(4)),
                                       on_bar(load_n, inner("MIRROR"), lane(4))])

    # PMOS-cascode booster
    inner = lambda name: f"{s.bp}.{name}"
    connect(drawing, inner("TAIL"), [on_track(pair_p, inner("TAIL"), lane(2)), on_track(holder(s.bp_lower, "VBN"), inner("TAIL"), lane(2))])
    mirror_left = holder(s.bp_upper, inner("LEFT"))
    connect(drawing, inner("LEFT"), [on_track(pair_p, inner("LEFT"), lane(3)), on_track(mirror_left, inner("LEFT"), lane(3)),
                                     on_bar(mirror_left, inner("LEFT"), lane(3))])
    mirror_right = holder(s.bp_upper, inner("RIGHT"))
    connect(drawing, inner("RIGHT"), [on_track(pair_p, inner("RIGHT"), lane(7)), on_track(mirror_right, inner("RIGHT"), lane(7)),
                                      on_bar(mirror_right, inner("RIGHT"), lane(7))])
    load_p = holder(s.bp_lower, inner("MIRROR"))
    connect(drawing, inner("MIRROR"), [on_track(mirror_left, inner("MIRROR"), lane(4)), on_track(load_p, inner("MIRROR"), lane(4)),
                                       on_bar(load_p, inner("MIRROR"), lane(4))])

    # clamps, sense and switched capacitors
    output = net("OUTP")
    mim, mx, my = s.sense
    plate_bottom, plate_top = draw_mim(drawing, mim, mx, my, "down")
    clamps = s.clamp_lower.islands + s.clamp_upper.islands
    column = s.along(s.cascode_p, 0.75)
    connect(drawing, output, [on_track(s.cascode_n, output, column), on_track(s.cascode_p, output, column),
                              Point(plate_top.x - s.x(2000), plate_top.y, 4)] +
            [on_track(each, output, lane(6)) for each in clamps if output in each.tracks], shared["OUTP"])
    drawing.label(output, MET4, column, shared["OUTP"])
    shared["CMFB points"] += [plate_bottom] + [on_track(each, "CMFB", lane(5)) for each in clamps if "CMFB" in each.tracks]
    mim, mx, my = s.switched
    plate_bottom, plate_top = draw_mim(drawing, mim, mx, my, "up")
    top, bottom = net("TOPP"), net("BOTTOMP")
    connect(drawing, top, [plate_top] + [on_track(each, top, lane(4)) for each in clamps if top in each.tracks], plate_top.y)
    drawing.label(top, MET4, lane(4), plate_top.y)
    edge = mx if s.sign < 0 else mx + mim.width
    drawing.box(MET3, edge, plate_bottom.y - 200, lane(3), plate_bottom.y + 200, bottom)
    connect(drawing, bottom, [Point(lane(3), plate_bottom.y, 3)] + [on_track(each, bottom, lane(3)) for each in clamps if bottom in each.tracks])
    drawing.label(bottom, MET3, lane(3), plate_bottom.y)

    # gates shared by both halves
    shared["VBOOSTN"].append(on_bar(holder(s.bn_well, "VBOOSTN"), "VBOOSTN"))
    shared["VBP"].append(on_bar(holder(s.bn_upper, "VBP"), "VBP"))
    base = holder(s.bp_lower, "VBN")
    shared["VBN"].append(on_bar(base, "VBN", lane(4)))
    boost = holder(s.bp_lower, "VBOOSTP")
    left, right = boost.bar_span("VBOOSTP")
    shared["VBOOSTP"].append(on_bar(boost, "VBOOSTP", right if s.sign < 0 else left))
    shared["PD"] += [on_bar(each, "PD", lane(1)) for block in (s.bn_lower, s.clamp_lower) for each in block.islands if "PD" in each.gates]
    shared["PDB"] += [on_bar(each, "PDB", lane(2)) for block in (s.bp_upper, s.clamp_upper) for each in block.islands if "PDB" in each.gates]

    # supplies: ring corners on the outer lane for VSS and the inner lane for VDD
    low, high = s.ring_corners(s.bn_lower)
    vss = [on_ring(s.vss_lane, low)]
    for block in (s.bp_lower, s.clamp_lower):
        vss += [on_ring(s.vss_lane, y) for y in s.ring_corners(block)]
    connect(drawing, "VSS", vss)
    shared["VSS"].append(Point(s.vss_lane, low, 3))
    vdd = [on_ring(s.vdd_lane, y) for block in (s.bn_upper, s.bp_upper, s.clamp_upper) for y in s.ring_corners(block)]
    connect(drawing, "VDD", vdd)
    shared["VDD"].append(Point(s.vdd_lane, shared["VDD bus"], 3))
    core_low, _ = s.ring_corners(plan.lower)
    shared["VSS"] += [on_ring(x, core_low) for x in (s.x(s.lower_half * 0.3), s.x(s.lower_half * 0.8))]
    shared["VSS"].append(on_ring((s.bn_lower.x * 2 + s.bn_lower.w) // 2, low))
    _, top = s.ring_corners(plan.upper)
    shared["VDD"] += [on_ring(s.x(s.upper_half * fraction), top) for fraction in (0.3, 0.8)]


def wire(drawing, plan):
    shared = {name: [] for name in ("VBOOSTN", "VBP", "VBN", "VBOOSTP", "PD", "PDB", "VSS", "VDD", "CMFB points")}
    shared |= {"VDD bus": plan.bus, "CMFB": plan.bus + BUS_PITCH, "OUTP": plan.bus + 2 * BUS_PITCH}
    for side in ("P", "N"):
        wire_side(drawing, plan, side, shared)

    # centre line: tail bias and CMFB gates
    tails = [row[0] for row in plan.lower.rows[2:-1]]
    loads = [row[0] for row in plan.upper.rows[1:] if isinstance(row[0], Island)]
    shared["VBN"] += [on_bar(tail, "VBN", 0) for tail in tails]
    shared["CMFB points"] += [on_bar(load, "CMFB", 0) for load in loads]

    # buses across the cell
    for name in ("VBOOSTN", "VBP", "PD", "PDB", "VBOOSTP"):
        connect(drawing, name, shared[name], shared[name][0].y)
    left = [p for p in shared["VBN"] if p.x < 0 and abs(p.x) > 1000][0]
    connect(drawing, "VBN", shared["VBN"], left.y - BUS_PITCH)
    connect(drawing, "CMFB", shared["CMFB points"], shared["CMFB"])
    connect(drawing, "VSS", shared["VSS"], shared["VSS"][0].y, 2 * WIRE)
    connect(drawing, "VDD", shared["VDD"], shared["VDD bus"])
    for name in ("VBOOSTN", "VBP", "PD", "PDB", "VBOOSTP"):
        drawing.label(name, MET4, 0, shared[name][0].y)
    drawing.label("VBN", MET4, 6000, left.y - BUS_PITCH)
    drawing.label("CMFB", MET4, 3000, shared["CMFB"])
    drawing.label("VSS", MET4, 0, shared["VSS"][0].y)
    drawing.label("VDD", MET4, 0, shared["VDD bus"])

    # summing nodes: each net's bars of the two rows joined at mirrored columns
    lower, upper = plan.lower.rows[0][0], plan.lower.rows[1][0]
    for name, sign in (("SUMP", -1), ("SUMN", 1)):
        x = sign * grid(lower.span / 16, 10)
        connect(drawing, name, [on_bar(lower, name, x), on_bar(upper, name, x)])
        left, right = lower.bar_span(name)
        drawing.label(name, MET1, (left + right) // 2, lower.bar_y(name))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(netlist=NETLIST):
    plan = floorplan(read_devices(read_subcircuits(netlist), "ota"))
    drawing = Drawing("ota")
    for block in [plan.lower, plan.upper] + [block for blocks in plan.columns.values() for block in blocks]:
        block.draw(drawing)
    wire(drawing, plan)
    drawing.check_routes()
    return drawing.cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ota.py OUTPUT.gds")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
