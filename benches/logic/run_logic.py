#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic.py  controller bench and reset test in Icarus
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
SOURCES = [MODEL / "sram256_model.sv", ROOT / "rtl" / "sram_ctrl.sv"]

# The controller's edges reach the model at each end of the input window
EDGE_DELAYS_NS = ["0.1", "0.8"]

BENCH_FIGURES = ["reads", "writes_1", "writes_2", "writes_3", "writes_4", "writes_failed",
                 "checks", "failures"]
RESET_FIGURES = ["reset_outputs", "reset_checks", "reset_unknowns"]


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Figures printed as 'name = number'; every name must appear once."""
    return read_figures(text, names, error=LogicError)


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
    for delay in EDGE_DELAYS_NS:
        figures = simulate(work, bench, f"logic_tb_{delay}ns", [f"+edge_delay_ns={delay}"], BENCH_FIGURES)
        print(f"edge {delay} ns: failures {figures['failures']:.0f} in {figures['checks']:.0f} checks")
        for name in BENCH_FIGURES:
            totals[name] += figures[name]

    # Reset test
    reset = simulate(work, compile_bench(work, "reset_tb"), "reset_tb", [], RESET_FIGURES)

    for name in BENCH_FIGURES:
        print(f"{name} = {totals[name]:.0f}")
    for name in RESET_FIGURES:
        print(f"{name} = {reset[name]:.0f}")

    if totals["checks"] == 0 or reset["reset_checks"] == 0:
        raise LogicError("a bench made no checks")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
