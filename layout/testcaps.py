from draw import Canvas, Mos, write

UNIT = 15.66
GAP = 1.54
PITCH = UNIT + GAP
ENCLOSE = 0.14
BAND = 0.5
NEAR = 3.05
MIDDLE = NEAR + UNIT / 2
OUTER = NEAR + UNIT + GAP
MARGIN = 1.0
TOP = OUTER + UNIT + BAND
HALF = 36.6
LEFT = 56.0
COLUMNS = 22
BOUNDARY = 10
MISSING = 15

# Two rows of units about a horizontal axis, a ring of dummies around them. Below the axis the equal pair
# takes columns 1 to 10 as t01, t02, t01, ... and the gain pair columns 11 to 20 as t11, t12, ...; the row
# above is the mirror image with the two plates of each pair exchanged. Each pair is then common-centroid in
# both directions, and the whole cell, switches included, is drawn as two mirror halves, so that t01 and t02,
# and t11 and t12, see the same wiring.
SWAP = {"t01": "t02", "t02": "t01", "t11": "t12", "t12": "t11", "d1": "d2", "s1": "s2"}

# bottom-plate buses in the axis gap, one pair to a side: distance from the axis by pair and by the role of
# the unit (first or second of its column pattern)
BUS = {("equal", 0): 1.75, ("equal", 1): 2.35, ("gain", 0): 0.45, ("gain", 1): 1.05}


class Side:
    # one half of the cell; d is the distance from the axis, outward positive
    def __init__(self, canvas, sign):
        self.c, self.sign = canvas, sign

    def net(self, name):
        return name if self.sign > 0 else SWAP.get(name, name)

    def y(self, d):
        return HALF + self.sign * d

    def box(self, layer, x0, d0, x1, d1):
        return self.c.box(layer, x0, self.y(d0), x1, self.y(d1))

    def cuts(self, layer, x0, d0, x1, d1, margin=0.0):
        y0, y1 = sorted((self.y(d0), self.y(d1)))
        self.c.cuts(layer, x0, y0, x1, y1, margin)

    def via(self, low, high, x, d):
        self.c.via(low, high, x, self.y(d))

    def line(self, layer, points, width):
        self.c.line(layer, [(x, self.y(d)) for x, d in points], width)

    def mos(self, x, near, width, length, fingers, channel="n", lvt=False, strap="away", reach=(0.6, 0.6)):
        y = self.y(near) if self.sign > 0 else self.y(near) - width
        outward = (strap == "away") == (self.sign > 0)
        return Mos(self.c, x, y, width, length, fingers, channel, lvt, "above" if outward else "below", reach)

    def bus(self, device, columns, d0, d1):
        y0, y1 = sorted((self.y(d0), self.y(d1)))
        return device.bus(columns, y0, y1)

    def ring(self, x0, d0, x1, d1, kind, metal):
        y0, y1 = sorted((self.y(d0), self.y(d1)))
        sides = {"near": "b", "far": "t"} if self.sign > 0 else {"near": "t", "far": "b"}
        return self.c.ring(x0, y0, x1, y1, kind, sides="".join(sides[name] for name in metal))

    def pin(self, metal, name, x0, d0, x1, d1):
        y0, y1 = sorted((self.y(d0), self.y(d1)))
        self.c.pin(metal, name, x0, y0, x1, y1)


def column(index):
    return LEFT + index * PITCH


# capacitor array
def unit(side, left, near, band_near):
    side.box("capm", left, near, left + UNIT, near + UNIT)
    if band_near:
        side.box("met3", left - ENCLOSE, near - BAND, left + UNIT + ENCLOSE, near + UNIT + ENCLOSE)
    else:
        side.box("met3", left - ENCLOSE, near - ENCLOSE, left + UNIT + ENCLOSE, near + UNIT + BAND)


def top_plates(side, indices, left, right):
    for index in indices:
        x = column(index)
        side.cuts("via3", x + 0.3, MIDDLE - 0.2, x + UNIT - 0.3, MIDDLE + 0.2)
    side.box("met4", left, MIDDLE - 0.3, right, MIDDLE + 0.3)


# the first bus of each pair ends where it joins the second bus of the other side, under the ring; the
# second continues to its turn-up
JOIN = {"equal": (3.0, 4.5), "gain": (6.0, 7.5)}
TURN = {"equal": 2.8, "gain": 2.0}


