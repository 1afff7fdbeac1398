#!/usr/bin/env python3
# Fractia comparator layout

import pya

import kit
from kit import label, place, rectangle, write

OUTPUT = "build/comparator.gds"

# layers
ACTIVE = (1, 0)
GATE_POLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# Metal2 tracks between the rows, Metal3 risers between the tracks
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.4
TRACK_WIDTH = 0.2
STUB_WIDTH = 0.2
VIA_PAD = 0.29
MIN_TRACK = 0.8
RISER_WIDTH = 0.3

# rows
GAP = 0.6
TAP_GAP = 0.8
CONTACT_OFFSET = 0.75
GATE_CLEARANCE = 1.0
CENTRE = 25.0

# Split every matched device into equal units, which the schematic carries one instance each.
PAIR = ("pmosHV", "7.5u", "2u")
DIODE = ("nmosHV", "1u", "6u")
CROSS = ("nmosHV", "0.7u", "6u")
MIRROR = ("nmosHV", "1u", "4u")

# risers of d1 and d2, either side of the common axis
RISER_SPREAD = 1.5


def layer_box(cell, layer):
    box = pya.DBox()
    for shape in cell.shapes(cell.layout().layer(*layer)).each():
        box += shape.dbbox()
    return box


class Kit(kit.Kit):

    def device(self, item):
        if item[0] == "ntap1":
            return self.pcell("ntap1", w="1u", l="0.78u")
        if item[0] == "ptap1":
            return self.pcell("ptap1", w="0.78u", l="0.78u")
        return self.pcell(item[0], w=item[1], l=item[2], ng=1)


