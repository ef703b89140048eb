# ------------------------------------------------------------------------------
# test_heavy_wiring.py  scaled wiring of the extracted decks
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sram_measure.heavy_wiring import (Run, WiringError, check_log, command_line, copy_deck, parse_value,
                                       read_figures, scale_wiring)

CASES = Path(__file__).parent / "cases"
DECK = (CASES / "heavy_wiring_cells.spice").read_text()


def element(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


@pytest.mark.parametrize("text, value", [("1.234f", 1.234e-15), ("2.5e-16", 2.5e-16), ("0.1p", 1e-13),
                                         ("3MEG", 3e6), ("7fF", 7e-15), ("-2m", -2e-3), (".5u", 5e-7)])
def test_values_with_units(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "{cw}", "1.2.3f"])
def test_values_that_are_no_number(text):
    with pytest.raises(WiringError):
        parse_value(text)


def test_only_extracted_wiring_is_scaled():
    scaled, count = scale_wiring(DECK, 1.1)
    assert count == 3
    assert float(element(scaled, "Cw0")[3]) == pytest.approx(1.3574e-15)
    assert float(element(scaled, "Cw1")[3]) == pytest.approx(2.75e-16)
    assert float(element(scaled, "Cw2")[3]) == pytest.approx(1.1e-13)
    assert element(scaled, "Cw0")[:3] == ["Cw0", "WWL5", "VSS"]

    # every other line, schematic Cw9 and the extraction's own C3 included, is left as it was
    before = [line for line in DECK.splitlines() if not line.startswith(("Cw0", "Cw1", "Cw2"))]
    after = [line for line in scaled.splitlines() if not line.startswith(("Cw0", "Cw1", "Cw2"))]
    assert before == after


def test_factor_one_keeps_values():
    scaled, _ = scale_wiring(DECK, 1.0)
    for name in ("Cw0", "Cw1", "Cw2"):
        assert parse_value(element(scaled, name)[3]) == pytest.approx(parse_value(element(DECK, name)[3]))


def test_no_wiring_raises():
    schematic = DECK.replace("* array, extracted by Magic\n", "* array\n")
    with pytest.raises(WiringError, match="no extracted wiring"):
        scale_wiring(schematic, 1.1)
    with pytest.raises(WiringError):
        scale_wiring("", 1.1)


def test_wiring_without_value_raises():
    with pytest.raises(WiringError):
        scale_wiring(DECK.replace("Cw1 WBL1 WBLB1 2.5e-16", "Cw1 WBL1 WBLB1"), 1.1)


def test_copy_scales_the_included_cells(tmp_path):
    nominal = tmp_path / "nominal"
    nominal.mkdir()
    (nominal / "cells.spice").write_text(DECK)
    (nominal / "run.sp").write_text("* run at ss\n.include cells.spice\n.tran 0.1n 70n\n.end\n")
    run = Run("read", "ss_cold", nominal, tmp_path / "heavy")
    copy_deck(run, 1.1)
    assert run.capacitors == 3
    assert (run.heavy / "run.sp").read_text() == (nominal / "run.sp").read_text()
    assert float(element((run.heavy / "cells.spice").read_text(), "Cw1")[3]) == pytest.approx(2.75e-16)


def test_copy_without_wiring_raises(tmp_path):
    nominal = tmp_path / "nominal"
    nominal.mkdir()
    (nominal / "run.sp").write_text("* run at ss\nC1 a 0 1f\n.end\n")
    with pytest.raises(WiringError):
        copy_deck(Run("read", "ss_cold", nominal, tmp_path / "heavy"), 1.1)


def test_figures_as_printed():
    text = "access_ns = 1.02913\nslowest_column = 15\nTotal analysis time (seconds) = 106.4\nbinary raw file\n"
    assert read_figures(text, Path("post.log")) == {"access_ns": 1.02913, "slowest_column": 15.0}


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_raises(value):
    with pytest.raises(WiringError):
        read_figures(f"errors = 0\naccess_ns = {value}\n", Path("post.log"))


FINISHED_LOG = """Warning: redefinition of .subckt inv, ignored
Note: Starting dynamic gmin stepping
errors = 0
Total analysis time (seconds) = 106.431
"""


def test_finished_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(FINISHED_LOG)
    check_log(tmp_path / "run.log")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 3.026e-06",
                                  "Error: unknown subckt: xdut.xbad nosuchcell",
                                  "run simulation(s) aborted",
                                  " .meas tran access_ns when v(so)=0.43 rise=1 failed!"])
def test_stopped_run_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(FINISHED_LOG.replace("errors = 0", line))
    with pytest.raises(WiringError):
        check_log(tmp_path / "run.log")


def test_command_moves_to_heavy_folder(tmp_path):
    nominal = tmp_path / "nominal"
    nominal.mkdir()
    (nominal / "run.log.cmd").write_text(f"cd {nominal} && stdbuf -oL ngspice -b {nominal}/run.sp\n")
    run = Run("read", "ss_cold", nominal, tmp_path / "heavy")
    heavy = run.heavy.resolve()
    assert command_line(run) == f"cd {heavy} && stdbuf -oL ngspice -b {heavy}/run.sp"
    (nominal / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(WiringError):
        command_line(run)
