#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bench, characterise, model, spectrum  # noqa: E402

XIN_POINTS = [-0.5, 0.0, 0.5]  # the first integrator's transfer error, fitted over the -6 dBFS swing
AMPLITUDE = 0.5  # -6 dBFS
FREQUENCY = 250.0
SEED = 7
OSR = 128
BAND = (3.9, 1000.0)
DECIMALS = {"sndr_db": 2, "sndr_unchopped_db": 2, "ota1_inband_uv": 3, "ota1_thermal_uv": 3, "ota1_flicker_uv": 3, "ktc1_uv": 3}


def ota1_inband(params):
    """OTA1's noise in the band, input-referred, estimated from .noise: the white part as the first
    integrator samples it over its closed-loop bandwidth, shared over the Nyquist band, and the
    flicker part integrated over the band."""
    beta = params["cf1"] / (params["cf1"] + params["cs1"] + params["ota1_cin"])
    sampled = params["ota1_white"] ** 2 * math.pi / 2 * beta * params["ota1_ugf"]
    flicker = params["ota1_flicker"] * math.log(BAND[1] / BAND[0])
    return math.sqrt(sampled / OSR), math.sqrt(flicker)


def ota_params(corner):
    """Model parameters of the corner, the capacitors, OTA1, OTA2 and the comparator."""
    params = corner.model_params()
    params.update({"cs1": 4.0e-12, "cf1": 8.0e-12})
    params.update(characterise.characterise_otas(corner.header, corner.netlist, corner.folder / "blocks"))
    return params


def int1_params(corner, chop, folder):
    return characterise.characterise_int1(corner.header, corner.netlist, folder, XIN_POINTS, chop=chop)


def block_params(corner):
    """Model parameters of the blocks at the corner in the corner's mode, from their own runs."""
    return {**ota_params(corner), **int1_params(corner, corner.chop, corner.folder / "int1")}


def sine_sndr_db(params, folder):
    """SNDR of the model from reset on the -6 dBFS, 250 Hz sine."""
    bits = model.run(params, folder, spectrum.SETTLING + spectrum.POINTS, amplitude=AMPLITUDE, frequency=FREQUENCY)
    return spectrum.bitstream_sndr_db(bits)


def measure(corner):
    blocks = ota_params(corner)
    params = {**blocks, **int1_params(corner, corner.chop, corner.folder / "int1")}
    sndr = sine_sndr_db({**params, "noise": 1, "seed": SEED}, corner.folder / "model")
    thermal, flicker = ota1_inband(params)
    boltzmann = 1.380649e-23
    ktc1 = math.sqrt(2 * boltzmann * (corner.temp + 273.15) / params["cs1"] / OSR)
    print("# noise figures are estimates from .noise, since ngspice has no periodic noise analysis")
    figures = {"sndr_db": sndr, "chop": corner.chop,
               "ota1_inband_uv": 1e6 * math.hypot(thermal, flicker),
               "ota1_thermal_uv": 1e6 * thermal, "ota1_flicker_uv": 1e6 * flicker, "ktc1_uv": 1e6 * ktc1}

    # UNCHOPPED MODE
    # A chopped run gives the unchopped SNDR too, from the same OTA and comparator runs and an
    # int1 run that holds the chopper in state 0.
    if corner.chop:
        unchopped = {**blocks, "chop": 0, **int1_params(corner, 0, corner.folder / "int1_unchopped")}
        figures["sndr_unchopped_db"] = sine_sndr_db({**unchopped, "noise": 1, "seed": SEED},
                                                    corner.folder / "model_unchopped")
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure, DECIMALS))
