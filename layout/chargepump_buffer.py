import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pcells import Drawing, db  # noqa: E402

NAME = "chargepump_buffer"

# island geometry of the kit's mos pcells (um)
STRIP = 0.15
FINGER = 0.34
SPACING = 0.30
STRAP = (0.40, 0.70)
VIA_PAD = 0.145
WIDTH = 41.0
HEIGHT = 95.7
CENTRE = WIDTH / 2


def pitch(length):
    return 0.38 + length


class Island:
    """One pcell: strips and gate fingers from left to right, all fingers of one width."""

    def __init__(self, kind, finger, length, strips, gates, ties=(), dummy=None):
        assert len(strips) == len(gates) + 1
        self.kind, self.finger, self.length = kind, finger, length
        self.strips, self.gates, self.ties, self.dummy = strips, gates, ties, dummy
        self.x = self.y = 0.0

    @property
    def span(self):
        return 0.30 + len(self.gates) * pitch(self.length)

    def strip_x(self, k):
        return self.x + STRIP + k * pitch(self.length)

    def finger_x(self, k):
        return self.x + FINGER + k * pitch(self.length)


class Column:
    def __init__(self, net, x, width, rows):
        self.net, self.x, self.width, self.rows = net, x, width, set(rows)
        self.low = self.high = None

    def touch(self, y):
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    @property
    def vias(self):
        return max(1, int((self.width - 0.1) / 0.41))


