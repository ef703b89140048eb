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


# ------------------------------------------------------------------------------
# Misuse cases
# ------------------------------------------------------------------------------

def warning_figures(**changes):
    figures = {"warning_cases": float(len(run_logic.WARNING_CASES)), "warning_checks": 1167.0,
               "warning_failures": 0.0}
    figures.update({f"warning_case_{name}": 1.0 for name in run_logic.WARNING_CASES})
    figures.update(changes)
    return figures


def test_every_case_passed():
    results = run_logic.case_results(warning_figures())
    assert list(results) == run_logic.WARNING_CASES
    assert all(results.values())


def test_failed_case_is_reported():
    results = run_logic.case_results(warning_figures(warning_case_supply_vss=0.0, warning_failures=3.0))
    assert not results["supply_vss"]
    assert sum(results.values()) == len(run_logic.WARNING_CASES) - 1


def test_case_printed_by_the_bench_is_parsed():
    text = "case window_late: passed, pins.window_warnings +1\nwarning_case_window_late = 1\n"
    assert run_logic.parse_figures(text, ["warning_case_window_late"]) == {"warning_case_window_late": 1.0}


@pytest.mark.parametrize("cases", [len(run_logic.WARNING_CASES) - 1, len(run_logic.WARNING_CASES) + 1, 0])
def test_wrong_number_of_cases_raises(cases):
    with pytest.raises(run_logic.LogicError):
        run_logic.case_results(warning_figures(warning_cases=float(cases)))


def test_cases_without_checks_raise():
    with pytest.raises(run_logic.LogicError):
        run_logic.case_results(warning_figures(warning_checks=0.0))


@pytest.mark.parametrize("value", [2.0, -1.0, 0.5, float("nan")])
@pytest.mark.parametrize("name", ["unconnected_supplies", "supply_not_a_number"])
def test_case_neither_passed_nor_failed_raises_wherever_it_stands(value, name):
    with pytest.raises(run_logic.LogicError):
        run_logic.case_results(warning_figures(**{f"warning_case_{name}": value}))


def test_failed_case_without_a_failure_raises():
    with pytest.raises(run_logic.LogicError):
        run_logic.case_results(warning_figures(warning_case_legal_cycles=0.0))


def test_bench_output_without_a_case_raises():
    text = "".join(f"{name} = {value:g}\n" for name, value in warning_figures().items())
    assert run_logic.parse_figures(text, run_logic.WARNING_FIGURES) == warning_figures()
    with pytest.raises(run_logic.LogicError):
        run_logic.parse_figures(text.replace("warning_case_window_early = 1\n", ""), run_logic.WARNING_FIGURES)
