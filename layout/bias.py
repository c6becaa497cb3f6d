from leaves import boxes, cached, finish, strip_via
from ota1 import row

# DEVICES
FOOT = dict(w=1, l=8, nf=1)        # xref, xmir0, xmir1
CASCODE = dict(w=8, l=1, nf=1)     # xrefc, xmirc0, xmirc1
DIODE = dict(w=8, l=4, nf=1)       # xdio0, xdio1

# Rows share their guard rings, so devices sit one ring pitch apart.
FOOT_PITCH = 9.43
CASCODE_PITCH = 2.43
DIODE_PITCH = 5.43

# Row orders: M a mirror unit, R the reference branch, P a diode unit. The reference sits between
# the two mirror units in both nfet rows, so the pair shares its centroid. The rows go without
# dummies. Each gate has a guard ring of its own 0.63 um away, so an end device has the same
# surroundings as the middle one up to its ring.
FOOT_ORDER = "MRM"
CASCODE_ORDER = "MRM"
DIODE_ORDER = "PP"

# FLOOR PLAN (um)
FOOT_Y = 1.495          # foot row's implant on the bottom edge
UPPER_Y = 8.4           # cascode and diode rows, over the channel
WELL_SPACE = 0.34       # diode well to the cascode row's p-tap ring
MIR_Y = (2.55, 2.95)    # met1 tracks in the channel
IBIAS_Y = (3.25, 3.65)
VBP_Y = 7.4
LOW_VIA = UPPER_Y - 3.0     # cascode strips down to the channel
HIGH_VIA = UPPER_Y + 2.0    # xrefc drain up to its gates
EDGE = 0.4              # width of the left-edge ports


def track_via(d, cell, x1, x2, track):
    d.cuts(cell, "via", x1, track[0], x2, track[1])


