#!/usr/bin/env python3
# ==============================================================================
# ota.py  gain-boosted telescopic OTA with boosters and CMFB capacitors
# ==============================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "ota.spice"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC = (89, 44), (93, 44), (94, 20), (95, 20)
LABEL_TYPE = 5

# ------------------------------------------------------------------------------
# Rules used (nm)
# ------------------------------------------------------------------------------
STRIPE     = 290     # source or drain between gates, one licon column
ENDCAP     = 130     # poly past diffusion
BAR_GAP    = 340     # diffusion to gate bar, so a bar clears the other net's endcaps by 210
BAR        = 350     # poly gate bar
CUT        = 170     # licon and mcon
LICON_P    = 340
MCON_P     = 360
IMPLANT    = 125     # nsdm and psdm past diffusion or tap
TRACK_GAP  = 160     # met2 between tracks
ISLAND_GAP = 400     # between island outlines in a block, implant spacing 380
RING_GAP   = 400     # island outline to the tap ring
RING       = 290     # tap ring width
WELL       = 180     # nwell past an ntap
WIRE       = 500     # met3 and met4 wire, as wide as a landing pad so that no notch forms
PAD        = 500     # met3 and met4 landing pad
CAP_RIM    = 140     # met3 past capm
CAP_INSET  = 360     # capm edge to its via3 array
CAP_CLEAR  = 1400    # MIM bottom plate to other met3
TAB        = 1200    # MIM bottom plate run on for its connection
BUS_PITCH  = 900     # met4 buses side by side
BANDED     = 5000    # from this finger width each stripe's met1 covers only its own net's band


def grid(value, step=5):
    return int(round(value / step)) * step


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: int       # one finger
    length: int
    fingers: int


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    width: int
    length: int


def um(text):
    return int(round(float(text) * 1000))


