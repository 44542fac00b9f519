from draw import SD, Canvas, Mos, write

AXIS = 8.0
TAIL_Y, PAIR_Y, LATCH_Y, PMOS_Y, LOGIC_Y = 1.8, 5.0, 8.3, 13.9, 1.8
RAIL_Y = 16.75
CLK_Y = LATCH_Y + 4.55
CAP_Y, CAP = 18.1, 2.2
SPINE = 7.45
GATE_A, GATE_B = 7.5, 10.3
EDGE = GATE_B + 2.4
WIDTH, HEIGHT = AXIS + EDGE, CAP_Y + CAP + 0.5


class Half:
    # one side of the latch; d is the distance from the axis, outward positive
    def __init__(self, canvas, sign):
        self.c, self.sign = canvas, sign

    def x(self, d):
        return AXIS + self.sign * d

    def mos(self, d, y, width, length, fingers=1, channel="n", strap="below", reach=(0.6, 0.6)):
        # reach is (inner, outer)
        if self.sign > 0:
            return Mos(self.c, self.x(d), y, width, length, fingers, channel, strap=strap, reach=reach)
        size = fingers * (SD + length) + SD
        return Mos(self.c, self.x(d) - size, y, width, length, fingers, channel, strap=strap, reach=reach[::-1])

    def column(self, device, index):
        # index counted from the inner column
        return device.centre(index if self.sign > 0 else device.fingers - index)

    def gate(self, device, side):
        return device.gate("left" if (side == "inner") == (self.sign > 0) else "right")


def cut(c, x, y):
    c.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track(c, y, x0, x1, drops):
    c.box("met2", x0 - 0.16, y - 0.16, x1 + 0.16, y + 0.16)
    for x in drops:
        cut(c, x, y)


def nor(c, x, y_n, y_p):
    # series pmos and parallel nmos, each pair on one diffusion with its two gate straps on opposite sides
    top_a = Mos(c, x, y_p, 2, 0.15, 1, "p", strap="below", reach=(0.6, -0.2))
    top_b = Mos(c, x + SD + 0.15, y_p, 2, 0.15, 1, "p", strap="above", reach=(-0.2, 0.6))
    low_a = Mos(c, x, y_n, 0.5, 0.15, 1, "n", strap="below", reach=(0.6, -0.2))
    low_b = Mos(c, x + SD + 0.15, y_n, 0.5, 0.15, 1, "n", strap="above", reach=(-0.2, 0.6))
    a = [low_a.gate("left"), top_a.gate("left")]
    b = [low_b.gate("right"), top_b.gate("right")]
    c.line("met1", a, 0.3)
    c.line("met1", b, 0.3)
    out = low_b.centre(1)
    c.line("met1", [(out, y_n + 0.3), (out, y_p + 0.3)], 0.26)
    track(c, y_n + 0.25, low_a.centre(0), out, [low_a.centre(0), out])
    c.line("met1", [(low_a.centre(1), 0.5), (low_a.centre(1), y_n + 0.3)], 0.26)
    c.line("met1", [(top_a.centre(0), y_p + 1.0), (top_a.centre(0), RAIL_Y + 0.2)], 0.26)
    return a[0][0], b[0][0], out


