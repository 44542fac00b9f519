from draw import Canvas, Row, write


def link(c, low, high, left, right, lane=None):
    # met2 track from left to right, with a via1 down to a channel lane
    c.box("met2", left, low, right, high)
    if lane is not None:
        y = (low + high) / 2
        c.box("via", lane - 0.075, y - 0.075, lane + 0.075, y + 0.075)


def build(layout):
    c = Canvas(layout, "ota_ab", old_centring=True)
    width, height = 85.0, 37.6
    x0, output_x = 6.3, 49.4

    # nmos band
    # first-stage mirror in abba order, d1 at the ends, dummies outside
    mirror = Row(c, x0, 1.95, 6.0, 3.0, ["d1", "vss", "x", "vss", "d1"], [("d1", "top")] * 4, "n",
                 bus=("vss", "bottom"), tracks={"d1": (2.65, 3.15), "x": (4.05, 4.55)})
    # xnd beside xne on a shared source
    sense = Row(c, mirror.x2 + 0.8, 1.95, 2.0, 1.0, ["z", "vss", "y"], [("z", "top")] * 2, "n",
                bus=("vss", "bottom"), tracks={"y": (0.3, 0.7), "z": (1.25, 1.65)})
    # xna as the middle unit of xno
    sink = Row(c, sense.x2 + 0.8, 1.95, 4.0, 1.0,
               ["vss", "out", "vss", "out", "vss", "z", "vss", "out", "vss", "out", "vss"], [("x", "top")] * 10, "n",
               bus=("vss", "bottom"), tracks={"z": (1.25, 1.65), "out": (2.15, 3.65)})

    # pmos band
    # input pair in abba order on shared tail strips, inn gates above and inp gates below
    pair = Row(c, x0, 11.3, 5.0, 2.0, ["tail", "d1", "tail", "x", "tail", "x", "tail", "d1", "tail"],
               [("inn", "top")] * 2 + [("inp", "bottom")] * 4 + [("inn", "top")] * 2, "p",
               tracks={"x": (0.5, 1.0), "tail": (2.0, 3.0), "d1": (4.0, 4.5)})
    # bias mirror units interleaved, xpb in the middle
    units = ["tail", "z", "tail", "z", "tail", "ibias", "tail", "z", "tail", "z"]
    bias = Row(c, x0, 17.7, 5.0, 1.0, ["vdd"] + [net for unit in units for net in (unit, "vdd")],
               [("ibias", "bottom")] * 20, "p",
               bus=("vdd", "top"), tracks={"ibias": (0.4, 0.8), "z": (1.7, 2.2), "tail": (3.1, 4.1)})
    source_b = Row(c, x0, 24.1, 5.0, 1.0, ["vdd"] + ["out", "vdd"] * 12, [("y", "top")] * 24, "p",
                   bus=("vdd", "bottom"), tracks={"out": (0.4, 4.5)})
    # xpd as the middle units of the first xpo row
    units = ["out"] * 6 + ["y"] * 3 + ["out"] * 6
    source_a = Row(c, x0, 30.5, 5.0, 1.0, ["vdd"] + [net for unit in units for net in (unit, "vdd")],
                   [("y", "bottom")] * 30, "p",
                   bus=("vdd", "top"), tracks={"y": (0.4, 0.8), "out": (1.3, 4.6)})

    # rails, rings and a well tap under the middle vdd bus
    c.box("met1", 0, 0, width, 1.0)
    c.box("met1", 0, source_a.bus[3], width, height)
    c.narrow_ring(0.55, 0.355, 61.09, 9.09, "p", "blr")
    c.narrow_ring(0.55, 10.25, 48.89, 37.24, "n", "tlr")
    c.box("nwell", 0.3, 10.0, 49.14, 37.49)
    c.box("met1", bias.bus[0], bias.bus[1], 48.92, bias.bus[3])
    c.tap(bias.x1, bias.bus[1] + 0.05, source_b.x2, bias.bus[3] - 0.05, "n", inset=(0.12, 0.06))

    # channel lanes run on met1, links cross them on met2
    lane = {"y": 1.7, "z": 2.6, "tail": 3.5, "d1": 4.4, "x": 5.3}
    reach = {"y": (sense, source_a), "z": (sense, bias), "tail": (pair, bias), "d1": (mirror, pair), "x": (mirror, pair)}
    for net, (low, high) in reach.items():
        c.box("met1", lane[net] - 0.2, low.tracks[net][0], lane[net] + 0.2, high.tracks[net][1])
    for row, nets in ((mirror, ["d1"]), (sense, ["y", "z"]), (pair, ["x", "tail", "d1"]), (bias, ["z", "tail"])):
        for net in nets:
            link(c, *row.tracks[net], lane[net] - 0.2, row.last(net) + 0.2, lane[net])
    link(c, *source_a.tracks["y"], lane["y"] - 0.2, source_a.last("y") + 0.2, lane["y"])
    link(c, *sink.tracks["z"], sense.last("z"), sink.last("z") + 0.2)

    # gates to their nets
    x, y = mirror.gate_pad("top")
    link(c, y - 0.15, y + 0.15, lane["d1"] - 0.2, x, lane["d1"])
    x, y = sense.gate_pad("top")
    c.box("met2", x - 0.16, sense.tracks["z"][0], x + 0.16, y)
    x, y = bias.gate_pad("bottom")
    c.box("met2", x - 0.16, y, x + 0.16, bias.tracks["ibias"][1])
    for row, side in ((source_a, "bottom"), (source_b, "top")):
        x, y = row.gate_pad(side)
        link(c, y - 0.15, y + 0.15, lane["y"] - 0.2, x, lane["y"])
    # x runs from the mirror over to the xno gate strap and on to the resistor
    x, _ = sink.gate_pad("top")
    link(c, *mirror.tracks["x"], lane["x"] - 0.2, x + 0.16, lane["x"])

    # out from both xpo rows and xno to one strap at the capacitor
    for row in (sink, source_b, source_a):
        link(c, *row.tracks["out"], row.centres[1] - 0.2, output_x + 2.0)
    c.box("met2", output_x, sink.tracks["out"][0], output_x + 2.0, height)

    # ports
    for name, side in (("inn", "top"), ("inp", "bottom")):
        x, y = pair.gate_pad(side)
        c.box("met2", 0, y - 0.15, x, y + 0.15)
        c.pin("met2", name, 0, y - 0.6, 1.2, y + 0.6, "pin")
    low, high = bias.tracks["ibias"]
    link(c, low, high, 0, bias.last("ibias") + 0.2)
    c.pin("met2", "ibias", 0, (low + high) / 2 - 0.6, 1.2, (low + high) / 2 + 0.6, "pin")
    c.pin("met2", "out", output_x, height - 1.2, output_x + 2.0, height, "pin")
    c.pin("met1", "vdd", 0, height - 1.0, width, height, "pin")
    c.pin("met1", "vss", 0, 0, width, 1.0, "pin")

    # miller resistor beside the xno gate strap
    resistor(c, 52.5, 5.75, 1.0, 3.0)
    strap = sink.strap["top"]
    c.box("met1", strap[2], strap[1], 52.6, strap[3])

    # miller capacitor, bottom plate on out and via2 down to the strap
    c.mim(51.6, 3.9, 33.0, 33.0)
    c.box("met3", output_x + 0.1, 3.76, 51.6, 37.04)
    c.cuts("via2", output_x + 0.15, 4.2, output_x + 1.9, 36.9)

    # top plate down to the resistor, its met3 landing 1.2 um clear of the bottom plate
    c.box("met3", 57.8, 1.1, 59.9, 2.4)
    c.cuts("via3", 58.8, 1.2, 59.8, 2.3)
    c.box("met4", 58.7, 1.1, 59.9, 4.3)
    c.cuts("via2", 57.9, 1.2, 58.5, 2.3)
    c.box("met2", 57.85, 1.15, 58.55, 6.6)
    c.cuts("via", 58.0, 5.9, 58.4, 6.6)

    c.box("boundary", 0, 0, width, height)
    return c.cell


def resistor(c, x, y, width, length):
    # res_high_po along x, 2.08 um heads with one slot contact each
    body = (x + 2.08, x + 2.08 + length)
    right = body[1] + 2.08
    c.box("poly", x, y, right, y + width)
    c.box("polyres", body[0], y, body[1], y + width)
    c.box("rpm", x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)
    c.box("psdm", x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)
    c.box("npc", x - 0.095, y - 0.095, right + 0.095, y + width + 0.095)
    middle = y + width / 2
    for start, end in ((x + 0.08, body[0]), (body[1], right - 0.08)):
        c.box("licon", start, middle - 0.095, end, middle + 0.095)
        c.box("li", start - 0.08, y, end + 0.08, y + width)
        c.cuts("mcon", start, y + 0.11, end, y + width - 0.11)
        c.box("met1", start - 0.05, y + 0.05, end + 0.05, y + width - 0.05)


if __name__ == "__main__":
    write(build, "ota_ab")
