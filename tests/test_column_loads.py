# ----------------------------------------------------------------------------
# test_column_loads.py: wire loads taken from the drawn column's extraction
# ----------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))

import column_loads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "column_loads"


def loads():
    return column_loads.schematic_loads(CASES / "extraction.spice", CASES / "column.spice", CASES / "cells")


def test_each_net_sums_its_capacitors():
    found = dict(loads())
    assert found["BL"] == pytest.approx(2.6)
    assert found["BLB"] == pytest.approx(2.0)
    assert found["SE"] == pytest.approx(3.0)


def test_coupling_counts_on_both_nets_and_supplies_carry_none():
    found = dict(loads())
    assert found["xcell0.q"] == pytest.approx(0.1)
    assert "VDD" not in found and "VSS" not in found


def test_inner_nets_take_the_schematic_hierarchy():
    found = dict(loads())
    assert found["xsense.lat"] == pytest.approx(0.25)
    assert "xsense_lat" not in found


def test_ports_come_first_in_their_order():
    assert [net for net, _ in loads()][:3] == ["BL", "BLB", "SE"]


def test_units():
    assert column_loads.farads_to_ff("500a") == pytest.approx(0.5)
    assert column_loads.farads_to_ff("1.5e-15") == pytest.approx(1.5)
    assert column_loads.farads_to_ff("2fF") == pytest.approx(2.0)
    with pytest.raises(column_loads.LoadError):
        column_loads.farads_to_ff("3x")


def test_a_garbled_capacitor_fails():
    with pytest.raises(column_loads.LoadError):
        column_loads.read_extraction(CASES / "garbled.spice")


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(column_loads.LoadError):
        column_loads.read_extraction(tmp_path / "none.spice")


def test_an_inner_net_that_the_leaf_lost_fails(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "cells", cells)
    (cells / "sense_amp.spice").write_text(".subckt sense_amp BL BLB SE VDD VSS\n"
                                           "XM1 other SE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    with pytest.raises(column_loads.LoadError):
        column_loads.schematic_loads(CASES / "extraction.spice", CASES / "column.spice", cells)


def test_word_line_share_needs_every_row():
    rows = [(f"WL{row}", 1.0 + row) for row in range(16)]
    assert column_loads.word_line_share(rows) == pytest.approx(8.5)
    with pytest.raises(column_loads.LoadError):
        column_loads.word_line_share(rows[:15])
