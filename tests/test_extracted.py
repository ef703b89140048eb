# ------------------------------------------------------------------------------
# test_extracted.py  drawn cells named in a run's netlist
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sram_measure.extracted import NetlistError, cells, describe, main

CASES = Path(__file__).parent / "cases"


def test_extracted_and_schematic_cells_apart():
    extracted, schematic = cells((CASES / "run_cells.spice").read_text())
    assert extracted == ["columns", "array"]
    assert schematic == ["write_timer"]


def test_schematic_only_netlist():
    extracted, schematic = cells(".subckt inv A Y VDD VSS\n.ends\n")
    assert extracted == []
    assert schematic == ["inv"]


def test_heading_without_its_subcircuit_fails():
    with pytest.raises(NetlistError):
        cells("* column, extracted by Magic\n.subckt columns A\n.ends\n")


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        cells("")


def test_description_names_both_kinds():
    text = describe(CASES / "run_cells.spice")
    assert text == "extracted cells: columns, array; schematic subcircuits: write_timer"


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "cells.spice")]) == 1
