# ------------------------------------------------------------------------------
# post.py  figures of the cosimulation benches from their raw files
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from .rawfile import RawFileError, read_raw
from .transactions import (BANK_ADDRESS_BITS, ProgramError, TransactionError, check_transactions,
                           count_operations, measure_retry, read_program, sample_monitors)
from .waves import WaveError, crossings, delay, levels_at, values_at
from .blocks import (BlockError, halfselect, input_margin, output_timing, pulse_width, read_access, supply,
                     write_cycles)
from .worst import WorstCaseError
from .extracted import NetlistError, describe as describe_cells

ROOT = Path(__file__).resolve().parent.parent
PROGRAMS = ROOT / "benches" / "cosim" / "programs"
BANK_PROGRAM = ROOT / "benches" / "cosim" / "bank_programs" / "bank.txt"
BANKS = 4
BENCHES = ("pattern", "smoke", "power")
BLOCK_BENCHES = ("read", "write_mc", "halfselect_mc")
PERIOD = 20e-9
FIRST_EDGE = 10e-9
INPUT_PINS = (*(f"row{bit}" for bit in range(4)), *(f"wsel{bit}" for bit in range(4)),
              *(f"din{bit}" for bit in range(4)), "rd", "wr", "first")
DATA_PINS = tuple(f"dout{bit}" for bit in range(4))
TIMING_HELP = "also the input margin before RE rise, CLK to DOUT and CLK to DONE"


def load(bench: str, program: str | None):
    raw = read_raw(run_folder() / f"{bench}.raw")
    operations = read_program(program or PROGRAMS / f"{bench}.txt")
    return raw, count_operations(operations)


def show(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sram_measure.post",
                                      description="Read $SIGNOFF_DIR/NAME.raw and print the bench figures.")
    commands = parser.add_subparsers(dest="command", required=True)
    for bench in BENCHES:
        command = commands.add_parser(bench, help=f"transactions of {bench}.raw against {bench}.txt")
        command.add_argument("--program", help="program file in place of benches/cosim/programs/NAME.txt")
        command.add_argument("--timing", action="store_true", help=TIMING_HELP)
    for bench in BLOCK_BENCHES:
        commands.add_parser(bench, help=f"figures of {bench}.raw")
    retry = commands.add_parser("retry", help="transactions plus the pulses of one retried write")
    retry.add_argument("bench", help="NAME of NAME.raw and NAME.txt")
    retry.add_argument("--write", type=int, required=True, help="index among the program's writes, 0 first")
    retry.add_argument("--wwl", nargs="+", required=True, help="WWL nodes, for example v(xdut.xwwl5.wwl)")
    retry.add_argument("--wen", default="v(xdut.wen)", help="WEN node that times the plateau window")
    retry.add_argument("--program", help="program file in place of benches/cosim/programs/NAME.txt")
    retry.add_argument("--timing", action="store_true", help=TIMING_HELP)
    commands.add_parser("bank", help="transactions, retried write and output levels of bank.raw")
    arguments = parser.parse_args(argv)
    log_cells()

    if arguments.command == "bank":
        return bank_main()

    bench = arguments.bench if arguments.command == "retry" else arguments.command
    if bench in BLOCK_BENCHES:
        return block_main(bench)
    # every figure is worked out before any is printed, so a failure prints none
    try:
        raw, expected = load(bench, arguments.program)
        result = check_transactions(raw.time, raw, expected)
        figures = result.figures() | accounting(run_folder() / "run.log")
        if arguments.command == "retry":
            retried = measure_retry(raw.time, raw, arguments.write, [node.lower() for node in arguments.wwl],
                                    wen_node=arguments.wen.lower())
            figures |= {"retry_write_cycles": retried.write_cycles, "retry_wwl_plateau_v": retried.wwl_plateau_v}
        if arguments.timing:
            figures |= timing_figures(raw)
    except (RawFileError, ProgramError, TransactionError, WaveError, BlockError, WorstCaseError,
            KeyError) as error:
        print(f"sram_measure.post {bench}: {error}", file=sys.stderr)
        return 1

    for problem in result.problems:
        print(f"miss: {problem}", file=sys.stderr)
    if result.cycles_per_write is None:
        print("no write completed, so cycles_per_write is not printed", file=sys.stderr)
    if arguments.command == "retry":
        start, end = retried.window
        print(f"retried pulse averaged from {start * 1e9:.2f} to {end * 1e9:.2f} ns", file=sys.stderr)
    show(figures)
    return 0


