# ---------------------------------------------------------------------------
# rows.py: specification rows read from the locked limits
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

from .spice import LIMITS, SimulationError, read_limits


def bounds(name: str, path: Path = LIMITS) -> tuple[float | None, float | None]:
    rows = [row for row in read_limits(path).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise SimulationError(f"{path}: {len(rows)} rows named {name}")
    low, high = rows[0].get("min"), rows[0].get("max")
    if low is None and high is None:
        raise SimulationError(f"{path}: row {name} has no bound")
    try:
        return (None if low is None else float(low), None if high is None else float(high))
    except (TypeError, ValueError) as error:
        raise SimulationError(f"{path}: row {name} has a bound that is not a number") from error


def within(name: str, value: float, path: Path = LIMITS) -> bool:
    if not math.isfinite(value):
        raise SimulationError(f"row {name}: value {value} is not finite")
    low, high = bounds(name, path)
    return (low is None or value >= low) and (high is None or value <= high)
