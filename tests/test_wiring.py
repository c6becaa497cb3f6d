import pytest

from measure import MeasureError, wiring
from records import ROOT

CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "wiring_cells.spice").read_text()
SCHEMATIC = (CASES / "wiring_top.sp").read_text()


def pair(first, second):
    return frozenset((first, second))


# TOP-CELL WIRING

def test_top_wiring_is_the_flat_cell_less_its_leaves():
    added, excess = wiring.top_wiring(NETLIST, SCHEMATIC, "top")
    expected = {pair("in", "n1"): 0.5e-15, pair("n1", "xamp_mid"): 0.2e-15, pair("n1", "vss"): 7e-15,
                pair("out", "vss"): 1e-15, pair("ctl", "n1"): 0.3e-15}
    assert set(added) == set(expected)
    for key, value in expected.items():
        assert added[key] == pytest.approx(value, rel=1e-9)
    assert excess == pytest.approx(0.1e-15, rel=1e-9)
    assert wiring.net_total(added, "n1") == pytest.approx(8e-15, rel=1e-9)


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit int1 in the netlist"):
        wiring.top_wiring(NETLIST, SCHEMATIC, "int1")


def test_a_missing_leaf_fails():
    netlist = NETLIST.replace(".subckt amp", ".subckt other")
    with pytest.raises(MeasureError, match="no subcircuit amp"):
        wiring.top_wiring(netlist, SCHEMATIC, "top")


def test_a_leaf_with_other_ports_fails():
    schematic = SCHEMATIC.replace("xamp ref n1 out vss amp", "xamp ref n1 out amp")
    with pytest.raises(MeasureError, match="3 nets, amp has 4 ports"):
        wiring.top_wiring(NETLIST, schematic, "top")


@pytest.mark.parametrize("line", ["Cw5 n1 vss seven", "Cw5 n1 vss", "Cw5 n1 vss 7e-15x3", "Cw5 n1 vss -7e-15"])
def test_a_garbled_capacitor_fails(line):
    netlist = NETLIST.replace("Cw5 n1 vss 7e-15", line)
    with pytest.raises(MeasureError):
        wiring.top_wiring(netlist, SCHEMATIC, "top")


def test_an_unterminated_subcircuit_fails():
    with pytest.raises(MeasureError, match="has no .ends"):
        wiring.top_wiring(NETLIST.replace(".ends top", ""), SCHEMATIC, "top")


def test_values_take_their_prefix():
    assert wiring.farads("2.2f") == pytest.approx(2.2e-15)
    assert wiring.farads("3p") == pytest.approx(3e-12)
    assert wiring.farads("1e-15") == pytest.approx(1e-15)
    assert wiring.farads("1meg") == pytest.approx(1e6)
    assert wiring.farads("4fF") == pytest.approx(4e-15)


# DECK LINES

DECK = """loop bench
vdd vdd 0 1.8
xdut vdd vss in out amp
eofs ydc ofs out 0 1
.subckt inner p q
r1 p hidden 1k
.ends inner
.control
let x = 1
.endc
.end
"""


def test_deck_nets_are_the_top_level_ones():
    assert wiring.deck_nets(DECK) == {"vdd", "0", "vss", "in", "out", "ydc", "ofs"}


def test_a_net_the_deck_lacks_goes_to_ground_with_a_comment():
    added = {pair("in", "out"): 2e-15, pair("out", "xamp_mid"): 1e-15, pair("xamp_mid", "selnb"): 0.5e-15}
    lines = wiring.wiring_lines(added, {"in", "out"})
    assert lines == ["cwire0 in out 2e-15",
                     "* xamp_mid absent here, taken to ground",
                     "cwire1 out 0 1e-15",
                     "* selnb to xamp_mid, 5e-16 F, both absent here"]


def test_lines_go_above_control():
    text = wiring.insert_before_control(DECK, ["cwire0 in out 2e-15"])
    lines = text.splitlines()
    assert lines[lines.index(".control") - 1] == "cwire0 in out 2e-15"


def test_a_deck_without_control_fails():
    with pytest.raises(MeasureError, match="no .control"):
        wiring.insert_before_control("title\nr1 a 0 1k\n.end\n", ["cwire0 a 0 1f"])
