# ------------------------------------------------------------------------------
# transactions.py  controller transactions checked against a shadow memory
# ------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from .waves import WaveError, bus_at, crossings, levels_at, window_mean

ADDRESS_BITS      = 6
BANK_ADDRESS_BITS = 8
DATA_BITS         = 4
COUNT_BITS   = 3
WORDS        = 1 << ADDRESS_BITS

# monitors change about 0.3 ns after the rising edge. The results are
# registered and hold for the cycle, so they are read 5 ns after it, late
# enough for a controller whose edges sit at the slow corner's 2.4 ns bound.
SAMPLE_BEFORE = 1e-9
SAMPLE_AFTER  = 5e-9

# a write that raised wfail counts as the longest
FAILED_WRITE_CYCLES = 5
MAX_PULSES          = 5


class ProgramError(ValueError):
    pass


class TransactionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Program
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Operation:
    kind: str
    address: int | None = None
    data: int | None = None
    cycles: int | None = None


def parse_program(text: str, source: str = "program", words_max: int = WORDS) -> list[Operation]:
    operations = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"
        kind = words[0].upper()
        if kind == "W" and len(words) == 3:
            operations.append(Operation("W", _hex(words[1], words_max, where), _hex(words[2], 1 << DATA_BITS, where)))
        elif kind == "R" and len(words) == 2:
            operations.append(Operation("R", _hex(words[1], words_max, where)))
        elif kind == "I" and len(words) == 2:
            try:
                cycles = int(words[1], 10)
            except ValueError:
                raise ProgramError(f"{where}: idle cycles '{words[1]}' is not a decimal count") from None
            if cycles < 1:
                raise ProgramError(f"{where}: idle cycles must be at least 1")
            operations.append(Operation("I", cycles=cycles))
        else:
            raise ProgramError(f"{where}: cannot read '{line.strip()}'")
    return operations


def read_program(path: str | Path, words_max: int = WORDS) -> list[Operation]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ProgramError(f"{path}: cannot read program ({error.strerror})") from None
    operations = parse_program(text, str(path), words_max)
    if count_operations(operations) == 0:
        raise ProgramError(f"{path}: program holds no read or write")
    return operations


def count_operations(operations: Sequence[Operation]) -> int:
    return sum(operation.kind in ("W", "R") for operation in operations)


def _hex(word: str, limit: int, where: str) -> int:
    try:
        value = int(word, 16)
    except ValueError:
        raise ProgramError(f"{where}: '{word}' is not hexadecimal") from None
    if not 0 <= value < limit:
        raise ProgramError(f"{where}: {word} is out of range (below {limit:#x})")
    return value


# ------------------------------------------------------------------------------
# Monitor samples at each rising CLK edge
# ------------------------------------------------------------------------------

@dataclass
class Samples:
    edges: np.ndarray
    complete: np.ndarray
    request: np.ndarray
    write_enable: np.ndarray
    address: np.ndarray
    write_data: np.ndarray
    ready: np.ndarray
    read_valid: np.ndarray
    read_data: np.ndarray
    write_fail: np.ndarray
    write_count: np.ndarray
    finished: bool
    address_bits: int = ADDRESS_BITS


def signal(signals: Mapping[str, np.ndarray], node: str) -> np.ndarray:
    for name in (node, f"v({node})"):
        if name in signals:
            return np.asarray(signals[name], dtype=float)
    raise TransactionError(f"monitor '{node}' is not in the waveforms")


def sample_monitors(time, signals: Mapping[str, np.ndarray], vdd: float | None = None,
                    address_bits: int = ADDRESS_BITS) -> Samples:
    time = np.asarray(time, dtype=float)
    clock = signal(signals, "clk")
    if vdd is None:
        vdd = float(np.max(clock))
    threshold = vdd / 2

    edges = crossings(time, clock, threshold, "rising")
    if edges.size == 0:
        raise TransactionError("no rising CLK edge in the run")

    # before an edge, the values the controller sees there
    before = np.maximum(edges - SAMPLE_BEFORE, time[0])
    # after an edge, settled outputs; edges too near the end have none
    complete = edges + SAMPLE_AFTER <= time[-1]
    after = np.where(complete, edges + SAMPLE_AFTER, time[-1])

    def level(node, times):
        return levels_at(time, signal(signals, node), times, threshold)

    def bus(prefix, width, times):
        return bus_at(time, [signal(signals, f"{prefix}{bit}") for bit in range(width)], times, threshold)

    return Samples(
        edges=edges,
        complete=complete,
        request=level("m_req", before),
        write_enable=level("m_we", before),
        address=bus("m_addr", address_bits, before),
        write_data=bus("m_wdata", DATA_BITS, before),
        ready=level("m_ready", before),
        read_valid=level("m_rvalid", after),
        read_data=bus("m_rdata", DATA_BITS, after),
        write_fail=level("m_wfail", after),
        write_count=bus("m_wcycles", COUNT_BITS, after),
        finished=crossings(time, signal(signals, "m_finished"), threshold, "rising").size > 0,
        address_bits=address_bits,
    )


