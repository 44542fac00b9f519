from draw import Canvas, Mos, snap, write

PITCH = 0.6
WIDEST = {"n": 1.0, "p": 2.5}
EDGE = 3.0
# the bottom row stands above the outline by the tap implant's enclosure of its tap, 0.125 um, since the canvas
# cuts every shape at the outline
FLOOR = 0.125

# Every gate input and output crosses its row's channel on met1, so each net joins its pins with a met2 track
# of its own. Nets that leave a row rise on met3.

# phase logic, strobe and the delay chains
BOTTOM = {
    "clk": 0, "clkb": 1, "clkt": 2, "release1": 3, "release2": 4, "late1": 5, "late2": 6,
    "phase1": 7, "phase2": 7, "early1b": 8, "early2b": 8, "early1": 9, "early2": 9,
    "lag1a": 10, "lag2a": 10, "lag1": 11, "lag2": 11, "late1b": 12, "late2b": 12,
    "p2": 13, "strobe": 14, "strobeb": 15, "ydelay1": 16, "ydelay2": 17, "ydelay3": 18,
    "rdelay1": 16, "rdelay2": 16, "rdelay3": 17, "rdelay4": 18, "yclkb": 19, "yclk": 20,
}

# registers, with the inner nets of the three flip-flops on shared tracks
MIDDLE = {
    "rst": 0, "rstb": 1, "yclk": 2, "yclkb": 3, "q": 4, "rsb": 5, "rsq": 6, "rsqb": 7, "yd": 8, "yq": 9,
    "y": 10, "ypd": 11, "ypq": 12, "rs": 13, "yr": 14, "yrb": 15, "m": 16, "mb": 17, "s": 18, "sb": 19,
}

# enables and switch drivers; ports that have no other pin in the row take the top track alone
LANE = 21
TOP = {
    "early1": 0, "early2": 1, "late1": 2, "late2": 3, "early1b": 4, "early2b": 5, "late1b": 6, "late2b": 7,
    "strobeb": 8, "rst": 9, "rsq": 10, "rsqb": 11, "yq": 12, "ypq": 13, "yr": 14, "yrb": 15, "y": 16, "yp": 17,
    "h1n": 18, "h2n": 18, "u1n": 18, "l1n": 18, "u2n": 18, "l2n": 18, "u1x": 19, "u2x": 19,
    "p1e": LANE, "p1": LANE, "p1b": LANE, "p2e": LANE, "p2": LANE, "p2b": LANE, "st": LANE, "h1": LANE,
    "h2": LANE, "u1": LANE, "u1b": LANE, "l1": LANE, "u2": LANE, "u2b": LANE, "l2": LANE, "rs": LANE,
    "rsb": LANE,
}

PORTS_IN = ["clk", "rst", "q"]
PORTS_OUT = ["p1e", "p1", "p1b", "p2e", "p2", "p2b", "st", "h1", "h2", "u1", "u1b", "l1", "u2", "u2b", "l2", "rs",
             "rsb", "y", "yp"]

# met3 risers moved off the driving pin where two would meet
SHIFT = {"rsq": -0.7, "yclk": 0.9, "ypq": -0.8}


def drop(c, x, y):
    c.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


class GateRow:
    def __init__(self, c, y0, tracks, tallest):
        self.c, self.y0, self.tracks = c, y0, tracks
        self.yn = y0 + 1.88
        self.yp = self.yn + 1.6 + PITCH * (max(tracks.values()) + 1)
        self.vdd = (self.yp + tallest + 0.4, self.yp + tallest + 0.88)
        self.top = self.vdd[1] + 0.25
        self.x = EDGE
        self.pins = {}
        self.ends = {}
        self.outputs = {}

    def key(self, net):
        return net if net in self.tracks else net.split(".")[-1]

    def track(self, net):
        return self.yn + 1.0 + PITCH * self.tracks[self.key(net)]

    def pin(self, net, x):
        x = snap(x)
        for other, places in self.pins.items():
            if other != net and any(abs(x - place) < 0.43 for place in places):
                raise ValueError(f"{net} at {x} meets {other}")
        self.pins.setdefault(net, set()).add(x)

    def level(self, channel):
        return self.yn - 0.21 if channel == "n" else self.yp + 0.21


