#!/usr/bin/env python3
# Fractia sample-and-hold layout

import pya

from kit import Kit, block_fill, label, place, rectangle, write

OUTPUT = "build/sample_hold.gds"

# layers
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
GATE_POLY = (5, 0)
THICK_OXIDE = (44, 0)
NWELL = (31, 0)

# C1 and C2 are four 5.72 um units each, 199.97 fF against 200.2 fF for one 11.5 um square. In rows ABBA and BAAB
# both centroids sit at the array's centre and each capacitor spans every column, while the units stay large
# against their edge and wiring capacitance.
UNIT = 5.72
# The column gap keeps 0.3 um between bottom plates. The row gap is wider, because g leaves the array through a
# TopVia1 between two rows.
GAP_X = 1.5
GAP_Y = 2.24
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y
COLUMNS = 6
ROWS = 4
# C1 (a) and C2 (b) units, bottom row first, inside a ring of dummies
PATTERN = {(1, 1): "b", (2, 1): "a", (3, 1): "a", (4, 1): "b",
           (1, 2): "a", (2, 2): "b", (3, 2): "b", (4, 2): "a"}
PLATE_BORDER = 0.6
RING_INNER = 0.5
RING_OUTER = 2.6
DUMMY_VIA = 1.2

# device row and its tracks
DEVICE_GAP = 1.2
WELL_GAP = 2.0
GATE_Y = -0.55
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.3
UPPER_BASE = 6.2
LOWER_BASE = -1.4
# Keep g on the row nearest the devices with vssa above it. col leaves the track switches downward, away from a,
# because a floats once the track switch opens and each fF between them puts about 0.5% of the column's next step
# onto the held level.
UPPER_ROWS = ["g", "vssa", "vout", "sampb", "s1", "vdda", "ramp", "a", "b"]
LOWER_ROWS = ["g", "pd", "samp", "sampb", "trackb", "track", "holdb", "hold", "vbp", "vcp", "col"]
PORTS = ["col", "ramp", "vout", "samp", "track", "trackb", "hold", "holdb", "pd", "vbp", "vcp", "vdda", "vssa"]