def bank_figures(raw, expected: int) -> tuple[dict[str, float], list[str]]:
    """Transactions of the bank bench, its retried write to macro 0, and its pins' levels."""
    result = check_transactions(raw.time, raw, expected, address_bits=BANK_ADDRESS_BITS)
    retried = measure_retry(raw.time, raw, 0, ["v(xbank.xm0.wwl5)"], wen_node="v(xbank.xm0.wen)",
                            address_bits=BANK_ADDRESS_BITS)
    figures = result.figures() | {"retry_write_cycles": retried.write_cycles,
                                  "retry_wwl_plateau_v": retried.wwl_plateau_v}
    figures |= bank_pin_figures(raw)
    return figures, result.problems


def bank_pin_figures(raw) -> dict[str, float]:
    """Macro outputs away from both rails, and read or write selects of more than the addressed macro.

    The outputs are sampled where the controller samples them, just before each
    CLK rise, from the first request taken on. Two tied outputs driving against
    each other would sit near VDD/2 there. The selects are sampled 5 ns after
    each rise, when the controller's outputs have settled.
    """
    vdd = supply(raw)
    samples = sample_monitors(raw.time, raw, vdd, BANK_ADDRESS_BITS)
    taken = np.flatnonzero(samples.request & samples.ready)
    if taken.size == 0:
        raise TransactionError("no request was taken, so no output level was sampled")
    edges = samples.edges[taken[0]:]
    before = edges - 1e-9
    outputs = [f"v(dout{macro}_{bit})" for macro in range(BANKS) for bit in range(4)]
    outputs += [f"v(done{macro})" for macro in range(BANKS)]
    midlevel = 0
    for node in outputs:
        level = values_at(raw.time, raw[node], before)
        midlevel += int(np.count_nonzero((level > 0.2 * vdd) & (level < 0.8 * vdd)))
    after = edges[edges + 5e-9 <= raw.time[-1]] + 5e-9
    reads = np.array([levels_at(raw.time, raw[f"v(rd{macro})"], after, vdd / 2) for macro in range(BANKS)])
    writes = np.array([levels_at(raw.time, raw[f"v(wr{macro})"], after, vdd / 2) for macro in range(BANKS)])
    conflicts = (reads.sum(axis=0) > 1) | (writes & ~reads).any(axis=0)
    return {"output_midlevel_samples": midlevel, "level_samples": len(outputs) * len(before),
            "select_conflicts": int(np.count_nonzero(conflicts))}