# devices and gates
def device(row, x, channel, width, length, nets, gate, side="left"):
    c = row.c
    fingers = 1 if width <= WIDEST[channel] else 2
    finger = snap(width / fingers)
    reach = (0.6, 0.15) if side == "left" else (0.15, 0.6)
    if channel == "n":
        mos = Mos(c, x, row.yn - finger, finger, length, fingers, "n", strap="above", reach=reach)
    else:
        mos = Mos(c, x, row.yp, finger, length, fingers, "p", strap="below", reach=reach)
    if fingers == 2:
        nets = [nets[0], nets[1], nets[0]]
    for column, net in enumerate(nets):
        x0, y0, x1, y1 = mos.metal[column]
        if net == "vss":
            c.box("met1", x0, row.y0 + 0.2, x1, y1)
        elif net == "vdd":
            c.box("met1", x0, y0, x1, row.vdd[1] - 0.2)
        elif net and channel == "n":
            c.box("met1", x0, y0, x1, row.yp - 0.24)
            row.pin(net, mos.centre(column))
        elif net:
            c.box("met1", x0, row.yn + 0.24, x1, y1)
            row.pin(net, mos.centre(column))
    x, y = mos.gate(side)
    if channel == "n":
        c.box("met1", x - 0.13, y, x + 0.13, row.yp - 0.24)
    else:
        c.box("met1", x - 0.13, row.yn + 0.24, x + 0.13, y)
    row.pin(gate, x)
    return mos


def link(row, channel, first, second):
    y = row.level(channel)
    row.c.box("met1", first[0], y - 0.13, second[2], y + 0.13)


def jumper(row, channel, columns):
    y = row.level(channel)
    places = [(box[0] + box[2]) / 2 for box in columns]
    for x in places:
        drop(row.c, x, y)
    row.c.box("met2", min(places) - 0.16, y - 0.15, max(places) + 0.16, y + 0.15)


def advance(row, *devices):
    row.x = max(mos.end for mos in devices) + 0.4


def inverter(row, a, y, wn=0.42, wp=1.0, length=0.15):
    x = row.x + 0.6
    n = device(row, x, "n", wn, length, ["vss", y], a)
    p = device(row, x, "p", wp, length, ["vdd", y], a)
    advance(row, n, p)
    row.outputs.setdefault(y, n.centre(1))


def nor2(row, a, b, y, wn=0.42, wp=1.5, lp=0.15):
    x = row.x + 0.6
    na = device(row, x, "n", wn, 0.15, [y, "vss"], a)
    pa = device(row, x, "p", wp, lp, ["vdd", None], a)
    x = max(na.end, pa.end) + 1.0
    nb = device(row, x, "n", wn, 0.15, ["vss", y], b)
    pb = device(row, x, "p", wp, lp, [None, y], b)
    jumper(row, "p", [pa.metal[1], pb.metal[0]] + pb.metal[2:])
    advance(row, nb, pb)
    row.outputs.setdefault(y, nb.centre(1))


def nand3(row, a, b, c, y):
    stack = []
    for gate, nets in ((a, [y, None]), (b, [None, None]), (c, [None, "vss"])):
        x = row.x + 0.6
        n = device(row, x, "n", 0.84, 0.15, nets, gate)
        p = device(row, x, "p", 1.0, 0.15, [y, "vdd"], gate)
        advance(row, n, p)
        stack.append(n)
    link(row, "n", stack[0].metal[1], stack[1].metal[0])
    link(row, "n", stack[1].metal[1], stack[2].metal[0])
    row.outputs.setdefault(y, stack[0].centre(0))


# y = not (a*b + c), drawn in the order c, a, b
def aoi21(row, a, b, c, y):
    x = row.x + 0.6
    nc = device(row, x, "n", 0.42, 0.15, ["vss", y], c)
    pc = device(row, x, "p", 1.5, 0.15, [None, y], c)
    advance(row, nc, pc)
    x = row.x + 0.6
    na = device(row, x, "n", 0.64, 0.15, [None, None], a)
    pa = device(row, x, "p", 1.5, 0.15, [None, "vdd"], a)
    advance(row, na, pa)
    x = row.x + 0.6
    nb = device(row, x, "n", 0.64, 0.15, [None, "vss"], b)
    pb = device(row, x, "p", 1.5, 0.15, [None, "vdd"], b)
    advance(row, nb, pb)
    link(row, "n", nc.metal[1], na.metal[0])
    link(row, "n", na.metal[1], nb.metal[0])
    jumper(row, "p", [pc.metal[0], pa.metal[0], pb.metal[0]])
    row.outputs.setdefault(y, nc.centre(1))


# y = not (a*b + c*d), drawn in the order b, a, c, d
def aoi22(row, a, b, c, d, y):
    devices = []
    for gate, nmos, pmos in ((b, ["vss", None], ["vdd", None]), (a, [None, None], [None, "vdd"]),
                             (c, [y, None], [None, y]), (d, [None, "vss"], [None, None])):
        x = row.x + 0.6
        n = device(row, x, "n", 0.64, 0.15, nmos, gate)
        p = device(row, x, "p", 1.5, 0.15, pmos, gate)
        advance(row, n, p)
        devices.append((n, p))
    (nb, pb), (na, pa), (nc, pc), (nd, pd) = devices
    link(row, "n", nb.metal[1], na.metal[0])
    link(row, "n", na.metal[1], nc.metal[0])
    link(row, "n", nc.metal[1], nd.metal[0])
    link(row, "p", pb.metal[1], pa.metal[0])
    link(row, "p", pc.metal[1], pd.metal[0])
    jumper(row, "p", [pa.metal[0], pc.metal[0], pd.metal[1]])
    row.outputs.setdefault(y, nc.centre(0))


