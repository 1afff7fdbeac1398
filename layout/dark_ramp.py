#!/usr/bin/env python3
# Fractia dark-compensation ramp layout

import pya

from kit import Kit, block_fill, label, place, rectangle, write

OUTPUT = "build/dark_ramp.gds"

# layers
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)
GATE_POLY = (5, 0)
THICK_OXIDE = (44, 0)
NWELL = (31, 0)

# device row and its tracks
DEVICE_GAP = 1.2
WELL_GAP = 2.0
# Run a well tie along the whole pMOS row above it, because the long devices put most of their diffusion more than
# 20 um from a tie at either end.
WELL_TIE_Y = 1.6
GATE_Y = -0.55
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.3
UPPER_BASE = 6.2
LOWER_BASE = -1.4
# Keep dkr on the outermost track with only vdda beside it, because dump, ona and offa move at every steering edge.
# Keep src away from ona and offa too, because their coupling adds to the charge that each switch node drains
# into its line after the switch opens, and with 5.4 fF each it raised every isolated on-cycle's charge by a third.
UPPER_ROWS = ["ona", "vssa", "src", "dump", "offa", "pdb", "vdda", "dkr"]
LOWER_ROWS = ["pd", "reset", "dump", "onb", "on", "pdb", "vcp", "vbp", "vdda"]
PORTS = ["on", "onb", "reset", "pd", "vbp", "vcp", "dkr", "vdda", "vssa"]

# dkr capacitor beside the row, its bottom plate level with the lowest track
CAPACITOR_SIZE = 18.2
CAPACITOR_GAP = 2.6
CAPACITOR_Y = LOWER_BASE - (len(LOWER_ROWS) - 1) * TRACK_PITCH - TRACK_WIDTH / 2 + 0.6

# devices left to right: name, model, w, l, left strip, gate, right strip, and the fingers if more than one
NMOS_GROUP = [
    ("ptap", None, None, None, "vssa", None, None),
    ("Xpddkr", "nmosHV", "0.3u", "0.45u", "dkr", "pd", "dump"),
    ("Xrst", "nmosHV", "0.3u", "0.45u", "dkr", "reset", "dump"),
    ("Xpddump", "nmosHV", "0.3u", "0.45u", "dump", "pd", "vssa"),
    # Draw the 20 um diode as four 5 um fingers, which LVS merges into one device, to keep every stub short.
    ("Xdump", "nmosHV", "20u", "0.45u", "vssa", "dump", "dump", 4),
    ("Xpdbn", "nmosHV", "0.3u", "0.45u", "pdb", "pd", "vssa"),
    ("ptap", None, None, None, "vssa", None, None),
]
# Draw the steering pair in one orientation between two dummies held off on vdda, so that both switches see the same
# neighbours. The on side's switch comes first and its cascode right after the pair, with no dummy between, because
# every fF on ona drains into dkr after each on-cycle. The unit source matches the bias unit in another block and has
# no partner here.
# Take the dump side of the two switches on dkr down to the lower dump track, so that no dump stub runs up beside a
# dkr stub.
RIGHT_STRIP_DOWN = {"Xpddkr", "Xrst"}
PMOS_GROUP = [
    ("Xpdbp", "pmosHV", "0.3u", "0.45u", "vdda", "pd", "pdb"),
    ("Xpdona", "pmosHV", "0.3u", "0.45u", "vdda", "pdb", "ona"),
    ("Xpairdummy1", "pmosHV", "0.3u", "0.45u", "vdda", "vdda", "vdda"),
    ("Xon", "pmosHV", "0.3u", "0.45u", "ona", "onb", "src"),
    ("Xoff", "pmosHV", "0.3u", "0.45u", "src", "on", "offa"),
    ("Xpairdummy2", "pmosHV", "0.3u", "0.45u", "vdda", "vdda", "vdda"),
    ("Xcason", "pmosHV", "1u", "12.5u", "ona", "vcp", "dkr"),
    ("Xcasoff", "pmosHV", "1u", "12.5u", "offa", "vcp", "dump"),
    ("Xcasdummy2", "pmosHV", "1u", "12.5u", "vdda", "vdda", "vdda"),
    ("Xpdsrc", "pmosHV", "0.3u", "0.45u", "vdda", "pdb", "src"),
    ("Xsrc", "pmosHV", "1u", "50u", "src", "vbp", "vdda"),
]


