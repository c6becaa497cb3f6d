import weakref

DRAWN = weakref.WeakKeyDictionary()   # Drawing -> {cell name: (cell, ports)}


def cached(function):
    name = function.__name__.removeprefix("draw_")

    def draw(d):
        cells = DRAWN.setdefault(d, {})
        if name not in cells:
            cells[name] = function(d)
        return cells[name]

    draw.__name__ = function.__name__
    draw.__doc__ = function.__doc__
    return draw


def box_of(shapes, predicate):
    matches = [shape for shape in shapes if predicate(shape)]
    if len(matches) != 1:
        raise ValueError(f"expected one matching shape, found {len(matches)}")
    return matches[0]


def boxes(d, device, layer):
    return [tuple(round(v, 3) for v in box) for box in d.shapes_of(device, layer)]


def offset(box, dx, dy):
    x1, y1, x2, y2 = box
    return (round(x1 + dx, 3), round(y1 + dy, 3), round(x2 + dx, 3), round(y2 + dy, 3))


def turned(box, dx, dy):
    """Box of a child placed a quarter turn anticlockwise at (dx, dy)."""
    x1, y1, x2, y2 = box
    return (round(dx - y2, 3), round(dy + x1, 3), round(dx - y1, 3), round(dy + x2, 3))


# SWITCH DEVICES
# Both switch cells take their gate from one pad only, so the nfet drops its top contact and the
# pfet its bottom one, which leaves the other end free for the supply strap.
def switch_nfet(d):
    return d.device("nfet", w=1.0, l=0.15, nf=1, topc=0)


def switch_pfet(d):
    return d.device("pfet", w=2.0, l=0.15, nf=1, botc=0)


def terminals(d, device):
    """Source strip, drain strip and gate pad (met1) and the guard ring's four li sides."""
    met1 = boxes(d, device, "met1")
    left = box_of(met1, lambda b: b[3] - b[1] > 0.5 and b[2] < 0)
    right = box_of(met1, lambda b: b[3] - b[1] > 0.5 and b[0] > 0)
    gate = box_of(met1, lambda b: b[3] - b[1] < 0.5)
    ring = boxes(d, device, "li")
    bottom = min(ring, key=lambda b: b[1])
    top = max(ring, key=lambda b: b[3])
    return left, right, gate, bottom, top


def strip_via(d, cell, strip, y, outwards):
    """Via pair on a 0.23 um source or drain strip at height y, the strip widened to the left or
    right for the via enclosure."""
    x1, _, x2, _ = strip
    if outwards == "left":
        x1 = round(x2 - 0.26, 3)
    else:
        x2 = round(x1 + 0.26, 3)
    d.cuts(cell, "via", x1, y - 0.3, x2, y + 0.3)
    return x1, x2


def middle_via(d, cell, strip):
    """strip_via at the middle of a switch's strip, widened away from the gate."""
    y = (strip[1] + strip[3]) / 2
    x1, x2 = strip_via(d, cell, strip, y, "left" if strip[0] < 0 else "right")
    return x1, x2, round(y, 3)


def gate_via(d, cell, pad, downwards):
    """Gate pad grown to 0.32 um along the gate, with one via to met2."""
    x1, y1, x2, y2 = pad
    if downwards:
        y1 = round(y2 - 0.32, 3)
    else:
        y2 = round(y1 + 0.32, 3)
    d.cuts(cell, "via", x1, y1, x2, y2)
    return x1, y1, x2, y2


def finish(d, cell, ports):
    """Pins for every port, with the port boxes rounded to the nanometre."""
    ports = {name: (metal, *(round(v, 3) for v in box)) for name, (metal, *box) in ports.items()}
    for name, (metal, *box) in ports.items():
        d.pin(cell, metal, name, *box)
    return cell, ports


HALF_WIDTH = 1.2   # both switch cells are 2.4 um wide
PIN = 0.3          # height of the side pins