def array(c, sides):
    c0_left, c1_link, c1_drop = LEFT - 5.0, column(BOUNDARY) + UNIT + GAP / 2, LEFT - 3.8
    sheet_left, sheet_right = LEFT - MARGIN, column(COLUMNS - 1) + UNIT + MARGIN
    for side in sides:
        missing = MISSING if side.sign > 0 else None
        for index in range(COLUMNS):
            unit(side, column(index), NEAR, True)
            unit(side, column(index), OUTER, False)

        # dummy ring on one vss sheet, each top plate tied down to it
        ring_middle = OUTER + UNIT / 2
        side.box("met3", sheet_left, OUTER - ENCLOSE, sheet_right, TOP)
        side.box("met4", column(0) + 0.2, ring_middle - 0.3, column(COLUMNS - 1) + UNIT - 0.2, ring_middle + 0.3)
        for index in range(COLUMNS):
            x = column(index)
            side.cuts("via3", x + 0.3, ring_middle - 0.2, x + UNIT - 0.3, ring_middle + 0.2)
            if index < COLUMNS - 1:
                side.cuts("via3", x + UNIT + 0.3, ring_middle - 0.2, x + PITCH - 0.3, ring_middle + 0.2)
        tie = NEAR + 2.0
        for x, cut, outside in ((column(0), column(0) - 0.45, sheet_left + 0.1),
                                (column(COLUMNS - 1), column(COLUMNS - 1) + UNIT + 0.45, sheet_right - 0.1)):
            side.cuts("via3", x + 0.3, tie - 0.2, x + UNIT - 0.3, tie + 0.2)
            side.box("via3", cut - 0.1, tie - 0.1, cut + 0.1, tie + 0.1)
            side.box("met4", min(outside, x + 0.2), tie - 0.3, max(outside, x + UNIT - 0.2), tie + 0.3)

        # the one free slot of the gain pair holds a dummy, tied to the ring beyond it
        if missing:
            x = column(missing)
            side.box("met3", x + UNIT / 2 - 1.0, NEAR + UNIT, x + UNIT / 2 + 1.0, OUTER)
            side.cuts("via3", x + 0.3, NEAR + UNIT - 0.9, x + UNIT - 0.3, NEAR + UNIT - 0.5)
            side.box("met4", x + 0.2, NEAR + UNIT - 1.0, x + UNIT - 0.2, NEAR + UNIT - 0.4)
            side.box("met4", x + UNIT / 2 - 0.3, NEAR + UNIT - 1.0, x + UNIT / 2 + 0.3, ring_middle)

        # top plates: c0 leaves at the left end, c1 joins at the boundary between the pairs
        top_plates(side, range(1, BOUNDARY + 1), c0_left - 0.3, column(BOUNDARY) + UNIT - 0.2)
        gain = [index for index in range(BOUNDARY + 1, COLUMNS - 1) if index != missing]
        top_plates(side, gain, c1_link - 0.3, column(COLUMNS - 2) + UNIT - 0.2)

        # bottom plates: a via2 in the band of each unit and a met2 drop to its own bus
        for index in range(1, COLUMNS - 1):
            if index == missing:
                continue
            pair = "equal" if index <= BOUNDARY else "gain"
            distance = BUS[(pair, (index - 1) % 2)]
            x = column(index) + UNIT / 2
            side.cuts("via2", x - 0.1, NEAR - 0.35, x + 0.1, NEAR - 0.15)
            side.box("met2", x - 0.2, distance - 0.2, x + 0.2, NEAR - 0.05)
            side.cuts("via", x - 0.075, distance - 0.075, x + 0.075, distance + 0.075)
        for (pair, role), distance in BUS.items():
            last = column(BOUNDARY if pair == "equal" else COLUMNS - 2) + UNIT / 2 + 0.2
            if role == 0:
                start = column(0) + JOIN[pair][0 if side.sign < 0 else 1] - 0.2
            else:
                start = LEFT - TURN[pair] - 0.2
            side.box("met1", start, distance - 0.2, last, distance + 0.2)

    # left and right columns of the ring, and the vss shield that keeps c1 off the buses
    upper = sides[0]
    upper.box("met3", sheet_left, -TOP, column(0) + UNIT + ENCLOSE, TOP)
    upper.box("met3", column(COLUMNS - 1) - ENCLOSE, -TOP, sheet_right, TOP)
    upper.box("met3", column(0), -1.3, c1_link + 1.0, 1.3)

    # joins: the lower first bus to the upper second, and the upper first to the lower second
    for pair, (across, back) in JOIN.items():
        near, far = BUS[(pair, 0)], BUS[(pair, 1)]
        for x, span in ((column(0) + across, (-near, far)), (column(0) + back, (near, -far))):
            upper.box("met2", x - 0.2, min(span) - 0.2, x + 0.2, max(span) + 0.2)
            for d in span:
                upper.cuts("via", x - 0.075, d - 0.075, x + 0.075, d + 0.075)

    # c1 from its link along the axis, over the shield, then down to met3 clear of the ring; c0 joins its
    # two rows beyond the ring
    upper.box("met4", c1_link - 0.3, -MIDDLE - 0.3, c1_link + 0.3, MIDDLE + 0.3)
    upper.box("met4", c1_drop - 0.3, -0.3, c1_link + 0.3, 0.3)
    upper.via("met3", "met4", c1_drop, 0)
    upper.box("met4", c0_left - 0.3, -MIDDLE - 0.3, c0_left + 0.3, MIDDLE + 0.3)
    return sheet_left, sheet_right, c0_left, c1_drop


