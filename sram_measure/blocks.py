# ------------------------------------------------------------------------------
# blocks.py  figures of the read, write and half-select benches
# ------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

from .waves import WaveError, crossings, values_at
from .worst import largest, smallest


class BlockError(ValueError):
    pass


def supply(signals: Mapping[str, np.ndarray], clock: str = "v(clk)") -> float:
    vdd = float(np.max(signals[clock]))
    if not vdd > 0.3:
        raise BlockError(f"{clock} never rises above 0.3 V, so the bench has no clock")
    return vdd


# ------------------------------------------------------------------------------
# Read access
# ------------------------------------------------------------------------------

def read_access(time, signals: Mapping[str, np.ndarray], word_line: str, outputs: Mapping[str, str],
                vdd: float, number: int = 1) -> tuple[str, float, dict[str, float]]:
    """Worst delay from rise `number` of the word line to the next rise of each sense output."""
    rises = crossings(time, signals[word_line], vdd / 2, "rising")
    if rises.size < number:
        raise BlockError(f"{word_line} rises {rises.size} times, rise {number} was asked for")
    origin = rises[number - 1]
    delays = {}
    for name, node in outputs.items():
        later = crossings(time, signals[node], vdd / 2, "rising")
        later = later[later >= origin]
        if later.size == 0:
            raise BlockError(f"{node} never rises after {word_line} rise {number}")
        delays[name] = float(later[0] - origin)
    name, worst = largest(delays)
    return name, worst, delays


# ------------------------------------------------------------------------------
# Input window against RE
# ------------------------------------------------------------------------------

@dataclass
class InputMargin:
    margin: float
    re_delay: float
    pin: str
    arrival: float


def input_margin(time, clock, read_enable, pins: Mapping[str, np.ndarray], vdd: float) -> InputMargin:
    """Least time from the last input edge after a CLK rise to the RE rise of that cycle.

    Also gives the least delay from CLK rise to RE rise, which is how long DOUT
    and DONE hold their old values, the pin of the least margin, and the
    latest input edge after its CLK rise.
    """
    clock_rises = crossings(time, clock, vdd / 2, "rising")
    enable_rises = crossings(time, read_enable, vdd / 2, "rising")
    margins, delays, arrivals = {}, {}, {}
    ends = np.append(clock_rises[1:], np.inf)
    for number, (start, end) in enumerate(zip(clock_rises, ends)):
        # a cycle with RD low has no RE rise of its own
        later = enable_rises[(enable_rises >= start) & (enable_rises < end)]
        if later.size == 0:
            continue
        enable = later[0]
        delays[f"cycle{number}"] = enable - start
        for name, signal in pins.items():
            edges = crossings(time, signal, vdd / 2)
            edges = edges[(edges >= start) & (edges < enable)]
            if edges.size:
                margins[f"{name} cycle{number}"] = enable - edges[-1]
                arrivals[f"{name} cycle{number}"] = edges[-1] - start
    if not delays:
        raise BlockError("RE never rises after a CLK rise")
    if not margins:
        raise BlockError("no input pin changes between a CLK rise and its RE rise")
    pin, margin = smallest(margins)
    _, re_delay = smallest(delays)
    _, arrival = largest(arrivals)
    return InputMargin(margin, re_delay, pin.split()[0], arrival)


# ------------------------------------------------------------------------------
# Output edges after CLK rise
# ------------------------------------------------------------------------------

@dataclass
class OutputTiming:
    settled: float
    settled_pin: str
    hold: float
    hold_pin: str


