import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pcells import Drawing, db  # noqa: E402

NAME = "chargepump_sources"


def pitch(length):
    return length + 0.38


# kit mos pcell geometry (um)
STRIP = 0.15
FINGER = 0.34
GAP = 0.30
STUB = 0.20
LINE = 0.30
TRACK = 0.60
CONTACT = 0.45
VIA = 0.145
PAD = 0.6

# finger order of the source rows, mirrored about the row centre
DOWN_ORDER = ("fix bit3 bit2 fix bit3 ref fix bit3 pref fix bit3 bit2 bit1 bit0 "
              "bias bit1 bit2 bit3 fix pref bit3 fix ref bit3 fix bit2 bit3 fix").split()
UP_ORDER = ("fix bit3 bit2 fix bit3 ref fix bit3 fix bit3 bit2 bit1 bit0 "
            "bias bit1 bit2 bit3 fix bit3 fix ref bit3 fix bit2 bit3 fix").split()

# finger: (drain, gate, cascode drain)
DOWN_NETS = {"fix": ("dnfix", "ipump", "dnsrc"), "ref": ("nref", "ipump", "ipump"),
             "pref": ("npref", "ipump", "pbias"), "bias": ("vcasp", "ipump", None)}
UP_NETS = {"fix": ("upfix", "pbias", "upsrc"), "ref": ("ppref", "pbias", "pbias"), "bias": ("vcasn", "pbias", None)}
for bit in range(4):
    DOWN_NETS[f"bit{bit}"] = (f"dnbit{bit}", f"ngate{bit}", "dnsrc")
    UP_NETS[f"bit{bit}"] = (f"upbit{bit}", f"pgate{bit}", "upsrc")
DOWN_JOINS = ["dnfix", "dnbit3", "dnbit2", "dnbit1", "nref", "npref"]
UP_JOINS = ["upfix", "upbit3", "upbit2", "upbit1", "ppref"]

# down cascode of each group: (fingers, finger width), at the unit cascode's width per
# unit current. All but bit0 use 8 um fingers, because the kit's model gives an nmos
# at this bias a current per width that rises with finger width, and the reference
# cascodes must sit at the same vgs as the output ones. The up cascodes stay at one
# 12 um finger per unit, because the pmos model's current per width collapses above
# about 14 um per finger.
DOWN_CASCODES = {"fix": (4, 8.0), "bit3": (4, 8.0), "bit2": (2, 8.0), "bit1": (1, 8.0), "bit0": (1, 4.0),
                 "ref": (1, 8.0), "pref": (1, 8.0)}
DOWN_TALL = max(width for _, width in DOWN_CASCODES.values())
UP_TALL = 12.0

# pair of the down row over which each group's cascode is placed, counted from the
# end dummy; bit0 stays over its own unit because it has no join track
DOWN_SLOTS = {"ref": 3, "fix": 5, "bit2": 6, "bit1": 9, "bit3": 10, "pref": 12}

# heights, from the vss rail up
DOWN_MAIN = 5.4
DOWN_JOIN = DOWN_MAIN + 8.0 + TRACK
DOWN_CASCODE = DOWN_JOIN + len(DOWN_JOINS) * TRACK
DOWN_STACK = DOWN_CASCODE + DOWN_TALL + 1.8
MIDDLE = DOWN_STACK + 2.2
UP_RING = MIDDLE + 5.4 + 0.8
UP_STACK = UP_RING + 1.6
UP_CASCODE = UP_STACK + 1.8
UP_JOIN = UP_CASCODE + UP_TALL + TRACK
UP_MAIN = UP_JOIN + len(UP_JOINS) * TRACK
TOP = UP_MAIN + 6.0 + 1.2
RAIL = TOP + 5 * TRACK
HEIGHT = RAIL + 1.6
WIDTH = 90.6

# horizontal metal2 lines
BOTTOM_LINES = {"ngate3": 1.8, "ngate2": 2.4, "ngate1": 3.0, "ngate0": 3.6, "ipump": 4.2}
# the source nodes keep 0.9 um to their neighbours, which cuts that coupling by half or more
MIDDLE_LINES = {net: MIDDLE + offset for net, offset in
                (("vcasp", 0.0), ("dnsrc", 1.2), ("ipump", 2.4), ("pbias", 3.0), ("upsrc", 4.2), ("vcasn", 5.4))}
