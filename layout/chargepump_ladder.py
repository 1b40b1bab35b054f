import sys
from pathlib import Path

import klayout.db as db

# ladder: a row of eight rppd bars, the six segments between two dummies
PITCH = 2.0
BAR_X = 2.5
BAR_Y = 4.3
BAR_LENGTH = 19.0
BAR_ORDER = ["dummy", "xrlad0", "xrlad1", "xrlad2", "xrlad3", "xrlad4", "xrlad5", "dummy"]
RING = (0.5, 0.5, 19.5, 25.6)
TIE = 0.6

# routing between the ladder and the logic
CHANNEL = {"ladtop": 20.0, "tap4": 20.5, "tap2": 21.0, "ladbot": 21.5, "tap3": 22.0}
UNDER = {"ladbot": 1.6, "tap2": 2.1, "tap4": 2.6, "ladtop": 3.1}
ENTRY = {"ladbot": 12.7, "tap2": 13.2, "tap4": 13.7, "ladtop": 14.2, "tap3": 14.7, "target": 15.4}
SUPPLY_X = 22.9

# logic: one row of kit cells, trim inverters first
ROW_X = 23.0
ROW_TIE_X = 21.5
ROW_Y = 5.4
ROW_HEIGHT = 3.78
ROW_CELLS = [("xbitinv0", "sg13g2_inv_1", 0.0), ("xbitinv1", "sg13g2_inv_1", 0.0), ("xbitinv2", "sg13g2_inv_1", 0.0),
             ("xbitinv3", "sg13g2_inv_1", 0.0), ("xsello", "sg13g2_nor2_1", 0.96), ("xsellob", "sg13g2_inv_1", 0.96),
             ("xselmid", "sg13g2_nor2b_1", 0.96), ("xselmidb", "sg13g2_inv_1", 0.96), ("xselhi", "sg13g2_inv_1", 0.48)]
TRIM_NETS = ["icp0", "icp1", "icp2", "icp3", "bitb0", "bitb1", "bitb2", "bitb3"]
TRIM_TRACKS = [1.45, 1.9, 2.35, 2.8, 3.25, 3.7, 4.15, 4.6]
TRIM_PAD_X = 29.9
SELECT_TRACKS = {"psel1": 9.9, "sello": 10.35, "selmid": 10.8, "psel0": 11.25}
RISE_Y = 11.7

# tap switches and ladder switches
NMOS_Y = 12.5
PMOS_Y = 14.7
NGATE_Y = 12.0
PGATE_Y = 16.2
NTAP_Y = 16.8
SWITCH_X = {"low": 31.8, "mid": 37.5, "high": 40.6}
LADBOT_X = 24.0
LADTOP_X = 42.4
EAST = 45.0

BOUNDARY = (189, 4)
PAD = 0.8
TOP = 26.0


def landing(drawing, cell, layer, x, y, side):
    drawing.box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def gate_contact(drawing, cell, x, y, top):
    """Poly contact stacked up to top, with the least areas on the metals in between."""
    drawing.via(cell, x, y, "GatPoly", top)
    landing(drawing, cell, "Metal1", x, y, 0.32)
    if top == "Metal3":
        landing(drawing, cell, "Metal2", x, y, 0.4)


