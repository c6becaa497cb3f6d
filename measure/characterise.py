import math
from pathlib import Path

import numpy as np

from . import bench, spice
from .record import MeasureError, read_record

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "char"
INT1_DECK = ROOT / "benches" / "int1_transfer.sp"
BAND = (3.9, 1000.0)  # Hz, OSR 128 at 256 kHz, from the first bin of the spectrum
INT1_CYCLES = (1, 2, 3, 4)  # transfers that int1_transfer reads, in order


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


class OutsideRamp(MeasureError):
    """The decision holds one value over a whole comparator ramp, so the offset lies outside it."""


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
        if len(changes) == 0:
            raise OutsideRamp(f"the decision stays {int(values[0])} on the ramp {name}")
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


def chopper_level(value, name):
    """0 or 1 from a level read as a fraction of vdd, which must sit within 0.1 of either rail."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    for level in (0, 1):
        if abs(value - level) <= 0.1:
            return level
    raise MeasureError(f"{name} is {value:.3g} of vdd, neither low nor high")


def cycle_errors(figures):
    """Each cycle that int1_transfer reads, as (d, state, phi2 error, phi1 error, w) with the
    errors in volts of y1 and w = y1 - vdac at the end of the cycle's phi2 in volts."""
    cycles = []
    for cycle in INT1_CYCLES:
        names = [f"cycle{cycle}_{figure}" for figure in ("d", "ch", "phi2_error_mv", "phi1_error_mv", "y1_dac_v")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"int1_transfer: no figure {', '.join(missing)}")
        for name in names[2:]:
            if not math.isfinite(figures[name]):
                raise MeasureError(f"{name} is {figures[name]}")
        cycles.append((chopper_level(figures[names[0]], names[0]), chopper_level(figures[names[1]], names[1]),
                       figures[names[2]] * 1e-3, figures[names[3]] * 1e-3, figures[names[4]]))
    return cycles


def state_transfer_errors(figures, chop=1):
    """The "other" transfer error of one int1_transfer run for each d and chopper state, as
    {(d, state): volts of y1}.

    Each error is the whole change of the cycle, the phi2 part with the chopper's toggle in the gap
    before it and the phi1 part after it. The chopped mode must hold both d in both states, and the
    unchopped mode must stay in state 0, where cycles 3 and 4 are the transfers of
    other_error_d0_mv and other_error_d1_mv. Where two cycles share a d and a state, the later one
    is taken.
    """
    errors = {}
    for d, state, phi2, phi1, _ in cycle_errors(figures):
        errors[(d, state)] = phi2 + phi1
    expected = {(d, state) for d in (0, 1) for state in ((0, 1) if chop else (0,))}
    if set(errors) != expected:
        found = ", ".join(f"d = {d} in state {state}" for d, state in sorted(errors))
        raise MeasureError(f"int1_transfer ran {found}; the {'chopped' if chop else 'unchopped'} mode needs "
                           + ", ".join(f"d = {d} in state {state}" for d, state in sorted(expected)))
    return errors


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
    # only OTA1 is chopped, and its offset is read in both states
    offsets = ("vos", "vos_s1") if name == "ota1" else ("vos",)
    figures = spice.run(spice.compose(DECKS / f"{name}_char.sp", header, netlist, bench.CELLS), folder,
                        f"{name}_char", needed=[f"{name}_{figure}" for figure in
                                                ("noise_inband_v", "noise_white", "y_v", *offsets, "gain", "ugf",
                                                 "cin", "ymax", "ymin")])
    spice.run(spice.compose(DECKS / f"{name}_slew.sp", header, netlist, bench.CELLS), folder, f"{name}_slew",
              needed=[f"{name}_slew_done"])
    nodes = ["v(y1)", "v(cs1_l)"] if name == "ota1" else ["v(y2)", "v(cs2_l)"]
    time, columns = read_record(Path(folder) / f"{name}_slew.dat", nodes)
    rise, fall = slew_rates(time, *columns.values())
    params = {f"{name}_{figure}": figures[f"{name}_{figure}"] for figure in ("gain", "ugf", "cin", *offsets, "ymin", "ymax")}
    params.update({f"{name}_y0": figures[f"{name}_y_v"], f"{name}_sr_rise": rise, f"{name}_sr_fall": fall,
                   f"{name}_white": figures[f"{name}_noise_white"],
                   f"{name}_flicker": flicker_coefficient(figures[f"{name}_noise_inband_v"],
                                                          figures[f"{name}_noise_white"])})
    for figure in ("gain", "ugf", "cin"):
        if not params[f"{name}_{figure}"] > 0:
            raise MeasureError(f"{name} {figure} is {params[f'{name}_{figure}']}")
    return params


