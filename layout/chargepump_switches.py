import sys

import klayout.db as db

from pcells import Drawing

CELL = "chargepump_switches"
LENGTH = 0.13

# cut, cut size, enclosure by the lower and by the upper layer as (side, end)
CUTS = {
    ("GatPoly", "Metal1"): ("Cont", 0.16, (0.07, 0.07), (0.0, 0.05)),
    ("Metal1", "Metal2"): ("Via1", 0.19, (0.01, 0.05), (0.005, 0.05)),
    ("Metal2", "Metal3"): ("Via2", 0.19, (0.005, 0.05), (0.005, 0.05)),
}
LEVELS = ["GatPoly", "Metal1", "Metal2", "Metal3"]

# landing on a source or drain strip, narrow enough for a 0.51 um finger pitch
STRIP = {"Metal1": (0.28, 0.34), "Metal2": (0.28, 0.34)}

# heights above the bottom edge
SHIELD_LOW = (1.35, 1.65)
VCTRL = (2.2, 2.8)
IDLE = (3.35, 3.95)
SHIELD_HIGH = (4.5, 4.8)
TARGET = (6.2, 6.8)
PLUS = (7.35, 7.95)
TOP = 9.6
# The source and drain strips of the PCells end flush with the active, so a gate
# contact any lower brings its Metal1 within 0.18 um of them (M1.b).
GATE = TOP + 0.36
GATE_UPPER = GATE + 0.55
RAIL = 11.1
ROW = 3.78
VSS_RAIL = RAIL + ROW
PRESETB_LINE = 15.65
PRESET_LINE = 16.25
PAD_LOW = 16.95
HEIGHT = PAD_LOW + 0.6
WIDTH = 34.2

# switch quads
PITCH = 1.6
UP_QUAD = 3.9
DOWN_QUAD = UP_QUAD + 9.615
UP_CENTRE = UP_QUAD + 2.805
DOWN_CENTRE = DOWN_QUAD + 2.805


def middle(span):
    return (span[0] + span[1]) / 2