class Channel:
    # Tracks are listed from the top down and serve the row "above", the row "below" or "both". A track that serves
    # one row keeps the other row's stubs from crossing its own, and draw() stops if any two stubs meet.
    def __init__(self, bottom, tracks):
        self.bottom = bottom
        self.top = bottom + 2 * TRACK_MARGIN + (len(tracks) - 1) * TRACK_PITCH
        self.y = {}
        self.xs = {}
        self.stubs = []
        self.ties = []
        self.vias = {}
        for index, key in enumerate(tracks):
            if key in self.y:
                raise RuntimeError(f"track {key} is listed twice")
            self.y[key] = self.top - TRACK_MARGIN - index * TRACK_PITCH
            self.xs[key] = []

    def key(self, net, side):
        for key in ((net, side), (net, "both")):
            if key in self.y:
                return key
        raise RuntimeError(f"no track for {net} serving the row {side}")

    def track(self, net, side):
        return self.y[self.key(net, side)]

    def connect(self, kit, cell, net, side, x, start):
        key = self.key(net, side)
        y = self.y[key]
        low, high = sorted((start, y))

        # A short stub takes the width of the via pad to avoid notches between the pads at its ends.
        width = VIA_PAD if high - low < 0.6 else STUB_WIDTH
        rectangle(cell, METAL1, x - width / 2, low, x + width / 2, high)

        # Share a via with a stub close by, since two overlapping cuts are no legal via.
        near = [other for other in self.vias.get(key, []) if abs(other - x) < 0.5]
        if near:
            rectangle(cell, METAL1, min(x, near[0]) - 0.1, y - 0.105, max(x, near[0]) + 0.1, y + 0.105)
        else:
            place(cell, kit.via("Metal1", "Metal2"), x, y)
            self.vias.setdefault(key, []).append(x)
        self.xs[key].append(x)
        self.stubs.append((net, x, low, high))

    def add(self, net, side, x):
        key = self.key(net, side)
        self.xs[key].append(x)
        return self.y[key]

    def tie(self, kit, cell, net, side, x):
        # A substrate tie centred on a track, joined to it by one via, where no stub of another net passes.
        tap = kit.device(("ptap1", net))
        active = layer_box(tap, ACTIVE)
        y = self.add(net, side, x)
        place(cell, tap, x - active.center().x, y - active.center().y)
        place(cell, kit.via("Metal1", "Metal2"), x, y)
        metal = layer_box(tap, METAL1)
        self.ties.append((net, x, y - metal.height() / 2, y + metal.height() / 2, metal.width() / 2))

    def balance(self, nets, side):
        # Give matched tracks one common length.
        keys = [self.key(net, side) for net in nets]
        xs = [x for key in keys for x in self.xs[key]]
        for key in keys:
            self.xs[key] += [min(xs), max(xs)]

    def check(self):
        for index, (net, x, low, high) in enumerate(self.stubs):
            for other, other_x, other_low, other_high in self.stubs[index + 1:]:
                apart = abs(x - other_x) >= 0.43 or low > other_high + 0.4 or other_low > high + 0.4
                if net != other and not apart:
                    raise RuntimeError(f"stubs of {net} and {other} meet at x = {x:.2f} and {other_x:.2f} um, "
                                       f"y = {max(low, other_low):.2f} um")
        for net, x, low, high, half in self.ties:
            for other, other_x, other_low, other_high in self.stubs:
                apart = abs(x - other_x) >= half + 0.4 or low > other_high + 0.4 or other_low > high + 0.4
                if net != other and not apart:
                    raise RuntimeError(f"the {net} tie at x = {x:.2f} um meets a stub of {other} at x = {other_x:.2f} um")

    def draw(self, cell):
        self.check()
        for key, xs in self.xs.items():
            if not xs:
                raise RuntimeError(f"track {key} connects nothing")
            y = self.y[key]
            left, right = min(xs) - 0.2, max(xs) + 0.2
            if right - left < MIN_TRACK:
                left, right = (left + right - MIN_TRACK) / 2, (left + right + MIN_TRACK) / 2
            rectangle(cell, METAL2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


def width_of(kit, item):
    return layer_box(kit.device(item), ACTIVE).width()


def in_sequence(kit, items, start):
    # Place items left to right from start, taps a little further out.
    placed = []
    x = start
    for item in items:
        if "tap" in item[0]:
            x += TAP_GAP - GAP
            placed.append((item, x))
            x += width_of(kit, item) + TAP_GAP
        else:
            placed.append((item, x))
            x += width_of(kit, item) + GAP
    return placed


def centred(kit, items, first, last):
    # Centre items first to last on the common axis.
    placed = in_sequence(kit, items, 0.0)
    left = placed[first][1]
    right = placed[last][1] + width_of(kit, items[last])
    shift = CENTRE - (left + right) / 2
    return [(item, x + shift) for item, x in placed]


class Row:
    # Devices side by side with their source and drain strips flush on one edge. Facing "down" sends the strips
    # into the channel below and the gates into the channel above. Every unit is placed by translation, so all
    # units of a matched group have one orientation. A gate contact sits offset along its gate, so that two rows
    # can share the tracks between them.
    def __init__(self, kit, cell, facing, base, placed, offset=0.0):
        self.kit = kit
        self.cell = cell
        self.facing = facing
        self.offset = offset
        self.pending = []
        self.pmos = pya.DBox()
        self.taps = []
        self.tap_x = []
        self.units = {}
        heights = [layer_box(kit.device(item), ACTIVE).height() for item, _ in placed if "tap" not in item[0]]
        if facing == "down":
            self.edge = base
        else:
            self.edge = base + GATE_CLEARANCE + CONTACT_OFFSET + max(heights)
        for item, x in placed:
            if "tap" in item[0]:
                self.add_tap(item, x)
            else:
                self.add(item, x)
        contacts = [y for kind, _, _, y in self.pending if kind == "gate"]
        if facing == "down":
            self.far = max(contacts) + GATE_CLEARANCE - CONTACT_OFFSET
        else:
            self.far = min(contacts) - (GATE_CLEARANCE - CONTACT_OFFSET)

    def add(self, item, x):
        model, _, _, source, gate, drain, name = item[:7]
        near = "near" in item[7:]
        device = self.kit.device(item)
        active = layer_box(device, ACTIVE)
        poly = layer_box(device, GATE_POLY)
        y = self.edge if self.facing == "down" else self.edge - active.height()
        place(self.cell, device, x, y)
        strips = sorted((shape.dbbox() for shape in device.shapes(device.layout().layer(*METAL1)).each()),
                        key=lambda box: box.left)
        end = y if self.facing == "down" else y + active.height()
        self.pending.append(("sd", source, x + strips[0].center().x, end))
        self.pending.append(("sd", drain, x + strips[-1].center().x, end))

        # Extend the gate to a contact beyond its far end, or between its own strips where it is "near".
        if (self.facing == "down") != near:
            contact = y + active.height() + CONTACT_OFFSET
            rectangle(self.cell, GATE_POLY, x + poly.left, y + poly.top - 0.01, x + poly.right, contact + 0.15)
        else:
            contact = y - CONTACT_OFFSET
            rectangle(self.cell, GATE_POLY, x + poly.left, contact - 0.15, x + poly.right, y + poly.bottom + 0.01)
        room = 0.0 if near else max(0.0, poly.width() / 2 - 0.15)
        centre = x + poly.center().x + max(-room, min(room, self.offset))
        place(self.cell, self.kit.via("GatPoly", "Metal1"), centre, contact)
        self.pending.append(("sd" if near else "gate", gate, centre, contact))

        box = pya.DBox(x, y, x + active.width(), y + active.height())
        if model == "pmosHV":
            self.pmos += box
        self.units.setdefault(name, []).append(box)

    def add_tap(self, item, x):
        tap = self.kit.device(item)
        active = layer_box(tap, ACTIVE)
        metal = layer_box(tap, METAL1)
        y = self.edge if self.facing == "down" else self.edge - active.height()
        place(self.cell, tap, x, y)
        start = y + metal.bottom if self.facing == "down" else y + metal.top
        self.pending.append(("sd", item[1], x + metal.center().x, start))
        self.taps.append(pya.DBox(x, y, x + active.width(), y + active.height()))
        self.tap_x.append(x + metal.center().x)

    def wire(self, kind, channel):
        side = "above" if (kind == "sd") == (self.facing == "down") else "below"
        for item_kind, net, x, start in self.pending:
            if item_kind == kind:
                channel.connect(self.kit, self.cell, net, side, x, start)

    def well(self):
        # One implant over the pMOS, one well over them, their taps and their gate contacts
        pmos = self.pmos
        rectangle(self.cell, P_IMPLANT, pmos.left - 0.18, pmos.bottom - 0.4, pmos.right + 0.18, pmos.top + 0.4)
        box = pya.DBox(pmos)
        for tap in self.taps:
            box += tap
        contacts = [y for kind, _, _, y in self.pending if kind == "gate"]
        low = min([box.bottom - 0.62] + [y - 0.45 for y in contacts])
        high = max([box.top + 0.62] + [y + 0.45 for y in contacts])
        rectangle(self.cell, NWELL, box.left - 0.62, low, box.right + 0.62, high)


def riser(kit, cell, net, x, stops):
    # Join the tracks of one net with a Metal3 riser.
    ys = []
    for channel, side in stops:
        y = channel.add(net, side, x)
        place(cell, kit.via("Metal2", "Metal3"), x, y)
        ys.append(y)
    rectangle(cell, METAL3, x - RISER_WIDTH / 2, min(ys) - 0.1, x + RISER_WIDTH / 2, max(ys) + 0.1)


def matched(order, units, tap, dummy):
    items = [tap, (*dummy, "dummy")]
    items += [(*units[name], name) for name in order]
    return items + [(*dummy, "dummy"), tap]


def check_centroid(rows, groups):
    # Stop unless the units of every matched device share one centroid.
    for group in groups:
        centres = []
        for name in group:
            boxes = [box for row in rows for box in row.units[name]]
            x = sum(box.center().x for box in boxes) / len(boxes)
            y = sum(box.center().y for box in boxes) / len(boxes)
            centres.append((round(x, 3), round(y, 3)))
        if len(set(centres)) != 1:
            raise RuntimeError(f"{group} are not common-centroid: {centres}")


def draw_comparator():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("comparator")
    ptap = ("ptap1", "vssa")
    ntap = ("ntap1", "vdda")

    # second-stage mirror ABBA with dummies, then its cascodes, the threshold stage and the NOR
    mirror_units = {"ma": (*MIRROR, "vssa", "d1", "ca"), "mb": (*MIRROR, "vssa", "d2", "cb")}
    items = matched(["ma", "mb", "mb", "ma"], mirror_units, ptap, (*MIRROR, "vssa", "vssa", "vssa"))
    items[-1:-1] = [("nmosHV", "4u", "0.5u", "ca", "vbn", "pm", "xca"),
                    ("nmosHV", "4u", "0.5u", "cb", "vbn", "o2", "xcb"),
                    ("nmosHV", "1.2u", "0.5u", "vssa", "o2", "o3", "xdt", "near"),
                    ("nmosHV", "1u", "0.45u", "vssa", "o3", "out", "xnn1"),
                    ("nmosHV", "1u", "0.45u", "vssa", "pd", "out", "xnn2")]
    mirror_placed = centred(kit, items, 1, 6)

    # pMOS under the output stage, the tail under the common axis
    # o2 is the slow node of the comparator, so Xpo sits under Xcb and o2 is one short track between them.
    xcb, xcb_x = [(item, x) for item, x in mirror_placed if item[6:7] == ("xcb",)][0]
    xcb_drain = xcb_x + width_of(kit, xcb) - 0.15
    xpo = ("pmosHV", "2u", "2u", "vdda", "pm", "o2", "xpo")
    xpo_x = xcb_drain - width_of(kit, xpo) + 0.15
    xpd = ("pmosHV", "2u", "2u", "vdda", "pm", "pm", "xpd")
    supply_items = [("pmosHV", "0.5u", "1u", "vdda", "vbp", "o3", "xdl"),
                    ("pmosHV", "2u", "0.45u", "vdda", "pd", "np", "xnp1"),
                    ("pmosHV", "2u", "0.45u", "np", "o3", "out", "xnp2"), ntap]
    tail_item = ("pmosHV", "4u", "1u", "vdda", "vbp", "tail", "xtail")
    tail_x = CENTRE - width_of(kit, tail_item) + 0.15
    supply_placed = (in_sequence(kit, [ntap], tail_x - 2 * TAP_GAP - 1.0) + [(tail_item, tail_x)]
                     + [(xpd, xpo_x - width_of(kit, xpd) - GAP), (xpo, xpo_x)]
                     + in_sequence(kit, supply_items, xpo_x + width_of(kit, xpo) + GAP))

    c5 = Channel(0.0, [(net, "above") for net in ("o3", "pd", "pm", "vbp")])
    supply = Row(kit, top, "up", c5.top, supply_placed)
    supply.wire("gate", c5)
    c4 = Channel(supply.edge, [("o2", "both"), ("ca", "above"), ("cb", "above"), ("vssa", "above"), ("pm", "both"),
                               ("o3", "both"), ("out", "both"), ("vdda", "below"), ("tail", "below"),
                               ("np", "below")])
    supply.wire("sd", c4)
    mirror = Row(kit, top, "down", c4.top, mirror_placed, offset=-1.0)
    mirror.wire("sd", c4)

    # first-stage loads in two rows, ABBA over BAAB, sharing their gate tracks
    c3 = Channel(mirror.far, [("d2", "above"), ("vssa", "above"), ("d1", "both"), ("vssa", "below"),
                              ("d2", "below"), ("vbn", "below"), ("o3", "below"), ("pd", "below")])
    mirror.wire("gate", c3)
    load_units = {"d1": (*DIODE, "vssa", "d1", "d1"), "d2": (*DIODE, "vssa", "d2", "d2"),
                  "x1": (*CROSS, "vssa", "d2", "d1"), "x2": (*CROSS, "vssa", "d1", "d2")}
    load_dummy = (*DIODE, "vssa", "vssa", "vssa")
    lower_items = matched(["x2", "d2", "d1", "x1"], load_units, ptap, load_dummy)
    lower_loads = Row(kit, top, "down", c3.top, centred(kit, lower_items, 1, 6), offset=1.5)
    lower_loads.wire("sd", c3)
    c2 = Channel(lower_loads.far, [("d1", "both"), ("vssa", "both"), ("d2", "both")])
    lower_loads.wire("gate", c2)
    upper_items = matched(["x1", "d1", "d2", "x2"], load_units, ptap, load_dummy)
    upper_loads = Row(kit, top, "up", c2.top, centred(kit, upper_items, 1, 6), offset=-1.5)
    upper_loads.wire("gate", c2)

    # The taps at the row ends leave the middle units of both load rows and of the mirror more than 20 um from a
    # substrate tie (LU.b), so one more tie sits on the common axis between the load rows, which keeps every
    # nMOS within 16 um of a tie and lies equally far from the two units of each matched pair.
    c2.tie(kit, top, "vssa", "both", CENTRE)
    check_centroid([upper_loads, lower_loads], [("d1", "d2", "x1", "x2")])
    check_centroid([mirror], [("ma", "mb")])

    # input pair ABBAABBA with dummies, in the tail's own well
    c1 = Channel(upper_loads.edge, [("d1", "above"), ("tail", "above"), ("d2", "both"), ("vssa", "below"),
                                    ("d1", "below")])
    upper_loads.wire("sd", c1)
    pair_units = {"inv": (*PAIR, "tail", "vin", "d1"), "inr": (*PAIR, "tail", "ramp", "d2")}
    pair_items = matched(["inv", "inr", "inr", "inv", "inv", "inr", "inr", "inv"], pair_units,
                         ("ntap1", "tail"), (*PAIR, "tail", "tail", "tail"))
    pair = Row(kit, top, "down", c1.top, centred(kit, pair_items, 1, 10))
    pair.wire("sd", c1)
    check_centroid([pair], [("inv", "inr")])
    c0 = Channel(pair.far, [(net, "below") for net in ("vin", "tail", "ramp")])
    pair.wire("gate", c0)
    pair.well()
    supply.well()

    # risers, matched ones mirrored about the common axis
    riser(kit, top, "tail", CENTRE, [(c0, "below"), (c1, "above"), (c4, "below")])
    riser(kit, top, "d1", CENTRE - RISER_SPREAD, [(c1, "above"), (c1, "below"), (c2, "both"), (c3, "both")])
    riser(kit, top, "d2", CENTRE + RISER_SPREAD, [(c1, "both"), (c2, "both"), (c3, "above"), (c3, "below")])
    for x in upper_loads.tap_x:
        riser(kit, top, "vssa", x, [(c1, "below"), (c2, "both"), (c3, "above"), (c3, "below"), (c4, "above")])
    units = {name: boxes[0] for row in (mirror, supply) for name, boxes in row.units.items()}
    riser(kit, top, "o3", units["xnp2"].right + 0.5, [(c3, "below"), (c4, "both"), (c5, "above")])
    riser(kit, top, "pd", units["xnp2"].right + 1.3, [(c3, "below"), (c5, "above")])
    riser(kit, top, "pm", units["xpd"].left - 0.5, [(c4, "both"), (c5, "above")])

    # tracks, matched ones at equal length
    c1.balance(["d1", "d2"], "above")
    c1.balance(["d1", "d2"], "below")
    c2.balance(["d1", "d2"], "both")
    c3.balance(["d1", "d2"], "above")
    c3.balance(["d1", "d2"], "below")
    c4.balance(["ca", "cb"], "above")
    for channel in (c0, c1, c2, c3, c4, c5):
        channel.draw(top)

    # thick oxide over every device
    box = top.dbbox()
    rectangle(top, THICK_OXIDE, box.left - 0.7, box.bottom - 0.7, box.right + 0.7, box.top + 0.7)

    # ports on their Metal2 tracks
    ports = [("ramp", c0, "below"), ("vin", c0, "below"), ("out", c4, "above"), ("pd", c5, "above"),
             ("vbn", c3, "below"), ("vbp", c5, "above"), ("vdda", c4, "below"), ("vssa", c4, "above")]
    for net, channel, side in ports:
        key = channel.key(net, side)
        label(top, METAL2_TEXT, net, min(channel.xs[key]), channel.y[key])
    return layout


def main():
    print("comparator: drawing the pair, the loads and the output stage")
    layout = draw_comparator()
    write(layout, OUTPUT, "comparator")


if __name__ == "__main__":
    main()
