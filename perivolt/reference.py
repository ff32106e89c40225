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

from .spice import ROOT, SimulationError, corners, models, run

SCHEMATIC    = ROOT / "cells" / "bias_ref" / "bias_ref.spice"
NMOS         = "sg13_lv_nmos"
RESISTOR     = "rsil"
DIODE_NET    = "VBN"
GROUND       = "VSS"

# Square-law fit points either side of the design current
FIT_LOW      = 40e-6
FIT_HIGH     = 70e-6

CARD_NOMINAL = 27.0
SECTIONS     = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
SCALE        = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


@dataclass(frozen=True)
class Core:
    width:       float
    length:      float
    fingers:     int
    ratio:       float
    strips:      int
    strip_width: float
    body_length: float


@dataclass(frozen=True)
class Figure:
    beta:       float
    threshold:  float
    body:       float
    resistance: float
    ratio:      float
    current:    float


# --- schematic ----------------------------------------------------------------

def number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text.strip())
    if not match:
        raise SimulationError(f"unreadable value {text!r}")
    try:
        return float(match[1]) * SCALE[match[2]]
    except ValueError as error:
        raise SimulationError(f"unreadable value {text!r}") from error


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
                len(lengths), widths.pop(), sum(lengths))


# --- kit cards ----------------------------------------------------------------

def sheet_resistance(section: str) -> float:
    path = models() / "cornerRES.lib"
    text = path.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
    value = match and re.search(r"rsh_rsil\s*=\s*(\S+)", match[1])
    if not value:
        raise SimulationError(f"{path}: no rsh_rsil in {section}")
    return number(value[1])


def strip_card() -> dict[str, float]:
    path = models() / "resistors_mod.lib"
    text = path.read_text(errors="replace")
    match = re.search(r"(?ims)^\.subckt\s+rsil\b(.*?)^\.ends", text)
    patterns = {"widening": r"weff\s*=\s*w\s*\+\s*(\S+)", "head": r"rzspec\s*=\s*(\S+)",
                "tc1": r"\btc1\s*=\s*(\S+)", "tc2": r"\btc2\s*=\s*(\S+)"}
    found = {key: match and re.search(pattern, match[1]) for key, pattern in patterns.items()}
    if not all(found.values()):
        raise SimulationError(f"{path}: rsil card lacks " + ", ".join(key for key, value in found.items() if not value))
    return {key: number(value[1]) for key, value in found.items()}


# Body of each strip plus one head resistance at each end, both with the
# card's temperature coefficients about the model's default 27 C
def resistance(core: Core, section: str, celsius: float) -> float:
    sheet = sheet_resistance(section)
    card = strip_card()
    body = sheet * core.body_length / (core.strip_width + card["widening"])
    heads = 2 * core.strips * card["head"] / core.strip_width
    rise = celsius - CARD_NOMINAL
    return (body + heads) * (1 + card["tc1"] * rise + card["tc2"] * rise ** 2)


# --- device fit ---------------------------------------------------------------

def spiceinit(folder: Path) -> None:
    osdi = sorted((models().parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI models in {models().parent / 'osdi'}")
    lines = ["set num_threads=1", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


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
    spiceinit(folder)
    return run(f"* square-law fit at {corner.name}{body}", folder, ["low", "high", "bodied"])


def hand_figure(core: Core, corner, folder: Path) -> Figure:
    if corner.process not in SECTIONS:
        raise SimulationError(f"no resistor section for process {corner.process}")
    ohms = resistance(core, SECTIONS[corner.process], corner.temp)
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
