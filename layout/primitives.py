# ==============================================================================
# primitives.py  kit layers, rules and device primitives for the drawn cells
# ==============================================================================

import re
from dataclasses import dataclass, field

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
DNWELL = (64, 18)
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
NARROW_TRACK = 330   # met2 track under a narrow island, its via enclosed by 85
NARROW_DROP  = 100   # diffusion to the first track under it
WELL_GAP     = 300   # p-tap ring outline to the n-well around an isolated p-well
WELL_RING    = 1500  # n-well ring over the deep n-well's edge
DEEP_INSIDE  = 1050  # of which inside the deep n-well, rule 1030 (outside 450, rule 400)
WELL_STRIP   = 900   # n-well between two isolated p-wells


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


def read_devices(subcircuits, name, prefix="", nets=None):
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


class Narrow(Island):
    """An island too narrow for tracks over its diffusion: one gate net, tracks below, stripes' met1 run down to them."""

    def __post_init__(self):
        self.stripes = [self.stripes[0], *self.stripes, self.stripes[-1]]
        self.gates = [None, *self.gates, None]
        named = list(dict.fromkeys(gate for gate in self.gates if gate))
        if len(named) != 1:
            raise ValueError(f"a narrow island takes one gate net, not {named}")
        self.top_net, self.bottom_net = named[0], None
        self.pitch = self.length + STRIPE
        self.span = len(self.gates) * self.pitch + STRIPE
        nets = list(dict.fromkeys(self.stripes))
        if self.order:
            nets.sort(key=self.order.index)
        for index, net in enumerate(nets):
            top = -NARROW_DROP - index * (NARROW_TRACK + TRACK_GAP)
            self.tracks[net] = (top - NARROW_TRACK, top)
            self.bands[net] = (0, self.width)

    @property
    def outline(self):
        # the part below the implant in steps of 10, so that rows centre on the 5 nm grid
        below = -min(bottom for bottom, _ in self.tracks.values()) - IMPLANT
        return (-IMPLANT, -IMPLANT - max(0, -(-below // 10) * 10), self.span + IMPLANT, self.width + BAR_GAP + BAR + 30)

    def draw(self, drawing):
        super().draw(drawing)
        for index, net in enumerate(self.stripes):
            middle = self.stripe_x(index)
            drawing.box(MET1, middle - 145, self.y + self.tracks[net][0], middle + 145, self.y)


@dataclass
class Paired(Island):
    """An island that is its own mirror image: a net and the net facing it across the middle share one track height,
    each on its own half, from its end of the island to its innermost stripe. A net facing itself keeps a full track."""

    def __post_init__(self):
        super().__post_init__()
        if self.width >= BANDED:
            raise ValueError("a paired island is drawn without bands")
        if self.gates != self.gates[::-1]:
            raise ValueError(f"gates {self.gates} are not their own mirror image")
        self.mirror = {}
        for net, other in zip(self.stripes, reversed(self.stripes)):
            if self.mirror.setdefault(net, other) != other:
                raise ValueError(f"{net} faces both {self.mirror[net]} and {other}")
        nets = list(dict.fromkeys(self.stripes))
        if self.order:
            nets.sort(key=self.order.index)
        rows = [net for net in nets if nets.index(self.mirror[net]) >= nets.index(net)]
        step = self.width // len(rows)
        height = min(step - TRACK_GAP, 2000) // 10 * 10
        for index, net in enumerate(rows):
            middle = grid(self.width - step * index - step / 2)
            self.tracks[net] = self.tracks[self.mirror[net]] = (middle - height // 2, middle + height // 2)

    def extent(self, net):
        """Left and right ends of the net's track, in island coordinates."""
        left, right = -self.reach[0], self.span + self.reach[1]
        if self.mirror[net] == net:
            return left, right
        # The track stops 55 past its via1 cuts where they sit 85 or more in from its long edges, else 85 past.
        low, high = self.tracks[net]
        rows = max(1, (high - low - 110 - 150) // 320 + 1)
        inset = (high - low - 110 - (rows - 1) * 320 - 150) // 2 + 55
        past = 75 + (55 if inset >= 85 else 85)
        columns = [index for index, stripe in enumerate(self.stripes) if stripe == net]
        if columns[-1] < len(self.stripes) // 2:
            return left, self.stripe_x(columns[-1]) - self.x + past
        return self.stripe_x(columns[0]) - self.x - past, right

    def draw(self, drawing):
        super().draw(drawing)

        # the full-length tracks come last: those of paired nets are cut back to their own half
        drawn = drawing.cell.polygons[-len(self.tracks):]
        for (net, (low, high)), polygon in zip(self.tracks.items(), drawn):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            expected = (self.x - self.reach[0], self.y + low, self.x + self.span + self.reach[1], self.y + high)
            if polygon.layer != MET2[0] or tuple(round(v * 1000) for v in (x0, y0, x1, y1)) != expected:
                raise RuntimeError(f"{net}: the island's track is not where a paired island expects it")
            if self.mirror[net] != net:
                drawing.cell.remove(polygon)
                left, right = self.extent(net)
                drawing.box(MET2, self.x + left, self.y + low, self.x + right, self.y + high)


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
# Isolated p-wells: blocks over one deep n-well, in an n-well ring
# ------------------------------------------------------------------------------
class Deep:
    """n-kind blocks side by side, each an isolated p-well tied by its own ring; the n-well ring is tied by wiring."""

    def __init__(self, blocks):
        if any(block.kind != "n" for block in blocks):
            raise ValueError("only NMOS blocks sit in an isolated p-well")
        self.blocks = blocks
        self.margin = WELL_GAP + WELL_RING
        self.inner_h = max(block.h for block in blocks)
        self.w = sum(block.w for block in blocks) + (len(blocks) - 1) * (2 * WELL_GAP + WELL_STRIP) + 2 * self.margin
        self.h = self.inner_h + 2 * self.margin
        self.x = self.y = 0

    @property
    def islands(self):
        return [island for block in self.blocks for island in block.islands]

    def place(self, x, y):
        self.x, self.y = x, y
        left = x + self.margin
        for block in self.blocks:
            block.place(left, y + self.margin + (self.inner_h - block.h) // 2)
            left += block.w + 2 * WELL_GAP + WELL_STRIP

    @property
    def ring_inner(self):
        """Inner edge of the n-tap ring, centred in the n-well ring."""
        inset = (WELL_RING - RING) // 2 + RING
        return (self.x + inset, self.y + inset, self.x + self.w - inset, self.y + self.h - inset)

    def draw(self, drawing):
        for block in self.blocks:
            block.draw(drawing)
        x, y, w, h = self.x, self.y, self.w, self.h
        edge = WELL_RING - DEEP_INSIDE
        drawing.box(DNWELL, x + edge, y + edge, x + w - edge, y + h - edge)

        # n-well: ring, and a strip between neighbouring p-wells
        low, high = y + WELL_RING, y + h - WELL_RING
        drawing.box(NWELL, x, y, x + w, low)
        drawing.box(NWELL, x, high, x + w, y + h)
        drawing.box(NWELL, x, low, x + WELL_RING, high)
        drawing.box(NWELL, x + w - WELL_RING, low, x + w, high)
        for block, following in zip(self.blocks, self.blocks[1:]):
            drawing.box(NWELL, block.x + block.w + WELL_GAP, low, following.x - WELL_GAP, high)

        # n-tap ring
        left, bottom, right, top = self.ring_inner
        ring = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
                (left - RING, bottom, left, top), (right, bottom, right + RING, top)]
        for x0, y0, x1, y1 in ring:
            drawing.box(TAP, x0, y0, x1, y1)
            drawing.box(NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
            drawing.box(LI, x0, y0, x1, y1)
            drawing.box(MET1, x0, y0, x1, y1)
        for x0, y0, x1, y1 in ring[:2]:
            drawing.cuts(LICON, x0 + 200, x1 - 200, y0 + 60, y1 - 60, CUT, LICON_P)
            drawing.cuts(MCON, x0 + 200, x1 - 200, y0 + 60, y1 - 60, CUT, MCON_P)
        for x0, y0, x1, y1 in ring[2:]:
            drawing.cuts(LICON, x0 + 60, x1 - 60, y0 + 400, y1 - 400, CUT, LICON_P)
            drawing.cuts(MCON, x0 + 60, x1 - 60, y0 + 400, y1 - 400, CUT, MCON_P)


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
