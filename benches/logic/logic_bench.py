#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.post import report, signoff_dir  # noqa: E402

RTL = ["rtl/pamsd_test.sv"]
TESTBENCHES = {
    "logic_tb": (["benches/logic/logic_tb.sv", "model/pamsd_model.sv", *RTL], "failures"),
    "reset_tb": (["benches/logic/reset_tb.sv", *RTL], "unknown_outputs"),
}
SHOWN_FAILURES = 10


def timed_out(text):
    """The testbench's time-out line, or None."""
    lines = [line.strip() for line in text.splitlines() if "timed out" in line]
    return lines[0] if lines else None


def read_count(text, name, source):
    """Return the count printed once as 'name = N' in a testbench log."""
    if timed_out(text):
        raise MeasureError(f"{source}: {timed_out(text)}")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise MeasureError(f"{source}: no '{name} =' line")
    if len(lines) > 1:
        raise MeasureError(f"{source}: '{name} =' printed {len(lines)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise MeasureError(f"{source}: garbled line '{lines[0]}'")
    return int(match.group(1))


def notes(text):
    """Case results and the first failures of a testbench log, as comment lines."""
    cases = [line.strip() for line in text.splitlines() if line.startswith("case ")]
    failures = [line.strip() for line in text.splitlines() if line.startswith("FAIL ")]
    shown = cases + failures[:SHOWN_FAILURES]
    if len(failures) > SHOWN_FAILURES:
        shown.append(f"{len(failures) - SHOWN_FAILURES} more failures in the log")
    return [f"# {line}" for line in shown]


def run(command, folder, log):
    """Run a tool in folder with its output in log, and return its exit code and output."""
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode, (folder / log).read_text(errors="replace")


def check_exit(code, text, command, log):
    if code != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise MeasureError(f"{command} exited with {code} ({log}: {last[0].strip()})")


def simulate(folder):
    figures, comments = {}, []
    for testbench, (sources, figure) in TESTBENCHES.items():
        image = f"{testbench}.vvp"
        log = f"{testbench}.compile.log"
        code, text = run(["iverilog", "-g2012", "-Wall", "-o", image, *[str(ROOT / source) for source in sources]],
                         folder, log)
        check_exit(code, text, "iverilog", log)

        # A time-out ends in $fatal, and its own line is the better reason.
        log = f"{testbench}.log"
        code, text = run(["vvp", "-n", image], folder, log)
        if timed_out(text):
            raise MeasureError(f"{log}: {timed_out(text)}")
        check_exit(code, text, "vvp", log)
        figures[figure] = read_count(text, figure, log)
        comments += notes(text)
    return figures, comments


def main():
    comments = []

    def figures():
        found, notes = simulate(signoff_dir())
        comments.extend(notes)
        return found

    return report(figures, {}, comments)


if __name__ == "__main__":
    sys.exit(main())