# switches beside the array, one column a tgate: drive of the equal pair, drive of the gain pair, sensor pin
TGATE = [LEFT - 10.0 - 8.0 * index for index in range(3)]
RUN = {"t01": 12.6, "t11": 11.9}
CHANNEL = {"sel0": 21.8, "sel1": 22.4, "testb": 23.0, "sel0b": 23.6, "sel1b": 24.2, "test": 24.8}
CONTROL = {"test": 20.8, "testb": 21.6, "sel0": 22.4, "sel0b": 23.2, "sel1": 24.0, "sel1b": 24.8}
RAIL = {"vss": 1.0, "vref": 2.0, "vdd": 3.0, "vcmg": 4.0}
VSS, VREF, PLATE, SENSOR = 13.665, 32.635, 35.4, 34.2


def stub(c, x, y, line):
    c.line("met1", [(x, y), (x, line)], 0.3)
    c.via("met1", "met2", x, line)


def channel(c, net, x, y):
    c.line("met2", [(CONTROL[net], y), (x, y)], 0.3)
    c.via("met2", "met3", CONTROL[net], y)


def tgates(side):
    c = side.c
    nets = [("t01", "sel0", "sel0b"), ("t11", "sel1", "sel1b"), ("s1", "testb", "test")]
    for x, (plate, on, off) in zip(TGATE, nets):
        n = side.mos(x + 0.5, 14.5, 5, 0.15, 4)
        p = side.mos(x, 26.8, 5, 0.35, 8, "p", lvt=True, strap="toward")
        side.bus(n, n.sources(), 14.9, 15.5)
        side.bus(n, n.drains(), 18.5, 19.1)
        side.bus(p, p.sources(), 27.2, 27.8)
        side.bus(p, p.drains(), 30.8, 31.4)

        # d1 up to its line, the plate side down to its run or up to the pin line
        for d in (18.8, 31.1):
            side.via("met2", "met3", x + 1.5, d)
        side.line("met3", [(x + 1.5, 18.8), (x + 1.5, PLATE)], 0.4)
        side.via("met3", "met4", x + 1.5, PLATE)
        low = RUN.get(plate, 15.2)
        high = SENSOR if plate == "s1" else 27.5
        for d in (low, 15.2, 27.5):
            side.via("met2", "met3", x + 2.3, d)
        side.line("met3", [(x + 2.3, low), (x + 2.3, high)], 0.4)
        if plate == "s1":
            side.via("met3", "met4", x + 2.3, SENSOR)

        # gates to the channel between the rows
        for device, net in ((n, on), (p, off)):
            pad = device.gate("right")
            stub(c, *pad, side.y(CHANNEL[side.net(net)]))
        if plate != "s1":
            park = side.mos(x + 3.2, 14.5, 1, 0.15, 1, reach=(0.3, 0.6))
            side.bus(park, [1], 14.9, 15.5)
            side.box("met2", x + 2.5, 14.87, park.metal[1][2], 15.53)
            source = park.metal[0]
            side.box("met1", source[0], VSS, source[2], 14.5)
            stub(c, *park.gate("right"), side.y(CHANNEL[off]))

    # channel lines from the control verticals to the last gate of each net
    for net, d in CHANNEL.items():
        ends = []
        for x, (plate, on, off) in zip(TGATE, nets):
            if net == on:
                ends.append(x + 2.9)
            if net == off:
                ends.append(x + 5.76)
        channel(c, net, max(ends), side.y(d))

    # rings, vss and vref lines, d1 and s1 lines to the edge
    side.ring(TGATE[2] - 1.01, 13.46, TGATE[0] + 5.44, 21.04, "p", ["near"])
    side.ring(TGATE[2] - 1.51, 25.26, TGATE[0] + 6.92, 32.84, "n", ["far"])
    side.box("met1", RAIL["vss"] - 0.3, VSS - 0.205, LEFT - 0.3, VSS + 0.205)
    side.via("met1", "met3", LEFT - 0.5, VSS)
    side.box("met1", RAIL["vref"] - 0.3, VREF - 0.205, TGATE[2], VREF + 0.205)
    for name in ("vss", "vref"):
        side.via("met1", "met3", RAIL[name], {"vss": VSS, "vref": VREF}[name])
    side.box("met4", 0, PLATE - 0.3, TGATE[0] + 1.8, PLATE + 0.3)
    side.box("met4", 0, SENSOR - 0.3, TGATE[2] + 2.6, SENSOR + 0.3)
    side.pin("met4", side.net("d1"), 0, PLATE - 0.3, 1.2, PLATE + 0.3)
    side.pin("met4", side.net("s1"), 0, SENSOR - 0.3, 1.2, SENSOR + 0.3)

    # bottom-plate buses up to their runs
    for plate, bus, turn in (("t01", BUS[("equal", 1)], TURN["equal"]), ("t11", BUS[("gain", 1)], TURN["gain"])):
        x = LEFT - turn
        side.via("met1", "met3", x, bus)
        side.line("met3", [(x, bus), (x, RUN[plate])], 0.4)
        side.via("met2", "met3", x, RUN[plate])
        end = TGATE[0 if plate == "t01" else 1] + 2.3
        side.line("met2", [(x, RUN[plate]), (end, RUN[plate])], 0.4)


