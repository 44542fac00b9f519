import ota_ab
from draw import Canvas, Mos, around, cell_ports, write

UNIT = 15.66
OTA_X = 5.5

# nmos as (name, column 0, column 1, gate, lvt, width), pmos halves of the switches as (name, x, columns, gate)
NMOS = [
    ("xa1", "ina", "vcmo", "p1", True, 2), ("xa2", "ina", "o1", "p2", True, 2),
    ("ma3", "outa", "vcmi", "p1e", False, 2), ("ma4", "outa", "a2", "p2e", False, 2),
    ("xb1", "inb", "o1", "p1", True, 2), ("xb2", "inb", "vcmo", "p2", True, 2),
    ("mb3", "outb", "vcmi", "p1e", False, 2), ("mb4", "outb", "a2", "p2e", False, 2),
    ("unity", "o2", "a2", "rs", False, 1), ("xout", "right", "o2", "rsb", True, 2),
    ("xcentre", "right", "vcmo", "rs", True, 2),
]
PMOS = [
    ("xa1", 11.0, "ina", "vcmo", "p1b"), ("xa2", 15.0, "ina", "o1", "p2b"),
    ("xb1", 27.0, "inb", "o1", "p1b"), ("xb2", 31.0, "inb", "vcmo", "p2b"),
    ("xout", 47.0, "right", "o2", "rs"), ("xcentre", 51.0, "right", "vcmo", "rsb"),
]
TRACKS = ["out", "o2", "a2", "o1", "vcmo", "vcmi", "right", "ina", "inb", "outa", "outb"]
N_LINES = ["p1", "p2", "p1e", "p2e", "rs", "rsb"]
P_LINES = ["p1b", "p2b", "rs", "rsb"]
CORRIDOR = {"vss": 1.0, "vcmi": 2.0, "rs": 3.0, "rsb": 4.0}


def reach(c, device, column, y):
    # source or drain column on met1 to a met2 track, with one via1
    box = device.metal[column]
    low, high = sorted((y - 0.165 if y < box[1] else y + 0.165, box[1] if y < box[1] else box[3]))
    c.box("met1", box[0], low, box[2], high)
    x = device.centre(column)
    c.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return x