class Group:
    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.cell(CELL)
        self.ports = {}

    def box(self, layer, x1, y1, x2, y2):
        return self.drawing.box(self.cell, layer, x1, y1, x2, y2)

    def hline(self, layer, y, x1, x2, width=0.3):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def cut(self, x, y, lower, upper, along="x", sizes=None):
        name, size, low, high = CUTS[(lower, upper)]
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, (side, end) in ((lower, low), (upper, high)):
            if sizes and layer in sizes:
                dx, dy = sizes[layer]
            elif along == "x":
                dx, dy = size + 2 * end, size + 2 * side
            else:
                dx, dy = size + 2 * side, size + 2 * end
            self.box(layer, x - dx / 2, y - dy / 2, x + dx / 2, y + dy / 2)

    def stack(self, x, y, lower, upper, along="x", sizes=None):
        # landings between two cuts are grown to the least metal area (M1.d, M2.d)
        levels = LEVELS[LEVELS.index(lower):LEVELS.index(upper) + 1]
        inner = {"Metal1": (0.3, 0.3), "Metal2": (0.38, 0.38)}
        if along == "y":
            inner["Metal2"] = (0.26, 0.56)
        for bottom, top in zip(levels, levels[1:]):
            landing = {}
            for layer in (bottom, top):
                if layer not in (lower, upper) and layer in inner:
                    landing[layer] = inner[layer]
            landing.update(sizes or {})
            self.cut(x, y, bottom, top, along, landing)

    def device(self, kind, width, x, fingers=1):
        finger = width / fingers
        params = dict(w=round(width * 1e-6, 12), l=round(LENGTH * 1e-6, 12), ng=fingers)
        self.drawing.place(self.cell, self.drawing.pcell(kind, **params), x, TOP - finger)
        strips = [x + 0.15 + 0.51 * index for index in range(fingers + 1)]
        gates = [x + 0.405 + 0.51 * index for index in range(fingers)]
        return strips, gates

    def tap(self, kind, x, y, width, height):
        params = dict(w=round(width * 1e-6, 12), l=round(height * 1e-6, 12))
        self.drawing.place(self.cell, self.drawing.pcell(kind, **params), x, y)

    def rail_tie(self, x1, x2, y, kind):
        # The ntap1 PCell carries nBuLay, which must keep 1.5 um from other nBuLay
        # and 1 um from unrelated N+ active, so the row gets plain rail taps instead.
        self.box("Activ", x1, y - 0.15, x2, y + 0.15)
        if kind == "p":
            self.box("pSD", x1 - 0.07, y - 0.18, x2 + 0.07, y + 0.18)
        x = x1 + 0.24
        while x + 0.08 <= x2 - 0.07:
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            x += 0.48

    def gate_low(self, x):
        self.box("GatPoly", x - 0.065, TOP, x + 0.065, GATE)
        self.cut(x, GATE, "GatPoly", "Metal1", sizes={"GatPoly": (0.3, 0.3), "Metal1": (0.3, 0.31)})
        self.cut(x, GATE, "Metal1", "Metal2", sizes={"Metal1": (0.3, 0.31), "Metal2": (0.3, 0.3)})

    def gate_high(self, x):
        self.box("GatPoly", x - 0.065, TOP, x + 0.065, GATE)
        self.cut(x, GATE, "GatPoly", "Metal1", sizes={"GatPoly": (0.3, 0.3), "Metal1": (0.26, 0.16)})
        self.box("Metal1", x - 0.08, GATE - 0.08, x + 0.08, GATE_UPPER)
        self.cut(x, GATE_UPPER, "Metal1", "Metal2", sizes={"Metal1": (0.3, 0.3), "Metal2": (0.3, 0.3)})

    def strip(self, x, y):
        self.cut(x, y, "Metal1", "Metal2", sizes=STRIP)

    def drop(self, x, y, span):
        self.vline("Metal2", x, y, middle(span), 0.28)
        self.cut(x, middle(span), "Metal2", "Metal3")

    def port(self, net, x1, y1, x2, y2):
        self.drawing.pin(self.cell, "Metal3", net, x1, y1, x2, y2)
        self.ports.setdefault(net, []).append(("Metal3", db.DBox(x1, y1, x2, y2)))


def quad(group, kind, origin, switch, dummy):
    # Dummy, output switch, idle switch and dummy, sources in the middle. The
    # lower gate bus takes the left dummy and the idle switch, the upper one the
    # output switch and the right dummy, so both buses have the same shape.
    strips, gates = [], []
    for index, width in enumerate((dummy, switch, switch, dummy)):
        s, g = group.device(kind, width, origin + index * PITCH)
        strips.append(s)
        gates += g

    # dummy strips down to the bar row
    bar = TOP - switch + 0.25
    for index in (0, 3):
        for x in strips[index]:
            group.box("Metal1", x - 0.08, bar - 0.17, x + 0.08, TOP - dummy + 0.2)

    nets = {
        "vctrl": [strips[0][0], strips[0][1], strips[1][0]],
        "source": [strips[1][1], strips[2][0]],
        "idle": [strips[2][1], strips[3][0], strips[3][1]],
    }
    for xs in nets.values():
        for x in xs:
            group.strip(x, bar)
        group.hline("Metal2", bar, xs[0], xs[-1])

    for x in (gates[0], gates[2]):
        group.gate_low(x)
    for x in (gates[1], gates[3]):
        group.gate_high(x)

    # The lower bus is longer by one riser length, which evens out the two risers
    # and the shorter feed of the upper one.
    rise = GATE_UPPER - GATE
    group.hline("Metal2", GATE, gates[0] - rise / 2, gates[2] + rise / 2)
    group.hline("Metal2", GATE_UPPER, gates[1], gates[3])

    group.drop(middle((strips[0][1], strips[1][0])), bar, VCTRL)
    group.drop(middle((strips[2][1], strips[3][0])), bar, IDLE)

    # source down to its pad
    centre = middle((strips[0][0], strips[3][1]))
    group.vline("Metal2", centre, bar, 0.4)
    group.cut(centre, 0.4, "Metal2", "Metal3", sizes={"Metal3": (0.8, 0.8)})
    return centre


