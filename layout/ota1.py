import klayout.db as db

from base import um
from leaves import boxes, cached, draw_nswitch, finish, gate_via, offset, strip_via

# DEVICES
PAIR = dict(w=40, l=0.5, nf=1)
UNIT = dict(w=8, l=4, nf=1)        # bias unit of the tail and the output current source
MIRROR = dict(w=3, l=20, nf=1)
OUTPUT = dict(w=1, l=4, nf=1)
RZ = dict(w=1.0, l=144)
CC = dict(w=29, l=29)

# Rows share their guard rings, so devices sit one ring pitch apart.
PAIR_PITCH = 1.93
UNIT_PITCH = 5.43
MIRROR_PITCH = 21.43
OUTPUT_PITCH = (5.43, 2.57)

# Row orders, one letter a device. A is xpn (gate_a, drain_a), B is xpp (gate_b, drain_b), T a
# tail unit, O an output current source unit, L xld, R xlo, D a dummy.
PAIR_ORDER = "D" + "ABBA" * 5 + "D"
UNIT_ORDER = "DOOTOOOTOOOTOOOTOOD"
MIRROR_ORDER = "DLRRLD"

# FLOOR PLAN (um)
LEFT = 3.5              # left side of the rows, clear of the vertical wires
D2_X = (2.2, 2.6)       # d2 up to the left end of Rz, and cs up to the tail
MIRROR_Y = 3.14
PAIR_Y = 29.9
UNIT_Y = 57.6
RZ_LEFT = 1.0
CC_Y = 32.0
BUS = 0.25              # half width of the met2 buses across a row


class Device:
    """One placed MOS cell, with its strips, gate pads and ring sides in cell coordinates."""

    def __init__(self, d, cell, name, x, y):
        d.place(cell, name, x, y)
        met1 = boxes(d, name, "met1")
        taps = boxes(d, name, "tap")
        li = [b for b in boxes(d, name, "li") if b not in taps]
        tall = lambda b: b[3] - b[1] > 0.5
        self.source, self.drain = [offset(b, x, y) for b in sorted(filter(tall, met1))]
        self.bottom_pad, self.top_pad = [offset(b, x, y) for b in sorted(
            (b for b in met1 if not tall(b)), key=lambda b: b[1])]
        self.li_source, self.li_drain = [offset(b, x, y) for b in sorted(filter(tall, li))]
        self.li_top_pad = offset(max((b for b in li if not tall(b)), key=lambda b: b[1]), x, y)
        self.ring_left = offset(min(taps, key=lambda b: b[0]), x, y)
        self.ring_right = offset(max(taps, key=lambda b: b[2]), x, y)
        self.ring_top = offset(max(taps, key=lambda b: b[3]), x, y)
        self.ring_bottom = offset(min(taps, key=lambda b: b[1]), x, y)
        self.d, self.cell = d, cell

    def tie_source(self):
        """Source to the left ring side in li."""
        x1, y1, x2, y2 = self.li_source
        self.d.rect(self.cell, "li", self.ring_left[0], y1, x2, y2)

    def tie_dummy(self):
        """Source, drain and gate to the ring in li, so the dummy carries no current."""
        self.tie_source()
        x1, y1, x2, y2 = self.li_drain
        self.d.rect(self.cell, "li", x1, y1, self.ring_right[2], y2)
        x1, y1, x2, y2 = self.li_top_pad
        self.d.rect(self.cell, "li", x1, y2, x2, self.ring_top[1])

    def drain_via(self, y):
        """Via to met2 on the drain strip at height y, the strip widened outwards."""
        return strip_via(self.d, self.cell, self.drain, y, "right")

    def gate_via(self, downwards):
        pad = self.bottom_pad if downwards else self.top_pad
        return gate_via(self.d, self.cell, pad, downwards)


def tied(devices, order):
    """Each dummy tied off and each other source tied to its ring, then the others with their kind."""
    for device, kind in zip(devices, order):
        if kind == "D":
            device.tie_dummy()
            continue
        device.tie_source()
        yield device, kind


def row(d, cell, name, order, x0, y, pitch):
    """Devices of one row, left to right, the first one's well or implant at x0."""
    half = round(d.layout.cell(name).bbox().width() * d.layout.dbu / 2, 3)
    return [Device(d, cell, name, round(x0 + half + i * pitch, 3), y) for i in range(len(order))]


def bus(d, cell, y1, y2, x1, x2):
    d.rect(cell, "met2", x1, y1, x2, y2)


