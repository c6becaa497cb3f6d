#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from base import GDS_DIR, Drawing  # noqa: E402
from bias import draw_bias  # noqa: E402
from leaves import (boxes, cached, draw_cap_int1, draw_nswitch, draw_testsw, draw_tgate,  # noqa: E402
                    finish, offset, turned)
from ota1 import draw_ota1  # noqa: E402

# FLOOR PLAN
# One row of switch cells runs under the capacitor array and OTA1. Every switch terminal drops on
# met2 into a channel of met3 tracks: the gates (en) into the channel below the row, everything
# else into the channel above it. Wires up to the array and OTA1 leave the upper channel on met2 in
# a riser column between the two, and the ports of int1 are the tracks' left ends.
TRACK, PITCH = 0.4, 0.8
DROP = 0.3
RISER, SLOT = 0.4, 1.0
GAP = 1.6                    # between switch cells, room for one drop from each side
BELOW = ["phi1", "selp", "seln", "phi1e", "phi2e", "prst", "prstb", "rst", "nref", "crst", "tm", "inp1"]
# clocks nearest the row, the virtual ground furthest from them and beside the supplies
ABOVE = ["ch", "chb", "phi1b", "selpb", "rstb", "nrefb", "crstb", "tmb", "vrefp", "vin", "vcm", "aout", "vrefn_soft",
         "cs1_l", "cs1_r", "cf1_l", "y1", "vbp", "vrefn", "vg1", "vdd", "vss"]
PORTS = ["vdd", "vss", "vbp", "vin", "vcm", "vrefp", "vrefn", "phi1", "phi1b", "phi1e", "phi2e", "selp",
         "selpb", "seln", "selnb", "rst", "rstb", "prst", "prstb", "crst", "crstb", "nref", "nrefb", "tm",
         "tmb", "ch", "chb", "y1", "vg1", "aout"]

# SWITCH ROW
# instance, cell and the nets of its terminals, as in int1.sp
SWITCHES = (
    [(f"xvin{i}", "tgate", {"a": "vin", "b": "cs1_l", "en": "phi1", "enb": "phi1b"}) for i in range(4)]
    + [(f"xrefp{i}", "tgate", {"a": "vrefp", "b": "cs1_l", "en": "selp", "enb": "selpb"}) for i in range(4)]
    + [("xrsoft", "res", {"a": "vrefn", "b": "vrefn_soft"})]
    + [(f"xrefn{i}", "nswitch", {"a": "vrefn_soft", "b": "cs1_l", "en": "seln"}) for i in range(2)]
    + [("xsamp", "nswitch", {"a": "cs1_r", "b": "vrefn", "en": "phi1e"}),
       ("xxfer", "nswitch", {"a": "cs1_r", "b": "vg1", "en": "phi2e"})]
    + [(f"xplate{i}", "nswitch", {"a": "cf1_l", "b": "vg1", "en": "prstb"}) for i in range(2)]
    + [("xpark", "nswitch", {"a": "cf1_l", "b": "vrefn", "en": "prst"}),
       ("xreset", "tgate", {"a": "vg1", "b": "y1", "en": "rst", "enb": "rstb"})]
    + [("xtest", "testsw", {"vrefn": "vrefn", "vcm": "vcm", "vin": "vin", "y1": "y1", "inp": "inp1",
                            "nref": "nref", "crst": "crst", "tm": "tm", "nrefb": "nrefb", "crstb": "crstb",
                            "tmb": "tmb", "aout": "aout"})]
)
RSOFT = {"w": 1.0, "l": 60.5}


def shifted(port, dx, dy):
    metal, *box = port
    return (metal, *offset(box, dx, dy))


class Channels:
    """The met3 tracks of both channels, and the met2 drops that reach them."""

    def __init__(self, d, cell, below_top, above_bottom):
        self.d, self.cell = d, cell
        self.tracks = {}
        for i, net in enumerate(BELOW):
            y = round(below_top - TRACK - i * PITCH, 3)
            self.tracks[net] = [y, round(y + TRACK, 3), None, None]
        for i, net in enumerate(ABOVE):
            y = round(above_bottom + i * PITCH, 3)
            self.tracks[net] = [y, round(y + TRACK, 3), None, None]
        self.top = max(t[1] for t in self.tracks.values())

    def drop(self, net, x1, x2, y):
        """met2 from height y to the net's track, with a via2 onto it."""
        track = self.tracks[net]
        t1, t2 = track[:2]
        self.d.rect(self.cell, "met2", x1, min(y, t1), x2, max(y, t2))
        self.d.cuts(self.cell, "via2", x1, t1, x2, t2)
        track[2] = x1 if track[2] is None else min(track[2], x1)
        track[3] = x2 if track[3] is None else max(track[3], x2)

    def draw(self, ports):
        for net, (y1, y2, x1, x2) in self.tracks.items():
            if x1 is None:
                raise SystemExit(f"int1: nothing reaches the track of {net}")
            if net in PORTS:
                x1 = 0.0
                ports[net] = ("met3", 0.0, y1, 1.0, y2)
            self.d.rect(self.cell, "met3", x1, y1, x2, y2)


