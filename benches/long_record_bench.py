#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bench, characterise, longrecord, model, read_record, spice  # noqa: E402

DECK = ROOT / "benches" / "long_record.sp"
XIN_POINTS = [-0.5, 0.0, 0.5]
AMPLITUDE = 0.5  # -6 dBFS
FREQUENCY = 250.0
DECIMALS = {"sndr_db": 2, "model_sndr_db": 2, "sndr_gap_db": 2, "sinc3_diff_max_pct": 3,
            "sinc3_diff_median_pct": 3, "vg1_min_v": 4, "vg2_min_v": 4, "y1_min_v": 4, "y1_max_v": 4,
            "decision_delay_max_us": 3}


def measure(corner):
    # TRANSISTORS
    # The record is kept in the run folder, with a table of its cycles, for a look at any event.
    deck = spice.compose(DECK, corner.header, corner.netlist, bench.CELLS, {"chop": corner.chop})
    spice.run(deck, corner.folder, "long_record", needed=[])
    time, columns = read_record(corner.folder / "long_record.dat", longrecord.COLUMNS)
    bits, figures, table = longrecord.measure_record(time, columns)
    longrecord.write_table(table, corner.folder / "cycles.csv")

    # BLOCKS AT THIS CORNER, THEN THE MODEL ON THE SAME INPUT
    # Transistors are silent in a transient, so the model runs without noise.
    params = corner.model_params()
    params.update(characterise.characterise_otas(corner.header, corner.netlist, corner.folder / "blocks"))
    params.update(characterise.characterise_int1(corner.header, corner.netlist, corner.folder / "int1",
                                                 XIN_POINTS, chop=corner.chop))
    model_bits = model.run({**params, "noise": 0}, corner.folder / "model", longrecord.CYCLES,
                           amplitude=AMPLITUDE, frequency=FREQUENCY)
    return {**longrecord.compare(bits, model_bits), **figures}


if __name__ == "__main__":
    sys.exit(bench.main(measure, DECIMALS))
