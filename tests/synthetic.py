# ------------------------------------------------------------------------------
# synthetic.py  monitor waveforms of an ideal controller
# ------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path
from typing import Sequence

import numpy as np

from sram_measure.transactions import ADDRESS_BITS, COUNT_BITS, DATA_BITS, parse_program

PERIOD = 20e-9
STEP   = 0.1e-9
SETTLE = 0.3e-9
VDD    = 0.9

# WEN edges fall between samples, so their crossings are exact
WEN_RISE  = 2.35e-9
WEN_FALL  = 1.15e-9
KICK_TIME = 0.3e-9


class Run:
    """Monitors of a run of a program, one level per clock interval.

    Level j of a node is what it holds just before rising edge j; edge k rises at
    (k + 0.5) * PERIOD and the monitors move SETTLE after it.
    """

    def __init__(self, program: str, pulses: dict[int, int] | None = None,
                 failing: set[int] | None = None, wrong_reads: set[int] | None = None,
                 address_bits: int = ADDRESS_BITS):
        self.address_bits = address_bits
        self.operations = parse_program(program, words_max=1 << address_bits)
        self.pulses = pulses or {}
        self.failing = failing or set()
        self.wrong_reads = wrong_reads or set()
        self.levels: dict[str, dict[int, int]] = {}
        self.write_edges: list[tuple[int, int]] = []
        self._play()

    def _set(self, node: str, level: int, value: int) -> None:
        self.levels.setdefault(node, {})[level] = value

    def _set_bus(self, prefix: str, width: int, level: int, value: int) -> None:
        for bit in range(width):
            self._set(f"{prefix}{bit}", level, (value >> bit) & 1)

    def _play(self) -> None:
        memory = [0] * (1 << self.address_bits)
        edge, write_number, read_number = 1, 0, 0
        for operation in self.operations:
            if operation.kind == "I":
                edge += operation.cycles
                continue
            self._set("m_req", edge, 1)
            self._set("m_we", edge, int(operation.kind == "W"))
            self._set_bus("m_addr", self.address_bits, edge, operation.address)
            if operation.kind == "R":
                data = memory[operation.address]
                if read_number in self.wrong_reads:
                    data ^= 0b0100
                self._set("m_rvalid", edge + 2, 1)
                self._set_bus("m_rdata", DATA_BITS, edge + 2, data)
                read_number += 1
                edge += 1
                continue
            self._set_bus("m_wdata", DATA_BITS, edge, operation.data)
            count = self.pulses.get(write_number, 1)
            for level in range(edge + 1, edge + count + 1):
                self._set("m_ready", level, 0)
            completion = edge + count + 1
            self._set_bus("m_wcycles", COUNT_BITS, completion + 1, count)
            if write_number in self.failing:
                self._set("m_wfail", completion + 1, 1)
            else:
                memory[operation.address] = operation.data
            self.write_edges.append((edge, completion))
            write_number += 1
            edge = completion
        self.last_edge = edge - 1
        self._set("m_finished", edge + 1, 1)
        self.edge_count = edge + 3

    def edge_time(self, edge: int) -> float:
        return (edge + 0.5) * PERIOD

    def waveforms(self, end: float | None = None, clock: bool = True) -> tuple[np.ndarray, dict]:
        if end is None:
            end = self.edge_count * PERIOD
        time = np.arange(int(round(end / STEP)) + 1) * STEP
        phase = np.mod(time / PERIOD, 1.0)
        signals = {"clk": VDD * (phase >= 0.5) if clock else np.zeros_like(time)}

        moves = np.array([self.edge_time(edge) + SETTLE for edge in range(self.edge_count + 1)])
        level = np.searchsorted(moves, time, side="left")
        nodes = (["m_req", "m_we", "m_ready", "m_rvalid", "m_wfail", "m_finished"]
                 + [f"m_addr{bit}" for bit in range(self.address_bits)]
                 + [f"m_wdata{bit}" for bit in range(DATA_BITS)]
                 + [f"m_rdata{bit}" for bit in range(DATA_BITS)]
                 + [f"m_wcycles{bit}" for bit in range(COUNT_BITS)])
        for node in nodes:
            default = 1 if node == "m_ready" else 0
            per_level = np.full(self.edge_count + 2, default)
            for index, value in self.levels.get(node, {}).items():
                per_level[index] = value
            # a request, rvalid and result are held one cycle only
            signals[node] = VDD * per_level[level].astype(float)
        return time, signals

    def pulse_times(self, write_number: int) -> list[tuple[float, float]]:
        """WEN rise and fall of each pulse of one write, one pulse in each CLK-low phase."""
        start, completion = self.write_edges[write_number]
        return [(self.edge_time(start + pulse) + PERIOD / 2 + WEN_RISE,
                 self.edge_time(start + pulse + 1) + WEN_FALL)
                for pulse in range(completion - start - 1)]

    def wen(self, time: np.ndarray, write_number: int) -> np.ndarray:
        wave = np.zeros_like(time)
        for rise, fall in self.pulse_times(write_number):
            wave[(time >= rise) & (time < fall)] = VDD
        return wave

    def wwl(self, time: np.ndarray, write_number: int, levels: Sequence[float],
            slope: float = 0.0, kick: float = 0.0) -> np.ndarray:
        """WWL of one write while WEN is high, pulse k at levels[k] (the last level repeats).

        Each pulse ramps by `slope` (V/s) from its level, and `kick` is added for
        KICK_TIME after each WEN edge, as the gate-drain coupling of the driver does.
        """
        wave = np.zeros_like(time)
        for pulse, (rise, fall) in enumerate(self.pulse_times(write_number)):
            level = levels[min(pulse, len(levels) - 1)]
            on = (time >= rise) & (time < fall)
            wave[on] = level + slope * (time[on] - rise)
            wave[(time >= rise) & (time < rise + KICK_TIME)] += kick
            after = (time >= fall) & (time < fall + KICK_TIME)
            wave[after] = level + slope * (fall - rise) + kick
        return wave


def write_binary_raw(path: Path, time: np.ndarray, signals: dict[str, np.ndarray]) -> None:
    names = ["time"] + [f"v({node})" for node in signals]
    header = [
        "Title: synthetic monitors",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {time.size}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    table = np.column_stack([time] + list(signals.values())).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\n").encode("ascii") + table.tobytes())
