import ota_ab
from draw import Canvas, Mos, Row, write

LANES = ["vss", "vdd", "vn", "vp", "m2d", "rs", "x", "y", "tailo", "no", "vcmo", "vcmoref", "nq", "vcmi", "vcmiref",
         "tailu", "tail", "nd", "vcmg"]
LANE_X = {net: 2.0 + index for index, net in enumerate(LANES)}
X0 = 25.0
FIELD_X = 24.0

# capacitors as (name, top plate, bottom plate, unit, columns, rows)
LARGE, MIDDLE, SMALL, DIVIDER = 39.36, 34.51, 31.49, 35.3
SHEET = [
    ("cg", "vcmg", "vss", LARGE, 10, 8),
    ("cio", "vcmi", "vss", SMALL, 10, 1),
    ("ci", "vcmiref", "vss", SMALL, 10, 1),
    ("co2", "vcmo", "vss", MIDDLE, 10, 2),
    ("cr2", "vcmoref", "vss", DIVIDER, 2, 1),
]
FIELD_WIDTH = 10 * (LARGE + 1.2) - 1.2


class Lanes:
    # the met1 lanes of this cell in the channel at its left edge, and met2 links out to its devices
    def __init__(self, c):
        self.c = c
        self.spans = {}
        self.links = []
        self.pins = {}

    def mark(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def link(self, net, y, right, low=None, high=None):
        # met2 from the lane of net (or the left edge for a port without a lane) to x = right
        low, high = (y - 0.15, y + 0.15) if low is None else (low, high)
        if net in LANE_X:
            x = LANE_X[net]
            self.c.box("met2", x - 0.16, low, right, high)
            self.c.via1_pad(x, y)
            self.mark(net, y)
        else:
            self.c.box("met2", 0, low, right, high)
            self.pins[net] = ("met2", 0, low, 1.2, high)
        self.links.append((low, high))

    def track(self, row, net):
        low, high = row.tracks[net]
        self.link(net, (low + high) / 2, row.last(net) + 0.2, low, high)

    def gate(self, row, side, net):
        x, y = row.gate_pad(side)
        self.link(net, y, x + 0.16)

    def free(self, y, step=0.7):
        # nearest y from y upwards that no met2 link comes within 0.5 um of
        while any(low - 0.5 < y < high + 0.5 for low, high in self.links):
            y += step
        return y

    def drop(self, net, metal, y):
        # a via stack from metal down to the lane of net, at a height that no link crosses
        x = LANE_X[net]
        y = self.free(y)
        self.c.via("met1", metal, x, y)
        self.c.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.links.append((y - 0.4, y + 0.4))
        self.mark(net, y)
        return y

    def port(self, net, y):
        y = self.free(y)
        self.c.box("met2", 0, y - 0.15, LANE_X[net] + 0.16, y + 0.15)
        self.c.via1_pad(LANE_X[net], y)
        self.mark(net, y)
        self.links.append((y - 0.15, y + 0.15))
        self.pins[net] = ("met2", 0, y - 0.15, 1.2, y + 0.15)

    def finish(self):
        for net, (low, high) in self.spans.items():
            x = LANE_X[net]
            self.c.box("met1", x - 0.2, low - 0.2, x + 0.2, high + 0.2)


def nmos_row(c, r, x0, y0, width, length, strips, gates, lvt, bus=True, tracks=None, over=False):
    row = Row(c, x0, y0, width, length, strips, gates, "n", bus=("vss", "bottom") if bus else None, tracks=tracks)
    if lvt:
        c.box("lvtn", row.x1 - 0.18, y0 - 0.18, row.x2 + 0.18, y0 + width + 0.18)
    sides = {side for _, side in gates}
    if bus:
        c.tap(row.x1, row.bus[1] + 0.05, row.x2, row.bus[3] - 0.05, "p", inset=(0.12, 0.06))
        r.link("vss", (row.bus[1] + row.bus[3]) / 2, row.bus[0] + 0.4)
        r.c.via1_pad(row.bus[0] + 0.3, (row.bus[1] + row.bus[3]) / 2)
    else:
        below = y0 - (1.45 if "bottom" in sides else 0.9)
        substrate_tap(c, r, row.x1, below, row.x2)
    if over:
        substrate_tap(c, r, row.x1, y0 + width + 1.05, row.x2)
    for net in tracks or {}:
        r.track(row, net)
    return row


def substrate_tap(c, r, x0, y0, x1, kind="p", net="vss"):
    c.tap(x0, y0, x1, y0 + 0.4, kind, inset=(0.12, 0.06))
    r.link(net, y0 + 0.2, x0 + 0.5)
    c.via1_pad(x0 + 0.3, y0 + 0.2)


def pmos_row(c, r, x0, y0, width, length, strips, gates, bus=True, tracks=None, body="vdd"):
    row = Row(c, x0, y0, width, length, strips, gates, "p", bus=("vdd", "top") if bus else None, tracks=tracks)
    if bus:
        c.tap(row.x1, row.bus[1] + 0.05, row.x2, row.bus[3] - 0.05, "n", inset=(0.12, 0.06))
        r.link("vdd", (row.bus[1] + row.bus[3]) / 2, row.bus[0] + 0.4)
        c.via1_pad(row.bus[0] + 0.3, (row.bus[1] + row.bus[3]) / 2)
    else:
        substrate_tap(c, r, row.x1, y0 + width + 1.05, row.x2, "n", body)
    for net in tracks or {}:
        r.track(row, net)
    return row


def small(c, r, x, y, width, length, channel, lvt, source, drain, gate):
    # one finger, source down to its own tap below the gate strap
    device = Mos(c, x, y, width, length, 1, channel, lvt=lvt, strap="below")
    tap_y = y - 1.7
    c.tap(x - 0.3, tap_y, device.right + 0.3, tap_y + 0.4, "p" if channel == "n" else "n", inset=(0.12, 0.06))
    box = device.metal[0]
    c.box("met1", box[0], tap_y, box[2], box[3])
    c.via1_pad(x, tap_y + 0.2)
    r.link(source, tap_y + 0.2, x + 0.16)
    gx, gy = device.gate("left", "met2")
    r.link(gate, gy, gx + 0.16)
    dy = y + width / 2
    device.tie(1, "met2", dy)
    r.link(drain, dy, device.centre(1) + 0.16)
    return device


def divider(c, r, x, y, length, nodes, pitch=1.5, width=0.5):
    # one serpentine: bars joined head to head, a dummy bar tied to vss at each end
    bars = len(nodes) - 1
    right = x + 2.08 + length + 2.08
    heads = (x + 1.08, right - 1.08)
    for index in range(-1, bars + 1):
        ota_ab.resistor(c, x, y + (index + 1) * pitch, width, length)
    top = y + (bars + 1) * pitch + width
    for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        c.box(layer, x - grow, y - grow, right + grow, top + grow)
    middle = [y + (index + 1) * pitch + width / 2 for index in range(-1, bars + 1)]
    for index in range(bars - 1):
        side = heads[1] if index % 2 == 0 else heads[0]
        c.box("met1", side - 0.2, middle[index + 1], side + 0.2, middle[index + 2])
    for index in (0, bars + 1):
        for head in heads:
            c.via1_pad(head, middle[index])
        r.link("vss", middle[index], heads[1] + 0.16)
    for index, net in enumerate(nodes):
        if net.startswith("r") and net not in LANE_X:
            continue
        # node k sits at the end of bar k - 1 and the start of bar k
        bar = index if index < bars else bars - 1
        if index == 0:
            head = heads[0]
        elif index == bars:
            head = heads[0] if (bars - 1) % 2 else heads[1]
        else:
            head = heads[1] if (index - 1) % 2 == 0 else heads[0]
        c.via1_pad(head, middle[bar + 1])
        r.link(net, middle[bar + 1], head + 0.16)
    return y + (bars + 2) * pitch


def top_plate(c, r, net, x, strips):
    # strips joined at their left end, then out to the lane on met4
    first, last = strips[0], strips[-1]
    c.box("met4", x + 0.2, first[1], x + 0.8, last[3])
    y = (first[1] + first[3]) / 2
    c.box("met4", LANE_X[net] - 0.3, first[1], x + 0.8, first[3])
    dropped = r.drop(net, "met4", y)
    c.box("met4", LANE_X[net] - 0.3, min(y, dropped) - 0.3, LANE_X[net] + 0.3, max(y, dropped) + 0.3)


def bottom_plate(c, r, net, plate, y):
    dropped = r.drop(net, "met3", y)
    c.box("met3", LANE_X[net] - 0.3, dropped - 0.3, plate[0] + 0.5, dropped + 0.3)


def build(layout):
    c = Canvas(layout, "bias")
    r = Lanes(c)

    # dividers and the degeneration resistor, in the substrate below the devices
    y = 3.0
    y = divider(c, r, X0, y, 120.0, ["vdd", "ro1", "ro2", "ro3", "ro4", "vcmoref", "ro6", "ro7", "ro8", "ro9", "vss"])
    y = divider(c, r, X0, y + 3.0, 60.0, ["vdd", "ri1", "ri2", "ri3", "ri4", "ri5", "ri6", "vcmiref", "ri8", "ri9",
                                            "vss"])
    rs_y = y + 3.0
    ota_ab.resistor(c, X0, rs_y, 1.0, 80.3)
    c.via1_pad(X0 + 1.08, rs_y + 0.25)
    r.link("rs", rs_y + 0.25, X0 + 1.24)
    c.via1_pad(X0 + 2.08 + 80.3 + 1.0, rs_y + 0.75)
    r.link("vss", rs_y + 0.75, X0 + 2.08 + 80.3 + 1.16)

    # sinks and the core mirror, common-centroid about m1 with the start-up sense ms2 beside it
    y = rs_y + 5.0
    drains = ["tailo", "ib1", "ib2", "tailo", "vn", "x", "tailo", "ib2", "ib1", "tailo"]
    strips = ["vss"] + [net for drain in drains for net in (drain, "vss")]
    mirror = nmos_row(c, r, X0, y, 5.0, 8.0, strips, [("vn", "top")] * 20, False,
                      tracks={"tailo": (0.3, 0.7), "ib1": (1.2, 1.6), "ib2": (2.1, 2.5), "vn": (3.0, 3.4),
                              "x": (3.9, 4.3)})
    r.gate(mirror, "top", "vn")
    centre = mirror.centres[10]

    # degenerated half, centred over m1
    y += 5.0 + 3.5
    pitch = 8.0 + 0.29
    left = centre - 0.145 - 3 * pitch
    half = nmos_row(c, r, left, y, 10.0, 8.0, ["rs", "m2d", "rs", "m2d", "rs"], [("vn", "top")] * 4, False, bus=False,
                    tracks={"rs": (0.5, 0.9), "m2d": (1.5, 1.9)})
    r.gate(half, "top", "vn")

    # cascode and the start-up pull-downs
    y += 10.0 + 3.5
    cascode = nmos_row(c, r, X0, y, 10.0, 1.0, ["m2d", "vp", "m2d", "vp", "m2d"], [("vn", "top")] * 4, True,
                       bus=False, tracks={"m2d": (0.5, 0.9), "vp": (1.5, 1.9)})
    r.gate(cascode, "top", "vn")
    y += 10.0 + 3.0
    small(c, r, X0 + 1.0, y, 1.0, 1.0, "n", False, "vss", "vp", "x")
    small(c, r, X0 + 10.0, y + 3.0, 0.42, 2.0, "n", False, "vss", "y", "x")

    # vcmi buffer load
    y += 3.42 + 4.0
    load = nmos_row(c, r, X0, y, 10.0, 8.0, ["vss", "nq", "vss", "vcmi", "vss"], [("nq", "top")] * 4, True,
                    tracks={"nq": (0.5, 0.9), "vcmi": (1.5, 1.9)})
    r.gate(load, "top", "nq")

    # vcmo pair, abba
    y += 10.0 + 4.0
    gates = [("vcmoref", "top")] * 2 + [("vcmo_fb", "bottom")] * 4 + [("vcmoref", "top")] * 2
    pair = nmos_row(c, r, X0, y, 10.0, 1.0, ["tailo", "no", "tailo", "vcmo", "tailo", "vcmo", "tailo", "no", "tailo"],
                    gates, True, bus=False, tracks={"tailo": (0.5, 0.9), "no": (1.5, 1.9), "vcmo": (2.5, 2.9)})
    r.gate(pair, "top", "vcmoref")
    r.gate(pair, "bottom", "vcmo_fb")

    # vcmg follower load
    y += 10.0 + 3.5
    strips = ["vss", "nd", "vss", "vcmg", "vss", "vcmg", "vss", "nd", "vss"]
    # a second tap above, because the far edge of a 15 um finger is out of reach of the one below
    follower = nmos_row(c, r, X0, y, 15.0, 8.0, strips, [("nd", "top")] * 8, True,
                        tracks={"nd": (0.5, 0.9), "vcmg": (1.5, 1.9)}, over=True)
    r.gate(follower, "top", "nd")

    # pmos on vdd: vcmo load, start-up pull-ups, then the tail mirrors with m3 and m4 at the middle
    y += 15.0 + 6.0
    well = y - 2.0
    vcmo_load = pmos_row(c, r, X0, y, 8.0, 8.0, ["vdd", "no", "vdd", "vcmo", "vdd"], [("no", "bottom")] * 4,
                         tracks={"no": (0.5, 0.9), "vcmo": (1.5, 1.9)})
    r.gate(vcmo_load, "bottom", "no")
    y += 8.0 + 3.3
    small(c, r, X0 + 1.0, y, 2.0, 4.0, "p", True, "vdd", "y", "vp")
    small(c, r, X0 + 12.0, y + 4.0, 0.42, 8.0, "p", False, "vdd", "x", "y")

    y += 4.42 + 3.0
    tails = []
    for drains in (["tail", "tailu", "tail", "tail", "tail", "tail", "tailu", "tail"],
                   ["tail", "tail", "tailu", "tail", "vn", "vp", "tail", "tailu", "tail", "tail"]):
        strips = ["vdd"] + [net for drain in drains for net in (drain, "vdd")]
        tracks = {"tail": (0.5, 0.9), "tailu": (1.5, 1.9)}
        if "vn" in drains:
            tracks.update({"vn": (2.5, 2.9), "vp": (3.5, 3.9)})
        row = pmos_row(c, r, X0, y, 8.0, 8.0, strips, [("vp", "bottom")] * (2 * len(drains)), tracks=tracks)
        r.gate(row, "bottom", "vp")
        tails.append(row)
        y += 8.0 + 3.5
    c.box("nwell", X0 - 1.0, well, max(row.x2 for row in tails) + 1.0, y - 2.0)

    # vcmi pair in its own well on tailu, abba
    y += 3.0
    gates = [("vcmiref", "top")] * 2 + [("vcmi_fb", "bottom")] * 4 + [("vcmiref", "top")] * 2
    vcmi_pair = pmos_row(c, r, X0, y, 10.0, 1.0, ["tailu", "nq", "tailu", "vcmi", "tailu", "vcmi", "tailu", "nq", "tailu"],
                         gates, bus=False, tracks={"tailu": (0.5, 0.9), "nq": (1.5, 1.9), "vcmi": (2.5, 2.9)},
                         body="tailu")
    r.gate(vcmi_pair, "top", "vcmiref")
    r.gate(vcmi_pair, "bottom", "vcmi_fb")
    c.box("nwell", X0 - 1.0, y - 1.5, vcmi_pair.x2 + 1.0, y + 10.0 + 2.0)

    # vcmg pair in its own well on tail, abba four times
    y += 10.0 + 6.0
    strips = ["tail"] + ["nd", "tail", "vcmg", "tail", "vcmg", "tail", "nd", "tail"] * 4
    gates = ([("vcmi", "top")] * 2 + [("vcmg_fb", "bottom")] * 4 + [("vcmi", "top")] * 2) * 4
    vcmg_pair = pmos_row(c, r, X0, y, 12.5, 1.0, strips, gates, bus=False,
                         tracks={"tail": (0.5, 0.9), "nd": (1.5, 1.9), "vcmg": (2.5, 2.9)}, body="tail")
    r.gate(vcmg_pair, "top", "vcmi")
    r.gate(vcmg_pair, "bottom", "vcmg_fb")
    c.box("nwell", X0 - 1.0, y - 1.5, vcmg_pair.x2 + 1.0, y + 12.5 + 2.0)
    devices_top = y + 12.5 + 2.5

    # decoupling over the devices
    # the arrays on vss share one met3 sheet that covers the devices and shields them, so every wire under it
    # stays on met1 and met2. the plates on other nets lie beyond the devices, where nothing couples to them.
    y = 2.0
    sheet_bottom = y
    for name, top, bottom, unit, columns, rows in SHEET:
        plate, strips = c.mim_array(FIELD_X, y, columns, rows, unit, 0.3)
        top_plate(c, r, top, FIELD_X, strips)
        y = plate[3] + 1.5
    sheet = c.box("met3", FIELD_X - 0.14, sheet_bottom - 0.14, FIELD_X + FIELD_WIDTH + 0.14, y - 1.5)
    bottom_plate(c, r, "vss", sheet, sheet_bottom + 10.0)

    # start-up capacitors and cr1 on plates of their own
    y += 1.5
    cy_plate, cy_strips = c.mim_array(FIELD_X, y, 1, 1, 10.0, 0.3)
    top_plate(c, r, "y", FIELD_X, cy_strips)
    bottom_plate(c, r, "vss", cy_plate, y + 5.0)
    cx_plate, cx_strips = c.mim_array(FIELD_X, y + 12.0, 1, 1, 10.0, 0.3)
    top_plate(c, r, "vdd", FIELD_X, cx_strips)
    bottom_plate(c, r, "x", cx_plate, y + 17.0)
    cr_x = FIELD_X + 12.0
    cr_plate, cr_strips = c.mim_array(cr_x, y, 2, 1, DIVIDER, DIVIDER - 0.9)
    top_plate(c, r, "vdd", cr_x, cr_strips)
    c.box("met3", FIELD_X + 10.5, y + 23.5, cr_x, y + 33.0)
    bottom_plate(c, r, "vcmoref", (FIELD_X + 10.5,), y + 25.0)
    y = cr_plate[3] + 1.5

    # co1 from vcmo to vdd
    co1_plate, co1_strips = c.mim_array(FIELD_X, y, 10, 2, MIDDLE, 0.3)
    top_plate(c, r, "vdd", FIELD_X, co1_strips)
    bottom_plate(c, r, "vcmo", co1_plate, y + 20.0)
    height = co1_plate[3] + 1.0

    # ports
    for net, at in (("vdd", devices_top), ("vss", devices_top + 2.0), ("vcmi", devices_top + 4.0),
                    ("vcmg", devices_top + 6.0), ("vcmo", devices_top + 8.0)):
        r.port(net, at)
    r.finish()
    for name, (metal, *box) in r.pins.items():
        c.pin(metal, name, *box)
    width = FIELD_X + FIELD_WIDTH + 1.0
    c.box("boundary", 0, 0, width, height)
    return c.cell


if __name__ == "__main__":
    write(build, "bias")
