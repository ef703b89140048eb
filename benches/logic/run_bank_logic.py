#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_bank_logic.py  bank controller bench in Icarus
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sram_measure.figures import read_figures  # noqa: E402

BENCH = ROOT / "benches" / "logic" / "bank_tb.sv"
MODEL = ROOT / "model"
SOURCES = [BENCH, MODEL / "sram256_model.sv", MODEL / "sram1k_model.sv", ROOT / "rtl" / "sram_ctrl.sv"]

# The controller's edges reach the bank at each end of the input window
EDGE_DELAYS_NS = ["0.1", "0.8"]

COUNTS = ["reads", "writes_1", "writes_2", "writes_3", "writes_4", "writes_failed",
          "bank_changes", "idle_checks", "checks", "failures", "model_warnings"]
# the same in every run, since the seed is fixed
CELL_FIGURES = [f"seed_{bank}" for bank in range(4)] + [f"miss_cells_{bank}" for bank in range(4)]


class BankLogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def parse_figures(text):
    """Figures printed as 'name = number'; every name must appear once."""
    return read_figures(text, COUNTS + CELL_FIGURES, error=BankLogicError)


def combine(runs):
    """Counts summed over the runs, the cell figures of the first run, which
    every other run must repeat. A run that made no checks is an error."""
    if not runs:
        raise BankLogicError("no run to combine")
    for figures in runs:
        if figures["checks"] <= 0 or figures["idle_checks"] <= 0:
            raise BankLogicError("a run of the bench made no checks")
        for name in CELL_FIGURES:
            if figures[name] != runs[0][name]:
                raise BankLogicError(f"'{name}' differs between runs: {runs[0][name]:g} and {figures[name]:g}")
    totals = {name: sum(figures[name] for figures in runs) for name in COUNTS}
    totals.update({name: runs[0][name] for name in CELL_FIGURES})
    return totals


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(work):
    image = work / "bank_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(MODEL),
               "-s", "bank_tb", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "bank_tb_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BankLogicError(f"bank_tb did not compile:\n{result.stdout}{result.stderr}")
    return image


def simulate(work, image, delay):
    name = f"bank_tb_{delay}ns"
    result = subprocess.run(["vvp", "-n", str(image), f"+edge_delay_ns={delay}"], cwd=work,
                            capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BankLogicError(f"{name} stopped with code {result.returncode}, see {work / (name + '.log')}")
    return parse_figures(result.stdout)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BankLogicError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise BankLogicError(f"{source} is missing")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bank_logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    image = compile_bench(work)
    runs = []
    for delay in EDGE_DELAYS_NS:
        figures = simulate(work, image, delay)
        print(f"edge {delay} ns: failures {figures['failures']:.0f} in {figures['checks']:.0f} checks, "
              f"model warnings {figures['model_warnings']:.0f}")
        runs.append(figures)
    totals = combine(runs)

    for name in CELL_FIGURES + COUNTS:
        print(f"{name} = {totals[name]:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BankLogicError, OSError) as error:
        print(f"run_bank_logic: {error}", file=sys.stderr)
        sys.exit(1)
