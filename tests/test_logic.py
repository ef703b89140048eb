# ------------------------------------------------------------------------------
# test_logic.py  figures of the logic bench runner
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic" / "run_logic.py"
spec = importlib.util.spec_from_file_location("run_logic", SCRIPT)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)

OUTPUT = """FAIL at 7089.0 ns: write to 39 ends 4 cycles after it was taken, expected 5
edge_delay_ns = 0.80
writes_4 = 0
writes_failed = 184
checks = 29970
failures = 189
logic_tb.sv:380: $finish called at 77372000 (1ps)
"""
NAMES = ["writes_4", "writes_failed", "checks", "failures"]


def test_figures():
    assert run_logic.parse_figures(OUTPUT, NAMES) == {"writes_4": 0.0, "writes_failed": 184.0,
                                                      "checks": 29970.0, "failures": 189.0}


def test_missing_or_garbled_figure_raises():
    with pytest.raises(run_logic.LogicError):
        run_logic.parse_figures(OUTPUT.replace("failures = 189\n", ""), NAMES)
    with pytest.raises(run_logic.LogicError):
        run_logic.parse_figures(OUTPUT.replace("failures = 189", "failures = x"), NAMES)


def test_figure_printed_twice_raises():
    with pytest.raises(run_logic.LogicError):
        run_logic.parse_figures(OUTPUT + "checks = 10\n", NAMES)


def test_empty_output_raises():
    with pytest.raises(run_logic.LogicError):
        run_logic.parse_figures("", NAMES)