class Buffer:
    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.cell(NAME)
        self.columns = []
        self.ports = {}

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(self.cell, layer, x1, y1, x2, y2)

    def via(self, x, y, bottom, top, columns=1):
        self.drawing.via(self.cell, x, y, bottom, top, columns=columns)

        # the stack's own metal2 pad is under the minimum area
        if (bottom, top) == ("Metal1", "Metal3"):
            half = max(0.2, VIA_PAD + (columns - 1) * 0.205)
            self.box("Metal2", x - half, y - 0.2, x + half, y + 0.2)

    def column(self, net, offset, width, rows):
        self.columns.append(Column(net, CENTRE + offset, width, rows))

    def serving(self, net, row):
        return [column for column in self.columns if column.net == net and row in column.rows]

    # placement

    def lay(self, islands, left, y):
        x = left
        for island in islands:
            island.x, island.y = x, y
            x += island.span + SPACING
        return islands

    def centred(self, islands, y):
        total = sum(island.span for island in islands) + SPACING * (len(islands) - 1)
        return self.lay(islands, CENTRE - total / 2, y)

    def place(self, island):
        ng = len(island.gates)
        cell = self.drawing.pcell(island.kind, w=f"{round(island.finger * ng, 3)}u", l=f"{island.length}u", ng=ng)
        self.drawing.place(self.cell, cell, island.x, island.y)

    # one row of islands with its straps and lanes

    def row(self, name, islands, straps, lanes, local=()):
        y0 = min(island.y for island in islands)
        top = max(island.y + island.finger for island in islands)
        level = {"top": (top + STRAP[0], top + STRAP[1]), "bottom": (y0 - STRAP[1], y0 - STRAP[0])}
        for island in islands:
            self.place(island)

        # gate straps
        segments = {}
        bars = {"top": [], "bottom": []}
        for island in islands:
            if island.dummy:
                bars[island.dummy].append((*self.dummy_tie(island, level[island.dummy]), island.strips[0]))
                continue
            for k, gate in enumerate(island.gates):
                segments.setdefault((straps[gate], gate), []).append((island, k))
        for (side, net), fingers in segments.items():
            low, high = level[side]
            middle = (low + high) / 2
            centres = []
            for island, k in fingers:
                x = island.finger_x(k)
                edge = island.y + island.finger if side == "top" else island.y
                self.box("GatPoly", x, edge, x + island.length, high if side == "top" else low)
                centre = x + island.length / 2
                centres.append(centre)
                self.contact(centre, middle)
            metal = [min(centres) - 0.15, max(centres) + 0.15]
            self.box("GatPoly", metal[0], low, metal[1], high)
            for island in dict.fromkeys(island for island, _ in fingers):
                for k in island.ties:
                    x = island.strip_x(k)
                    edge = island.y + island.finger if side == "top" else island.y
                    self.box("Metal1", x - 0.08, edge, x + 0.08, middle)
                    metal = [min(metal[0], x - 0.08), max(metal[1], x + 0.08)]
            for column in [] if net in local else self.serving(net, name):
                self.via(column.x, middle, "Metal1", "Metal3", column.vias)
                column.touch(middle)
                half = 0.145 + (column.vias - 1) * 0.205
                metal = [min(metal[0], column.x - half), max(metal[1], column.x + half)]
            self.box("Metal1", metal[0], low + 0.02, metal[1], high - 0.02)
            bars[side].append((metal[0], metal[1], net))

        # a bar stretched to its column must not run into its neighbour
        for side, found in bars.items():
            found.sort()
            for (_, end, net), (start, _, other) in zip(found, found[1:]):
                if start - end < 0.3:
                    raise RuntimeError(f"{side} straps {net} and {other} of row {name} meet")

        # source and drain lanes
        reached = set()
        for net, offset, width in lanes:
            y = y0 + offset
            xs = []
            for island in islands:
                inside = island.y + 0.2 <= y <= island.y + island.finger - 0.2
                outside = y < y0 or y > top
                if not (inside or outside):
                    continue
                for k, strip in enumerate(island.strips):
                    if strip != net:
                        continue
                    x = island.strip_x(k)
                    if outside:
                        edge = island.y if y < y0 else island.y + island.finger
                        self.box("Metal1", x - 0.08, edge, x + 0.08, y + (0.105 if y > top else -0.105))
                    self.via(x, y, "Metal1", "Metal2")
                    xs.append(x)
                    reached.add((id(island), k))
            extent = list(xs)
            for column in self.serving(net, name):
                self.via(column.x, y, "Metal2", "Metal3", column.vias)
                column.touch(y)
                half = 0.145 + (column.vias - 1) * 0.205
                extent += [column.x - half, column.x + half]
            if not extent:
                raise RuntimeError(f"lane {net} of row {name} reaches nothing")
            self.box("Metal2", min(extent) - VIA_PAD, y - width / 2, max(extent) + VIA_PAD, y + width / 2)
        for island in islands:
            for k, strip in enumerate(island.strips):
                tied = island.dummy or k in island.ties
                if (id(island), k) not in reached and not tied:
                    raise RuntimeError(f"strip {k} ({strip}) in row {name} has no lane")

    def contact(self, x, y):
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def dummy_tie(self, island, level):
        """Ties a dummy's gate to its own strips, which sit on the rail."""
        low, high = level
        middle = (low + high) / 2
        side_top = low > island.y
        edge = island.y + island.finger if side_top else island.y
        for k in range(len(island.gates)):
            x = island.finger_x(k)
            centre = x + island.length / 2
            self.box("GatPoly", x, edge, x + island.length, high if side_top else low)
            self.box("GatPoly", centre - 0.15, low, centre + 0.15, high)
            self.contact(centre, middle)
        for k in range(len(island.strips)):
            x = island.strip_x(k)
            self.box("Metal1", x - 0.08, edge, x + 0.08, middle)
        extent = island.strip_x(0) - 0.08, island.strip_x(len(island.gates)) + 0.08
        self.box("Metal1", extent[0], low + 0.02, extent[1], high - 0.02)
        return extent

    def finish_columns(self):
        for column in self.columns:
            if column.low is None:
                raise RuntimeError(f"column {column.net} at {column.x:.2f} connects to nothing")
            half = column.width / 2
            self.box("Metal3", column.x - half, column.low - 0.1, column.x + half, column.high + 0.1)


def pair(kind, finger, length, common, drains, gates, units):
    """Two devices on one diffusion in units of two fingers around a drain, in the order ABBA."""
    strips, fingers = [common], []
    for unit in range(units):
        side = (0, 1, 1, 0)[unit % 4]
        strips += [drains[side], common]
        fingers += [gates[side]] * 2
    return Island(kind, finger, length, strips, fingers)


def dummy(kind, finger, length, rail, side):
    return Island(kind, finger, length, [rail, rail], [rail], dummy=side)


