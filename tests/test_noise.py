import math
import subprocess
import sys

import pytest

from measure import MeasureError, noise
from records import ROOT

PARAMS = {"ota1_white": 12e-9, "ota1_flicker": 3e-12, "ota2_white": 20e-9, "ota2_flicker": 5e-12, "cs1": 4e-12,
          "noise": 0}


def sndr_of(rms):
    """SNDR of the -6 dBFS sine over noise of this input-referred rms."""
    return 20 * math.log10(0.2 / math.sqrt(2) / rms)


# PARAMETERS

def test_the_floor_keeps_ktc_alone():
    floor = noise.floor_params(PARAMS)
    assert floor == {"ota1_white": 0.0, "ota1_flicker": 0.0, "ota2_white": 0.0, "ota2_flicker": 0.0, "cs1": 4e-12,
                     "noise": 1}
    assert PARAMS["ota1_white"] == 12e-9


def test_one_source_comes_back_over_the_floor():
    flicker = noise.source_params(PARAMS, "ota1_flicker")
    assert (flicker["ota1_flicker"], flicker["ota1_white"], flicker["ota2_white"]) == (3e-12, 0.0, 0.0)
    ota2 = noise.source_params(PARAMS, "ota2")
    assert (ota2["ota2_white"], ota2["ota2_flicker"], ota2["ota1_white"], ota2["ota1_flicker"]) == (20e-9, 5e-12, 0, 0)


def test_a_missing_parameter_or_source_fails():
    with pytest.raises(MeasureError, match="ota2_flicker"):
        noise.floor_params({name: value for name, value in PARAMS.items() if name != "ota2_flicker"})
    with pytest.raises(MeasureError, match="comparator"):
        noise.source_params(PARAMS, "comparator")


# SNDR TO RMS

def test_rms_is_referred_to_the_0_2_v_peak():
    assert noise.noise_rms(0.0) == pytest.approx(0.2 / math.sqrt(2), rel=1e-12)
    assert noise.noise_rms(80.0) == pytest.approx(14.1421e-6, rel=1e-5)
    with pytest.raises(MeasureError):
        noise.noise_rms(float("nan"))


def test_an_increment_adds_in_quadrature():
    assert noise.increment(sndr_of(5e-6), sndr_of(3e-6)) == pytest.approx(4e-6, rel=1e-9)
    assert noise.increment(sndr_of(2e-6), sndr_of(3e-6)) == pytest.approx(-math.sqrt(5) * 1e-6, rel=1e-9)


def test_the_budget_sums_the_increments_over_the_floor():
    sources = {"ota1_white": sndr_of(5e-6), "ota1_flicker": sndr_of(math.sqrt(153) * 1e-6), "ota2": sndr_of(3e-6)}
    result = noise.budget(sndr_of(3e-6), sources, sndr_of(14e-6))
    assert result["floor_v"] == pytest.approx(3e-6, rel=1e-9)
    assert (result["ota1_white_v"], result["ota1_flicker_v"]) == (pytest.approx(4e-6), pytest.approx(12e-6))
    assert result["ota2_v"] == pytest.approx(0.0, abs=1e-12)
    assert result["sum_v"] == pytest.approx(13e-6, rel=1e-9)
    assert result["sum_minus_full_v"] == pytest.approx(-1e-6, rel=1e-6)
    assert result["sum_sndr_db"] == pytest.approx(sndr_of(13e-6), rel=1e-12)
    assert result["sum_minus_full_db"] == pytest.approx(20 * math.log10(14 / 13), rel=1e-9)


def test_a_budget_without_a_source_fails():
    with pytest.raises(MeasureError, match="no run for ota2"):
        noise.budget(84.0, {"ota1_white": 83.0, "ota1_flicker": 82.0}, 80.0)


@pytest.mark.parametrize("values", [[80.1, 80.5, 80.3], [80.3, 80.5, 80.1]])
def test_the_spread_is_largest_less_smallest(values):
    assert noise.spread(values) == pytest.approx(0.4)


def test_a_spread_of_one_run_fails():
    with pytest.raises(MeasureError):
        noise.spread([80.0])


# RECORDED RUNS

LOG = (ROOT / "tests" / "cases" / "noise_budget.log").read_text()


def test_a_run_is_read_by_name():
    figures = noise.read_budget(LOG, noise.SPREAD_SEEDS)
    names = noise.figure_names(noise.SPREAD_SEEDS)
    assert list(figures) == names
    assert figures["sndr_floor_db"] == 0.5
    assert figures["floor_spread_uv"] == len(names) - 0.5


def test_a_run_with_a_figure_missing_or_not_finite_fails():
    with pytest.raises(MeasureError, match="no figure sum_uv"):
        noise.read_budget("\n".join(line for line in LOG.splitlines() if not line.startswith("sum_uv")),
                          noise.SPREAD_SEEDS)
    garbled = LOG.replace("sndr_full_db = 4.500", "sndr_full_db = nan")
    with pytest.raises(MeasureError, match="sndr_full_db not finite"):
        noise.read_budget(garbled, noise.SPREAD_SEEDS)


# TABLE

def run_table(folder, corners):
    script = ROOT / "scripts" / "noise_table.py"
    return subprocess.run([sys.executable, str(script), str(folder), "--corners", corners], capture_output=True,
                          text=True)


def test_the_table_has_a_column_a_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(LOG)
    result = run_table(tmp_path, "tt,ss_cold")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["figure", "tt", "ss_cold"]
    assert lines[1].split() == ["sndr_floor_db", "0.50", "0.50"]


def test_the_table_fails_on_a_missing_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text(LOG)
    result = run_table(tmp_path, "tt,ss_cold")
    assert result.returncode == 1
    assert "ss_cold" in result.stderr and result.stdout == ""
