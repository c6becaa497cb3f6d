from leaves import boxes, cached, finish, gate_via, offset, strip_via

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

# Row orders, one letter a device. A is xpn (inn, d1), B is xpp (inp, d2), T a tail unit, O an
# output current source unit, L xld, R xlo, D a dummy.
PAIR_ORDER = "D" + "ABBA" * 5 + "D"
UNIT_ORDER = "DOOTOOOTOOOTOOOTOOD"
MIRROR_ORDER = "DLRRLD"

# FLOOR PLAN (um)
LEFT = 3.5              # left side of the rows, clear of the vertical wires
D1_X = (0.7, 1.1)       # d1 down from the pair to the mirror
D2_X = (2.2, 2.6)       # d2 down through the left end of Rz, and cs up to the tail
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
    ports["inn"] = ("met2", 0.0, inn_y[0], 0.4, inn_y[1])
    ports["inp"] = ("met2", 0.0, inp_y[0], 0.4, inp_y[1])
    d1_y = (PAIR_Y + 3.0 - BUS, PAIR_Y + 3.0 + BUS)
    d2_y = (PAIR_Y - 3.0 - BUS, PAIR_Y - 3.0 + BUS)
    bus(d, cell, *d1_y, D1_X[0], last)
    bus(d, cell, *d2_y, D2_X[0], last)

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
    mirror = row(d, cell, mirror_cell, MIRROR_ORDER, LEFT, MIRROR_Y, MIRROR_PITCH)
    for device, kind in tied(mirror, MIRROR_ORDER):
        _, gy1, _, gy2 = device.gate_via(downwards=False)
        if kind == "L":
            x1, x2 = device.drain_via(MIRROR_Y + 1.0)
            d.rect(cell, "met2", x1, MIRROR_Y + 0.8, x2, gy2)
        else:
            device.drain_via(MIRROR_Y)
    gate_y = (round(gy1 - 0.04, 3), round(gy2 + 0.04, 3))
    bus(d, cell, *gate_y, D1_X[0], mirror[-2].drain[0] + 0.26)
    mirror_d2_y = (MIRROR_Y - 0.3, MIRROR_Y + 0.3)

    # d1 and d2 down the left side; d2 passes the left end of Rz
    d.rect(cell, "met1", D1_X[0], gate_y[0], D1_X[1], d1_y[1])
    d.cuts(cell, "via", D1_X[0], gate_y[0], D1_X[1], gate_y[1])
    d.cuts(cell, "via", D1_X[0], d1_y[0], D1_X[1], d1_y[1])
    d.rect(cell, "met1", D2_X[0], mirror_d2_y[0], D2_X[1], d2_y[1])
    d.cuts(cell, "via", D2_X[0], mirror_d2_y[0], D2_X[1], mirror_d2_y[1])
    d.cuts(cell, "via", D2_X[0], d2_y[0], D2_X[1], d2_y[1])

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
    bus(d, cell, *mirror_d2_y, D2_X[0], joint[1])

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

    return finish(d, cell, ports)
