#!/usr/bin/env python3
"""Tabulate the noise_budget runs, one corner a column, from their run folders.

Usage: noise_table.py FOLDER --corners A,B,...

FOLDER holds a folder a corner, each with the command.log of its run. Fails with a one-line
reason on a corner or figure that is missing.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, noise  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", required=True, help="comma-separated")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    try:
        runs = {}
        for corner in corners:
            log = arguments.folder / corner / "command.log"
            try:
                text = log.read_text(encoding="utf-8")
            except OSError as error:
                raise MeasureError(f"cannot read {log}: {error.strerror}") from None
            try:
                runs[corner] = noise.read_budget(text, noise.SPREAD_SEEDS)
            except MeasureError as error:
                raise MeasureError(f"{corner}: {error}") from None
    except MeasureError as error:
        print(f"noise_table.py: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<24}" + "".join(f"{corner:>10}" for corner in corners))
    for name in noise.figure_names(noise.SPREAD_SEEDS):
        print(f"{name:<24}" + "".join(f"{runs[corner][name]:>10.2f}" for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