def extent(d, name):
    box = d.layout.cell(name).bbox()
    return box.width() * d.layout.dbu, box.height() * d.layout.dbu


@cached
def draw_ota1(d):
    """Two-stage Miller OTA: pair and mirror, output stage, Rz and Cc."""
    cell = d.layout.create_cell("ota1")
    pair_cell, unit_cell = d.device("pfet", **PAIR), d.device("pfet", **UNIT)
    mirror_cell, output_cell = d.device("nfet", **MIRROR), d.device("nfet", **OUTPUT)
    rz_cell, cc_cell = d.device("res", **RZ), d.device("mim", **CC)
    ports = {}

    # out comes down the right side, past the output devices and the right end of Rz
    rz_length = extent(d, rz_cell)[1]
    mirror_right = LEFT + (len(MIRROR_ORDER) - 1) * MIRROR_PITCH + extent(d, mirror_cell)[0]
    output_right = mirror_right + 0.5 + 3 * OUTPUT_PITCH[0] + extent(d, output_cell)[0]
    out_x = round(max(output_right, RZ_LEFT + rz_length) + 0.45, 3)
    out_x = (out_x, round(out_x + 0.4, 3))
    width = round(out_x[1] + 0.6, 3)

    # INPUT PAIR
    pair = row(d, cell, pair_cell, PAIR_ORDER, LEFT, PAIR_Y, PAIR_PITCH)
    for device, kind in tied(pair, PAIR_ORDER):
        inn = kind == "A"
        device.gate_via(downwards=not inn)
        device.drain_via(PAIR_Y + (3.0 if inn else -3.0))
    top_pad = pair[1].top_pad
    bottom_pad = pair[1].bottom_pad
    inn_y = (round(top_pad[1] - 0.04, 3), round(top_pad[1] + 0.36, 3))
    inp_y = (round(bottom_pad[3] - 0.36, 3), round(bottom_pad[3] + 0.04, 3))
    last = pair[-2].drain[0] + 0.26
    bus(d, cell, *inn_y, 0.0, last)
    bus(d, cell, *inp_y, 0.0, last)
    drain_a_y = (PAIR_Y + 3.0 - BUS, PAIR_Y + 3.0 + BUS)
    drain_b_y = (PAIR_Y - 3.0 - BUS, PAIR_Y - 3.0 + BUS)
    bus(d, cell, *drain_a_y, 0.0, last)
    bus(d, cell, *drain_b_y, 0.0, last)

    # cs strap over the pair's upper ring side
    ring = (pair[0].ring_top[0], pair[0].ring_top[1], pair[-1].ring_top[2], pair[0].ring_top[3])
    _, _, _, cs_top = d.cuts(cell, "mcon", *ring)
    cs_y = (round(ring[1] - 0.03, 3), round(cs_top + 0.03, 3))
    d.rect(cell, "met1", D2_X[0], cs_y[0], ring[2], cs_y[1])

    # CURRENT SOURCES
    units = row(d, cell, unit_cell, UNIT_ORDER, LEFT, UNIT_Y, UNIT_PITCH)
    for device, kind in tied(units, UNIT_ORDER):
        device.gate_via(downwards=True)
        device.drain_via(UNIT_Y + (1.5 if kind == "T" else -1.5))
    pad = units[1].bottom_pad
    vbp_y = (round(pad[3] - 0.36, 3), round(pad[3] + 0.04, 3))
    bus(d, cell, *vbp_y, 0.0, units[-2].bottom_pad[2])
    ports["vbp"] = ("met2", 0.0, vbp_y[0], 0.4, vbp_y[1])
    tail_y = (UNIT_Y + 1.5 - BUS, UNIT_Y + 1.5 + BUS)
    source_y = (UNIT_Y - 1.5 - BUS, UNIT_Y - 1.5 + BUS)
    last_tail = max(u.drain[0] for u, k in zip(units, UNIT_ORDER) if k == "T") + 0.26
    bus(d, cell, *tail_y, D2_X[0], last_tail)
    first_source = min(u.drain[0] for u, k in zip(units, UNIT_ORDER) if k == "O")
    bus(d, cell, *source_y, first_source, out_x[1])

    # cs up the left side to the tail bus
    d.rect(cell, "met1", D2_X[0], cs_y[0], D2_X[1], tail_y[1])
    d.cuts(cell, "via", D2_X[0], tail_y[0], D2_X[1], tail_y[1])

    # vdd strap over the upper ring side
    ring = (units[0].ring_top[0], units[0].ring_top[1], units[-1].ring_top[2], units[0].ring_top[3])
    d.cuts(cell, "mcon", *ring)
    top = round(ring[3] + 0.7, 3)
    ports["vdd"] = ("met1", 0.0, round(ring[1] - 0.03, 3), width, top)

    # MIRROR LOAD
    # The drains leave on their own buses, drain_a above the d2 bus and drain_b below it, and the
    # output chopper closes the diode through d1.
    mirror = row(d, cell, mirror_cell, MIRROR_ORDER, LEFT, MIRROR_Y, MIRROR_PITCH)
    for device, kind in tied(mirror, MIRROR_ORDER):
        _, gy1, _, gy2 = device.gate_via(downwards=False)
        device.drain_via(MIRROR_Y + (1.0 if kind == "L" else -1.0))
    gate_y = (round(gy1 - 0.04, 3), round(gy2 + 0.04, 3))
    mirror_end = mirror[-2].drain[0] + 0.26
    bus(d, cell, *gate_y, 0.0, mirror_end)
    mirror_d2_y = (MIRROR_Y - 0.3, MIRROR_Y + 0.3)
    mirror_a_y = (MIRROR_Y + 0.7, MIRROR_Y + 1.3)
    mirror_b_y = (MIRROR_Y - 1.3, MIRROR_Y - 0.7)
    bus(d, cell, *mirror_a_y, 0.0, mirror_end)
    bus(d, cell, *mirror_b_y, 0.0, mirror_end)

    # OUTPUT DEVICES
    # two rows of four, whose lower ring side lies under the vss strap and whose upper one
    # lines up with the mirror's
    assert abs(mirror_right - mirror[-1].ring_right[2] - 0.125) < 0.01
    joint = (round(mirror_right + 0.05, 3), round(mirror_right + 0.45, 3))
    out_rows = []
    for r, y in enumerate((MIRROR_Y - 1.57, MIRROR_Y + 1.0)):
        devices = row(d, cell, output_cell, "OOOO", mirror_right + 0.5, round(y, 3), OUTPUT_PITCH[0])
        for device in devices:
            device.tie_source()
            _, gy1, _, gy2 = device.gate_via(downwards=(r == 0))
            device.drain_via(round(y, 3))
        bus(d, cell, round(gy1 - 0.04, 3), round(gy2 + 0.04, 3), joint[0], devices[-1].top_pad[2])
        bus(d, cell, round(y - 0.2, 3), round(y + 0.2, 3), devices[0].drain[0], out_x[1])
        d.cuts(cell, "via", out_x[0], round(y - 0.2, 3), out_x[1], round(y + 0.2, 3))
        out_rows.append((devices, gy1, gy2))
    lower_gate = round(out_rows[0][1] - 0.04, 3)
    upper_gate = round(out_rows[1][2] + 0.04, 3)
    d.rect(cell, "met2", joint[0], lower_gate, joint[1], upper_gate)
    bus(d, cell, *mirror_d2_y, 0.0, joint[1])

    # vss strap over the lower ring sides
    low = out_rows[0][0]
    ring = (low[0].ring_bottom[0], low[0].ring_bottom[1], low[-1].ring_bottom[2], low[0].ring_bottom[3])
    d.cuts(cell, "mcon", *ring)
    ports["vss"] = ("met1", 0.0, 0.0, width, round(ring[3] + 0.03, 3))
    ring = (mirror[0].ring_bottom[0], mirror[0].ring_bottom[1], mirror[-1].ring_bottom[2],
            mirror[0].ring_bottom[3])
    _, _, _, top_cut = d.cuts(cell, "mcon", *ring)
    d.rect(cell, "met1", ring[0], 0.0, ring[2], round(top_cut + 0.06, 3))

    # out down the right side
    d.rect(cell, "met1", out_x[0], round(MIRROR_Y - 1.77, 3), out_x[1], source_y[1])
    d.cuts(cell, "via", out_x[0], source_y[0], out_x[1], source_y[1])

    # RZ
    # along the row above the mirror, its ring clear of the mirror's so that their contacts don't clash
    ring_top = mirror[0].ring_top
    res_y = round(ring_top[3] + 0.4 + 1.15, 3)
    res_x = round(RZ_LEFT + rz_length / 2, 3)
    d.place(cell, rz_cell, res_x, res_y, rotation=90)

    # Rz's implant and the rings' below it would stand 0.15 um apart, under the 0.38 um psdm
    # spacing, so one psdm shape bridges them.
    block_right = out_rows[0][0][-1].ring_right[2] + 0.125
    d.rect(cell, "psdm", RZ_LEFT, ring_top[1], block_right, round(res_y - 1.15, 3))
    ends = sorted((b for b in boxes(d, rz_cell, "met1")), key=lambda b: b[1])
    left_end = (round(res_x - ends[1][3], 3), round(res_y + ends[1][0], 3),
                round(res_x - ends[1][1], 3), round(res_y + ends[1][2], 3))
    right_end = (round(res_x - ends[0][3], 3), round(res_y + ends[0][0], 3),
                 round(res_x - ends[0][1], 3), round(res_y + ends[0][2], 3))
    assert left_end[0] < D2_X[0] and left_end[2] > D2_X[1]

    # d2 up from its bus to the left end of Rz
    d.rect(cell, "met1", D2_X[0], mirror_d2_y[0], D2_X[1], left_end[3])
    d.cuts(cell, "via", D2_X[0], mirror_d2_y[0], D2_X[1], mirror_d2_y[1])

    # CC
    # Top plate (mz) down to met2 below the bottom plate, bottom plate (out) to met2 at its right.
    # The met3 of the mz stack stays 1.5 um below the bottom plate, because Magic wants 1.34 um
    # between a MIM and unrelated met3.
    cell_box = d.layout.cell(cc_cell).bbox()
    cx, cy = round(out_x[0] - 1.6 - cell_box.right * d.layout.dbu, 3), CC_Y
    d.place(cell, cc_cell, cx, cy)
    plate = offset(boxes(d, cc_cell, "met3")[0], cx, cy)
    capm = offset(boxes(d, cc_cell, "capm")[0], cx, cy)
    top_plate = offset(max(boxes(d, cc_cell, "met4"), key=lambda b: b[2] - b[0]), cx, cy)
    stub = (cx + 8.0, plate[1] - 3.1, cx + 10.0, top_plate[1])
    d.rect(cell, "met4", *stub)
    d.stack(cell, "met2", "met4", stub[0], stub[1], stub[2], plate[1] - 1.5)
    mz_x = (round(right_end[0] + 0.8, 3), round(right_end[0] + 1.3, 3))
    d.rect(cell, "met2", stub[0], stub[1], mz_x[1], stub[1] + 0.6)
    d.rect(cell, "met2", mz_x[0], right_end[1], mz_x[1], stub[1] + 0.6)
    d.cuts(cell, "via", mz_x[0], right_end[1], mz_x[1], right_end[3])

    via_x = round(capm[2] + 0.125, 3)
    d.cuts(cell, "via2", via_x, cy - 10.0, via_x + 0.4, cy + 10.0)
    d.rect(cell, "met2", via_x, cy - 0.5, width, cy + 0.5)
    d.cuts(cell, "via", out_x[0], cy - 0.5, out_x[1], cy + 0.5)
    ports["out"] = ("met2", round(width - 0.4, 3), cy - 0.5, width, cy + 0.5)

    # CHOPPER
    # The core moves right by the chopper column, and the buses that the switches join run on
    # into it at their own heights.
    cell.transform(db.Trans(um(CHOP_WIDTH), 0))
    ports = {name: (metal, *offset(box, CHOP_WIDTH, 0)) for name, (metal, *box) in ports.items()}
    levels = {"d1": gate_y, "d2": mirror_d2_y, "drain_a": mirror_a_y, "drain_b": mirror_b_y,
              "gate_a": inn_y, "gate_b": inp_y, "pair_a": drain_a_y, "pair_b": drain_b_y}
    draw_chopper(d, cell, ports, levels, vbp_y)
    return finish(d, cell, ports)


