# ------------------------------------------------------------------------------
# test_antenna.py  Antenna deck run on drawn cases
# ------------------------------------------------------------------------------
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tools"))

import antenna                                                         # noqa: E402
import kit                                                             # noqa: E402

GATE_LENGTH = 0.13
GATE_WIDTH  = 0.5


def gate_with_poly(path, poly_length):
    """One gate on Activ whose poly runs poly_length um over field oxide."""
    layout = kit.new_layout()
    cell = layout.create_cell("case")
    scale = 1 / kit.DBU
    cell.shapes(kit.layer(layout, "Activ")).insert(
        kit.db.Box(0, 0, int(1.0 * scale), int(GATE_WIDTH * scale)))
    left = int((0.5 - GATE_LENGTH / 2) * scale)
    cell.shapes(kit.layer(layout, "GatPoly")).insert(
        kit.db.Box(left, int(-poly_length * scale), left + int(GATE_LENGTH * scale), int((GATE_WIDTH + 0.18) * scale)))
    kit.write(layout, cell, path)
    return path


def test_long_poly_on_a_small_gate_is_caught(tmp_path):
    # 40 um of field poly against 0.065 um2 of gate is a ratio of 80, and
    # 200 um is 400, past the rule's 200.
    short = antenna.violations(gate_with_poly(tmp_path / "short.gds", 40), "case", tmp_path / "short")
    long = antenna.violations(gate_with_poly(tmp_path / "long.gds", 200), "case", tmp_path / "long")
    assert sum(short.values()) == 0
    assert long["Ant.a"] >= 1


def test_a_report_without_rules_fails(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<?xml version='1.0'?><report-database><categories/><items/></report-database>")
    with pytest.raises(antenna.AntennaError):
        antenna.count_markers(report)