def route(drawing, cell, layer, points):
    """A 0.2 um wire whose ends reach half its width past the points, so that wires meeting at a corner leave no notch."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], 0.2, 0.1, 0.1)
    cell.shapes(drawing.layer(layer)).insert(path)


def stack(drawing, cell, x, y):
    """Metal1 to Metal3 through a landing big enough for the Metal2 area rule."""
    drawing.via(cell, x, y, "Metal1", "Metal3", 2, 1)
    drawing.box(cell, "Metal2", x - 0.4, y - 0.2, x + 0.4, y + 0.2)


def pin_via(drawing, cell, x, y):
    drawing.via(cell, x, y, "Metal1", "Metal2")


def rise(drawing, cell, x, y):
    drawing.via(cell, x, y, "Metal2", "Metal3")


def poly(drawing, cell, x1, y1, x2, y2):
    drawing.box(cell, "GatPoly", x1, y1, x2, y2)


def draw_ladder(drawing, cell, ports):
    bar = drawing.pcell("rppd", w="1u", l=f"{BAR_LENGTH:g}u", b=0)
    heads = {}
    for index in range(len(BAR_ORDER)):
        x = BAR_X + index * PITCH
        drawing.place(cell, bar, x, BAR_Y)
        heads[index] = (x + 0.5, BAR_Y - 0.28, BAR_Y + BAR_LENGTH + 0.28)

    # substrate ring, one Metal1 net with the dummies
    x1, y1, x2, y2 = RING
    along = drawing.pcell("ptap1", w=f"{x2 - x1:g}u", l=f"{TIE:g}u")
    up = drawing.pcell("ptap1", w=f"{TIE:g}u", l=f"{y2 - y1 - 2 * TIE:g}u")
    drawing.place(cell, along, x1, y1)
    drawing.place(cell, along, x1, y2 - TIE)
    drawing.place(cell, up, x1, y1 + TIE)
    drawing.place(cell, up, x2 - TIE, y1 + TIE)
    middle = TIE / 2
    for a, b, c, d in ((x1, y1, x2, y1 + TIE), (x1, y2 - TIE, x2, y2), (x1, y1, x1 + TIE, y2), (x2 - TIE, y1, x2, y2)):
        drawing.box(cell, "Metal1", a + 0.17, b + 0.17, c - 0.17, d - 0.17)

    for index, edge in ((0, x1 + middle), (len(BAR_ORDER) - 1, x2 - middle)):
        x, bottom, top = heads[index]
        for y in (bottom, top):
            drawing.box(cell, "Metal1", min(x, edge) - 0.13, y - 0.15, max(x, edge) + 0.13, y + 0.15)

    # series chain, bottom and top jumpers alternate
    for index in range(1, 6):
        left, right = heads[index], heads[index + 1]
        y = left[1] if index % 2 == 0 else left[2]
        drawing.box(cell, "Metal1", left[0] - 0.48, y - 0.15, right[0] + 0.48, y + 0.15)

    # taps and ends out under the ladder, then up the channel
    starts = {"ladbot": heads[1][0], "tap2": (heads[2][0] + heads[3][0]) / 2,
              "tap4": (heads[4][0] + heads[5][0]) / 2, "ladtop": heads[6][0]}
    for net, x in starts.items():
        bottom = heads[1][1]
        pin_via(drawing, cell, x, bottom)
        route(drawing, cell, "Metal2", [(x, bottom), (x, UNDER[net]), (CHANNEL[net], UNDER[net]),
                                      (CHANNEL[net], ENTRY[net])])
    x = (heads[3][0] + heads[4][0]) / 2
    top = heads[3][2]
    pin_via(drawing, cell, x, top)
    route(drawing, cell, "Metal2", [(x, top), (CHANNEL["tap3"], top), (CHANNEL["tap3"], ENTRY["tap3"])])

    # vss pads over the ring, north and south
    ports["vss"] = []
    for pad, middle_y in (((x1 + 1.0, TOP - PAD, x2 - 1.0, TOP), y2 - middle), ((x1 + 1.0, 0, x2 - 1.0, PAD), y1 + middle)):
        drawing.box(cell, "Metal3", pad[0], min(pad[1], middle_y - 0.1), pad[2], max(pad[3], middle_y + 0.1))
        for x in range(int(pad[0] + 0.8), int(pad[2] - 0.8) + 1, 2):
            stack(drawing, cell, x, middle_y)
        ports["vss"].append(("Metal3", db.DBox(*pad)))
    return x2 - middle


def place_row(drawing, cell):
    """Kit cells side by side on their boundaries, which are narrower than their n-wells. Returns each instance's x."""
    boundary = drawing.layout.layer(*BOUNDARY)
    origins = {}
    x = ROW_X
    for name, kind, gap in ROW_CELLS:
        x += gap
        master = drawing.stdcell(kind)
        drawing.place(cell, master, x, ROW_Y)
        origins[name] = x
        x += master.dbbox_per_layer(boundary).width()
    return origins, x


