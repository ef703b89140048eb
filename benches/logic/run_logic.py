#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic.py  controller bench, reset test and model warnings in Icarus
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sram_measure.figures import read_figures  # noqa: E402

BENCHES = ROOT / "benches" / "logic"
MODEL = ROOT / "model"
SOURCES = [MODEL / "sram256_model.sv", MODEL / "sram256_pins.sv", MODEL / "sram1k_model.sv",
           ROOT / "rtl" / "sram_ctrl.sv"]

# The controller's edges reach the model at each end of the input window
EDGE_DELAYS_NS = ["0.1", "0.8"]

BENCH_FIGURES = ["reads", "writes_1", "writes_2", "writes_3", "writes_4", "writes_failed",
                 "checks", "failures"]
RESET_FIGURES = ["reset_outputs", "reset_checks", "reset_unknowns"]

# warnings that the model gave in the controller bench or the reset test
MODEL_FIGURES = ["model_warnings"]

# misuse cases of warning_tb, in its order
WARNING_CASES = ["unconnected_supplies", "legal_cycles", "window_late", "window_early",
                 "window_slow_corner", "write_without_read", "select_not_one_hot",
                 "bank_write_without_read", "bank_select_not_one_hot", "supply_vdd",
                 "supply_vwwl_low", "supply_vss", "supply_not_a_number"]
WARNING_FIGURES = (["warning_cases", "warning_checks", "warning_failures"]
                   + [f"warning_case_{name}" for name in WARNING_CASES])


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Figures printed as 'name = number'; every name must appear once."""
    return read_figures(text, names, error=LogicError)


def case_results(figures):
    """Whether each misuse case passed. Every case must have run and given
    0 or 1, and a failed case must show in the bench's failure count."""
    if figures["warning_cases"] != len(WARNING_CASES):
        raise LogicError(f"warning_tb ran {figures['warning_cases']:g} cases of {len(WARNING_CASES)}")
    if figures["warning_checks"] <= 0:
        raise LogicError("warning_tb made no checks")
    results = {}
    for name in WARNING_CASES:
        value = figures[f"warning_case_{name}"]
        if value not in (0.0, 1.0):
            raise LogicError(f"warning case {name} gave {value:g}, neither passed nor failed")
        results[name] = value == 1.0
    if sum(not passed for passed in results.values()) > figures["warning_failures"]:
        raise LogicError("warning_tb counts fewer failures than failed cases")
    return results


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(work, top):
    image = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(MODEL),
               "-s", top, "-o", str(image), str(BENCHES / f"{top}.sv")] + [str(source) for source in SOURCES]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{top}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{top} did not compile:\n{result.stdout}{result.stderr}")
    return image


def simulate(work, image, name, plusargs, names):
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name} stopped with code {result.returncode}, see {work / (name + '.log')}")
    return parse_figures(result.stdout, names)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise LogicError(f"{source} is missing")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Self-checking bench at both ends of the window
    bench = compile_bench(work, "logic_tb")
    totals = dict.fromkeys(BENCH_FIGURES, 0.0)
    model_warnings = 0.0
    for delay in EDGE_DELAYS_NS:
        figures = simulate(work, bench, f"logic_tb_{delay}ns", [f"+edge_delay_ns={delay}"],
                           BENCH_FIGURES + MODEL_FIGURES)
        print(f"edge {delay} ns: failures {figures['failures']:.0f} in {figures['checks']:.0f} checks, "
              f"model warnings {figures['model_warnings']:.0f}")
        for name in BENCH_FIGURES:
            totals[name] += figures[name]
        model_warnings += figures["model_warnings"]

    # Reset test
    reset = simulate(work, compile_bench(work, "reset_tb"), "reset_tb", [], RESET_FIGURES + MODEL_FIGURES)
    model_warnings += reset["model_warnings"]

    # Misuse warnings of the model
    warning = simulate(work, compile_bench(work, "warning_tb"), "warning_tb", [], WARNING_FIGURES)
    for name, passed in case_results(warning).items():
        print(f"warning case {name}: {'passed' if passed else 'FAILED'}")

    for name in BENCH_FIGURES:
        print(f"{name} = {totals[name]:.0f}")
    for name in RESET_FIGURES:
        print(f"{name} = {reset[name]:.0f}")
    print(f"model_warnings = {model_warnings:.0f}")
    for name in ["warning_cases", "warning_checks", "warning_failures"]:
        print(f"{name} = {warning[name]:.0f}")

    if totals["checks"] == 0 or reset["reset_checks"] == 0:
        raise LogicError("a bench made no checks")

if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