def read_subcircuits(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    subcircuits, inside = {}, None
    for line in text.splitlines():
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            inside["lines"].append(words)
    return subcircuits


def read_devices(subcircuits, name="ota", prefix="", nets=None):
    """Every device of the cell, flat, with inner nets named INSTANCE.NET."""
    ports = subcircuits[name]["ports"]
    bound = dict(zip(ports, nets or ports))
    found = {}
    for words in subcircuits[name]["lines"]:
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        instance, *pins, model = [word for word in words if "=" not in word]
        if instance[0].upper() != "X":
            continue            # wiring estimates, not drawn
        pins = [bound.get(pin, prefix + pin) for pin in pins]
        if model in subcircuits:
            found.update(read_devices(subcircuits, model, f"{prefix}{instance}.", pins))
        elif re.search(r"[np]fet_01v8$", model):
            fingers = int(values.get("nf", 1))
            width = um(values["w"]) // fingers
            if width * fingers != um(values["w"]) or width % 5:
                raise ValueError(f"{instance}: w/nf is off the 5 nm grid")
            found[prefix + instance] = Mos(prefix + instance, model[-9], *pins, width, um(values["l"]),
                                           fingers * int(values.get("m", 1)))
        elif "cap_mim_m3" in model:
            found[prefix + instance] = Mim(prefix + instance, *pins, um(values["w"]), um(values["l"]))
        else:
            raise ValueError(f"{instance}: {model} is not drawn here")
    return found


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.routes = []          # (net, layer, box) on met3 and met4, for the spacing check

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))
        if net is not None and layer in (MET3, MET4):
            self.routes.append((net, layer, (x0, y0, x1, y1)))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL_TYPE))

    def cuts(self, layer, x0, x1, y0, y1, size, pitch):
        """As many cuts as fit in the box, centred."""
        columns = max(1, (x1 - x0 - size) // pitch + 1)
        rows = max(1, (y1 - y0 - size) // pitch + 1)
        left = grid(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = grid(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size

    def via1(self, x, y):
        self.square(VIA1, x, y, 150)
        self.square(MET1, x, y, 320)
        self.square(MET2, x, y, 320)

    def check_routes(self):
        """Met3 and met4 of different nets must keep 300 nm apart; a crossing is a short."""
        problems = []
        for layer in (MET3, MET4):
            shapes = [(net, box) for net, each, box in self.routes if each == layer]
            for i, (net, a) in enumerate(shapes):
                for other, b in shapes[i + 1:]:
                    if net != other and a[0] - 300 < b[2] and b[0] - 300 < a[2] and a[1] - 300 < b[3] and b[1] - 300 < a[3]:
                        problems.append(f"{layer}: {net} {a} against {other} {b}")
        if problems:
            raise SystemExit("routing clash:\n  " + "\n  ".join(problems[:20]))


# ------------------------------------------------------------------------------
# Islands: one diffusion, fingers side by side, dummies at both ends
# ------------------------------------------------------------------------------
@dataclass
class Island:
    kind: str
    width: int
    length: int
    stripes: list          # nets, one more than gates
    gates: list            # nets, None for a dummy
    x: int = 0
    y: int = 0
    tracks: dict = field(default_factory=dict)    # net: (bottom, top), island coordinates
    bands: dict = field(default_factory=dict)     # net: (bottom, top) of its stripes' met1
    reach: tuple = (0, 0)                         # tracks run this far past the diffusion
    order: list = None                            # track nets from the top, and the top bar's net first

    def __post_init__(self):
        self.stripes = [self.stripes[0], *self.stripes, self.stripes[-1]]
        self.gates = [None, *self.gates, None]
        named = list(dict.fromkeys(gate for gate in self.gates if gate))
        if self.order:
            named.sort(key=lambda net: self.order.index(net) if net in self.order else len(self.order))
        if len(named) > 2:
            raise ValueError(f"an island takes two gate nets, not {named}")
        self.top_net = named[0]
        self.bottom_net = named[1] if len(named) > 1 else None
        self.pitch = self.length + STRIPE
        self.span = len(self.gates) * self.pitch + STRIPE
        nets = list(dict.fromkeys(self.stripes))
        if self.order:
            nets.sort(key=self.order.index)
        step = self.width // len(nets)
        height = min(step - TRACK_GAP, 2000) // 10 * 10
        if height < 300:
            raise ValueError(f"{len(nets)} tracks do not fit in w = {self.width} nm")
        for index, net in enumerate(nets):
            middle = grid(self.width - step * index - step / 2)
            self.tracks[net] = (middle - height // 2, middle + height // 2)
            self.bands[net] = (0, self.width)
            if self.width >= BANDED:
                self.bands[net] = (self.width - step * (index + 1), self.width - step * index)

    # outline in island coordinates, implant and gate pads included
    @property
    def outline(self):
        low = -(BAR_GAP + BAR + 30) if self.bottom_net else -IMPLANT
        return (-IMPLANT, low, self.span + IMPLANT, self.width + BAR_GAP + BAR + 30)

    def stripe_x(self, index):
        return self.x + index * self.pitch + STRIPE // 2

    def finger_x(self, index):
        return self.x + index * self.pitch + STRIPE

    def track(self, net):
        bottom, top = self.tracks[net]
        return self.y + (bottom + top) // 2

    def bar_y(self, net):
        middle = BAR_GAP + BAR // 2
        return self.y + (self.width + middle if net == self.top_net else -middle)

    def bar_span(self, net):
        fingers = [i for i, gate in enumerate(self.gates) if gate == net]
        return self.finger_x(fingers[0]), self.finger_x(fingers[-1]) + self.length

    def draw(self, drawing):
        x, y, w = self.x, self.y, self.width
        drawing.box(DIFF, x, y, x + self.span, y + w)
        drawing.box(NSDM if self.kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, x + self.span + IMPLANT, y + w + IMPLANT)

        # source and drain stripes
        for index, net in enumerate(self.stripes):
            middle = self.stripe_x(index)
            left, bottom, right, top = drawing.cuts(LICON, middle - 85, middle + 85, y + 60, y + w - 60, CUT, LICON_P)
            drawing.box(LI, middle - 85, bottom - 80, middle + 85, top + 80)

            # Met1 stays on its own net's band of a wide island, so neighbouring
            # stripes of the other net do not face it over the full finger width.
            low, high = self.bands[net]
            low, high = max(bottom - 80, y + low), min(top + 80, y + high)
            mb, mt = drawing.cuts(MCON, middle - 85, middle + 85, low, high, CUT, MCON_P)[1::2]
            track_low, track_high = self.tracks[net]
            if self.width >= BANDED:
                drawing.box(MET1, middle - 145, min(mb - 60, y + track_low), middle + 145, max(mt + 60, y + track_high))
            else:
                drawing.box(MET1, middle - 145, min(y, mb - 60), middle + 145, max(y + w, mt + 60))
            low, high = self.tracks[net]
            drawing.cuts(VIA1, middle - 75, middle + 75, y + low + 55, y + high - 55, 150, 320)

        # fingers
        top_bar = (y + w + BAR_GAP, y + w + BAR_GAP + BAR)
        bottom_bar = (y - BAR_GAP - BAR, y - BAR_GAP)
        for index, net in enumerate(self.gates):
            left = self.finger_x(index)
            if net is None or net == self.top_net:
                drawing.box(POLY, left, y - ENDCAP, left + self.length, top_bar[1])
            else:
                drawing.box(POLY, left, bottom_bar[0], left + self.length, y + w + ENDCAP)

        # dummies: gate pad over the outer stripe, tied to it in li
        for finger, stripe in ((0, 0), (len(self.gates) - 1, len(self.stripes) - 1)):
            left = self.finger_x(finger)
            middle = self.stripe_x(stripe)
            drawing.box(POLY, min(left, middle - 145), top_bar[0], max(left + self.length, middle + 145), top_bar[1])
            centre = (top_bar[0] + top_bar[1]) // 2
            drawing.square(LICON, middle, centre, CUT)
            drawing.box(NPC, middle - 185, centre - 185, middle + 185, centre + 185)
            drawing.box(LI, middle - 85, y + w // 2, middle + 85, centre + 85 + 80)

        # gate bars
        for net, (low, high) in ((self.top_net, top_bar), (self.bottom_net, bottom_bar)):
            if net is None:
                continue
            left, right = self.bar_span(net)
            left, right = left - 60, right + 60
            drawing.box(POLY, left, low, right, high)
            centre = (low + high) // 2
            cl, _, cr, _ = drawing.cuts(LICON, left + 50, right - 50, centre - 85, centre + 85, CUT, LICON_P)
            drawing.box(NPC, cl - 100, centre - 185, cr + 100, centre + 185)
            drawing.box(LI, cl - 80, centre - 85, cr + 80, centre + 85)
            ml, _, mr, _ = drawing.cuts(MCON, cl - 80, cr + 80, centre - 85, centre + 85, CUT, MCON_P)
            drawing.box(MET1, min(ml - 60, (ml + mr) // 2 - 200), centre - 145, max(mr + 60, (ml + mr) // 2 + 200), centre + 145)

        # met2 tracks
        for net, (low, high) in self.tracks.items():
            drawing.box(MET2, x - self.reach[0], y + low, x + self.span + self.reach[1], y + high)


@dataclass
class Strap:
    """A tap bar across a block, joining its ring at both ends, to keep every diffusion near a tap."""
    kind: str = "p"
    x: int = 0
    y: int = 0
    span: int = 0
    reach: tuple = (0, 0)
    tracks: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    outline = (0, 0, 0, RING + 2 * IMPLANT + 300)

    def draw(self, drawing):
        bottom, top = self.y + IMPLANT + 150, self.y + IMPLANT + 150 + RING
        drawing.box(TAP, self.x, bottom, self.x + self.span, top)
        drawing.box(PSDM if self.kind == "n" else NSDM, self.x, bottom - IMPLANT, self.x + self.span, top + IMPLANT)
        drawing.box(LI, self.x, bottom, self.x + self.span, top)
        drawing.box(MET1, self.x, bottom, self.x + self.span, top)
        drawing.cuts(LICON, self.x + 400, self.x + self.span - 400, bottom + 60, top - 60, CUT, LICON_P)
        drawing.cuts(MCON, self.x + 400, self.x + self.span - 400, bottom + 60, top - 60, CUT, MCON_P)


# ------------------------------------------------------------------------------
# Finger plans
# ------------------------------------------------------------------------------
def chain(*devices):
    """Devices in a row of shared diffusion, each turned so that its neighbours share a net."""
    stripes, gates = [], []
    for index, device in enumerate(devices):
        turns = [([first, second] * device.fingers + [first])[:device.fingers + 1]
                 for first, second in ((device.source, device.drain), (device.drain, device.source))]
        following = devices[index + 1] if index + 1 < len(devices) else None
        if stripes:
            turns = [ends for ends in turns if ends[0] == stripes[-1]]
        elif following:
            turns = [ends for ends in turns if ends[-1] in (following.drain, following.source)]
        if not turns:
            raise ValueError(f"{device.name} shares no net with its neighbour")
        stripes += turns[0][1:] if stripes else turns[0]
        gates += [device.gate] * device.fingers
    return stripes, gates


def interleaved(first, second, fingers):
    """Two devices with one source, in pairs around each drain, the right half the mirror of the left."""
    source = first.source
    units = [first if i % 2 == 0 else second for i in range(fingers // 2)]
    units += [second if unit is first else first for unit in reversed(units)]
    stripes, gates = ([first.drain, source], [first.gate]) if fingers % 2 else ([source], [])
    for unit in units:
        stripes += [unit.drain, source]
        gates += [unit.gate, unit.gate]
    if fingers % 2:
        stripes.append(second.drain)
        gates.append(second.gate)
    return stripes, gates


def split(total, parts):
    return [total // parts + (i < total % parts) for i in range(parts)]


# ------------------------------------------------------------------------------
# Blocks: rows of islands in one tap ring
# ------------------------------------------------------------------------------
class Block:
    def __init__(self, kind, body, rows, width=0):
        self.kind, self.body, self.rows = kind, body, rows
        widths = [sum(i.outline[2] - i.outline[0] for i in row) + ISLAND_GAP * (len(row) - 1) for row in rows]
        heights = [max(i.outline[3] - i.outline[1] for i in row) for row in rows]
        margin = RING_GAP + RING + IMPLANT + (WELL if kind == "p" else 0)
        self.inner_w = max(*widths, width - 2 * margin)
        self.inner_h = sum(heights) + ISLAND_GAP * (len(rows) - 1)
        self.widths, self.heights = widths, heights
        self.margin = margin
        self.w = self.inner_w + 2 * margin
        self.h = self.inner_h + 2 * margin
        self.x = self.y = 0

    @property
    def islands(self):
        return [island for row in self.rows for island in row]

    def place(self, x, y):
        """Lower left corner at (x, y); rows from the bottom, each centred."""
        self.x, self.y = x, y
        top = y + self.margin
        for row, width, height in zip(self.rows, self.widths, self.heights):
            left = x + self.margin + (self.inner_w - width) // 2
            for island in row:
                island.x = left - island.outline[0]
                island.y = top + (height - (island.outline[3] - island.outline[1])) // 2 - island.outline[1]
                left += island.outline[2] - island.outline[0] + ISLAND_GAP
            top += height + ISLAND_GAP
        # a row's end tracks run over the ring, all of them where the island is alone
        left, _, right, _ = self.ring_inner
        for row in self.rows:
            if isinstance(row[0], Strap):
                row[0].kind, row[0].x, row[0].span = self.kind, left - RING // 2, right - left + RING
                continue
            for end, island in ((0, row[0]), (1, row[-1])):
                reach = list(island.reach)
                reach[end] = island.x - left + RING if end == 0 else right + RING - island.x - island.span
                island.reach = tuple(reach)

    @property
    def ring_inner(self):
        inset = IMPLANT + (WELL if self.kind == "p" else 0)
        return (self.x + inset + RING, self.y + inset + RING, self.x + self.w - inset - RING, self.y + self.h - inset - RING)

    def draw(self, drawing):
        for island in self.islands:
            island.draw(drawing)
        left, bottom, right, top = self.ring_inner
        ring = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
                (left - RING, bottom, left, top), (right, bottom, right + RING, top)]
        implant = PSDM if self.kind == "n" else NSDM
        for x0, y0, x1, y1 in ring:
            drawing.box(TAP, x0, y0, x1, y1)
            drawing.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
            drawing.box(LI, x0, y0, x1, y1)
            drawing.box(MET1, x0, y0, x1, y1)
        for x0, y0, x1, y1 in ring[:2]:
            drawing.cuts(LICON, x0 + 200, x1 - 200, y0 + 60, y1 - 60, CUT, LICON_P)
            drawing.cuts(MCON, x0 + 200, x1 - 200, y0 + 60, y1 - 60, CUT, MCON_P)
        for x0, y0, x1, y1 in ring[2:]:
            drawing.cuts(LICON, x0 + 60, x1 - 60, y0 + 400, y1 - 400, CUT, LICON_P)
            drawing.cuts(MCON, x0 + 60, x1 - 60, y0 + 400, y1 - 400, CUT, MCON_P)
        if self.kind == "p":
            drawing.box(NWELL, self.x, self.y, self.x + self.w, self.y + self.h)
        # body tracks onto the ring
        for island in self.islands:
            if self.body in island.tracks:
                low, high = island.tracks[self.body]
                for side, x in ((island.reach[0], left - RING // 2), (island.reach[1], right + RING // 2)):
                    if side:
                        drawing.cuts(VIA1, x - 75, x + 75, island.y + low + 55, island.y + high - 55, 150, 320)


# ------------------------------------------------------------------------------
# Wiring: met3 risers onto met4 buses
# ------------------------------------------------------------------------------
@dataclass
class Point:
    x: int
    y: int
    layer: int          # 1 met1, 2 met2, 3 met3, 4 met4
    via: int = None     # where a met1 point has its via1, when a met2 stub runs on to x


def on_track(island, net, x):
    if not island.x - island.reach[0] + 200 <= x <= island.x + island.span + island.reach[1] - 200:
        raise ValueError(f"{net}: x = {x} is off its track")
    return Point(x, island.track(net), 2)


def on_bar(island, net, x=None):
    """A gate bar, through a met2 stub where x lies off the bar."""
    left, right = island.bar_span(net)
    middle = (left + right) // 2
    return Point(middle if x is None else x, island.bar_y(net), 1, middle)


def on_ring(x, y):
    return Point(x, y, 1)


def land(drawing, point, net):
    """Bring a point up to met3."""
    if point.layer == 1:
        origin = point.x if point.via is None else point.via
        drawing.via1(origin, point.y)
        drawing.box(MET2, min(origin, point.x) - 160, point.y - 160, max(origin, point.x) + 160, point.y + 160)
    if point.layer <= 2:
        drawing.box(MET2, point.x - 185, point.y - 140, point.x + 185, point.y + 140)
        drawing.square(VIA2, point.x, point.y, 200)
    if point.layer <= 3:
        drawing.square(MET3, point.x, point.y, PAD, net)


def riser(drawing, net, x, y0, y1):
    drawing.box(MET3, x - WIRE // 2, y0, x + WIRE // 2, y1, net)


def bus(drawing, net, y, x0, x1, width=WIRE):
    drawing.box(MET4, x0 - PAD // 2, y - width // 2, x1 + PAD // 2, y + width // 2, net)


def connect(drawing, net, points, bus_y=None, width=WIRE):
    """Each point rises on met3 to a met4 bus at bus_y; points in one column need no bus."""
    for point in points:
        land(drawing, point, net)
    if bus_y is None:
        if len({point.x for point in points}) != 1:
            raise ValueError(f"{net}: points in several columns need a bus")
        riser(drawing, net, points[0].x, min(p.y for p in points), max(p.y for p in points))
        return
    for point in points:
        if point.layer <= 3:
            riser(drawing, net, point.x, min(point.y, bus_y), max(point.y, bus_y))
            drawing.square(VIA3, point.x, bus_y, 200)
            drawing.square(MET3, point.x, bus_y, PAD, net)
        else:
            drawing.box(MET4, point.x - WIRE // 2, min(point.y, bus_y), point.x + WIRE // 2, max(point.y, bus_y), net)
        drawing.square(MET4, point.x, bus_y, PAD, net)
    bus(drawing, net, bus_y, min(p.x for p in points), max(p.x for p in points), width)


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
def draw_mim(drawing, mim, x, y, tab):
    """capm with its lower left corner at (x, y); the met3 plate runs on as a tab towards tab ('up' or 'down')."""
    drawing.box(CAPM, x, y, x + mim.width, y + mim.length)
    low, high = y - CAP_RIM, y + mim.length + CAP_RIM
    if tab == "down":
        low -= TAB
    else:
        high += TAB
    drawing.box(MET3, x - CAP_RIM, low, x + mim.width + CAP_RIM, high, mim.bottom)
    drawing.cuts(VIA3, x + CAP_INSET, x + mim.width - CAP_INSET, y + CAP_INSET, y + mim.length - CAP_INSET, 200, 400)
    drawing.box(MET4, x, y, x + mim.width, y + mim.length, mim.top)
    return Point(x + mim.width // 2, (low + 600) if tab == "down" else (high - 600), 3), \
        Point(x + mim.width // 2, y + mim.length // 2, 4)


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


def core(d):
    first, second = d["XM1"], d["XM2"]
    if (first.width, first.length, first.fingers) != (second.width, second.length, second.fingers):
        raise ValueError("XM1 and XM2 must match")
    pair = Island("n", first.width, first.length, *interleaved(first, second, first.fingers))
    lower = Block("n", "VSS", [[pair], *folded([d["XM9"]], pair.span), [island([d["XM3"]]), island([d["XM4"]], True)]])
    loads = folded([d["XM7"], d["XM8"]], pair.span)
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


@dataclass
class Plan:
    lower: Block
    upper: Block
    columns: dict         # side: blocks from the bottom, boosters then clamps
    mims: dict            # name: (Mim, x, y)
    bus: int              # the lowest of the supply, CMFB and output buses over the core


def floorplan(d):
    lower, upper = core(d)
    width = column_width(d)
    columns = {"P": booster_n(d, "XBN1", False, width) + booster_p(d, "XBP1", False, width) + clamps(d, "P", width),
               "N": booster_n(d, "XBN2", True, width) + booster_p(d, "XBP2", True, width) + clamps(d, "N", width)}
    core_w = max(lower.w, upper.w)
    lower.place(-lower.w // 2, 0)
    upper.place(-upper.w // 2, lower.h + GAP)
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
        self.pair = core_rows[0][0]
        self.lower_half = (plan.lower.ring_inner[2] - plan.lower.ring_inner[0]) // 2
        self.upper_half = (plan.upper.ring_inner[2] - plan.upper.ring_inner[0]) // 2
        self.tails = [row[0] for row in core_rows[1:-1]]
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
        connect(drawing, "TAIL", [on_track(s.pair, "TAIL", s.x(s.pair.span * fraction))] +
                [on_track(tail, "TAIL", s.x(s.pair.span * fraction)) for tail in s.tails])
    source = net("SOURCEP")
    well = holder(s.bn_well, source)
    connect(drawing, source, [on_track(s.pair, source, s.x(s.pair.span / 4)), on_track(s.cascode_n, source, s.x(s.pair.span / 4)),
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
    shared["VSS"] += [on_ring(x, low) for x in (s.x(s.lower_half * 0.3), s.x(s.lower_half * 0.8), (s.bn_lower.x * 2 + s.bn_lower.w) // 2)]
    _, top = s.ring_corners(plan.upper)
    shared["VDD"] += [on_ring(s.x(s.upper_half * fraction), top) for fraction in (0.3, 0.8)]


def wire(drawing, plan):
    shared = {name: [] for name in ("VBOOSTN", "VBP", "VBN", "VBOOSTP", "PD", "PDB", "VSS", "VDD", "CMFB points")}
    shared |= {"VDD bus": plan.bus, "CMFB": plan.bus + BUS_PITCH, "OUTP": plan.bus + 2 * BUS_PITCH}
    for side in ("P", "N"):
        wire_side(drawing, plan, side, shared)

    # centre line: tail bias and CMFB gates
    tails = [row[0] for row in plan.lower.rows[1:-1]]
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

    # summing nodes stay on the pair's own gate bars
    pair = plan.lower.rows[0][0]
    for name in ("SUMP", "SUMN"):
        left, right = pair.bar_span(name)
        drawing.label(name, MET1, (left + right) // 2, pair.bar_y(name))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(netlist=NETLIST):
    plan = floorplan(read_devices(read_subcircuits(netlist)))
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
