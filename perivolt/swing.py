# ---------------------------------------------------------------------------
# swing.py: hand figure of the rx_cml output swing
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from . import reference, resistor
from .spice import ROOT, SimulationError, corners

SCHEMATIC = ROOT / "cells" / "rx_cml" / "rx_cml.spice"
LOAD      = "rppd"
BIAS_NET  = "VBN"
SUPPLY    = "VDD"


@dataclass(frozen=True)
class Stage:
    load_width:  float
    load_length: float
    tail_width:  float
    tail_length: float


# --- schematic ----------------------------------------------------------------

def read_stage(path: Path = SCHEMATIC) -> Stage:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error
    devices = reference.instances(text)
    loads = [params for nodes, model, params in devices if model == LOAD and SUPPLY in nodes[:2]]
    tails = [params for nodes, model, params in devices
             if model == reference.NMOS and len(nodes) == 4 and nodes[1] == BIAS_NET]
    if len(loads) != 2:
        raise SimulationError(f"{path}: expected two {LOAD} loads from {SUPPLY}, found {len(loads)}")
    if {(load["w"], load["l"]) for load in loads} != {(loads[0]["w"], loads[0]["l"])}:
        raise SimulationError(f"{path}: the two loads differ")
    if not tails or len({tail["l"] for tail in tails}) != 1:
        raise SimulationError(f"{path}: no tail on {BIAS_NET}, or tails of different lengths")
    return Stage(loads[0]["w"], loads[0]["l"], sum(tail["w"] for tail in tails), tails[0]["l"])


# --- hand figure --------------------------------------------------------------

# Full switching puts the whole tail current through one load, so the
# differential output swings by twice the tail current times the load
def hand_swing(stage: Stage, core: reference.Core, reference_current: float, corner) -> float:
    if not math.isclose(stage.tail_length, core.length, rel_tol=1e-6):
        raise SimulationError("the tail and the reference diode differ in length, so no width ratio holds")
    if not (math.isfinite(reference_current) and reference_current > 0):
        raise SimulationError(f"reference current {reference_current} is not a positive number")
    tail = reference_current * stage.tail_width / core.width
    load = resistor.series(LOAD, stage.load_width, [stage.load_length], resistor.section(corner.res), corner.temp)
    return 2 * tail * load


# --- report -------------------------------------------------------------------

def main() -> None:
    parser = argparse.ArgumentParser(description="hand figure of the rx_cml swing")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--iref-ua", type=float, required=True, help="bias_ref reference current")
    args = parser.parse_args()
    corner = corners()[args.corner]
    stage, core = read_stage(), reference.read_core()
    swing = hand_swing(stage, core, args.iref_ua * 1e-6, corner)
    print(f"tail_ua      = {args.iref_ua * stage.tail_width / core.width:.2f}")
    print(f"hand_swing_v = {swing:.4f}")


if __name__ == "__main__":
    main()