def lanes(finger, common, drains, rail):
    """Lanes of a pair row: common lanes at both edges and between groups of drain, rail and drain."""
    groups = round((finger - 1.0) / 5.0)
    step = (finger - 1.0) / groups
    found = []
    for group in range(groups):
        base = 0.5 + group * step
        found += [(common, base), (drains[0], base + step / 4),
                  (rail, base + step / 2), (drains[1], base + 3 * step / 4)]
    found.append((common, finger - 0.5))
    return [(net, round(offset * 20) / 20, 0.36) for net, offset in found]


def input_pair(buffer, kind, name, y, finger, tail, drains, rail, fingers, gate_sides):
    """An input pair row between two dummies; gate_sides gives the strap side of plus and of idle."""
    # The dummies are tied on the plus side, because the idle strap runs
    # past the row end to its column.
    end = gate_sides[0]
    islands = [dummy(kind, finger, 0.26, rail, end),
               pair(kind, finger, 0.26, tail, drains, ["plus", "idle"], fingers),
               dummy(kind, finger, 0.26, rail, end)]
    buffer.centred(islands, y)
    buffer.row(name, islands, dict(zip(["plus", "idle"], gate_sides)), lanes(finger, tail, drains, rail))


def draw(drawing):
    buffer = Buffer(drawing)
    n, p = "nmos", "pmos"

    # columns on metal3, offsets from the centre line
    for sign, suffix in ((-1, "l"), (1, "r")):
        buffer.column("ntail", sign * 0.8, 0.5, {"n1", "n3"})
        buffer.column("ptail", sign * 0.8, 0.5, {"p1", "p2"})
        buffer.column("fold" + suffix, sign * 2.4, 0.6, {"n3", "p3", "p4"})
        buffer.column("sink" + suffix, sign * 4.0, 0.6, {"n2", "p1"})
        buffer.column("vss", sign * 8.8, 1.0, {"n1", "n2", "n3"})
        buffer.column("vdd", sign * 8.8, 1.0, {"p1", "p2", "p3", "p4"})
    buffer.column("diode", -6.4, 2.0, {"n2", "p3"})
    buffer.column("idle", 6.4, 2.0, {"n2", "n3", "p1", "p3"})
    buffer.column("pbota", -10.4, 0.5, {"n1", "p2"})
    buffer.column("pbtop", -11.6, 0.5, {"n1", "p2", "p4"})
    buffer.column("vcp", -13.2, 0.5, {"n1", "p2", "p3"})
    buffer.column("vcn", -14.4, 0.5, {"n1", "n2", "p2"})
    buffer.column("iota", -16.0, 0.5, {"n1"})

    # bias mirror and nmos tail
    y = 6.0
    tail = Island(n, 2.0, 0.5, ["vss", "ntail"] * 8 + ["vss"], ["iota"] * 16)
    buffer.centred([tail], y)
    left = [dummy(n, 2.0, 0.5, "vss", "bottom"),
            Island(n, 2.0, 0.5, ["iota", "vss", "pbota"], ["iota"] * 2, ties=[0]),
            Island(n, 2.0, 0.5, ["pbtop", "vss", "vcp"], ["iota"] * 2)]
    right = [Island(n, 1.0, 1.0, ["vss", "vcn"], ["vcn"], ties=[1]), dummy(n, 2.0, 0.5, "vss", "bottom")]
    buffer.lay(left, tail.x - sum(island.span + SPACING for island in left), y)
    buffer.lay(right, tail.x + tail.span + SPACING, y)

    # The vcn bar shares the top of the row with the iota bar, so xmnvcn is tied
    # to its own drain and vcn leaves on a lane under the row.
    buffer.row("n1", left + [tail] + right, {"iota": "top", "vcn": "top"},
               [("vss", 0.5, 0.36), ("ntail", 1.5, 0.36),
                ("pbota", -1.0, 0.36), ("pbtop", -1.6, 0.36), ("vcp", -2.2, 0.36), ("vcn", -2.8, 0.36)],
               local={"vcn"})

    # nmos mirror with its cascodes beside it
    y = 9.8
    cascode = {"l": ("sinkl", "diode"), "r": ("sinkr", "idle")}
    islands = [dummy(n, 5.0, 0.26, "vss", "bottom")]
    for side in "lr":
        source, drain = cascode[side]
        islands.append(Island(n, 5.0, 0.26, [source, drain, source], ["vcn"] * 2))
    islands.append(pair(n, 8.0, 0.5, "vss", ["sinkl", "sinkr"], ["diode", "diode"], 4))
    for side in "rl":
        source, drain = cascode[side]
        islands.append(Island(n, 5.0, 0.26, [source, drain, source], ["vcn"] * 2))
    islands.append(dummy(n, 5.0, 0.26, "vss", "bottom"))
    buffer.centred(islands, y)
    buffer.row("n2", islands, {"vcn": "top", "diode": "bottom"},
               [("diode", 0.5, 0.5), ("sinkl", 1.3, 0.36), ("vss", 2.1, 0.36),
                ("sinkr", 2.9, 0.36), ("idle", 3.7, 0.5), ("sinkl", 5.3, 0.36),
                ("vss", 6.1, 0.36), ("sinkr", 6.9, 0.36)])

    # input pairs
    y = 19.6
    input_pair(buffer, n, "n3", y, 18.0, "ntail", ["foldl", "foldr"], "vss", 8, ("top", "bottom"))
    n3_top = y + 18.0 + sum(STRAP) / 2
    y = 42.6
    input_pair(buffer, p, "p1", y, 15.0, "ptail", ["sinkl", "sinkr"], "vdd", 8, ("bottom", "top"))
    p1_bottom = y - sum(STRAP) / 2

    # pmos tail and bias diodes
    y = 59.3
    tail = Island(p, 6.0, 0.5, ["vdd", "ptail"] * 8 + ["vdd"], ["pbota"] * 16)
    buffer.centred([tail], y)
    mirror = Island(p, 6.0, 0.5, ["pbota", "vdd", "vcn"], ["pbota"] * 2, ties=[0])
    mirror.x, mirror.y = tail.x - SPACING - mirror.span, y

    # The two diodes sit under their columns, so that their bars stay short.
    # xmpptop sits at the island spacing from xmpvcp, because a gap near
    # 0.66 um leaves a pSD notch under the 0.31 um rule.
    cascode = Island(p, 4.0, 0.26, ["vdd", "vcp"], ["vcp"], ties=[1])
    cascode.x, cascode.y = CENTRE - 13.2 - FINGER - 0.13, y
    folding = Island(p, 10.0, 0.26, ["vdd", "pbtop"], ["pbtop"], ties=[1])
    folding.x, folding.y = cascode.x + cascode.span + SPACING, y
    first = dummy(p, 6.0, 0.5, "vdd", "top")
    first.x, first.y = cascode.x - SPACING - first.span, y
    last = dummy(p, 6.0, 0.5, "vdd", "top")
    last.x, last.y = tail.x + tail.span + SPACING, y
    buffer.row("p2", [first, cascode, folding, mirror, tail, last],
               {"pbota": "top", "pbtop": "bottom", "vcp": "bottom"},
               [("vdd", 0.5, 0.36), ("ptail", 2.0, 0.36), ("vcn", 3.0, 0.36), ("ptail", 4.0, 0.36),
                ("vdd", 5.5, 0.36)])

    # pmos cascodes
    y = 71.0
    islands = [dummy(p, 10.0, 0.26, "vdd", "bottom")]
    for side in "lrrl":
        source, drain = {"l": ("foldl", "diode"), "r": ("foldr", "idle")}[side]
        islands.append(Island(p, 10.0, 0.26, [source, drain, source, drain, source], ["vcp"] * 4))
    islands.append(dummy(p, 10.0, 0.26, "vdd", "bottom"))
    buffer.centred(islands, y)
    buffer.row("p3", islands, {"vcp": "top"},
               [("diode", 0.5, 0.6), ("foldl", 1.5, 0.36), ("vdd", 2.5, 0.36), ("foldr", 3.5, 0.36),
                ("idle", 4.5, 0.6), ("diode", 5.5, 0.6), ("foldl", 6.5, 0.36), ("vdd", 7.5, 0.36),
                ("foldr", 8.5, 0.36), ("idle", 9.5, 0.6)])

    # pmos folding sources
    y = 82.8
    islands = [dummy(p, 10.0, 0.26, "vdd", "bottom"),
               pair(p, 10.0, 0.26, "vdd", ["foldl", "foldr"], ["pbtop", "pbtop"], 12),
               dummy(p, 10.0, 0.26, "vdd", "bottom")]
    buffer.centred(islands, y)
    buffer.row("p4", islands, {"pbtop": "top"}, lanes(10.0, "vdd", ["foldl", "foldr"], "vdd"))

    # taps, well and rails
    taps(buffer)
    for column in buffer.columns:
        if column.net == "vss":
            column.touch(0.9)
        if column.net == "vdd":
            column.touch(HEIGHT - 0.8)

    # ports
    idle = next(column for column in buffer.columns if column.net == "idle")
    low, high = 38.6, 40.0
    buffer.box("Metal3", idle.x, low, WIDTH, high)
    idle.touch((low + high) / 2)
    port(buffer, "idle", WIDTH - 1.2, low, WIDTH, high)

    plus = CENTRE + 4.0
    level = 41.0
    for y in (n3_top, p1_bottom):
        buffer.via(plus, y, "Metal1", "Metal2")
    buffer.box("Metal2", plus - 0.2, n3_top - 0.1, plus + 0.2, p1_bottom + 0.1)
    buffer.box("Metal2", plus - 0.2, level - 0.2, WIDTH - 0.4, level + 0.2)
    buffer.via(WIDTH - 0.5, level, "Metal2", "Metal3", 2)
    port(buffer, "plus", WIDTH - 1.0, level - 0.4, WIDTH, level + 0.4)

    iota = next(column for column in buffer.columns if column.net == "iota")
    level = iota.low
    buffer.box("Metal3", 0, level - 0.25, iota.x, level + 0.25)
    port(buffer, "iota", 0, level - 0.5, 1.0, level + 0.5)

    port(buffer, "vss", 0, 0, WIDTH, 1.8)
    port(buffer, "vdd", 0, HEIGHT - 1.6, WIDTH, HEIGHT)

    buffer.finish_columns()

    # The group is drawn with plus and idle on its east edge and then mirrored,
    # so that they face the steering switches to the west.
    flip = db.DTrans(db.DTrans.M90, WIDTH, 0)
    buffer.cell.transform(flip)
    ports = {net: [(layer, pad.transformed(flip)) for layer, pad in pads] for net, pads in buffer.ports.items()}
    return buffer.cell, ports


