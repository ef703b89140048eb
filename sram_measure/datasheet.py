# ------------------------------------------------------------------------------
# datasheet.py  datasheet of the macro from its sign-off figures
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import dataclasses
import fnmatch
import io
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
HISTOGRAM_HEADER = ["corner", "workload", "write_cycles", "count"]
WRITE_TIME_HEADER = ["corner", "first_cycle_ns", "t_short_ns"]
WORKLOADS = ("random", "march")
WRITE_CYCLES = (1, 2, 3, 4, 5)
SOURCES = ("model", "drawn", "RTL", "routed")
NETLISTS = ("schematic", "layout", "configured")
FLOW_BENCH = "flow"
RUN_KEYS = ("name", "commit", "tree", "command", "machine", "date", "values")
CONFIGS = ("sram256", "array", "columns")
CELL_FIGURES = ("area_um2", "width_um", "height_um")
AREA_ROW = "array_area"
DRAWN_AREA_ROWS = {"column_area": "column tile", "columns_area": "column strip"}
MARKERS = ("TIMING_TABLE", "TIMING_FIGURES", "CORNERS", "RUN", "ELECTRICAL", "WRITE_TIME",
           "HISTOGRAMS", "LAYOUT")
PENDING_KEY = re.compile(r"[\w*.-]+(:[\w*.-]+(:[\w*./-]+)?)?")
SAMPLE = re.compile(r"sample \d+")
TREE = re.compile(r"no local changes|uncommitted changes to \S.*")
VALUES_FILE = re.compile(r"[\w.+-]+\.values\.csv")
TREE_PATHS = 4
WINDOW = Path("flow") / "macro_window.toml"
ROOT = Path(__file__).resolve().parent.parent


class DatasheetError(ValueError):
    pass


# ==============================================================================
# Sign-off configurations
# ==============================================================================

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    underdrive: float

    @property
    def vwwl_low(self) -> float:
        return self.vdd - self.underdrive


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list[str]
    samples: int | None
    statistic: str | None
    stretch: bool
    at: dict
    own: bool
    cell_figure: bool

    def combinations(self) -> int:
        count = 1
        for setting in self.at.values():
            count *= len(setting) if isinstance(setting, list) else 1
        return count


@dataclass
class Config:
    name: str
    corners: list[Corner]
    rows: list[Row]
    drawn: list[str] = field(default_factory=list)

    def row(self, name: str) -> Row | None:
        return next((row for row in self.rows if row.name == name), None)


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_config(path: Path, root: Path) -> Config:
    own = read_toml(path)
    if "include" not in own:
        raise DatasheetError(f"{path} has no include key naming its limits file")
    limits = read_toml(root / own["include"])
    corners = [_corner(entry, path) for entry in limits.get("corner", []) + own.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path} and its limits file give no corner")
    benches = {bench["name"] for bench in limits.get("bench", []) + own.get("bench", [])}
    names = [corner.name for corner in corners]
    # a bench may share a cell's name, and only the cell prints an area
    cells = set(own.get("library", {}).get("cells", [])) | {cell["name"] for cell in own.get("cell", [])}
    rows = [_row(entry, path, names, benches - cells, own=False) for entry in limits.get("spec", [])]
    rows += [_row(entry, path, names, benches - cells, own=True) for entry in own.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{path} and its limits file give no row")
    seen = set()
    for row in rows:
        if row.name in seen:
            raise DatasheetError(f"{path}: row {row.name} is given twice")
        seen.add(row.name)
    library = own.get("library", {})
    drawn = list(library.get("cells", [])) if "layout" in library else []
    drawn += [cell["name"] for cell in own.get("cell", []) if "layout" in cell and cell["name"] not in drawn]
    return Config(own.get("name", path.stem), corners, rows, drawn)


def _corner(entry: dict, path: Path) -> Corner:
    try:
        name, process, vdd, temp = entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])
    except KeyError as error:
        raise DatasheetError(f"{path}: a corner has no {error.args[0]}") from error
    rail = re.fullmatch(r"vdd\s*-\s*([0-9.]+)", str(entry.get("params", {}).get("vwwl_low", "")))
    if not rail:
        raise DatasheetError(f"{path}: corner {name} does not set vwwl_low as vdd less a margin")
    return Corner(name, process, vdd, temp, entry.get("res", ""), entry.get("cap", ""), float(rail.group(1)))


def _row(entry: dict, path: Path, corners: list[str], benches: set[str], own: bool) -> Row:
    if "name" not in entry or "figure" not in entry:
        raise DatasheetError(f"{path}: a row has no name or no figure")
    prefix, _, figure = entry["figure"].partition(".")
    unknown = [corner for corner in entry.get("corners", []) if corner not in corners]
    if unknown:
        raise DatasheetError(f"{path}: row {entry['name']} names unknown corners {unknown}")
    return Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
               unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
               corners=list(entry.get("corners", corners)), samples=entry.get("samples"),
               statistic=entry.get("statistic"), stretch=bool(entry.get("stretch", False)),
               at=dict(entry.get("at", {})), own=own,
               cell_figure=figure in CELL_FIGURES and prefix not in benches)


# ==============================================================================
# Values, pending list and runs
# ==============================================================================

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: str = ""


def read_values(path: Path, run: str = "") -> list[Value]:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        lines = list(csv.reader(io.StringIO(path.read_text())))
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not lines:
        raise DatasheetError(f"{path} is empty")
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {lines[0]} is not {VALUES_HEADER}")

    values = []
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0].strip() or not fields[1].strip():
            raise DatasheetError(f"{path}:{number}: unparsed line {fields}")
        row, where, text, unit, netlist = (part.strip() for part in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: figure '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: figure of {row} at {where} is {text}")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
        seen.add((row, where))
        values.append(Value(row, where, value, unit, netlist, run))
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def read_pending(path: Path) -> dict[str, str]:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or not PENDING_KEY.fullmatch(parts[0]):
            raise DatasheetError(f"{path}:{number}: unparsed line '{line}'")
        if parts[0] in pending:
            raise DatasheetError(f"{path}:{number}: {parts[0]} is given twice")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending: dict[str, str], config: str, row: str) -> str | None:
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2].split("/")[0]):
            return reason
    return None


