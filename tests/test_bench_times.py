import os
import subprocess
import sys

from records import ROOT

SCRIPT = ROOT / "scripts" / "bench_times.py"


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (seconds, seconds))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_runs_are_timed_and_summed(tmp_path):
    # two runs of 30 s and 90 s, in either order of their names
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.0" / "header.spice", 1000)
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.0" / "command.log", 1090)
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.5" / "header.spice", 2000)
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.5" / "int1" / "x0" / "run.log", 2030)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    fields = result.stdout.splitlines()[1].split()
    assert fields == ["modulator", "2", "120", "90"]


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "fewer than two files" in result.stderr


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "nothing")
    assert result.returncode == 1
    assert "no bench folders" in result.stderr
