import pytest

from measure import MeasureError, spice
from records import ROOT

# COMPOSE

def test_compose_drops_listed_cells_and_roots_the_rest(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/circuits/int1.sp\n.include $ROOT/circuits/int2.sp\nr1 a 0 1k\n")
    text = spice.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", ["int1"], {"xin": 0.5})
    lines = text.splitlines()
    assert lines[:4] == ["title line", f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                         ".param xin = 0.5"]
    assert f".include {ROOT}/circuits/int2.sp" in lines
    assert not any("int1.sp" in line for line in lines)
    assert lines[-1] == "r1 a 0 1k"


def test_compose_of_an_empty_deck_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("")
    with pytest.raises(MeasureError):
        spice.compose(deck, "header.spice", "cells.spice", [])


# FIGURES

def test_figures_are_read_and_the_last_value_wins():
    text = "gain = 1.5e3\nnot a figure\nUGF = 2e6\ngain = 3000\nlabel = word\n"
    assert spice.parse_figures(text) == {"gain": 3000.0, "ugf": 2e6}


# RUN

DIVIDER = "divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 {rbottom}\n.control\nop\necho \"half = $&v(b)\"\n{extra}.endc\n.end\n"


def test_run_gives_a_known_divider(tmp_path):
    figures = spice.run(DIVIDER.format(rbottom="3k", extra=""), tmp_path, "divider", ["half"])
    assert figures["half"] == pytest.approx(0.9, rel=1e-6)


def test_run_without_a_needed_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figure other"):
        spice.run(DIVIDER.format(rbottom="3k", extra=""), tmp_path, "divider", ["half", "other"])


def test_run_with_a_figure_that_is_not_finite_fails(tmp_path):
    extra = "echo \"half = nan\"\n"
    with pytest.raises(MeasureError, match="half is nan"):
        spice.run(DIVIDER.format(rbottom="3k", extra=extra), tmp_path, "divider", ["half"])


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.run(DIVIDER.format(rbottom="{nothing}", extra=""), tmp_path, "divider", ["half"])


def test_compose_gives_a_bench_parameter_over_the_deck_default(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param chop = 1\n.PARAM chopper = 1\nv1 a 0 {chop}\n")
    lines = spice.compose(deck, "header.spice", "cells.spice", [], {"chop": 0}).splitlines()
    assert ".param chop = 0" in lines
    assert ".param chop = 1" not in lines
    assert ".PARAM chopper = 1" in lines


@pytest.mark.parametrize("chop", [0, 1])
def test_long_record_deck_composes_in_either_mode(tmp_path, chop):
    # the long record runs for two hours, so its deck is only composed here
    deck = spice.compose(ROOT / "benches" / "long_record.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                         ["int1", "pamsd"], {"chop": chop})
    lines = deck.splitlines()
    assert lines[3] == f".param chop = {chop}"
    assert sum(line.startswith(".param chop") for line in lines) == 1
    assert f".include {ROOT}/benches/sources.inc" in lines
    assert "vchop chop_src 0 {chop*vdd}" in (ROOT / "benches" / "sources.inc").read_text().splitlines()
    assert any(line.startswith("xdut ") and " chop " in line for line in lines)