def check_pending(pending: dict[str, str], configs: list[Config]) -> None:
    for key in pending:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec" or "*" in parts[2]:
            continue
        for config in configs:
            if fnmatch.fnmatchcase(config.name, parts[0]) and not config.row(parts[2].split("/")[0]):
                raise DatasheetError(f"pending item {key} names no row of {config.name}")


@dataclass
class Run:
    name: str
    commit: str
    tree: str
    command: str
    machine: str
    date: str
    values: dict[str, str]
    verdicts: dict[str, str]
    bench: str | None = None
    corners: list[str] = field(default_factory=list)
    renamed: dict[str, str] = field(default_factory=dict)

    def scope(self) -> str:
        if self.bench is None:
            return "whole run of " + " and ".join(self.values)
        return f"{self.bench} bench at {', '.join(self.corners)}"


@dataclass
class Runs:
    runs: list[Run]
    sources: dict[str, dict[str, str]]
    notes: dict[str, dict[str, str]]

    def of(self, config: str) -> list[Run]:
        return [run for run in self.runs if config in run.values]


def read_runs(path: Path) -> Runs:
    data = read_toml(path)
    entries = data.get("run")
    if not isinstance(entries, list) or not entries:
        raise DatasheetError(f"{path} holds no [[run]] table")
    runs = [_run(entry, path) for entry in entries]

    names, files = set(), set()
    for run in runs:
        if run.name in names:
            raise DatasheetError(f"{path}: run '{run.name}' is given twice")
        names.add(run.name)
        for file in run.values.values():
            if file in files:
                raise DatasheetError(f"{path}: {file} is named by two runs")
            files.add(file)

    sources = data.get("source", {})
    for config, rows in sources.items():
        for row, source in rows.items():
            if not isinstance(source, str) or not source.strip():
                raise DatasheetError(f"{path}: source of {config}.{row} is not a text")
    notes = data.get("note", {})
    for config, rows in notes.items():
        for row, note in rows.items():
            if not isinstance(note, str) or not note.strip():
                raise DatasheetError(f"{path}: note of {config}.{row} is not a text")
    unknown = sorted(set(data) - {"run", "source", "note"})
    if unknown:
        raise DatasheetError(f"{path}: unknown tables {unknown}")
    return Runs(runs, sources, notes)


def _run(entry: dict, path: Path) -> Run:
    label = entry.get("name", "a run")
    missing = [key for key in RUN_KEYS if key not in entry]
    if missing:
        raise DatasheetError(f"{path}: {label} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(RUN_KEYS) - {"verdict", "bench", "corners", "renamed"})
    if unknown:
        raise DatasheetError(f"{path}: {label} has unknown keys {unknown}")
    if not TREE.fullmatch(entry["tree"]):
        raise DatasheetError(f"{path}: tree '{entry['tree']}' of {label} is neither 'no local changes' "
                             f"nor 'uncommitted changes to' its paths")
    values = entry["values"]
    if not isinstance(values, dict) or not values or not all(
            isinstance(file, str) and VALUES_FILE.fullmatch(file) for file in values.values()):
        raise DatasheetError(f"{path}: values of {label} must name a NAME.values.csv beside it for each "
                             f"configuration")

    bench, corners = entry.get("bench"), entry.get("corners")
    if (bench is None) != (corners is None):
        raise DatasheetError(f"{path}: {label} gives a bench without corners or corners without a bench")
    if bench is None and not entry.get("verdict"):
        raise DatasheetError(f"{path}: {label} is a whole run and has no verdict")
    if bench is not None:
        if not isinstance(corners, list) or not corners or len(values) != 1:
            raise DatasheetError(f"{path}: bench run {label} needs its corners and one values file")
        if entry.get("verdict"):
            raise DatasheetError(f"{path}: bench run {label} has a verdict; only a whole run has one")
    renamed = entry.get("renamed", {})
    if not isinstance(renamed, dict) or not all(isinstance(name, str) for name in renamed.values()):
        raise DatasheetError(f"{path}: renamed of {label} must give each row's old name its new one")
    return Run(entry["name"], entry["commit"], entry["tree"], entry["command"], entry["machine"],
               str(entry["date"]), dict(values), dict(entry.get("verdict", {})), bench,
               list(corners or []), dict(renamed))


def read_run_values(inputs: Path, runs: Runs, config: Config) -> list[Value]:
    """Every figure of one configuration, each tagged with the run that gave it."""
    return merge_run_values([(run, renamed(read_values(inputs / run.values[config.name], run.name), run))
                             for run in runs.of(config.name)], config)


def renamed(values: list[Value], run: Run) -> list[Value]:
    """A run's values under the rows' present names; the copied file keeps the names that the run gave."""
    return [dataclasses.replace(value, row=run.renamed.get(value.row, value.row)) for value in values]


def merge_run_values(given: list[tuple[Run, list[Value]]], config: Config) -> list[Value]:
    corners = [corner.name for corner in config.corners]
    owners: dict[tuple[str, str], str] = {}
    values = []
    for run, found in given:
        if run.bench is not None:
            check_bench_values(found, run, config)
        for value in found:
            corner, _ = split_where(value.where, corners)
            key = (value.row, corner or value.where)
            if owners.setdefault(key, run.name) != run.name:
                raise DatasheetError(f"{value.row} at {key[1]} is given by both '{owners[key]}' and "
                                     f"'{run.name}'")
        values += found
    return values


def check_bench_values(values: list[Value], run: Run, config: Config) -> None:
    corners = [corner.name for corner in config.corners]
    own = [row.name for row in config.rows if row.figure.split(".")[0] == run.bench]
    if not any(value.row in own for value in values):
        raise DatasheetError(f"run '{run.name}' holds no row of the bench {run.bench}")
    found = []
    for value in values:
        if value.row not in own:
            raise DatasheetError(f"run '{run.name}' of the bench {run.bench} gives {value.row}, "
                                 f"which is not a row of that bench")
        corner, _ = split_where(value.where, corners)
        if corner not in run.corners:
            raise DatasheetError(f"run '{run.name}' gives {value.row} at '{value.where}', not at one "
                                 f"of its corners {run.corners}")
        if corner not in found:
            found.append(corner)
    missing = [corner for corner in run.corners if corner not in found]
    if missing:
        raise DatasheetError(f"run '{run.name}' names the corners {missing} but gives no figure there")


# ==============================================================================
# Commented tables: write-cycle histograms and nominal write time
# ==============================================================================

def read_commented(path: Path, header: list[str]) -> tuple[list[str], list[dict[str, str]]]:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    comments, lines = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line.lstrip("#").strip())
        else:
            lines.append((number, line))
    if not comments or not path.read_text().startswith("#"):
        raise DatasheetError(f"{path} does not start with a comment naming its run")
    if not lines:
        raise DatasheetError(f"{path} has no header")
    number, first = lines[0]
    if first.split(",") != header:
        raise DatasheetError(f"{path}:{number}: header '{first}' is not {','.join(header)}")
    entries = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header) or not all(part.strip() for part in fields):
            raise DatasheetError(f"{path}:{number}: unparsed line '{line}'")
        entries.append(dict(zip(header, (part.strip() for part in fields))) | {"line": str(number)})
    if not entries:
        raise DatasheetError(f"{path} holds no figure")
    return comments, entries


