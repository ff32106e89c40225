# ---------------------------------------------------------------------------
# routes.py: rated wire width and via cuts of routed nets
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from decimal import ROUND_CEILING, Decimal, InvalidOperation
from pathlib import Path

from . import openroad
from .grid import GridError, Stream, microns, number

READER     = Path(__file__).with_name("routes_reader.py")
WIDTH_STEP = Decimal("0.1")
KINDS      = ("ROUTING", "CUT")


class RoutesError(ValueError):
    pass


@dataclass(frozen=True)
class Rating:
    layer:   str
    kind:    str
    density: Decimal

    # Width in um of a wire on a routing layer, or cuts of a via on a cut
    # layer, that carries the current in mA
    def need(self, current: Decimal) -> Decimal | int:
        if self.kind == "CUT":
            return int((current / self.density).to_integral_value(rounding=ROUND_CEILING))
        steps = (current / self.density / WIDTH_STEP).to_integral_value(rounding=ROUND_CEILING)
        return steps * WIDTH_STEP


@dataclass
class Result:
    failures: list[str] = field(default_factory=list)
    nets:     int = 0
    wires:    int = 0
    vias:     int = 0
    patches:  int = 0

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list[str]:
        summary = (f"nets {self.nets}, wire shapes {self.wires}, vias {self.vias}, "
                   f"patches {self.patches} (extra metal beside the wires, not judged)")
        return self.failures + [summary, "ROUTES PASS" if self.passed else "ROUTES FAIL"]


# --- ratings ----------------------------------------------------------------

def read_layer(stream: Stream, name: str) -> tuple[str | None, Decimal | None]:
    kind = density = None
    while True:
        keyword = stream.keyword()
        where = stream.where()
        if keyword == "END":
            if stream.next() != name:
                raise RoutesError(f"{where}: LAYER {name} closed by another name")
            return kind, density
        words = stream.statement()
        if keyword == "TYPE":
            kind = words[0].upper() if words else None
        elif keyword == "DCCURRENTDENSITY":
            if density is not None:
                raise RoutesError(f"{where}: {name} has a second DCCURRENTDENSITY")
            if len(words) != 2 or words[0].upper() != "AVERAGE":
                raise RoutesError(f"{where}: {name} DCCURRENTDENSITY is not AVERAGE and one value, not read")
            density = number(words[1], where)
            if density <= 0:
                raise RoutesError(f"{where}: {name} DCCURRENTDENSITY must be positive")


# OpenROAD's database keeps no DC current density, so read it from the
# tech LEF. Read a cut layer's value as mA a cut, although LEF defines it
# per um2, because the kit's 0.4 on its 0.036 um2 cut is a per-cut figure.
def read_ratings(path: Path | str) -> dict[str, Rating]:
    stream, ratings = Stream(Path(path)), {}
    while stream.index < len(stream.items):
        keyword = stream.keyword()
        if keyword == "LAYER":
            name = stream.next()
            kind, density = read_layer(stream, name)
            if density is not None and kind in KINDS:
                ratings[name] = Rating(name, kind, density)
        elif keyword == "END":
            if stream.keyword() == "LIBRARY":
                break
            raise RoutesError(f"{stream.where()}: stray END")
        elif keyword in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
            stream.skip_block(keyword)
        elif keyword in ("VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY"):
            stream.skip_block(stream.next())
        else:
            stream.statement()
    return ratings


# --- OpenROAD ---------------------------------------------------------------

def read_routes(nets: list[str], database: Path | str | None = None, def_path: Path | str | None = None,
                lefs: list[Path | str] = ()) -> dict:
    arguments = openroad.block_arguments(database, def_path, lefs)
    return openroad.run(READER, arguments + [word for name in nets for word in ("--net", name)])


# --- judging ----------------------------------------------------------------

def spot(box: list[int], dbu: int) -> str:
    x1, y1, x2, y2 = (microns(value, dbu) for value in box)
    return f"({x1}, {y1})-({x2}, {y2}) um"


def rating(ratings: dict[str, Rating], layer: str, kind: str, source: str, result: Result) -> Rating | None:
    found = ratings.get(layer)
    if found is None or found.kind != kind:
        message = f"rating: {layer} has no {kind} DCCURRENTDENSITY AVERAGE in {source}"
        if message not in result.failures:
            result.failures.append(message)
        return None
    return found


def judge_net(name: str, record: dict, ratings: dict[str, Rating], current: Decimal, dbu: int, source: str,
              result: Result):
    amps = f"{current} mA"
    if not record["wires"] and not record["vias"]:
        result.failures.append(f"nets: {name} has no routed wire")
    result.failures += [f"input: {name} {text}, not read" for text in record["unread"]]

    # wire widths
    for wire in record["wires"]:
        result.wires += 1
        found = rating(ratings, wire["layer"], "ROUTING", source, result)
        if found is None:
            continue
        x1, y1, x2, y2 = wire["box"]
        width = min(x2 - x1, y2 - y1)
        need = found.need(current)
        if Decimal(width) < need * dbu:
            kind = "special wire" if wire["special"] else "segment"
            result.failures.append(f"width: {name} {wire['layer']} {kind} {spot(wire['box'], dbu)} is "
                                   f"{microns(width, dbu)} um wide, {amps} needs {need} um")

    # via cuts
    for via in record["vias"]:
        result.vias += 1
        if not via["cuts"]:
            result.failures.append(f"cuts: {name} via {via['name']} at {spot(via['box'], dbu)} has no cut shape")
        for layer, count in sorted(via["cuts"].items()):
            found = rating(ratings, layer, "CUT", source, result)
            if found is not None and count < found.need(current):
                result.failures.append(f"cuts: {name} via {via['name']} at {spot(via['box'], dbu)} has "
                                       f"a {layer} cut count of {count}, {amps} needs {found.need(current)}")
    result.patches += len(record["patches"])


def check(nets: list[str], current: Decimal | str, tech_lef: Path | str, database: Path | str | None = None,
          def_path: Path | str | None = None, lefs: list[Path | str] = ()) -> Result:
    result = Result()
    try:
        current = Decimal(str(current))
    except InvalidOperation:
        result.failures.append(f"input: current {current!r} is not a number")
        return result
    if not current.is_finite() or current <= 0:
        result.failures.append(f"input: current {current} mA must be a positive number")
    if not nets:
        result.failures.append("input: no net given, nothing to judge")
    try:
        ratings = read_ratings(tech_lef)
    except (OSError, UnicodeDecodeError, GridError, RoutesError) as error:
        result.failures.append(f"input: {error}")
    if result.failures:
        return result
    try:
        report = read_routes(nets, database, def_path, lefs)
    except (OSError, ValueError, RoutesError) as error:
        result.failures.append(f"input: {error}")
        return result

    for name in nets:
        record = report["nets"].get(name)
        if record is None:
            result.failures.append(f"nets: {name} is not in the block")
            continue
        result.nets += 1
        judge_net(name, record, ratings, current, report["dbu"], Path(tech_lef).name, result)
    return result


# --- command ----------------------------------------------------------------

def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.routes")
    parser.add_argument("--tech", required=True, help="tech LEF that holds the DC current ratings")
    parser.add_argument("--current", required=True, help="current of each net in mA")
    parser.add_argument("--net", action="append", default=[], required=True)
    parser.add_argument("--db", help="OpenROAD database of the routed block")
    parser.add_argument("--def", dest="def_path", help="routed DEF, read with the --lef files")
    parser.add_argument("--lef", action="append", default=[])
    options = parser.parse_args(arguments)
    result = check(options.net, options.current, options.tech, options.db, options.def_path, options.lef)
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