def output_timing(time, clock, outputs: Mapping[str, np.ndarray], vdd: float) -> OutputTiming:
    """Latest and earliest output edge after a CLK rise, up to the CLK fall that closes the latches.

    The latest edge over every cycle is the clock-to-output delay, and the
    earliest is how long the outputs keep the last cycle's values.
    """
    if not outputs:
        raise BlockError("no output was given")
    for name, signal in {"clock": clock, **outputs}.items():
        if not np.all(np.isfinite(np.asarray(signal, dtype=float))):
            raise BlockError(f"{name} is not finite at every sample")
    rises = crossings(time, clock, vdd / 2, "rising")
    falls = crossings(time, clock, vdd / 2, "falling")
    if rises.size == 0:
        raise BlockError("the clock never rises")

    first, last = {}, {}
    for name, signal in outputs.items():
        edges = crossings(time, signal, vdd / 2)
        for number, start in enumerate(rises):
            later = falls[falls > start]
            end = later[0] if later.size else np.inf
            inside = edges[(edges > start) & (edges < end)]
            if inside.size:
                first[f"{name} cycle{number}"] = float(inside[0] - start)
                last[f"{name} cycle{number}"] = float(inside[-1] - start)
    if not first:
        raise BlockError("no output moves between a CLK rise and the next CLK fall")
    settled_pin, settled = largest(last)
    hold_pin, hold = smallest(first)
    return OutputTiming(settled, settled_pin.split()[0], hold, hold_pin.split()[0])


# ------------------------------------------------------------------------------
# Write cycles of one cell
# ------------------------------------------------------------------------------

@dataclass
class Write:
    pulses: int
    write_time: float


def write_cycles(time, q, qb, word_line, first_edge: float, period: float, pulses: int,
                 to_one: bool, vdd: float) -> Write:
    """Pulses a cell took to reach its new value, and its write time in that pulse.

    Pulse k (from 1) is in the write phase of the cycle that starts at
    first_edge + (k - 1) * period. The cell counts as written by pulse k when
    its storage nodes hold the new value just before the next rising edge.
    pulses + 1 means never written.
    """
    difference = np.asarray(q) - np.asarray(qb)
    sign = 1.0 if to_one else -1.0
    for k in range(1, pulses + 1):
        start = first_edge + (k - 1) * period
        end = start + period - 0.2e-9
        if sign * values_at(time, difference, end)[0] <= 0:
            continue
        rises = crossings(time, word_line, vdd / 4, "rising")
        rises = rises[(rises > start + period / 2 - 1e-9) & (rises < end)]
        flips = crossings(time, difference, 0.0, "rising" if to_one else "falling")
        if rises.size == 0:
            raise BlockError(f"the cell changed in cycle {k} with no word-line pulse")
        flips = flips[(flips > rises[0]) & (flips < end)]
        if flips.size == 0:
            raise BlockError(f"the cell holds its new value after pulse {k} with no crossing in it")
        return Write(k, float(flips[0] - rises[0]))
    return Write(pulses + 1, float("nan"))


def pulse_width(time, signal, start: float, end: float, vdd: float) -> float:
    rises = crossings(time, signal, vdd / 2, "rising")
    falls = crossings(time, signal, vdd / 2, "falling")
    rises = rises[(rises > start) & (rises < end)]
    if rises.size == 0:
        raise BlockError("no pulse in the window")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BlockError("the pulse never ends")
    return float(falls[0] - rises[0])


# ------------------------------------------------------------------------------
# Half-selected cells
# ------------------------------------------------------------------------------

def halfselect(time, cells: Mapping[str, tuple[np.ndarray, np.ndarray]], check_times: Sequence[float],
               window: tuple[float, float]) -> tuple[int, str, float]:
    """Cells that flip, and the smallest storage-node difference in the window.

    Each cell's starting value is read at the first sample. A flip is a check
    time at which the sign of Q - QB differs from the start.
    """
    if not cells:
        raise BlockError("no half-selected cells to watch")
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise BlockError("the window holds no sample")
    flips, margins = 0, {}
    for name, (q, qb) in cells.items():
        difference = np.asarray(q) - np.asarray(qb)
        start = np.sign(difference[0])
        if start == 0:
            raise BlockError(f"{name} starts with equal storage nodes")
        held = start * values_at(time, difference, check_times)
        flips += int(np.any(held <= 0))
        margins[name] = float(np.min(start * difference[inside]))
    name, margin = smallest(margins)
    return flips, name, margin