def pad(cell, layer, x, y, half=0.2):
    rectangle(cell, layer, x - half, y - half, x + half, y + half)


def strips(cell):
    # source and drain Metal1 strips of a transistor PCell, left to right
    layer = cell.layout().layer(*METAL1)
    return sorted((shape.dbbox() for shape in cell.shapes(layer).each()), key=lambda box: box.left)


def gate_box(cell):
    box = pya.DBox()
    for shape in cell.shapes(cell.layout().layer(*GATE_POLY)).each():
        box += shape.dbbox()
    return box


# Metal3 tracks above and below the device row, fed by Metal2 stubs
class Tracks:
    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell
        self.spans = {}

    @staticmethod
    def y(side, net):
        if side == "upper":
            return UPPER_BASE + UPPER_ROWS.index(net) * TRACK_PITCH
        return LOWER_BASE - LOWER_ROWS.index(net) * TRACK_PITCH

    def reach(self, side, net, x):
        low, high = self.spans.get((side, net), (x, x))
        self.spans[(side, net)] = (min(low, x), max(high, x))

    def stub(self, side, net, x, y):
        # Metal2 from a Via1 at (x, y) to the net's track, with a Via2 there
        place(self.cell, self.kit.via("Metal1", "Metal2"), x, y)
        end = self.y(side, net)
        half = STUB_WIDTH / 2
        if side == "upper":
            rectangle(self.cell, METAL2, x - half, y - 0.1, x + half, end + 0.15)
        else:
            rectangle(self.cell, METAL2, x - half, end - 0.15, x + half, y + 0.1)
        place(self.cell, self.kit.via("Metal2", "Metal3"), x, end)
        self.reach(side, net, x)

    def join(self, net, x):
        # Metal2 across the row from the lower track to the upper one
        low, high = self.y("lower", net), self.y("upper", net)
        half = STUB_WIDTH / 2
        rectangle(self.cell, METAL2, x - half, low - 0.15, x + half, high + 0.15)
        for side, y in (("lower", low), ("upper", high)):
            place(self.cell, self.kit.via("Metal2", "Metal3"), x, y)
            self.reach(side, net, x)

    def draw(self):
        half = TRACK_WIDTH / 2
        for (side, net), (low, high) in self.spans.items():
            y = self.y(side, net)
            rectangle(self.cell, METAL3, low - 0.3, y - half, high + 0.3, y + half)
            if net in PORTS:
                label(self.cell, METAL3_TEXT, net, low, y)


def draw_device(kit, top, tracks, entry, x, placed):
    name, model, width, length, left_net, gate_net, right_net, *fingers = entry
    placed[name] = x

    # substrate tie
    if name == "ptap":
        place(top, kit.pcell("ptap1", w="0.78u", l="0.78u"), x, 0.0)
        tracks.stub("upper", left_net, x + 0.39, 0.39)
        return x + 0.78

    # transistor with its gate contact below
    cell = kit.pcell(model, w=width, l=length, ng=fingers[0] if fingers else 1)
    place(top, cell, x, 0.0)
    drawn = strips(cell)
    poly = gate_box(cell)
    down = name in RIGHT_STRIP_DOWN
    contact = x + poly.center().x
    rectangle(top, GATE_POLY, x + poly.left, GATE_Y - 0.15, x + poly.right, poly.bottom)

    # Move the contact left of the device when its right strip goes down beside the short gate.
    if down:
        contact = x + drawn[0].left - 0.55
        rectangle(top, GATE_POLY, contact - 0.15, GATE_Y - 0.15, x + poly.left, GATE_Y + 0.15)
    place(top, kit.via("GatPoly", "Metal1"), contact, GATE_Y)
    pad(top, METAL1, contact, GATE_Y)
    tracks.stub("lower", gate_net, contact, GATE_Y)

    # source and drain to the tracks, with the narrow strips padded to the Metal1 area
    for index, strip in enumerate(drawn):
        net = right_net if index % 2 else left_net
        centre = x + strip.center().x
        if strip.height() < 0.6:
            rectangle(top, METAL1, centre - 0.2, strip.bottom, centre + 0.2, strip.top)
        if down and index == len(drawn) - 1:
            tracks.stub("lower", net, centre, strip.bottom + 0.105)
        else:
            tracks.stub("upper", net, centre, strip.top - 0.105)
    return x + drawn[-1].right + 0.07