def build(layout):
    c = Canvas(layout, "integ2")
    ota = ota_ab.build(layout)
    ports = cell_ports(ota)
    height = ota.dbbox().height()
    pins = {}

    # floorplan, from the bottom: ota, pmos gate lines, pmos row, tracks, nmos row, nmos gate lines, capacitors
    c.place(ota, OTA_X, 0)
    p_line = {net: height + 1.0 + 0.7 * i for i, net in enumerate(P_LINES)}
    p_y = p_line["rsb"] + 0.9 + 1.54
    track = {net: p_y + 4 + 1.04 + 1.2 + 0.8 * i for i, net in enumerate(TRACKS)}
    n_y = track["outb"] + 1.2 + 1.04
    n_line = {net: n_y + 2 + 1.54 + 1.0 + 0.7 * i for i, net in enumerate(N_LINES)}
    cap_y = n_line["rsb"] + 1.8

    # switches; each pmos sits between two nmos in x, so that their drops to the tracks never meet
    nmos = [(Mos(c, 9.0 + 4 * i, n_y, width, 0.15, 1, lvt=lvt, strap="above"), nets, gate)
            for i, (_, *nets, gate, lvt, width) in enumerate(NMOS)]
    pmos = [(Mos(c, x, p_y, 4, 0.35, 1, "p", lvt=True, strap="below"), nets, gate)
            for _, x, *nets, gate in PMOS]
    n_ring = c.ring(*around([device for device, _, _ in nmos]), sides="t")
    p_ring = c.ring(*around([device for device, _, _ in pmos]), kind="n", sides="b")

    # gates up or down to their phase lines
    ends = {}
    for group, lines in ((nmos, n_line), (pmos, p_line)):
        for device, _, gate in group:
            x, y = device.gate("left")
            c.via("met1", "met2", x, y)
            c.line("met2", [(x, y), (x, lines[gate])], 0.3)
            c.via("met1", "met2", x, lines[gate])
            key = (gate, lines is n_line)
            ends[key] = max(ends.get(key, 0), x + 0.3)
    for (net, upper), right in ends.items():
        y = (n_line if upper else p_line)[net]
        c.line("met1", [(0, y), (right, y)], 0.3)

    # sources and drains onto the tracks
    spans = {net: [] for net in TRACKS}
    for device, nets, _ in nmos + pmos:
        for column, net in enumerate(nets):
            spans[net].append(reach(c, device, column, track[net]))

    # capacitors from one 0.5 pF unit, top plates on met4 strips
    pitch = UNIT + 1.2
    ca_x, cb_x, cf_x = OTA_X + 1.5, OTA_X + 37.1, OTA_X + 55.9
    ca_plate, (ca_strip,) = c.mim_array(ca_x, cap_y, 2, 1, UNIT, 0.3)
    cb_plate, (cb_strip,) = c.mim_array(cb_x, cap_y, 1, 1, UNIT, 0.3)
    cf_plate, (cf_strip,) = c.mim_array(cf_x, cap_y, 3, 1, UNIT, 0.3)
    strip_y = cap_y + 0.6
    for net, x in (("ina", ca_x + 1.0), ("inb", cb_x + 1.0), ("right", cf_x + 1.0)):
        c.line("met3", [(x, cap_y), (x, track[net])], 0.6)
        c.via("met2", "met3", x, track[net])
        spans[net].append(x)
    for net, x in (("outa", ca_x + 2 * pitch - 2.2), ("outb", cb_x + UNIT - 1.0), ("a2", cf_x + 3.0)):
        c.line("met4", [(x, strip_y), (x, track[net])], 0.6)
        c.via("met2", "met4", x, track[net])
        c.box("met3", x - 0.3, track[net] - 0.3, x + 0.3, track[net] + 0.3)
        spans[net].append(x)

    # ota output up to its track beside its own met3, clear of the miller capacitor
    out_x = OTA_X + ports["out"].left + 0.5
    c.line("met3", [(out_x, height - 1.6), (out_x, track["out"])], 0.4)
    c.via("met2", "met3", out_x, track["out"])
    spans["out"].append(out_x)

    # ota inputs and bias out to the left edge, vcmi also up the corridor to its track
    for port, net in (("inp", "vcmi"), ("inn", "inn"), ("ibias", "ib2")):
        box = ports[port]
        c.box("met2", 0, box.bottom, OTA_X + box.right, box.top)
        pins[net] = ("met2", 0, box.bottom, 1.2, box.top)
    y = ports["inp"].center().y
    x = CORRIDOR["vcmi"]
    c.via("met2", "met3", x, y)
    c.line("met3", [(x, y), (x, track["vcmi"])], 0.4)
    c.via("met2", "met3", x, track["vcmi"])
    spans["vcmi"].append(x)

    # tracks, the ports among them run out to the left edge
    for net, xs in spans.items():
        left = 0 if net in ("out", "o2", "a2", "o1", "vcmo") else min(xs) - 0.3
        c.line("met2", [(left, track[net]), (max(xs) + 0.3, track[net])], 0.3)
        if left == 0:
            pins[net] = ("met2", 0, track[net] - 0.15, 1.2, track[net] + 0.15)

    # rs and rsb reach both rows through the corridor
    for net in ("rs", "rsb"):
        x = CORRIDOR[net]
        c.via("met1", "met3", x, p_line[net])
        c.via("met1", "met3", x, n_line[net])
        c.line("met3", [(x, p_line[net]), (x, n_line[net])], 0.4)
    for net in N_LINES + ["p1b", "p2b"]:
        y = n_line[net] if net in n_line else p_line[net]
        pins[net] = ("met1", 0, y - 0.15, 1.2, y + 0.15)

    # supplies: the pmos ring from the ota's vdd rail, the nmos ring down the corridor to its vss rail
    vdd, vss = ports["vdd"], ports["vss"]
    for x in (13.0, 29.0, 49.0):
        c.via("met1", "met2", x, vdd.center().y)
        c.line("met2", [(x, vdd.center().y), (x, p_ring[1] + 0.205)], 0.3)
        c.via("met1", "met2", x, p_ring[1] + 0.205)
    c.box("met1", 0, vdd.bottom, OTA_X + 1.0, vdd.top)
    c.box("met1", 0, vss.bottom, OTA_X + 1.0, vss.top)
    x, y = CORRIDOR["vss"], n_ring[3] - 0.205
    c.box("met1", x - 0.2, n_ring[3] - 0.41, n_ring[0] + 0.5, n_ring[3])
    c.via("met1", "met3", x, y)
    c.via("met1", "met3", x, vss.center().y)
    c.line("met3", [(x, vss.center().y), (x, y)], 0.4)
    pins["vdd"] = ("met1", 0, vdd.bottom, 1.2, vdd.top)
    pins["vss"] = ("met1", 0, vss.bottom, 1.2, vss.top)

    # ports and outline
    for name, (metal, *box) in pins.items():
        c.pin(metal, name, *box)
    c.box("boundary", 0, 0, cf_plate[2] + 0.5, cf_plate[3] + 0.5)
    return c.cell


if __name__ == "__main__":
    write(build, "integ2")
