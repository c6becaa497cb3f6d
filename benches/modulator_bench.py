#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bench, characterise, model, modulator, read_record, spice  # noqa: E402

DECK = ROOT / "benches" / "modulator.sp"
DECIMALS = {"error_pct": 4, "power_uw": 3, "delta_pct": 4, "estimate": 6, "model_estimate": 6, "xin": 6,
            "supply_uw": 3, "refs_uw": 3, **{name: 4 for name in modulator.VOLTAGE_FIGURES}}


def measure(corner):
    if corner.xin is None:
        raise modulator.MeasureError("SIGNOFF_XIN not set, the bench runs at a row's xin")

    # TRANSISTORS
    deck = spice.compose(DECK, corner.header, corner.netlist, bench.CELLS, {"chop": corner.chop})
    spice.run(deck, corner.folder, "modulator", needed=[])
    figures = modulator.measure(*read_record(corner.folder / "modulator.dat", modulator.COLUMNS))

    # A sample's block runs would draw mismatch of their own, so no row compares a sample with the
    # model, and the block runs and the model are left out there.
    if corner.mismatch():
        return {"error_pct": figures.pop("error_pct"), "power_uw": figures.pop("power_uw"), "chop": corner.chop,
                **figures}

    # BLOCKS AT THIS CORNER
    params = corner.model_params()
    params.update(characterise.characterise_otas(corner.header, corner.netlist, corner.folder / "blocks"))
    params.update(characterise.characterise_int1(corner.header, corner.netlist, corner.folder / "int1",
                                                 [corner.xin], chop=corner.chop))

    # MODEL FROM RESET AT THE SAME INPUT
    # Transistors are silent in a transient, so the model runs without noise.
    bits = model.run({**params, "noise": 0}, corner.folder / "model", modulator.BITS, xin_dc=figures["xin"])
    model_estimate = modulator.sinc2_estimate(bits)

    return {"error_pct": figures.pop("error_pct"), "power_uw": figures.pop("power_uw"),
            "delta_pct": modulator.agreement_pct(model_estimate, figures["estimate"]),
            "model_estimate": model_estimate, "model_ones": int(bits.sum()), "chop": corner.chop, **figures}


if __name__ == "__main__":
    sys.exit(bench.main(measure, DECIMALS))
