#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import modulator, post  # noqa: E402

DECIMALS = {"error_pct": 4, "power_uw": 3, "estimate": 6, "xin": 6, "supply_uw": 3, "refs_uw": 3,
            **{name: 4 for name in modulator.VOLTAGE_FIGURES}}

if __name__ == "__main__":
    sys.exit(post.run("modulator.dat", modulator.COLUMNS, modulator.measure, DECIMALS))