def well_ties(group, origin, kind):
    sides = (origin - 1.6, origin + 3 * PITCH + 0.81 + 0.6)
    if kind == "pmos":
        for x in sides:
            group.tap("ntap1", x, TOP - 4.0, 1.0, 4.0)
            group.box("Metal1", x + 0.2, TOP - 0.2, x + 0.8, RAIL)
        group.box("NWell", sides[0] - 0.3, TOP - 4.0 - 0.31, sides[1] + 1.3, TOP + 0.31)
    else:
        for x in sides:
            group.tap("ptap1", x, TOP - 2.0, 1.0, 2.0)
            group.strip(x + 0.5, TOP - 1.75)
            group.drop(x + 0.5, TOP - 1.75, SHIELD_HIGH)


def drive(drawing, group):
    # the row is flipped to put its n-well, not its NMOS, next to the switches
    cells = [
        ("sg13g2_tiehi", UP_CENTRE - 4.8),
        ("sg13g2_nand2_2", UP_CENTRE - 2.88),
        ("sg13g2_nand2_2", UP_CENTRE),
        ("sg13g2_inv_1", UP_CENTRE + 2.88),
        ("sg13g2_tielo", UP_CENTRE + 4.32),
        ("sg13g2_nor2_2", DOWN_CENTRE - 3.375),
        ("sg13g2_nor2_2", DOWN_CENTRE - 0.495),
    ]
    for name, x in cells:
        drawing.place(group.cell, drawing.stdcell(name), x, VSS_RAIL, mirror=True)
    tiehi, upon, upoff, inverter, tielo, dnoff, dnon = (x for _, x in cells)
    start, end = tiehi, dnon + 2.88

    def at(x, v):
        return x, VSS_RAIL - v

    def pin(x, v):
        group.cut(*at(x, v), "Metal1", "Metal2", along="y")

    def output(x, v):
        group.stack(*at(x, v), "Metal1", "Metal3", along="y")

    # pin centres in the cell
    nand = {"A": (1.92, 2.025), "B": (0.96, 1.67), "Y": (1.44, 2.47)}
    nor = {"A": (0.94, 1.685), "B": (1.96, 1.685), "Y": (1.935, 2.47)}

    # outputs down to the switch buses
    feeds = [
        (upon + nand["Y"][0], nand["Y"][1], GATE),
        (upoff + nand["Y"][0], nand["Y"][1], GATE_UPPER),
        (dnoff + nor["Y"][0], nor["Y"][1], GATE),
        (dnon + nor["Y"][0], nor["Y"][1], GATE_UPPER),
    ]
    for x, v, bus in feeds:
        output(x, v)
        group.vline("Metal3", x, at(x, v)[1], bus)
        group.cut(x, bus, "Metal2", "Metal3")

    # inputs up to the pads
    pads = {}
    for net, x, v in (("upb", upon + nand["A"][0], nand["A"][1]),
                      ("up", upoff + nand["A"][0], nand["A"][1]),
                      ("dn", dnoff + nor["A"][0], nor["A"][1]),
                      ("dnb", dnon + nor["A"][0], nor["A"][1]),
                      ("preset", inverter + 0.47, 1.685)):
        pin(x, v)
        group.vline("Metal2", x, at(x, v)[1], PAD_LOW + 0.3, 0.2)
        pads[net] = x

    # tie cells
    hi = at(tiehi + 1.44, 2.54)
    b = at(upon + nand["B"][0], nand["B"][1])
    group.cut(*hi, "Metal1", "Metal2", along="y")
    pin(upon + nand["B"][0], nand["B"][1])
    group.vline("Metal2", hi[0], hi[1], b[1], 0.2)
    group.hline("Metal2", b[1], hi[0], b[0], 0.2)

    low = at(tielo + 1.44, 0.86)
    b = at(dnoff + nor["B"][0], nor["B"][1])
    group.stack(*low, "Metal1", "Metal3", along="y")
    group.stack(*b, "Metal1", "Metal3", along="y")
    group.hline("Metal3", low[1], low[0], b[0])
    group.vline("Metal3", b[0], low[1], b[1])

    # preset and its complement
    for x, v in ((upoff + nand["B"][0], nand["B"][1]), (inverter + 0.97, 1.2)):
        pin(x, v)
        group.vline("Metal2", x, at(x, v)[1], PRESETB_LINE, 0.2)
        group.cut(x, PRESETB_LINE, "Metal2", "Metal3")
    x, v = dnon + nor["B"][0], nor["B"][1]
    pin(x, v)
    group.vline("Metal2", x, at(x, v)[1], PRESET_LINE, 0.2)
    group.cut(x, PRESET_LINE, "Metal2", "Metal3")
    group.cut(pads["preset"], PRESET_LINE, "Metal2", "Metal3")
    pads["presetb"] = 12.5
    group.vline("Metal2", pads["presetb"], PRESETB_LINE, PAD_LOW + 0.3, 0.2)
    group.cut(pads["presetb"], PRESETB_LINE, "Metal2", "Metal3")

    for net, x in pads.items():
        group.cut(x, PAD_LOW + 0.3, "Metal2", "Metal3", sizes={"Metal2": (0.2, 0.4)})
        group.port(net, x - 0.3, PAD_LOW, x + 0.3, HEIGHT)
    lines = {"presetb": upoff + nand["B"][0], "preset": pads["preset"]}

    # rails and end ties
    group.box("Metal1", 0.1, VSS_RAIL - 0.22, start, VSS_RAIL + 0.22)
    group.box("Metal1", end, VSS_RAIL - 0.22, 20.2, VSS_RAIL + 0.22)
    group.box("Metal1", 0.6, RAIL - 0.22, start, RAIL + 0.22)
    group.box("Metal1", end, RAIL - 0.22, WIDTH - 0.1, RAIL + 0.22)
    for x1, x2 in ((start - 1.0, start), (end, end + 1.0)):
        group.rail_tie(x1, x2, RAIL, "n")
        group.rail_tie(x1, x2, VSS_RAIL, "p")
        group.box("NWell", x1 - 0.24, RAIL - 0.39, x2 + 0.24, RAIL + 2.03)
    return lines