def corridor(c, side, c0_left, c1_drop):
    # common-node, rest and sensor-plate switches on the axis
    rest1 = side.mos(LEFT - 7.0, -0.5, 1, 0.15, 1, reach=(0.3, 0.6))
    com1 = side.mos(LEFT - 9.5, -2.5, 5, 0.15, 2)
    rest0 = side.mos(LEFT - 12.5, -0.5, 1, 0.15, 1, reach=(0.3, 0.6))
    com0 = side.mos(LEFT - 15.0, -2.5, 5, 0.15, 2)
    plate = side.mos(LEFT - 21.0, -2.5, 5, 0.15, 4)
    c.ring(LEFT - 22.51, side.y(-3.54), LEFT - 4.76, side.y(4.04), "p", sides="l")
    side.box("met1", RAIL["vss"] - 0.3, -0.2, LEFT - 22.3, 0.2)
    side.via("met1", "met3", RAIL["vss"], 0)

    # c1 on met3 and c0 on met4 along the axis
    side.box("met3", com1.centre(0) - 0.2, -0.3, c1_drop, 0.3)
    for x in (com1.centre(0), com1.centre(2), rest1.centre(1)):
        side.via("met1", "met3", x, 0)
    side.box("met4", com0.centre(0) - 0.2, -0.3, c0_left, 0.3)
    side.box("met3", com0.centre(0) - 0.2, -0.3, rest0.centre(1) + 0.2, 0.3)
    for x in (com0.centre(0), com0.centre(2), rest0.centre(1)):
        side.via("met1", "met4", x, 0)

    # g and sc to the edge, vcmg to its rail
    for device in (com0, com1):
        side.via("met1", "met2", device.centre(1), -1.6)
    side.bus(plate, plate.drains(), -1.9, -1.3)
    side.box("met2", 0, -1.8, com1.centre(1), -1.4)
    side.bus(plate, plate.sources(), 1.3, 1.9)
    side.box("met2", 0, 1.4, plate.centre(0), 1.8)
    side.pin("met2", "g", 0, -1.8, 1.2, -1.4)
    side.pin("met2", "sc", 0, 1.4, 1.2, 1.8)
    for device in (rest0, rest1):
        source = device.metal[0]
        side.box("met1", source[0], -3.5, source[2], -0.5)
        side.via("met1", "met2", device.centre(0), -3.3)
    side.box("met2", RAIL["vcmg"] - 0.3, -3.5, rest1.centre(0), -3.1)
    side.via("met2", "met3", RAIL["vcmg"], -3.3)

    # gates up to their lines and along to the control verticals
    for device, net, d in ((com1, "sel1", 5.0), (rest1, "sel1b", 5.6), (com0, "sel0", 6.2), (rest0, "sel0b", 6.8),
                           (plate, "testb", 7.4)):
        x, y = device.gate("right")
        stub(c, x, y, side.y(d))
        channel(c, net, x, side.y(d))


