#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure import bench, noise  # noqa: E402


class Decimals(dict):
    """Three decimals for every figure, dB or uV."""

    def get(self, name, default=None):
        return 3


def measure(corner):
    params = model_bench.block_params(corner)
    runs = corner.folder / "runs"
    seed = model_bench.SEED

    # FLOOR, EACH SOURCE OVER IT, AND ALL
    floor_db = model_bench.sine_sndr_db({**noise.floor_params(params), "seed": seed}, runs / "floor")
    source_db = {source: model_bench.sine_sndr_db({**noise.source_params(params, source), "seed": seed},
                                                  runs / source)
                 for source in noise.SOURCES}
    full_db = model_bench.sine_sndr_db({**params, "noise": 1, "seed": seed}, runs / "full")

    # SEED SPREAD OF THE FLOOR
    seed_db = {other: model_bench.sine_sndr_db({**noise.floor_params(params), "seed": other},
                                               runs / f"floor_seed{other}")
               for other in noise.SPREAD_SEEDS}
    floors = [floor_db, *seed_db.values()]

    figures = {"seed": seed, "sndr_floor_db": floor_db,
               **{f"sndr_{source}_db": value for source, value in source_db.items()}, "sndr_full_db": full_db}
    for name, value in noise.budget(floor_db, source_db, full_db).items():
        if name.endswith("_v"):
            figures[f"{name[:-2]}_uv"] = 1e6 * value
        else:
            figures[name] = value
    figures.update({f"sndr_floor_seed{other}_db": value for other, value in seed_db.items()})
    figures["floor_spread_db"] = noise.spread(floors)
    figures["floor_spread_uv"] = 1e6 * noise.spread(noise.noise_rms(value) for value in floors)
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure, Decimals()))
