import json

import klayout.db as db

from siacell.tech import LAYERS

TAP = 0.34
CONTACT = 0.17
IMPLANT = 0.125
WELL = 0.18


class Sketch:
    def __init__(self, cell="dac9_array"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def erase(self, layer):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).clear()

    def pfet(self, x, y, w=1.0, l=0.35):
        # diff runs 0.375 past the gate on both ends, poly caps 0.13 past diff
        self.box("diff", x, y, x + l + 0.75, y + w)
        self.box("poly", x + 0.375, y - 0.13, x + 0.375 + l, y + w + 0.13)
        self.box("psdm", x - IMPLANT, y - IMPLANT, x + l + 0.75 + IMPLANT, y + w + IMPLANT)

    def ring(self, x1, y1, x2, y2, kind="ntap", open_side=None, bare_side=None):
        """tap ring around the hole x1, y1, x2, y2"""
        implant = "nsdm" if kind == "ntap" else "psdm"
        sides = {
            "top": (x1 - TAP, y2, x2 + TAP, y2 + TAP),
            "bottom": (x1 - TAP, y1 - TAP, x2 + TAP, y1),
            "left": (x1 - TAP, y1, x1, y2),
            "right": (x2, y1, x2 + TAP, y2),
        }
        for side, (left, bottom, right, top) in sides.items():
            if side == open_side:
                continue
            self.box("tap", left, bottom, right, top)
            self.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
            self.box("li1", left, bottom, right, top)
            self.box("met1", left, bottom, right, top)
            if side != bare_side:
                self.contacts(left, bottom, right, top)
        if kind == "ntap":
            self.box("nwell", x1 - TAP - WELL, y1 - TAP - WELL, x2 + TAP + WELL, y2 + TAP + WELL)

    def contacts(self, left, bottom, right, top):
        # licon at 0.34 pitch and mcon at 0.36 pitch along the middle of the strip
        margin = (TAP - CONTACT) / 2
        horizontal = right - left > top - bottom
        length = (right - left) if horizontal else (top - bottom)
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            count = int((length - 2 * margin - CONTACT) / pitch) + 1
            for n in range(count):
                along = margin + n * pitch
                if horizontal:
                    x, y = left + along, bottom + margin
                else:
                    x, y = left + margin, bottom + along
                self.box(layer, x, y, x + CONTACT, y + CONTACT)

    def write(self, path):
        self.layout.write(str(path))
        return path


def manifest(path, primitives, rings, cell="dac9_array"):
    text = {"cell": cell, "grid_um": 0.005, "primitives": primitives, "devices": [], "rings": rings}
    path.write_text(json.dumps(text, indent=2))
    return path
