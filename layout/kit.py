# Kit access shared by the layout scripts

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Block fill with Activ.nofill, GatPoly.nofill and NoMetFiller, which the kit's metal and TopMetal fill scripts both
# honour. Magic reads each metal's own nofill datatype as an obstruction on that metal's plane, and the extraction
# then loses the sidewall and fringe capacitance beside it.
NO_FILL = [(1, 23), (5, 23), (160, 0)]


def rectangle(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(left, bottom, right, top))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DText(text, x, y))


def block_fill(cell, left, bottom, right, top):
    for layer in NO_FILL:
        rectangle(cell, layer, left, bottom, right, top)


def place(parent, child, x, y):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def pcell(self, name, **params):
        # Create each PCell once, one at a time, and reuse it.
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            # KLayout goes on after a PCell fails, so stop on an empty cell.
            if cell is None or cell.dbbox().empty():
                raise RuntimeError(f"SG13_dev drew nothing for {name} {params}")
            self.cells[key] = cell
        return self.cells[key]

    def via(self, bottom, top):
        return self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)


def write(layout, path, name):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = layout.top_cell().dbbox()
    print(f"{name}: wrote {path}, {box.width():.2f} x {box.height():.2f} um")