@dataclass
class Histograms:
    provenance: str
    counts: dict[tuple[str, str, int], int]


def read_histograms(path: Path, corners: list[str]) -> Histograms | None:
    if not path.exists():
        return None
    comments, entries = read_commented(path, HISTOGRAM_HEADER)
    counts = {}
    for entry in entries:
        where = f"{path}:{entry['line']}"
        if entry["corner"] not in corners:
            raise DatasheetError(f"{where}: unknown corner {entry['corner']}")
        if entry["workload"] not in WORKLOADS:
            raise DatasheetError(f"{where}: workload {entry['workload']} is not one of {WORKLOADS}")
        try:
            cycles, count = int(entry["write_cycles"]), int(entry["count"])
        except ValueError:
            raise DatasheetError(f"{where}: write cycles and count must be whole numbers") from None
        if cycles not in WRITE_CYCLES or count < 0:
            raise DatasheetError(f"{where}: {cycles} write cycles, count {count}")
        key = (entry["corner"], entry["workload"], cycles)
        if key in counts:
            raise DatasheetError(f"{where}: {key} is given twice")
        counts[key] = count
    # the generator's own first line, less its warning, names where the counts come from
    provenance = re.sub(r"[;,]?\s*do not edit\.?$", "", comments[0]).rstrip(" .")
    return Histograms(provenance[:1].lower() + provenance[1:], counts)


@dataclass
class WriteTime:
    run: str
    source: str
    first_cycle_ns: dict[str, float]
    t_short_ns: dict[str, float]
    text: dict[tuple[str, str], str] = field(default_factory=dict)


def read_write_time(path: Path, corners: list[str]) -> WriteTime:
    comments, entries = read_commented(path, WRITE_TIME_HEADER)
    labels = dict(comment.split(":", 1) for comment in comments if ":" in comment)
    if "run" not in labels or "source" not in labels:
        raise DatasheetError(f"{path} has no '# run:' or no '# source:' line")
    table = WriteTime(labels["run"].strip(), labels["source"].strip(), {}, {})
    for entry in entries:
        if entry["corner"] not in corners or entry["corner"] in table.t_short_ns:
            raise DatasheetError(f"{path}:{entry['line']}: corner {entry['corner']} unknown or given twice")
        try:
            first, short = float(entry["first_cycle_ns"]), float(entry["t_short_ns"])
        except ValueError:
            raise DatasheetError(f"{path}:{entry['line']}: figures must be numbers") from None
        if not (math.isfinite(first) and math.isfinite(short) and 0 < first and 0 < short):
            raise DatasheetError(f"{path}:{entry['line']}: write times must be positive")
        table.first_cycle_ns[entry["corner"]] = first
        table.t_short_ns[entry["corner"]] = short
        for column in ("first_cycle_ns", "t_short_ns"):
            table.text[(column, entry["corner"])] = entry[column]
    return table


# ==============================================================================
# Electrical characteristics
# ==============================================================================

@dataclass
class Line:
    of: str
    parameter: str
    row: str
    corner: str
    limit: str
    figure: str
    source: str
    run: str
    note: str


@dataclass
class Figures:
    config: Config
    values: list[Value]
    runs: Runs
    pending: dict[str, str]
    kit_corners: dict[str, str] = field(default_factory=dict)

    @property
    def sources(self) -> dict[str, str]:
        return self.runs.sources.get(self.config.name, {})

    @property
    def notes(self) -> dict[str, str]:
        return self.runs.notes.get(self.config.name, {})

    def value(self, row: str, where: str) -> Value | None:
        return next((value for value in self.values if value.row == row and value.where == where), None)


def number(value: float) -> str:
    if value == int(value) and abs(value) < 1e9:
        return f"{int(value):,}"
    if abs(value) >= 100:
        return f"{value:,.1f}"
    return f"{value:#.3g}"


def typed(value: float) -> str:
    return f"{value:g}"


def with_unit(value: float, unit: str) -> str:
    return f"{number(value)} {unit}" if unit else number(value)


