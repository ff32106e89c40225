# ---------------------------------------------------------------------------
# railband.py: row cell metal against the rail bands
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from . import template

ROOT        = Path(__file__).resolve().parent.parent
GDS_FOLDER  = ROOT / "build" / "gds"
LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SOURCE      = re.compile(r"(\d+)/(\d+)")

# Judge polygons, boxes and paths on these purposes, because the kit's Magic
# rules read pin and text polygons as metal and its LVS deck adds fill.
# Text objects are labels and carry no metal on any purpose.
PURPOSES    = ("drawing", "pin", "filler", "text")


class RailBandError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    layers: tuple[str, ...]
    rail:   str
    y:      Decimal
    clear:  Decimal


@dataclass(frozen=True)
class Bands:
    bands:  tuple[Band, ...]
    barred: tuple[str, ...]

    @property
    def layers(self) -> tuple[str, ...]:
        names = [name for band in self.bands for name in band.layers] + list(self.barred)
        return tuple(dict.fromkeys(names))


@dataclass
class Result:
    failures: list[str] = field(default_factory=list)
    counts:   list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list[str]:
        return self.failures + self.counts + ["RAILBAND PASS" if self.passed else "RAILBAND FAIL"]


# --- template ---------------------------------------------------------------

def clearance(data: template.Template, key: str) -> Decimal:
    value = data.number(key)
    if value <= 0:
        raise RailBandError(f"{data.source}: {key} = {value} is not a clearance")
    return value


def read_bands(path: Path | str = template.DATA_FILE) -> Bands:
    data   = template.read(path)
    narrow = data.words("TEMPLATE_RAIL_BAND_LAYERS")
    wide   = data.words("TEMPLATE_WIDE_BAND_LAYERS")
    groups = [(narrow, clearance(data, "TEMPLATE_RAIL_BAND_CLEAR")),
              (wide,   clearance(data, "TEMPLATE_WIDE_BAND_CLEAR"))]
    rails  = [("VSS", y) for y in data.numbers("TEMPLATE_VSS_RAIL_Y")]
    rails += [("VDD", y) for y in data.numbers("TEMPLATE_VDD_RAIL_Y")]
    rails.sort(key=lambda rail: rail[1])
    barred = data.words("TEMPLATE_BARRED_LAYERS")
    if not narrow or not wide or not barred:
        raise RailBandError(f"{data.source}: a band or barred layer list is empty")
    named = list(narrow) + list(wide) + list(barred)
    twice = sorted({name for name in named if named.count(name) > 1})
    if twice:
        raise RailBandError(f"{data.source}: {', '.join(twice)} in more than one band list")
    bands = tuple(Band(layers, rail, y, clear) for layers, clear in groups for rail, y in rails)
    return Bands(bands, barred)


# --- kit layer table --------------------------------------------------------

def layer_table_path() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RailBandError("PDK_ROOT is not set, so the kit's layer table can't be found")
    return Path(root) / LAYER_TABLE


# Map each "Layer.purpose" entry of the kit's layer properties to its GDS pair
def read_layer_table(path: Path | str | None = None) -> dict[str, tuple[int, int]]:
    path = Path(path) if path is not None else layer_table_path()
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RailBandError(f"{path}: unreadable layer table ({error})") from error
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or "." not in name:
            continue
        match = SOURCE.fullmatch((source or "").strip())
        if not match:
            raise RailBandError(f"{path}: {name} has source {source!r}, not LAYER/DATATYPE")
        pair = (int(match.group(1)), int(match.group(2)))
        if table.get(name, pair) != pair:
            raise RailBandError(f"{path}: {name} given as {table[name]} and {pair}")
        table[name] = pair
    if not table:
        raise RailBandError(f"{path}: no named layers")
    return table


def kit_layers(names: tuple[str, ...], table: dict[str, tuple[int, int]]) -> dict[str, list[tuple[int, int]]]:
    found = {}
    for name in names:
        if f"{name}.drawing" not in table:
            raise RailBandError(f"{name} has no drawing entry in the kit's layer table")
        found[name] = [table[f"{name}.{purpose}"] for purpose in PURPOSES if f"{name}.{purpose}" in table]
    return found


