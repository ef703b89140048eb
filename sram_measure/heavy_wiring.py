# ------------------------------------------------------------------------------
# heavy_wiring.py  slow-corner benches with the drawn wiring 10% heavier
# ------------------------------------------------------------------------------
"""Signoff writes the wiring capacitors of an extracted cell at their nominal
value at every corner, so a slow corner's cap = "wcs" never reaches them. This
reruns signoff's own decks of a `signoff sim` output with every extracted
wiring capacitor scaled, and sets each figure beside its nominal value.

    python3 -m sram_measure.heavy_wiring --nominal build/heavy_wiring/nominal \\
        --heavy build/heavy_wiring/heavy --csv doc/heavy_wiring.csv
"""
from __future__ import annotations

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .datasheet import DatasheetError, Row, read_config

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff") / "sram256.toml"
FACTOR = 1.1
BENCHES = ("read", "smoke")
CORNERS = ("ss_cold", "sf_cold")
COLUMNS = ["bench", "corner", "figure", "nominal", "heavy", "change_pct", "row", "min", "max",
           "row_corners", "verdict"]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
EXTRACTED = re.compile(r"\*\s*(\S+),\s*extracted\b", re.IGNORECASE)
WIRING = re.compile(r"cw\d+", re.IGNORECASE)
INCLUDE = re.compile(r"\.inc(?:lude)?\s+(\"?)([^\s\"]+)\1", re.IGNORECASE)
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")

# log lines that void a run even when ngspice exits with 0; a failed measure
# prints an Error line and then its own line ending in "failed!"
FAILURES = re.compile(r"\berror\b|timestep too small|singular matrix|aborted|no convergence|failed!|"
                      r"unknown subckt|unknown model", re.IGNORECASE)


class WiringError(RuntimeError):
    pass


# ==============================================================================
# Deck editing
# ==============================================================================

def parse_value(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WiringError(f"'{text}' is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def scale_wiring(text: str, factor: float) -> tuple[str, int]:
    text, count = scale_extracted(text, factor)
    if count == 0:
        raise WiringError("no extracted wiring capacitor (Cw) was found to scale")
    return text, count


def scale_extracted(text: str, factor: float) -> tuple[str, int]:
    """Scale the Cw capacitors of every extracted subcircuit; other lines are kept as they are."""
    lines = text.splitlines(keepends=True)
    marked, inside, count = None, False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if not inside and (match := EXTRACTED.match(line)):
            marked = match.group(1).lower()
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == marked
            continue
        if keyword == ".ends":
            inside, marked = False, None
            continue
        if not inside or not WIRING.fullmatch(words[0]):
            continue
        if len(words) < 4:
            raise WiringError(f"wiring capacitor with no value: {line.strip()}")
        value = parse_value(words[3]) * factor
        ending = line[len(line.rstrip("\r\n")):]
        lines[index] = " ".join([*words[:3], f"{value:.8g}", *words[4:]]) + ending
        count += 1
    return "".join(lines), count


# ==============================================================================
# Runs
# ==============================================================================

@dataclass
class Run:
    bench: str
    corner: str
    nominal: Path
    heavy: Path
    capacitors: int = 0
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    wall_seconds: float = 0.0


def find_runs(nominal: Path, heavy: Path, benches, corners) -> list[Run]:
    runs = []
    for bench in benches:
        for corner in corners:
            folder = nominal / "spec" / bench / corner
            for name in ("run.sp", "run.log", "run.log.cmd"):
                if not (folder / name).is_file():
                    raise WiringError(f"{folder / name} is missing: signoff did not run {bench} at {corner}")
            runs.append(Run(bench, corner, folder, heavy / bench / corner))
    return runs


def copy_deck(run: Run, factor: float) -> None:
    """Copy the deck and the files it includes from its own folder, with the wiring scaled."""
    if run.heavy.exists():
        shutil.rmtree(run.heavy)
    run.heavy.mkdir(parents=True)
    deck = (run.nominal / "run.sp").read_text()
    names = [match.group(2) for match in map(INCLUDE.match, deck.splitlines()) if match]
    for name in names:
        if Path(name).is_absolute():
            continue
        source = run.nominal / name
        if not source.is_file():
            raise WiringError(f"{source}, included by the deck, is missing")
        text, count = scale_extracted(source.read_text(), factor)
        run.capacitors += count
        (run.heavy / name).parent.mkdir(parents=True, exist_ok=True)
        (run.heavy / name).write_text(text)
    deck, count = scale_extracted(deck, factor)
    run.capacitors += count
    if run.capacitors == 0:
        raise WiringError(f"{run.nominal}: no extracted wiring capacitor (Cw) in the deck or its includes")
    (run.heavy / "run.sp").write_text(deck)


def command_line(run: Run) -> str:
    """signoff's own command line of the run, moved to the heavy folder."""
    command = (run.nominal / "run.log.cmd").read_text().strip()
    nominal, heavy = str(run.nominal.resolve()), str(run.heavy.resolve())
    if nominal not in command:
        raise WiringError(f"{run.nominal / 'run.log.cmd'} does not name its own folder: {command}")
    return command.replace(nominal, heavy)


def simulate(run: Run, userinit: Path) -> None:
    # signoff runs ngspice with one thread and the kit's .spiceinit from its spice folder
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(userinit.resolve()))
    command = command_line(run)
    (run.heavy / "run.log.cmd").write_text(command + "\n")
    log = run.heavy / "run.log"
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["bash", "-c", command], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=run.heavy)
    run.wall_seconds = time.monotonic() - start
    if result.returncode != 0:
        raise WiringError(f"ngspice stopped with exit code {result.returncode}, see {log}")
    check_log(log)


