#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.post import report, signoff_dir  # noqa: E402

DESIGN = "pamsd_test"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}
LONGEST_SLACK_NS = 1.0e4  # beyond the clock period, so an unconstrained or garbled result
DECIMALS = {"setup_slack_ns": 4, "hold_slack_ns": 4}


def read_slacks(text):
    """Worst setup and hold slack over the corners, from the lines that flow/timing.tcl prints."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "slack":
            continue
        if len(fields) != 4 or fields[1] not in CHECKS or fields[2] not in LIBERTY:
            raise MeasureError(f"garbled slack line '{line.strip()}'")
        try:
            value = float(fields[3])
        except ValueError:
            raise MeasureError(f"garbled slack line '{line.strip()}'") from None
        if not math.isfinite(value) or abs(value) > LONGEST_SLACK_NS:
            raise MeasureError(f"slack line '{line.strip()}' holds no timed path")
        key = (fields[1], fields[2])
        if key in found:
            raise MeasureError(f"{fields[1]} slack at {fields[2]} printed twice")
        found[key] = value

    figures = {}
    for check, figure in CHECKS.items():
        missing = [corner for corner in LIBERTY if (check, corner) not in found]
        if missing:
            raise MeasureError(f"no {check} slack at {', '.join(missing)}")
        figures[figure] = min(found[(check, corner)] for corner in LIBERTY)
    return figures


def read_route_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, flags=re.MULTILINE)
    if not counts:
        raise MeasureError("the detailed router's log has no violation count")
    if not counts[-1].isdigit():
        raise MeasureError(f"garbled violation count '{counts[-1]}'")
    return int(counts[-1])


def require(path):
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    return path


def run(command, folder, log, environment=None):
    """Run a tool with its output in folder/log, and fail on a non-zero exit."""
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise MeasureError(f"{Path(command[0]).name} exited with {result.returncode} ({log}: {last[0].strip()})")
    return text


def measure(folder):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # FLOW
    work = folder / "flow"
    run([str(ROOT / "flow" / "run_flow.sh"), str(work)], folder, "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_log = require(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    violations = read_route_violations(route_log.read_text(errors="replace"))

    # TIMING
    environment = dict(os.environ,
                       SLOW_LIB=str(require(liberty / LIBERTY["slow"])),
                       FAST_LIB=str(require(liberty / LIBERTY["fast"])),
                       FINAL_ODB=str(require(results / "6_final.odb")),
                       FINAL_SPEF=str(require(results / "6_final.spef")),
                       PAMSD_SDC=str(require(ROOT / "flow" / "constraint.sdc")))
    text = run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "timing.tcl")], folder,
               "timing.log", environment)
    figures = read_slacks(text)
    figures["route_violations"] = violations
    return figures


def main():
    return report(lambda: measure(signoff_dir()), DECIMALS)


if __name__ == "__main__":
    sys.exit(main())