def port(buffer, net, x1, y1, x2, y2):
    buffer.drawing.pin(buffer.cell, "Metal3", net, x1, y1, x2, y2)
    buffer.ports.setdefault(net, []).append(("Metal3", db.DBox(x1, y1, x2, y2)))


def ring(buffer, kind, low, high, left, right, side, strap, tap_height):
    """A tie ring of kind (ptap1 or ntap1): two strips, two posts, Metal1 over the posts
    (strap gives its inset and overhang), and rail vias along the strip at tap_height."""
    drawing, cell = buffer.drawing, buffer.cell
    strip = drawing.pcell(kind, w=f"{round(right - left, 3)}u", l=f"{side}u")
    drawing.place(cell, strip, left, low)
    drawing.place(cell, strip, left, high)
    post = drawing.pcell(kind, w=f"{side}u", l=f"{round(high - low - side, 3)}u")
    drawing.place(cell, post, left, low + side)
    drawing.place(cell, post, right - side, low + side)
    inset, bottom, width, top = strap
    for x in (left, right - side):
        buffer.box("Metal1", x + inset, low + bottom, x + inset + width, high + top)
    x = left + 1.0
    while x < right - 1.0:
        buffer.via(x, tap_height, "Metal1", "Metal3", 2)
        x += 2.0


def taps(buffer):
    # substrate ring around the nmos rows
    low, high, side = 0.4, 38.8, 0.78
    ring(buffer, "ptap1", low, high, 0.4, WIDTH - 0.4, side, (0.14, 0.09, 0.5, 0.69), low + side / 2)

    # n-well with its tap ring around the pmos rows
    # The pcell centres its contacts on a post, and a post of 52.36 um leaves
    # them 0.17 um from the strip's, so HEIGHT gives 52.46 um.
    low, high, left, right, side = 40.54, HEIGHT - 1.7, CENTRE - 18.0, CENTRE + 18.0, 1.0
    buffer.box("NWell", left - 0.24, low - 0.24, right + 0.24, high + side + 0.24)
    ring(buffer, "ntap1", low, high, left, right, side, (0.08, 0.11, 0.84, 0.89), high + side / 2)


if __name__ == "__main__":
    drawing = Drawing()
    draw(drawing)
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/chargepump_buffer.gds")