@cached
def draw_nswitch(d):
    """nfet 1/0.15 between a (left) and b (right), gate en and substrate vss at the bottom."""
    cell = d.layout.create_cell("nswitch")
    device = switch_nfet(d)
    d.place(cell, device)
    left, right, gate, ring_bottom, _ = terminals(d, device)
    bottom = -1.6

    # channel terminals
    ports = {}
    ax1, ax2, y = middle_via(d, cell, left)
    bx1, bx2, _ = middle_via(d, cell, right)
    d.rect(cell, "met2", -HALF_WIDTH, y - PIN / 2, ax2, y + PIN / 2)
    d.rect(cell, "met2", bx1, y - PIN / 2, HALF_WIDTH, y + PIN / 2)
    ports["a"] = ("met2", -HALF_WIDTH, y - PIN / 2, ax1, y + PIN / 2)
    ports["b"] = ("met2", bx2, y - PIN / 2, HALF_WIDTH, y + PIN / 2)

    # gate
    gx1, gy1, gx2, gy2 = gate_via(d, cell, gate, downwards=True)
    ports["en"] = ("met2", gx1, bottom, gx2, gy1)
    d.rect(cell, "met2", gx1, bottom, gx2, gy2)

    # substrate strap
    _, _, _, strap_top = d.cuts(cell, "mcon", *ring_bottom)
    ports["vss"] = ("met1", -HALF_WIDTH, bottom, HALF_WIDTH, round(strap_top + 0.03, 3))

    return finish(d, cell, ports)


@cached
def draw_tgate(d):
    """nfet 1/0.15 below, pfet 2/0.15 above in its own n-well at vdd; a left, b right."""
    cell = d.layout.create_cell("tgate")
    nfet, pfet = switch_nfet(d), switch_pfet(d)

    # pfet stacked over the nfet, its n-well 0.34 um clear of the p-tap ring
    n_ring_top = max(b[3] for b in d.shapes_of(nfet, "tap"))
    well_bottom = min(b[1] for b in d.shapes_of(pfet, "nwell"))
    p_y = round(n_ring_top + 0.34 - well_bottom, 3)
    d.place(cell, nfet)
    d.place(cell, pfet, 0, p_y)
    n_left, n_right, n_gate, n_ring, _ = terminals(d, nfet)
    p_left, p_right, p_gate, _, p_ring = [offset(b, 0, p_y) for b in terminals(d, pfet)]
    bottom = -1.6
    top = round(p_y + max(b[3] for b in d.shapes_of(pfet, "nwell")) + 0.2, 3)
    middle = round((n_ring_top + p_y + well_bottom) / 2, 3)

    # channel terminals, joined on met2 and brought out at mid-height
    ports = {}
    ax1, ax2, n_mid = middle_via(d, cell, n_left)
    _, _, p_mid = middle_via(d, cell, p_left)
    bx1, bx2, _ = middle_via(d, cell, n_right)
    middle_via(d, cell, p_right)
    d.rect(cell, "met2", ax1, n_mid - 0.3, ax2, p_mid + 0.3)
    d.rect(cell, "met2", bx1, n_mid - 0.3, bx2, p_mid + 0.3)
    d.rect(cell, "met2", -HALF_WIDTH, middle - PIN / 2, ax2, middle + PIN / 2)
    d.rect(cell, "met2", bx1, middle - PIN / 2, HALF_WIDTH, middle + PIN / 2)
    ports["a"] = ("met2", -HALF_WIDTH, middle - PIN / 2, ax1, middle + PIN / 2)
    ports["b"] = ("met2", bx2, middle - PIN / 2, HALF_WIDTH, middle + PIN / 2)

    # gates, en down and enb up
    gx1, gy1, gx2, gy2 = gate_via(d, cell, n_gate, downwards=True)
    d.rect(cell, "met2", gx1, bottom, gx2, gy2)
    ports["en"] = ("met2", gx1, bottom, gx2, gy1)
    gx1, gy1, gx2, gy2 = gate_via(d, cell, p_gate, downwards=False)
    d.rect(cell, "met2", gx1, gy1, gx2, top)
    ports["enb"] = ("met2", gx1, gy2, gx2, top)

    # well out to the cell's sides and top so that neighbouring tgates share it
    d.rect(cell, "nwell", -HALF_WIDTH, round(p_y + well_bottom, 3), HALF_WIDTH, top)

    # supply straps over the guard rings
    _, _, _, strap_top = d.cuts(cell, "mcon", *n_ring)
    ports["vss"] = ("met1", -HALF_WIDTH, bottom, HALF_WIDTH, round(strap_top + 0.03, 3))
    _, strap_bottom, _, _ = d.cuts(cell, "mcon", *p_ring)
    ports["vdd"] = ("met1", -HALF_WIDTH, round(strap_bottom - 0.03, 3), HALF_WIDTH, top)

    return finish(d, cell, ports)


