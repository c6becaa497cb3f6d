import os
import subprocess
import sys

from records import ROOT

SCRIPT = ROOT / "scripts" / "bench_times.py"


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (seconds, seconds))


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def rows(stdout):
    return {fields[0]: fields[1:] for fields in (line.split() for line in stdout.splitlines())
            if len(fields) == 5 and fields[0] != "bench"}


def test_runs_are_timed_and_summed(tmp_path):
    # two runs of 30 s and 90 s, in either order of their names
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.0" / "header.spice", 1000)
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.0" / "command.log", 1090)
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.5" / "header.spice", 2000)
    touch(tmp_path / "spec" / "modulator" / "tt_xin_0.5" / "int1" / "x0" / "run.log", 2030)
    touch(tmp_path / "spec" / "ota1_ac" / "tt" / "run.sp", 3000)
    touch(tmp_path / "spec" / "ota1_ac" / "tt" / "run.log", 3040)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["modulator"] == ["2", "120", "75.0", "90"]
    assert table["ota1_ac"] == ["1", "40", "25.0", "40"]
    assert result.stdout.splitlines()[-1] == ("all runs: 160 CPU s = 2.7 CPU minutes, within the budget of "
                                              "120 CPU minutes")


def test_faults_and_configurations_add_up(tmp_path):
    # 5000 s of spec runs and 3000 s of a fault's runs, in two configurations, is 150 CPU minutes
    touch(tmp_path / "pamsd" / "spec" / "modulator" / "tt_xin_0.5" / "header.spice", 0)
    touch(tmp_path / "pamsd" / "spec" / "modulator" / "tt_xin_0.5" / "command.log", 4900)
    touch(tmp_path / "pamsd" / "faults" / "dacsel" / "run" / "spec" / "modulator" / "tt_xin_0.5" / "a", 0)
    touch(tmp_path / "pamsd" / "faults" / "dacsel" / "run" / "spec" / "modulator" / "tt_xin_0.5" / "b", 3000)
    touch(tmp_path / "pamsd" / "faults" / "lvs_only" / "run.log", 10)
    touch(tmp_path / "int1" / "spec" / "ota1_ac" / "tt" / "run.sp", 0)
    touch(tmp_path / "int1" / "spec" / "ota1_ac" / "tt" / "run.log", 100)
    result = run(tmp_path / "int1", tmp_path / "pamsd")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "== pamsd fault dacsel" in lines
    assert "== pamsd fault lvs_only" not in lines
    assert lines[-1] == "all runs: 8000 CPU s = 133.3 CPU minutes, over the budget of 120 CPU minutes"
    assert lines[lines.index("== pamsd fault dacsel") + 2].split() == ["modulator", "1", "3000", "37.5", "3000"]


def test_over_budget_does_not_fail(tmp_path):
    touch(tmp_path / "spec" / "modulator" / "ss_cold_xin_0.5" / "header.spice", 0)
    touch(tmp_path / "spec" / "modulator" / "ss_cold_xin_0.5" / "command.log", 7201)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].endswith("over the budget of 120 CPU minutes")


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "fewer than two files" in result.stderr


def test_empty_fault_run_fails(tmp_path):
    touch(tmp_path / "spec" / "ota1_ac" / "tt" / "run.sp", 0)
    touch(tmp_path / "spec" / "ota1_ac" / "tt" / "run.log", 10)
    (tmp_path / "faults" / "dacsel" / "run" / "spec").mkdir(parents=True)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no bench folders" in result.stderr


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "nothing")
    assert result.returncode == 1
    assert "no bench folders" in result.stderr


def test_one_missing_run_of_two_fails(tmp_path):
    touch(tmp_path / "spec" / "ota1_ac" / "tt" / "run.sp", 0)
    touch(tmp_path / "spec" / "ota1_ac" / "tt" / "run.log", 10)
    result = run(tmp_path, tmp_path / "nothing")
    assert result.returncode == 1
    assert "no bench folders" in result.stderr
    assert result.stdout == ""
