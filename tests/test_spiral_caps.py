"""Extracted spiral capacitances against a hand-written netlist."""

import functools

import pytest

from measure import spiral_caps
from measure.ngspice_data import DataError
from model import spiral as sp

FF = 1e-15

# Compare with no absolute floor: pytest's default of 1e-12 would pass any pH or fF value
close = functools.partial(pytest.approx, abs=0)

# Sums of the two cells in cases/spiral_cells.spice, by hand
TAPPED = {"substrate": 183.84 * FF, "between": 28.0 * FF, "across": 27.0 * FF}
PLAIN = {"substrate": 121.45 * FF, "between": 13.9 * FF, "across": 0.0}


@pytest.fixture
def cells(cases):
    return spiral_caps.cell_capacitors(spiral_caps.read_lines(cases / "spiral_cells.spice"))


def test_includes_are_followed(cases):
    print("checking that the included cell's lines come in place of the .include")
    lines = spiral_caps.read_lines(cases / "spiral_cells.spice")
    assert not any(line.lower().startswith(".include") for line in lines)
    heads = [line for line in lines if line.startswith(".subckt")]
    assert heads == [".subckt coil_pl a b", ".subckt coil_tc a b tap"]


def test_include_loop_and_missing_include(tmp_path):
    print("checking that a netlist that includes itself is read once and a missing include fails")
    loop = tmp_path / "loop.spice"
    loop.write_text(".include loop.spice\nC0 a b 1f\n")
    assert spiral_caps.read_lines(loop) == ["C0 a b 1f"]

    broken = tmp_path / "broken.spice"
    broken.write_text('.include "absent.spice"\n')
    with pytest.raises(DataError):
        spiral_caps.read_lines(broken)


def test_capacitors_by_cell(cells):
    print("checking the capacitors read from each cell, with their units")
    assert sorted(cells) == ["coil_pl", "coil_tc"]
    assert len(cells["coil_tc"]) == 12
    assert len(cells["coil_pl"]) == 8
    assert ("inner", "tap", close(27 * FF, rel=1e-9)) in cells["coil_tc"]
    assert ("tap", "untied_substrate", close(110 * FF, rel=1e-9)) in cells["coil_tc"]
    assert ("outer", "untied_substrate", close(112 * FF, rel=1e-9)) in cells["coil_pl"]


@pytest.mark.parametrize("name, tapped, sums", [("coil_tc", True, TAPPED), ("coil_pl", False, PLAIN)])
def test_sorted_sums(cells, name, tapped, sums):
    print(f"checking the substrate, between and across sums of {name}")
    substrate, between, across = spiral_caps.sorted_capacitance(cells[name], tapped)
    assert substrate == close(sums["substrate"], rel=1e-9)
    assert between == close(sums["between"], rel=1e-9)
    assert across == close(sums["across"], rel=1e-9)


@pytest.mark.parametrize("tapped", [True, False])
def test_pin_stub_is_not_between(tapped):
    print("checking that the underpass to the stub of pin b is left out of the between sum")
    assert spiral_caps.sorted_capacitance([("under", "b", 5 * FF)], tapped) == (0.0, 0.0, 0.0)
    assert spiral_caps.sorted_capacitance([("b", "under", 5 * FF)], tapped) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("word", ["2.3x", "fF", "1.5e", "two", "1.2.3f", "."])
def test_garbled_capacitance_fails(tmp_path, word):
    print(f"checking that the capacitance {word!r} fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt coil_tc a b tap\nCw0 a untied_substrate 1e-15\nCw1 inner tap {word}\n.ends coil_tc\n")
    with pytest.raises(DataError):
        spiral_caps.cell_capacitors(spiral_caps.read_lines(netlist))


def test_short_capacitor_line_fails():
    print("checking that a capacitor line without a value fails")
    with pytest.raises(DataError):
        spiral_caps.cell_capacitors([".subckt coil_tc a b tap", "Cw0 a untied_substrate", ".ends"])


def test_compare_gives_model_over_extraction(cells):
    print("checking the figures of compare() against the model and the hand sums")
    spirals = {"tc": sp.Spiral("tc", 4, 10, 2, 160, 2), "pl": sp.Spiral("pl", 3, 8, 2, 140)}
    figures = dict(spiral_caps.compare(cells, spirals))
    assert list(figures) == ["tc_substrate_ratio", "tc_between_ratio", "tc_windings_ratio",
                             "pl_substrate_ratio", "pl_between_ratio"]
    tapped, plain = sp.capacitances(spirals["tc"]), sp.capacitances(spirals["pl"])
    assert figures["tc_substrate_ratio"] == close(tapped.substrate / TAPPED["substrate"], rel=1e-9)
    assert figures["tc_between_ratio"] == close(tapped.between / TAPPED["between"], rel=1e-9)
    assert figures["tc_windings_ratio"] == close(tapped.windings / TAPPED["across"], rel=1e-9)
    assert figures["pl_substrate_ratio"] == close(plain.substrate / PLAIN["substrate"], rel=1e-9)
    assert figures["pl_between_ratio"] == close(plain.between / PLAIN["between"], rel=1e-9)


def test_missing_cell_fails(cells):
    print("checking that a coil without a cell in the netlist fails")
    with pytest.raises(DataError, match="coil_lx"):
        spiral_caps.compare(cells, {"lx": sp.Spiral("lx", 3, 10, 2, 160)})
