# ------------------------------------------------------------------------------
# model.py  write times, fits and netlist probes of the model bench
# ------------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import math
import re
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from . import figures as printed
from .waves import crossings


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

# The kit's corner files whose sections have a _mismatch twin. The diode file
# has none, so its section stays, as in signoff's own mismatch runs.
MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

LIB_LINE = re.compile(r"^(\s*\.lib\s+(\S+)\s+)(\w+)\s*$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE)


def mismatch_header(header: str, seed: int) -> str:
    """The corner's header with each MOS, resistor, capacitor and HBT section
    swapped for its mismatch section, and the given seed.

    A command bench's header holds the corner's plain sections, without
    mismatch, so the samples' header is derived from it in the way signoff
    writes its own mismatch runs.
    """
    if seed < 1:
        raise ModelError(f"a sample seed counts from 1, not {seed}")
    lines, swapped, seeded = [], set(), 0
    for line in header.splitlines():
        match = LIB_LINE.match(line)
        if match and match.group(2).rsplit("/", 1)[-1] in MISMATCH_FILES:
            section = match.group(3)
            if section.lower().endswith("_mismatch"):
                raise ModelError(f"the header already holds a mismatch section: {line.strip()}")
            swapped.add(match.group(2).rsplit("/", 1)[-1])
            line = f"{match.group(1)}{section}_mismatch"
        elif SEED_LINE.match(line):
            seeded += 1
            line = f".option seed={seed}"
        lines.append(line)
    if "cornerMOSlv.lib" not in swapped:
        raise ModelError("the header has no cornerMOSlv.lib section to swap for its mismatch section")
    if seeded == 0:
        lines.append(f".option seed={seed}")
    elif seeded > 1:
        raise ModelError(f"the header sets the seed {seeded} times")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Write time of one pulse
# ------------------------------------------------------------------------------

@dataclass
class Pulse:
    written: bool
    write_time: float
    width: float


def pulse_write(time, word_line, q, qb, rail: float, to_one: bool) -> Pulse:
    """Write time from the word line's rise through half its rail to the
    crossing of Q and QB, and the word line's width at that level.

    The cell must start at the old value. It counts as written when it holds
    the new value at the end of the run; the write time is then that of the
    first crossing after the word line's rise, and NaN otherwise.
    """
    time = np.asarray(time, dtype=float)
    word_line = np.asarray(word_line, dtype=float)
    difference = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if not rail > 0:
        raise ModelError(f"the word line's rail must be positive, not {rail}")
    if time.size < 2 or np.any(~np.isfinite(difference)) or np.any(~np.isfinite(word_line)):
        raise ModelError("the waveforms are empty or hold a NaN")
    sign = 1.0 if to_one else -1.0
    if sign * difference[0] >= 0:
        raise ModelError("the cell starts at the new value")

    level = rail / 2
    rises = crossings(time, word_line, level, "rising")
    if rises.size == 0:
        raise ModelError(f"the word line never rises through {level:.3f} V")
    start = rises[0]
    falls = crossings(time, word_line, level, "falling")
    falls = falls[falls > start]
    if falls.size == 0:
        raise ModelError("the word line never falls after its rise")
    width = float(falls[0] - start)

    written = bool(sign * difference[-1] > 0)
    if not written:
        return Pulse(False, math.nan, width)
    flips = crossings(time, difference, 0.0, "rising" if to_one else "falling")
    flips = flips[flips > start]
    if flips.size == 0:
        raise ModelError("the cell holds its new value with no crossing after the word line rose")
    return Pulse(True, float(flips[0] - start), width)


# ------------------------------------------------------------------------------
# Write phases of one sample run
# ------------------------------------------------------------------------------

def phase(time, signals: Sequence, start: float, length: float) -> tuple[np.ndarray, ...]:
    """Time from the phase's start, and each signal, over one write phase of
    a run that holds several."""
    time = np.asarray(time, dtype=float)
    if not length > 0 or time.size < 2 or not time[0] <= start or time[-1] < start + length * (1 - 1e-9):
        raise ModelError(f"the run does not hold the whole phase of {length * 1e9:.4g} ns from {start * 1e9:.4g} ns")
    inside = (time >= start * (1 - 1e-9)) & (time <= (start + length) * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"the phase from {start * 1e9:.4g} ns holds fewer than two points")
    return (time[inside] - start, *(np.asarray(signal, dtype=float)[inside] for signal in signals))


def starts_opposite(q, qb, to_one: bool) -> bool:
    """Whether the cell holds the old value at the phase's first point, so
    that a write to_one (or to zero) can be timed there."""
    difference = float(np.asarray(q, dtype=float)[0] - np.asarray(qb, dtype=float)[0])
    if not math.isfinite(difference):
        raise ModelError("the storage nodes are not finite at the phase's start")
    return difference < 0 if to_one else difference > 0


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@dataclass
class Law:
    """Misses as a count over the samples, and a lognormal law of the others'
    write times (median in s, sigma of the natural log)."""
    samples: int
    misses: int
    median: float
    sigma: float

    @property
    def writers(self) -> int:
        return self.samples - self.misses


def fit(write_times: Sequence[float]) -> Law:
    """Fit of one pulse form and direction; NaN stands for a sample that missed."""
    values = np.asarray(list(write_times), dtype=float)
    if values.size == 0:
        raise ModelError("no samples to fit")
    missed = np.isnan(values)
    writers = values[~missed]
    if np.any(~np.isfinite(writers)) or np.any(writers <= 0):
        raise ModelError("a write time is infinite, zero or negative")
    if writers.size == 0:
        return Law(int(values.size), int(values.size), math.nan, 0.0)
    logs = np.log(writers)
    sigma = float(np.std(logs, ddof=1)) if writers.size > 1 else 0.0
    return Law(int(values.size), int(missed.sum()), float(np.exp(np.mean(logs))), sigma)


def share_error_pp(model_written: int, model_cells: int, sample_written: int, samples: int) -> float:
    """Model's first-pulse share against the samples', in percentage points."""
    if model_cells <= 0 or samples <= 0:
        raise ModelError("a share needs at least one cell and one sample")
    if not 0 <= model_written <= model_cells or not 0 <= sample_written <= samples:
        raise ModelError("more cells written than there were")
    return abs(model_written / model_cells - sample_written / samples) * 100


def error_pct(model: float, macro: float) -> float:
    if not macro > 0 or not math.isfinite(model):
        raise ModelError(f"no error can be taken of {model} against {macro}")
    return abs(model - macro) / macro * 100


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def read_figures(text: str) -> dict[str, float]:
    """Lines 'name = number' of a log; a name given twice is an error."""
    return printed.read_figures(text, error=ModelError)


# ------------------------------------------------------------------------------
# Netlist probes
# ------------------------------------------------------------------------------

def subcircuits(netlist: str) -> dict[str, list[str]]:
    """Body lines of each subcircuit, continuation lines joined, by lower-case
    name. A name defined twice keeps its first body, as ngspice does."""
    joined: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found: dict[str, list[str]] = {}
    name, body = None, []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ModelError(f"subcircuit {words[1]} starts inside {name}")
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if name is None:
                raise ModelError(".ends with no subcircuit open")
            found.setdefault(name, body + [line])
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise ModelError(f"subcircuit {name} has no .ends")
    return found


def instance_model(line: str) -> str:
    """The subcircuit or device name of an X line: its last word before any
    name=value."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


@dataclass
class Signature:
    kind: str
    devices: int
    capacitors: int
    digest: str


def _count(name: str, circuits: dict[str, list[str]], memo: dict[str, tuple[int, int]]) -> tuple[int, int]:
    if name in memo:
        return memo[name]
    devices = capacitors = 0
    for line in circuits[name][1:-1]:
        first = line[0].lower()
        if first == "c":
            capacitors += 1
        elif first == "m":
            devices += 1
        elif first == "x":
            model = instance_model(line)
            if model in circuits:
                more_devices, more_capacitors = _count(model, circuits, memo)
                devices += more_devices
                capacitors += more_capacitors
            elif model == "cparasitic":
                capacitors += 1
            else:
                devices += 1
    memo[name] = (devices, capacitors)
    return memo[name]


def array_signature(netlist: str, name: str = "array") -> Signature:
    """Which array the netlist holds: 'layout' when the array is one flat
    extracted subcircuit, 'schematic' when it is built of subcircuits, with
    its devices, its capacitors (wiring), and a short hash of its text."""
    circuits = subcircuits(netlist)
    if name not in circuits:
        raise ModelError(f"the netlist holds no subcircuit {name}")
    body = circuits[name]
    children = [instance_model(line) for line in body[1:-1] if line[0].lower() == "x"]
    nested = any(child in circuits for child in children)
    devices, capacitors = _count(name, circuits, {})
    if devices == 0:
        raise ModelError(f"subcircuit {name} holds no device")
    digest = hashlib.sha256("\n".join(body).encode()).hexdigest()[:12]
    return Signature("schematic" if nested else "layout", devices, capacitors, digest)


def cell_nodes(netlist: str, row: int, column: int, name: str = "array") -> tuple[str, str]:
    """Storage nodes Q and QB of a cell, as paths below the array instance.

    The extraction keeps the schematic names flattened (xr5_xc1_q); the
    schematic reaches them through its row and cell instances (xr5.xc1.q).
    """
    circuits = subcircuits(netlist)
    if name not in circuits:
        raise ModelError(f"the netlist holds no subcircuit {name}")
    body = circuits[name]
    words = {word.lower() for line in body[1:-1] for word in line.split()}
    flat = (f"xr{row}_xc{column}_q", f"xr{row}_xc{column}_qb")
    if all(node in words for node in flat):
        return flat
    path = [f"xr{row}", f"xc{column}"]
    scope = body
    for instance in path:
        lines = [line for line in scope[1:-1] if line.split()[0].lower() == instance]
        if len(lines) != 1 or instance_model(lines[0]) not in circuits:
            raise ModelError(f"no cell at row {row}, column {column} in subcircuit {name}")
        scope = circuits[instance_model(lines[0])]
    inner = {word.lower() for line in scope[1:-1] for word in line.split()}
    if not {"q", "qb"} <= inner:
        raise ModelError(f"the cell at row {row}, column {column} has no nodes q and qb")
    return f"{path[0]}.{path[1]}.q", f"{path[0]}.{path[1]}.qb"
