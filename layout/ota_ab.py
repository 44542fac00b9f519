import os
import sys

import klayout.db as db

GRID = 0.005
SD = 0.29
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "met1pin": (68, 16), "met2pin": (69, 16),
}
PIN_LAYERS = ("met1pin", "met2pin")
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        corners = [round(snap(value) / self.layout.dbu) for value in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
        self.cell.shapes(index).insert(db.Box(*corners))

    def cuts(self, layer, x1, y1, x2, y2):
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + "pin", x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[layer + "pin"])
        centre = db.DPoint(snap((x1 + x2) / 2), snap((y1 + y2) / 2)).to_itype(self.layout.dbu)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(centre)))


def via1(sheet, x1, y1, x2, y2):
    sheet.cuts("via", x1, y1, x2, y2)


def via1_pad(sheet, x, y):
    # one via1 with met1 and met2 pads that meet every enclosure rule
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
    sheet.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


class Row:
    # fingers side by side with a dummy at each end, a gate strap above or below, drains up to met2 tracks

    def __init__(self, sheet, x0, y0, width, length, strips, gates, pmos, bus=None, tracks=None):
        self.sheet, self.y0, self.width, self.length = sheet, y0, width, length
        pitch = length + SD
        sides = [gates[0][1]] + [side for _, side in gates] + [gates[-1][1]]
        nets = [strips[0]] + list(strips) + [strips[-1]]
        count = len(sides)
        self.nets = nets
        self.x1, self.x2 = x0, x0 + count * length + (count + 1) * SD
        self.centres = [x0 + SD / 2 + index * pitch for index in range(count + 1)]
        self.tracks = {net: (y0 + low, y0 + high) for net, (low, high) in (tracks or {}).items()}
        lefts = [x0 + SD + index * pitch for index in range(count)]
        y1, y2 = y0, y0 + width

        sheet.box("diff", self.x1, y1, self.x2, y2)
        implant = "psdm" if pmos else "nsdm"
        sheet.box(implant, self.x1 - 0.125, y1 - 0.125, self.x2 + 0.125, y2 + 0.125)
        if pmos:
            sheet.box("lvtn", self.x1 - 0.18, y1 - 0.18, self.x2 + 0.18, y2 + 0.18)

        # fingers
        for left, side in zip(lefts, sides):
            near, far = (y1 - 0.13, y2 + 0.52) if side == "top" else (y1 - 0.52, y2 + 0.13)
            sheet.box("poly", left, near, left + length, far)

        # gate straps, one net a side; poly contacts keep 0.235 um from p diffusion
        self.strap = {}
        for side in ("top", "bottom"):
            real = [index for index in range(1, count - 1) if sides[index] == side]
            if not real:
                continue
            groups, start = [], real[0]
            for previous, index in zip(real, real[1:] + [None]):
                if index != previous + 1:
                    groups.append((start, previous))
                    start = index
            for first, last in groups:
                piece = (lefts[first], lefts[last] + length)
                low, high = self.band(side, 0.16, 0.52)
                sheet.box("poly", piece[0], low, piece[1], high)
                low, high = self.band(side, 0.255, 0.425)
                sheet.cuts("licon", piece[0] + 0.2, low, piece[1] - 0.2, high)
            left, right = lefts[real[0]], lefts[real[-1]] + length
            low, high = self.band(side, 0.255, 0.425)
            sheet.box("li", left + 0.12, low, right - 0.12, high)
            sheet.cuts("mcon", left + 0.14, low, right - 0.14, high)
            low, high = self.band(side, 0.2, 0.48)
            sheet.box("met1", left, low, right, high)
            self.strap[side] = (left, low, right, high)
            fingers = [index for index in range(count) if sides[index] == side]
            low, high = self.band(side, 0.155, 0.525)
            sheet.box("npc", lefts[fingers[0]] - 0.1, low, lefts[fingers[-1]] + length + 0.1, high)

        # dummies, gate and outer strip on the end strip so that they stay off
        for finger, outer, inner in ((0, 0, 1), (count - 1, count, count - 1)):
            side = sides[finger]
            low, high = self.band(side, 0.16, 0.52)
            sheet.box("poly", lefts[finger], low, lefts[finger] + length, high)
            low, high = self.band(side, 0.255, 0.425)
            sheet.cuts("licon", lefts[finger] + 0.1, low, lefts[finger] + length - 0.1, high)
            left, right = sorted((self.centres[outer], self.centres[inner]))
            sheet.box("li", left - 0.085, low, right + 0.085, high)
            for strip in (outer, inner):
                reach = (y1 + 0.12, high) if side == "top" else (low, y2 - 0.12)
                sheet.box("li", self.centres[strip] - 0.085, reach[0], self.centres[strip] + 0.085, reach[1])

        # source and drain strips
        for index, (centre, net) in enumerate(zip(self.centres, nets)):
            sheet.cuts("licon", centre - 0.085, y1 + 0.2, centre + 0.085, y2 - 0.2)
            sheet.box("li", centre - 0.085, y1 + 0.12, centre + 0.085, y2 - 0.12)
            if index in (0, count):
                continue
            sheet.cuts("mcon", centre - 0.085, y1 + 0.12, centre + 0.085, y2 - 0.12)
            sheet.box("met1", centre - 0.13, y1 + 0.06, centre + 0.13, y2 - 0.06)
            if bus and net == bus[0]:
                low, high = self.band(bus[1], -0.1, 0.95)
                sheet.box("met1", centre - 0.13, low, centre + 0.13, high)
            if net in self.tracks:
                low, high = self.tracks[net]
                via1(sheet, centre - 0.075, low + 0.055, centre + 0.075, high - 0.055)

        self.bus = None
        if bus:
            joined = [centre for centre, net in zip(self.centres[1:-1], nets[1:-1]) if net == bus[0]]
            low, high = self.band(bus[1], 0.45, 0.95)
            self.bus = (joined[0] - 0.13, low, joined[-1] + 0.13, high)
            sheet.box("met1", *self.bus)

    def band(self, side, near, far):
        if side == "top":
            return self.y0 + self.width + near, self.y0 + self.width + far
        return self.y0 - far, self.y0 - near

    def last(self, net):
        return max(centre for centre, name in zip(self.centres[1:-1], self.nets[1:-1]) if name == net)

    def gate_pad(self, side):
        # via1 at the left end of a gate strap: (x, y) of its centre
        left, low, _, high = self.strap[side]
        x, y = left + 0.16, (low + high) / 2
        via1_pad(self.sheet, x, y)
        return x, y


