import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GDS_DIR = ROOT / "build" / "gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# LAYERS (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# CUTS
# cut layer: lower metal, upper metal, cut size, cut space, and each metal's enclosure across and
# along the array (um). The larger enclosure goes on the two ends of the long axis.
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": ("met1", "met2", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": ("met2", "met3", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3"}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def um(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Drawing:
    """A klayout layout with the kit's layers and the device cells drawn by Magic's generators."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.devices = {}

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    # DEVICES
    # Each distinct device is one cell, drawn by Magic's own generator, which puts the kit's
    # implants, contacts and guard ring around it.
    def device(self, kind, **params):
        """Name of the cell of one device: kind is nfet, pfet, mim or res, params as the generator takes them."""
        key = (kind,) + tuple(sorted(params.items()))
        if key in self.devices:
            return self.devices[key]
        name = kind + "_" + "_".join(f"{k}{str(v).replace('.', 'p')}" for k, v in sorted(params.items()))
        procs = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                 "mim": "sky130_fd_pr__cap_mim_m3_1", "res": "sky130_fd_pr__res_high_po_0p69"}
        folder = BUILD / "devices"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.gds"
        path.unlink(missing_ok=True)

        # the resistor generator is held to the kit's fixed widths unless wmax is lifted
        script = [f"load {name} -force", "box 0 0 0 0", f"set p [sky130::{procs[kind]}_defaults]"]
        if kind == "res":
            script.append("dict set p wmax 100")
        script += [f"dict set p {k} {v}" for k, v in params.items()]
        script += [f"sky130::{procs[kind]}_draw $p", "select top cell", f"gds write {path}", "quit -noprompt"]
        (folder / f"{name}.tcl").write_text("\n".join(script) + "\n")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}.tcl"],
                                cwd=folder, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not path.exists():
            raise SystemExit(f"magic did not draw {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        self.layout.read(str(path))
        self.devices[key] = name
        return name

    # SHAPES
    def rect(self, cell, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        cell.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def cuts(self, cell, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred, with both metals over the box and around the cuts."""
        lower, upper, size, space, enc_low, enc_up = CUTS[cut]
        pitch = size + space
        nx = int((x2 - x1 + space) / pitch + 1e-9)
        ny = int((y2 - y1 + space) / pitch + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError(f"{cut} box {x2 - x1:.3f} x {y2 - y1:.3f} is too small for one cut")
        cx1 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
        cy1 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
        cx2 = cx1 + nx * size + (nx - 1) * space
        cy2 = cy1 + ny * size + (ny - 1) * space
        for i in range(nx):
            for j in range(ny):
                x = cx1 + i * pitch
                y = cy1 + j * pitch
                self.rect(cell, cut, x, y, x + size, y + size)
        wide = (cx2 - cx1) >= (cy2 - cy1)
        for metal, (across, along) in ((lower, enc_low), (upper, enc_up)):
            ex, ey = (along, across) if wide else (across, along)
            self.rect(cell, metal, x1, y1, x2, y2)
            self.rect(cell, metal, cx1 - ex, cy1 - ey, cx2 + ex, cy2 + ey)
        return cx1, cy1, cx2, cy2

    def stack(self, cell, bottom, top, x1, y1, x2, y2):
        """Cut arrays from metal bottom up to metal top over one box."""
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for lower, upper in zip(levels, levels[1:]):
            self.cuts(cell, VIA_BETWEEN[(lower, upper)], x1, y1, x2, y2)

    def pin(self, cell, metal, name, x1, y1, x2, y2):
        """Port: metal, its pin shape and its label at the centre."""
        self.rect(cell, metal, x1, y1, x2, y2)
        cell.shapes(self.layout.layer(*PIN[metal])).insert(
            db.Box(um(x1), um(y1), um(x2), um(y2)))
        cell.shapes(self.layout.layer(*LABEL[metal])).insert(
            db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def place(self, cell, child, x=0.0, y=0.0, rotation=0, mirror=False):
        """Instance of child (a cell or its name) at (x, y) um, rotated by a multiple of 90 degrees."""
        target = self.layout.cell(child) if isinstance(child, str) else child
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        cell.insert(db.CellInstArray(target.cell_index(), trans))
        return target.bbox().transformed(trans)

    def shapes_of(self, child, layer):
        """Boxes (um) of one layer in a device cell, for finding its terminals."""
        cell = self.layout.cell(child) if isinstance(child, str) else child
        dbu = self.layout.dbu
        return [(s.bbox().left * dbu, s.bbox().bottom * dbu, s.bbox().right * dbu, s.bbox().top * dbu)
                for s in cell.shapes(self.layer(layer)).each()]

    def write(self, cell, path):
        """One cell with its hierarchy to a GDS file of its own."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)
