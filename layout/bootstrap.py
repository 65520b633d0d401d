#!/usr/bin/env python3
# ==============================================================================
# bootstrap.py  bootstrapped gate driver with its boost capacitor
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from primitives import (CAP_RIM, MET1, MET3, MET4, PAD, RING, WIRE, Block, Deep, Drawing, Island, Mos, Narrow, Point, chain,
                        connect, draw_mim, grid, land, on_bar, on_ring, on_track, read_devices, read_subcircuits)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "bootstrap.spice"

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------
STRAP        = 1600   # VDD and VSS met4 straps along the top and bottom edges
GAP          = 1400   # between blocks
DEEP_GAP     = 800    # VSS block to the deep n-well's ring
CAP_GAP      = 1600   # MIM plate to the transistor column
WELL_OVERLAP = 250    # VDD block's n-well over the deep n-well's ring, implants 410 apart
GATE_BUS     = 15000  # met4, between the NMOS block and the deep n-well
P1_LIFT      = 600    # P1's met4 bus above the VDD block's gate bars
HOLD_BUS     = 24700  # met4, hold's two drivers in the VDD block
P1B_BUS      = 26300  # met4, P1B to the cancelling device
COLUMN       = 15830  # transistor column
INPUTS       = 6800   # input switches' well, so that the guard well and P1B's lane stay put

# The MDAC places seven copies against this outline and its pins.
OUTLINE      = (40610, 30585)

