# ---------------------------------------------------------------------------
# card.py: dantenna model card read from the kit
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from pathlib import Path

from .spice import SimulationError, models

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
GMIN      = 1e-12   # ngspice default, across every junction
JUNCTIONS = 3       # darea, dperim and dcorner in each dantenna

MODEL     = re.compile(r"^\s*\.model\s+(\w+)\s+d\s*\((.*?)\)", re.I | re.S | re.M)
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s)]+)")


def diode_file() -> Path:
    return models() / "diodes.lib"


def read(name: str, path: Path | None = None) -> dict[str, float]:
    path = Path(path) if path else diode_file()
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error
    for model, body in MODEL.findall(text):
        if model.lower() != name.lower():
            continue
        values = {}
        for key, value in PARAMETER.findall(body.replace("\n+", " ")):
            try:
                values[key.lower()] = float(value)
            except ValueError as error:
                raise SimulationError(f"{path}: {name} {key} = {value} is not a number") from error
        return values
    raise SimulationError(f"{path}: no diode model {name}")


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


# Reverse current of the card's breakdown term, which ngspice does not
# scale by area, so every instance carries it once
def breakdown_current(card: dict[str, float], reverse_volts: float, celsius: float) -> float:
    try:
        ibv, bv, nbv = card["ibv"], card["bv"], card.get("nbv", 1.0)
    except KeyError as error:
        raise SimulationError(f"diode card lacks {error.args[0]}") from error
    return ibv * math.exp(-(bv - reverse_volts) / (nbv * thermal_voltage(celsius)))


# Hand figure for one instance: breakdown term plus ngspice's gmin on each junction
def instance_current(card: dict[str, float], reverse_volts: float, celsius: float) -> float:
    return breakdown_current(card, reverse_volts, celsius) + JUNCTIONS * GMIN * reverse_volts
