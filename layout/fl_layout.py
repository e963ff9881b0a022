# Drawing helpers for the block layouts

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYER = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
    "PolyRes": (128, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
GRID = 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYER.items()}

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[name]).insert(shape)

    def vias(self, name, x1, y1, x2, y2, size=0.19, space=0.29, enclosure=0.1):
        """Fill a box with a centred via array and return the number of cuts."""
        x1, x2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        y1, y2 = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        columns = int((x2 - x1 - size) / (size + space) + 1e-6) + 1
        rows = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
        if x2 - x1 < size or y2 - y1 < size:
            raise SystemExit(f"error: no room for {name} at {x1:.2f},{y1:.2f}")
        x0 = round((x1 + x2 - (columns - 1) * (size + space) - size) / 2 / GRID) * GRID
        y0 = round((y1 + y2 - (rows - 1) * (size + space) - size) / 2 / GRID) * GRID
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(name, x, y, x + size, y + size)
        return columns * rows

    def label(self, name, text, x, y):
        layer = self.layout.layer(*TEXT[name])
        self.top.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"error: the kit's {name} PCell did not load")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def sheet(self, name, outline, holes):
        """Draw one box of metal with rectangular holes cut out of it."""
        region = db.Region(db.DBox(*outline).to_itype(self.layout.dbu))
        for hole in holes:
            region -= db.Region(db.DBox(*hole).to_itype(self.layout.dbu))
        self.top.shapes(self.layer[name]).insert(region)

    def region(self, name):
        """All shapes of one layer, flattened through the PCells and merged."""
        return db.Region(self.top.begin_shapes_rec(self.layer[name])).merged()

    def write(self, output):
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
        print(f"wrote {output}")
