# ---------------------------------------------------------------------------
# waveform.py: edges, crossings and integrals of ngspice waveforms
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from .spice import SimulationError


class MeasurementError(SimulationError):
    pass


@dataclass(frozen=True)
class Edge:
    start:  float
    final:  float
    lower:  float
    middle: float
    upper:  float

    @property
    def rising(self) -> bool:
        return self.final > self.start

    # Time from the lower to the upper threshold, in either direction
    @property
    def slew(self) -> float:
        return abs(self.upper - self.lower)


# --- reading ----------------------------------------------------------------

# Table from wrdata with wr_vecnames and wr_singlescale: a header of vector
# names, then one row of numbers a time point
def read(path: Path) -> dict[str, list[float]]:
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"{path}: no waveform")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector is named twice")
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(row)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return dict(zip(names, columns))


def vector(waveforms: dict[str, list[float]], name: str) -> list[float]:
    try:
        return waveforms[name.lower()]
    except KeyError as error:
        raise MeasurementError(f"no vector {name}") from error


# --- sampling ---------------------------------------------------------------

def value_at(time: list[float], values: list[float], at: float) -> float:
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:.4g} lies outside the waveform, {time[0]:.4g} to {time[-1]:.4g}")
    index = bisect_left(time, at)
    if time[index] == at:
        return values[index]
    share = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


# First time after begin that the waveform passes level in the given direction
def crossing(time: list[float], values: list[float], level: float, begin: float, rising: bool) -> float:
    index = max(bisect_left(time, begin), 1)
    for number in range(index, len(time)):
        before, after = values[number - 1], values[number]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            share = (level - before) / (after - before)
            return time[number - 1] + share * (time[number] - time[number - 1])
    direction = "rising" if rising else "falling"
    raise MeasurementError(f"no {direction} crossing of {level:.4g} after {begin:.4g}")


# Start level sampled at begin, before the input moves; final level at end.
# Thresholds are shares of that swing, so a reduced swing is measured on
# its own levels rather than the rails
def edge(time: list[float], values: list[float], begin: float, end: float,
         lower: float = 0.2, upper: float = 0.8, least_swing: float = 0.05) -> Edge:
    start = value_at(time, values, begin)
    final = value_at(time, values, end)
    if abs(final - start) < least_swing:
        raise MeasurementError(f"swing of {abs(final - start):.4g} from {begin:.4g} to {end:.4g} "
                               f"is below {least_swing:g}")
    rising = final > start
    points = [crossing(time, values, start + share * (final - start), begin, rising)
              for share in (lower, 0.5, upper)]
    if any(point > end for point in points):
        raise MeasurementError(f"the edge from {begin:.4g} has not settled by {end:.4g}")
    return Edge(start, final, *points)


# Trapezoidal integral from begin to end, ends interpolated
def integral(time: list[float], values: list[float], begin: float, end: float) -> float:
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError(f"cannot integrate from {begin:.4g} to {end:.4g} "
                               f"over {time[0]:.4g} to {time[-1]:.4g}")
    points = [(begin, value_at(time, values, begin))]
    first, last = bisect_left(time, begin), bisect_left(time, end)
    points += [(time[index], values[index]) for index in range(first, last) if begin < time[index] < end]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