# TEST SWITCH
GAP = 1.4        # routing gap left of each tgate
CHANNEL = 1.1    # control channels below and above the tgate row


@cached
def draw_testsw(d):
    """Input tgates for VREFN, VCM and vin onto inp, then the pad tgate and the 20 kOhm to aout."""
    cell = d.layout.create_cell("testsw")
    tgate, pins = draw_tgate(d)
    resistor = d.device("res", w=1.0, l=60.5)

    # ROW
    # order: xinref, xincm, xinvin, xpad; the two test-mode gates sit together
    pitch = 2 * HALF_WIDTH + GAP
    xs = [round(GAP + HALF_WIDTH + i * pitch, 3) for i in range(4)]
    for x in xs:
        d.place(cell, tgate, x, 0)
    _, row_bottom, _, _ = pins["vss"][1:]
    _, _, _, row_top = pins["vdd"][1:]
    bottom, top = round(row_bottom - CHANNEL, 3), round(row_top + CHANNEL, 3)
    _, pin_y1, _, pin_y2 = pins["a"][1:]
    well = d.shapes_of(tgate, "nwell")[0]
    d.rect(cell, "nwell", xs[0] - HALF_WIDTH, well[1], xs[-1] + HALF_WIDTH, well[3])

    def gate(x, name):
        return pins[name][1] + x, pins[name][3] + x

    ports = {}

    # input side of each tgate, up the gap on its left to the top edge
    for x, name in zip(xs, ["vrefn", "vcm", "vin", "y1"]):
        d.rect(cell, "met2", x - HALF_WIDTH - 0.4, pin_y1, x - HALF_WIDTH, top)
        ports[name] = ("met2", x - HALF_WIDTH - 0.4, top - 0.4, x - HALF_WIDTH, top)

    # inp on met3 over the row, down the gap after xinvin to the bottom edge
    for x in xs[:3]:
        d.cuts(cell, "via2", x + HALF_WIDTH, pin_y1 - 0.05, x + HALF_WIDTH + 0.5, pin_y2 + 0.05)
    d.rect(cell, "met3", xs[0] + HALF_WIDTH, pin_y1 - 0.05, xs[2] + HALF_WIDTH + 0.5, pin_y2 + 0.05)
    inp_x = xs[2] + HALF_WIDTH + 0.05
    d.rect(cell, "met2", inp_x, bottom, inp_x + 0.4, pin_y2)
    ports["inp"] = ("met2", inp_x, bottom, inp_x + 0.4, bottom + 0.4)

    # CONTROLS
    # en down, enb up; tm and tmb are shared by xinvin and xpad on a met1 bar in the channel
    for x, name in zip(xs[:3], ["nref", "crst", "tm"]):
        x1, x2 = gate(x, "en")
        d.rect(cell, "met2", x1, bottom, x2, row_bottom)
        ports[name] = ("met2", x1, bottom, x2, bottom + 0.4)
    for x, name in zip(xs[:3], ["nrefb", "crstb", "tmb"]):
        x1, x2 = gate(x, "enb")
        d.rect(cell, "met2", x1, row_top, x2, top)
        ports[name] = ("met2", x1, top - 0.4, x2, top)
    for pin, y1, y2, edge in (("en", row_bottom - 0.75, row_bottom - 0.35, row_bottom),
                              ("enb", row_top + 0.35, row_top + 0.75, row_top)):
        left, right = gate(xs[2], pin)[0], gate(xs[3], pin)[1]
        d.rect(cell, "met1", left, y1, right, y2)
        x1, x2 = gate(xs[3], pin)
        d.rect(cell, "met2", x1, min(y1, edge), x2, max(y2, edge))
        for x in xs[2:]:
            x1, x2 = gate(x, pin)
            d.cuts(cell, "via", x1, y1, x2, y2)

    # PAD RESISTOR
    # turned to lie along the row, low enough that the ring's lower side runs under the vss strap
    ring_side = min(boxes(d, resistor, "li"), key=lambda b: b[0])
    half_length = round(max(b[3] for b in boxes(d, resistor, "psdm")), 3)
    res_x = round(xs[-1] + HALF_WIDTH + 0.5 + half_length, 3)
    res_y = round(row_bottom + 0.2 + ring_side[2], 3)
    d.place(cell, resistor, res_x, res_y, rotation=90)
    near, far = [turned(b, res_x, res_y) for b in sorted(boxes(d, resistor, "met1"), key=lambda b: -b[1])]
    d.cuts(cell, "mcon", *turned(ring_side, res_x, res_y))
    right = res_x + half_length

    # ypad: pad tgate's b across to the near end
    d.cuts(cell, "via", *near)
    d.rect(cell, "met2", xs[3] + HALF_WIDTH, pin_y1, near[2], pin_y2)
    d.rect(cell, "met2", near[0], near[1], near[2], pin_y2)
    d.rect(cell, "met1", far[0], far[1], right, far[3])
    ports["aout"] = ("met1", far[0], far[1], right, far[3])

    # SUPPLIES
    ports["vss"] = ("met1", 0.0, row_bottom, right, pins["vss"][4])
    ports["vdd"] = ("met1", 0.0, pins["vdd"][2], xs[-1] + HALF_WIDTH, row_top)
    return finish(d, cell, ports)


