# ------------------------------------------------------------------------------
# cost.py  time points and CPU time of each bench of a signoff run
# ------------------------------------------------------------------------------
"""Sum ngspice's own accounting over the run folders of one signoff output.

A signoff output folder holds spec/BENCH/RUN/run.log, one run a corner or a
sample. Each deck ends its analysis with `rusage time tranpoints`, so every
finished run log gives its accepted time points and its analysis CPU time.
A run log without them is reported by name and makes the exit code 1, since
a run that stopped has no cost to add.

The rows' runs, command benches included, are also laid again on fewer
cores in the order in which they started, each taking the wall time it took
here, to estimate the rows' wall time on a smaller machine.

    python3 -m sram_measure.cost build/signoff/sram256
"""
from __future__ import annotations

import heapq
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .post import accounting


@dataclass
class BenchCost:
    runs: int = 0
    points: float = 0.0
    seconds: float = 0.0
    longest: float = 0.0
    unread: list[str] = field(default_factory=list)


def bench_costs(output: Path) -> dict[str, BenchCost]:
    spec = output / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} does not exist: no signoff run left its benches there")
    costs: dict[str, BenchCost] = {}
    for log in sorted(spec.glob("*/*/run.log")):
        cost = costs.setdefault(log.parent.parent.name, BenchCost())
        cost.runs += 1
        figures = accounting(log)
        if "points" not in figures or "analysis_seconds" not in figures:
            cost.unread.append(log.parent.name)
            continue
        cost.points += figures["points"]
        cost.seconds += figures["analysis_seconds"]
        cost.longest = max(cost.longest, figures["analysis_seconds"])
    if not costs:
        raise FileNotFoundError(f"{spec} holds no run log")
    return costs


def table(costs: dict[str, BenchCost]) -> str:
    lines = ["| bench | runs | time points | analysis CPU, core-minutes | longest run, s |",
             "|---|---:|---:|---:|---:|"]
    for name, cost in sorted(costs.items(), key=lambda item: -item[1].seconds):
        lines.append(f"| {name} | {cost.runs} | {cost.points:,.0f} | {cost.seconds / 60:.1f} | "
                     f"{cost.longest:,.0f} |")
    total = sum(cost.seconds for cost in costs.values())
    lines.append(f"| all | {sum(cost.runs for cost in costs.values())} | "
                 f"{sum(cost.points for cost in costs.values()):,.0f} | {total / 60:.1f} | |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Wall time on fewer cores
# ------------------------------------------------------------------------------

def run_spans(output: Path) -> list[tuple[float, float]]:
    """(start, wall seconds) of every finished run, deck or command, from its command file and its log."""
    spans = []
    logs = [*(output / "spec").glob("*/*/run.log"), *(output / "spec").glob("*/*/command.log")]
    for log in sorted(logs):
        command = log.with_name(log.name + ".cmd")
        if not command.is_file():
            raise FileNotFoundError(f"{command} does not exist, so the run's start is not known")
        start = command.stat().st_mtime
        spans.append((start, log.stat().st_mtime - start))
    if not spans:
        raise FileNotFoundError(f"{output / 'spec'} holds no run log")
    return sorted(spans)


def wall_time(durations: list[float], cores: int) -> float:
    """Finish of runs started in the given order, each on the first core free."""
    if cores < 1:
        raise ValueError("at least one core is needed")
    free = [0.0] * cores
    for duration in durations:
        if not duration >= 0:
            raise ValueError(f"a run cannot take {duration} s")
        heapq.heapreplace(free, free[0] + duration)
    return max(free)


def estimate(output: Path, counts: tuple[int, ...] = (2, 4, 8)) -> str:
    durations = [seconds for _, seconds in run_spans(output)]
    lines = ["| cores | rows' wall time, min |", "|---:|---:|"]
    lines += [f"| {cores} | {wall_time(durations, cores) / 60:.0f} |" for cores in counts]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m sram_measure.cost SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        costs = bench_costs(Path(argv[0]))
    except FileNotFoundError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(table(costs))
    unread = [f"{name}/{run}" for name, cost in costs.items() for run in cost.unread]
    for run in unread:
        print(f"cost: {run} has no accounting in its run log", file=sys.stderr)
    try:
        print(estimate(Path(argv[0])))
    except (FileNotFoundError, ValueError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
