# ---------------------------------------------------------------------------
# stripes.py: row cells under the power stripes of a block
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import openroad, template
from .grid import microns

READER   = Path(__file__).with_name("stripes_reader.py")
SITE     = template.read().text("TEMPLATE_SITE_NAME")
LAYER    = "TopMetal1"
NETS     = ("VDD", "VSS")
UNPLACED = ("NONE", "UNPLACED")


@dataclass
class Result:
    failures:   list[str] = field(default_factory=list)
    placements: list[str] = field(default_factory=list)
    cells:      int = 0
    kinds:      int = 0

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list[str]:
        summary = f"cells {self.cells}, kinds {self.kinds}"
        return self.placements + self.failures + [summary, "STRIPES PASS" if self.passed else "STRIPES FAIL"]


# --- OpenROAD ---------------------------------------------------------------

def read_block(nets: list[str], layer: str, database: Path | str | None = None,
               def_path: Path | str | None = None, lefs: list[Path | str] = ()) -> dict:
    arguments = openroad.block_arguments(database, def_path, lefs)
    arguments += ["--site", SITE, "--layer", layer]
    return openroad.run(READER, arguments + [word for name in nets for word in ("--net", name)])


# --- judging ----------------------------------------------------------------

# Shapes that share an area, not only an edge
def overlaps(first: list[int], second: list[int]) -> bool:
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


def span(box: list[int], dbu: int) -> str:
    return f"{microns(box[0], dbu)} to {microns(box[2], dbu)} um"


def read_stripes(report: dict, nets: list[str], layer: str, result: Result) -> dict[str, list[list[int]]]:
    stripes = {}
    for name in nets:
        record = report["nets"].get(name)
        if record is None:
            result.failures.append(f"nets: {name} is not in the block")
        elif not record["stripes"]:
            result.failures.append(f"nets: {name} has no {layer} stripe")
        else:
            stripes[name] = record["stripes"]
    return stripes


def place_cells(report: dict, stripes: dict[str, list[list[int]]], result: Result) -> dict[str, list[dict]]:
    kinds, dbu = {}, report["dbu"]
    for cell in report["cells"]:
        if cell["status"] in UNPLACED:
            result.failures.append(f"cells: {cell['name']} ({cell['master']}) is unplaced")
            continue
        kinds.setdefault(cell["master"], []).append(cell)
        result.cells += 1
        under = sorted((box, net) for net, boxes in stripes.items() for box in boxes if overlaps(cell["box"], box))
        under = [f"{net} {span(box, dbu)}" for box, net in under]
        result.placements.append(f"{cell['name']} ({cell['master']}) at x = {span(cell['box'], dbu)}, "
                                 f"under {', '.join(under) if under else 'no stripe'}")
    return kinds


def check(kinds: list[str], database: Path | str | None = None, def_path: Path | str | None = None,
          lefs: list[Path | str] = (), nets: list[str] = NETS, layer: str = LAYER) -> Result:
    result = Result()
    if not kinds:
        result.failures.append("input: no cell kind given, nothing to judge")
    if not nets:
        result.failures.append("input: no net given, nothing to judge")
    if result.failures:
        return result
    try:
        report = read_block(list(nets), layer, database, def_path, lefs)
    except (OSError, ValueError) as error:
        result.failures.append(f"input: {error}")
        return result

    # stripes and cells
    stripes = read_stripes(report, nets, layer, result)
    if not report["cells"]:
        result.failures.append(f"input: no cell on site {SITE} in the block, nothing to judge")
    placed = place_cells(report, stripes, result)
    for kind in kinds:
        if kind not in placed:
            result.failures.append(f"cells: {kind} has no placed instance in the block")

    # each kind under each net
    for kind, cells in sorted(placed.items()):
        result.kinds += 1
        for net, boxes in stripes.items():
            if not any(overlaps(cell["box"], box) for cell in cells for box in boxes):
                result.failures.append(f"stripes: {kind} overlaps no {layer} stripe of {net}")
    return result


# --- command ----------------------------------------------------------------

def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.stripes")
    parser.add_argument("--cell", action="append", default=[], required=True, help="row cell kind to judge")
    parser.add_argument("--net", action="append", default=[], help="supply net, VDD and VSS unless given")
    parser.add_argument("--layer", default=LAYER, help="layer of the stripes")
    parser.add_argument("--db", help="OpenROAD database of the routed block")
    parser.add_argument("--def", dest="def_path", help="routed DEF, read with the --lef files")
    parser.add_argument("--lef", action="append", default=[])
    options = parser.parse_args(arguments)
    result = check(options.cell, options.db, options.def_path, options.lef, options.net or NETS, options.layer)
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