def ring(sheet, x1, y1, x2, y2, ntap, metal_sides=()):
    # corner contacts stay 0.35 um in, since a tap must overlap its contact by 0.12 um one way
    implant = "nsdm" if ntap else "psdm"
    sides = {
        "bottom": (x1, y1, x2, y1 + SD), "top": (x1, y2 - SD, x2, y2),
        "left": (x1, y1, x1 + SD, y2), "right": (x2 - SD, y1, x2, y2),
    }
    for name, (left, bottom, right, top) in sides.items():
        sheet.box("tap", left, bottom, right, top)
        sheet.box("li", left, bottom, right, top)
        sheet.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        along, up = (0.35, 0.06) if name in ("bottom", "top") else (0.06, 0.45)
        sheet.cuts("licon", left + along, bottom + up, right - along, top - up)
        if name in metal_sides:
            sheet.box("met1", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
            along = min(along, 0.06)
            sheet.cuts("mcon", left + along, bottom + up, right - along, top - up)


def tap_strip(sheet, x1, x2, y1, y2, ntap):
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("nsdm" if ntap else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.cuts("licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
    sheet.box("li", x1, y1, x2, y2)
    sheet.cuts("mcon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
    sheet.box("met1", x1, y1, x2, y2)


def link(sheet, low, high, left, right, lane=None):
    # met2 track from left to right, with a via1 down to a channel lane
    sheet.box("met2", left, low, right, high)
    if lane is not None:
        y = (low + high) / 2
        sheet.box("via", lane - 0.075, y - 0.075, lane + 0.075, y + 0.075)


def draw(layout):
    cell = layout.create_cell("ota_ab")
    sheet = Sheet(cell)
    width, height = 85.0, 37.6
    x0, output_x = 6.3, 49.4

    # nmos band
    # first-stage mirror in abba order, d1 at the ends, dummies outside
    mirror = Row(sheet, x0, 1.95, 6.0, 3.0, ["d1", "vss", "x", "vss", "d1"], [("d1", "top")] * 4, False,
                 bus=("vss", "bottom"), tracks={"d1": (2.65, 3.15), "x": (4.05, 4.55)})
    # xnd beside xne on a shared source
    sense = Row(sheet, mirror.x2 + 0.8, 1.95, 2.0, 1.0, ["z", "vss", "y"], [("z", "top")] * 2, False,
                bus=("vss", "bottom"), tracks={"y": (0.3, 0.7), "z": (1.25, 1.65)})
    # xna as the middle unit of xno
    sink = Row(sheet, sense.x2 + 0.8, 1.95, 4.0, 1.0,
               ["vss", "out", "vss", "out", "vss", "z", "vss", "out", "vss", "out", "vss"], [("x", "top")] * 10, False,
               bus=("vss", "bottom"), tracks={"z": (1.25, 1.65), "out": (2.15, 3.65)})

    # pmos band
    # input pair in abba order on shared tail strips, inn gates above and inp gates below
    pair = Row(sheet, x0, 11.3, 5.0, 2.0, ["tail", "d1", "tail", "x", "tail", "x", "tail", "d1", "tail"],
               [("inn", "top")] * 2 + [("inp", "bottom")] * 4 + [("inn", "top")] * 2, True,
               tracks={"x": (0.5, 1.0), "tail": (2.0, 3.0), "d1": (4.0, 4.5)})
    # bias mirror units interleaved, xpb in the middle
    units = ["tail", "z", "tail", "z", "tail", "ibias", "tail", "z", "tail", "z"]
    bias = Row(sheet, x0, 17.7, 5.0, 1.0, ["vdd"] + [net for unit in units for net in (unit, "vdd")],
               [("ibias", "bottom")] * 20, True,
               bus=("vdd", "top"), tracks={"ibias": (0.4, 0.8), "z": (1.7, 2.2), "tail": (3.1, 4.1)})
    source_b = Row(sheet, x0, 24.1, 5.0, 1.0, ["vdd"] + ["out", "vdd"] * 12, [("y", "top")] * 24, True,
                   bus=("vdd", "bottom"), tracks={"out": (0.4, 4.5)})
    # xpd as the middle units of the first xpo row
    units = ["out"] * 6 + ["y"] * 3 + ["out"] * 6
    source_a = Row(sheet, x0, 30.5, 5.0, 1.0, ["vdd"] + [net for unit in units for net in (unit, "vdd")],
                   [("y", "bottom")] * 30, True,
                   bus=("vdd", "top"), tracks={"y": (0.4, 0.8), "out": (1.3, 4.6)})

    # rails, rings and a well tap under the middle vdd bus
    sheet.box("met1", 0, 0, width, 1.0)
    sheet.box("met1", 0, source_a.bus[3], width, height)
    ring(sheet, 0.55, 0.355, 61.09, 9.09, False, ("bottom", "left", "right"))
    ring(sheet, 0.55, 10.25, 48.89, 37.24, True, ("top", "left", "right"))
    sheet.box("nwell", 0.3, 10.0, 49.14, 37.49)
    sheet.box("met1", bias.bus[0], bias.bus[1], 48.92, bias.bus[3])
    tap_strip(sheet, bias.x1, source_b.x2, bias.bus[1] + 0.05, bias.bus[3] - 0.05, True)

    # channel lanes run on met1, links cross them on met2
    lane = {"y": 1.7, "z": 2.6, "tail": 3.5, "d1": 4.4, "x": 5.3}
    reach = {"y": (sense, source_a), "z": (sense, bias), "tail": (pair, bias), "d1": (mirror, pair), "x": (mirror, pair)}
    for net, (low, high) in reach.items():
        sheet.box("met1", lane[net] - 0.2, low.tracks[net][0], lane[net] + 0.2, high.tracks[net][1])
    for row, nets in ((mirror, ["d1"]), (sense, ["y", "z"]), (pair, ["x", "tail", "d1"]), (bias, ["z", "tail"])):
        for net in nets:
            link(sheet, *row.tracks[net], lane[net] - 0.2, row.last(net) + 0.2, lane[net])
    link(sheet, *source_a.tracks["y"], lane["y"] - 0.2, source_a.last("y") + 0.2, lane["y"])
    link(sheet, *sink.tracks["z"], sense.last("z"), sink.last("z") + 0.2)

    # gates to their nets
    x, y = mirror.gate_pad("top")
    link(sheet, y - 0.15, y + 0.15, lane["d1"] - 0.2, x, lane["d1"])
    x, y = sense.gate_pad("top")
    sheet.box("met2", x - 0.16, sense.tracks["z"][0], x + 0.16, y)
    x, y = bias.gate_pad("bottom")
    sheet.box("met2", x - 0.16, y, x + 0.16, bias.tracks["ibias"][1])
    for row, side in ((source_a, "bottom"), (source_b, "top")):
        x, y = row.gate_pad(side)
        link(sheet, y - 0.15, y + 0.15, lane["y"] - 0.2, x, lane["y"])
    # x runs from the mirror over to the xno gate strap and on to the resistor
    x, _ = sink.gate_pad("top")
    link(sheet, *mirror.tracks["x"], lane["x"] - 0.2, x + 0.16, lane["x"])

    # out from both xpo rows and xno to one strap at the capacitor
    for row in (sink, source_b, source_a):
        link(sheet, *row.tracks["out"], row.centres[1] - 0.2, output_x + 2.0)
    sheet.box("met2", output_x, sink.tracks["out"][0], output_x + 2.0, height)

    # ports
    for name, side in (("inn", "top"), ("inp", "bottom")):
        x, y = pair.gate_pad(side)
        sheet.box("met2", 0, y - 0.15, x, y + 0.15)
        sheet.pin("met2", name, 0, y - 0.6, 1.2, y + 0.6)
    low, high = bias.tracks["ibias"]
    link(sheet, low, high, 0, bias.last("ibias") + 0.2)
    sheet.pin("met2", "ibias", 0, (low + high) / 2 - 0.6, 1.2, (low + high) / 2 + 0.6)
    sheet.pin("met2", "out", output_x, height - 1.2, output_x + 2.0, height)
    sheet.pin("met1", "vdd", 0, height - 1.0, width, height)
    sheet.pin("met1", "vss", 0, 0, width, 1.0)

    # miller resistor beside the xno gate strap
    resistor(sheet, 52.5, 5.75, 1.0, 3.0)
    strap = sink.strap["top"]
    sheet.box("met1", strap[2], strap[1], 52.6, strap[3])

    # miller capacitor, bottom plate on out and via2 down to the strap
    capacitor(sheet, 51.6, 3.9, 33.0, 33.0)
    sheet.box("met3", output_x + 0.1, 3.76, 51.6, 37.04)
    sheet.cuts("via2", output_x + 0.15, 4.2, output_x + 1.9, 36.9)

    # top plate down to the resistor, its met3 landing 1.2 um clear of the bottom plate
    sheet.box("met3", 57.8, 1.1, 59.9, 2.4)
    sheet.cuts("via3", 58.8, 1.2, 59.8, 2.3)
    sheet.box("met4", 58.7, 1.1, 59.9, 4.3)
    sheet.cuts("via2", 57.9, 1.2, 58.5, 2.3)
    sheet.box("met2", 57.85, 1.15, 58.55, 6.6)
    via1(sheet, 58.0, 5.9, 58.4, 6.6)

    sheet.box("boundary", 0, 0, width, height)
    return cell


def resistor(sheet, x, y, width, length):
    # res_high_po along x, 2.08 um heads with one slot contact each
    body = (x + 2.08, x + 2.08 + length)
    right = body[1] + 2.08
    sheet.box("poly", x, y, right, y + width)
    sheet.box("polyres", body[0], y, body[1], y + width)
    sheet.box("rpm", x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)
    sheet.box("psdm", x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)
    sheet.box("npc", x - 0.095, y - 0.095, right + 0.095, y + width + 0.095)
    middle = y + width / 2
    for start, end in ((x + 0.08, body[0]), (body[1], right - 0.08)):
        sheet.box("licon", start, middle - 0.095, end, middle + 0.095)
        sheet.box("li", start - 0.08, y, end + 0.08, y + width)
        sheet.cuts("mcon", start, y + 0.11, end, y + width - 0.11)
        sheet.box("met1", start - 0.05, y + 0.05, end + 0.05, y + width - 0.05)


def capacitor(sheet, x, y, width, length):
    sheet.box("capm", x, y, x + width, y + length)
    sheet.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    sheet.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    sheet.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)


def ports(cell):
    layout = cell.layout()
    found = {}
    for name in PIN_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(db.Point(point.x, point.y)):
                    found[shape.text.string] = box
    return found


def write(draw, default):
    """Draws a cell into a new layout and writes it to the path on the command line, or to the default."""
    target = sys.argv[1] if len(sys.argv) > 1 else default
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)


if __name__ == "__main__":
    write(draw, "build/layout/ota_ab.gds")