# --- judging ----------------------------------------------------------------

def um(value: int, dbu: Decimal) -> str:
    return f"{Decimal(value) * dbu:.3f}"


def box_text(box, dbu: Decimal) -> str:
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


# Widen an edge off the database grid outwards, since no shape can end there
def band_edges(band: Band, dbu: Decimal) -> tuple[int, int]:
    return (math.floor((band.y - band.clear) / dbu), math.ceil((band.y + band.clear) / dbu))


def layout_shapes(layout, top, pairs: list[tuple[int, int]]):
    shapes, labels = [], []
    for pair in pairs:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        walk = top.begin_shapes_rec(index)
        while not walk.at_end():
            shape = walk.shape()
            if shape.is_text():
                labels.append((shape.text.transformed(walk.trans()).position(), shape.text_string))
            else:
                shapes.append((pair, shape.polygon.transformed(walk.trans())))
            walk.next()
    return shapes, labels


def nets(polygon, labels) -> str:
    found = sorted({text for point, text in labels if polygon.inside(point)})
    return f" {'/'.join(found)}" if found else ""


def judge(cell: str, layout, top, bands: Bands, layers: dict[str, list[tuple[int, int]]], result: Result):
    dbu = Decimal(repr(layout.dbu))
    judged = caught = 0
    for name, pairs in layers.items():
        shapes, labels = layout_shapes(layout, top, pairs)
        judged += len(shapes)
        for pair, polygon in sorted(shapes, key=lambda item: (item[1].bbox().left, item[1].bbox().bottom, str(item))):
            box = polygon.bbox()
            where = f"{cell}: {name} {pair[0]}/{pair[1]}{nets(polygon, labels)} {box_text(box, dbu)} um"
            found = []
            if name in bands.barred:
                found.append(f"{where} is barred from a row cell")
            for band in bands.bands:
                low, high = band_edges(band, dbu)
                if name in band.layers and box.top > low and box.bottom < high:
                    found.append(f"{where} within {band.clear} um of the {band.rail} rail at y = {band.y}")
            result.failures += found
            caught += bool(found)
    result.counts.append(f"{cell}: shapes on banded layers {judged}, in a band or barred {caught}")


def check(gds: Path | str, cell: str, template_path: Path | str = template.DATA_FILE,
          layer_table: Path | str | None = None) -> Result:
    result = Result()
    gds = Path(gds)
    try:
        bands  = read_bands(template_path)
        layers = kit_layers(bands.layers, read_layer_table(layer_table))
    except (template.TemplateError, RailBandError) as error:
        result.failures.append(f"{cell}: {error}")
        return result
    if not gds.is_file():
        result.failures.append(f"{cell}: {gds} is missing")
        return result
    try:
        import klayout.db as db
    except ImportError:
        result.failures.append(f"{cell}: the klayout module is missing")
        return result
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        result.failures.append(f"{cell}: {gds} is unreadable ({error})")
        return result
    top = layout.cell(cell)
    if top is None:
        result.failures.append(f"{cell}: {gds} has no cell {cell}")
        return result
    judge(cell, layout, top, bands, layers, result)
    return result


# --- command ----------------------------------------------------------------

# A bare cell name stands for its GDS in build/gds, and a path for its stem
def target(argument: str) -> tuple[Path, str]:
    path = Path(argument)
    if path.suffix.lower() == ".gds" or len(path.parts) > 1:
        return path, path.stem
    return GDS_FOLDER / f"{argument}.gds", argument


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.railband")
    parser.add_argument("cells", nargs="+", metavar="CELL_OR_GDS")
    parser.add_argument("--template", type=Path, default=template.DATA_FILE)
    options = parser.parse_args(arguments)
    result = Result()
    for argument in options.cells:
        gds, cell = target(argument)
        found = check(gds, cell, options.template)
        result.failures += found.failures
        result.counts += found.counts
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
