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
    "met1pin": (68, 16), "met2pin": (69, 16), "met3pin": (70, 16), "met4pin": (71, 16),
    "met1label": (68, 5), "met2label": (69, 5), "met3label": (70, 5), "met4label": (71, 5),
}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["met1", "met2", "met3", "met4"]
VIAS = ["via", "via2", "via3"]
ENCLOSE = {"via": 0.085, "via2": 0.085, "via3": 0.09}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    # old_centring places cuts by the older form of the same centring sum. Where the start of a cut array falls
    # halfway between grid points, rounding noise moves it 5 nm one way or the other, and the two forms differ.
    # ota_ab keeps the older form so that its GDS stays the same, and new cells leave it off.
    def __init__(self, layout, name, old_centring=False):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.outline = (0, 0, 1e6, 1e6)
        self.old_centring = old_centring

    def box(self, layer, x0, y0, x1, y1):
        # wires that run out to a port stop at the outline
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        x0, x1 = snap(max(x0, self.outline[0])), snap(min(x1, self.outline[2]))
        y0, y1 = snap(max(y0, self.outline[1])), snap(min(y1, self.outline[3]))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, margin=0.0):
        # as many cuts as fit inside the margin, centred
        size, space = CUTS[layer]
        pitch = size + space
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left, bottom = self._start(x0, x1, columns, size, space), self._start(y0, y1, rows, size, space)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def _start(self, low, high, count, size, space):
        if self.old_centring:
            return snap((low + high - count * size - (count - 1) * space) / 2)
        return snap((low + high - count * (size + space) + space) / 2)

    def line(self, layer, points, width):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, low, high, x, y):
        # one cut a level from metal low up to metal high, every metal grown to enclose it
        for kind in VIAS[METALS.index(low):METALS.index(high)]:
            half = CUTS[kind][0] / 2 + ENCLOSE[kind]
            box = (x - half, y - half, x + half, y + half)
            self.box(METALS[VIAS.index(kind)], *box)
            self.box(METALS[VIAS.index(kind) + 1], *box)
            self.cuts(kind, *box, ENCLOSE[kind])

    def via1_pad(self, x, y):
        # one via1 with met1 and met2 pads that meet every enclosure rule
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def pin(self, metal, name, x0, y0, x1, y1, text="label"):
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + "pin", x0, y0, x1, y1)
        label = db.DText(name, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.cell.shapes(self.layout.layer(*LAYERS[metal + text])).insert(label)

    def place(self, child, x, y, mirror=False):
        transform = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    # taps and rings
    def tap(self, x0, y0, x1, y1, kind="p", metal=True, cut=None, inset=(0.06, 0.06)):
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        x0, y0, x1, y1 = cut or (x0, y0, x1, y1)
        along, up = inset
        self.cuts("licon", x0 + along, y0 + up, x1 - along, y1 - up)
        if metal:
            self.box("met1", x0, y0, x1, y1)
            self.cuts("mcon", x0 + along, y0 + up, x1 - along, y1 - up)

    def ring(self, x0, y0, x1, y1, kind="p", width=0.41, sides="tb"):
        # met1 only on the named sides, so that lines can cross the others on met1
        inner = (y0 + width + 0.11, y1 - width - 0.11)
        self.tap(x0, y0, x1, y0 + width, kind, "b" in sides)
        self.tap(x0, y1 - width, x1, y1, kind, "t" in sides)
        self.tap(x0, y0, x0 + width, y1, kind, "l" in sides, (x0, inner[0], x0 + width, inner[1]))
        self.tap(x1 - width, y0, x1, y1, kind, "r" in sides, (x1 - width, inner[0], x1, inner[1]))
        margin = width + 0.125
        self.box("nsdm" if kind == "p" else "psdm", x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        if kind == "n":
            self.box("nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        return (x0, y0, x1, y1)

    def narrow_ring(self, x0, y0, x1, y1, kind="p", sides="tb"):
        # corner contacts stay 0.35 um in, since a tap must overlap its contact by 0.12 um one way
        implant = "psdm" if kind == "p" else "nsdm"
        bars = {
            "b": (x0, y0, x1, y0 + SD), "t": (x0, y1 - SD, x1, y1),
            "l": (x0, y0, x0 + SD, y1), "r": (x1 - SD, y0, x1, y1),
        }
        for side, (left, bottom, right, top) in bars.items():
            self.box("tap", left, bottom, right, top)
            self.box("li", left, bottom, right, top)
            self.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
            along, up = (0.35, 0.06) if side in "bt" else (0.06, 0.45)
            self.cuts("licon", left + along, bottom + up, right - along, top - up)
            if side in sides:
                self.box("met1", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
                along = min(along, 0.06)
                self.cuts("mcon", left + along, bottom + up, right - along, top - up)
        return (x0, y0, x1, y1)

    # mim capacitors
    def mim(self, x, y, width, length):
        self.box("capm", x, y, x + width, y + length)
        bottom = self.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
        top = self.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
        self.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)
        return bottom, top

    def mim_array(self, x, y, columns, rows, size, offset, gap=1.2):
        # one met4 strip across each row of units. magic counts met4 over a capm as wiring capacitance between
        # the plates, on top of the device itself, so a full sheet of met4 would add about 4 % to every capacitor.
        pitch = size + gap
        width, height = columns * pitch - gap, rows * pitch - gap
        plate = self.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
        strips = []
        for row in range(rows):
            low = y + row * pitch + offset
            for column in range(columns):
                left = x + column * pitch
                self.box("capm", left, y + row * pitch, left + size, y + row * pitch + size)
                self.cuts("via3", left + 0.3, low + 0.1, left + size - 0.3, low + 0.5)
            strips.append(self.box("met4", x + 0.2, low, x + width - 0.2, low + 0.6))
        return plate, strips


# transistors
# fingers over one diffusion strip, gates joined by a poly strap above or below it. columns count from
# the left, even ones are sources and odd ones drains.
class Mos:
    def __init__(self, canvas, x, y, width, length, fingers, channel="n", lvt=False, strap="below", reach=(0.6, 0.6)):
        self.canvas, self.y, self.fingers = canvas, y, fingers
        pitch = SD + length
        self.right = x + fingers * pitch + SD
        self.top = y + width
        self.columns = [x + i * pitch for i in range(fingers + 1)]

        canvas.box("diff", x, y, self.right, self.top)
        canvas.box("nsdm" if channel == "n" else "psdm", x - 0.125, y - 0.125, self.right + 0.125, self.top + 0.125)
        if lvt:
            canvas.box("lvtn", x - 0.18, y - 0.9, self.right + 0.18, self.top + 0.9)

        # source and drain columns
        self.metal = []
        for left in self.columns:
            canvas.box("li", left + 0.06, y - 0.04, left + 0.23, self.top + 0.04)
            canvas.cuts("licon", left + 0.06, y + 0.06, left + 0.23, self.top - 0.06)
            canvas.cuts("mcon", left + 0.06, y + 0.06, left + 0.23, self.top - 0.06)
            self.metal.append(canvas.box("met1", left + 0.015, y - 0.02, left + 0.275, self.top + 0.02))

        # gates and their strap
        below = strap == "below"
        for left in self.columns[:-1]:
            gate = left + SD
            if below:
                canvas.box("poly", gate, y - 0.25, gate + length, self.top + 0.13)
            else:
                canvas.box("poly", gate, y - 0.13, gate + length, self.top + 0.25)
        self.start, self.end = x - reach[0], self.right + reach[1]
        edge = y - 0.25 if below else self.top + 0.25
        sign = -1 if below else 1
        canvas.box("poly", self.start, edge, self.end, edge + sign * 0.38)
        self.middle = edge + sign * 0.19
        canvas.box("npc", self.start - 0.05, self.middle - 0.185, self.end + 0.05, self.middle + 0.185)
        canvas.box("li", self.start + 0.05, self.middle - 0.085, self.end - 0.05, self.middle + 0.085)
        canvas.cuts("licon", self.start + 0.13, self.middle - 0.085, self.end - 0.13, self.middle + 0.085)
        self.bottom = min(y - 0.13, edge + sign * 0.38) if below else y - 0.13
        self.ceiling = self.top + 0.13 if below else edge + 0.38

    def gate(self, side="left", metal="met1"):
        x = self.start + 0.25 if side == "left" else self.end - 0.25
        self.canvas.cuts("mcon", x - 0.085, self.middle - 0.085, x + 0.085, self.middle + 0.085)
        self.canvas.box("met1", x - 0.2, self.middle - 0.2, x + 0.2, self.middle + 0.2)
        if metal != "met1":
            self.canvas.via("met1", metal, x, self.middle)
        return x, self.middle

    def bus(self, columns, y0, y1):
        boxes = [self.metal[i] for i in columns]
        for box in boxes:
            self.canvas.cuts("via", box[0], y0, box[2], y1, 0.055)
        return self.canvas.box("met2", min(box[0] for box in boxes), y0 - 0.03, max(box[2] for box in boxes), y1 + 0.03)

    def centre(self, column):
        return self.columns[column] + SD / 2

    def tie(self, column, high, y):
        self.canvas.via("met1", high, self.centre(column), y)

    def sources(self):
        return list(range(0, self.fingers + 1, 2))

    def drains(self):
        return list(range(1, self.fingers + 1, 2))


class Row:
    # fingers side by side with a dummy at each end, a gate strap above or below, drains up to met2 tracks

    def __init__(self, canvas, x0, y0, width, length, strips, gates, channel="n", bus=None, tracks=None):
        self.canvas, self.y0, self.width, self.length = canvas, y0, width, length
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

        canvas.box("diff", self.x1, y1, self.x2, y2)
        implant = "psdm" if channel == "p" else "nsdm"
        canvas.box(implant, self.x1 - 0.125, y1 - 0.125, self.x2 + 0.125, y2 + 0.125)
        if channel == "p":
            canvas.box("lvtn", self.x1 - 0.18, y1 - 0.18, self.x2 + 0.18, y2 + 0.18)

        # fingers
        for left, side in zip(lefts, sides):
            near, far = (y1 - 0.13, y2 + 0.52) if side == "top" else (y1 - 0.52, y2 + 0.13)
            canvas.box("poly", left, near, left + length, far)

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
                canvas.box("poly", piece[0], low, piece[1], high)
                low, high = self.band(side, 0.255, 0.425)
                canvas.cuts("licon", piece[0] + 0.2, low, piece[1] - 0.2, high)
            left, right = lefts[real[0]], lefts[real[-1]] + length
            low, high = self.band(side, 0.255, 0.425)
            canvas.box("li", left + 0.12, low, right - 0.12, high)
            canvas.cuts("mcon", left + 0.14, low, right - 0.14, high)
            low, high = self.band(side, 0.2, 0.48)
            canvas.box("met1", left, low, right, high)
            self.strap[side] = (left, low, right, high)
            fingers = [index for index in range(count) if sides[index] == side]
            low, high = self.band(side, 0.155, 0.525)
            canvas.box("npc", lefts[fingers[0]] - 0.1, low, lefts[fingers[-1]] + length + 0.1, high)

        # dummies, gate and outer strip on the end strip so that they stay off
        for finger, outer, inner in ((0, 0, 1), (count - 1, count, count - 1)):
            side = sides[finger]
            low, high = self.band(side, 0.16, 0.52)
            canvas.box("poly", lefts[finger], low, lefts[finger] + length, high)
            low, high = self.band(side, 0.255, 0.425)
            canvas.cuts("licon", lefts[finger] + 0.1, low, lefts[finger] + length - 0.1, high)
            left, right = sorted((self.centres[outer], self.centres[inner]))
            canvas.box("li", left - 0.085, low, right + 0.085, high)
            for strip in (outer, inner):
                reach = (y1 + 0.12, high) if side == "top" else (low, y2 - 0.12)
                canvas.box("li", self.centres[strip] - 0.085, reach[0], self.centres[strip] + 0.085, reach[1])

        # source and drain strips
        for index, (centre, net) in enumerate(zip(self.centres, nets)):
            canvas.cuts("licon", centre - 0.085, y1 + 0.2, centre + 0.085, y2 - 0.2)
            canvas.box("li", centre - 0.085, y1 + 0.12, centre + 0.085, y2 - 0.12)
            if index in (0, count):
                continue
            canvas.cuts("mcon", centre - 0.085, y1 + 0.12, centre + 0.085, y2 - 0.12)
            canvas.box("met1", centre - 0.13, y1 + 0.06, centre + 0.13, y2 - 0.06)
            if bus and net == bus[0]:
                low, high = self.band(bus[1], -0.1, 0.95)
                canvas.box("met1", centre - 0.13, low, centre + 0.13, high)
            if net in self.tracks:
                low, high = self.tracks[net]
                canvas.cuts("via", centre - 0.075, low + 0.055, centre + 0.075, high - 0.055)

        self.bus = None
        if bus:
            joined = [centre for centre, net in zip(self.centres[1:-1], nets[1:-1]) if net == bus[0]]
            low, high = self.band(bus[1], 0.45, 0.95)
            self.bus = (joined[0] - 0.13, low, joined[-1] + 0.13, high)
            canvas.box("met1", *self.bus)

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
        self.canvas.via1_pad(x, y)
        return x, y


def around(devices, margin=0.5, width=0.41):
    left = min(device.start for device in devices) - margin - width
    right = max(device.end for device in devices) + margin + width
    bottom = min(device.bottom for device in devices) - margin - width
    top = max(device.ceiling for device in devices) + margin + width
    return left, bottom, right, top


def cell_ports(cell):
    # pin boxes of a drawn cell by the name of the text on them
    layout = cell.layout()
    found = {}
    for metal in METALS:
        pins = layout.find_layer(*LAYERS[metal + "pin"])
        if pins is None:
            continue
        boxes = [shape.box for shape in cell.shapes(pins).each() if shape.is_box()]
        for kind in ("pin", "label"):
            index = layout.find_layer(*LAYERS[metal + kind])
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                for box in boxes:
                    if box.contains(db.Point(point.x, point.y)):
                        found[shape.text.string] = box.to_dtype(layout.dbu)
    return found


def write(build, name):
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{name}.gds"
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