@cached
def draw_int1(d):
    """Capacitor array, switch row, OTA1 and test switch, joined by straight wires."""
    cell = d.layout.create_cell("int1")
    cap, cap_ports = draw_cap_int1(d)
    ota, ota_ports = draw_ota1(d)
    cells = {"tgate": draw_tgate(d), "nswitch": draw_nswitch(d), "testsw": draw_testsw(d)}
    resistor = d.device("res", **RSOFT)
    ring_side = min(boxes(d, resistor, "li"), key=lambda b: b[0])
    half_length = round(max(b[3] for b in boxes(d, resistor, "psdm")), 3)
    half_width = round(max(b[2] for b in boxes(d, resistor, "psdm")), 3)
    tgate_pins = cells["tgate"][1]
    vss_rail = (tgate_pins["vss"][2], tgate_pins["vss"][4])
    vdd_rail = (tgate_pins["vdd"][2], tgate_pins["vdd"][4])
    # the resistor lies along the row with its ring's upper side under the vss rail, as in testsw
    res_y = round(vss_rail[0] + 0.2 + ring_side[2], 3)

    def extent(kind):
        if kind == "res":
            return -half_length, half_length
        pins = cells[kind][1].values()
        return min(p[1] for p in pins), max(p[3] for p in pins)

    # HEIGHTS
    row_bottom = min(min(p[2] for p in pins.values()) for _, pins in cells.values())
    row_bottom = min(row_bottom, res_y - half_width)
    row_top = max(max(p[4] for p in pins.values()) for _, pins in cells.values())
    channels = Channels(d, cell, round(row_bottom - 0.5, 3), round(row_top + 0.6, 3))
    block_bottom = round(channels.top + 3.0, 3)

    # ARRAY
    # cs_l rises on its own left of the array
    cap_box = cap.bbox()
    cs_riser = 1.5
    cap_x = round(cs_riser + RISER + 1.0 - cap_box.left * 0.001, 3)
    cap_y = round(block_bottom - cap_box.bottom * 0.001, 3)
    d.place(cell, cap, cap_x, cap_y)
    cap_right = round(cap_x + cap_box.right * 0.001, 3)
    at_cap = {name: shifted(port, cap_x, cap_y) for name, port in cap_ports.items()}

    # RISER COLUMN AND OTA1
    # Array ports nearest the array with the lowest first, then the supply feeds, then OTA1's left
    # ports with the lowest nearest OTA1, so that no jog crosses a riser.
    cap_risers = sorted([("cf_b", "y1"), ("cs_r", "cs1_r"), ("cf_t", "cf1_l")], key=lambda r: at_cap[r[0]][2])
    ota_nets = {"inp": "inp1", "inn": "vg1", "vbp": "vbp"}
    ota_box = ota.bbox()
    ota_x0 = ota_box.left * 0.001
    ota_y = round(block_bottom - ota_box.bottom * 0.001, 3)
    ota_risers = sorted(ota_nets, key=lambda name: -ota_ports[name][2])
    column = [name for name, _ in cap_risers] + ["vss_feed", "vdd_feed", "vdd"] + ota_risers
    column_x = {name: round(cap_right + 1.0 + i * SLOT, 3) for i, name in enumerate(column)}
    column_right = round(cap_right + 1.0 + (len(column) - 1) * SLOT + RISER, 3)
    ota_x = round(column_right + 1.0 - ota_x0, 3)
    d.place(cell, ota, ota_x, ota_y)
    at_ota = {name: shifted(port, ota_x, ota_y) for name, port in ota_ports.items()}
    ota_right = round(ota_x + ota_box.right * 0.001, 3)
    out_riser = round(ota_right + 1.0, 3)
    # ch and chb drop from OTA1's lower edge beside the column, so the hole under the column
    # takes them too
    chop_right = max(at_ota[name][3] for name in ("ch", "chb"))
    holes = [(cap_right + 0.3, chop_right + 0.7), (out_riser - 0.7, out_riser + RISER + 0.7)]

    # SWITCH ROW
    x = round(cs_riser + RISER + 1.0, 3)
    placed = []
    for name, kind, nets in SWITCHES:
        left, right = extent(kind)
        for h1, h2 in holes:
            if x - DROP - 0.3 < h2 and x + (right - left) + DROP + 0.3 > h1:
                x = h2 + DROP + 0.5
        origin = round(x - left, 3)
        x = round(origin + right + GAP, 3)
        placed.append((kind, origin + left, origin + right))
        if kind == "res":
            d.place(cell, resistor, origin, res_y, rotation=90)
            d.cuts(cell, "mcon", *turned(ring_side, origin, res_y))
            ends = sorted((turned(b, origin, res_y) for b in boxes(d, resistor, "met1")), key=lambda b: b[0])
            for pad, net in zip(ends, (nets["a"], nets["b"])):
                d.cuts(cell, "via", *pad)
                middle = (pad[0] + pad[2]) / 2
                channels.drop(net, middle - DROP / 2, middle + DROP / 2, pad[1])
            continue
        child, pins = cells[kind]
        d.place(cell, child, origin, 0)
        for terminal, net in nets.items():
            metal, x1, y1, x2, y2 = shifted(pins[terminal], origin, 0)
            if terminal == "aout":
                d.cuts(cell, "via", x1, y1, x2, y2)
                middle = (x1 + x2) / 2
                channels.drop(net, middle - DROP / 2, middle + DROP / 2, y1)
            elif kind == "testsw" or terminal in ("en", "enb"):
                channels.drop(net, x1, x2, y1 if y1 > 0 else y2)
            elif terminal == "a":
                channels.drop(net, x1 - DROP, x1, y1)
            else:
                channels.drop(net, x2, x2 + DROP, y1)

    # supply rails through the row and the holes, n-well over each run of transmission gates
    left_end, right_end = placed[0][1], placed[-1][2]
    d.rect(cell, "met1", left_end, vss_rail[0], right_end, vss_rail[1])
    d.rect(cell, "met1", left_end, vdd_rail[0], right_end, vdd_rail[1])
    well = d.shapes_of(cells["tgate"][0], "nwell")[0]
    for (kind1, _, end), (kind2, start, _) in zip(placed, placed[1:]):
        if kind1 in ("tgate", "testsw") and kind2 == "tgate" and start - end < GAP + 0.01:
            d.rect(cell, "nwell", end - 0.1, well[1], start + 0.1, well[3])

    # CONNECTIONS UP
    x1 = cs_riser
    port = at_cap["cs_l"]
    channels.drop("cs1_l", x1, x1 + RISER, port[4])
    d.rect(cell, "met2", x1, port[2], port[3], port[4])
    for name, net in cap_risers:
        x1 = column_x[name]
        port = at_cap[name]
        channels.drop(net, x1, x1 + RISER, port[4])
        d.rect(cell, "met2", port[1], port[2], x1 + RISER, port[4])
    for name, net in ota_nets.items():
        x1 = column_x[name]
        port = at_ota[name]
        channels.drop(net, x1, x1 + RISER, port[4])
        d.rect(cell, "met2", x1, port[2], port[3], port[4])
    port = at_ota["out"]
    channels.drop("y1", out_riser, out_riser + RISER, port[4])

    # the chopper phases straight down from OTA1, crossing the channel's tracks at right angles
    for net in ("ch", "chb"):
        _, x1, _, x2, y2 = at_ota[net]
        channels.drop(net, x1, x2, y2)
    d.rect(cell, "met2", port[1], port[2], out_riser + RISER, port[4])

    # supplies: row rails up the column, array and OTA1 straight down
    for feed, net, rail in (("vss_feed", "vss", vss_rail), ("vdd_feed", "vdd", vdd_rail)):
        x1 = column_x[feed]
        d.cuts(cell, "via", x1, rail[0], x1 + RISER, rail[1])
        channels.drop(net, x1, x1 + RISER, rail[0])
    strap = at_cap["vss"]
    channels.drop("vss", strap[1] + 5.0, strap[1] + 5.0 + RISER, strap[2] + 0.5)

    # OTA1's straps are met1 along its bottom and top edges. vss drops from the bottom one, and vdd
    # rises in the column to a jog over the cell and comes down onto the top one.
    _, x1, _, _, y2 = at_ota["vss"]
    x1 = round(x1 + 2.0, 3)
    d.rect(cell, "met1", x1, block_bottom - 1.0, x1 + 2.0, y2)
    d.cuts(cell, "via", x1, block_bottom - 1.0, x1 + 2.0, block_bottom - 0.4)
    channels.drop("vss", x1, x1 + 2.0, block_bottom - 0.4)
    x1 = column_x["vdd"]
    _, _, _, x2, y2 = at_ota["vdd"]
    jog = round(ota_y + ota_box.top * 0.001 + 1.0, 3)
    channels.drop("vdd", x1, x1 + RISER, jog + RISER)
    d.rect(cell, "met2", x1, jog, x2 - 1.0, jog + RISER)
    d.rect(cell, "met1", x2 - 3.0, y2 - 0.5, x2 - 1.0, jog + RISER)
    d.cuts(cell, "via", x2 - 3.0, jog, x2 - 1.0, jog + RISER)

    ports = {}
    channels.draw(ports)
    # selnb has no device in int1; its port is kept for the common control bus
    ports["selnb"] = ("met3", 0.0, round(channels.top + 1.0, 3), 1.0, round(channels.top + 1.0 + TRACK, 3))
    return finish(d, cell, ports)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS_DIR
    d = Drawing()
    for draw in (draw_bias, draw_ota1, draw_cap_int1, draw_tgate, draw_nswitch, draw_testsw, draw_int1):
        cell, _ = draw(d)
        d.write(cell, folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