@cached
def draw_bias(d):
    """Self-biased cascode reference, twice-ibias mirror and the pfet diode that sets vbp."""
    cell = d.layout.create_cell("bias")
    foot_cell, cascode_cell = d.device("nfet", **FOOT), d.device("nfet", **CASCODE)
    diode_cell = d.device("pfet", **DIODE)
    ports = {}

    # FOOT ROW
    foot = row(d, cell, foot_cell, FOOT_ORDER, 0.0, FOOT_Y, FOOT_PITCH)
    for device in foot:
        device.tie_source()
        gy1, gy2 = device.gate_via(downwards=True)[1::2]
    width = round(foot[-1].ring_right[2] + 0.125, 3)

    # ibias bus over the lower gate pads, out to the left edge
    gate_y = (round(gy1 - 0.04, 3), round(gy2 + 0.04, 3))
    d.rect(cell, "met2", 0.0, gate_y[0], foot[-1].bottom_pad[2], gate_y[1])
    ports["ibias"] = ("met2", 0.0, gate_y[0], EDGE, gate_y[1])

    # drains up on met2 risers
    risers = [strip_via(d, cell, device.drain, FOOT_Y, "right") for device in foot]
    for (x1, x2), kind in zip(risers, FOOT_ORDER):
        if kind == "M":
            d.rect(cell, "met2", x1, FOOT_Y - 0.3, x2, MIR_Y[1])
            track_via(d, cell, x1, x2, MIR_Y)

    # vss strap over the lower ring side
    ring = (foot[0].ring_bottom[0], foot[0].ring_bottom[1], foot[-1].ring_bottom[2], foot[0].ring_bottom[3])
    d.cuts(cell, "mcon", *ring)
    ports["vss"] = ("met1", 0.0, 0.0, width, round(ring[3] + 0.03, 3))

    # CASCODE ROW
    # xrefc's source strip sits right over xref's drain, so ref is one straight riser
    ref_x = risers[FOOT_ORDER.index("R")]
    half = d.layout.cell(cascode_cell).bbox().width() * d.layout.dbu / 2
    source_right = min(b for b in boxes(d, cascode_cell, "met1") if b[3] - b[1] > 0.5)[2]
    reference_x = round(ref_x[1] - source_right, 3)
    cascode_x0 = round(reference_x - CASCODE_ORDER.index("R") * CASCODE_PITCH - half, 3)
    cascode = row(d, cell, cascode_cell, CASCODE_ORDER, cascode_x0, UPPER_Y, CASCODE_PITCH)
    for device in cascode:
        gy1, gy2 = device.gate_via(downwards=False)[1::2]
    cascode_gate_y = (round(gy1 - 0.04, 3), round(gy2 + 0.04, 3))
    d.rect(cell, "met2", cascode[0].top_pad[0], cascode_gate_y[0], cascode[-1].top_pad[2], cascode_gate_y[1])

    for device, kind in zip(cascode, CASCODE_ORDER):
        x1, x2 = strip_via(d, cell, device.source, LOW_VIA, "left")
        if kind == "R":
            assert (x1, x2) == ref_x
            d.rect(cell, "met2", x1, FOOT_Y - 0.3, x2, LOW_VIA + 0.3)

            # diode: drain up to the gate bus and down to the ibias track
            x1, x2 = strip_via(d, cell, device.drain, HIGH_VIA, "right")
            d.rect(cell, "met2", x1, HIGH_VIA - 0.3, x2, cascode_gate_y[1])
            x1, x2 = strip_via(d, cell, device.drain, LOW_VIA, "right")
            d.rect(cell, "met2", x1, IBIAS_Y[0], x2, LOW_VIA + 0.3)
            track_via(d, cell, x1, x2, IBIAS_Y)
            ibias_right = x2
        else:
            d.rect(cell, "met2", x1, MIR_Y[0], x2, LOW_VIA + 0.3)
            track_via(d, cell, x1, x2, MIR_Y)
            x1, x2 = strip_via(d, cell, device.drain, VBP_Y, "right")
            vbp_right = x2

    # ring to vss through the foot row's ring, on li down both sides
    bottom = cascode[0].ring_bottom[1]
    for side in (cascode[0].ring_left, cascode[-1].ring_right):
        d.rect(cell, "li", side[0], foot[0].ring_top[1], side[2], bottom)

    # CHANNEL
    d.rect(cell, "met1", risers[0][0], MIR_Y[0], risers[-1][1], MIR_Y[1])
    d.rect(cell, "met1", 0.0, IBIAS_Y[0], ibias_right, IBIAS_Y[1])

    # ibias up the left edge from the foot gates to its track
    d.rect(cell, "met2", 0.0, gate_y[0], EDGE, IBIAS_Y[1])
    track_via(d, cell, 0.0, EDGE, IBIAS_Y)

    # DIODE ROW
    # left of the cascode row, its well clear of that row's p-tap ring
    well_right = cascode[0].ring_left[0] - WELL_SPACE
    diode_width = d.layout.cell(diode_cell).bbox().width() * d.layout.dbu
    diode_x0 = round(well_right - diode_width - (len(DIODE_ORDER) - 1) * DIODE_PITCH, 3)
    diodes = row(d, cell, diode_cell, DIODE_ORDER, diode_x0, UPPER_Y, DIODE_PITCH)
    for device in diodes:
        device.tie_source()
        gy1, gy2 = device.gate_via(downwards=False)[1::2]
        x1, drain_right = strip_via(d, cell, device.drain, VBP_Y, "right")
        d.rect(cell, "met2", x1, VBP_Y - 0.3, drain_right, gy2 + 0.04)
    d.rect(cell, "met2", diodes[0].top_pad[0], gy1 - 0.04, drain_right, gy2 + 0.04)

    # vbp across both upper rows to the left edge
    d.rect(cell, "met2", 0.0, VBP_Y - 0.2, vbp_right, VBP_Y + 0.2)
    ports["vbp"] = ("met2", 0.0, VBP_Y - 0.2, EDGE, VBP_Y + 0.2)

    # vdd strap over the diode row's upper ring side
    ring = (diodes[0].ring_top[0], diodes[0].ring_top[1], diodes[-1].ring_top[2], diodes[0].ring_top[3])
    d.cuts(cell, "mcon", *ring)
    top = round(max(b[3] for b in d.shapes_of(diode_cell, "nwell")) + UPPER_Y + 0.1, 3)
    ports["vdd"] = ("met1", 0.0, round(ring[1] - 0.03, 3), width, top)

    return finish(d, cell, ports)
