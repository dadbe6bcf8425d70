"""Drawing steps shared by the BAGEL layout scripts: kit PCells, rectangles, via arrays and port labels."""
import math
import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}
# cut size, cut space and metal enclosure in um
CUT_RULES = {"Cont": (0.16, 0.18, 0.07), "Via1": (0.19, 0.22, 0.06), "Via2": (0.19, 0.22, 0.06),
             "Via3": (0.19, 0.22, 0.06), "Via4": (0.19, 0.22, 0.06), "TopVia1": (0.42, 0.42, 0.1),
             "TopVia2": (0.9, 1.06, 0.5)}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = pya.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = layout.create_cell(name)
        self.name = name

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        """Place a kit PCell with its origin at (x, y); returns its box in the cell."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("the kit has no PCell " + pcell)
        transform = pya.DTrans(rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Place a cell of the same layout, such as a drawn block, with its origin at (x, y)."""
        transform = pya.DTrans(rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return transform

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a box with as many cuts as its enclosure allows, centred."""
        size, space, enclosure = CUT_RULES[cut]
        width, height = x2 - x1 - 2 * enclosure, y2 - y1 - 2 * enclosure
        columns = max(1, math.floor((width + space) / (size + space) + 1e-6))
        rows = max(1, math.floor((height + space) / (size + space) + 1e-6))
        span_x, span_y = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        x0, y0 = (x1 + x2 - span_x) / 2, (y1 + y2 - span_y) / 2
        for column in range(columns):
            for row in range(rows):
                left, bottom = x0 + column * (size + space), y0 + row * (size + space)
                self.rect(cut, left, bottom, left + size, bottom + size)

    def via(self, bottom, top, x1, y1, x2, y2):
        """Metal on every layer from bottom to top over the box, with cuts between them."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.rect(METALS[index], x1, y1, x2, y2)
            if index < last:
                self.cuts(CUTS[METALS[index]], x1, y1, x2, y2)

    def contact(self, under, x1, y1, x2, y2):
        """Contacts from GatPoly or Activ up to Metal1 over the box."""
        self.rect(under, x1, y1, x2, y2)
        self.rect("Metal1", x1, y1, x2, y2)
        self.cuts("Cont", x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        """A port: pin shape and text on the metal's pin purpose."""
        number, _ = LAYERS[metal]
        pin = self.layout.layer(number, 2)
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(pin).insert(box)
        self.top.shapes(pin).insert(pya.DText(text, pya.DTrans(box.center().x, box.center().y)))

    def ports(self, cell, transform=None):
        """Pin boxes of a cell by port name, moved by transform, as {name: (layer, box)}."""
        found = {}
        transform = transform or pya.DTrans()
        for metal in METALS:
            pin = self.layout.find_layer(LAYERS[metal][0], 2)
            if pin is None:
                continue
            boxes = [shape.dbbox() for shape in cell.shapes(pin).each() if shape.is_box()]
            for shape in cell.shapes(pin).each():
                if not shape.is_text():
                    continue
                point = pya.DPoint(shape.dtext.trans.disp.x, shape.dtext.trans.disp.y)
                for box in boxes:
                    if box.contains(point):
                        found[shape.text_string] = (metal, box.transformed(transform))
        return found

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
