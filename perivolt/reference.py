# ---------------------------------------------------------------------------
# reference.py: hand figure of the bias_ref beta-multiplier current
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import resistor
from .resistor import number
from . import spice
from .spice import ROOT, SimulationError, corners, models, run

SCHEMATIC    = ROOT / "cells" / "bias_ref" / "bias_ref.spice"
NMOS         = "sg13_lv_nmos"
RESISTOR     = "rsil"
DIODE_NET    = "VBN"
GROUND       = "VSS"

# Square-law fit points either side of the design current
FIT_LOW      = 40e-6
FIT_HIGH     = 70e-6



@dataclass(frozen=True)
class Core:
    width:         float
    length:        float
    fingers:       int
    ratio:         float
    strip_width:   float
    strip_lengths: tuple[float, ...]

    @property
    def strips(self) -> int:
        return len(self.strip_lengths)

    @property
    def body_length(self) -> float:
        return sum(self.strip_lengths)


@dataclass(frozen=True)
class Figure:
    beta:       float
    threshold:  float
    body:       float
    resistance: float
    ratio:      float
    current:    float


# --- schematic ----------------------------------------------------------------

def instances(text: str) -> list[tuple[list[str], str, dict[str, float]]]:
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(plain) < 2:
            raise SimulationError(f"unreadable instance: {line.strip()}")
        found.append((plain[:-1], plain[-1], {key: number(value) for key, value in params.items()}))
    return found


def read_core(path: Path = SCHEMATIC) -> Core:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error
    devices = instances(text)
    mos = [(nodes, params) for nodes, model, params in devices if model == NMOS and len(nodes) == 4]
    diodes = [params for nodes, params in mos if nodes[0] == nodes[1] == DIODE_NET and nodes[2] == GROUND]
    pairs = [(nodes, params) for nodes, params in mos if nodes[1] == DIODE_NET and nodes[2] != GROUND]
    if len(diodes) != 1 or len(pairs) != 1:
        raise SimulationError(f"{path}: expected one {DIODE_NET} diode and one degenerated device, "
                              f"found {len(diodes)} and {len(pairs)}")
    diode, (pair_nodes, pair) = diodes[0], pairs[0]
    if not math.isclose(diode["l"], pair["l"], rel_tol=1e-6):
        raise SimulationError(f"{path}: the diode and the degenerated device differ in length")

    # Walk the resistor chain from the degenerated source to ground
    unused = [(nodes[:2], params) for nodes, model, params in devices if model == RESISTOR]
    node, lengths, widths = pair_nodes[2], [], set()
    while node != GROUND:
        touching = [strip for strip in unused if node in strip[0]]
        if len(touching) != 1:
            raise SimulationError(f"{path}: the {RESISTOR} chain from {pair_nodes[2]} does not reach {GROUND} in one line")
        ends, params = touching[0]
        unused.remove(touching[0])
        lengths.append(params["l"])
        widths.add(round(params["w"], 12))
        node = ends[1] if ends[0] == node else ends[0]
    if len(widths) != 1:
        raise SimulationError(f"{path}: the {RESISTOR} strips differ in width")
    return Core(diode["w"], diode["l"], int(diode.get("ng", 1)), pair["w"] / diode["w"],
                widths.pop(), tuple(lengths))


# --- resistor -------------------------------------------------------------------

def resistance(core: Core, corner_section: str, celsius: float) -> float:
    return resistor.series(RESISTOR, core.strip_width, list(core.strip_lengths), corner_section, celsius)


# --- device fit ---------------------------------------------------------------

def gate_voltages(core: Core, corner, folder: Path, back_bias: float) -> dict[str, float]:
    body = f"""
.lib {models() / 'cornerMOSlv.lib'} mos_{corner.process}
.temp {corner.temp:g}
Ibias 0 g {FIT_LOW}
Vbulk b 0 {-back_bias:g}
Xdevice g g 0 0 {NMOS} w={core.width:g} l={core.length:g} ng={core.fingers}
Xbodied h h 0 b {NMOS} w={core.width:g} l={core.length:g} ng={core.fingers}
Ibodied 0 h {FIT_LOW}
.control
op
echo "low = $&v(g)"
echo "bodied = $&v(h)"
alter ibias dc = {FIT_HIGH}
op
echo "high = $&v(g)"
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    return run(f"* square-law fit at {corner.name}{body}", folder, ["low", "high", "bodied"])


def hand_figure(core: Core, corner, folder: Path) -> Figure:
    ohms = resistance(core, resistor.section(corner.process), corner.temp)
    degeneration = (1 - 1 / math.sqrt(core.ratio)) ** 2

    # Square law through two points of the diode
    first = gate_voltages(core, corner, folder / "plain", 0.0)
    slope = (math.sqrt(FIT_HIGH) - math.sqrt(FIT_LOW)) / (first["high"] - first["low"])
    if not slope > 0:
        raise SimulationError("the diode's gate voltage does not rise with its current")
    beta = 2 * slope ** 2
    threshold = first["low"] - math.sqrt(FIT_LOW) / slope
    plain = 2 * degeneration / (beta * ohms ** 2)

    # Threshold rise of the degenerated device, linear in its source voltage
    source = plain * ohms
    second = gate_voltages(core, corner, folder / "bodied", source)
    body = (second["bodied"] - second["low"]) / source
    current = 2 * degeneration / (beta * ohms ** 2 * (1 + body) ** 2)
    return Figure(beta, threshold, body, ohms, core.ratio, current)


# --- comparison ---------------------------------------------------------------

# Relative gap of the hand figure from the simulated one
def gap(hand: float, simulated: float) -> float:
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise SimulationError(f"cannot compare hand figure {hand} with simulated {simulated}")
    return hand / simulated - 1


def agrees(hand: float, simulated: float, tolerance: float = 0.20) -> bool:
    return abs(gap(hand, simulated)) <= tolerance


# --- report -------------------------------------------------------------------

def main() -> None:
    parser = argparse.ArgumentParser(description="hand figure of the bias_ref current")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    args = parser.parse_args()
    corner = corners()[args.corner]
    core = read_core(args.schematic)
    with tempfile.TemporaryDirectory(prefix="reference.") as folder:
        figure = hand_figure(core, corner, Path(folder))
    print(f"beta_ua_per_v2 = {figure.beta * 1e6:.2f}")
    print(f"threshold_v    = {figure.threshold:.4f}")
    print(f"body_factor    = {figure.body:.4f}")
    print(f"resistance_ohm = {figure.resistance:.1f}")
    print(f"ratio          = {figure.ratio:.3f}")
    print(f"hand_iref_ua   = {figure.current * 1e6:.2f}")


if __name__ == "__main__":
    main()
