import math
from pathlib import Path

import numpy as np

from . import bench, spice
from .record import MeasureError, read_record

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "char"
INT1_DECK = ROOT / "benches" / "int1_transfer.sp"
BAND = (3.9, 1000.0)  # Hz, OSR 128 at 256 kHz, from the first bin of the spectrum


def slew_rates(time, output, plate):
    """Largest rising and falling rate of the output while the input plate is low, and after it
    has risen again.

    The plate falling drives the output up, its rising drives it down. Both rates are positive.
    The plate's own edges are left out, because their feedthrough is not slewing.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    plate = np.asarray(plate, dtype=float)
    low, high = plate.min(), plate.max()
    margin = 0.02 * (high - low)
    down = plate < low + margin
    if high - low <= 0 or not down.any() or down[0]:
        raise MeasureError("the input plate does not fall")
    last_down = np.flatnonzero(down)[-1]
    back = (np.arange(len(plate)) > last_down) & (plate > high - margin)
    if not back.any():
        raise MeasureError("the input plate does not rise again")
    rate = np.diff(output) / np.diff(time)
    rise = rate[down[1:] & down[:-1]].max()
    fall = -rate[back[1:] & back[:-1]].min()
    if not (rise > 0 and fall > 0):
        raise MeasureError(f"the output does not follow the step (rates {rise:.3g} and {-fall:.3g} V/s)")
    return rise, fall


def ramp_offset(time, strobe, decision, inp, inn):
    """Comparator offset, inp - inn at which the decision turns to 1, from a ramp up and down.

    Each strobe rise takes one decision, which is read just before the next rise. The threshold
    is halfway between the two inputs on either side of the one change in each direction, and
    the offset is the mean of the two thresholds.
    """
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    decision = np.asarray(decision, dtype=float)
    difference = np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)
    half = 0.5 * strobe.max()
    rises = np.flatnonzero((strobe[:-1] < half) & (strobe[1:] >= half)) + 1
    if len(rises) < 4:
        raise MeasureError(f"{len(rises)} strobe rises, too few for a ramp")
    taken = difference[rises[:-1]]
    bits = decision[rises[1:] - 1] > half
    turn = int(np.argmax(taken))
    thresholds = []
    for name, inputs, values, rising in (("up", taken[:turn + 1], bits[:turn + 1], True),
                                         ("down", taken[turn:], bits[turn:], False)):
        changes = np.flatnonzero(values[1:] != values[:-1])
        if len(changes) != 1:
            raise MeasureError(f"the decision changes {len(changes)} times on the ramp {name}, once expected")
        index = changes[0]
        if values[index + 1] != rising:
            raise MeasureError(f"the decision turns the wrong way on the ramp {name}")
        thresholds.append(0.5 * (inputs[index] + inputs[index + 1]))
    return 0.5 * (thresholds[0] + thresholds[1])


def flicker_coefficient(inband, white, band=BAND):
    """K of a K/f density, from the input noise over the band and the white density above it."""
    low, high = band
    flicker_power = inband ** 2 - white ** 2 * (high - low)
    if not (inband > 0 and white > 0) or flicker_power < -1e-9 * inband ** 2:
        raise MeasureError(f"in-band noise {inband:.3g} V and white density {white:.3g} V/rtHz are not a flicker "
                           "part and a floor")
    return max(flicker_power, 0.0) / math.log(high / low)


def transfer_error_fit(xins, errors):
    """Polynomial in x of the first integrator's transfer error, as (c0, c1, c2), of the highest
    order that the points fix, up to 2."""
    xins = np.asarray(xins, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(xins) == 0 or len(xins) != len(errors) or len(set(xins.tolist())) != len(xins):
        raise MeasureError("the transfer error needs distinct inputs, one error each")
    order = min(2, len(xins) - 1)
    coefficients = np.polyfit(xins, errors, order)[::-1] if order else errors[:1]
    return tuple(float(value) for value in np.pad(coefficients, (0, 3 - len(coefficients))))


# OTAS AND COMPARATOR
def characterise_ota(name, header, netlist, folder):
    figures = spice.run(spice.compose(DECKS / f"{name}_char.sp", header, netlist, bench.CELLS), folder,
                        f"{name}_char", needed=[f"{name}_{figure}" for figure in
                                                ("noise_inband_v", "noise_white", "y_v", "vos", "gain", "ugf", "cin",
                                                 "ymax", "ymin")])
    spice.run(spice.compose(DECKS / f"{name}_slew.sp", header, netlist, bench.CELLS), folder, f"{name}_slew",
              needed=[f"{name}_slew_done"])
    nodes = ["v(y1)", "v(cs1_l)"] if name == "ota1" else ["v(y2)", "v(cs2_l)"]
    time, columns = read_record(Path(folder) / f"{name}_slew.dat", nodes)
    rise, fall = slew_rates(time, *columns.values())
    params = {f"{name}_{figure}": figures[f"{name}_{figure}"] for figure in ("gain", "ugf", "cin", "vos", "ymin", "ymax")}
    params.update({f"{name}_y0": figures[f"{name}_y_v"], f"{name}_sr_rise": rise, f"{name}_sr_fall": fall,
                   f"{name}_white": figures[f"{name}_noise_white"],
                   f"{name}_flicker": flicker_coefficient(figures[f"{name}_noise_inband_v"],
                                                          figures[f"{name}_noise_white"])})
    for figure in ("gain", "ugf", "cin"):
        if not params[f"{name}_{figure}"] > 0:
            raise MeasureError(f"{name} {figure} is {params[f'{name}_{figure}']}")
    return params


def characterise_comparator(header, netlist, folder):
    """The comparator's offset from a coarse ramp of 64 mV, which mismatch samples need, then a
    fine ramp of 4 mV about it."""
    centre = 0.0
    for name, span, levels in (("coarse", 32e-3, 33), ("fine", 2e-3, 41)):
        params = {"ramp_low": centre - span, "ramp_high": centre + span, "levels": levels}
        deck = spice.compose(DECKS / "comparator_offset.sp", header, netlist, bench.CELLS, params)
        spice.run(deck, Path(folder) / f"comparator_{name}", "comparator_offset", needed=["cmp_ramp_done"])
        time, columns = read_record(Path(folder) / f"comparator_{name}" / "comparator_offset.dat",
                                    ["v(strobe)", "v(d)", "v(inp)", "v(inn)"])
        centre = ramp_offset(time, *columns.values())
    return {"cmp_vos": float(centre)}


def characterise_otas(header, netlist, folder):
    """Model parameters of OTA1, OTA2 and the comparator at the corner of header."""
    params = characterise_ota("ota1", header, netlist, folder)
    params.update(characterise_ota("ota2", header, netlist, folder))
    params.update(characterise_comparator(header, netlist, folder))
    return params


# FIRST INTEGRATOR
def characterise_int1(header, netlist, folder, xins, chop=1):
    """The first integrator's transfer error for d = 0 and 1 against x, the output levels at
    release and the settling time, from the int1_transfer deck at each input of xins."""
    needed = ["other_error_d0_mv", "other_error_d1_mv", "y1_reset_v", "y2_reset_v", "phi2e_width_us"]
    runs = []
    for index, xin in enumerate(xins):
        deck = spice.compose(INT1_DECK, header, netlist, bench.CELLS, {"xin": xin, "chop": chop})
        runs.append(spice.run(deck, Path(folder) / f"x{index}", "int1_transfer", needed))
    params = {}
    for d in (0, 1):
        fit = transfer_error_fit(xins, [run[f"other_error_d{d}_mv"] * 1e-3 for run in runs])
        params.update({f"int1_err_d{d}_c{order}": value for order, value in enumerate(fit)})
    params["y1_reset"] = float(np.mean([run["y1_reset_v"] for run in runs]))
    params["y2_reset"] = float(np.mean([run["y2_reset_v"] for run in runs]))
    params["t_settle"] = float(np.mean([run["phi2e_width_us"] for run in runs])) * 1e-6
    return params
