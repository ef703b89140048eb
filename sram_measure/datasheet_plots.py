# ------------------------------------------------------------------------------
# datasheet_plots.py  timing diagrams and plots of the datasheet
# ------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy as np                 # noqa: E402

# Fixed size, resolution and metadata, so a rebuild gives the same bytes
DPI = 100
METADATA = {"Software": None, "Comment": "made by python3 -m sram_measure.datasheet"}
SLOPE = 0.3
HEIGHT = 0.6
PITCH = 1.5
INK = "#202020"
FILL = "#d8d8d8"
CORNER_COLOURS = ["#3a6ea5", "#c0504d", "#9bbb59", "#8064a2", "#f79646"]


def _start(width: float, height: float):
    plt.rcdefaults()
    plt.rcParams.update({"font.size": 8, "font.family": "DejaVu Sans", "axes.linewidth": 0.6,
                         "path.simplify": False})
    return plt.figure(figsize=(width, height), dpi=DPI)


def _save(figure, path: Path) -> None:
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)


# ==============================================================================
# Timing diagrams
# ==============================================================================

class Diagram:
    def __init__(self, figure, names: list[str], start: float, end: float):
        self.axes = figure.add_axes((0.13, 0.04, 0.85, 0.86))
        self.names = names
        self.start, self.end = start, end
        self.axes.set_xlim(start, end)
        self.axes.set_ylim(-PITCH * (len(names) - 1) - 0.3, HEIGHT + 1.0)
        self.axes.axis("off")
        for index, name in enumerate(names):
            self.axes.text(start - 0.5, self.base(name) + HEIGHT / 2, name, ha="right", va="center")
        self.top = HEIGHT + 0.6

    def base(self, name: str) -> float:
        return -PITCH * self.names.index(name)

    def guides(self, times: list[float]) -> None:
        for time in times:
            self.axes.axvline(time, color="#b0b0b0", linewidth=0.5, linestyle=":", zorder=0)

    def logic(self, name: str, edges: list[tuple[float, float]]) -> None:
        """edges: (time, level) from the start, level 0 to 1 of the full swing."""
        y = self.base(name)
        times, levels = [self.start], [edges[0][1]]
        for time, level in edges[1:]:
            times += [time, time + SLOPE]
            levels += [levels[-1], level]
        times.append(self.end)
        levels.append(levels[-1])
        self.axes.plot(times, [y + HEIGHT * level for level in levels], color=INK, linewidth=1.0)

    def bus(self, name: str, segments: list[tuple[float, str]]) -> None:
        """segments: (start time, text); a text of 'X' is drawn as unknown."""
        y = self.base(name)
        bounds = [time for time, _ in segments[1:]] + [self.end]
        for index, ((begin, text), finish) in enumerate(zip(segments, bounds)):
            left = begin if index == 0 else begin + SLOPE / 2
            right = finish if finish == self.end else finish - SLOPE / 2
            xs = [begin, left, right, finish, right, left, begin]
            ys = [y + HEIGHT / 2, y + HEIGHT, y + HEIGHT, y + HEIGHT / 2, y, y, y + HEIGHT / 2]
            if index == 0:
                xs, ys = [begin, right, finish, right, begin], [y + HEIGHT, y + HEIGHT, y + HEIGHT / 2, y, y]
            if finish == self.end:
                xs = [min(x, self.end) for x in xs]
            self.axes.fill(xs, ys, color=FILL if text == "X" else "white", zorder=1)
            self.axes.plot(xs, ys, color=INK, linewidth=1.0, zorder=2)
            if text and text != "X":
                self.axes.text((begin + finish) / 2, y + HEIGHT / 2, text, ha="center", va="center",
                               zorder=3)

    def span(self, name: str, begin: float, finish: float, label: str) -> None:
        y = self.base(name) + HEIGHT + 0.35
        self.axes.annotate("", xy=(finish, y), xytext=(begin, y),
                           arrowprops={"arrowstyle": "<->", "linewidth": 0.7, "shrinkA": 0, "shrinkB": 0})
        self.axes.text(finish + 0.4, y, label, ha="left", va="center")

    def note(self, name: str, time: float, text: str) -> None:
        y = self.base(name)
        self.axes.plot([time, time], [y + HEIGHT, y + HEIGHT + 0.35], color=INK, linewidth=0.5)
        self.axes.text(time + 0.3, y + HEIGHT + 0.35, text, ha="left", va="center", fontsize=7)