def steering(group):
    # nmos, then pmos in a well of their own
    x = 21.4
    driven, driven_gates = group.device("nmos", 8.0, x, 2)
    plusn, plusn_gates = group.device("nmos", 1.0, x + 2.0)
    targn, targn_gates = group.device("nmos", 1.0, x + 3.5)
    targp, targp_gates = group.device("pmos", 1.0, x + 5.1)
    plusp, plusp_gates = group.device("pmos", 1.0, x + 6.6)
    drivep, drivep_gates = group.device("pmos", 16.0, x + 8.1, 4)
    well = x + 11.04
    group.tap("ntap1", well, TOP - 4.0, 1.0, 4.0)
    group.box("Metal1", well + 0.2, TOP - 0.2, well + 0.8, RAIL)
    group.box("NWell", x + 4.7, TOP - 4.0 - 0.31, well + 1.3, TOP + 0.31)

    # drive pair
    low = TOP - 4.0 + 0.25
    for strips in (driven, drivep):
        for index, s in enumerate(strips):
            group.strip(s, low)
            group.drop(s, low, VCTRL if index % 2 == 0 else IDLE)

    # pass gates
    plus_row, target_row = TOP - 0.85, TOP - 0.25
    for s in (plusn[0], plusp[1]):
        group.strip(s, plus_row)
        group.drop(s, plus_row, VCTRL)
    plus = [plusn[1], targn[0], targp[0], plusp[0]]
    target = [targn[1], targp[1]]
    for s in plus:
        group.strip(s, plus_row)
    for s in target:
        group.strip(s, target_row)
    group.hline("Metal2", plus_row, plus[0], plus[-1])
    group.hline("Metal2", target_row, target[0], target[-1])

    group.stack(plus[-1], plus_row, "Metal2", "Metal3")
    group.vline("Metal3", plus[-1], plus_row, middle(PLUS))
    group.box("Metal3", plus[-1] - 0.15, PLUS[0], WIDTH, PLUS[1])
    group.stack(target[-1], target_row, "Metal2", "Metal3")
    group.vline("Metal3", target[-1], target_row, middle(TARGET))
    group.box("Metal3", target[-1] - 0.15, TARGET[0], WIDTH, TARGET[1])
    group.port("plus", WIDTH - 0.6, PLUS[0], WIDTH, PLUS[1])
    group.port("target", WIDTH - 0.6, TARGET[0], WIDTH, TARGET[1])

    # gates, presetb on the lower bus
    low_gates = plusn_gates + targp_gates + drivep_gates
    high_gates = driven_gates + targn_gates + plusp_gates
    for g in low_gates:
        group.gate_low(g)
    for g in high_gates:
        group.gate_high(g)
    group.hline("Metal2", GATE, min(low_gates), max(low_gates))
    group.hline("Metal2", GATE_UPPER, min(high_gates), max(high_gates))

    preset_drop, presetb_drop = x + 3.2, x + 6.35
    group.cut(preset_drop, PRESET_LINE, "Metal2", "Metal3")
    group.vline("Metal2", preset_drop, PRESET_LINE, GATE_UPPER, 0.2)
    group.vline("Metal3", presetb_drop, PRESETB_LINE, GATE)
    group.cut(presetb_drop, GATE, "Metal2", "Metal3")
    return preset_drop, presetb_drop