# ------------------------------------------------------------------------------
# Transactions
# ------------------------------------------------------------------------------

@dataclass
class Write:
    edge: int
    address: int
    data: int
    completion: int | None = None
    pulses: int | None = None
    failed: bool = False

    @property
    def clock_cycles(self) -> int | None:
        return None if self.completion is None else self.completion - self.edge


@dataclass
class Read:
    edge: int
    address: int
    data: int | None = None
    expected: int | None = None
    known: bool = True


@dataclass
class Result:
    writes: list[Write] = field(default_factory=list)
    reads: list[Read] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    checked_reads: int = 0
    unchecked_reads: int = 0
    finished: bool = False

    @property
    def errors(self) -> int:
        return len(self.problems)

    @property
    def max_write_cycles(self) -> int:
        done = [FAILED_WRITE_CYCLES if write.failed else write.pulses
                for write in self.writes if write.completion is not None]
        return max(done, default=0)

    @property
    def cycles_per_write(self) -> float | None:
        done = [write.clock_cycles for write in self.writes if write.completion is not None]
        return float(np.mean(done)) if done else None

    def figures(self) -> dict[str, float]:
        figures = {
            "errors":           self.errors,
            "checked_reads":    self.checked_reads,
            "unchecked_reads":  self.unchecked_reads,
            "writes":           len(self.writes),
            "max_write_cycles": self.max_write_cycles,
        }
        if self.cycles_per_write is not None:
            figures["cycles_per_write"] = self.cycles_per_write
        figures["finished"] = int(self.finished)
        return figures


def check_transactions(time, signals: Mapping[str, np.ndarray], expected_operations: int,
                       vdd: float | None = None, address_bits: int = ADDRESS_BITS) -> Result:
    samples = sample_monitors(time, signals, vdd, address_bits)
    result = replay(samples)
    issued = len(result.writes) + len(result.reads)
    if issued < expected_operations:
        raise TransactionError(
            f"the run issued {issued} operations, the program has {expected_operations} "
            f"({samples.edges.size} clock edges seen)")
    return result


def replay(samples: Samples) -> Result:
    result = Result(finished=samples.finished)
    shadow = np.zeros(1 << samples.address_bits, dtype=np.int64)
    known = np.ones(1 << samples.address_bits, dtype=bool)
    edge_count = samples.edges.size

    # a write holds ready low until it completes, so no later request can pass it
    taken = np.flatnonzero(samples.request & samples.ready)
    for edge in taken:
        address = int(samples.address[edge])
        at = f"edge {edge} ({samples.edges[edge] * 1e9:.1f} ns)"

        if samples.write_enable[edge]:
            write = Write(edge, address, int(samples.write_data[edge]))
            result.writes.append(write)
            later = np.flatnonzero(samples.ready[edge + 1:])
            completion = edge + 1 + int(later[0]) if later.size else None
            if completion is None or not samples.complete[completion]:
                result.problems.append(f"write to {address:#04x} at {at} never completed")
                known[address] = False
                continue
            write.completion = completion
            write.pulses = int(samples.write_count[completion])
            write.failed = bool(samples.write_fail[completion])
            if write.failed:
                result.problems.append(f"write to {address:#04x} at {at} raised wfail")
                known[address] = False
            elif not 1 <= write.pulses <= MAX_PULSES:
                result.problems.append(f"write to {address:#04x} at {at} reports {write.pulses} cycles")
                known[address] = False
            else:
                shadow[address] = write.data
                known[address] = True
            continue

        read = Read(edge, address, known=bool(known[address]))
        result.reads.append(read)
        returned = edge + 1
        if returned >= edge_count or not samples.complete[returned]:
            result.problems.append(f"read of {address:#04x} at {at} never completed")
        elif not samples.read_valid[returned]:
            result.problems.append(f"read of {address:#04x} at {at} returned without rvalid")
        elif not read.known:
            read.data = int(samples.read_data[returned])
            result.unchecked_reads += 1
        else:
            read.data = int(samples.read_data[returned])
            read.expected = int(shadow[address])
            result.checked_reads += 1
            if read.data != read.expected:
                result.problems.append(
                    f"read of {address:#04x} at {at} gave {read.data:#x}, expected {read.expected:#x}")
    return result