def draw_devices(kit, top, tracks):
    # nMOS, then the pMOS in one n-well
    x = 0.0
    placed = {}
    for entry in NMOS_GROUP:
        x = draw_device(kit, top, tracks, entry, x, placed) + DEVICE_GAP
    nmos_right = x - DEVICE_GAP
    x += WELL_GAP - DEVICE_GAP
    well_left = x
    for entry in PMOS_GROUP:
        x = draw_device(kit, top, tracks, entry, x, placed) + DEVICE_GAP
    well_right = x - DEVICE_GAP

    # well tie above the row, joined to the vdda stubs of the dummies that pass over it
    tie_width = round(well_right - well_left, 2)
    place(top, kit.pcell("ntap1", w=f"{tie_width}u", l="0.78u"), well_left, WELL_TIE_Y)
    for name in ("Xpairdummy1", "Xcasdummy2"):
        place(top, kit.via("Metal1", "Metal2"), placed[name] + 0.15, WELL_TIE_Y + 0.39)

    # one n-well for the pMOS and one thick-oxide region for all
    rectangle(top, NWELL, well_left - 0.62, -0.62, well_right + 0.62, WELL_TIE_Y + 0.78 + 0.62)
    rectangle(top, THICK_OXIDE, -0.3, -1.0, well_right + 0.3, 5.52)

    # Join the diode's gate to its drain beside it, and the dummies' gates to the vdda tracks between the wells.
    tracks.join("dump", placed["Xpdbn"] - DEVICE_GAP / 2)
    tracks.join("pdb", placed["Xpdona"] - DEVICE_GAP / 2)
    tracks.join("vdda", (nmos_right + well_left) / 2)
    return well_right


def draw_capacitor(kit, top, tracks, left):
    # 0.5 pF dkr capacitor, top plate on dkr
    mim = kit.pcell("cmim", w=f"{CAPACITOR_SIZE}u", l=f"{CAPACITOR_SIZE}u")
    place(top, mim, left, CAPACITOR_Y)
    right = left + CAPACITOR_SIZE

    # Take the bottom plate to the vssa track in its border, clear of the MIM.
    vssa_y = Tracks.y("upper", "vssa")
    x = left - 0.3
    place(top, kit.via("Metal3", "Metal4"), x, vssa_y)
    pad(top, METAL4, x, vssa_y)
    place(top, kit.via("Metal4", "Metal5"), x, vssa_y)
    tracks.reach("upper", "vssa", x)

    # Run the dkr track under the bottom plate to a stack past its right edge, and take the top plate there on a
    # TopMetal1 strap.
    dkr_y = Tracks.y("upper", "dkr")
    stack_x = right + 1.6
    place(top, kit.via("Metal3", "TopMetal1"), stack_x, dkr_y)
    for layer in (METAL4, METAL5):
        pad(top, layer, stack_x, dkr_y, 0.31)
    rectangle(top, TOP_METAL1, right - 1.0, dkr_y - 0.82, stack_x, dkr_y + 0.82)
    tracks.reach("upper", "dkr", stack_x)

    # block the kit's fill over the plate and its stack
    block_fill(top, left - 1.6, CAPACITOR_Y - 0.6, stack_x + 1.0, CAPACITOR_Y + CAPACITOR_SIZE + 0.6)


def draw_dark_ramp():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("dark_ramp")
    tracks = Tracks(kit, top)

    row_end = draw_devices(kit, top, tracks)
    draw_capacitor(kit, top, tracks, row_end + CAPACITOR_GAP)
    tracks.draw()
    return layout


def main():
    print("dark_ramp: drawing the unit source, the steering and cascode pairs, the clamps and the dkr capacitor")
    layout = draw_dark_ramp()
    write(layout, OUTPUT, "dark_ramp")


if __name__ == "__main__":
    main()