# CHOPPER COLUMN
# Two rows of nswitch cells left of the core, each cell between two nodes that it shares with its
# neighbours. The output row runs d1 A d2 B d1 A d2 B d1 (A and B the branch drains), the input
# row gate_a inn gate_b inp gate_a, so each input's two switches are mirror images about the
# input's own node. The output row is flipped, its supply strap on top, so that every node drops
# straight down to the core's mirror buses. ch and chb run on met3 above the output row and
# below the input row, and gate_b reaches the bottom gate bus of the pair on met4.
CHOP_PITCH = 3.6                # nswitch cell and a 1.2 um gap
NODE_X0 = 1.8
OUTPUT_NETS = ["d1", "drain_a", "d2", "drain_b"] * 2 + ["d1"]
INPUT_NETS = ["gate_a", "inn", "gate_b", "inp", "gate_a"]
OUTPUT_Y, INPUT_Y = 12.0, 42.4  # row origins
DRAIN_A_X, DRAIN_B_X = 31.3, 31.9   # branch drains up to the pair's drain buses
CHOP_WIDTH = 32.6
PORT_Y = {"inn": 48.0, "inp": 46.0}
CH_X, CHB_X = (0.15, 0.45), (0.75, 1.05)   # drops to the ports at the bottom edge
VSS_X = (0.15, 0.45)
LINE = {"out_ch": (13.75, 14.05), "out_chb": (14.45, 14.75), "in_chb": (39.0, 39.3), "in_ch": (39.7, 40.0)}


