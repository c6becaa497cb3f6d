import importlib.util
import os
import subprocess
import sys

import pytest

from measure import MeasureError
from records import ROOT

CASES = ROOT / "tests" / "cases"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load(ROOT / "benches" / "logic" / "logic_bench.py")
flow_bench = load(ROOT / "flow" / "flow_bench.py")


def case(name):
    return (CASES / name).read_text()


# LOGIC BENCH
def test_counts():
    assert logic_bench.read_count(case("logic_tb.log"), "failures", "logic_tb.log") == 3
    assert logic_bench.read_count(case("reset_tb.log"), "unknown_outputs", "reset_tb.log") == 1


def test_notes_keep_cases_and_failures():
    notes = logic_bench.notes(case("logic_tb.log"))
    assert notes[0] == "# case back_to_back: 171 readouts, 0 failures"
    assert len(notes) == 6
    assert all(note.startswith("# ") for note in notes)


@pytest.mark.parametrize("text, reason", [
    (case("logic_timeout.log"), "timed out at 200.0 ms"),
    (case("logic_tb.log").replace("failures = 3", "failures = x"), "garbled"),
    (case("logic_tb.log").replace("failures = 3", "failures = -3"), "garbled"),
    (case("logic_tb.log").replace("failures = 3\n", ""), "no 'failures =' line"),
    (case("logic_tb.log") + "failures = 0\n", "printed 2 times"),
])
def test_bad_logic_log_fails(text, reason):
    with pytest.raises(MeasureError, match=reason):
        logic_bench.read_count(text, "failures", "logic_tb.log")


# FLOW BENCH
def test_worst_slack_at_either_corner():
    slow_setup = flow_bench.read_slacks(case("timing_setup_slow.log"))
    assert slow_setup == {"setup_slack_ns": 1168.5995, "hold_slack_ns": 0.1194}
    fast_setup = flow_bench.read_slacks(case("timing_setup_fast.log"))
    assert fast_setup == {"setup_slack_ns": 3.25, "hold_slack_ns": -0.042}


def test_last_router_count():
    assert flow_bench.read_route_violations(case("route_clean.log")) == 0
    assert flow_bench.read_route_violations(case("route_left.log")) == 5


@pytest.mark.parametrize("text, reason", [
    (case("timing_setup_slow.log").replace("slack hold fast 0.1194\n", ""), "no hold slack at fast"),
    (case("timing_setup_slow.log").replace("0.1194", "0.11.94"), "garbled"),
    (case("timing_setup_slow.log").replace("0.1194", "1e+30"), "no timed path"),
    (case("timing_setup_slow.log").replace("0.1194", "nan"), "no timed path"),
    (case("timing_setup_slow.log").replace("hold fast", "hold typical"), "garbled"),
    (case("timing_setup_slow.log") + "slack setup slow 1.0\n", "printed twice"),
])
def test_bad_timing_log_fails(text, reason):
    with pytest.raises(MeasureError, match=reason):
        flow_bench.read_slacks(text)


@pytest.mark.parametrize("text, reason", [
    ("", "no violation count"),
    (case("route_left.log").replace("= 5.", "= many."), "garbled"),
])
def test_bad_route_log_fails(text, reason):
    with pytest.raises(MeasureError, match=reason):
        flow_bench.read_route_violations(text)


# WITHOUT A RUN FOLDER
@pytest.mark.parametrize("script", ["benches/logic/logic_bench.py", "flow/flow_bench.py"])
def test_bench_needs_signoff_dir(script):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == f"{script.split('/')[-1]}: SIGNOFF_DIR is not set"
