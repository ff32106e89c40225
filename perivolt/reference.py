# ---------------------------------------------------------------------------
# reference.py: hand figure of the bias_ref beta-multiplier current
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from . import resistor
from .resistor import number
from . import spice
from .spice import ROOT, SimulationError, corners, models, run

SCHEMATIC    = ROOT / "cells" / "bias_ref" / "bias_ref.spice"
NMOS         = "sg13_lv_nmos"
DIODE_NET    = "VBN"
GROUND       = "VSS"

# Square-law fit points either side of the design current
FIT_LOW      = 40e-6
FIT_HIGH     = 70e-6



@dataclass(frozen=True)
class Strip:
    model:  str
    width:  float
    length: float


@dataclass(frozen=True)
class Part:
    model:   str
    width:   float
    lengths: tuple[float, ...]


@dataclass(frozen=True)
class Core:
    width:   float
    length:  float
    fingers: int
    ratio:   float
    chain:   tuple[Strip, ...]

    # Strips of each model, in the order the chain first meets it
    @property
    def parts(self) -> tuple[Part, ...]:
        names = dict.fromkeys(piece.model for piece in self.chain)
        return tuple(Part(name, next(piece.width for piece in self.chain if piece.model == name),
                          tuple(piece.length for piece in self.chain if piece.model == name))
                     for name in names)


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
    mos = [index for index, (nodes, model, _) in enumerate(devices) if model == NMOS and len(nodes) == 4]
    diodes = [index for index in mos if devices[index][0][:3] == [DIODE_NET, DIODE_NET, GROUND]]
    shares = [index for index in mos if devices[index][0][1] == DIODE_NET and devices[index][0][2] != GROUND]
    if len(diodes) != 1 or not shares:
        raise SimulationError(f"{path}: expected one {DIODE_NET} diode and a degenerated device, "
                              f"found {len(diodes)} and {len(shares)}")
    diode = devices[diodes[0]][2]
    for index in shares:
        share = devices[index][2]
        if not {"w", "l"} <= diode.keys() & share.keys():
            raise SimulationError(f"{path}: the diode or the degenerated device lacks w or l")
        if not math.isclose(diode["l"], share["l"], rel_tol=1e-6):
            raise SimulationError(f"{path}: the diode and the degenerated device differ in length")
    start, links = chain_start(path, devices, shares)

    # Walk the chain from the degenerated source to ground, one device at each node
    node, used, chain = start, set(shares) | set(links), []
    while node != GROUND:
        touching = [index for index, (nodes, _, _) in enumerate(devices) if index not in used and node in nodes]
        if not touching:
            raise SimulationError(f"{path}: the chain from {start} stops open at {node}")
        if len(touching) > 1:
            raise SimulationError(f"{path}: the chain from {start} branches at {node}")
        used.add(touching[0])
        nodes, model, params = devices[touching[0]]
        chain.append(read_strip(path, nodes, model, params, node))
        node = nodes[1] if nodes[0] == node else nodes[0]

    # One width for the strips of each model
    for model in {piece.model for piece in chain}:
        if len({round(piece.width, 12) for piece in chain if piece.model == model}) != 1:
            raise SimulationError(f"{path}: the {model} strips differ in width")
    width = sum(devices[index][2]["w"] for index in shares)
    return Core(diode["w"], diode["l"], int(diode.get("ng", 1)), width / diode["w"], tuple(chain))


# A degenerated device drawn in shares has their sources joined by links,
# resistors from one share source to another, which the hand figure takes
# for wires. The chain starts at the one source that leads on.
def chain_start(path: Path, devices, shares: list[int]) -> tuple[str, list[int]]:
    sources = {devices[index][0][2] for index in shares}
    links = [index for index, (nodes, _, _) in enumerate(devices)
             if index not in shares and len(nodes) == 3 and nodes[0] != nodes[1] and set(nodes[:2]) <= sources]
    reached, edges = {min(sources)}, [devices[index][0][:2] for index in links]
    while True:
        more = {node for pair in edges if reached & set(pair) for node in pair} - reached
        if not more:
            break
        reached |= more
    if reached != sources:
        raise SimulationError(f"{path}: no link joins the degenerated sources {', '.join(sorted(sources - reached))}")
    used = set(shares) | set(links)
    starts = [node for node in sorted(sources)
              if any(index not in used and node in nodes for index, (nodes, _, _) in enumerate(devices))]
    if len(starts) != 1:
        raise SimulationError(f"{path}: the chain starts at {len(starts)} degenerated sources, not one")
    return starts[0], links


def read_strip(path: Path, nodes: list[str], model: str, params: dict[str, float], node: str) -> Strip:
    if len(nodes) != 3 or node not in nodes[:2] or nodes[0] == nodes[1]:
        raise SimulationError(f"{path}: {model} at {node} is not a resistor strip in series")
    if "w" not in params or "l" not in params:
        raise SimulationError(f"{path}: {model} strip at {node} lacks w or l")
    try:
        resistor.card(model)
    except SimulationError as error:
        raise SimulationError(f"{path}: {model} in the chain has no kit card: {error}") from error
    return Strip(model, params["w"], params["l"])


# --- resistor -------------------------------------------------------------------

def resistance(core: Core, corner_section: str, celsius: float) -> float:
    return sum(resistor.series(part.model, part.width, list(part.lengths), corner_section, celsius)
               for part in core.parts)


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
    ohms = resistance(core, resistor.section(corner.res), corner.temp)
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
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    args = parser.parse_args()
    corner = corners()[args.corner]
    if args.temp is not None:
        corner = replace(corner, temp=args.temp)
    core = read_core(args.schematic)
    with tempfile.TemporaryDirectory(prefix="reference.") as folder:
        figure = hand_figure(core, corner, Path(folder))
    print(f"temp_c         = {corner.temp:g}")
    print(f"beta_ua_per_v2 = {figure.beta * 1e6:.2f}")
    print(f"threshold_v    = {figure.threshold:.4f}")
    print(f"body_factor    = {figure.body:.4f}")
    print(f"resistance_ohm = {figure.resistance:.1f}")
    print(f"ratio          = {figure.ratio:.3f}")
    print(f"hand_iref_ua   = {figure.current * 1e6:.2f}")


if __name__ == "__main__":
    main()