def build(layout):
    c = Canvas(layout, "comparator")
    c.outline = (0, 0, WIDTH, HEIGHT)

    # supply rails, one substrate tap on vss
    c.tap(0.3, 0.3, WIDTH - 0.3, 0.71, "p")
    c.tap(0.3, RAIL_Y, WIDTH - 0.3, RAIL_Y + 0.41, "n")
    c.box("nwell", 0.1, LATCH_Y + 3.0, WIDTH - 0.1, RAIL_Y + 0.65)

    # tail, two fingers about the axis, clk taken from the middle of its strap
    tail = Mos(c, AXIS - 0.585, TAIL_Y, 2, 0.15, 2, strap="below", reach=(0.3, 0.3))
    for column in (0, 2):
        c.line("met1", [(tail.centre(column), 0.5), (tail.centre(column), TAIL_Y + 1.0)], 0.26)
    c.cuts("mcon", AXIS - 0.085, tail.middle - 0.085, AXIS + 0.085, tail.middle + 0.085)
    c.via("met1", "met3", AXIS, tail.middle)
    c.line("met1", [(AXIS, TAIL_Y + 1.9), (AXIS, PAIR_Y - 0.85)], 0.3)

    # input pair as abba, inp on the outer units and inn on the inner ones, dummies outside. The inner units
    # have their tail column inward and the outer ones outward, so that xn and xp each sit between one tail
    # column and the other drain.
    pins = {}
    for sign in (1, -1):
        half = Half(c, sign)
        inner = half.mos(0.3, PAIR_Y, 2, 0.3, strap="above", reach=(0.3, 0.3))
        outer = half.mos(1.58, PAIR_Y, 2, 0.3, strap="below", reach=(0.3, 0.6))
        dummy = half.mos(3.46, PAIR_Y, 2, 0.3, strap="above", reach=(0.3, 0.6))
        gate, _ = half.gate(outer, "outer")
        c.via("met1", "met2", gate, PAIR_Y - 0.44)
        x, y = half.gate(dummy, "outer")
        c.line("met1", [(x, y), (half.column(dummy, 1), y)], 0.4)
        for index in (0, 1):
            x = half.column(dummy, index)
            c.line("met1", [(x, 0.5), (x, PAIR_Y + 1.0)], 0.26)
        pins[sign] = {
            "tail": [half.column(inner, 0), half.column(outer, 1)],
            "x": half.column(inner, 1),
            "y": half.column(outer, 0),
            "gate": gate,
        }
    right, left = pins[1], pins[-1]
    c.box("nsdm", AXIS - 2.585, PAIR_Y - 0.125, AXIS + 2.585, PAIR_Y + 2.125)

    # the inner straps meet on the axis, where inn is contacted
    middle = PAIR_Y + 2.44
    c.box("li", AXIS - 0.1, middle - 0.085, AXIS + 0.1, middle + 0.085)
    c.cuts("mcon", AXIS - 0.085, middle - 0.085, AXIS + 0.085, middle + 0.085)
    c.via("met1", "met2", AXIS, middle)
    # the stub to the left makes xp's riser cross inn as xn's does
    c.line("met2", [(AXIS - 1.6, middle), (WIDTH, middle)], 0.3)
    pins["inn"] = ("met2", WIDTH - 1.0, middle - 0.15, WIDTH, middle + 0.15)

    # inp joins the outer units below the pair
    low = PAIR_Y - 0.44
    c.line("met2", [(0, low), (right["gate"], low)], 0.3)
    pins["inp"] = ("met2", 0, low - 0.15, 1.0, low + 0.15)

    # tail on a bar below the pair, xn and xp on tracks across the whole pair that climb on met3.
    # Half a fF more coupling from the tail to one x node than to the other was enough to turn decisions on
    # 2 mV at ff_hot, so every route of xp is the mirror image of xn's.
    tail_y = PAIR_Y - 0.85
    c.line("met1", [(left["tail"][1], tail_y), (right["tail"][1], tail_y)], 0.3)
    for x in left["tail"] + right["tail"]:
        c.line("met1", [(x, tail_y), (x, PAIR_Y + 0.5)], 0.26)
    track(c, PAIR_Y + 0.5, left["y"], right["y"], [left["x"], right["x"]])
    track(c, PAIR_Y + 1.5, left["y"], right["y"], [left["y"], right["y"]])
    climb = {1: PAIR_Y + 0.5, -1: PAIR_Y + 1.5}

    # latch halves: xn, op, reset on the right; xp, on, set on the left. The two cross wires run the same
    # distance below and above the clk line, so that on and op see the same clock feedthrough.
    levels = {1: (LATCH_Y + 3.95, LATCH_Y + 2.95), -1: (LATCH_Y + 5.15, LATCH_Y + 3.45)}
    for sign in (1, -1):
        half = Half(c, sign)
        cross, exit = levels[sign]
        latch_n = half.mos(1.0, LATCH_Y, 2, 0.15, strap="above", reach=(0.6, 0.3))
        latch_p = half.mos(1.0, PMOS_Y, 2, 0.15, channel="p", strap="below", reach=(0.6, 0.15))
        precharge = half.mos(2.3, PMOS_Y, 1, 0.15, 2, "p", strap="below", reach=(0.0, 0.6))
        buffer_n = half.mos(4.05, LATCH_Y, 0.5, 0.15, strap="above", reach=(0.3, 0.6))
        buffer_p = half.mos(4.05, PMOS_Y, 1, 0.15, channel="p", strap="above", reach=(0.3, 0.6))
        # one implant over the row closes the gaps between the diffusions
        c.box("psdm", half.x(0.875), PMOS_Y - 0.125, half.x(4.905), PMOS_Y + 2.125)

        # gates of the latch pair, taken across the axis at two heights
        gate = [half.gate(latch_n, "inner"), half.gate(latch_p, "inner")]
        c.line("met1", gate, 0.3)
        drain = half.column(latch_n, 1)
        c.line("met1", [(drain, LATCH_Y + 1.0), (drain, PMOS_Y + 1.0)], 0.26)
        far = AXIS - sign * 0.65
        c.via("met1", "met2", drain, cross)
        c.via("met1", "met2", far, cross)
        c.line("met2", [(drain, cross), (far, cross)], 0.3)

        # x node: source of the latch nmos, precharge, capacitor
        source = half.column(latch_n, 0)
        riser = half.x(1.38)
        c.via("met2", "met3", riser, climb[sign])
        # both risers start at the lower track, so that they are the same length
        c.line("met3", [(riser, PAIR_Y + 0.5), (riser, LATCH_Y + 1.0), (source, LATCH_Y + 1.0), (source, 16.5)], 0.4)
        c.via("met1", "met3", source, LATCH_Y + 1.0)
        charge = half.column(precharge, 2)
        c.line("met3", [(source, PMOS_Y + 0.1), (charge, PMOS_Y + 0.1)], 0.4)
        c.via("met1", "met3", charge, PMOS_Y + 0.1)

        # output node: latch drains, precharge, buffer gate, capacitor
        other = half.column(precharge, 0)
        c.line("met1", [(half.column(latch_p, 1), PMOS_Y + 0.8), (other, PMOS_Y + 0.8)], 0.3)
        buffer_gate = [half.gate(buffer_n, "outer"), half.gate(buffer_p, "outer")]
        c.line("met1", buffer_gate, 0.3)
        plate = half.x(4.5)
        c.via("met1", "met3", other, PMOS_Y + 0.9)
        c.via("met1", "met3", buffer_gate[0][0], PMOS_Y + 0.9)
        c.line("met3", [(other, PMOS_Y + 0.9), (buffer_gate[0][0], PMOS_Y + 0.9)], 0.4)
        c.line("met3", [(plate, PMOS_Y + 0.9), (plate, 16.5)], 0.4)

        # supplies
        for device in (latch_p, buffer_p):
            x = half.column(device, 0)
            c.line("met1", [(x, PMOS_Y + 0.5), (x, RAIL_Y + 0.2)], 0.26)
        x = half.column(precharge, 1)
        c.line("met1", [(x, PMOS_Y + 0.5), (x, RAIL_Y + 0.2)], 0.26)
        x = half.column(buffer_n, 0)
        c.line("met1", [(x, PAIR_Y + 1.0), (x, LATCH_Y + 0.25)], 0.26)

        # buffer output
        x = half.column(buffer_n, 1)
        c.line("met1", [(x, LATCH_Y + 0.25), (x, PMOS_Y + 0.5)], 0.26)
        c.via("met1", "met2", x, exit)
        pins[("buffer", sign)] = (x, exit)

        # clk to the precharge strap
        x, y = half.gate(precharge, "outer")
        c.line("met1", [(x, y), (x, CLK_Y)], 0.3)
        c.via("met1", "met2", x, CLK_Y)

        # latch node capacitors, top plates down to their nodes through met4
        for d, x in ((0.6, source), (3.7, plate)):
            left_edge = half.x(d) if sign > 0 else half.x(d) - CAP
            c.mim(left_edge, CAP_Y, CAP, CAP)
            c.via("met3", "met4", x, 16.5)
            c.line("met4", [(x, 16.5), (x, CAP_Y + CAP / 2)], 0.6)

    # clk up the axis to the precharge straps
    c.line("met3", [(AXIS, 0), (AXIS, CLK_Y)], 0.4)
    c.via("met2", "met3", AXIS, CLK_Y)
    c.line("met2", [(AXIS - 3.82, CLK_Y), (AXIS + 3.82, CLK_Y)], 0.3)
    pins["clk"] = ("met3", AXIS - 0.2, 0, AXIS + 0.2, 1.0)

    # capacitor bottom plates as one sheet on vss, dropped at both ends
    c.box("met3", AXIS - SPINE - 0.2, CAP_Y - 0.14, AXIS + SPINE + 0.2, CAP_Y + CAP + 0.14)
    for x in (AXIS - SPINE, AXIS + SPINE):
        c.line("met3", [(x, 0.5), (x, CAP_Y)], 0.4)
        c.via("met1", "met3", x, 0.5)

    # sr latch beside the right half
    set_a, q_b, qb = nor(c, AXIS + GATE_A, LOGIC_Y, PMOS_Y)
    reset_a, qb_b, q = nor(c, AXIS + GATE_B, LOGIC_Y, PMOS_Y)
    # set goes round under the capacitor plate rather than across the right half, where it would load op
    x, y = pins[("buffer", 1)]
    c.line("met2", [(x, y), (reset_a, y)], 0.3)
    c.via("met1", "met2", reset_a, y)
    x, y = pins[("buffer", -1)]
    over = CAP_Y + 1.1
    c.line("met2", [(x, y), (AXIS - 6.4, y), (AXIS - 6.4, over), (set_a, over), (set_a, PMOS_Y - 0.44)], 0.3)
    c.via("met1", "met2", set_a, PMOS_Y - 0.44)
    for y, start, end in ((3.6, q_b, q), (4.2, qb, qb_b)):
        c.line("met2", [(start, y), (WIDTH, y)], 0.3)
        c.via("met1", "met2", start, y)
        c.via("met1", "met2", end, y)
    pins["q"] = ("met2", WIDTH - 1.0, 3.45, WIDTH, 3.75)
    pins["qb"] = ("met2", WIDTH - 1.0, 4.05, WIDTH, 4.35)

    # ports
    pins["vss"] = ("met1", 0.3, 0.3, 1.3, 0.71)
    pins["vdd"] = ("met1", 0.3, RAIL_Y, 1.3, RAIL_Y + 0.41)
    for name in ("inp", "inn", "clk", "q", "qb", "vdd", "vss"):
        metal, *box = pins[name]
        c.pin(metal, name, *box)
    c.box("boundary", 0, 0, WIDTH, HEIGHT)
    return c.cell


if __name__ == "__main__":
    write(build, "comparator")