def limit_text(row: Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    prefix = f"{row.statistic} " if row.statistic else ""
    low, high = row.minimum, row.maximum
    if low is None and high is None:
        return "reported"
    if low is not None and high is not None:
        if low == high:
            return f"{prefix}exactly {typed(low)}{unit}"
        return f"{prefix}{typed(low)} to {typed(high)}{unit}"
    if high is not None:
        return f"{prefix}at most {typed(high)}{unit}"
    return f"{prefix}at least {typed(low)}{unit}"


def split_where(where: str, corners: list[str]) -> tuple[str | None, str]:
    head, _, rest = where.partition(" ")
    head = head.rstrip(",")
    if head in corners:
        return head, SAMPLE.sub("", rest).strip(" ,")
    return None, where


def summary(values: list[float], unit: str, samples: int | None) -> tuple[str, str]:
    low, high = min(values), max(values)
    figure = with_unit(low, unit) if low == high else f"{number(low)} to {with_unit(high, unit)}"
    if not samples:
        return figure, ""
    counts = {value: values.count(value) for value in sorted(set(values))}
    if len(counts) > 4:
        return figure, f"{len(values)} samples"
    if len(counts) == 1:
        return figure, f"{len(values)} samples, all at {number(low)}"
    shares = " and ".join(f"{count} at {number(value)}" for value, count in counts.items())
    return figure, f"{len(values)} samples, {shares}"


def electrical(figures: Figures) -> list[Line]:
    config, sources, notes = figures.config, figures.sources, figures.notes
    corner_names = [corner.name for corner in config.corners]
    rows = {row.name for row in config.rows}

    unknown = sorted({value.row for value in figures.values} - rows)
    if unknown:
        raise DatasheetError(f"values of {config.name} hold unknown rows {unknown}")
    measured = {value.row for value in figures.values}
    stale = sorted(set(sources) - measured)
    if stale:
        raise DatasheetError(f"run.toml gives a source for rows of {config.name} without a figure: {stale}")
    unknown = sorted(set(notes) - rows)
    if unknown:
        raise DatasheetError(f"run.toml gives notes for unknown rows of {config.name}: {unknown}")

    lines = []
    for row in config.rows:
        values = [value for value in figures.values if value.row == row.name]
        reason = pending_reason(figures.pending, config.name, row.name)
        for value in values:
            if value.unit != row.unit:
                raise DatasheetError(f"{row.name} at {value.where} is in '{value.unit}', not '{row.unit}'")
        source = row_source(config, row, values, sources.get(row.name, "")) if values else ""
        found = _row_lines(row, values, reason, corner_names, source, notes.get(row.name))
        if row.figure.startswith(f"{FLOW_BENCH}.") and figures.kit_corners:
            for line in found:
                line.corner = kit_corner(row, figures.kit_corners)
        lines += found
    return lines


def row_source(config: Config, row: Row, values: list[Value], detail: str) -> str:
    """Where a row's figures come from: the netlist that its run recorded, then the detail of run.toml."""
    netlists = sorted({value.netlist for value in values})
    if len(netlists) != 1 or netlists[0] not in NETLISTS:
        raise DatasheetError(f"row {row.name} of {config.name} was run on the netlists {netlists}, not on "
                             f"one of {NETLISTS}")
    netlist = netlists[0]
    first = detail.split()[0].rstrip(",") if detail.strip() else ""
    if netlist == "configured":
        if first not in SOURCES:
            raise DatasheetError(f"row {row.name} of {config.name} comes from the bench's own command, so "
                                 f"run.toml must give its source, starting with one of {SOURCES}")
        return detail
    if first in ("extracted", "schematic", "layout"):
        raise DatasheetError(f"run.toml gives the source of {config.name}.{row.name} as '{detail}', but its "
                             f"netlist is the run's own ({netlist})")
    drawn = " and ".join(config.drawn) if len(config.drawn) < 3 else \
        ", ".join(config.drawn[:-1]) + " and " + config.drawn[-1]
    if netlist == "layout":
        label = f"extracted {drawn}" if drawn else "extracted"
    else:
        label = f"schematic, extracted {drawn}" if drawn else "schematic"
    return f"{label}, {detail}" if detail else label


def kit_corner(row: Row, labels: dict[str, str]) -> str:
    """The kit corner that a flow row's figure names, or every kit corner."""
    name = "_" + row.figure.split(".", 1)[1] + "_"
    named = [label for corner, label in labels.items() if f"_{corner}_" in name]
    return " and ".join(named or labels.values())


def _row_lines(row: Row, values: list[Value], reason: str | None, corners: list[str],
               source: str, remark: str | None) -> list[Line]:
    notes = [reason] if reason else []
    if remark:
        notes.append(remark)
    if row.stretch:
        notes.append("stretch")
    parameter = row.about[:1].upper() + row.about[1:]
    lines: list[Line] = []
    runs_shown: list[str] = []

    # source once a row, run wherever it changes
    def add(corner: str, figure: str, note: str, run: str | None) -> None:
        first = not lines
        shown_source = source if run is not None and not runs_shown else ""
        shown_run = run if run is not None and run not in runs_shown[-1:] else ""
        if run is not None:
            runs_shown.append(run)
        text = ", ".join(part for part in [note] + (notes if first else []) if part)
        lines.append(Line(row.name, parameter if first else "", row.name if first else "", corner,
                          limit_text(row) if first else "", figure, shown_source, shown_run, text))

    if not values:
        if not reason:
            raise DatasheetError(f"row {row.name} has neither a figure nor a pending reason")
        every = row.corners == corners and not row.cell_figure
        add("every corner" if every else ", ".join([] if row.cell_figure else row.corners),
            "pending", "", None)
        return lines

    if row.cell_figure:
        if len(values) > 1:
            raise DatasheetError(f"{row.name} has {len(values)} figures, a layout figure has one")
        add("", with_unit(values[0].value, row.unit), values[0].where, values[0].run)
        return lines

    groups: dict[str, dict[str, list[float]]] = {}
    runs: dict[str, str] = {}
    for value in values:
        corner, condition = split_where(value.where, corners)
        if corner is None or corner not in row.corners:
            raise DatasheetError(f"row {row.name} has a figure at '{value.where}', not at one of its corners")
        groups.setdefault(corner, {}).setdefault(condition, []).append(value.value)
        runs[corner] = value.run

    for corner in row.corners:
        conditions = groups.get(corner)
        if not conditions:
            if not reason:
                raise DatasheetError(f"row {row.name} has no figure at {corner} and no pending reason")
            add(corner, "pending", "", None)
            continue
        expected = 1 if row.statistic or not row.samples else row.samples
        complete = len(conditions) == row.combinations() and all(
            len(group) == expected for group in conditions.values())
        if not complete and not reason:
            raise DatasheetError(f"row {row.name} at {corner} has {sum(map(len, conditions.values()))} "
                                 f"figures, not {expected * row.combinations()}")
        for condition, group in conditions.items():
            figure, note = summary(group, row.unit, None if row.statistic else row.samples)
            if condition and "=" in condition:
                condition = "at " + condition
            add(corner, figure, ", ".join(part for part in (condition, note) if part), runs[corner])
    return lines


# ==============================================================================
# Macro window
# ==============================================================================

@dataclass
class Window:
    setup_ns: dict[str, float]
    hold_ns: dict[str, float]
    sources: dict[str, str]
    output_hold_ns: float
    output_source: str
    kit_corners: dict[str, str]
    hold_source: str = ""


def read_window(path: Path, corners: list[str]) -> Window:
    data = read_toml(path)
    pairs = data.get("corner", {})
    missing = [corner for corner in corners if corner not in pairs]
    unknown = sorted(set(pairs) - set(corners))
    if missing or unknown:
        raise DatasheetError(f"{path}: no pair at {missing}, or a pair at unknown corners {unknown}")
    window = Window({}, {}, {}, 0.0, "", {})
    for corner in corners:
        pair = pairs[corner]
        try:
            setup, hold, source = float(pair["setup_ns"]), float(pair["hold_ns"]), str(pair["source"])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: the pair at {corner} lacks or garbles {error}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)) or hold < 0 or -setup <= hold:
            raise DatasheetError(f"{path}: at {corner} an input must settle {-setup:g} ns after CLK rise "
                                 f"and hold {hold:g} ns, an empty window")
        window.setup_ns[corner], window.hold_ns[corner], window.sources[corner] = setup, hold, source

    window.hold_source = str(data.get("input", {}).get("hold_source", ""))
    if not window.hold_source:
        raise DatasheetError(f"{path}: [input] gives no hold_source")

    output = data.get("output", {})
    try:
        hold, fastest, margin = (float(output[key]) for key in ("hold_ns", "fastest_re_ns", "margin_ns"))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: [output] lacks or garbles {error}") from None
    if not 0 < hold <= fastest - margin + 1e-9:
        raise DatasheetError(f"{path}: output hold {hold:g} ns is not within the fastest RE {fastest:g} ns "
                             f"less {margin:g} ns")
    window.output_hold_ns = hold
    window.output_source = f"fastest RE, {fastest:g} ns, less {margin:g} ns"

    for name, kit in data.get("flow", {}).items():
        if not isinstance(kit, dict) or kit.get("window") not in corners or not kit.get("label"):
            raise DatasheetError(f"{path}: kit corner {name} needs a label and a macro corner as its window")
        window.kit_corners[name] = f"{kit['label']} (pair of {kit['window']})"
    if not window.kit_corners:
        raise DatasheetError(f"{path} names no kit corner of the flow")
    return window