# A copy placed against the right edge brings its MIM plate within 700 nm,
# so the riser on the deep n-well's ring keeps 1.2 um from it.
SIDE         = 700


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def fingers(device, count):
    """A device split into count fingers of equal width; LVS merges them again."""
    return Mos(**{**device.__dict__, "width": device.width * device.fingers // count, "fingers": count})


def island(*devices, narrow=False, top=None):
    """Devices in one diffusion; top names the net of the upper gate bar."""
    stripes, gates = chain(*devices)
    first = devices[0]
    order = list(dict.fromkeys([top] * (top is not None) + stripes + gates))
    kind = Narrow if narrow else Island
    return kind(first.kind, first.width, first.length, stripes, gates, order=order)


@dataclass
class Plan:
    charge: Block      # PMOS on top: XMcharge and XMpass
    low: Block         # NMOS on VSS
    deep: Deep         # XMinput and XMstart on bottom, XMguard on guard
    high: Block        # PMOS on VDD, its well part of the deep n-well's ring
    cap: tuple         # capacitor, x, y of its capm
    left: int          # the transistor column's left edge
    width: int
    height: int


def floorplan(d):
    charge = Block("p", "top", [[island(d["XMcharge"], d["XMpass"], top="control")]])
    low = Block("n", "VSS", [[island(fingers(d["XMbottom"], 8)), island(d["XMcontrolcap"]), island(d["XMholdn"]), island(d["XMpull"])]])
    inputs = Block("n", "bottom", [[island(d["XMinput"]), island(d["XMstart"], narrow=True)]], INPUTS)
    guard = Block("n", "guard", [[island(fingers(d["XMguard"], 2))]])
    deep = Deep([inputs, guard])
    high = Block("p", "VDD", [[island(fingers(d["XMhigh"], 2)), island(d["XMcancel"], narrow=True), island(d["XMholdp"], narrow=True)]])

    # column beside the capacitor, from the VSS strap up
    mim = d["Xboost"]
    left = CAP_RIM + mim.width + CAP_RIM + CAP_GAP
    column = max(COLUMN, *(block.w for block in (charge, low, deep, high)))
    y = STRAP + GAP // 2
    charge.place(left + (column - charge.w) // 2, y)
    y += charge.h + GAP
    low.place(left + (column - low.w) // 2, y)
    y += low.h + DEEP_GAP
    deep.place(left + (column - deep.w) // 2, y)

    # the VDD block's n-well overlaps the deep n-well's ring
    high.place(left + (column - high.w) // 2, deep.y + deep.h - WELL_OVERLAP)
    height = high.y + high.h + GAP // 2 + STRAP
    cap_y = grid((height - mim.length) / 2, 10)
    width = left + column + SIDE
    if (width, height) != OUTLINE:
        raise ValueError(f"outline {width} x {height} nm, not {OUTLINE[0]} x {OUTLINE[1]}")
    return Plan(charge, low, deep, high, (mim, CAP_RIM, cap_y), left, width, height)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Met3 riser columns from the transistor column's left edge. Columns closer
# than 800 nm never share a height. P1 rises alone at the right and reaches
# its gates on met4 buses, because 900 nm beside the hold or control riser it
# couples 0.1 fF/um into nodes that its edges already kick. For the same
# reason guard climbs to its well away from P1B's riser.
LANES = {
    "bottom input":  2170,
    "VSS":           2220,
    "bottom":        2520,
    "IN":            3320,
    "GATE input":    4220,
    "hold bar":      4420,
    "VDD high":      4920,
    "control":       5920,
    "P1 high":       6000,
    "P1 start":      6720,
    "GATE":          6920,
    "hold":          8200,
    "top":           8320,
    "P1B cancel":    9000,
    "VDD charge":    9420,
    "hold high":     10000,
    "GATE guard":    10820,
    "hold switch":   10955,
    "P1":            11720,
    "guard well":    11800,
    "VSS right":     12420,
    "VDD guard":     12620,
    "guard":         13300,
    "P1B":           14270,
}


def wire(drawing, plan):
    lane = {name: plan.left + offset for name, offset in LANES.items()}
    charge = plan.charge.islands[0]
    bottom_switch, control_cap, hold_switch, pull = plan.low.islands
    inputs, guard = plan.deep.blocks
    input_switch, start = inputs.islands
    guard_switch = guard.islands[0]
    high, cancel, hold_high = plan.high.islands
    mim, mx, my = plan.cap
    height, width = plan.height, plan.width
    strap_vss, strap_vdd = STRAP // 2, height - STRAP // 2

    def ring_side(block, side):
        left, bottom, right, top = block.ring_inner
        return {"bottom": bottom - RING // 2, "top": top + RING // 2, "left": left - RING // 2, "right": right + RING // 2}[side]

    # boost capacitor: top plate on met4 to the charge block, bottom plate on met3 strips
    draw_mim(drawing, mim, mx, my, "down")
    rim = mx + mim.width + CAP_RIM
    top = charge.track("top")
    connect(drawing, "top", [on_track(charge, "top", lane["top"]), Point(mx + mim.width - PAD, top, 4)], top)
    for point in (on_track(bottom_switch, "bottom", lane["bottom"]), on_track(input_switch, "bottom", lane["bottom input"])):
        land(drawing, point, "bottom")
        drawing.box(MET3, rim, point.y - WIRE // 2, point.x, point.y + WIRE // 2, "bottom")
    drawing.label("bottom", MET3, rim + WIRE, input_switch.track("bottom"))
    drawing.label("top", MET4, rim + WIRE, top)

    # GATE: pin, charge block, input switch gate and guard drain
    connect(drawing, "GATE", [Point(lane["GATE"], PAD // 2, 3), on_bar(charge, "GATE", lane["GATE"]),
                              on_track(charge, "GATE", lane["GATE"]), on_bar(input_switch, "GATE", lane["GATE input"]),
                              on_track(guard_switch, "GATE", lane["GATE guard"])], GATE_BUS)
    drawing.label("GATE", MET3, lane["GATE"], PAD // 2)

    # IN to the input switch
    connect(drawing, "IN", [Point(lane["IN"], PAD // 2, 3), on_track(input_switch, "IN", lane["IN"])])
    drawing.label("IN", MET3, lane["IN"], PAD // 2)

    # control: pass gate, its capacitor, start switch, high pull-up
    connect(drawing, "control", [on_bar(charge, "control", lane["control"]), on_bar(control_cap, "control", lane["control"]),
                                 on_track(start, "control", lane["control"]), on_track(high, "control", lane["control"])])
    drawing.label("control", MET3, lane["control"], start.track("control"))

    # hold: the bottom switch's gate and both drivers
    connect(drawing, "hold", [on_bar(bottom_switch, "hold", lane["hold bar"]), on_track(hold_switch, "hold", lane["hold switch"]),
                              on_track(cancel, "hold", lane["hold"])], bottom_switch.bar_y("hold"))
    connect(drawing, "hold", [on_track(cancel, "hold", lane["hold"]), on_track(hold_high, "hold", lane["hold high"])], HOLD_BUS)
    drawing.label("hold", MET3, lane["hold switch"], hold_switch.track("hold"))

    # guard: the hold switch's gate, the pull-down's drain and the guard well's ring
    connect(drawing, "guard", [on_track(pull, "guard", lane["guard"]), on_bar(hold_switch, "guard", lane["guard well"]),
                               on_ring(lane["guard well"], ring_side(guard, "bottom"))], hold_switch.bar_y("guard"))
    drawing.label("guard", MET3, lane["guard"], pull.track("guard"))

    # P1 and P1B from the top edge
    x = lane["P1"]
    levels = [start.bar_y("P1"), hold_high.bar_y("P1")]
    connect(drawing, "P1", [Point(x, height - PAD // 2, 3)] + [Point(x, y, 3) for y in levels])
    connect(drawing, "P1", [Point(x, levels[0], 3), on_bar(start, "P1", lane["P1 start"])], levels[0])
    connect(drawing, "P1", [Point(x, levels[1], 3), on_bar(hold_high, "P1"), on_bar(high, "P1", lane["P1 high"])], levels[1] + P1_LIFT)
    drawing.label("P1", MET3, lane["P1"], height - PAD // 2)
    connect(drawing, "P1B", [Point(lane["P1B"], height - PAD // 2, 3), on_bar(pull, "P1B", lane["P1B"])])
    connect(drawing, "P1B", [Point(lane["P1B"], P1B_BUS, 3), on_bar(cancel, "P1B", lane["P1B cancel"])], P1B_BUS)
    drawing.label("P1B", MET3, lane["P1B"], height - PAD // 2)

    # VDD: strap, both rings of the deep n-well and the VDD block, the charge switch and the guard's gate
    right = on_ring(ring_side(plan.deep, "right"), guard_switch.track("guard"))
    connect(drawing, "VDD", [right, on_track(charge, "VDD", lane["VDD charge"])], charge.track("VDD"))
    connect(drawing, "VDD", [right, Point(right.x, strap_vdd, 4)], strap_vdd)
    connect(drawing, "VDD", [on_ring(lane["VDD high"], ring_side(plan.high, "top")), Point(lane["VDD high"], strap_vdd, 4)], strap_vdd)
    connect(drawing, "VDD", [on_bar(guard_switch, "VDD", lane["VDD guard"]), on_ring(lane["VDD guard"], ring_side(plan.deep, "top"))])
    drawing.box(MET4, 0, height - STRAP, width, height, "VDD")
    drawing.label("VDD", MET4, STRAP, strap_vdd)

    # VSS: the NMOS block's ring down to the strap. The control capacitor and
    # the hold switch sit between two islands, so their source tracks reach
    # no ring: each outer stripe runs on in met1 to the ring's bottom side.
    low = ring_side(plan.low, "bottom")
    for inner in (control_cap, hold_switch):
        if inner.stripes[0] != "VSS":
            raise ValueError("an inner island's outer stripe must be VSS")
        x = inner.stripe_x(0)
        drawing.box(MET1, x - 145, low, x + 145, inner.y + inner.tracks["VSS"][0])
    for x in (lane["VSS"], lane["VSS right"]):
        connect(drawing, "VSS", [on_ring(x, low), Point(x, strap_vss, 4)], strap_vss)
    drawing.box(MET4, 0, 0, width, STRAP, "VSS")
    drawing.label("VSS", MET4, STRAP, strap_vss)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(netlist=NETLIST):
    plan = floorplan(read_devices(read_subcircuits(netlist), "bootstrap"))
    drawing = Drawing("bootstrap")
    for block in (plan.charge, plan.low, plan.deep, plan.high):
        block.draw(drawing)
    wire(drawing, plan)
    drawing.check_routes()
    return drawing.cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bootstrap.py OUTPUT.gds")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