def draw(drawing):
    group = Group(drawing)

    up = quad(group, "pmos", UP_QUAD, 4.0, 2.0)
    down = quad(group, "nmos", DOWN_QUAD, 2.0, 1.0)
    well_ties(group, UP_QUAD, "pmos")
    well_ties(group, DOWN_QUAD, "nmos")
    group.port("upsrc", up - 0.4, 0.0, up + 0.4, 0.8)
    group.port("dnsrc", down - 0.4, 0.0, down + 0.4, 0.8)

    # vctrl and idle between vss shields
    group.box("Metal3", 4.4, VCTRL[0], WIDTH, VCTRL[1])
    group.box("Metal3", 4.4, IDLE[0], WIDTH, IDLE[1])
    group.port("vctrl", WIDTH - 0.6, VCTRL[0], WIDTH, VCTRL[1])
    group.port("idle", WIDTH - 0.6, IDLE[0], WIDTH, IDLE[1])
    for span in (SHIELD_LOW, SHIELD_HIGH):
        group.box("Metal3", 0.0, span[0], WIDTH - 1.2, span[1])

    starts = drive(drawing, group)
    preset_drop, presetb_drop = steering(group)
    group.hline("Metal3", PRESETB_LINE, starts["presetb"], presetb_drop)
    group.hline("Metal3", PRESET_LINE, starts["preset"], preset_drop)

    # supply pads
    group.stack(0.4, VSS_RAIL, "Metal1", "Metal3")
    group.port("vss", 0.0, 0.0, 0.8, VSS_RAIL + 0.22)
    group.stack(WIDTH - 0.4, RAIL, "Metal1", "Metal3")
    group.port("vdd", WIDTH - 0.8, PLUS[1] + 0.6, WIDTH, RAIL + 2.5)
    return group.cell, group.ports


def main():
    drawing = Drawing()
    draw(drawing)
    drawing.write(sys.argv[1])


if __name__ == "__main__":
    main()