def window_figures(edge: "Edge", kind: str, window: Window) -> list["EdgeFigure"]:
    """Figures of an edge from the macro window, one for each value with the corners that share it."""
    if kind == "output_hold":
        return [EdgeFigure("every corner", window.output_hold_ns, f"{typed(window.output_hold_ns)} ns",
                           window.output_source, "")]
    if kind not in ("setup", "hold"):
        raise DatasheetError(f"edge {edge.symbol}: window figure {kind} is not setup, hold or output_hold")
    values = window.setup_ns if kind == "setup" else window.hold_ns
    groups: dict[tuple[float, str], list[str]] = {}
    for corner, value in values.items():
        source = window.sources[corner] if kind == "setup" else window.hold_source
        groups.setdefault((value, source), []).append(corner)
    if len(groups) == 1:
        (value, source), = groups
        return [EdgeFigure("every corner", None, f"{typed(value)} ns", source, "")]
    return [EdgeFigure(", ".join(corners), None, f"{typed(value)} ns", source, "")
            for (value, source), corners in groups.items()]


# ==============================================================================
# Cycle edges
# ==============================================================================

@dataclass
class Edge:
    symbol: str
    about: str
    figures: list[dict]


def read_cycle(path: Path) -> tuple[str, list[Edge]]:
    data = read_toml(path)
    if "corner" not in data or not data.get("edge"):
        raise DatasheetError(f"{path} has no corner or no edge")
    edges = []
    for entry in data["edge"]:
        if not {"symbol", "about", "figure"} <= set(entry) or not entry["figure"]:
            raise DatasheetError(f"{path}: an edge has no symbol, about or figure")
        edges.append(Edge(entry["symbol"], entry["about"], list(entry["figure"])))
    return data["corner"], edges


@dataclass
class EdgeFigure:
    corner: str
    ns: float | None
    text: str
    source: str
    run: str