TOP_LINES = {net: TOP + index * TRACK for index, net in enumerate(["pbias", "pgate0", "pgate1", "pgate2", "pgate3"])}

# source rows, each a unit row and a cascode row
DOWN = dict(kind="nmos", x0=2.6, width=8.0, length=2.0, cascode_width=DOWN_TALL, cascode_length=0.5,
            cascodes=DOWN_CASCODES, slots=DOWN_SLOTS,
            main=DOWN_MAIN, cascode=DOWN_CASCODE, sign=1, rail_edge=1.2, stack=DOWN_STACK,
            gate_line=DOWN_CASCODE + DOWN_TALL + 1.1, gate_net="vcasn", nets=DOWN_NETS, order=DOWN_ORDER,
            lines=BOTTOM_LINES, joins={net: DOWN_JOIN + index * TRACK for index, net in enumerate(DOWN_JOINS)})
DOWN_PAIR = 2 * pitch(DOWN["length"]) + 0.30 + GAP
DOWN_END = DOWN["x0"] + (len(DOWN_ORDER) // 2 + 2) * DOWN_PAIR - GAP

# the up rows end flush with the down rows, on the side of the steering switches
UP_PAIR = 2 * pitch(1.0) + 0.30 + GAP
UP = dict(kind="pmos", x0=DOWN_END + GAP - (len(UP_ORDER) // 2 + 2) * UP_PAIR, width=6.0, length=1.0,
          cascode_width=UP_TALL, cascode_length=0.5, cascodes=None, slots=None,
          main=UP_MAIN + 6.0, cascode=UP_CASCODE + UP_TALL, sign=-1,
          rail_edge=RAIL, stack=UP_STACK, gate_line=UP_CASCODE - 1.1, gate_net="vcasp", nets=UP_NETS,
          order=UP_ORDER, lines=TOP_LINES, joins={net: UP_JOIN + index * TRACK for index, net in enumerate(UP_JOINS)})

# trim switches, one slice a bit. Their risers cross the down rows between two pairs,
# which keeps them clear of the cascode drain risers.
SLICE_CENTRES = [DOWN["x0"] + DOWN_PAIR - GAP / 2 + bit * DOWN_PAIR for bit in range(5)]
IPUMP_X = SLICE_CENTRES.pop()
PBIAS_X = IPUMP_X - 1.0
SWITCH = UP_RING
SWITCH_N = SWITCH + 4.4
SWITCH_P = SWITCH + 8.2
VSS_TOP = SWITCH + 1.0
VDD_BOTTOM = SWITCH + 12.3
LOW = {"pgate": SWITCH + 3.4, "pbias": SWITCH + 2.8, "ngate": SWITCH + 2.2, "ipump": SWITCH + 1.6}
CENTRAL = {"icp": SWITCH + 6.5, "bitb": SWITCH + 7.1}
HIGH = {"pgate": SWITCH + 9.9, "pbias": SWITCH + 10.5, "ngate": SWITCH + 11.1, "ipump": SWITCH + 11.7}


class Sources:
    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.cell(NAME)
        self.ports = {}
        self.spans = {}

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(self.cell, layer, x1, y1, x2, y2)

    def vertical(self, layer, x, y1, y2, width=STUB):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def horizontal(self, layer, y, x1, x2, width=LINE):
        self.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.drawing.via(self.cell, x, y, bottom, top, columns, rows)

    def device(self, kind, width, length, fingers, x, y):
        made = self.drawing.pcell(kind, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=fingers)
        self.drawing.place(self.cell, made, x, y)

    def tap(self, kind, x, y, width, height):
        self.drawing.place(self.cell, self.drawing.pcell(kind, w=f"{width:g}u", l=f"{height:g}u"), x, y)

    def touch(self, name, net, x):
        low, high = self.spans.get((name, net), (x, x))
        self.spans[(name, net)] = (min(low, x), max(high, x))

    def gate(self, x, length, edge, sign):
        """A gate contact beyond the active edge, on the side given by sign; returns its centre."""
        centre = edge + sign * CONTACT
        self.box("GatPoly", x - length / 2, edge, x + length / 2, centre + sign * 0.15)
        self.via(x, centre, "GatPoly", "Metal1")
        return centre

    def drop(self, x, y_from, y_to, bottom="Metal2"):
        """Metal3 from a point on bottom to a point on metal2, with a via stack at each end."""
        self.vertical("Metal3", x, y_from, y_to)
        self.via(x, y_from, bottom, "Metal3")
        self.via(x, y_to, "Metal2", "Metal3")
        if bottom == "Metal1":
            # a metal2 patch, because the stack's own metal2 is under M2.d
            self.box("Metal2", x - 0.2, y_from - 0.2, x + 0.2, y_from + 0.2)

    def port(self, net, x1, y1, x2, y2):
        self.ports.setdefault(net, []).append(("Metal3", db.DBox(x1, y1, x2, y2)))


def matched_rows(group, row):
    """A mirrored row of unit pairs and its cascode row."""
    kind, sign = row["kind"], row["sign"]
    length, cascode_length = row["length"], row["cascode_length"]
    step, cascode_step = pitch(length), pitch(cascode_length)
    span = 2 * step + 0.30
    main_low = row["main"] if sign > 0 else row["main"] - row["width"]
    outer, inner = (main_low, main_low + row["width"])[::sign]
    order = row["order"]
    pairs = [("dummy", "dummy")] + [tuple(order[k:k + 2]) for k in range(0, len(order), 2)] + [("dummy", "dummy")]

    for index, pair in enumerate(pairs):
        x = row["x0"] + index * (span + GAP)
        group.device(kind, row["width"], length, 2, x, main_low)
        strips = [x + STRIP + k * step for k in range(3)]
        gates = [x + FINGER + k * step + length / 2 for k in range(2)]

        # sources and gate straps
        group.vertical("Metal1", strips[1], outer, row["rail_edge"], 0.16)
        for finger, gate_x in zip(pair, gates):
            contact = group.gate(gate_x, length, outer, -sign)
            if finger == "dummy":
                group.vertical("Metal1", gate_x, contact, row["rail_edge"])
                continue
            line = row["lines"][row["nets"][finger][1]]
            group.vertical("Metal1", gate_x, contact, line)
            group.via(gate_x, line, "Metal1", "Metal2")

        if row["cascodes"] is None:
            finger_cascodes(group, row, pair, strips, outer, inner)
            continue

        # unit drains onto their join tracks
        for side, finger in enumerate(pair):
            drain_x = strips[2 * side]
            if unit_drain_off_row(group, row, finger, drain_x, outer, inner):
                continue
            drain = row["nets"][finger][0]
            if drain in row["joins"]:
                group.vertical("Metal1", drain_x, inner, row["joins"][drain], 0.16)
                join(group, row, drain, drain_x)
                continue
            # a group of one unit has no join track, so its cascode sits over the unit drain
            if side == 0:
                near = cascode(group, row, finger, drain_x, flip=False)
            else:
                near = cascode(group, row, finger, drain_x - cascode_step, flip=True)
            group.vertical("Metal1", drain_x, inner, near, 0.16)

        # group cascodes over the pair centre
        for finger, slot in row["slots"].items():
            if slot == index:
                fingers = row["cascodes"][finger][0]
                cascode(group, row, finger, strips[1] - fingers * cascode_step / 2)

    for net, y in row["joins"].items():
        low, high = group.spans[("joins", net)]
        group.horizontal("Metal2", y, low - VIA, high + VIA)
    end = row["x0"] + len(pairs) * (span + GAP) - GAP
    centre = (row["x0"] + end) / 2
    feeds = [centre] if len(pairs) % 2 else [centre - span - GAP, centre + span + GAP]
    return row["x0"], end, feeds


def unit_drain_off_row(group, row, finger, drain_x, outer, inner):
    """Ties a dummy's drain to the rail, or drops a unit drain with no cascode to its middle line; False for any other unit."""
    if finger == "dummy":
        group.vertical("Metal1", drain_x, outer, row["rail_edge"], 0.16)
        return True
    drain, _, drain_above = row["nets"][finger]
    if drain_above is None:
        group.vertical("Metal1", drain_x, inner, row["stack"], 0.16)
        group.drop(drain_x, row["stack"], MIDDLE_LINES[drain], "Metal1")
        group.touch("middle", drain, drain_x)
        return True
    return False


def join(group, row, net, x):
    if net in row["joins"]:
        group.via(x, row["joins"][net], "Metal1", "Metal2")
        group.touch("joins", net, x)


def finger_cascodes(group, row, pair, strips, outer, inner):
    """A cascode finger over each unit finger of a pair, the unit drain strip running on into its source."""
    kind, sign = row["kind"], row["sign"]
    cascode_length, cascode_step = row["cascode_length"], pitch(row["cascode_length"])
    cascode_low = row["cascode"] if sign > 0 else row["cascode"] - row["cascode_width"]
    near, far = (cascode_low, cascode_low + row["cascode_width"])[::sign]
    above = [None if finger == "dummy" else row["nets"][finger][2] for finger in pair]
    if above[0] is not None and above[0] == above[1]:
        # both cascodes of the pair share one drain strip to halve their junction on
        # the source node, and the unit drains jog in to meet them
        centre = strips[1]
        group.device(kind, row["cascode_width"], cascode_length, 2, centre - STRIP - cascode_step, cascode_low)
        jog = near - sign * 0.15
        for side, finger in enumerate(pair):
            drain_x = strips[2 * side]
            source_x = centre + (2 * side - 1) * cascode_step
            group.vertical("Metal1", drain_x, inner, jog, 0.16)
            group.horizontal("Metal1", jog, drain_x - (1 - 2 * side) * 0.08, source_x + (1 - 2 * side) * 0.08, 0.2)
            group.vertical("Metal1", source_x, jog, near, 0.16)
            join(group, row, row["nets"][finger][0], drain_x)
            cascode_gate(group, row, centre + (2 * side - 1) * cascode_step / 2, far)
        cascode_drain(group, row, above[0], centre, far)
        return
    for side, finger in enumerate(pair):
        drain_x = strips[2 * side]
        facing = 1 if side == 0 else -1
        if unit_drain_off_row(group, row, finger, drain_x, outer, inner):
            continue
        drain, _, drain_above = row["nets"][finger]
        group.vertical("Metal1", drain_x, inner, near, 0.16)
        join(group, row, drain, drain_x)
        cascode_x = drain_x - STRIP if facing > 0 else drain_x - STRIP - cascode_step
        group.device(kind, row["cascode_width"], cascode_length, 1, cascode_x, cascode_low)
        cascode_gate(group, row, drain_x + facing * cascode_step / 2, far)
        cascode_drain(group, row, drain_above, drain_x + facing * cascode_step, far)


def cascode(group, row, finger, first, flip=False):
    """A group's cascode with its first strip at first and its far edge on the row's; returns its near edge.
    Odd strips are drains, or even ones with flip."""
    fingers, width = row["cascodes"][finger]
    step = pitch(row["cascode_length"])
    if row["sign"] > 0:
        low = row["cascode"] + row["cascode_width"] - width
        near, far = low, low + width
    else:
        low = row["cascode"] - row["cascode_width"]
        near, far = low + width, low
    group.device(row["kind"], width, row["cascode_length"], fingers, first - STRIP, low)
    source, _, drain = row["nets"][finger]
    for strip in range(fingers + 1):
        x = first + strip * step
        if (strip + flip) % 2:
            cascode_drain(group, row, drain, x, far)
        elif source in row["joins"]:
            group.vertical("Metal1", x, near, row["joins"][source], 0.16)
            join(group, row, source, x)
    for gate in range(fingers):
        cascode_gate(group, row, first + (gate + 0.5) * step, far)
    return near


def cascode_gate(group, row, x, far):
    contact = group.gate(x, row["cascode_length"], far, row["sign"])
    group.vertical("Metal1", x, contact, row["gate_line"])
    group.via(x, row["gate_line"], "Metal1", "Metal2")
    group.touch("cascode gates", row["gate_net"], x)


def cascode_drain(group, row, net, x, far):
    group.vertical("Metal1", x, far, row["stack"], 0.16)
    group.drop(x, row["stack"], MIDDLE_LINES[net], "Metal1")
    group.touch("middle", net, x)


def switches(group):
    """Trim gate switches, one slice a bit, and the two cascode bias diodes."""
    length = 0.13
    step = pitch(length)
    n_top = SWITCH_N + 1.0

    def strip(x, edge, track):
        group.vertical("Metal1", x, edge, track, 0.16)
        group.via(x, track, "Metal1", "Metal2")

    def gate_strap(x, edge, sign, track):
        contact = group.gate(x, length, edge, sign)
        group.vertical("Metal1", x, contact, track)
        group.via(x, track, "Metal1", "Metal2")

    for bit, centre in enumerate(SLICE_CENTRES):
        start = centre - 2.2

        # nmos: off and ipump switches share ngate, the pbias switch beside them
        group.device("nmos", 1.0, length, 2, start, SWITCH_N)
        group.device("nmos", 1.0, length, 1, start + 1.82, SWITCH_N)
        group.vertical("Metal1", start + STRIP, SWITCH_N, VSS_TOP, 0.16)
        strip(start + STRIP + step, SWITCH_N, LOW["ngate"])
        strip(start + STRIP + 2 * step, SWITCH_N, LOW["ipump"])
        strip(start + 1.82 + STRIP, SWITCH_N, LOW["pgate"])
        strip(start + 1.82 + STRIP + step, SWITCH_N, LOW["pbias"])
        gate_strap(start + FINGER + length / 2, n_top, 1, CENTRAL["bitb"])
        gate_strap(start + FINGER + step + length / 2, n_top, 1, CENTRAL["icp"])
        gate_strap(start + 1.82 + FINGER + length / 2, n_top, 1, CENTRAL["icp"])

        # pmos: pbias and off switches share pgate, the ipump switch beside them
        group.device("pmos", 1.0, length, 2, start, SWITCH_P)
        group.device("pmos", 1.0, length, 1, start + 2.42, SWITCH_P)
        p_top = SWITCH_P + 1.0
        strip(start + STRIP, p_top, HIGH["pbias"])
        strip(start + STRIP + step, p_top, HIGH["pgate"])
        group.vertical("Metal1", start + STRIP + 2 * step, p_top, VDD_BOTTOM, 0.16)
        strip(start + 2.42 + STRIP, p_top, HIGH["ngate"])
        strip(start + 2.42 + STRIP + step, p_top, HIGH["ipump"])
        gate_strap(start + FINGER + length / 2, SWITCH_P, -1, CENTRAL["bitb"])
        gate_strap(start + FINGER + step + length / 2, SWITCH_P, -1, CENTRAL["icp"])
        gate_strap(start + 2.42 + FINGER + length / 2, SWITCH_P, -1, CENTRAL["bitb"])

        # slice tracks and risers
        ngate_x, pgate_x, icp_x, bitb_x = centre, centre + 0.6, centre + 1.2, centre + 2.4
        group.horizontal("Metal2", LOW["ngate"], start + STRIP + step - VIA, ngate_x + VIA)
        group.horizontal("Metal2", HIGH["ngate"], ngate_x - VIA, start + 2.42 + STRIP + VIA)
        group.horizontal("Metal2", LOW["pgate"], start + 1.82 + STRIP - VIA, pgate_x + VIA)
        group.horizontal("Metal2", HIGH["pgate"], start + STRIP + step - VIA, pgate_x + VIA)
        group.horizontal("Metal2", CENTRAL["icp"], start + FINGER + step + length / 2 - VIA, icp_x + VIA)
        group.horizontal("Metal2", CENTRAL["bitb"], start + FINGER + length / 2 - VIA, bitb_x + VIA)
        group.drop(ngate_x, HIGH["ngate"], BOTTOM_LINES[f"ngate{bit}"])
        group.via(ngate_x, LOW["ngate"], "Metal2", "Metal3")
        group.drop(pgate_x, LOW["pgate"], TOP_LINES[f"pgate{bit}"])
        group.via(pgate_x, HIGH["pgate"], "Metal2", "Metal3")
        for net, x, track in ((f"icp{bit}", icp_x, CENTRAL["icp"]), (f"bitb{bit}", bitb_x, CENTRAL["bitb"])):
            group.vertical("Metal3", x, track, HEIGHT - PAD / 2)
            group.via(x, track, "Metal2", "Metal3")
            group.port(net, x - PAD / 2, HEIGHT - PAD, x + PAD / 2, HEIGHT)

    # shared tracks
    first = SLICE_CENTRES[0] - 2.2
    for tracks in (LOW, HIGH):
        group.horizontal("Metal2", tracks["ipump"], first, IPUMP_X + VIA)
        group.horizontal("Metal2", tracks["pbias"], first, PBIAS_X + VIA)
    group.via(PBIAS_X, LOW["pbias"], "Metal2", "Metal3")
    group.drop(IPUMP_X, HIGH["ipump"], MIDDLE_LINES["ipump"])
    group.via(IPUMP_X, LOW["ipump"], "Metal2", "Metal3")
    group.drop(PBIAS_X, HIGH["pbias"], MIDDLE_LINES["pbias"])
    group.touch("middle", "ipump", IPUMP_X)
    group.touch("middle", "pbias", PBIAS_X)

    # vcasn diode
    x = 29.0
    group.device("nmos", 1.0, 2.0, 1, x, SWITCH_N)
    group.vertical("Metal1", x + STRIP, SWITCH_N, VSS_TOP, 0.16)
    drain_x = x + STRIP + pitch(2.0)
    contact = group.gate(x + FINGER + 1.0, 2.0, n_top, 1)
    group.horizontal("Metal1", contact, x + FINGER + 1.0, drain_x + 0.08, 0.16)
    group.vertical("Metal1", drain_x, contact, LOW["ngate"], 0.16)
    group.drop(drain_x, LOW["ngate"], MIDDLE_LINES["vcasn"], "Metal1")
    group.touch("middle", "vcasn", drain_x)

    # vcasp diode
    x = 32.87
    group.device("pmos", 3.0, 1.0, 1, x, SWITCH_P)
    group.vertical("Metal1", x + STRIP, SWITCH_P + 3.0, VDD_BOTTOM, 0.16)
    drain_x = x + STRIP + pitch(1.0)
    contact = group.gate(x + FINGER + 0.5, 1.0, SWITCH_P, -1)
    group.horizontal("Metal1", contact, x + FINGER + 0.5, drain_x + 0.08, 0.16)
    group.vertical("Metal1", drain_x, SWITCH_P, SWITCH_P - 1.2, 0.16)
    group.drop(drain_x, SWITCH_P - 1.2, MIDDLE_LINES["vcasp"], "Metal1")
    group.touch("middle", "vcasp", drain_x)

    # switch well and ties
    group.box("NWell", 0.76, SWITCH + 7.6, 34.9, SWITCH + 13.64)
    group.tap("ptap1", 1.0, SWITCH + 0.11, 33.5, 0.78)
    group.box("Metal1", 1.0, SWITCH, 34.5, VSS_TOP)
    group.tap("ntap1", 1.0, VDD_BOTTOM + 0.1, 33.0, 1.0)
    group.box("Metal1", 1.0, VDD_BOTTOM, 34.5, VDD_BOTTOM + 1.2)
    group.box("Metal1", 1.0, VDD_BOTTOM, 1.8, RAIL + 1.2)


def rings(group, down_end, up_start, up_end):
    # substrate ring around the down rows
    right = down_end + 0.6
    top = DOWN_STACK + 0.6
    group.tap("ptap1", 1.0, 0.21, right + 0.78 - 1.0, 0.78)
    group.tap("ptap1", 1.0, 0.99, 0.78, top - 0.99)
    group.tap("ptap1", right, 0.99, 0.78, top - 0.99)
    group.tap("ptap1", 1.0, top, right + 0.78 - 1.0, 0.78)
    group.box("Metal1", 0.0, 0.0, WIDTH, 1.2)
    group.box("Metal1", 1.0, 0.0, 1.78, VSS_TOP)
    group.box("Metal1", right, 0.0, right + 0.78, top + 0.9)
    group.box("Metal1", 1.0, top - 0.1, right + 0.78, top + 0.9)

    # well ring around the up rows
    left, right = up_start - 1.9, up_end + 1.9
    bottom, top = UP_RING, RAIL + 0.1
    group.tap("ntap1", left, bottom, right - left, 1.0)
    group.tap("ntap1", left, top, right - left, 1.0)
    for x in (left, right - 1.0):
        # columns stop short of the rows, else the corner contacts come closer than Cnt.b
        group.tap("ntap1", x, bottom + 1.1, 1.0, top - bottom - 1.2)
        group.box("Activ", x, bottom + 0.5, x + 1.0, top + 0.5)
    group.box("NWell", left - 0.24, bottom - 0.24, right + 0.24, top + 1.24)
    group.box("Metal1", left, bottom, right, bottom + 1.0)
    group.box("Metal1", left, bottom, left + 1.0, RAIL + 1.2)
    group.box("Metal1", right - 1.0, bottom, right, RAIL + 1.2)
    group.box("Metal1", 0.0, RAIL, WIDTH, RAIL + 1.2)

    # one pSD over both up rows, because the pcells' own pSD leaves a gap under pSD.b between them
    group.box("pSD", up_start - 0.18, UP_CASCODE - 0.3, up_end + 0.18, UP_MAIN + 6.3)


def lines(group, down_span, up_span):
    for y in BOTTOM_LINES.values():
        group.horizontal("Metal2", y, down_span[0], down_span[1])
    for net, y in TOP_LINES.items():
        group.horizontal("Metal2", y, up_span[0] if net == "pbias" else SLICE_CENTRES[0] - 0.3, up_span[1])

    # the mirror gate lines are fed symmetrically about the centre of their rows
    for x in down_span[2]:
        group.drop(x, MIDDLE_LINES["ipump"], BOTTOM_LINES["ipump"])
        group.touch("middle", "ipump", x)
    for x in up_span[2]:
        group.drop(x, MIDDLE_LINES["pbias"], TOP_LINES["pbias"])
        group.touch("middle", "pbias", x)

    # cascode gate lines join the middle channel over the end dummies
    tie_down = down_span[1] - 2.53
    low, high = group.spans[("cascode gates", "vcasn")]
    group.horizontal("Metal2", DOWN["gate_line"], low - VIA, tie_down + VIA)
    group.drop(tie_down, DOWN["gate_line"], MIDDLE_LINES["vcasn"])
    group.touch("middle", "vcasn", tie_down)
    tie_up = up_span[0] + 1.53
    low, high = group.spans[("cascode gates", "vcasp")]
    group.horizontal("Metal2", UP["gate_line"], tie_up - VIA, high + VIA)
    group.drop(tie_up, UP["gate_line"], MIDDLE_LINES["vcasp"])
    group.touch("middle", "vcasp", tie_up)

    for net, y in MIDDLE_LINES.items():
        low, high = group.spans[("middle", net)]
        if net == "ipump":
            low = 0.0
        if net in ("dnsrc", "upsrc"):
            high = WIDTH
        group.horizontal("Metal2", y, max(low - VIA, 0.0), min(high + VIA, WIDTH))


def pads(group):
    for net, x in (("dnsrc", WIDTH - PAD / 2), ("upsrc", WIDTH - PAD / 2), ("ipump", PAD / 2)):
        y = MIDDLE_LINES[net]
        group.via(x, y, "Metal2", "Metal3")
        group.port(net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    # supply pads at both ends of the rails
    for net, low, high in (("vss", 0.0, 1.2), ("vdd", RAIL, RAIL + 1.2)):
        for left in (0.0, WIDTH - 2.0):
            group.via(left + 1.0, (low + high) / 2, "Metal1", "Metal3", 4, 2)
            group.port(net, left, low, left + 2.0, high)


def draw(drawing):
    group = Sources(drawing)
    down_span = matched_rows(group, DOWN)
    up_span = matched_rows(group, UP)
    switches(group)
    rings(group, down_span[1], up_span[0], up_span[1])
    lines(group, down_span, up_span)
    pads(group)
    for net, shapes in group.ports.items():
        for layer, box in shapes:
            drawing.pin(group.cell, layer, net, box.left, box.bottom, box.right, box.top)
    return group.cell, group.ports


def main():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    drawing = Drawing()
    cell, _ = draw(drawing)
    drawing.write(sys.argv[1])
    print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