def decode(c, side):
    # inverters and nors in one row each of nmos and pmos, with their nets on met2 between the rows
    gates = [("tselb", 5.6, ["tsel"]), ("sel0", 7.5, ["testb", "tsel"]), ("sel1", 11.3, ["testb", "tselb"]),
             ("testb", 15.1, ["test"]), ("sel0b", 17.0, ["sel0"]), ("sel1b", 18.9, ["sel1"])]
    taps = {}
    for out, x, inputs in gates:
        devices = []
        for index, net in enumerate(inputs):
            left = x + 1.9 * index
            n = side.mos(left, 14.6, 0.5, 0.15, 1, reach=(0.6, 0.15))
            p = side.mos(left, 26.5, 2 if len(inputs) == 2 else 1, 0.15, 1, "p", strap="toward", reach=(0.6, 0.15))
            devices.append((n, p))
            nx, ny = n.gate("left")
            _, py = p.gate("left")
            c.line("met1", [(nx, ny), (nx, py)], 0.3)
            taps.setdefault(net, []).append(nx)
            source = n.metal[0]
            side.box("met1", source[0], VSS, source[2], 14.6)
        (n_first, p_first), (n_last, p_last) = devices[0], devices[-1]
        source = p_first.metal[0]
        side.box("met1", source[0], p_first.top - HALF, source[2], 29.3)
        if len(devices) == 2:
            for device, left, right, d in ((n_first, 1, 1, 14.85), (p_first, 1, 0, 27.5)):
                other = n_last if device is n_first else p_last
                x0, x1 = device.centre(left), other.centre(right)
                for xc in (x0, x1):
                    side.via("met1", "met2", xc, d)
                side.box("met2", x0, d - 0.16, x1, d + 0.16)
        drain_n, drain_p = n_last.metal[1], p_last.metal[1]
        c.box("met1", drain_n[0], drain_n[1], drain_n[2], drain_p[3])
        taps.setdefault(out, []).append(n_last.centre(1))
    side.ring(4.09, 13.56, 20.69, 16.64, "p", ["near"])
    side.ring(4.09, 24.96, 20.69, 29.54, "n", ["far"])
    side.box("met1", RAIL["vdd"] - 0.3, 29.13, 4.5, 29.54)
    side.via("met1", "met3", RAIL["vdd"], 29.335)

    lines = {"tsel": 17.0, "test": 17.6, "testb": 18.2, "tselb": 18.8, "sel0": 19.4, "sel1": 20.0, "sel0b": 20.6,
             "sel1b": 21.2}
    for net, d in lines.items():
        xs = taps[net]
        for x in xs:
            side.via("met1", "met2", x, d)
        right = CONTROL[net] if net in CONTROL else max(xs)
        side.box("met2", min(xs), d - 0.15, right, d + 0.15)
        if net in CONTROL:
            side.via("met2", "met3", right, d)
    side.via("met2", "met3", 6.6, lines["tsel"])
    side.box("met3", 6.4, lines["tsel"], 6.8, HALF)
    side.pin("met3", "tsel", 6.4, HALF - 1.2, 6.8, HALF)


def build(layout):
    c = Canvas(layout, "testcaps")
    upper, lower = Side(c, 1), Side(c, -1)
    sheet_left, sheet_right, c0_left, c1_drop = array(c, (upper, lower))
    for side in (upper, lower):
        tgates(side)
    corridor(c, upper, c0_left, c1_drop)
    decode(c, upper)

    # control verticals, supply rails and their pins
    for net, x in CONTROL.items():
        upper.box("met3", x - 0.2, -25.0, x + 0.2, HALF if net == "test" else 25.0)
    upper.pin("met3", "test", CONTROL["test"] - 0.2, HALF - 1.2, CONTROL["test"] + 0.2, HALF)
    reach = {"vss": VSS, "vref": VREF, "vdd": 29.335, "vcmg": -3.3}
    for net, x in RAIL.items():
        upper.box("met3", x - 0.3, -HALF, x + 0.3, reach[net] + 0.3)
        upper.pin("met3", net, x - 0.3, -HALF, x + 0.3, -HALF + 1.2)
    c.box("boundary", 0, 0, sheet_right, 2 * HALF)
    return c.cell


if __name__ == "__main__":
    write(build, "testcaps")