# transmission gate or clocked half of a keeper: nmos gate contacted on the right, pmos gate on the left
def split(row, nets, ngate, pgate, length=0.15):
    x = row.x + 0.6
    n = device(row, x, "n", 0.42, length, nets, ngate, "right")
    p = device(row, x, "p", 0.42, length, nets, pgate)
    advance(row, n, p)
    return n, p


def keeper(row, a, y, ck, ckb):
    x = row.x + 0.6
    n1 = device(row, x, "n", 0.42, 1, ["vss", None], a)
    p1 = device(row, x, "p", 0.42, 1, ["vdd", None], a)
    advance(row, n1, p1)
    n2, p2 = split(row, [None, y], ck, ckb, 1)
    link(row, "n", n1.metal[1], n2.metal[0])
    link(row, "p", p1.metal[1], p2.metal[0])


def flipflop(row, name, d, ck, ckb, q):
    m, mb, s, sb = (f"{name}.{net}" for net in ("m", "mb", "s", "sb"))
    split(row, [d, m], ckb, ck)
    inverter(row, m, mb)
    keeper(row, mb, m, ck, ckb)
    split(row, [mb, s], ck, ckb)
    inverter(row, s, sb)
    keeper(row, sb, s, ckb, ck)
    inverter(row, s, q)


# cell parts
def phase(row, clock, release, index):
    name = f"phase{index}"
    early, late = f"early{index}", f"late{index}"
    nor2(row, clock, release, name, 0.42, 2.0)
    inverter(row, name, early + "b", 0.64, 1.5)
    inverter(row, early + "b", early)
    inverter(row, early, f"lag{index}a", 0.42, 0.42, 2)
    inverter(row, f"lag{index}a", f"lag{index}", 0.42, 0.42, 2)
    nor2(row, early, f"lag{index}", late + "b", 0.64, 2.0)
    inverter(row, late + "b", late)


def chain(row, source, stages):
    for length, net in stages:
        inverter(row, source, net, 0.42, 0.42, length)
        source = net


def timing(row):
    inverter(row, "clk", "clkb", 0.64, 1.5)
    inverter(row, "clkb", "clkt", 0.64, 1.5)

    # the two phases drawn alike, side by side
    phase(row, "clkb", "release1", 1)
    phase(row, "clkt", "release2", 2)

    # strobe and register clock
    nor2(row, "clkb", "p2", "strobe", 0.42, 0.42, 2.5)
    inverter(row, "strobe", "strobeb")
    chain(row, "strobeb", [(3.4, "ydelay1"), (3.5, "ydelay2"), (3, "ydelay3")])
    inverter(row, "ydelay3", "yclkb")
    inverter(row, "yclkb", "yclk", 0.64, 1.5)

    # release chains side by side
    chain(row, "yclkb", [(2.3, "rdelay1"), (2, "release1")])
    chain(row, "late1", [(3.5, "rdelay2"), (3, "rdelay3"), (3.5, "rdelay4"), (3, "release2")])


def registers(row):
    inverter(row, "rst", "rstb")
    flipflop(row, "rsreg", "rst", "yclk", "yclkb", "rsq")
    inverter(row, "rsq", "rsqb")
    nand3(row, "q", "rsb", "rstb", "yd")
    flipflop(row, "yreg", "yd", "yclk", "yclkb", "yq")
    nand3(row, "y", "rsb", "rstb", "ypd")
    flipflop(row, "ypreg", "ypd", "yclk", "yclkb", "ypq")
    nor2(row, "y", "rs", "yr")
    inverter(row, "yr", "yrb")