def edge_figures(edge: Edge, sheet: "Sheet") -> list[EdgeFigure]:
    """Each figure of an edge, with ns None for a bound or a text."""
    figures = []
    for entry in edge.figures:
        if "write_time" in entry:
            column = entry["write_time"]
            if column not in WRITE_TIME_HEADER[1:]:
                raise DatasheetError(f"edge {edge.symbol}: write-time column {column} is unknown")
            table = sheet.write_time
            figures += [EdgeFigure(corner, ns, f"{table.text[(column, corner)]} ns", table.source, table.run)
                        for corner, ns in getattr(table, column).items()]
        elif "row" in entry:
            figures.append(_row_figure(edge, entry, sheet))
        elif "window" in entry:
            figures += window_figures(edge, entry["window"], sheet.window)
        elif "ns" in entry:
            figures.append(_typed_figure(entry, float(entry["ns"]), f"{typed(entry['ns'])} ns"))
        elif "min_ns" in entry or "max_ns" in entry:
            low, high = entry.get("min_ns"), entry.get("max_ns")
            if low is not None and high is not None:
                text = f"{typed(low)} to {typed(high)} ns"
            else:
                text = f"at least {typed(low)} ns" if low is not None else f"at most {typed(high)} ns"
            figures.append(_typed_figure(entry, None, text))
        elif "text" in entry:
            figures.append(_typed_figure(entry, None, entry["text"]))
        else:
            raise DatasheetError(f"edge {edge.symbol}: a figure has no ns, bound, text, row, window or "
                                 f"write_time")
    return figures


def _typed_figure(entry: dict, ns: float | None, text: str) -> EdgeFigure:
    if "corner" not in entry or "source" not in entry:
        raise DatasheetError(f"a cycle figure '{text}' has no corner or no source")
    return EdgeFigure(entry["corner"], ns, text, entry["source"], entry.get("run", ""))


def _row_figure(edge: Edge, entry: dict, sheet: "Sheet") -> EdgeFigure:
    for figures in sheet.figures:
        row = figures.config.row(entry["row"])
        if row is None:
            continue
        value = figures.value(row.name, entry["corner"])
        if value is None:
            raise DatasheetError(f"edge {edge.symbol}: row {row.name} has no figure at {entry['corner']}")
        if row.unit != "ns":
            raise DatasheetError(f"edge {edge.symbol}: row {row.name} is in '{row.unit}', not ns")
        source = row_source(figures.config, row, [value for value in figures.values if value.row == row.name],
                            figures.sources.get(row.name, ""))
        return EdgeFigure(entry["corner"], value.value, f"{number(value.value)} ns",
                          f"row {row.name}, {source}", value.run)
    raise DatasheetError(f"edge {edge.symbol}: no configuration has a row {entry['row']}")


def diagram_edges(sheet: "Sheet") -> dict[str, float]:
    chosen = {}
    for edge in sheet.edges:
        figures = [figure for figure in edge_figures(edge, sheet) if figure.ns is not None]
        for wanted in (sheet.diagram_corner, "every corner"):
            found = [figure.ns for figure in figures if figure.corner == wanted]
            if found:
                chosen[edge.symbol] = found[0]
                break
    missing = [symbol for symbol in ("t_CYC", "t_IN", "t_RE", "t_ACC", "t_SHORT", "t_FULL")
               if symbol not in chosen]
    if missing:
        raise DatasheetError(f"the timing diagrams need {missing} at {sheet.diagram_corner}")
    return chosen


# ==============================================================================
# Document
# ==============================================================================

@dataclass
class Sheet:
    figures: list[Figures]
    runs: Runs
    pending: dict[str, str]
    diagram_corner: str
    edges: list[Edge]
    write_time: WriteTime
    histograms: Histograms | None
    histograms_path: str
    layout: str
    window: Window
    core_layout: str | None = None


def list_table(header: list[str], rows: list[list[str]], widths: list[int] | None = None) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + cell if cell else
                         ("   * -" if index == 0 else "     -"))
    return lines


def figure_block(image: str, caption: str) -> list[str]:
    return [f".. figure:: {image}", "   :width: 100%", "", f"   {caption}"]