def clock(period: float, cycles: int, start: float) -> list[tuple[float, float]]:
    edges = [(start, 0.0)]
    for cycle in range(cycles):
        edges += [(cycle * period, 1.0), (cycle * period + period / 2, 0.0)]
    return edges + [(cycles * period, 1.0)]


def timing_read(edges: dict[str, float], path: Path) -> None:
    period, t_in, t_re, t_acc = edges["t_CYC"], edges["t_IN"], edges["t_RE"], edges["t_ACC"]
    half, start, end = period / 2, -2.0, 2 * period + 2.0
    figure = _start(9.0, 4.0)
    names = ["CLK", "ROW, WSEL", "RD", "WR, FIRST", "PRE_B", "RE, RWL", "DOUT"]
    diagram = Diagram(figure, names, start, end)
    diagram.guides([0.0, half, period, period + half, 2 * period])

    diagram.logic("CLK", clock(period, 2, start))
    diagram.bus("ROW, WSEL", [(start, "X"), (t_in, "row r, word w"), (period + t_in, "X")])
    diagram.logic("RD", [(start, 0.0), (t_in, 1.0), (period + t_in, 0.0)])
    diagram.logic("WR, FIRST", [(start, 0.0)])
    diagram.logic("PRE_B", [(start, 1.0), (t_in, 0.0), (t_re, 1.0)])
    diagram.logic("RE, RWL", [(start, 0.0), (t_re, 1.0), (half, 0.0)])
    diagram.bus("DOUT", [(start, "previous"), (t_re + t_acc, "word w of row r")])

    diagram.axes.text(half, diagram.top, "read, RD WR FIRST = 1 0 0", ha="center")
    diagram.axes.text(period + half, diagram.top, "no access, RD = 0", ha="center")
    diagram.span("ROW, WSEL", 0.0, t_in, "t_IN")
    diagram.span("RE, RWL", 0.0, t_re, "t_RE")
    diagram.span("DOUT", t_re, t_re + t_acc, "t_ACC")
    diagram.note("DOUT", half, "latched at CLK fall")
    diagram.note("DOUT", period, "sampled at CLK rise, held until RE rises")
    _save(figure, path)


def timing_write(edges: dict[str, float], path: Path, low_fraction: float) -> None:
    period, t_in, t_re, t_acc = edges["t_CYC"], edges["t_IN"], edges["t_RE"], edges["t_ACC"]
    t_short, t_full = edges["t_SHORT"], edges["t_FULL"]
    half, start, end = period / 2, -2.0, 4 * period + 2.0
    wen = period - t_full
    figure = _start(9.0, 4.6)
    names = ["CLK", "ROW, WSEL, DIN", "RD", "WR", "FIRST", "RE, RWL", "WWL of row r", "DONE"]
    diagram = Diagram(figure, names, start, end)
    diagram.guides([cycle * half for cycle in range(9)])

    diagram.logic("CLK", clock(period, 4, start))
    diagram.bus("ROW, WSEL, DIN", [(start, "X"), (t_in, "row r, word w, data d"), (3 * period + t_in, "X")])
    diagram.logic("RD", [(start, 0.0), (t_in, 1.0), (3 * period + t_in, 0.0)])
    diagram.logic("WR", [(start, 0.0), (t_in, 1.0), (3 * period + t_in, 0.0)])
    diagram.logic("FIRST", [(start, 0.0), (t_in, 1.0), (period + t_in, 0.0)])
    diagram.logic("RE, RWL", [(start, 0.0)] + [edge for cycle in range(3) for edge in
                                               ((cycle * period + t_re, 1.0), (cycle * period + half, 0.0))])
    diagram.logic("WWL of row r", [(start, 0.0), (wen, low_fraction), (wen + t_short, 0.0),
                          (period + wen, 1.0), (2 * period, 0.0)])
    diagram.bus("DONE", [(start, "X"), (t_re + t_acc, "0"), (2 * period + t_re + t_acc, "1")])

    for cycle, text in enumerate(["write cycle 1, RD WR FIRST = 1 1 1", "write cycle 2, 1 1 0",
                                  "confirming read, 1 1 0", "no access"]):
        diagram.axes.text(cycle * period + half, diagram.top, text, ha="center")
    diagram.span("RE, RWL", 0.0, t_re, "t_RE")
    diagram.span("WWL of row r", wen, wen + t_short, "t_SHORT at VWWL_LOW")
    diagram.span("WWL of row r", period + wen, 2 * period, "t_FULL at VDD")
    diagram.note("DONE", period + half, "latched 0")
    diagram.note("DONE", 2 * period, "sampled 0, retry")
    diagram.note("DONE", 2 * period + half, "latched 1")
    diagram.note("DONE", 3 * period, "sampled 1, 2 pulses")
    _save(figure, path)


