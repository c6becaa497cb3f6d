#!/usr/bin/env python3
"""Print the run time of each bench of signoff runs, from the times of their run folders' files,
and the CPU time of all their runs against the CI budget."""

import argparse
import sys
from pathlib import Path

BUDGET_MINUTES = 120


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


def stages(run):
    """The spec runs of one signoff run, then those of each planted fault, by stage name.

    A fault checked by something other than a bench (LVS, a command) leaves no spec folder.
    """
    found = {f"{run.name} spec": bench_times(run / "spec")}
    for fault in sorted(path for path in (run / "faults").glob("*/run/spec")):
        found[f"{run.name} fault {fault.parents[1].name}"] = bench_times(fault)
    return found


def report(tables):
    """The lines of the bench tables and of the closing CPU line."""
    total = sum(seconds for table in tables.values() for _, seconds, _ in table.values())
    if total <= 0:
        raise ValueError("the runs took no time")
    lines = []
    for stage, table in tables.items():
        lines.append(f"== {stage}")
        lines.append(f"{'bench':<20} {'runs':>5} {'total s':>9} {'share %':>8} {'longest s':>10}")
        for name, (runs, seconds, longest) in table.items():
            lines.append(f"{name:<20} {runs:>5} {seconds:>9.0f} {100 * seconds / total:>8.1f} {longest:>10.0f}")
    minutes = total / 60
    verdict = "within" if minutes <= BUDGET_MINUTES else "over"
    lines.append(f"all runs: {total:.0f} CPU s = {minutes:.1f} CPU minutes, {verdict} the budget of "
                 f"{BUDGET_MINUTES} CPU minutes")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="folders of signoff runs, such as build/signoff/pamsd")
    arguments = parser.parse_args()
    try:
        tables = {}
        for run in arguments.runs:
            tables.update(stages(run))
        lines = report(tables)
    except (OSError, ValueError) as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    # The budget is reported, never enforced, because run times follow the machine's load.
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
