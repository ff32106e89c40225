# ---------------------------------------------------------------------------
# resistor.py: kit poly resistor cards and hand resistance
# ---------------------------------------------------------------------------

from __future__ import annotations

import re

from .spice import SimulationError, models

CARD_NOMINAL = 27.0
SECTIONS     = {"typ", "wcs", "bcs"}
SCALE        = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text.strip())
    if not match:
        raise SimulationError(f"unreadable value {text!r}")
    try:
        return float(match[1]) * SCALE[match[2]]
    except ValueError as error:
        raise SimulationError(f"unreadable value {text!r}") from error


# Library section of a corner's resistor setting
def section(res: str) -> str:
    if res not in SECTIONS:
        raise SimulationError(f"no resistor section for res = {res}")
    return f"res_{res}"


# --- cards ----------------------------------------------------------------------

def sheet_resistance(model: str, corner_section: str) -> float:
    path = models() / "cornerRES.lib"
    text = path.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib\s+{corner_section}\s*$(.*?)^\.endl", text)
    value = match and re.search(rf"rsh_{re.escape(model)}\s*=\s*(\S+)", match[1])
    if not value:
        raise SimulationError(f"{path}: no rsh_{model} in {corner_section}")
    return number(value[1])


# Width growth and head resistance from the subcircuit, temperature
# coefficients of body and heads from its model; tc2rc defaults to 0.
# The model's xw (in um) widens the body once more on top of weff.
def card(model: str) -> dict[str, float]:
    path = models() / "resistors_mod.lib"
    text = path.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"{path}: no subcircuit {model}")
    patterns = {"widening": r"weff\s*=\s*w\s*\+\s*(\S+)", "head": r"rzspec\s*=\s*(\S+)",
                "tc1": r"\btc1\s*=\s*(\S+)", "tc2": r"\btc2\s*=\s*(\S+)", "tc1rc": r"\btc1rc\s*=\s*(\S+)",
                "model_widening": r"\bxw\s*=\s*(\S+)"}
    found = {key: re.search(pattern, match[1]) for key, pattern in patterns.items()}
    if not all(found.values()):
        raise SimulationError(f"{path}: {model} card lacks " + ", ".join(key for key, value in found.items() if not value))
    values = {key: number(value[1]) for key, value in found.items()}
    values["model_widening"] *= 1e-6
    extra = re.search(r"\btc2rc\s*=\s*(\S+)", match[1])
    values["tc2rc"] = number(extra[1]) if extra else 0.0
    return values


# --- resistance -----------------------------------------------------------------

# Strips of one width in series: body of each plus one head at each end,
# each part with its own temperature coefficients about the card's 27 C
def series(model: str, width: float, lengths: list[float], corner_section: str, celsius: float) -> float:
    if not lengths or width <= 0 or any(length <= 0 for length in lengths):
        raise SimulationError(f"no {model} strips to add up")
    values = card(model)
    rise = celsius - CARD_NOMINAL
    body = sheet_resistance(model, corner_section) * sum(lengths) / (width + values["widening"] + values["model_widening"])
    heads = 2 * len(lengths) * values["head"] / width
    return (body * (1 + values["tc1"] * rise + values["tc2"] * rise ** 2)
            + heads * (1 + values["tc1rc"] * rise + values["tc2rc"] * rise ** 2))