def characterise_comparator(header, netlist, folder):
    """The comparator's offset from a fine ramp of 4 mV about zero, or, where the offset lies
    outside it as in a mismatch sample, from a coarse ramp of 64 mV and a fine ramp about its
    centre."""

    def ramp(name, centre, span, levels):
        params = {"ramp_low": centre - span, "ramp_high": centre + span, "levels": levels}
        deck = spice.compose(DECKS / "comparator_offset.sp", header, netlist, bench.CELLS, params)
        spice.run(deck, Path(folder) / f"comparator_{name}", "comparator_offset", needed=["cmp_ramp_done"])
        time, columns = read_record(Path(folder) / f"comparator_{name}" / "comparator_offset.dat",
                                    ["v(strobe)", "v(d)", "v(inp)", "v(inn)"])
        return ramp_offset(time, *columns.values())

    try:
        return {"cmp_vos": float(ramp("fine", 0.0, 2e-3, 41))}
    except OutsideRamp:
        centre = ramp("coarse", 0.0, 32e-3, 33)
        return {"cmp_vos": float(ramp("fine_centred", centre, 2e-3, 41))}


def characterise_otas(header, netlist, folder):
    """Model parameters of OTA1, OTA2 and the comparator at the corner of header."""
    params = characterise_ota("ota1", header, netlist, folder)
    params.update(characterise_ota("ota2", header, netlist, folder))
    params.update(characterise_comparator(header, netlist, folder))
    return params


# FIRST INTEGRATOR
def characterise_int1(header, netlist, folder, xins, chop=1):
    """The first integrator's transfer error for d = 0 and 1 against x in each chopper state that
    the mode runs, the output levels at release and the settling time, from the int1_transfer deck
    at each input of xins. The unchopped mode leaves the state-1 parameters to the model's
    defaults."""
    needed = ["y1_reset_v", "y2_reset_v", "phi2e_width_us"]
    needed += [f"cycle{cycle}_{figure}" for cycle in INT1_CYCLES
               for figure in ("d", "ch", "phi2_error_mv", "phi1_error_mv", "y1_dac_v")]
    runs = []
    for index, xin in enumerate(xins):
        deck = spice.compose(INT1_DECK, header, netlist, bench.CELLS, {"xin": xin, "chop": chop})
        runs.append(spice.run(deck, Path(folder) / f"x{index}", "int1_transfer", needed))
    errors = [state_transfer_errors(run, chop) for run in runs]
    params = {}
    for state, prefix in ((0, "int1_err"), (1, "int1_err_s1"))[:2 if chop else 1]:
        for d in (0, 1):
            fit = transfer_error_fit(xins, [error[(d, state)] for error in errors])
            params.update({f"{prefix}_d{d}_c{order}": value for order, value in enumerate(fit)})
    params["y1_reset"] = float(np.mean([run["y1_reset_v"] for run in runs]))
    params["y2_reset"] = float(np.mean([run["y2_reset_v"] for run in runs]))
    params["t_settle"] = float(np.mean([run["phi2e_width_us"] for run in runs])) * 1e-6
    return params