def drivers(row):
    # enables, each beside its driver
    aoi22(row, "early1", "yp", "early2", "y", "h1n")
    inverter(row, "h1n", "h1", 0.64, 1.5)
    aoi22(row, "early1", "ypq", "early2", "yq", "h2n")
    inverter(row, "h2n", "h2", 0.64, 1.5)
    aoi21(row, "late1", "y", "rst", "u1n")
    inverter(row, "u1n", "u1", 1.5, 3.5)
    inverter(row, "u1n", "u1x")
    inverter(row, "u1x", "u1b", 1.5, 3.5)
    aoi21(row, "late1", "yq", "late2", "l1n")
    nor2(row, "l1n", "rst", "l1", 1, 5)
    aoi21(row, "late2", "yr", "rst", "u2n")
    inverter(row, "u2n", "u2", 1.5, 3.5)
    inverter(row, "u2n", "u2x")
    inverter(row, "u2x", "u2b", 1.5, 3.5)
    aoi21(row, "late2", "yrb", "late1", "l2n")
    nor2(row, "l2n", "rst", "l2", 1, 5)

    # phase, strobe and register drivers
    inverter(row, "early1b", "p1e", 2, 5)
    inverter(row, "late1b", "p1", 0.64, 1.5)
    inverter(row, "late1", "p1b", 0.64, 1.5)
    inverter(row, "early2b", "p2e", 1.5, 3.5)
    inverter(row, "late2b", "p2", 0.64, 1.5)
    inverter(row, "late2", "p2b", 0.64, 1.5)
    inverter(row, "strobeb", "st", 0.84, 2)
    inverter(row, "rsqb", "rs", 2, 5)
    inverter(row, "rsq", "rsb", 2, 5)
    inverter(row, "yq", "y", 0.64, 1.5)
    inverter(row, "ypq", "yp")


def build(layout):
    c = Canvas(layout, "clockgen")
    bottom = GateRow(c, FLOOR, BOTTOM, 2.0)
    timing(bottom)
    middle = GateRow(c, bottom.top + 0.6, MIDDLE, 1.5)
    registers(middle)
    top = GateRow(c, middle.top + 0.6, TOP, 2.5)
    drivers(top)
    rows = [bottom, middle, top]
    width = max(row.x for row in rows) + 2.0
    height = top.top

    # risers from the driving pin, or the first pin, to every row that uses the net
    lines = []
    for net in sorted({net for row in rows for net in row.pins}):
        used = [row for row in rows if net in row.pins]
        if len(used) == 1 and net not in PORTS_OUT:
            continue
        drivers_of = [row.outputs[net] for row in rows if net in row.outputs]
        x = snap((drivers_of[0] if drivers_of else min(used[0].pins[net])) + SHIFT.get(net, 0))
        for row in used:
            row.ends.setdefault(net, []).append(x)
            c.via("met2", "met3", x, row.track(net))
        low = min(row.track(net) for row in used)
        high = height if net in PORTS_OUT else max(row.track(net) for row in used)
        c.box("met3", x - 0.15, low - 0.185, x + 0.15, high)
        lines.append((net, x, low, high))
        if net in PORTS_OUT:
            c.pin("met3", net, x - 0.15, height - 1.0, x + 0.15, height)
    meetings = [f"{net} at {x} meets {other} at {place}"
                for index, (net, x, low, high) in enumerate(lines)
                for other, place, below, above in lines[index + 1:]
                if abs(x - place) < 0.7 and low < above + 0.6 and below < high + 0.6]
    if meetings:
        raise ValueError("risers: " + ", ".join(meetings))

    # input pins on the left edge
    for net in PORTS_IN:
        row = next(row for row in rows if net in row.pins)
        y = row.track(net)
        row.ends.setdefault(net, []).append(0.16)
        c.pin("met2", net, 0, y - 0.15, 1.0, y + 0.15)

    # tracks
    for row in rows:
        spans = {}
        for net, places in row.pins.items():
            y = row.track(net)
            for x in places:
                drop(c, x, y)
            reach = places | set(row.ends.get(net, []))
            left, right = min(reach), max(reach)
            c.box("met2", left - 0.16, y - 0.15, right + 0.16, y + 0.15)
            spans.setdefault(row.key(net), []).append((left, right, net))
        for shared in spans.values():
            shared.sort()
            for (_, right, net), (left, _, other) in zip(shared, shared[1:]):
                if left - right < 1.0:
                    raise ValueError(f"{net} and {other} share a track")

    # rails and well taps, vss joined on the left and vdd on the right
    for row in rows:
        end = row.x + 0.3
        c.tap(EDGE - 0.6, row.y0, end, row.y0 + 0.48, "p")
        c.box("met1", 0.3, row.y0, EDGE - 0.6, row.y0 + 0.48)
        c.tap(EDGE - 0.6, row.vdd[0], end, row.vdd[1], "n")
        c.box("met1", end, row.vdd[0], width - 0.3, row.vdd[1])
        c.box("nwell", EDGE - 0.85, row.yp - 0.3, end + 0.25, row.top)
    c.box("met1", 0.3, 0, 1.1, top.y0 + 0.48)
    c.box("met1", width - 1.1, bottom.vdd[0], width - 0.3, top.vdd[1])
    c.pin("met1", "vss", 0.3, 0, 1.1, 1.0)
    c.pin("met1", "vdd", width - 1.1, top.vdd[1] - 1.0, width - 0.3, top.vdd[1])
    c.box("boundary", 0, 0, width, height)
    return c.cell


if __name__ == "__main__":
    write(build, "clockgen")
