import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from pcells import Drawing, db  # noqa: E402

import chargepump_buffer  # noqa: E402
import chargepump_ladder  # noqa: E402
import chargepump_sources  # noqa: E402
import chargepump_switches  # noqa: E402

TRACK = 0.3
TRACK_PITCH = 0.6
SUPPLY = 1.0
RAIL = 2.0
GAP = 3.0
DECAP = 36.5
DECAP_GAP = 3.0


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


class Top:
    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.cell("chargepump")

    def place(self, module, x, y, rotation=0, mirror=False, align=None):
        """Places a group with its bounding box's lower left at (x, y), or with the pad named in
        align = (net, height) centred at that height; returns its box and pads in top coordinates."""
        cell, ports = module.draw(self.drawing)
        turn = db.DCplxTrans(1.0, rotation, mirror, 0, 0)
        box = turn * cell.dbbox()
        shift = y - box.bottom
        if align:
            net, height = align
            shift = height - centre(turn * ports[net][0][1])[1]
        where = db.DCplxTrans(1.0, 0, False, x - box.left, shift) * turn
        self.cell.insert(db.DCellInstArray(cell.cell_index(), where))
        return where * cell.dbbox(), {net: [where * pad for _, pad in found] for net, found in ports.items()}

    def m4(self, x, y1, y2, width=TRACK):
        self.drawing.box(self.cell, "Metal4", x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def m4_across(self, y, x1, x2, width=TRACK):
        self.drawing.box(self.cell, "Metal4", min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def m5(self, y, x1, x2, width=TRACK):
        self.drawing.box(self.cell, "Metal5", min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def drop(self, x, y):
        self.drawing.via(self.cell, x, y, "Metal3", "Metal4")

    def turn(self, x, y):
        self.drawing.via(self.cell, x, y, "Metal4", "Metal5")

    def hop(self, x, y, bottom="Metal3", top="Metal5"):
        """A via stack through Metal4 with enough Metal4 around it for the area rule (M4.d)."""
        self.drawing.via(self.cell, x, y, bottom, top)
        self.drawing.box(self.cell, "Metal4", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def link(self, a, b, track):
        """Pad a up or down on Metal4 to a Metal5 track, along it, and on Metal4 to pad b."""
        (ax, ay), (bx, by) = centre(a), centre(b)
        self.drop(ax, ay)
        self.drop(bx, by)
        self.m4(ax, ay, track)
        self.turn(ax, track)
        self.m5(track, ax, bx)
        self.turn(bx, track)
        self.m4(bx, track, by)

    def detour(self, a, b, column):
        """Pad a along Metal5 to a Metal4 column, up or down it, and along Metal5 to pad b."""
        (ax, ay), (bx, by) = centre(a), centre(b)
        self.hop(ax, ay)
        self.m5(ay, ax, column)
        self.turn(column, ay)
        self.m4(column, ay, by)
        self.turn(column, by)
        self.m5(by, column, bx)
        self.hop(bx, by)

    def pin(self, net, pad, layer="Metal4", size=0.6):
        x, y = centre(pad)
        if layer == "Metal4":
            self.drop(x, y)
        self.drawing.pin(self.cell, layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def supply(self, pad, rail, x=None):
        """A wide Metal4 drop from a group's supply pad to a Metal5 rail."""
        px, py = centre(pad)
        x = px if x is None else x
        self.drawing.via(self.cell, x, py, "Metal3", "Metal4", columns=2, rows=2)
        self.m4(x, py, rail, SUPPLY)
        self.drawing.via(self.cell, x, rail, "Metal4", "Metal5", columns=2, rows=2)


def draw(drawing):
    top = Top(drawing)

    # groups: switches beside the sources, buffer beside the switches, ladder above the sources
    sources_box, sources = top.place(chargepump_sources, 0, 0)
    switches_bottom = sources["upsrc"][0].top + 1.0
    switches_box, switches = top.place(chargepump_switches, sources_box.right + GAP, switches_bottom)
    buffer_box, buffer = top.place(chargepump_buffer, switches_box.right + GAP, 0, align=("idle", centre(switches["idle"][0])[1]))
    ladder_box, ladder = top.place(chargepump_ladder, 0, sources_box.top + 10 * TRACK_PITCH)
    gap = (switches_box.right + buffer_box.left) / 2

    # source switching nodes, across on Metal5 and up on Metal4
    for net in ("upsrc", "dnsrc"):
        (sx, sy), (wx, wy) = centre(sources[net][0]), centre(switches[net][0])
        top.hop(sx, sy)
        top.m5(sy, sx, wx)
        top.turn(wx, sy)
        top.m4(wx, sy, wy)
        top.drop(wx, wy)

    # trim bits between the sources and the ladder
    for index, net in enumerate(["icp0", "bitb0", "icp1", "bitb1", "icp2", "bitb2", "icp3", "bitb3"]):
        top.link(sources[net][0], ladder[net][0], sources_box.top + (index + 1.5) * TRACK_PITCH)

    # buffer input and output across the gap
    (ix, iy), (jx, jy) = centre(switches["idle"][0]), centre(buffer["idle"][0])
    top.drop(ix, iy)
    top.drop(jx, jy)
    top.m4_across(iy, ix, jx, SUPPLY)
    (px, py), (qx, qy) = centre(switches["plus"][0]), centre(buffer["plus"][0])
    column = gap - 0.6
    top.drop(px, py)
    top.drop(qx, qy)
    top.m4_across(py, px, column)
    top.m4(column, py, qy)
    top.m4_across(qy, column, qx)

    # decap on idle under the switches, its top plate reached from the idle wire in the gap
    decap = drawing.pcell("cmim", w=f"{DECAP}u", l=f"{DECAP}u")
    decap_top = min(sources[net][0].bottom for net in ("upsrc", "dnsrc")) - DECAP_GAP
    tap = gap + 0.6
    decap_left = tap + 1.0 - DECAP
    drawing.place(top.cell, decap, decap_left, decap_top - DECAP)
    tap_height = decap_top + 1.2
    top.m4(tap, iy, tap_height, SUPPLY)
    top.turn(tap, tap_height)
    drawing.via(top.cell, tap, tap_height, "Metal5", "TopMetal1")
    drawing.box(top.cell, "TopMetal1", tap - 0.82, decap_top - 1.5, tap + 0.82, tap_height)

    # ladder to the switches
    top.detour(switches["target"][0], ladder["target"][0], switches_box.right - 8.0)
    (sx, sy), (lx, ly) = centre(switches["presetb"][0]), centre(ladder["presetb"][0])
    top.drop(sx, sy)
    top.m4(sx, sy, ly)
    top.turn(sx, ly)
    top.m5(ly, sx, lx)
    top.hop(lx, ly)

    # supplies, a Metal5 rail below and above everything
    vss_rail = min(decap_top - DECAP - 0.6, buffer_box.bottom) - GAP
    vdd_rail = max(ladder_box.top, buffer_box.top) + GAP
    left, right = -1.0, max(buffer_box.right, decap_left + DECAP) + 1.0
    top.m5(vss_rail, left, right, RAIL)
    top.m5(vdd_rail, left, right, RAIL)
    drawing.box(top.cell, "Metal5", decap_left, vss_rail, decap_left + DECAP, decap_top - DECAP)
    for pad in sources["vss"]:
        top.supply(pad, vss_rail)
    top.supply(switches["vss"][0], vss_rail)
    top.supply(buffer["vss"][0], vss_rail)
    top.supply(ladder["vss"][-1], vss_rail, x=ladder["vss"][-1].left + 2.0)
    for pad in sources["vdd"]:
        top.supply(pad, vdd_rail)
    top.supply(switches["vdd"][0], vdd_rail)
    top.supply(buffer["vdd"][0], vdd_rail)
    top.supply(ladder["vdd"][0], vdd_rail)
    drawing.pin(top.cell, "Metal5", "vss", left, vss_rail - RAIL / 2, left + RAIL, vss_rail + RAIL / 2)
    drawing.pin(top.cell, "Metal5", "vdd", left, vdd_rail - RAIL / 2, left + RAIL, vdd_rail + RAIL / 2)

    # ports
    for net in ("up", "upb", "dn", "dnb", "preset", "vctrl"):
        top.pin(net, switches[net][0])
    for net in ("psel0", "psel1"):
        top.pin(net, ladder[net][0])
    for net in ("icp0", "icp1", "icp2", "icp3"):
        x, y = centre(ladder[net][0])
        drawing.pin(top.cell, "Metal4", net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    top.pin("ipump", sources["ipump"][0])
    top.pin("iota", buffer["iota"][0])
    return top.cell


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "build/gds/chargepump.gds"
    drawing = Drawing()
    cell = draw(drawing)
    drawing.write(out)
    box = cell.dbbox()
    print(f"chargepump: {box.width():.2f} um x {box.height():.2f} um, written to {out}")


if __name__ == "__main__":
    main()
