import ota_ab
from draw import SD, Canvas, Mos, around, cell_ports, write

UNIT = 31.46


def turn(canvas, line, y, target, high="met2", width=0.3):
    canvas.via("met1", high, line, y)
    canvas.line("met1", [(line, y), (target, y)], width)


def build(layout):
    c = Canvas(layout, "integ1")
    ota = ota_ab.build(layout)
    ports = cell_ports(ota)
    pins = {}

    # floorplan: channel along the bottom, ota, a switches, hold capacitors and sc switches above it, cf1 on top
    base = 11.0
    ota_right = 1.0 + ota.dbbox().width()
    ota_top = base + ota.dbbox().height()
    axis = base + 2.0 + UNIT + 1.5
    hold_left = ota_right + 20.5
    hold_right = hold_left + 2 * UNIT + 1.2
    cf1_bottom = axis + 1.5 + UNIT + 3.14
    rows = {"h1": 1.75, "p1e": 2.95, "h2": 4.15}
    vss_bus, vdd_bus = (4.6, 5.8), (6.6, 7.8)
    vss_y, vdd_y = sum(vss_bus) / 2, sum(vdd_bus) / 2
    names = ("vcmi", "ib1", "out", "o1", "shield", "inn", "a", "guard")
    corridor = {name: ota_right + 0.6 + 0.7 * i for i, name in enumerate(names)}
    corridor["a"], corridor["guard"] = corridor["a"] + 0.2, corridor["guard"] + 0.2
    names = ("o1", "rs", "rsb", "h2", "h1", "p1e", "p1eb")
    gap_a = {name: ota_right + 9.2 + 0.7 * i for i, name in enumerate(names)}

    # ota, mirrored so that its inputs face the a switches
    c.place(ota, ota_right, base, mirror=True)
    for name, box in ports.items():
        ports[name] = (ota_right - box.right, base + box.bottom, ota_right - box.left, base + box.top)

    # ota inputs and bias down the corridor
    for port, net in (("inp", "vcmi"), ("ibias", "ib1"), ("inn", "inn")):
        x0, y0, x1, y1 = ports[port]
        y = (y0 + y1) / 2
        c.line("met2", [(x0 + 0.2, y), (corridor[net], y)], 0.3)
        c.via("met2", "met3", corridor[net], y)
        c.line("met3", [(corridor[net], y), (corridor[net], 0)], 0.4)

    # ota output over the ota and down the corridor
    x0, y0, x1, y1 = ports["out"]
    out_y = ota_top + 0.85
    c.box("met2", x0, y0, x1, out_y + 0.25)
    c.line("met2", [((x0 + x1) / 2, out_y), (corridor["out"], out_y)], 0.5)
    c.via("met2", "met3", corridor["out"], out_y)
    c.line("met3", [(corridor["out"], out_y), (corridor["out"], 0)], 0.4)

    # ota supplies
    x0, y0, x1, y1 = ports["vss"]
    for x in (x0 + 3, (x0 + x1) / 2, x1 - 3):
        c.via("met1", "met2", x, (y0 + y1) / 2)
        c.line("met2", [(x, (y0 + y1) / 2), (x, vss_y)], 0.5)
        c.via("met1", "met2", x, vss_y)
    x0, y0, x1, y1 = ports["vdd"]
    y = (y0 + y1) / 2
    c.line("met1", [(0.5, y), (x0 + 0.5, y)], 0.5)
    c.via("met1", "met2", 0.5, y)
    c.line("met2", [(0.5, y), (0.5, vdd_y)], 0.5)
    c.via("met1", "met2", 0.5, vdd_y)

    # hold capacitors, ch1 above the axis and ch2 below it, top plates taken out along the axis
    ch1_plate, (ch1_strip,) = c.mim_array(hold_left, axis + 1.5, 2, 1, UNIT, 0.3)
    _, (ch2_strip,) = c.mim_array(hold_left, axis - 1.5 - UNIT, 2, 1, UNIT, UNIT - 0.9)
    # other met3 keeps 1.2 um from a bottom plate and 1.34 um from a capm
    landing = ch1_plate[0] - 1.65
    k1a_y, k2a_y = (ch1_strip[1] + ch1_strip[3]) / 2, (ch2_strip[1] + ch2_strip[3]) / 2
    for strip, y in ((ch1_strip, k1a_y), (ch2_strip, k2a_y)):
        c.box("met4", landing - 0.3, strip[1], strip[0] + 1, strip[3])
        c.via("met3", "met4", landing, y)

    # a switches, a on the left column and gates contacted on the right
    x = corridor["a"] - SD / 2
    h1a = Mos(c, x, axis + 1.0, 4, 0.15, 1, strap="above", reach=(0.3, 0.6))
    fa = Mos(c, x, axis + 6.5, 2, 0.15, 1, strap="above", reach=(0.3, 0.6))
    dummy = Mos(c, x, axis + 9.9, 1, 0.15, 1, strap="above", reach=(0.3, 0.6))
    h2a = Mos(c, x, axis - 5.0, 4, 0.15, 1, strap="below", reach=(0.3, 0.6))
    unity = Mos(c, x, axis - 8.5, 2, 0.15, 1, strap="below", reach=(0.3, 0.6))
    a_ring = c.ring(*around([h1a, fa, dummy, h2a, unity]))
    c.box("met1", x + 0.015, unity.y - 0.02, x + 0.275, dummy.top + 0.02)
    c.box("met1", x + 0.015, dummy.y + 0.2, x + 0.715, dummy.top - 0.2)

    # a down the corridor between vss guards
    c.via("met1", "met3", corridor["a"], unity.y + 0.5)
    c.line("met3", [(corridor["a"], unity.y + 0.5), (corridor["a"], 0)], 0.4)
    for name in ("shield", "guard"):
        c.line("met3", [(corridor[name], a_ring[1] + 0.2), (corridor[name], vss_y)], 0.4)
        c.via("met1", "met3", corridor[name], a_ring[1] + 0.2)
        c.via("met1", "met3", corridor[name], vss_y)
    c.box("met1", corridor["shield"] - 0.2, a_ring[1], a_ring[2], a_ring[1] + 0.41)
    for net in ("vcmi", "ib1", "out", "inn", "a"):
        pins[net] = ("met3", corridor[net] - 0.2, 0, corridor[net] + 0.2, 1.2)

    # hold plates and cf1 into the a switches
    right = h1a.centre(1)
    for device, y in ((h1a, k1a_y), (h2a, k2a_y)):
        c.line("met3", [(landing, y), (right, y)], 0.4)
        device.tie(1, "met3", y)
    left_a = landing - 0.8
    fa.tie(1, "met3", fa.y + 1.0)
    c.line("met3", [(right, fa.y + 1.0), (left_a, fa.y + 1.0)], 0.4)
    c.via("met3", "met4", left_a, fa.y + 1.0)

    # phase lines beside the a switches, turned in on met1, which the rings leave free at their sides
    for device, net in ((h1a, "h1"), (fa, "p1e"), (dummy, "p1eb"), (h2a, "h2"), (unity, "rs")):
        x_pad, y_pad = device.gate("right")
        turn(c, gap_a[net], y_pad, x_pad)
    turn(c, gap_a["o1"], unity.y + 1.5, right)
    for net, device in (("h1", h1a), ("h2", h2a), ("p1e", fa), ("p1eb", dummy)):
        c.line("met2", [(gap_a[net], rows.get(net, base - 1.05)), (gap_a[net], device.middle)], 0.3)

    # leakage balance between the phase lines and the hold capacitors, gates and well on vdd
    band = gap_a["p1eb"] + 0.6
    balance_a = Mos(c, band + 1.21, axis - 5.3, 10.6, 0.15, 1, "p", strap="below", reach=(0.3, 0.3))
    balance_k = Mos(c, band + 3.21, axis - 2.8, 5.6, 0.15, 1, "p", strap="below", reach=(0.3, 0.3))
    balance_ring = c.ring(*around([balance_a, balance_k]), kind="n")
    c.line("met1", [(corridor["a"], axis), (balance_a.metal[1][2], axis)], 0.3)
    balance_k.tie(0, "met3", k2a_y)
    balance_k.tie(1, "met3", k1a_y)
    for device in (balance_a, balance_k):
        x_pad, y_pad = device.gate("left")
        c.line("met1", [(x_pad, y_pad), (x_pad, balance_ring[1] + 0.2)], 0.3)
    x = band + 0.5
    c.via("met1", "met3", x, vdd_y)
    c.line("met3", [(x, vdd_y), (x, balance_ring[1] + 0.2)], 0.4)
    c.via("met1", "met3", x, balance_ring[1] + 0.2)

    # o1, rs and rsb over the a switches to the series gate
    over = {"o1": a_ring[3] + 0.8, "rs": a_ring[3] + 1.5, "rsb": a_ring[3] + 2.2}
    tg_line = {"rsb": ota_right - 2.0, "rs": ota_right - 1.3}
    c.line("met2", [(gap_a["o1"], unity.y + 1.5), (gap_a["o1"], over["o1"]), (corridor["o1"], over["o1"])], 0.3)
    c.via("met2", "met3", corridor["o1"], over["o1"])
    for net in ("rs", "rsb"):
        c.line("met2", [(gap_a[net], 0), (gap_a[net], over[net]), (tg_line[net], over[net])], 0.3)
        c.via("met2", "met3", tg_line[net], over[net])
        pins[net] = ("met2", gap_a[net] - 0.2, 0, gap_a[net] + 0.2, 1.2)

    # series gate and reset switches: pmos row above the ota's vdd rail, nmos row above that
    row_p = ota_top + 3.5
    outp = Mos(c, ota_right - 14.8, row_p, 5, 0.35, 16, "p", lvt=True, strap="below")
    centrep = Mos(c, ota_right - 17.3, row_p + 1.0, 4, 0.35, 1, "p", lvt=True, strap="above")
    p_ring = c.ring(*around([outp, centrep]), kind="n")
    row_n = p_ring[3] + 3.35
    outn = Mos(c, ota_right - 8.0, row_n, 5, 0.15, 8, "n", lvt=True, strap="below")
    centre = Mos(c, ota_right - 10.5, row_n + 3.0, 2, 0.15, 1, "n", lvt=True, strap="above")
    n_ring = c.ring(*around([outn, centre]))
    for x in (p_ring[0] + 2, p_ring[2] - 2):
        c.line("met1", [(x, p_ring[1] + 0.2), (x, ota_top - 0.5)], 0.5)
    guard = corridor["guard"] + 0.3
    c.line("met1", [(n_ring[2] - 0.3, n_ring[1] + 0.2), (guard, n_ring[1] + 0.2), (guard, a_ring[3] - 0.2)], 0.4)
    for device, net in ((outp, "rs"), (centrep, "rsb"), (outn, "rsb"), (centre, "rs")):
        x_pad, y_pad = device.gate("right")
        turn(c, tg_line[net], y_pad, x_pad, "met3")
    for net, devices in (("rs", (outp, centre)), ("rsb", (centrep, outn))):
        ends = [device.middle for device in devices] + [over[net]]
        c.line("met3", [(tg_line[net], min(ends)), (tg_line[net], max(ends))], 0.4)

    # o1 on the outer columns and down the corridor, right on the inner columns
    o1_p = outp.bus(outp.sources(), row_p + 0.4, row_p + 1.6)
    right_p = outp.bus(outp.drains(), row_p + 3.2, row_p + 4.6)
    o1_n = outn.bus(outn.sources(), row_n + 0.4, row_n + 1.6)
    right_n = outn.bus(outn.drains(), row_n + 3.9, row_n + 4.6)
    for bus in (o1_p, o1_n):
        c.box("met2", bus[0], bus[1], corridor["o1"] + 0.2, bus[3])
        c.via("met2", "met3", corridor["o1"], (bus[1] + bus[3]) / 2)
    c.line("met3", [(corridor["o1"], (o1_n[1] + o1_n[3]) / 2), (corridor["o1"], 0)], 0.4)
    pins["o1"] = ("met3", corridor["o1"] - 0.2, 0, corridor["o1"] + 0.2, 1.2)
    for device, bus in ((centrep, right_p), (centre, right_n)):
        c.box("met2", device.metal[1][0], bus[1], bus[2], bus[3])
        device.bus([1], bus[1] + 0.03, bus[3] - 0.03)

    # vcmo from both reset switches to the left edge
    vcmo_x, vcmo_y = p_ring[0] + 0.5, centrep.y + 0.8
    for device, y in ((centrep, vcmo_y), (centre, centre.y + 0.5)):
        device.tie(0, "met2", y)
        c.line("met2", [(device.centre(0), y), (vcmo_x, y)], 0.3)
    c.line("met2", [(vcmo_x, vcmo_y), (vcmo_x, centre.y + 0.5)], 0.3)
    c.line("met2", [(vcmo_x, vcmo_y), (0, vcmo_y)], 0.3)
    pins["vcmo"] = ("met2", 0, vcmo_y - 0.3, 1.2, vcmo_y + 0.3)

    # local inverter for the injection dummy, below the lines
    y = base - 1.3
    invn = Mos(c, hold_left - 2.7, y, 0.5, 0.15, 1, strap="above", reach=(0.6, 0.3))
    invp = Mos(c, hold_left + 1.5, y, 1, 0.15, 1, "p", strap="above", reach=(0.6, 0.3))
    inv_n_ring = c.ring(*around([invn]))
    inv_p_ring = c.ring(*around([invp]), kind="n")
    gate_n, gate_p = invn.gate("left", "met2"), invp.gate("left", "met2")
    c.line("met2", [gate_n, (gate_p[0], gate_n[1]), gate_p], 0.3)
    turn(c, gap_a["p1e"], gate_n[1], gate_n[0])
    for device, box in ((invn, inv_n_ring), (invp, inv_p_ring)):
        device.tie(0, "met2", y + 0.25)
        c.box("met1", device.metal[1][0], device.metal[1][1], device.metal[1][2], box[1] + 0.2)
    c.line("met2", [(gap_a["p1eb"], y + 0.25), (invp.centre(0), y + 0.25)], 0.3)
    c.line("met1", [(inv_p_ring[0] + 1, inv_p_ring[1] + 0.2), (inv_p_ring[0] + 1, vdd_bus[1] - 0.2)], 0.5)
    x = inv_n_ring[0] + 1.2
    c.via("met1", "met2", x, inv_n_ring[1] + 0.2)
    c.line("met2", [(x, inv_n_ring[1] + 0.2), (x, vss_y)], 0.4)
    c.via("met1", "met2", x, vss_y)

    # sc switches, the mirror image of the a switches
    names = ("p1e", "h2", "h1", "p2e")
    gap_g = {name: hold_right + 2.5 + 0.7 * i for i, name in enumerate(names)}
    x = hold_right + 6.9
    h1g = Mos(c, x, axis + 1.0, 4, 0.15, 1, strap="above", reach=(0.6, 0.3))
    fg = Mos(c, x, axis + 6.5, 5, 0.15, 2, strap="above", reach=(0.6, 0.3))
    h2g = Mos(c, x, axis - 5.0, 4, 0.15, 1, strap="below", reach=(0.6, 0.3))
    hold = Mos(c, x, axis - 11.5, 5, 0.15, 2, strap="below", reach=(0.6, 0.3))
    g_ring = c.ring(*around([h1g, fg, h2g, hold]))
    for device, net in ((h1g, "h1"), (fg, "p2e"), (h2g, "h2"), (hold, "p1e")):
        x_pad, y_pad = device.gate("left")
        turn(c, gap_g[net], y_pad, x_pad)
        c.line("met2", [(gap_g[net], rows.get(net, 0)), (gap_g[net], y_pad)], 0.3)
    pins["p2e"] = ("met2", gap_g["p2e"] - 0.2, 0, gap_g["p2e"] + 0.2, 1.2)

    # bottom plates on tabs of met3, cf1 from its own drop
    plate_edge = ch1_plate[2]
    for device, y in ((h1g, axis + 1.86), (h2g, axis - 1.86)):
        c.box("met3", plate_edge, y - 0.5, device.centre(0) + 0.2, y + 0.5)
        device.tie(0, "met3", y)
    left_g = plate_edge + 1.6
    fg.tie(1, "met3", fg.y + 1.5)
    c.line("met3", [(left_g, fg.y + 1.5), (fg.centre(1), fg.y + 1.5)], 0.4)
    c.via("met3", "met4", left_g, fg.y + 1.5)

    # sc up the right side of the ring and out to the edge, past the leakage balance
    sc_x = g_ring[2] + 0.6
    edge = sc_x + 8.1
    c.outline = (0, 0, edge, 1e6)
    sc_bus = fg.bus([0, 2], fg.y + 3.0, fg.y + 4.4)
    c.box("met2", sc_bus[0], sc_bus[1], sc_x + 0.2, sc_bus[3])
    for device, y in ((h1g, h1g.y + 2.0), (h2g, h2g.y + 2.0), (hold, hold.y + 2.5)):
        device.tie(1, "met2", y)
        c.line("met2", [(device.centre(1), y), (sc_x, y)], 0.3)
    c.line("met2", [(sc_x, hold.y + 2.5), (sc_x, (sc_bus[1] + sc_bus[3]) / 2)], 0.4)
    c.line("met2", [(sc_x, axis), (edge, axis)], 0.4)
    pins["sc"] = ("met2", edge - 1.2, axis - 0.3, edge, axis + 0.3)

    # vcmg under the hold switch
    low = hold.y - 0.82
    for column in (0, 2):
        box = hold.metal[column]
        c.box("met1", box[0], low - 0.15, box[2], box[1])
    c.line("met1", [(hold.centre(0), low), (hold.centre(2), low)], 0.3)
    c.via("met1", "met2", hold.centre(2), low)
    c.line("met2", [(hold.centre(2), low), (edge, low)], 0.3)
    pins["vcmg"] = ("met2", edge - 1.2, low - 0.3, edge, low + 0.3)
    x = g_ring[2] - 1.0
    c.via("met1", "met3", x, g_ring[1] + 0.2)
    c.line("met3", [(x, g_ring[1] + 0.2), (x, vss_y)], 0.4)
    c.via("met1", "met3", x, vss_y)

    # leakage balance on the bottom plates and sc, right of the sc line, gates and well on vdd
    band = sc_x + 0.6
    balance_g = Mos(c, band + 1.21, axis - 2.8, 5.6, 0.15, 1, "p", strap="above", reach=(0.3, 0.3))
    balance_sc = [Mos(c, band + 1.21 + 2.37 * i, axis - 12.7, 7.5, 0.15, 2, "p", strap="below", reach=(0.3, 0.3))
                  for i in range(2)]
    balance_ring = c.ring(*around([balance_g, *balance_sc]), kind="n")
    for device, column, y in ((h2g, 0, axis - 1.86), (h1g, 1, axis + 1.86)):
        c.box("met3", device.centre(0), y - 0.5, balance_g.centre(column) + 0.2, y + 0.5)
        balance_g.tie(column, "met3", y)
    y = hold.y + 2.5
    c.line("met2", [(sc_x, y), (balance_sc[-1].centre(2), y)], 0.3)
    for device in balance_sc:
        for column in (0, 2):
            c.via("met1", "met2", device.centre(column), y)
        c.via("met1", "met2", device.centre(1), low)
        x_pad, y_pad = device.gate("left")
        c.line("met1", [(x_pad, y_pad), (x_pad, balance_ring[1] + 0.2)], 0.3)
    x_pad, y_pad = balance_g.gate("left")
    c.line("met1", [(x_pad, y_pad), (x_pad, balance_ring[3] - 0.2)], 0.3)
    x = band + 0.5
    c.via("met1", "met3", x, vdd_y)
    c.line("met3", [(x, vdd_y), (x, balance_ring[1] + 0.2)], 0.4)
    c.via("met1", "met3", x, balance_ring[1] + 0.2)

    # channel, p1e between the hold enables
    for i, (net, y) in enumerate(rows.items()):
        c.line("met1", [(gap_a[net], y), (gap_g[net], y)], 0.3)
        for x in (gap_a[net], gap_g[net]):
            c.via("met1", "met2", x, y)
        x = hold_left + 16.5 + i
        c.line("met2", [(x, 0), (x, y)], 0.3)
        c.via("met1", "met2", x, y)
        pins[net] = ("met2", x - 0.2, 0, x + 0.2, 1.2)
    c.box("met1", 0, vss_bus[0], edge, vss_bus[1])
    c.box("met1", 0, vdd_bus[0], edge, vdd_bus[1])
    pins["vss"] = ("met1", 0, vss_bus[0], 1.2, vss_bus[1])
    pins["vdd"] = ("met1", 0, vdd_bus[0], 1.2, vdd_bus[1])

    # sensor plate drive above the sc switches, pmos below nmos
    left = hold_right + 2.6
    x = left + 1.21
    bottom = g_ring[3] + 0.6
    up1p = Mos(c, x, bottom + 1.54, 2.5, 0.35, 8, "p", lvt=True, strap="below", reach=(0.3, 0.6))
    up2p = Mos(c, x, bottom + 4.54, 2.5, 0.35, 8, "p", lvt=True, strap="above", reach=(0.3, 0.6))
    drive_p = c.ring(*around([up1p, up2p]), kind="n")
    row = drive_p[3] + 2.14
    down1 = Mos(c, x, row, 2.5, 0.15, 4, strap="above", reach=(0.3, 0.6))
    down2 = Mos(c, x + 3.07, row, 2.5, 0.15, 4, strap="below", reach=(0.3, 0.6))
    # 4.05 um between the rows keeps the lvtn of the pull-ups clear of the regular pull-downs
    up1n = Mos(c, x, row + 4.05, 2.5, 0.15, 4, lvt=True, strap="below", reach=(0.3, 0.6))
    up2n = Mos(c, x + 3.07, row + 4.05, 2.5, 0.15, 4, lvt=True, strap="above", reach=(0.3, 0.6))
    drive_n = c.ring(*around([down1, down2, up1n, up2n]))
    for device, net in ((up1p, "u1b"), (up2p, "u2b"), (down1, "l1"), (down2, "l2"), (up1n, "u1"), (up2n, "u2")):
        x_pad, y_pad = device.gate("right")
        c.line("met1", [(x_pad, y_pad), (edge, y_pad)], 0.3)
        pins[net] = ("met1", edge - 1.2, y_pad - 0.15, edge, y_pad + 0.15)

    # pull-downs straight to the ring, plates and vref on buses joined by met3 and taken out on met4
    for device in (down1, down2):
        for column in device.sources():
            box = device.metal[column]
            c.box("met1", box[0], drive_n[1] + 0.2, box[2], box[3])
    buses = {"s1": [], "s2": [], "vref": []}
    for device, net in ((up1p, "s1"), (up2p, "s2"), (down1, "s1"), (down2, "s2"), (up1n, "s1"), (up2n, "s2")):
        buses[net].append(device.bus(device.drains(), device.y + 1.45, device.y + 2.25))
    for device in (up1p, up2p):
        buses["vref"].append(device.bus(device.sources(), device.y + 0.25, device.y + 1.05))
    joint = [up1n.metal[i] for i in up1n.sources()] + [up2n.metal[i] for i in up2n.sources()]
    for box in joint:
        c.cuts("via", box[0], up1n.y + 0.25, box[2], up1n.y + 1.05, 0.055)
    buses["vref"].append(c.box("met2", joint[0][0], up1n.y + 0.22, joint[-1][2], up1n.y + 1.08))
    spine = {"s1": x + 0.9, "vref": x + 2.55, "s2": x + 4.2}
    exits = {"s1": row + 1.85, "vref": up2n.y + 0.65, "s2": up2p.y + 1.85}
    for net, found in buses.items():
        middles = [(box[1] + box[3]) / 2 for box in found]
        for y in middles:
            c.via("met2", "met3", spine[net], y)
        c.line("met3", [(spine[net], min(middles)), (spine[net], max(middles))], 0.4)
        c.via("met3", "met4", spine[net], exits[net])
        c.line("met4", [(spine[net], exits[net]), (edge, exits[net])], 0.6)
        pins[net] = ("met4", edge - 1.2, exits[net] - 0.3, edge, exits[net] + 0.3)

    # drive supplies: the pull-ups' well from the vref spine, vss from the sc ring
    c.line("met3", [(spine["vref"], drive_p[1] + 0.2), (spine["vref"], exits["vref"])], 0.4)
    c.via("met1", "met3", spine["vref"], drive_p[1] + 0.2)
    x = left + 0.5
    c.line("met1", [(x, g_ring[3] - 0.2), (g_ring[0] + 0.6, g_ring[3] - 0.2)], 0.4)
    c.via("met1", "met3", x, g_ring[3] - 0.2)
    c.line("met3", [(x, g_ring[3] - 0.2), (x, drive_n[1] + 0.2)], 0.4)
    c.via("met1", "met3", x, drive_n[1] + 0.2)

    # cf1: the bottom plate sees the larger parasitic, so it is on right, which the ota drives through the
    # series gate, and the top plate is on left, which switches between a and sc
    cf1_plate, strips = c.mim_array(1.0, cf1_bottom, 6, 3, 28.69, 0.3)
    c.box("met3", cf1_plate[0], cf1_bottom - 1.7, cf1_plate[2], cf1_plate[1] + 0.5)
    for k in (1, 3, 5):
        x = 1.0 + k * 29.89 - 0.6
        c.line("met4", [(x, strips[0][1] + 0.3), (x, strips[-1][1] + 0.3)], 0.6)
    for x, y in ((left_a, fa.y + 1.0), (left_g, fg.y + 1.5)):
        c.line("met4", [(x, strips[0][1] + 0.3), (x, y)], 0.6)
    for column in (1, 5, 9, 13):
        x = outp.centre(column)
        c.via("met2", "met3", x, (right_p[1] + right_p[3]) / 2)
        if right_n[0] < x < right_n[2]:
            c.via("met2", "met3", x, (right_n[1] + right_n[3]) / 2)
        c.line("met3", [(x, (right_p[1] + right_p[3]) / 2), (x, cf1_bottom - 1.0)], 0.4)

    # ports and outline
    for name, (metal, *box) in pins.items():
        c.pin(metal, name, *box)
    c.box("boundary", 0, 0, edge, cf1_plate[3])
    return c.cell


if __name__ == "__main__":
    write(build, "integ1")