# devices left to right: name, model, w, l, left strip, gate, right strip, and the strip taken down, if any
# Xramp stands at the far end from the a devices, because ramp couples onto the floating a during the conversion.
LEFT_GROUP = [
    ("Xramp", "nmosHV", "1u", "0.45u", "ramp", "holdb", "b"),
    ("Xhldn", "nmosHV", "1u", "0.45u", "b", "hold", "vout"),
    ("Xtrkn", "nmosHV", "1u", "1u", "col", "track", "a", "left"),
    ("Xtdn", "nmosHV", "0.5u", "1u", "a", "trackb", "a"),
]
WELL_GROUP = [
    ("Xtrkp", "pmosHV", "1u", "1u", "a", "trackb", "col", "right"),
    ("Xhldp", "pmosHV", "2u", "0.45u", "b", "holdb", "vout"),
    ("Xsinvp", "pmosHV", "1u", "0.45u", "vdda", "samp", "sampb"),
    ("ntap", None, None, None, "vdda", None, None),
    ("Xsrc1", "pmosHV", "2u", "4u", "vdda", "vbp", "s1"),
    ("Xcas1", "pmosHV", "2u", "1u", "s1", "vcp", "vout"),
    ("Xcas2", "pmosHV", "2u", "1u", "vout", "vcp", "s1"),
    ("Xsrc2", "pmosHV", "2u", "4u", "s1", "vbp", "vdda"),
]
RIGHT_GROUP = [
    ("ptap", None, None, None, "vssa", None, None),
    ("Xsinvn", "nmosHV", "0.5u", "0.45u", "sampb", "samp", "vssa"),
    ("Xpdo", "nmosHV", "1u", "0.45u", "vout", "pd", "vssa"),
    ("Xsamp", "nmosHV", "1u", "0.45u", "vout", "samp", "g"),
    ("Xdummy", "nmosHV", "0.75u", "0.45u", "g", "sampb", "g"),
    ("Xpdg", "nmosHV", "1u", "0.45u", "g", "pd", "vssa"),
    ("Xin", "nmosHV", "5u", "4u", "vssa", "g", "vout"),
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

    def draw(self):
        half = TRACK_WIDTH / 2
        for (side, net), (low, high) in self.spans.items():
            y = self.y(side, net)
            rectangle(self.cell, METAL3, low - 0.3, y - half, high + 0.3, y + half)
            if net in PORTS:
                label(self.cell, METAL3_TEXT, net, low, y)


def draw_device(kit, top, tracks, entry, x, placed):
    name, model, width, length, left_net, gate_net, right_net, *down = entry
    placed[name] = x

    # substrate and well ties
    if name == "ptap":
        tap = kit.pcell("ptap1", w="0.78u", l="0.78u")
        place(top, tap, x, 0.0)
        tracks.stub("upper", left_net, x + 0.39, 0.39)
        return x + 0.78
    if name == "ntap":
        tap = kit.pcell("ntap1", w="1u", l="0.78u")
        place(top, tap, x, 0.0)
        tracks.stub("upper", left_net, x + 0.5, 0.39)
        return x + 1.0

    # transistor with its gate contact below
    cell = kit.pcell(model, w=width, l=length, ng=1)
    place(top, cell, x, 0.0)
    left, right = strips(cell)
    poly = gate_box(cell)
    contact = x + poly.center().x
    rectangle(top, GATE_POLY, x + poly.left, GATE_Y - 0.15, x + poly.right, poly.bottom)
    # Move the contact left of the device when the right strip goes down beside a short gate.
    if down == ["right"] and poly.width() < 1.0:
        contact = x + left.left - 0.55
        rectangle(top, GATE_POLY, contact - 0.15, GATE_Y - 0.15, x + poly.left, GATE_Y + 0.15)
    place(top, kit.via("GatPoly", "Metal1"), contact, GATE_Y)
    pad(top, METAL1, contact, GATE_Y)
    tracks.stub("lower", gate_net, contact, GATE_Y)

    # source and drain to the tracks
    for strip, net, end in ((left, left_net, "left"), (right, right_net, "right")):
        if end in down:
            tracks.stub("lower", net, x + strip.center().x, strip.bottom + 0.105)
        else:
            tracks.stub("upper", net, x + strip.center().x, strip.top - 0.105)
    return x + right.right + 0.07


def draw_devices(kit, top, tracks):
    # one row: nMOS, pMOS in one n-well, nMOS
    x = 0.0
    placed = {}
    ptap = kit.pcell("ptap1", w="0.78u", l="0.78u")
    place(top, ptap, x, 0.0)
    tracks.stub("upper", "vssa", x + 0.39, 0.39)
    x += 0.78 + DEVICE_GAP
    for entry in LEFT_GROUP:
        x = draw_device(kit, top, tracks, entry, x, placed) + DEVICE_GAP
    x += WELL_GAP - DEVICE_GAP
    well_left = x
    for entry in WELL_GROUP:
        x = draw_device(kit, top, tracks, entry, x, placed) + DEVICE_GAP
    well_right = x - DEVICE_GAP
    x += WELL_GAP - DEVICE_GAP
    for entry in RIGHT_GROUP:
        x = draw_device(kit, top, tracks, entry, x, placed) + DEVICE_GAP
    right_end = x - DEVICE_GAP

    # one n-well for the pMOS and one thick-oxide region for all
    rectangle(top, NWELL, well_left - 0.62, -0.62, well_right + 0.62, 2.62)
    rectangle(top, THICK_OXIDE, -0.3, -1.0, right_end + 0.3, 5.52)

    # Join sampb across the row between Xsinvn and Xpdo, because Xdummy takes it on its gate below.
    join_x = placed["Xpdo"] - DEVICE_GAP / 2
    low, high = Tracks.y("lower", "sampb"), Tracks.y("upper", "sampb")
    half = STUB_WIDTH / 2
    rectangle(top, METAL2, join_x - half, low - 0.15, join_x + half, high + 0.15)
    for side, y in (("lower", low), ("upper", high)):
        place(top, kit.via("Metal2", "Metal3"), join_x, y)
        tracks.reach(side, "sampb", join_x)
    return right_end


def unit_origin(column, row, left, bottom):
    return left + column * PITCH_X, bottom + row * PITCH_Y


def draw_array(kit, top, tracks, left, bottom):
    mim = kit.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    half = 0.82

    # units and dummies
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = unit_origin(column, row, left, bottom)
            place(top, mim, x, y)

    # Tie each dummy's top plate to the vssa ring outside it, so that nothing changes on the side facing the units.
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column, row) in PATTERN:
                continue
            x, y = unit_origin(column, row, left, bottom)
            centre_x, centre_y = x + UNIT / 2, y + UNIT / 2
            if row == 0:
                via_x, via_y = centre_x, y - DUMMY_VIA
            elif row == ROWS - 1:
                via_x, via_y = centre_x, y + UNIT + DUMMY_VIA
            elif column == 0:
                via_x, via_y = x - DUMMY_VIA, centre_y
            else:
                via_x, via_y = x + UNIT + DUMMY_VIA, centre_y
            reach = 0.21 + 0.42
            if via_x == centre_x:
                rectangle(top, TOP_METAL1, centre_x - half, min(centre_y, via_y - reach),
                          centre_x + half, max(centre_y, via_y + reach))
            else:
                rectangle(top, TOP_METAL1, min(centre_x, via_x - reach), centre_y - half,
                          max(centre_x, via_x + reach), centre_y + half)
            rectangle(top, TOP_VIA1, via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)

    # vssa ring on Metal5, joined to every dummy's bottom plate
    outer_left, outer_bottom = left - RING_OUTER, bottom - RING_OUTER
    outer_right = left + (COLUMNS - 1) * PITCH_X + UNIT + RING_OUTER
    outer_top = bottom + (ROWS - 1) * PITCH_Y + UNIT + RING_OUTER
    width = RING_OUTER - RING_INNER
    rectangle(top, METAL5, outer_left, outer_bottom, outer_right, outer_bottom + width)
    rectangle(top, METAL5, outer_left, outer_top - width, outer_right, outer_top)
    rectangle(top, METAL5, outer_left, outer_bottom, outer_left + width, outer_top)
    rectangle(top, METAL5, outer_right - width, outer_bottom, outer_right, outer_top)

    # block the kit's fill over the whole array and its ring
    block_fill(top, outer_left, outer_bottom, outer_right, outer_top)

    # g: TopMetal1 bridges between the top plates, along each row and across the two rows
    centres = {key: unit_origin(*key, left, bottom) for key in PATTERN}
    centres = {key: (x + UNIT / 2, y + UNIT / 2) for key, (x, y) in centres.items()}
    for row in (1, 2):
        first, last = centres[(1, row)], centres[(4, row)]
        rectangle(top, TOP_METAL1, first[0], first[1] - half, last[0], first[1] + half)
    for column in range(1, 5):
        low, high = centres[(column, 1)], centres[(column, 2)]
        rectangle(top, TOP_METAL1, low[0] - half, low[1], low[0] + half, high[1])

    # Take g down between the right-hand C1 and C2 units, so that its exit passes one unit of each, and run it on
    # Metal4 under the right dummies and the ring.
    exit_x = centres[(4, 1)][0]
    gap_y = bottom + PITCH_Y + UNIT + GAP_Y / 2
    place(top, kit.via("Metal4", "TopMetal1"), exit_x, gap_y)
    spine_x = outer_right - width / 2 - 0.3
    rectangle(top, METAL4, exit_x - 0.15, gap_y - 0.15, spine_x + 0.15, gap_y + 0.15)
    for side in ("upper", "lower"):
        y = Tracks.y(side, "g")
        rectangle(top, METAL4, spine_x - 0.15, y - 0.15, spine_x + 0.15, gap_y + 0.15)
        place(top, kit.via("Metal3", "Metal4"), spine_x, y)
        tracks.reach(side, "g", spine_x)

    # Join C1's bottom plates on Metal4 and C2's on Metal3, each with one line past its outer units and one past its
    # inner units, which meet at the array's centre.
    top_edge = bottom + 2 * PITCH_Y + UNIT + PLATE_BORDER / 2
    upper_low_edge = bottom + 2 * PITCH_Y - PLATE_BORDER / 2
    low_edge = bottom + PITCH_Y - PLATE_BORDER / 2
    middle_x = left + 3 * PITCH_X - GAP_X / 2
    edges = {("a", 2): top_edge, ("a", 1): low_edge, ("b", 1): low_edge, ("b", 2): upper_low_edge}
    for (column, row), net in PATTERN.items():
        x, y = centres[(column, row)][0], edges[(net, row)]
        place(top, kit.via("Metal4", "Metal5"), x, y)
        if net == "b":
            place(top, kit.via("Metal3", "Metal4"), x, y)
            pad(top, METAL4, x, y)
    a_x = left - PLATE_BORDER - 1.0
    b_x = left - PLATE_BORDER - 1.6
    rectangle(top, METAL4, a_x - 0.15, top_edge - 0.15, centres[(4, 2)][0] + 0.15, top_edge + 0.15)
    rectangle(top, METAL4, centres[(2, 1)][0] - 0.15, low_edge - 0.15, centres[(3, 1)][0] + 0.15, low_edge + 0.15)
    rectangle(top, METAL4, middle_x - 0.15, low_edge - 0.15, middle_x + 0.15, top_edge + 0.15)
    rectangle(top, METAL3, b_x - 0.15, low_edge - 0.15, centres[(4, 1)][0] + 0.15, low_edge + 0.15)
    rectangle(top, METAL3, centres[(2, 2)][0] - 0.15, upper_low_edge - 0.15, centres[(3, 2)][0] + 0.15,
              upper_low_edge + 0.15)
    rectangle(top, METAL3, middle_x - 0.15, low_edge - 0.15, middle_x + 0.15, upper_low_edge + 0.15)

    # a and b down the left side under the ring to their tracks
    place(top, kit.via("Metal3", "Metal4"), b_x, low_edge)
    for net, x, start in (("a", a_x, top_edge), ("b", b_x, low_edge)):
        y = Tracks.y("upper", net)
        rectangle(top, METAL4, x - 0.15, y - 0.15, x + 0.15, start + 0.15)
        place(top, kit.via("Metal3", "Metal4"), x, y)
        tracks.reach("upper", net, x)

    # ring down to the vssa track
    vssa_x = spine_x - 2.0
    ring_y = outer_bottom + width / 2
    place(top, kit.via("Metal4", "Metal5"), vssa_x, ring_y)
    y = Tracks.y("upper", "vssa")
    rectangle(top, METAL4, vssa_x - 0.15, y - 0.15, vssa_x + 0.15, ring_y + 0.15)
    place(top, kit.via("Metal3", "Metal4"), vssa_x, y)
    tracks.reach("upper", "vssa", vssa_x)


def draw_sample_hold():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("sample_hold")
    tracks = Tracks(kit, top)

    # devices, then the array above their tracks with its ring past the last device
    row_end = draw_devices(kit, top, tracks)
    array_bottom = Tracks.y("upper", UPPER_ROWS[-1]) + 1.0 + RING_OUTER
    array_left = row_end + 1.2 + RING_OUTER - (COLUMNS - 1) * PITCH_X - UNIT
    draw_array(kit, top, tracks, array_left, array_bottom)
    tracks.draw()

    # unused bias ports on their own pads
    for index, net in enumerate(("vbn", "vcn")):
        y = Tracks.y("lower", LOWER_ROWS[-1]) - (index + 1) * TRACK_PITCH * 2
        rectangle(top, METAL3, 0.0, y - TRACK_WIDTH / 2, 1.0, y + TRACK_WIDTH / 2)
        label(top, METAL3_TEXT, net, 0.5, y)
    return layout


def main():
    print("sample_hold: drawing the devices, the capacitor array and its dummies")
    layout = draw_sample_hold()
    write(layout, OUTPUT, "sample_hold")


if __name__ == "__main__":
    main()
