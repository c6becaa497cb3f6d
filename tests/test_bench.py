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