def draw_logic(drawing, cell, ports, vss_x):
    origins, row_end = place_row(drawing, cell)
    y_in = ROW_Y + 1.685

    # rails across the gaps, vss to the ring and vdd to the supply strap
    drawing.box(cell, "Metal1", vss_x - 0.13, ROW_Y - 0.22, row_end, ROW_Y + 0.22)
    drawing.box(cell, "Metal1", ROW_TIE_X, ROW_Y + 3.56, row_end, ROW_Y + 4.0)
    drawing.box(cell, "NWell", ROW_TIE_X - 0.24, ROW_Y + 1.75, row_end + 0.24, ROW_Y + 4.17)
    stack(drawing, cell, SUPPLY_X, ROW_Y + ROW_HEIGHT)

    # row ties at the west end, where the buried layer of the n-well tie stays clear of the group's edges
    drawing.place(cell, drawing.pcell("ptap1", w="1u", l="0.6u"), ROW_TIE_X, ROW_Y - 0.3)
    drawing.place(cell, drawing.pcell("ntap1", w="1u", l="1u"), ROW_TIE_X, ROW_Y + ROW_HEIGHT - 0.5)

    # trim inverters down to their pads
    for bit in range(4):
        x = origins[f"xbitinv{bit}"]
        for net, column, y in ((f"icp{bit}", x + 0.47, y_in), (f"bitb{bit}", x + 0.97, ROW_Y + 1.0)):
            index = TRIM_NETS.index(net)
            track = TRIM_TRACKS[index]
            pad = TRIM_PAD_X + index * 1.3 + PAD / 2
            pin_via(drawing, cell, column, y)
            route(drawing, cell, "Metal2", [(column, y), (column, track)])
            rise(drawing, cell, column, track)
            route(drawing, cell, "Metal3", [(column, track), (pad, track)])
            rise(drawing, cell, pad, track)
            route(drawing, cell, "Metal2", [(pad, track), (pad, PAD / 2)])
            drawing.via(cell, pad, PAD / 2, "Metal2", "Metal3")
            drawing.box(cell, "Metal3", pad - PAD / 2, 0, pad + PAD / 2, PAD)
            ports[net] = [("Metal3", db.DBox(pad - PAD / 2, 0, pad + PAD / 2, PAD))]

    # tap select pins, brought out of the two nor gates where a via would crowd the output
    low, lowb, mid, midb, high = (origins[name] for name in ("xsello", "xsellob", "xselmid", "xselmidb", "xselhi"))
    drawing.box(cell, "Metal1", low + 1.245, y_in - 0.165, low + 2.365, y_in + 0.165)
    drawing.box(cell, "Metal1", mid + 1.73, y_in - 0.185, mid + 2.845, y_in + 0.185)
    columns = {
        "psel1": [(low + 0.515, y_in), (mid + 2.7, y_in), (high + 0.47, y_in)],
        "psel0": [(low + 2.22, y_in), (mid + 0.445, y_in)],
        "sello": [(low + 1.02, ROW_Y + 0.9), (lowb + 0.47, y_in)],
        "selmid": [(mid + 1.49, ROW_Y + 0.9), (midb + 0.47, y_in)],
    }
    gates = {"sello": low + 1.02, "selmid": mid + 1.49, "psel1": high + 0.47}
    for net, pins in columns.items():
        track = SELECT_TRACKS[net]
        for x, y in pins:
            pin_via(drawing, cell, x, y)
            route(drawing, cell, "Metal2", [(x, y), (x, NGATE_Y if x == gates.get(net) else track)])
            rise(drawing, cell, x, track)
        xs = [x for x, _ in pins]
        end = EAST - PAD / 2 if net.startswith("psel") else max(xs)
        route(drawing, cell, "Metal3", [(min(xs), track), (end, track)])
        if net.startswith("psel"):
            ports[net] = [("Metal3", db.DBox(EAST - PAD, track - 0.3, EAST, track + 0.3))]
            drawing.box(cell, "Metal3", EAST - PAD, track - 0.3, EAST, track + 0.3)

    # pmos gate drives rise on Metal3 over the switches
    rises = {"sellob": lowb + 0.97, "selmidb": midb + 0.97, "selhib": high + 0.97}
    for net, x in rises.items():
        pin_via(drawing, cell, x, ROW_Y + 2.6)
        route(drawing, cell, "Metal2", [(x, ROW_Y + 2.6), (x, RISE_Y)])
        rise(drawing, cell, x, RISE_Y)
        route(drawing, cell, "Metal3", [(x, RISE_Y), (x, PGATE_Y)])
    return gates, rises


