"""Kit PCells, layers and wiring primitives for the pump's layout script (run by $PYTHON_EXE, which has klayout)."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LIBRARY = "SG13_dev"
DBU = 0.001

# drawing, pin and label purposes of the kit's layer map
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "SalBlock": 28, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Substrate": 40, "PWell": 46,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "Vmim": 129,
}
PIN, LABEL = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# least width and space of each metal (um)
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}


class Drawing:
    """One layout with the kit's PCells and standard cells at hand; coordinates in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self._layers = {}
        self._pcells = {}
        self._stdcells = None

    def layer(self, name, purpose=0):
        key = (name, purpose)
        if key not in self._layers:
            self._layers[key] = self.layout.layer(db.LayerInfo(LAYERS[name], purpose))
        return self._layers[key]

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, kind, **params):
        """A PCell variant of the kit, made once for each set of parameters."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            made = self.layout.create_cell(kind, LIBRARY, params)
            if made is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            self._pcells[key] = made
        return self._pcells[key]

    def stdcell(self, name):
        """A kit standard cell, read from the kit's GDS into this layout."""
        if self._stdcells is None:
            self._stdcells = db.Layout()
            self._stdcells.read(str(STDCELLS))
        found = self.layout.cell(name)
        if found is not None:
            return found
        source = self._stdcells.cell(name)
        if source is None:
            raise RuntimeError(f"{name} is not in {STDCELLS}")
        target = self.layout.create_cell(name)
        target.copy_tree(source)
        return target

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Places child with its origin at (x, y), turned by a multiple of 90 degrees, mirrored about x first."""
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(child.cell_index(), transform))

    def box(self, cell, layer, x1, y1, x2, y2, purpose=0):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.layer(layer, purpose)).insert(shape)
        return shape

    def wire(self, cell, layer, points, width=None):
        """A path of straight segments, its ends flush with the points unless extended by the caller."""
        width = WIDTH[layer] if width is None else width
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        cell.shapes(self.layer(layer)).insert(path)
        return path

    def via(self, cell, x, y, bottom, top, columns=1, rows=1):
        """The kit's via stack from bottom to top, centred at (x, y)."""
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, stack, x, y)
        return stack

    def pin(self, cell, layer, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, as the kit's cells carry them."""
        self.box(cell, layer, x1, y1, x2, y2)
        self.box(cell, layer, x1, y1, x2, y2, PIN)
        label = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        cell.shapes(self.layer(layer, LABEL)).insert(label)

    def bbox(self, cell):
        return cell.dbbox()

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
