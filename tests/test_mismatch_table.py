import pytest
import subprocess
import sys

from records import ROOT

SCRIPT = ROOT / "scripts" / "mismatch_table.py"
CASE = ROOT / "tests" / "cases" / "mismatch_values.csv"
HEADER = "row,where,value,unit,netlist\n"


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options, str(path)], capture_output=True, text=True)


def samples(values, chop, corner="ss_cold", settings="xin=0.5"):
    # signoff sorts the settings by name, so chop comes before xin
    return "".join(f"dc_mismatch,{corner} chop={chop} {settings} sample {sample},{value},%FS,layout\n"
                   for sample, value in enumerate(values, start=1))


def lines_of(stdout):
    return {fields[0]: fields[1:] for fields in (line.split() for line in stdout.splitlines()) if fields}


# KNOWN TABLE

def test_case_gives_both_modes_side_by_side():
    result = run(CASE, "--samples", "6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "dc_mismatch, ss_cold xin=0.5, %FS"
    table = lines_of(result.stdout)
    assert table["1"] == ["+0.049", "+0.195"]
    assert table["2"] == ["+0.244", "-0.342"]
    assert table["6"] == ["-0.049", "+0.062"]
    # 0.292 / 6 and 0.160 / 6
    assert table["mean"] == ["+0.049", "+0.027"]
    # the largest magnitude keeps its sign, positive in one mode and negative in the other
    assert table["worst"] == ["+0.244", "-0.342"]


def test_nominal_runs_and_other_rows_are_left_out():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert "-0.098" in lines_of(result.stdout)["3"]
    assert "20.950" not in result.stdout and "-0.143" not in result.stdout


def test_worst_is_the_largest_magnitude_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + samples([-0.3, 0.2], "1.0") + samples([0.2, -0.3], "0.0"))
    assert lines_of(run(path).stdout)["worst"] == ["-0.300", "-0.300"]
    path.write_text(HEADER + samples([0.3, -0.2], "1.0") + samples([-0.2, 0.3], "0.0"))
    assert lines_of(run(path).stdout)["worst"] == ["+0.300", "+0.300"]


def test_each_condition_has_its_own_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + samples([0.1, 0.2], "1.0") + samples([0.3, 0.4], "0.0")
                    + samples([-0.1, -0.2], "1.0", corner="ff_cold", settings="xin=-0.5")
                    + samples([-0.3, -0.4], "0.0", corner="ff_cold", settings="xin=-0.5"))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "dc_mismatch, ss_cold xin=0.5, %FS" in result.stdout
    assert "dc_mismatch, ff_cold xin=-0.5, %FS" in result.stdout


# MISSING OR GARBLED INPUT

def assert_fails(result, words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "values.csv"), "cannot read")


@pytest.mark.parametrize("chopped, extra, words", [
    ([0.1, "0.2x"], "", "non-number"),
    ([0.1, 0.2], "dc_mismatch,ss_cold chop=0.0 xin=0.5 sample three,0.1,%FS,layout\n", "cannot read where"),
    ([0.1, "nan"], "", "value nan"),
])
def test_garbled_input_fails(tmp_path, chopped, extra, words):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + samples(chopped, "1.0") + samples([0.3, 0.4], "0.0") + extra)
    assert_fails(run(path), words)


def test_samples_without_chop_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "dc_mismatch,ss_cold xin=0.5 sample 1,0.1,%FS,layout\n")
    assert_fails(run(path), "no chop")


def test_one_mode_alone_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + samples([0.1, 0.2], "1.0"))
    assert_fails(run(path), "the samples differ between the modes")


def test_short_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + samples([0.1, 0.2], "1.0") + samples([0.3, 0.4], "0.0"))
    assert_fails(run(path, "--samples", "6"), "2 samples, 6 expected")


def test_run_without_samples_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "dc_corners,ss_cold chop=1.0 xin=0.5,0.0488,%FS,layout\n")
    assert_fails(run(path), "no mismatch sample")


def test_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("corner;value\nss_cold;0.1\n")
    assert_fails(run(path), "no row, where and value columns")