def timing_table(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    rows = []
    for edge in sheet.edges:
        previous = None
        for index, figure in enumerate(edge_figures(edge, sheet)):
            repeated = (figure.source, figure.run) == previous
            previous = (figure.source, figure.run)
            rows.append([edge.symbol if index == 0 else "", edge.about if index == 0 else "",
                         figure.corner, figure.text, "" if repeated else figure.source,
                         "" if repeated else figure.run])
    return list_table(["Symbol", "Parameter", "Corner", "Figure", "Source", "Run"], rows,
                      [9, 25, 13, 15, 23, 15])


def timing_figures(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    corner = sheet.diagram_corner
    return figure_block("timing_read.png",
                        f"Read, then a cycle without access. Drawn by the generator from the cycle's "
                        f"edges at {corner} in the table above, not simulated.") + [""] + \
        figure_block("timing_write.png",
                     f"Write whose cell misses the first pulse and flips in the second. Drawn by the "
                     f"generator from the cycle's edges at {corner} in the table above, not simulated.")


def corners_table(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    corners = sheet.figures[0].config.corners
    for figures in sheet.figures[1:]:
        if figures.config.corners != corners:
            raise DatasheetError(f"{figures.config.name} has other corners than "
                                 f"{sheet.figures[0].config.name}")
    rows = [[corner.name, corner.process, f"{corner.vdd:.2f} V", f"{corner.vwwl_low:.2f} V",
             f"{typed(corner.temp)} C", corner.res or "typical", corner.cap or "typical"]
            for corner in corners]
    return list_table(["Corner", "Process", "VDD", "VWWL_LOW", "Temperature", "Resistors", "Capacitors"],
                      rows)


def run_table(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    rows = []
    for run in sheet.runs.runs:
        if run.verdicts:
            verdict = ", ".join(f"{verdict} ({config})" for config, verdict in run.verdicts.items())
        else:
            verdict = "none (one bench)"
        rows.append([run.name, f"{run.commit[:7]}, {tree_text(run.tree)}", f"``{run.command}``",
                     run.machine, run.date, verdict])
    return list_table(["Run", "Commit", "Command", "Machine", "Date", "Verdict"], rows,
                      [14, 20, 24, 12, 10, 20])


def tree_text(tree: str) -> str:
    """The tree of a run, with a long list of changed paths cut to its count."""
    prefix = "uncommitted changes to "
    if not tree.startswith(prefix):
        return tree
    paths = tree[len(prefix):].split(", ")
    if len(paths) <= TREE_PATHS:
        return tree
    return f"{prefix}{len(paths)} paths"


def electrical_tables(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    header = ["Parameter", "Row", "Corner", "Limit", "Figure", "Source", "Run", "Note"]
    widths = [24, 14, 8, 11, 10, 11, 9, 13]
    groups = []
    for figures in sheet.figures:
        lines = electrical(figures)
        own_names = {row.name for row in figures.config.rows if row.own}
        specified = [line for line in lines if line.of not in own_names]
        own = [line for line in lines if line.of in own_names]
        name = figures.config.name
        if name == sheet.figures[0].config.name:
            groups.append(("Rows of the specification",
                           "The rows that the specification sets are given in the table below.", specified))
            groups.append(("The project's own rows",
                           "The rows that the design adds to the specification's are given in the table "
                           "below.", own))
        else:
            groups.append((f"Rows of the configuration {name}",
                           f"The sign-off configuration {name} has its own corners and rows. Its rows are "
                           f"given in the table below.", specified + own))
    text = []
    shown = [group for group in groups if group[2]]
    for index, (title, sentence, lines) in enumerate(shown, start=1):
        heading = f"{numbers['ELECTRICAL']}.{index} {title}"
        text += [heading, "~" * len(heading), "", sentence, ""]
        text += list_table(header, [[line.parameter, line.row, line.corner, line.limit, line.figure,
                                     line.source, line.run, line.note] for line in lines], widths)
        text.append("")
    return text[:-1]


def write_time_section(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    series = model_write_series(sheet)
    caption = (f"First-cycle write time and t_SHORT of a nominal cell at each corner, from "
               f"{sheet.write_time.run} ({sheet.write_time.source}). The figures are those of t_W1 and "
               f"t_SHORT in section {numbers['TIMING_TABLE']}.")
    if series:
        names = ", ".join(f"{label} ({source}, {run})" for label, _, source, run in series)
        caption += f" The model rows plotted are {names}."
    text = ["The first-cycle write time and t_SHORT are plotted against corner in the figure below.", ""]
    return text + figure_block("write_time.png", caption)


def model_write_series(sheet: Sheet) -> list[tuple[str, dict[str, float], str, str]]:
    """Model rows in ns at each corner, which the write-time plot adds to the nominal table."""
    series = []
    for figures in sheet.figures:
        for row in figures.config.rows:
            if not row.figure.startswith("model.") or row.unit != "ns":
                continue
            points = {}
            for value in figures.values:
                corner, condition = split_where(value.where, [c.name for c in figures.config.corners])
                if value.row == row.name and corner and not condition:
                    points[corner] = value.value
            if points:
                runs = dict.fromkeys(value.run for value in figures.values if value.row == row.name)
                values = [value for value in figures.values if value.row == row.name]
                source = row_source(figures.config, row, values, figures.sources.get(row.name, ""))
                series.append((row.name, points, source, ", ".join(runs)))
    return series


def histogram_section(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    if sheet.histograms is None:
        return [f"The write-cycle histograms are pending. They come from runs of the real-number model, "
                f"and ``{sheet.histograms_path}``, which ``make histograms`` writes, does not exist yet."]
    counts = sheet.histograms.counts
    corners = [corner.name for corner in sheet.figures[0].config.corners]
    present = [(corner, workload) for corner in corners for workload in WORKLOADS
               if any((corner, workload, cycles) in counts for cycles in WRITE_CYCLES)]
    rows = []
    for corner, workload in present:
        cells = [counts.get((corner, workload, cycles), 0) for cycles in WRITE_CYCLES]
        rows.append([corner, workload] + [f"{count:,}" for count in cells] + [f"{sum(cells):,}"])
    text = ["The number of write cycles that each write of the real-number model takes is counted over "
            "random writes and a full march at each corner. Five write cycles stand for a write that "
            "failed after four pulses. The counts are plotted in the figure below.",
            ""]
    text += figure_block("write_cycles.png",
                         f"Write cycles taken by each write of the real-number model, on a log scale, from "
                         f"``{sheet.histograms_path}``, {sheet.histograms.provenance}.")
    text += ["", "The counts are given in the table below.", ""]
    text += list_table(["Corner", "Workload", "1", "2", "3", "4", "5", "Writes"], rows)
    return text


def layout_section(sheet: Sheet, numbers: dict[str, str]) -> list[str]:
    owner = next((figures for figures in sheet.figures if figures.config.row(AREA_ROW)), None)
    if owner is None:
        raise DatasheetError(f"no configuration has the row {AREA_ROW}")
    values = [value for value in owner.values if value.row == AREA_ROW]
    if values:
        sentence = (f"The bounding box of the drawn array, tap rows included, is "
                    f"{with_unit(values[0].value, values[0].unit)} (row {AREA_ROW}, "
                    f"{owner.sources[AREA_ROW]}, {values[0].run}).")
    else:
        reason = pending_reason(owner.pending, owner.config.name, AREA_ROW)
        sentence = f"The area of the drawn array is pending ({reason})."
    text = [sentence, ""] + figure_block(
        sheet.layout, "One bitcell and the 16 x 16 array, drawn by layout/plot_array.py from the layout "
                      "script itself.")
    drawn = []
    for row, label in DRAWN_AREA_ROWS.items():
        holder = next((figures for figures in sheet.figures if figures.config.row(row)), None)
        found = [value for value in holder.values if value.row == row] if holder else []
        if found:
            drawn.append(f"the {label} {with_unit(found[0].value, found[0].unit)} (row {row}, "
                         f"{holder.sources[row]}, {found[0].run})")
    if drawn:
        text += ["", "The bounding box of " + " and of ".join(drawn) + "."]
    if sheet.core_layout:
        text += [""] + figure_block(
            sheet.core_layout, "The drawn core, the array with the column strip abutting its lower tap row, "
                               "drawn by layout/plot_columns.py from the two layout scripts.")
    return text


HEADER = """..
   sram256.rst, generated by python3 -m sram_measure.datasheet (make datasheet)
   from sram256.rst.in and the inputs beside it, the sign-off configurations,
   signoff/pending and doc/write_cycles.csv. Edit those, not this file.
"""


def render(template: str, sheet: Sheet) -> str:
    sections = {
        "TIMING_TABLE": timing_table, "TIMING_FIGURES": timing_figures, "CORNERS": corners_table,
        "RUN": run_table, "ELECTRICAL": electrical_tables, "WRITE_TIME": write_time_section,
        "HISTOGRAMS": histogram_section, "LAYOUT": layout_section,
    }
    found = re.findall(r"^@@(\w+)@@$", template, flags=re.MULTILINE)
    if sorted(found) != sorted(MARKERS):
        raise DatasheetError(f"the template's markers {found} are not {list(MARKERS)}")

    # each marker takes the number of the section it stands in
    numbers = {}
    for marker in MARKERS:
        before = template[:template.index(f"@@{marker}@@")]
        headings = re.findall(r"^(\d+)\. \S", before, flags=re.MULTILINE)
        if not headings:
            raise DatasheetError(f"the template's marker {marker} stands in no numbered section")
        numbers[marker] = headings[-1]

    text = template
    for marker, build in sections.items():
        text = text.replace(f"@@{marker}@@", "\n".join(build(sheet, numbers)))
    return HEADER + "\n" + text


# ==============================================================================
# Build
# ==============================================================================

def load(inputs: Path, configs: list[Path], pending_path: Path, histograms: Path, layout: Path,
         root: Path, window_path: Path | None = None) -> Sheet:
    runs = read_runs(inputs / "run.toml")
    pending = read_pending(pending_path)
    loaded = [read_config(path, root) for path in configs]
    check_pending(pending, loaded)
    names = {config.name for config in loaded}
    unknown = sorted((set(runs.sources) | set(runs.notes)) - names)
    unknown += sorted({config for run in runs.runs for config in run.values} - names - set(unknown))
    if unknown:
        raise DatasheetError(f"run.toml names unknown configurations {unknown}")
    corners = [corner.name for corner in loaded[0].corners]
    window = read_window(window_path or root / WINDOW, corners)
    figures = [Figures(config, read_run_values(inputs, runs, config), runs, pending, window.kit_corners)
               for config in loaded]
    diagram_corner, edges = read_cycle(inputs / "cycle.toml")
    if not layout.is_file():
        raise DatasheetError(f"{layout} is missing")
    return Sheet(figures=figures, runs=runs, pending=pending, diagram_corner=diagram_corner, edges=edges,
                 write_time=read_write_time(inputs / "write_time.csv", corners),
                 histograms=read_histograms(histograms, corners),
                 histograms_path=_relative(histograms, ROOT),
                 layout=os.path.relpath(layout.resolve(), inputs.resolve()), window=window,
                 core_layout=_core_layout(layout, inputs))


def _core_layout(layout: Path, inputs: Path) -> str | None:
    """The core picture beside the array's, when the periphery strips are drawn."""
    core = layout.parent / "core_layout.png"
    return os.path.relpath(core.resolve(), inputs.resolve()) if core.is_file() else None


def _relative(path: Path, root: Path) -> str:
    try:
        return str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return path.name


def build(inputs: Path, output: Path, configs: list[Path], pending: Path, histograms: Path,
          layout: Path, root: Path, plots: bool = True, window: Path | None = None) -> Path:
    from . import datasheet_plots

    template = inputs / "sram256.rst.in"
    if not template.is_file():
        raise DatasheetError(f"{template} is missing")
    sheet = load(inputs, configs, pending, histograms, layout, root, window)
    text = render(template.read_text(), sheet)
    output.mkdir(parents=True, exist_ok=True)
    if plots:
        edges = diagram_edges(sheet)
        corners = [corner.name for corner in sheet.figures[0].config.corners]
        datasheet_plots.timing_read(edges, output / "timing_read.png")
        corner = next((corner for corner in sheet.figures[0].config.corners
                       if corner.name == sheet.diagram_corner), None)
        if corner is None:
            raise DatasheetError(f"the diagrams' corner {sheet.diagram_corner} is not a corner of the macro")
        datasheet_plots.timing_write(edges, output / "timing_write.png", corner.vwwl_low / corner.vdd)
        datasheet_plots.write_time(sheet.write_time, model_write_series(sheet), corners,
                                   output / "write_time.png")
        stale = output / "write_cycles.png"
        if sheet.histograms is None:
            stale.unlink(missing_ok=True)
        else:
            datasheet_plots.histograms(sheet.histograms.counts, corners, stale)
    path = output / "sram256.rst"
    path.write_text(text)
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sram_measure.datasheet",
                                     description="Build the macro's datasheet from committed figures.")
    parser.add_argument("--inputs", type=Path, default=ROOT / "doc" / "datasheet",
                        help="template, run.toml, cycle.toml, write_time.csv and the runs' values")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--config", type=Path, nargs="+",
                        default=[ROOT / "signoff" / f"{name}.toml" for name in CONFIGS])
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--histograms", type=Path, default=ROOT / "doc" / "write_cycles.csv")
    parser.add_argument("--layout", type=Path, default=ROOT / "doc" / "array_layout.png")
    parser.add_argument("--window", type=Path, default=ROOT / WINDOW,
                        help="input pair and output hold at the macro's CLK pin")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root, for the include keys")
    arguments = parser.parse_args(argv)
    try:
        path = build(arguments.inputs, arguments.output, arguments.config, arguments.pending,
                     arguments.histograms, arguments.layout, arguments.root, window=arguments.window)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