def check_log(log: Path) -> None:
    for line in log.read_text(errors="replace").splitlines():
        if FAILURES.search(line):
            raise WiringError(f"{log}: {line.strip()}")


def run_post(run: Run) -> None:
    """Rerun the bench's post script, by signoff's own command line, on the heavy folder."""
    recorded = run.nominal / "post.log.cmd"
    if not recorded.is_file():
        return
    command = recorded.read_text().strip()
    (run.heavy / "post.log.cmd").write_text(command + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(run.heavy.resolve()), SIGNOFF_CORNER=run.corner)
    log = run.heavy / "post.log"
    with open(log, "w") as output:
        result = subprocess.run(["bash", "-c", command], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise WiringError(f"post script of {run.bench} failed at {run.corner}, see {log}")


def measure(folder: Path) -> dict[str, float]:
    """Figures printed by the run and by its post script, as signoff reads them."""
    figures = {}
    for name in ("run.log", "post.log"):
        if (folder / name).is_file():
            figures |= read_figures((folder / name).read_text(errors="replace"), folder / name)
    if not figures:
        raise WiringError(f"{folder}: the run printed no figure")
    return figures


def read_figures(text: str, source: Path) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        try:
            value = parse_value(match.group(2))
        except WiringError:
            # nan and inf are no SPICE numbers, yet a figure printed so is a failed one
            try:
                value = float(match.group(2))
            except ValueError:
                continue
        if not math.isfinite(value):
            raise WiringError(f"{source}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def rerun(run: Run, factor: float, userinit: Path) -> Run:
    run.figures["nominal"] = measure(run.nominal)
    copy_deck(run, factor)
    simulate(run, userinit)
    run_post(run)
    run.figures["heavy"] = measure(run.heavy)
    missing = sorted(set(run.figures["nominal"]) - set(run.figures["heavy"]))
    if missing:
        raise WiringError(f"{run.bench} at {run.corner}: the heavy run printed no {', '.join(missing)}")
    return run


# ==============================================================================
# Table
# ==============================================================================

def table_rows(runs: list[Run], rows: list[Row]) -> list[list[str]]:
    table = []
    for run in runs:
        nominal, heavy = run.figures["nominal"], run.figures["heavy"]
        for figure in nominal:
            change = (heavy[figure] / nominal[figure] - 1) * 100 if nominal[figure] else 0.0
            binding = [row for row in rows if row.figure == f"{run.bench}.{figure}"] or [None]
            for row in binding:
                verdict = judge(heavy[figure], row) if row else "-"
                table.append([run.bench, run.corner, figure, f"{nominal[figure]:.6g}", f"{heavy[figure]:.6g}",
                              f"{change:+.2f}", row.name if row else "-", limit(row, "minimum"),
                              limit(row, "maximum"), " ".join(row.corners) if row else "-", verdict])
    return table


def limit(row: Row | None, side: str) -> str:
    value = getattr(row, side) if row else None
    return "-" if value is None else f"{value:g}"


def judge(value: float, row: Row) -> str:
    low = row.minimum is None or value >= row.minimum
    high = row.maximum is None or value <= row.maximum
    return "pass" if low and high else "miss"


def show(table: list[list[str]]) -> None:
    widths = [max(len(line[index]) for line in [COLUMNS, *table]) for index in range(len(COLUMNS))]
    for line in [COLUMNS, *table]:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())


def write_csv(path: Path, command: str, factor: float, table: list[list[str]]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        output.write(f"# Generated by {command} (make heavy-wiring); do not edit.\n")
        output.write(f"# Runs of commit {revision()}, extracted macro (drawn cells by Magic, other\n"
                     f"# blocks schematic) from signoff sim, nominal wiring against every extracted wiring\n"
                     f"# capacitor (Cw) scaled by {factor:g}. Every figure is held to the rows of\n"
                     f"# signoff/sram256.toml and its limits file at both corners.\n")
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(table)


def revision() -> str:
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sram_measure.heavy_wiring",
                                     description="Rerun signoff's slow-corner decks with heavier drawn wiring.")
    parser.add_argument("--nominal", type=Path, required=True, help="output folder of signoff sim")
    parser.add_argument("--heavy", type=Path, required=True, help="folder for the reruns, emptied first")
    parser.add_argument("--csv", type=Path, required=True, help="table of figures to write")
    parser.add_argument("--factor", type=float, default=FACTOR)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one core each")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)
    command = "python3 -m sram_measure.heavy_wiring " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))

    try:
        config = read_config(ROOT / CONFIG, ROOT)
        userinit = arguments.nominal / "spice"
        if not (userinit / ".spiceinit").is_file():
            raise WiringError(f"{userinit / '.spiceinit'} is missing: {arguments.nominal} is no signoff sim output")
        runs = find_runs(arguments.nominal, arguments.heavy, arguments.benches, arguments.corners)
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [pool.submit(rerun, run, arguments.factor, userinit) for run in runs]
            failures = []
            for future in futures:
                try:
                    future.result()
                except (WiringError, OSError) as error:
                    failures.append(str(error))
        if failures:
            raise WiringError("; ".join(failures))
    except (WiringError, DatasheetError, OSError) as error:
        print(f"heavy_wiring: {error}", file=sys.stderr)
        return 1

    table = table_rows(runs, config.rows)
    show(table)
    write_csv(arguments.csv, command, arguments.factor, table)
    for run in runs:
        print(f"{run.bench} at {run.corner}: {run.capacitors} wiring capacitors scaled, "
              f"{run.wall_seconds / 60:.1f} min of wall time")
    misses = [line for line in table if line[-1] == "miss"]
    if misses:
        print(f"heavy_wiring: {len(misses)} figures miss their rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
