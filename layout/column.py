#!/usr/bin/env python3
# Fractia column layout

import pya

from kit import Kit, block_fill, label, place, rectangle, write

OUTPUT = "build/column.gds"
ROWS = 16
# TopMetal1 space (1.64 um) on both sides of each col shield sets the pitch.
PITCH = 8.8

# layers
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
GATE_POLY = (5, 0)
THICK_OXIDE = (44, 0)
NWELL = (31, 0)
P_IMPLANT = (14, 0)
STACK_METALS = {"Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4}
STACK_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# vertical tracks on Metal2, x of their centres
SELECT_X = [0.4 + 0.56 * row for row in range(ROWS)]
# Keep the vssa track between rst and vcn as a shield, because rst swings the full supply and each fF from it to
# vcn kicks the cascode gates of all 16 pixels.
RST_X = 9.9
VSSA_X = 11.39
VCN_X = 12.5
COL_X = 18.99
# dkr runs at the far left, with the width of the cell between it and col and x.
DKR_X = -2.8
TRACK_WIDTH = 0.28
VSSA_WIDTH = 0.5
COL_WIDTH = 0.4

# pixel rows inside its pitch
ACTIVE_Y = 3.0
SELECT_Y = 2.3
VCN_Y = 1.7
RST_Y = 1.1
PIX_Y = 5.6
X_LANE_Y = 5.2
JOIN_Y = 3.15

# feedback capacitor
MIM_X = 23.2
MIM_Y = 4.3
MIM_SIZE = 4.0
TOP_STACK_X = 28.35
TOP_STACK_Y = 6.3
COL_STACK_Y = 6.0

# col shield between neighbouring top plates
SHIELD_LEFT = 22.5
SHIELD_RIGHT = 29.9
SHIELD_Y = 10.7
TOP_METAL1_WIDTH = 1.64

# dark-compensation switch and Cdk over the select tracks, both plates led out to the left
SWITCH_X = -2.2
CDK_X = 1.0
CDK_Y = 4.3
CDK_SIZE = 3.1
PLATE_STACK_X = -0.5
DK_Y = 4.2

# column ends
BOTTOM = -14.0
TOP = (ROWS + 1) * PITCH
LOAD_Y = -12.0


def stack(kit, cell, bottom, top, x, y):
    # Pad the inner metals of a via stack to their minimum area.
    place(cell, kit.via(bottom, top), x, y)
    inner = STACK_ORDER[STACK_ORDER.index(bottom):STACK_ORDER.index(top) + 1]
    for name in inner:
        if name in STACK_METALS:
            rectangle(cell, STACK_METALS[name], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def strips(cell):
    # source and drain Metal1 strips of a transistor PCell, left to right
    layer = cell.layout().layer(*METAL1)
    boxes = sorted((shape.dbbox() for shape in cell.shapes(layer).each()), key=lambda box: box.left)
    return [(box.left, box.right, box.top) for box in boxes]


def gate_box(cell):
    box = pya.DBox()
    for shape in cell.shapes(cell.layout().layer(*GATE_POLY)).each():
        box += shape.dbbox()
    return box


class Transistor:
    def __init__(self, kit, parent, model, width, length, x, y):
        self.cell = kit.pcell(model, w=width, l=length, ng=1)
        self.x = x
        place(parent, self.cell, x, y)
        self.left, self.right = [(left + x, right + x, top + y) for left, right, top in strips(self.cell)]
        poly = gate_box(self.cell)
        self.gate_left = poly.left + x
        self.gate_right = poly.right + x
        self.gate_bottom = poly.bottom + y
        self.gate_top = poly.top + y

    def gate_contact(self, kit, parent, y):
        # Extend the gate to a poly contact at height y.
        centre = (self.gate_left + self.gate_right) / 2
        if y < self.gate_bottom:
            rectangle(parent, GATE_POLY, self.gate_left, y - 0.15, self.gate_right, self.gate_bottom)
        else:
            rectangle(parent, GATE_POLY, self.gate_left, self.gate_top, self.gate_right, y + 0.15)
        place(parent, kit.via("GatPoly", "Metal1"), centre, y)
        return centre


def join(parent, first, second, bottom, top):
    # Metal1 bar between a strip of one device and a strip of the next
    rectangle(parent, METAL1, first[0], bottom, second[1], top)


def draw_pixel(kit):
    pixel = kit.layout.create_cell("pixel")

    # substrate tie and amplifier path
    tap = kit.pcell("ptap1", w="0.78u", l="0.78u")
    place(pixel, tap, VSSA_X - 0.39, ACTIVE_Y)
    # input: 2/1 um
    input_device = Transistor(kit, pixel, "nmosHV", "2u", "1u", 13.4, ACTIVE_Y)
    # cascode: 1/1 um
    cascode = Transistor(kit, pixel, "nmosHV", "1u", "1u", 15.5, ACTIVE_Y)
    # current-path select: 0.6/0.5 um
    select = Transistor(kit, pixel, "nmosHV", "0.6u", "0.5u", 17.6, ACTIVE_Y)
    # reset: 0.3/0.45 um
    reset = Transistor(kit, pixel, "nmosHV", "0.3u", "0.45u", 19.2, ACTIVE_Y)
    # feedback select: 0.5/0.5 um
    feedback = Transistor(kit, pixel, "nmosHV", "0.5u", "0.5u", 20.8, ACTIVE_Y)

    # cover the devices with one thick-oxide region
    rectangle(pixel, THICK_OXIDE, VSSA_X - 0.69, ACTIVE_Y - 0.6, feedback.right[1] + 0.5, ACTIVE_Y + 2.6)

    # join source and drain strips
    rectangle(pixel, METAL1, VSSA_X - 0.25, ACTIVE_Y + 0.1, input_device.left[1], ACTIVE_Y + 0.6)
    join(pixel, input_device.right, cascode.left, ACTIVE_Y, ACTIVE_Y + 1.0)
    join(pixel, cascode.right, select.left, ACTIVE_Y, ACTIVE_Y + 0.6)
    join(pixel, select.right, reset.left, ACTIVE_Y, ACTIVE_Y + 0.3)
    join(pixel, reset.right, feedback.left, ACTIVE_Y, ACTIVE_Y + 0.3)
    place(pixel, kit.via("Metal1", "Metal2"), VSSA_X, ACTIVE_Y + 0.39)

    # dkr select: 0.3/1 um
    dark_select = Transistor(kit, pixel, "nmosHV", "0.3u", "1u", SWITCH_X, ACTIVE_Y)


    # gate lanes from the tracks
    select_start = dark_select.gate_contact(kit, pixel, SELECT_Y)
    select.gate_contact(kit, pixel, SELECT_Y)
    select_end = feedback.gate_contact(kit, pixel, SELECT_Y)
    rectangle(pixel, METAL1, select_start - 0.13, SELECT_Y - 0.1, select_end + 0.13, SELECT_Y + 0.1)
    vcn = cascode.gate_contact(kit, pixel, VCN_Y)
    rectangle(pixel, METAL1, VCN_X - 0.145, VCN_Y - 0.1, vcn + 0.13, VCN_Y + 0.1)
    place(pixel, kit.via("Metal1", "Metal2"), VCN_X, VCN_Y)
    rst = reset.gate_contact(kit, pixel, RST_Y)
    rectangle(pixel, METAL1, RST_X - 0.145, RST_Y - 0.1, rst + 0.13, RST_Y + 0.1)
    place(pixel, kit.via("Metal1", "Metal2"), RST_X, RST_Y)

    # pix from the feedback select to the input gate
    pix = input_device.gate_contact(kit, pixel, PIX_Y)
    strip = feedback.right
    rectangle(pixel, METAL1, strip[0], ACTIVE_Y, strip[1], PIX_Y + 0.1)
    rectangle(pixel, METAL1, pix - 0.13, PIX_Y - 0.1, strip[1], PIX_Y + 0.1)

    # dkr and dk from the dkr select
    left, right = dark_select.left, dark_select.right
    place(pixel, kit.via("Metal1", "Metal2"), DKR_X, ACTIVE_Y + 0.15)
    rectangle(pixel, METAL1, DKR_X - 0.145, ACTIVE_Y, left[1], ACTIVE_Y + 0.3)
    rectangle(pixel, METAL1, right[0], ACTIVE_Y, right[1], DK_Y + 0.1)
    rectangle(pixel, METAL1, right[0], DK_Y - 0.1, PLATE_STACK_X, DK_Y + 0.1)
    stack(kit, pixel, "Metal1", "Metal5", PLATE_STACK_X, DK_Y)
    rectangle(pixel, METAL5, PLATE_STACK_X - 0.2, DK_Y - 0.2, CDK_X, DK_Y + 0.2)
    draw_compensation_plates(kit, pixel, "Metal3")

    # col from the select and reset joint
    col_join = (select.right[1] + reset.left[0]) / 2
    if abs(col_join - COL_X) > 0.05:
        raise RuntimeError(f"the col track at {COL_X} um misses the select and reset joint at {col_join:.2f} um")
    place(pixel, kit.via("Metal1", "Metal2"), COL_X, JOIN_Y)

    # x from the reset and feedback joint up to the top plate
    x_join = (reset.right[1] + feedback.left[0]) / 2
    place(pixel, kit.via("Metal1", "Metal2"), x_join, JOIN_Y)
    rectangle(pixel, METAL2, x_join - 0.145, JOIN_Y - 0.1, TOP_STACK_X + 0.145, JOIN_Y + 0.1)

    # x on Metal3 from the joint to the Cdk top plate's stack, over the tracks
    # The lane runs between dk's stack below and col's plate stack above.
    place(pixel, kit.via("Metal2", "Metal3"), x_join, JOIN_Y)
    rectangle(pixel, METAL3, x_join - 0.2, JOIN_Y - 0.15, x_join + 0.2, X_LANE_Y + 0.15)
    rectangle(pixel, METAL3, PLATE_STACK_X - 0.2, X_LANE_Y - 0.15, x_join + 0.2, X_LANE_Y + 0.15)
    rectangle(pixel, METAL3, PLATE_STACK_X - 0.2, X_LANE_Y - 0.15, PLATE_STACK_X + 0.2, PIX_Y + 0.2)
    draw_cdk_shield(kit, pixel)
    rectangle(pixel, METAL2, TOP_STACK_X - 0.145, JOIN_Y - 0.1, TOP_STACK_X + 0.145, TOP_STACK_Y)
    draw_plates(kit, pixel)
    return pixel, pix


def draw_plates(kit, cell):
    # Take the top plate down at its right edge, level with the plate. A tab below the plate would reach past the
    # shield toward the next pixel's plate.
    stack(kit, cell, "Metal2", "TopMetal1", TOP_STACK_X, TOP_STACK_Y)
    half = TOP_METAL1_WIDTH / 2
    rectangle(cell, TOP_METAL1, MIM_X + MIM_SIZE - 0.5, TOP_STACK_Y - half, TOP_STACK_X, TOP_STACK_Y + half)

    # bottom plate on col
    stack(kit, cell, "Metal2", "Metal5", COL_X, COL_STACK_Y)
    rectangle(cell, METAL5, COL_X - 0.31, COL_STACK_Y - 0.31, MIM_X - 0.5, COL_STACK_Y + 0.31)

    # Shield the plate with a TopMetal1 strip on col above it. Every pixel and dummy carries the strip above its own
    # plate, so every top plate lies between two strips.
    plate_top = MIM_Y + MIM_SIZE + 0.6
    rectangle(cell, METAL5, MIM_X - 0.6, plate_top - 0.1, MIM_X + MIM_SIZE + 0.6, SHIELD_Y + half)
    rectangle(cell, TOP_METAL1, SHIELD_LEFT, SHIELD_Y - half, SHIELD_RIGHT, SHIELD_Y + half)
    for x in (MIM_X + 0.5, MIM_X + MIM_SIZE / 2, MIM_X + MIM_SIZE - 0.5):
        rectangle(cell, TOP_VIA1, x - 0.21, SHIELD_Y - 0.21, x + 0.21, SHIELD_Y + 0.21)

    place(cell, kit.pcell("cmim", w=f"{MIM_SIZE}u", l=f"{MIM_SIZE}u"), MIM_X, MIM_Y)

    # Block the kit's fill over one pitch around the plate. The blocks of neighbouring rows abut, so no fill tile
    # lands over or under any Cfb, and every Cfb sees the same metal.
    centre_y = MIM_Y + MIM_SIZE / 2
    block_fill(cell, MIM_X - 1.0, centre_y - PITCH / 2, SHIELD_RIGHT, centre_y + PITCH / 2)


def draw_cdk_shield(kit, cell):
    # Run a vssa strap on TopMetal1 between neighbouring Cdk, so that no x sees the next pixel's floating x. Without
    # it each Cdk coupled 0.12 fF to the next one, whose x follows col, and the end pixels, with one such neighbour,
    # read 0.4% more gain than the inner ones.
    y = CDK_Y + CDK_SIZE + (PITCH - CDK_SIZE) / 2
    half = TOP_METAL1_WIDTH / 2
    stack(kit, cell, "Metal2", "TopMetal1", VSSA_X, y)
    rectangle(cell, TOP_METAL1, PLATE_STACK_X - 1.0, y - half, VSSA_X + half, y + half)


def draw_compensation_plates(kit, cell, bottom):
    # Take the top plate out to the left on TopMetal1, level with the plate, as for Cfb.
    stack(kit, cell, bottom, "TopMetal1", PLATE_STACK_X, PIX_Y)
    half = TOP_METAL1_WIDTH / 2
    rectangle(cell, TOP_METAL1, PLATE_STACK_X, PIX_Y - half, CDK_X + 0.6, PIX_Y + half)
    place(cell, kit.pcell("cmim", w=f"{CDK_SIZE}u", l=f"{CDK_SIZE}u"), CDK_X, CDK_Y)

    # Block the kit's fill over one pitch around Cdk, abutting the blocks of the neighbouring rows.
    # The block starts right of the dkr select's gate contact, because Magic leaves a poly contact under
    # GatPoly's nofill datatype unconnected.
    centre_y = CDK_Y + CDK_SIZE / 2
    block_fill(cell, PLATE_STACK_X - 0.7, centre_y - PITCH / 2, CDK_X + CDK_SIZE + 1.0, centre_y + PITCH / 2)


def draw_dummy(kit):
    # Tie both plates of the dummy Cfb to col, through the top plate's stack and a Metal5 bridge to the bottom plate.
    # The dummies give the end pixels the same neighbouring plates and col shields as the inner pixels, so that
    # every Cfb carries the same wiring.
    dummy = kit.layout.create_cell("dummy")
    draw_plates(kit, dummy)
    rectangle(dummy, METAL5, MIM_X + MIM_SIZE, TOP_STACK_Y - 0.2, TOP_STACK_X + 0.2, TOP_STACK_Y + 0.2)

    # Tie both plates of the dummy Cdk to vssa, so that the end Cdk see a plate beyond them and no part of dk or
    # dkr comes near col.
    draw_compensation_plates(kit, dummy, "Metal5")
    rectangle(dummy, METAL5, PLATE_STACK_X - 0.2, PIX_Y - 0.2, CDK_X, PIX_Y + 0.2)
    rectangle(dummy, METAL5, CDK_X + CDK_SIZE, DK_Y - 0.2, VSSA_X + 0.2, DK_Y + 0.2)
    stack(kit, dummy, "Metal2", "Metal5", VSSA_X, DK_Y)
    draw_cdk_shield(kit, dummy)
    return dummy


def draw_load(kit, top):
    # source 2/4 um and cascode 2/1 um in one well, the cascode's drain under the column track
    cascode_x = COL_X - 1.53
    source = Transistor(kit, top, "pmosHV", "2u", "4u", cascode_x - 0.6 - 4.68, LOAD_Y)
    cascode = Transistor(kit, top, "pmosHV", "2u", "1u", cascode_x, LOAD_Y)
    drain = (cascode.right[0] + cascode.right[1]) / 2
    if abs(drain - COL_X) > 0.01:
        raise RuntimeError(f"the col track at {COL_X} um misses the load cascode's drain at {drain:.2f} um")
    tap = kit.pcell("ntap1", w="1u", l="0.78u")
    tap_x = source.x - 1.5
    place(top, tap, tap_x, LOAD_Y + 0.6)

    # well, implant and thick oxide over both
    rectangle(top, P_IMPLANT, source.x - 0.18, LOAD_Y - 0.4, cascode.right[1] + 0.25, LOAD_Y + 2.4)
    rectangle(top, NWELL, tap_x - 0.7, LOAD_Y - 1.3, cascode.right[1] + 0.8, LOAD_Y + 2.7)
    rectangle(top, THICK_OXIDE, tap_x - 0.7, LOAD_Y - 1.3, cascode.right[1] + 0.8, LOAD_Y + 2.7)

    # vdda, nl and col
    rectangle(top, METAL1, tap_x + 0.08, LOAD_Y + 0.69, source.left[1], LOAD_Y + 1.29)
    join(top, source.right, cascode.left, LOAD_Y, LOAD_Y + 2.0)
    place(top, kit.via("Metal1", "Metal2"), COL_X, LOAD_Y + 1.0)

    # gates
    vbp = source.gate_contact(kit, top, LOAD_Y - 0.75)
    vcp = cascode.gate_contact(kit, top, LOAD_Y - 0.75)
    for x in (vbp, vcp):
        rectangle(top, METAL1, x - 0.2, LOAD_Y - 0.95, x + 0.2, LOAD_Y - 0.55)
    label(top, METAL1_TEXT, "vdda", tap_x + 0.5, LOAD_Y + 0.99)
    label(top, METAL1_TEXT, "vbp", vbp, LOAD_Y - 0.75)
    label(top, METAL1_TEXT, "vcp", vcp, LOAD_Y - 0.75)


def draw_column():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("column")

    # pixels on a fixed pitch, one orientation
    pixel, pix_x = draw_pixel(kit)
    dummy = draw_dummy(kit)
    select_via = kit.via("Metal1", "Metal2")
    for row in range(ROWS):
        y = row * PITCH
        place(top, pixel, 0, y)
        place(top, select_via, SELECT_X[row], y + SELECT_Y)
        label(top, METAL1_TEXT, f"pix{row}", pix_x, y + PIX_Y)
    place(top, dummy, 0, -PITCH)
    place(top, dummy, 0, ROWS * PITCH)

    # full-height tracks
    tracks = [(f"sel{row}", x, TRACK_WIDTH) for row, x in enumerate(SELECT_X)]
    tracks += [("vcn", VCN_X, TRACK_WIDTH), ("rst", RST_X, TRACK_WIDTH),
               ("vssa", VSSA_X, VSSA_WIDTH), ("col", COL_X, COL_WIDTH), ("dkr", DKR_X, TRACK_WIDTH)]
    for name, x, width in tracks:
        rectangle(top, METAL2, x - width / 2, BOTTOM, x + width / 2, TOP)
        label(top, METAL2_TEXT, name, x, BOTTOM + 0.3)

    draw_load(kit, top)
    return layout


def main():
    print("column: drawing 16 pixels and the shared load")
    layout = draw_column()
    write(layout, OUTPUT, "column")


if __name__ == "__main__":
    main()