# FIRST INTEGRATOR CAPACITORS
# Rows from the bottom; S is a Cs1 unit, F a Cf1 unit, D a dummy. Cs1 takes the middle row and
# Cf1 the rows on either side, so both centroids sit at the array centre.
ARRANGEMENT = ["DDDDDD", "DFFFFD", "DSSSSD", "DFFFFD", "DDDDDD"]
UNIT = 22.21                 # capm side, 1 pF
PITCH_X, PITCH_Y = 25.5, 25.0
RAIL = 1.2                   # top-plate rails in the channels between rows
TRUNK = 2.0
BUS = 1.0                    # met2 bottom-plate buses under the rows


def mim_unit(d):
    """Unit device and its plates: met3 bottom, capm, met4 top, met4 bottom-plate strip."""
    device = d.device("mim", w=UNIT, l=UNIT)
    met4 = sorted(boxes(d, device, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return device, boxes(d, device, "met3")[0], boxes(d, device, "capm")[0], met4[1], met4[0]


@cached
def draw_cap_int1(d):
    """Cs1 (4 x 1 pF) and Cf1 (8 x 1 pF) in common centroid, ringed by 18 dummies at vss."""
    cell = d.layout.create_cell("cap_int1")
    device, plate, capm, top_plate, strip = mim_unit(d)
    rows, columns = len(ARRANGEMENT), len(ARRANGEMENT[0])
    left_margin, bottom_margin = 1.0, 1.5
    x0 = round(left_margin - plate[0], 3)
    y0 = round(bottom_margin - plate[1], 3)
    xs = [round(x0 + c * PITCH_X, 3) for c in range(columns)]
    ys = [round(y0 + r * PITCH_Y, 3) for r in range(rows)]
    for y in ys:
        for x in xs:
            d.place(cell, device, x, y)
    stub_x = round((capm[0] + capm[2]) / 2, 3)   # stubs leave the top plate at its middle

    # channel between rows r and r + 1, clear of the strips on either side
    def rail(r):
        middle = round(ys[r] + PITCH_Y / 2, 3)
        return middle - RAIL / 2, middle + RAIL / 2

    right_plate = xs[-1] + plate[2]
    cs_trunk = (round(right_plate + 0.8, 3), round(right_plate + 0.8 + TRUNK, 3))
    cf_trunk = (round(cs_trunk[1] + 1.0, 3), round(cs_trunk[1] + 1.0 + TRUNK, 3))
    right = round(cf_trunk[1] + 1.0, 3)
    ports = {}

    # TOP PLATES
    # Cf1 rows reach the rails on their dummy side, the Cs1 row reaches the rails above and
    # below it, so every core unit sees the same rails around it
    rails = {"cf_t": [0, rows - 2], "cs_r": [1, 2]}
    for r, pattern in enumerate(ARRANGEMENT):
        for c, kind in enumerate(pattern):
            x, y = xs[c], ys[r]
            if kind == "D":
                continue
            for channel in ([r - 1, r] if kind == "S" else [r - 1] if r == 1 else [r]):
                y1, y2 = rail(channel)
                if channel < r:
                    y2 = y + top_plate[1] + 1.0
                else:
                    y1 = y + top_plate[3] - 1.0
                d.rect(cell, "met4", x + stub_x - 1.0, y1, x + stub_x + 1.0, y2)
    for net, trunk in (("cf_t", cf_trunk), ("cs_r", cs_trunk)):
        low, high = rail(rails[net][0]), rail(rails[net][1])
        for y1, y2 in (low, high):
            d.rect(cell, "met4", xs[1] + stub_x - 1.0, y1, trunk[1], y2)
        d.rect(cell, "met4", trunk[0], low[0], trunk[1], high[1])

    # port stacks down to met2 on the trunks, Cs1 at the middle row, Cf1 at the top Cf1 row
    for net, trunk, y in (("cs_r", cs_trunk, ys[2]), ("cf_t", cf_trunk, ys[3])):
        d.stack(cell, "met2", "met4", trunk[0], y - BUS / 2, trunk[1], y + BUS / 2)
        d.rect(cell, "met2", trunk[0], y - BUS / 2, right, y + BUS / 2)
        ports[net] = ("met2", trunk[1], y - BUS / 2, right, y + BUS / 2)

    # BOTTOM PLATES
    # via2 columns in each unit's wide right margin, clear of the capm
    via_x = round(capm[2] + 0.125, 3)
    for r, pattern in enumerate(ARRANGEMENT):
        for c, kind in enumerate(pattern):
            if kind != "D":
                d.cuts(cell, "via2", xs[c] + via_x, ys[r] - 10.0, xs[c] + via_x + 0.4, ys[r] + 10.0)

    # cs_l under the Cs1 row and out under the left dummy
    y = ys[2]
    d.rect(cell, "met2", 0.0, y - BUS / 2, xs[4] + via_x + 0.4, y + BUS / 2)
    ports["cs_l"] = ("met2", 0.0, y - BUS / 2, xs[0] + plate[0], y + BUS / 2)

    # cf_b under both Cf1 rows, joined under the right dummy column
    for r in (1, 3):
        d.rect(cell, "met2", xs[1] + via_x, ys[r] - BUS / 2, xs[5] + BUS / 2, ys[r] + BUS / 2)
    d.rect(cell, "met2", xs[5] - BUS / 2, ys[1] - BUS / 2, xs[5] + BUS / 2, ys[3] + BUS / 2)
    d.rect(cell, "met2", xs[5], ys[1] - BUS / 2, right, ys[1] + BUS / 2)
    ports["cf_b"] = ("met2", cf_trunk[1], ys[1] - BUS / 2, right, ys[1] + BUS / 2)

    # DUMMIES
    # top plate shorted to its own strip, and every dummy joined to its ring neighbours on met3
    ring = [(r, c) for r in range(rows) for c in range(columns) if ARRANGEMENT[r][c] == "D"]
    for r, c in ring:
        x, y = xs[c], ys[r]
        d.rect(cell, "met4", x + top_plate[2] - 0.5, y - 8.0, x + strip[0] + 0.2, y + 8.0)
        if (r, c + 1) in ring:
            d.rect(cell, "met3", x + plate[2], y - 8.0, xs[c + 1] + plate[0], y + 8.0)
        if (r + 1, c) in ring:
            d.rect(cell, "met3", x - 8.0, y + plate[3], x + 8.0, ys[r + 1] + plate[1])

    # vss strap along the bottom
    strap = (xs[0] + plate[0], 0.0, xs[-1] + plate[2], ys[0] + plate[1])
    d.rect(cell, "met3", *strap)
    d.cuts(cell, "via2", strap[0] + 0.1, 0.1, strap[2] - 0.1, strap[3] - 0.1)
    ports["vss"] = ("met2", *strap)
    return finish(d, cell, ports)