def draw_switches(drawing, cell, ports, gates, rises, vss_x):
    nmos = drawing.pcell("nmos", w="1u", l="0.13u", ng=1)
    pmos = drawing.pcell("pmos", w="1u", l="0.13u", ng=1)
    pairs = {"low": ("tap2", "sello", "sellob"), "mid": ("tap3", "selmid", "selmidb"), "high": ("tap4", "psel1", "selhib")}

    # transmission gates, nmos under pmos, tap strip left and target strip right
    for name, (tap, ngate, pgate) in pairs.items():
        x = SWITCH_X[name]
        drawing.place(cell, nmos, x, NMOS_Y)
        drawing.place(cell, pmos, x, PMOS_Y)
        for strip in (x + 0.07, x + 0.58):
            drawing.box(cell, "Metal1", strip, NMOS_Y, strip + 0.16, PMOS_Y + 1.0)
        finger = x + 0.34
        poly(drawing, cell, finger, NGATE_Y, finger + 0.13, NMOS_Y)
        poly(drawing, cell, min(finger, gates[ngate]), NGATE_Y - 0.15, max(finger + 0.13, gates[ngate]), NGATE_Y + 0.15)
        gate_contact(drawing, cell, gates[ngate], NGATE_Y, "Metal2")
        poly(drawing, cell, finger, PMOS_Y + 1.0, finger + 0.13, PGATE_Y)
        poly(drawing, cell, min(finger, rises[pgate]), PGATE_Y - 0.15, max(finger + 0.13, rises[pgate]), PGATE_Y + 0.15)
        gate_contact(drawing, cell, rises[pgate], PGATE_Y, "Metal3")
        pin_via(drawing, cell, x + 0.15, ENTRY[tap])
        route(drawing, cell, "Metal2", [(CHANNEL[tap], ENTRY[tap]), (x + 0.15, ENTRY[tap])])
        pin_via(drawing, cell, x + 0.66, ENTRY["target"])
    target = ENTRY["target"]
    route(drawing, cell, "Metal2", [(SWITCH_X["low"] + 0.66, target), (EAST - PAD / 2, target)])
    drawing.via(cell, EAST - PAD / 2, target, "Metal2", "Metal3")
    drawing.box(cell, "Metal3", EAST - PAD, target - 0.3, EAST, target + 0.3)
    ports["target"] = [("Metal3", db.DBox(EAST - PAD, target - 0.3, EAST, target + 0.3))]

    # ladder bottom switch, always on, with the ties of the switch rows
    x = LADBOT_X
    drawing.place(cell, drawing.pcell("nmos", w="2u", l="0.13u", ng=1), x, NMOS_Y)
    drawing.place(cell, drawing.pcell("ptap1", w="0.6u", l="2u"), x - 1.0, NMOS_Y)
    drawing.box(cell, "Metal1", vss_x - 0.13, NMOS_Y + 1.05, x + 0.23, NMOS_Y + 1.35)
    drawing.place(cell, drawing.pcell("ptap1", w="4u", l="0.6u"), x + 1.5, NMOS_Y + 2.05)
    drawing.box(cell, "Metal1", x + 0.07, NMOS_Y + 1.9, x + 0.23, NMOS_Y + 2.48)
    drawing.box(cell, "Metal1", x + 0.07, NMOS_Y + 2.22, x + 1.73, NMOS_Y + 2.48)
    poly(drawing, cell, x + 0.34, NGATE_Y, x + 0.47, NMOS_Y)
    gate_contact(drawing, cell, x + 0.405, NGATE_Y, "Metal3")
    route(drawing, cell, "Metal3", [(SUPPLY_X, NGATE_Y), (x + 0.405, NGATE_Y)])
    pin_via(drawing, cell, x + 0.66, ENTRY["ladbot"])
    route(drawing, cell, "Metal2", [(CHANNEL["ladbot"], ENTRY["ladbot"]), (x + 0.66, ENTRY["ladbot"])])

    # ladder top switch, gate contact below and out to presetb
    x = LADTOP_X
    drawing.place(cell, drawing.pcell("pmos", w="4u", l="0.13u", ng=1), x, PMOS_Y)
    drawing.box(cell, "Metal1", x + 0.58, ENTRY["ladtop"] - 0.1, x + 0.74, PMOS_Y)
    pin_via(drawing, cell, x + 0.66, ENTRY["ladtop"])
    route(drawing, cell, "Metal2", [(CHANNEL["ladtop"], ENTRY["ladtop"]), (x + 0.66, ENTRY["ladtop"])])
    contact = (x + 1.3, PMOS_Y - 0.55)
    poly(drawing, cell, x + 0.34, contact[1], x + 0.47, PMOS_Y)
    poly(drawing, cell, x + 0.34, contact[1] - 0.15, contact[0], contact[1] + 0.15)
    gate_contact(drawing, cell, *contact, "Metal3")
    route(drawing, cell, "Metal3", [contact, (EAST - PAD / 2, contact[1])])
    drawing.box(cell, "Metal3", EAST - PAD, contact[1] - 0.3, EAST, contact[1] + 0.3)
    ports["presetb"] = [("Metal3", db.DBox(EAST - PAD, contact[1] - 0.3, EAST, contact[1] + 0.3))]

    # n-well with its tie strip, tied to the ladder top switch source and the supply strap
    left, right = SWITCH_X["low"], SWITCH_X["high"] + 1.0
    drawing.place(cell, drawing.pcell("ntap1", w=f"{right - left:g}u", l="1u"), left, NTAP_Y)
    drawing.box(cell, "NWell", left - 0.31, PMOS_Y - 0.31, LADTOP_X + 1.12, PMOS_Y + 4.31)
    drawing.box(cell, "Metal1", SUPPLY_X - 0.25, NTAP_Y + 0.35, LADTOP_X + 0.23, NTAP_Y + 0.65)
    stack(drawing, cell, SUPPLY_X, NTAP_Y + 0.5)

    # vdd strap up to the north pad and down to the south pad
    drawing.box(cell, "Metal3", SUPPLY_X - 0.25, ROW_Y + ROW_HEIGHT - 0.2, SUPPLY_X + 0.25, TOP)
    route(drawing, cell, "Metal2", [(SUPPLY_X, PAD / 2), (SUPPLY_X, ROW_Y + ROW_HEIGHT)])
    drawing.via(cell, SUPPLY_X, PAD / 2, "Metal2", "Metal3")
    ports["vdd"] = []
    for bottom in (TOP - PAD, 0):
        pad = (SUPPLY_X - 0.9, bottom, SUPPLY_X + 5.1, bottom + PAD)
        drawing.box(cell, "Metal3", *pad)
        ports["vdd"].append(("Metal3", db.DBox(*pad)))


def draw(drawing):
    cell = drawing.cell("chargepump_ladder")
    ports = {}
    vss_x = draw_ladder(drawing, cell, ports)
    gates, rises = draw_logic(drawing, cell, ports, vss_x)
    draw_switches(drawing, cell, ports, gates, rises, vss_x)

    # origin to the lower left corner
    shift = db.DVector(-cell.dbbox().left, -cell.dbbox().bottom)
    cell.transform(db.DTrans(shift))
    ports = {net: [(layer, box.moved(shift)) for layer, box in pads] for net, pads in ports.items()}
    for net, pads in ports.items():
        for layer, box in pads:
            drawing.pin(cell, layer, net, box.left, box.bottom, box.right, box.top)
    return cell, ports


def main():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from pcells import Drawing

    drawing = Drawing()
    cell, ports = draw(drawing)
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/chargepump_ladder.gds"
    drawing.write(output)
    print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, {output}")


if __name__ == "__main__":
    main()
