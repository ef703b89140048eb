# ------------------------------------------------------------------------------
# waves.py  crossings, samples and bus values of waveforms
# ------------------------------------------------------------------------------
from __future__ import annotations

from typing import Sequence

import numpy as np

DIRECTIONS = ("rising", "falling", "either")


class WaveError(ValueError):
    pass


def crossings(time, values, threshold: float, direction: str = "either") -> np.ndarray:
    if direction not in DIRECTIONS:
        raise WaveError(f"direction must be one of {', '.join(DIRECTIONS)}, not '{direction}'")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise WaveError(f"time has {time.size} points, the signal {values.size}")

    # a sample exactly at the threshold counts as low, so a touch is no crossing
    high = values > threshold
    change = np.flatnonzero(high[1:] != high[:-1])
    if direction == "rising":
        change = change[high[change + 1]]
    elif direction == "falling":
        change = change[~high[change + 1]]

    before, after = change, change + 1
    fraction = (threshold - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])


def values_at(time, values, at_times) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    at_times = np.atleast_1d(np.asarray(at_times, dtype=float))
    outside = (at_times < time[0]) | (at_times > time[-1])
    if np.any(outside):
        raise WaveError(
            f"sample time {at_times[outside][0]:.6g} s lies outside the run "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(at_times, time, np.asarray(values, dtype=float))


def levels_at(time, values, at_times, threshold: float) -> np.ndarray:
    return values_at(time, values, at_times) > threshold


def bus_at(time, bits: Sequence, at_times, threshold: float) -> np.ndarray:
    """Integer value of a bus at each time, from its bit signals with bit 0 first."""
    if len(bits) == 0:
        raise WaveError("a bus needs at least one bit")
    words = np.zeros(np.atleast_1d(at_times).size, dtype=np.int64)
    for position, bit in enumerate(bits):
        words |= levels_at(time, bit, at_times, threshold).astype(np.int64) << position
    return words


def delay(time, start, end, threshold: float, number: int = 1,
          start_direction: str = "either", end_direction: str = "either",
          end_threshold: float | None = None) -> float:
    """Time from crossing number `number` (1 is the first) of `start` to the next crossing of `end`."""
    if number < 1:
        raise WaveError(f"crossing number counts from 1, not {number}")
    start_times = crossings(time, start, threshold, start_direction)
    if start_times.size < number:
        raise WaveError(
            f"start signal has {start_times.size} {start_direction} crossings, "
            f"crossing {number} was asked for")
    origin = start_times[number - 1]

    level = threshold if end_threshold is None else end_threshold
    end_times = crossings(time, end, level, end_direction)
    later = end_times[end_times >= origin]
    if later.size == 0:
        raise WaveError(f"end signal has no {end_direction} crossing after {origin:.6g} s")
    return float(later[0] - origin)


def window_mean(time, values, start: float, end: float, least_points: int = 2) -> float:
    """Time-weighted mean of a signal from `start` to `end`, linear between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise WaveError(f"time has {time.size} points, the signal {values.size}")
    if not np.isfinite(start) or not np.isfinite(end) or end <= start:
        raise WaveError(f"window from {start:.6g} s to {end:.6g} s is empty")
    if start < time[0] or end > time[-1]:
        raise WaveError(
            f"window from {start:.6g} s to {end:.6g} s lies outside the run "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    # the samples around each end are kept, so a NaN there is not interpolated away
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < least_points:
        raise WaveError(
            f"window from {start:.6g} s to {end:.6g} s holds {np.count_nonzero(inside)} samples, "
            f"at least {least_points} are needed")
    first = max(int(np.flatnonzero(inside)[0]) - 1, 0)
    last = min(int(np.flatnonzero(inside)[-1]) + 1, time.size - 1)
    if not np.all(np.isfinite(values[first:last + 1])):
        raise WaveError(f"signal is not finite between {start:.6g} s and {end:.6g} s")

    grid = np.concatenate(([start], time[inside], [end]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (end - start))