# ------------------------------------------------------------------------------
# Retried write
# ------------------------------------------------------------------------------

# The plateau is averaged from PLATEAU_AFTER_WEN after WEN rise to
# PLATEAU_BEFORE_CLOCK before the next CLK rise. Both ends keep clear of the
# gate-drain kicks of about 20 mV that the word line takes as WEN switches,
# which a peak would read in place of the VDD level.
PLATEAU_AFTER_WEN    = 3e-9
PLATEAU_BEFORE_CLOCK = 1e-9


@dataclass
class Retry:
    write_cycles: int
    wwl_plateau_v: float
    pulses_seen: int
    window: tuple[float, float]


def measure_retry(time, signals: Mapping[str, np.ndarray], write_index: int, wwl_nodes: Sequence[str],
                  vdd: float | None = None, wen_node: str = "xdut.wen",
                  address_bits: int = ADDRESS_BITS) -> Retry:
    """Pulse count and WWL plateau of the second pulse of write `write_index` (0 is the first)."""
    if not wwl_nodes:
        raise TransactionError("no WWL node given")
    time = np.asarray(time, dtype=float)
    samples = sample_monitors(time, signals, vdd, address_bits)
    result = replay(samples)
    if not 0 <= write_index < len(result.writes):
        raise TransactionError(f"write {write_index} asked for, the run issued {len(result.writes)} writes")
    write = result.writes[write_index]
    if write.completion is None:
        raise TransactionError(f"write {write_index} never completed")

    envelope = np.max([signal(signals, node) for node in wwl_nodes], axis=0)
    wen = signal(signals, wen_node)
    threshold = (float(np.max(signal(signals, "clk"))) if vdd is None else vdd) / 2
    start, end = samples.edges[write.edge], samples.edges[write.completion]
    pulses = crossings(time, envelope, threshold, "rising")
    pulses_seen = int(np.count_nonzero((pulses >= start) & (pulses <= end)))

    # second pulse, from the WEN rise in write cycle 2
    if write.edge + 2 >= samples.edges.size:
        raise TransactionError(f"write {write_index} has no complete second cycle in the run")
    cycle = samples.edges[write.edge + 1], samples.edges[write.edge + 2]
    rises = crossings(time, wen, threshold, "rising")
    rises = rises[(rises > cycle[0]) & (rises < cycle[1])]
    if rises.size == 0:
        raise TransactionError(
            f"WEN does not rise in the second cycle of write {write_index} "
            f"({cycle[0] * 1e9:.2f} to {cycle[1] * 1e9:.2f} ns), so there is no second pulse")
    rise = rises[0]
    window = (rise + PLATEAU_AFTER_WEN, cycle[1] - PLATEAU_BEFORE_CLOCK)
    if window[1] <= window[0]:
        raise TransactionError(
            f"plateau window of write {write_index} is empty: WEN rises at {rise * 1e9:.2f} ns, "
            f"CLK at {cycle[1] * 1e9:.2f} ns")
    falls = crossings(time, wen, threshold, "falling")
    early = falls[(falls > rise) & (falls <= window[1])]
    if early.size:
        raise TransactionError(
            f"WEN falls at {early[0] * 1e9:.2f} ns, inside the plateau window of write {write_index} "
            f"({window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns)")
    try:
        plateau = window_mean(time, envelope, *window)
    except WaveError as error:
        raise TransactionError(f"plateau of write {write_index}: {error}") from None
    return Retry(write.pulses, plateau, pulses_seen, (float(window[0]), float(window[1])))
