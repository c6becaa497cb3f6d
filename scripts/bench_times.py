#!/usr/bin/env python3
"""Print the run time of each bench of a signoff run, from the times of its run folders' files."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first to the last file written in one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_times(spec):
    """Runs, total and longest run in seconds for each bench folder under spec."""
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise ValueError(f"no bench folders under {spec}")
    table = {}
    for bench in benches:
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run folder")
        table[bench.name] = (len(runs), sum(runs), max(runs))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff run, such as build/signoff/pamsd")
    arguments = parser.parse_args()
    try:
        table = bench_times(arguments.run / "spec")
    except (OSError, ValueError) as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<20} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for name, (runs, total, longest) in table.items():
        print(f"{name:<20} {runs:>5} {total:>9.0f} {longest:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
