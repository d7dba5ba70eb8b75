"""Kit access for the layout scripts"""
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
PRIMITIVES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                          "sg13g2_pr.gds")

# Load the kit's PCell library
# It writes preprocessed modules under fixed names in the temporary folder, so two drawings that start
# together remove each other's files: give each process a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Drawing, pin and label datatypes of the routing layers
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
          "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
          "EXTBlock": 111, "TopVia1": 125, "TopMetal1": 126, "ThickGateOx": 44}
PIN, LABEL = 2, 25


def um(value):
    """Database units (1 nm) of a length in um."""
    return int(round(value * 1000))


class Layout:
    """One GDS with the kit's technology, its PCells and its primitive cells."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self._primitives = None
        self._variants = {}

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, name, **params):
        """A PCell of SG13_dev, one cell for each set of parameters; give lengths as strings such as '2u'
        and counts as integers."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            # Stop on a PCell whose code failed, because KLayout only prints the error and goes on
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"SG13_dev could not draw {name} {params}")
            self._variants[key] = cell
        return self._variants[key]

    def primitive(self, name):
        """A fixed cell of sg13g2_pr.gds (the npn13G2 comes from here, because its PCell fails DRC)."""
        if name not in self._variants:
            if self._primitives is None:
                self._primitives = pya.Layout()
                self._primitives.read(PRIMITIVES)
            source = self._primitives.cell(name)
            if source is None:
                raise RuntimeError(f"sg13g2_pr.gds has no cell {name}")
            cell = self.layout.create_cell(name)
            cell.copy_tree(source)
            self._variants[name] = cell
        return self._variants[name]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Place child with its origin at (x, y) um, turned by a multiple of 90 degrees."""
        trans = pya.Trans(rotation // 90, mirror, um(x), um(y))
        parent.insert(pya.CellInstArray(child.cell_index(), trans))
        return trans

    def box(self, cell, layer, x1, y1, x2, y2, datatype=0):
        cell.shapes(self.layer(layer, datatype)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def pin(self, cell, name, layer, x1, y1, x2, y2):
        """Metal, its pin shape and its label, for LVS and for the level above."""
        for datatype in (0, PIN):
            self.box(cell, layer, x1, y1, x2, y2, datatype)
        cell.shapes(self.layer(layer, LABEL)).insert(pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        """The kit's via stack from bottom to top, centred at (x, y) um."""
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        return self.place(cell, stack, x, y)

    def bbox(self, cell):
        """Bounding box of a cell in um: (x1, y1, x2, y2)."""
        box = cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, top, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        return top
