#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import modulator, post  # noqa: E402

DECIMALS = {"error_pct": 4, "estimate": 6, "xin": 6, "xin_over": 6, **{name: 4 for name in modulator.VOLTAGE_FIGURES}}

if __name__ == "__main__":
    sys.exit(post.run("test_exit.dat", modulator.TEST_EXIT_COLUMNS, modulator.measure_test_exit, DECIMALS))
