# ------------------------------------------------------------------------------
# test_bank_logic.py  figures of the bank bench runner and histograms
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_bank_logic = load("run_bank_logic", ROOT / "benches" / "logic" / "run_bank_logic.py")
make_bank_histograms = load("make_bank_histograms", ROOT / "model" / "make_bank_histograms.py")

OUTPUT = """sram256_model: corner tt, bank index 1, seed -1640531536
FAIL at 452.0 ns: write to 9: wcycles 1, expected 2
edge_delay_ns = 0.10
seed_0 = 1
seed_1 = -1640531536
seed_2 = 1013904227
seed_3 = -626627310
miss_cells_0 = 7
miss_cells_1 = 10
miss_cells_2 = 10
miss_cells_3 = 13
reads = 2033
writes_1 = 1699
writes_2 = 66
writes_3 = 87
writes_4 = 66
writes_failed = 92
bank_changes = 2574
idle_checks = 7842
checks = 186521
failures = 4
model_warnings = 2
bank_tb.sv:572: $finish called at 156892000 (1ps)
"""


def figures(**changes):
    parsed = run_bank_logic.parse_figures(OUTPUT)
    parsed.update(changes)
    return parsed


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_figures():
    parsed = run_bank_logic.parse_figures(OUTPUT)
    assert parsed["seed_1"] == -1640531536.0
    assert parsed["miss_cells_3"] == 13.0
    assert parsed["checks"] == 186521.0
    assert parsed["failures"] == 4.0
    assert parsed["model_warnings"] == 2.0
    assert "edge_delay_ns" not in parsed


def test_missing_or_garbled_figure_raises():
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.parse_figures(OUTPUT.replace("idle_checks = 7842\n", ""))
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.parse_figures(OUTPUT.replace("failures = 4", "failures = nan"))


def test_figure_printed_twice_raises():
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.parse_figures(OUTPUT + "failures = 0\n")


def test_empty_output_raises():
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.parse_figures("")


# ------------------------------------------------------------------------------
# Runs at both edge delays
# ------------------------------------------------------------------------------

def test_counts_add_and_cell_figures_are_kept():
    totals = run_bank_logic.combine([figures(failures=0.0), figures(failures=3.0)])
    assert totals["checks"] == 2 * 186521.0
    assert totals["failures"] == 3.0
    assert totals["model_warnings"] == 4.0
    assert totals["seed_2"] == 1013904227.0
    assert totals["miss_cells_0"] == 7.0


@pytest.mark.parametrize("order", [1, -1])
def test_cell_figures_that_differ_raise_in_both_orders(order):
    runs = [figures(), figures(miss_cells_2=11.0)][::order]
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.combine(runs)


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("name", ["checks", "idle_checks"])
def test_run_without_checks_raises_wherever_it_stands(position, name):
    runs = [figures(), figures()]
    runs[position] = figures(**{name: 0.0})
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.combine(runs)


def test_no_run_raises():
    with pytest.raises(run_bank_logic.BankLogicError):
        run_bank_logic.combine([])


# ------------------------------------------------------------------------------
# Histogram seeds
# ------------------------------------------------------------------------------

def test_macro_seeds():
    printed = {"model_seed_0": 1.0, "model_seed_1": -1640531536.0, "model_seed_2": 1013904227.0,
               "model_seed_3": -626627310.0}
    assert make_bank_histograms.macro_seeds(printed) == [1, -1640531536, 1013904227, -626627310]


def test_missing_macro_seed_raises():
    with pytest.raises(make_bank_histograms.ModelError):
        make_bank_histograms.macro_seeds({"model_seed_0": 1.0, "model_seed_1": 2.0, "model_seed_3": 4.0})