# ==============================================================================
# Write time and write-cycle histograms
# ==============================================================================

def write_time(table, series: list[tuple[str, dict[str, float], str, str]], corners: list[str],
               path: Path) -> None:
    shown = [corner for corner in corners if corner in table.t_short_ns]
    positions = np.arange(len(shown))
    figure = _start(6.0, 3.6)
    axes = figure.add_axes((0.1, 0.3, 0.86, 0.66))
    short = [table.t_short_ns[corner] for corner in shown]
    first = [table.first_cycle_ns[corner] for corner in shown]
    axes.bar(positions - 0.18, short, width=0.36, color="#c6d9ec", edgecolor=INK, linewidth=0.5,
             label="t_SHORT")
    axes.bar(positions + 0.18, first, width=0.36, color="#3a6ea5", edgecolor=INK, linewidth=0.5,
             label="first-cycle write time, nominal cell")
    axes.hlines([value / 2 for value in short], positions - 0.36, positions + 0.36, colors=INK,
                linestyles="--", linewidth=0.8, label="half of t_SHORT")
    for index, (name, points, _, _) in enumerate(series):
        xs = [shown.index(corner) + 0.18 for corner in points if corner in shown]
        ys = [points[corner] for corner in points if corner in shown]
        axes.plot(xs, ys, linestyle="none", marker="os^dv"[index % 5], color=CORNER_COLOURS[(index + 4) % 5],
                  markeredgecolor=INK, markeredgewidth=0.5, label=f"{name} (model)")
    axes.set_xticks(positions, shown)
    axes.set_ylabel("ns")
    axes.set_ylim(0, max(short) * 1.15)
    axes.grid(axis="y", linewidth=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=2, frameon=False)
    _save(figure, path)


def histograms(counts: dict[tuple[str, str, int], int], corners: list[str], path: Path) -> None:
    workloads = [workload for workload in ("random", "march")
                 if any(key[1] == workload for key in counts)]
    shown = [corner for corner in corners if any(key[0] == corner for key in counts)]
    figure = _start(8.0, 3.2)
    width = 0.8 / max(len(shown), 1)
    for panel, workload in enumerate(workloads):
        axes = figure.add_axes((0.08 + panel * 0.46, 0.15, 0.38, 0.72))
        for index, corner in enumerate(shown):
            heights = [counts.get((corner, workload, cycles), 0) for cycles in range(1, 6)]
            axes.bar(np.arange(1, 6) - 0.4 + width * (index + 0.5), heights, width=width,
                     color=CORNER_COLOURS[index % 5], label=corner)
        axes.set_yscale("log")
        axes.set_ylim(0.5, None)
        axes.set_xticks(range(1, 6))
        axes.set_xlabel("write cycles (5: failed after four pulses)")
        axes.set_title(f"{workload} writes" if workload == "random" else "march", fontsize=8)
        axes.grid(axis="y", linewidth=0.3)
        if panel == 0:
            axes.set_ylabel("writes")
            axes.legend(frameon=False, fontsize=7)
    _save(figure, path)
