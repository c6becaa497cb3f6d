#!/usr/bin/env python3
"""Chopped and unchopped mismatch samples side by side, from the values.csv of signoff sim."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402

MODES = (1, 0)
SAMPLE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: [\w.]+=\S+)*) sample (?P<sample>\d+)")


def read_samples(path, row):
    """{condition: {chop: {sample: value}}} of one row's mismatch samples, and the row's unit.

    The condition is the corner with every setting but chop, as signoff writes it in the where column.
    """
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise MeasureError(f"{path} has no row, where and value columns")

    found, units = {}, set()
    for line in lines:
        if line["row"] != row or "sample" not in (line["where"] or ""):
            continue
        match = SAMPLE.fullmatch(line["where"])
        if not match:
            raise MeasureError(f"cannot read where '{line['where']}' of row {row}")
        settings = dict(change.split("=", 1) for change in match["changes"].split())
        try:
            chop = float(settings.pop("chop"))
            value = float(line["value"])
        except KeyError:
            raise MeasureError(f"no chop in '{line['where']}'") from None
        except ValueError:
            raise MeasureError(f"'{line['where']}' of row {row} holds a non-number") from None
        if chop not in MODES or not math.isfinite(value):
            raise MeasureError(f"'{line['where']}' of row {row} has chop {chop:g} and value {value:g}")
        condition = " ".join([match["corner"], *(f"{name}={setting}" for name, setting in settings.items())])
        samples = found.setdefault(condition, {mode: {} for mode in MODES})[int(chop)]
        sample = int(match["sample"])
        if sample in samples:
            raise MeasureError(f"sample {sample} appears twice at {condition} chop={chop:g}")
        samples[sample] = value
        units.add(line.get("unit") or "")

    if not found:
        raise MeasureError(f"no mismatch sample of row {row} in {path}")
    if len(units) > 1:
        raise MeasureError(f"row {row} comes in more than one unit: {', '.join(sorted(units))}")
    return found, units.pop()


def check(found, count):
    """Both modes must hold the same samples, count of them where count is given."""
    for condition, modes in found.items():
        numbers = {mode: sorted(samples) for mode, samples in modes.items()}
        if numbers[1] != numbers[0]:
            raise MeasureError(f"at {condition} the samples differ between the modes: "
                               f"chop=1 has {numbers[1]}, chop=0 has {numbers[0]}")
        if count is not None and len(numbers[1]) != count:
            raise MeasureError(f"at {condition} each mode has {len(numbers[1])} samples, {count} expected")


def worst(values):
    return max(values, key=abs)


def table(found, row, unit=""):
    """An RST simple table a condition, one line a sample, then the mean and the worst of each mode."""
    rule = "=======  ==========  =========="
    lines = []
    for condition, modes in found.items():
        lines += [f"{row}, {condition}" + f", {unit}" * bool(unit), "", rule, "Sample   chop = 1    chop = 0", rule]
        for sample in sorted(modes[1]):
            lines.append(f"{sample:<7}  {modes[1][sample]:<+10.3f}  {modes[0][sample]:+.3f}")
        columns = {mode: list(modes[mode].values()) for mode in MODES}
        lines.append(f"{'mean':<7}  {sum(columns[1]) / len(columns[1]):<+10.3f}  "
                     f"{sum(columns[0]) / len(columns[0]):+.3f}")
        lines.append(f"{'worst':<7}  {worst(columns[1]):<+10.3f}  {worst(columns[0]):+.3f}")
        lines += [rule, ""]
    return lines[:-1]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--row", default="dc_mismatch")
    parser.add_argument("--samples", type=int, help="samples that each mode must hold")
    parser.add_argument("values", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found, unit = read_samples(arguments.values, arguments.row)
        check(found, arguments.samples)
    except MeasureError as error:
        print(f"mismatch_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(found, arguments.row, unit)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