def node_x(k):
    return round(NODE_X0 + k * CHOP_PITCH, 3)


def hline(d, cell, x1, x2, y1, y2, layer="met2"):
    d.rect(cell, layer, min(x1, x2), y1, max(x1, x2), y2)


def drop_via(d, cell, x, y):
    """One via between met1 and met2 centred at (x, y)."""
    d.cuts(cell, "via", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def switch_row(d, cell, y, nets, flipped, enables):
    """nswitch cells between consecutive nodes, each turned so that its a side meets the input or
    drain net. Returns the pin height and the x of each cell's en pin with its net."""
    switch, pins = draw_nswitch(d)
    drain_side = {"drain_a", "drain_b", "inn", "inp"}
    pin_y = (pins["a"][2], pins["a"][4])
    pin_y = (round(y - pin_y[1], 3), round(y - pin_y[0], 3)) if flipped else (round(y + pin_y[0], 3), round(y + pin_y[1], 3))
    gates = []
    for j in range(len(nets) - 1):
        x = round(node_x(j) + CHOP_PITCH / 2, 3)
        a_right = nets[j + 1] in drain_side
        if flipped:
            rotation, mirror = (180, False) if a_right else (0, True)
        else:
            rotation, mirror = (180, True) if a_right else (0, False)
        d.place(cell, switch, x, y, rotation=rotation, mirror=mirror)
        gates.append((x, enables[j % 2]))

    # node pads between the cells' pins, with a via down to met1
    for k in range(len(nets)):
        x = node_x(k)
        d.rect(cell, "met2", x - 0.6 if k else x - 0.25, pin_y[0], x + 0.6 if k < len(nets) - 1 else x + 0.25,
               pin_y[1])
        if nets[k] != "gate_b":
            drop_via(d, cell, x, (pin_y[0] + pin_y[1]) / 2)
    return round((pin_y[0] + pin_y[1]) / 2, 3), gates


def draw_chopper(d, cell, ports, levels, vbp_y):
    """The eight output and four input chopper switches left of the core, and their wiring."""
    _, pins = draw_nswitch(d)
    en_top = pins["en"][2]
    core = CHOP_WIDTH
    centre = {name: round((y1 + y2) / 2, 3) for name, (y1, y2) in levels.items()}

    # OUTPUT ROW
    out_y, out_gates = switch_row(d, cell, OUTPUT_Y, OUTPUT_NETS, True, ["chb", "ch"])
    for k, net in enumerate(OUTPUT_NETS):
        x = node_x(k)
        d.rect(cell, "met1", x - 0.15, centre[net] - 0.13, x + 0.15, out_y + 0.13)
        drop_via(d, cell, x, centre[net])
    first = {net: node_x(OUTPUT_NETS.index(net)) for net in ("d1", "drain_a", "d2", "drain_b")}
    for net, x in first.items():
        hline(d, cell, x - 0.25, core, *levels[net])

    # branch drains up to the pair's drain buses
    for net, pair, x in (("drain_a", "pair_a", DRAIN_A_X), ("drain_b", "pair_b", DRAIN_B_X)):
        d.rect(cell, "met1", x - 0.15, centre[net] - 0.13, x + 0.15, centre[pair] + 0.13)
        drop_via(d, cell, x, centre[net])
        drop_via(d, cell, x, centre[pair])
        hline(d, cell, x - 0.25, core, *levels[pair])

    # INPUT ROW
    in_y, in_gates = switch_row(d, cell, INPUT_Y, INPUT_NETS, False, ["chb", "ch"])
    for k, net in enumerate(INPUT_NETS):
        x = node_x(k)
        if net == "gate_a":
            top = centre["gate_a"]
        elif net in PORT_Y:
            top = PORT_Y[net]
        else:
            continue
        d.rect(cell, "met1", x - 0.15, in_y - 0.13, x + 0.15, top + 0.13)
        drop_via(d, cell, x, top)
    hline(d, cell, node_x(0) - 0.25, core, *levels["gate_a"])
    for net in PORT_Y:
        x = node_x(INPUT_NETS.index(net))
        y1, y2 = round(PORT_Y[net] - 0.2, 3), round(PORT_Y[net] + 0.2, 3)
        hline(d, cell, 0.0, x + 0.25, y1, y2)
        ports[net] = ("met2", 0.0, y1, 0.4, y2)

    # gate_b down on met4 to the pair's lower gate bus
    x = node_x(INPUT_NETS.index("gate_b"))
    top = (x - 0.3, in_y - 0.3, x + 0.3, in_y + 0.3)
    bottom = (x - 0.3, centre["gate_b"] - 0.3, x + 0.3, centre["gate_b"] + 0.3)
    d.stack(cell, "met2", "met4", *top)
    d.stack(cell, "met2", "met4", *bottom)
    d.rect(cell, "met4", x - 0.3, bottom[1], x + 0.3, top[3])
    hline(d, cell, x - 0.3, core, *levels["gate_b"])

    # CH AND CHB
    # en pins reach their lines on met2, the lines meet on met3 verticals that cross no other line
    lines = {}
    for gates, side, reach in ((out_gates, "out", 1), (in_gates, "in", -1)):
        for x, net in gates:
            y1, y2 = LINE[f"{side}_{net}"]
            edge = OUTPUT_Y + en_top * -1 if side == "out" else INPUT_Y + en_top
            if side == "out":
                d.rect(cell, "met2", x - 0.145, edge, x + 0.145, y2 + 0.1)
            else:
                d.rect(cell, "met2", x - 0.145, y1 - 0.1, x + 0.145, edge)
            d.cuts(cell, "via2", x - 0.145, y1, x + 0.145, y2)
            lines.setdefault(f"{side}_{net}", []).append(x)
    ch_riser = max(lines["out_ch"])
    chb_riser = min(lines["in_chb"])
    spans = {"out_ch": (CH_X[0], ch_riser), "out_chb": (CHB_X[0], max(lines["out_chb"])),
             "in_chb": (chb_riser, max(lines["in_chb"])), "in_ch": (min(lines["in_ch"]), ch_riser)}
    for name, (x1, x2) in spans.items():
        y1, y2 = LINE[name]
        d.rect(cell, "met3", x1 - 0.15, y1, x2 + 0.15, y2)
    d.rect(cell, "met3", ch_riser - 0.15, LINE["out_ch"][0], ch_riser + 0.15, LINE["in_ch"][1])
    d.rect(cell, "met3", chb_riser - 0.15, LINE["out_chb"][0], chb_riser + 0.15, LINE["in_chb"][1])
    for name, (x1, x2), line in (("ch", CH_X, "out_ch"), ("chb", CHB_X, "out_chb")):
        y1, y2 = LINE[line]
        d.rect(cell, "met2", x1, 0.0, x2, y2 + 0.1)
        d.cuts(cell, "via2", x1, y1, x2, y2)
        ports[name] = ("met2", x1, 0.0, x2, 0.4)

    # SUPPLIES
    # the switch rows' straps joined and taken down the left edge to the vss strap
    strap = pins["vss"]
    out_strap = (round(OUTPUT_Y - strap[4], 3), round(OUTPUT_Y - strap[2], 3))
    in_strap = (round(INPUT_Y + strap[2], 3), round(INPUT_Y + strap[4], 3))
    for y1, y2, count in ((*out_strap, len(OUTPUT_NETS) - 1), (*in_strap, len(INPUT_NETS) - 1)):
        right = node_x(count) - CHOP_PITCH / 2 + 1.2
        d.rect(cell, "met1", VSS_X[0], y1, right, y2)
    d.rect(cell, "met1", VSS_X[0], 0.0, VSS_X[1], in_strap[1])
    for name in ("vdd", "vss"):
        metal, _, y1, x2, y2 = ports[name]
        ports[name] = (metal, 0.0, y1, x2, y2)
    hline(d, cell, 0.0, core, *vbp_y)
    metal, _, y1, _, y2 = ports["vbp"]
    ports["vbp"] = (metal, 0.0, y1, 0.4, y2)
