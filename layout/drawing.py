# ------------------------------------------------------------------------------
# drawing.py: kit layers, grid and drawing shared by layout scripts
# ------------------------------------------------------------------------------
# nw_ladder.py, nw_hold.py and nw_hold_drv.py draw with it: rectangles snapped
# to the grid, labels and pins, cell references, arrays of via cuts and stacks
# of metal, into a gdstk library whose kit devices KLayout draws one PCell at a
# time through pcell.py. All sizes are in um.

import json
import os
import subprocess

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
KLAYOUT = os.environ.get("KLAYOUT", "klayout")

# ---------------------------------------------------------------- kit layers

ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = 1, 5, 6, 8, 10, 30, 50, 67, 126
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = 19, 29, 49, 66, 125
NWELL, THICKGATEOX = 31, 44
PIN, LABEL = 2, 25     # pin and text datatypes of a metal

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# ---------------------------------------------------------------- grid and shapes

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Shapes into one cell. A strict canvas refuses a via array in a rectangle
    narrower or shorter than one cut and its two margins, a lenient one only in
    one short of that by a whole pitch (the ladder and the hold channel are
    drawn lenient, the hold driver strict)."""

    def __init__(self, cell, strict=False):
        self.cell = cell
        self.strict = strict

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=LABEL))

    def pin(self, layer, text, x0, y0, x1, y1):
        """A port: its pin shape on the metal's pin datatype, the label at its centre."""
        self.rect(layer, x0, y0, x1, y1, datatype=PIN)
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    def place(self, cell, x, y, mirror=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=mirror))

    def vias(self, via, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.06):
        """Cuts filling a rectangle, at least margin inside it. Returns their count,
        and keeps their columns' and rows' centres in cut_columns and cut_rows."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
        rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
        if self.strict:
            cramped = x1 - x0 < 2 * margin + size or y1 - y0 < 2 * margin + size
        else:
            cramped = columns < 1 or rows < 1
        if cramped:
            raise ValueError(f"no room for a via {via} in {x0},{y0} {x1},{y1}")
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                cx, cy = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(via, cx, cy, cx + size, cy + size)
        self.cut_columns = [left + i * pitch + size / 2 for i in range(columns)]
        self.cut_rows = [bottom + j * pitch + size / 2 for j in range(rows)]
        return columns * rows

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal pads and cuts from metal level low up to level high (1 = metal1, 6 = TopMetal1)."""
        for level in range(low, high + 1):
            self.rect(METALS[level - 1], x0, y0, x1, y1)
        for level in range(low, high):
            if CUTS[level - 1] == TOPVIA1:
                self.vias(TOPVIA1, x0, y0, x1, y1, size=0.42, space=0.42, margin=0.42)
            else:
                self.vias(CUTS[level - 1], x0, y0, x1, y1, space=0.29, margin=0.1)


# ---------------------------------------------------------------- block library

class Drawing(Canvas):
    """A block's library: its top cell, drawn into directly, any cells of its
    own, and the kit PCells that they place."""

    def __init__(self, top, out, strict=False):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(top)
        self.library.add(self.top)
        super().__init__(self.top, strict)
        # each block its own device folder, so that two blocks drawn at once
        # never remove or read each other's device files
        self.build = os.path.join(os.path.dirname(os.path.abspath(out)),
                                  "pcells_" + os.path.splitext(os.path.basename(out))[0])
        os.makedirs(self.build, exist_ok=True)
        self.cells = {}

    def add_cell(self, name):
        """A new cell of the library, to draw into."""
        cell = gdstk.Cell(name)
        self.library.add(cell)
        return Canvas(cell, self.strict)

    def pcell(self, name, parameters, cell_name):
        """A kit PCell, drawn afresh by KLayout into the build folder, one at a time."""
        # The kit's PCell library writes its preprocessed modules under a fixed
        # name in the temporary folder and removes them, so KLayout runs at once
        # in two projects' copies raced there: each call gets this block's folder.
        if cell_name not in self.cells:
            path = os.path.join(self.build, cell_name + ".gds")
            if os.path.exists(path):
                os.remove(path)
            subprocess.run([KLAYOUT, "-zz", "-r", os.path.join(HERE, "pcell.py"), "-rd", f"name={name}",
                            "-rd", f"parameters={json.dumps(parameters)}", "-rd", f"cell={cell_name}", "-rd", f"out={path}"],
                           check=True, env=dict(os.environ, TMPDIR=self.build))
            cell = [c for c in gdstk.read_gds(path).cells if c.name == cell_name][0]
            self.library.add(cell)
            self.cells[cell_name] = cell
        return self.cells[cell_name]

    def write(self, out):
        self.library.write_gds(out)