def bank_main() -> int:
    try:
        folder = run_folder()
        raw = read_raw(folder / "bank.raw")
        expected = count_operations(read_program(BANK_PROGRAM, 1 << BANK_ADDRESS_BITS))
        figures, problems = bank_figures(raw, expected)
        figures |= accounting(folder / "run.log")
    except (RawFileError, ProgramError, TransactionError, WaveError, BlockError, KeyError) as error:
        print(f"sram_measure.post bank: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"miss: {problem}", file=sys.stderr)
    show(figures)
    return 0


def log_cells() -> None:
    """Name in the run log the drawn cells that the run simulated."""
    netlist = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    try:
        print(describe_cells(netlist), file=sys.stderr)
    except (OSError, NetlistError) as error:
        print(f"cells of the run not read: {error}", file=sys.stderr)


def run_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def accounting(log: Path) -> dict[str, float]:
    """Accepted points and CPU seconds that ngspice's rusage wrote in the run log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        key = {"Transient timepoints": "points", "Total analysis time (seconds)": "analysis_seconds"}.get(name.strip())
        if key:
            figures[key] = float(value)
    return figures


def timing_figures(raw) -> dict[str, float]:
    """Input margin before RE rise, the RE delay, and CLK to DOUT and to DONE."""
    vdd = supply(raw)
    pins = {name: raw[f"v({name})"] for name in INPUT_PINS}
    found = input_margin(raw.time, raw["v(clk)"], raw["v(xdut.re)"], pins, vdd)
    return {"re_margin_ns": found.margin * 1e9, "re_delay_ns": found.re_delay * 1e9,
            "input_arrival_ns": found.arrival * 1e9} | output_figures(raw, DATA_PINS, ["done"])


def output_figures(raw, data: Sequence[str], done: Sequence[str]) -> dict[str, float]:
    """CLK to DOUT, CLK to DONE and the earliest change of either after CLK rise, in ns.

    data and done are node names of the run (dout0, or dout2_1 and done2 in
    the bank). Each output is taken from CLK rise to the next CLK fall.
    """
    vdd = supply(raw)
    clock = raw["v(clk)"]
    data_timing = output_timing(raw.time, clock, {name: raw[f"v({name})"] for name in data}, vdd)
    done_timing = output_timing(raw.time, clock, {name: raw[f"v({name})"] for name in done}, vdd)
    return {"clk_to_dout_ns": data_timing.settled * 1e9, "clk_to_done_ns": done_timing.settled * 1e9,
            "output_hold_ns": min(data_timing.hold, done_timing.hold) * 1e9}


def block_figures(bench: str, raw) -> dict[str, float]:
    time = raw.time
    vdd = supply(raw)
    if bench == "read":
        # sense outputs by their names in the strip's flat extraction
        outputs = {f"column{c}": f"v(xdut.xcolumns.xcol{c}_xread_so)" for c in range(16)}
        column, worst, _ = read_access(time, raw, "v(xdut.rwl5)", outputs, vdd)
        # RE opens the DOUT and DONE latches, so its delay is also their hold
        re_delay = delay(time, raw["v(clk)"], raw["v(xdut.re)"], vdd / 2, 1, "rising", "rising")
        return {"access_ns": worst * 1e9, "slowest_column": float(column.removeprefix("column")),
                "re_delay_ns": re_delay * 1e9}
    if bench == "write_mc":
        q, qb, wwl = raw["v(xcell.q)"], raw["v(xcell.qb)"], raw["v(wwl)"]
        up = write_cycles(time, q, qb, wwl, FIRST_EDGE, PERIOD, 4, True, vdd)
        down = write_cycles(time, q, qb, wwl, FIRST_EDGE + 5 * PERIOD, PERIOD, 4, False, vdd)
        cycles = max(up.pulses, down.pulses)
        t_short = pulse_width(time, raw["v(wen)"], FIRST_EDGE + PERIOD / 2, FIRST_EDGE + PERIOD, vdd)
        # how far the underdriven word line still is from its rail half-way through t_short
        rises = crossings(time, wwl, vdd / 4, "rising")
        if rises.size == 0:
            raise BlockError("the word line never rises")
        shortfall = values_at(time, raw["v(vwwl_low)"] - wwl, rises[0] + t_short / 2)[0]
        figures = {"write_cycles": float(cycles), "first_cycle": float(cycles == 1),
                   "t_short_ns": t_short * 1e9, "wwl_shortfall_mv": shortfall * 1e3}
        # a write time only where both directions were written
        if cycles <= 4:
            figures["write_ns"] = max(up.write_time, down.write_time) * 1e9
        return figures
    if bench == "halfselect_mc":
        selected = {1, 5, 9, 13}
        cells = {f"cell{c}": (raw[f"v(xc{c}.q)"], raw[f"v(xc{c}.qb)"]) for c in range(16) if c not in selected}
        checks = [FIRST_EDGE + k * PERIOD - 0.2e-9 for k in range(1, 5)]
        flips, _, margin = halfselect(time, cells, checks, (FIRST_EDGE, FIRST_EDGE + 4 * PERIOD))
        return {"flips": float(flips), "margin_v": margin}
    raise BlockError(f"no figures are defined for {bench}")


def block_main(bench: str) -> int:
    try:
        folder = run_folder()
        raw = read_raw(folder / f"{bench}.raw")
        show(block_figures(bench, raw) | accounting(folder / "run.log"))
    except (RawFileError, BlockError, WaveError, WorstCaseError, KeyError, ValueError) as error:
        print(f"sram_measure.post {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
