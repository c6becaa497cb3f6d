import pytest

from measure import MeasureError, bench


def environment(tmp_path, **extra):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VCM": "0.6", "SIGNOFF_VREFP": "1.0",
            "SIGNOFF_VREFN": "0.2", **extra}


# MODE

def test_chopped_unless_a_row_sets_it(tmp_path):
    corner = bench.Corner(environment(tmp_path))
    assert corner.chop == 1
    assert corner.model_params()["chop"] == 1


@pytest.mark.parametrize("value, chop", [("0", 0), ("0.0", 0), ("1", 1), ("1.0", 1)])
def test_mode_as_signoff_prints_it(tmp_path, value, chop):
    assert bench.Corner(environment(tmp_path, SIGNOFF_CHOP=value)).chop == chop


@pytest.mark.parametrize("value", ["", "yes", "0.5", "2", "-1", "1,0"])
def test_garbled_mode_fails(tmp_path, value):
    with pytest.raises(MeasureError, match="SIGNOFF_CHOP"):
        bench.Corner(environment(tmp_path, SIGNOFF_CHOP=value))


# MISMATCH SAMPLE

@pytest.mark.parametrize("line, mismatch", [(".param MC_MM_SWITCH=1", True), (".param MC_MM_SWITCH=0", False),
                                            (".PARAM mc_mm_switch = 1", True)])
def test_sample_from_the_mismatch_switch(tmp_path, line, mismatch):
    corner = bench.Corner(environment(tmp_path))
    corner.header.write_text(f"* ss_cold xin=0.5\n.param MC_PR_SWITCH=0\n{line}\n")
    assert corner.mismatch() is mismatch


@pytest.mark.parametrize("text", ["* corner\n", ".param MC_MM_SWITCH=2\n",
                                  ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n"])
def test_missing_or_garbled_mismatch_switch_fails(tmp_path, text):
    corner = bench.Corner(environment(tmp_path))
    corner.header.write_text(text)
    with pytest.raises(MeasureError, match="MC_MM_SWITCH"):
        corner.mismatch()
