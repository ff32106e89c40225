# ---------------------------------------------------------------------------
# grid.py: template tracks and row pairs in a routed DEF
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from decimal import ROUND_HALF_EVEN, Decimal
from pathlib import Path

from . import template

TEMPLATE      = template.read()
TEMPLATE_SITE = TEMPLATE.text("TEMPLATE_SITE_NAME")
KIT_SITE      = TEMPLATE.text("TEMPLATE_KIT_SITE")
TRACK_STEP    = TEMPLATE.number("TEMPLATE_TRACK_PITCH")
SITE_WIDTH    = TEMPLATE.number("TEMPLATE_SITE_WIDTH")
ROW_HEIGHT    = TEMPLATE.number("TEMPLATE_KIT_ROW_HEIGHT")
TRACK_LAYERS  = TEMPLATE.words("TEMPLATE_TRACK_LAYERS")
PIN_LAYER     = TEMPLATE.text("TEMPLATE_PIN_LAYER")
SIGNAL_LAYER  = TEMPLATE.text("TEMPLATE_SIGNAL_LAYER")
PIN_TRACKS    = {layer: layer for layer in TRACK_LAYERS} | {PIN_LAYER: SIGNAL_LAYER}
ORIENTATIONS  = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
PLACEMENTS    = ("PLACED", "FIXED", "COVER", "FIRM")
TOKEN         = re.compile(r'"[^"]*"|#.*|;|[^\s;]+')
DECIMAL       = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

DEF_STATEMENTS = {"VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY",
                  "HISTORY", "GCELLGRID", "COMPONENTMASKSHIFT"}
DEF_SECTIONS   = {"PROPERTYDEFINITIONS", "VIAS", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES",
                  "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "STYLES",
                  "IOTIMINGS", "FLOORPLANCONSTRAINTS", "TIMINGDISABLES", "PARTITIONS", "EMS"}
COMPONENT_OPTIONS = {"EEQMASTER", "GENERATE", "SOURCE", "FOREIGN", "MASKSHIFT", "HALO", "ROUTEHALO",
                     "WEIGHT", "REGION", "PROPERTY"}
UNNAMED_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"}
LEF_BLOCKS     = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SITE", "ARRAY"} | UNNAMED_BLOCKS


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name:   str
    site:   str
    x:      int
    y:      int
    orient: str
    count:  int
    step:   int


@dataclass(frozen=True)
class Tracks:
    axis:   str
    start:  int
    count:  int
    step:   int
    layers: tuple[str, ...]

    def holds(self, twice: int) -> bool:
        if twice % 2:
            return False
        index, rest = divmod(twice // 2 - self.start, self.step)
        return rest == 0 and 0 <= index < self.count


@dataclass(frozen=True)
class Component:
    name:   str
    macro:  str
    x:      int | None
    y:      int | None
    orient: str | None


@dataclass
class Design:
    dbu:        int | None = None
    die:        list[tuple[int, int]] = field(default_factory=list)
    rows:       list[Row] = field(default_factory=list)
    tracks:     list[Tracks] = field(default_factory=list)
    components: list[Component] = field(default_factory=list)


@dataclass
class Macro:
    name:     str
    source:   str
    sites:    list[str] = field(default_factory=list)
    size:     tuple[Decimal, Decimal] | None = None
    origin:   tuple[Decimal, Decimal] = (Decimal(0), Decimal(0))
    shapes:   list[tuple[str, str, tuple[Decimal, ...]]] = field(default_factory=list)
    unjudged: list[str] = field(default_factory=list)

    @property
    def template(self) -> bool:
        return TEMPLATE_SITE in self.sites


@dataclass
class Result:
    failures: list[str] = field(default_factory=list)
    cells:    int = 0
    shapes:   int = 0

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list[str]:
        summary = f"template cells {self.cells}, pin shapes {self.shapes}"
        return self.failures + [summary, "GRID PASS" if self.passed else "GRID FAIL"]


# --- tokens -----------------------------------------------------------------

def tokens(text: str):
    for number, line in enumerate(text.splitlines(), 1):
        for token in TOKEN.findall(line):
            if token.startswith("#"):
                break
            yield token, number


def number(token: str, where: str) -> Decimal:
    if not DECIMAL.fullmatch(token):
        raise GridError(f"{where}: {token!r} is not a number")
    return Decimal(token)


def integer(token: str, where: str) -> int:
    if not re.fullmatch(r"[-+]?\d+", token):
        raise GridError(f"{where}: {token!r} is not an integer")
    return int(token)


def expect(words: list[str], index: int, word: str, where: str) -> int:
    if index >= len(words) or words[index] != word:
        found = words[index] if index < len(words) else "end of statement"
        raise GridError(f"{where}: expected {word}, found {found}")
    return index + 1


def point(words: list[str], index: int, where: str) -> tuple[int, int, int]:
    index = expect(words, index, "(", where)
    if index + 2 > len(words):
        raise GridError(f"{where}: truncated point")
    x, y = integer(words[index], where), integer(words[index + 1], where)
    return x, y, expect(words, index + 2, ")", where)


# --- DEF --------------------------------------------------------------------

def statements(path: Path):
    """Yield (words, line) for the DEF statements read, skipping other sections."""
    closing = None
    words, start = [], 0
    with open(path, encoding="utf-8", errors="strict") as stream:
        for number, line in enumerate(stream, 1):
            if closing:
                if line.split()[:len(closing)] == closing:
                    closing = None
                continue
            for token in TOKEN.findall(line):
                if token.startswith("#"):
                    break
                if not words:
                    start = number
                    if token in DEF_SECTIONS:
                        closing = ["END", token]
                        break
                    if token == "BEGINEXT":
                        closing = ["ENDEXT"]
                        break
                if token == ";":
                    yield words, start
                    words = []
                    continue
                words.append(token)
                if words == ["END", "DESIGN"]:
                    yield words, start
                    return
                if len(words) == 2 and words[0] == "END":
                    yield words, start
                    words = []
    if words:
        raise GridError(f"{path}:{start}: truncated statement {' '.join(words[:6])}")
    if closing:
        raise GridError(f"{path}: no {' '.join(closing)}, the file is truncated")
    raise GridError(f"{path}: no END DESIGN, the file is truncated")


def read_row(words: list[str], where: str) -> Row:
    if len(words) < 6:
        raise GridError(f"{where}: truncated ROW")
    name, site = words[1], words[2]
    x, y, orient = integer(words[3], where), integer(words[4], where), words[5]
    if orient not in ORIENTATIONS:
        raise GridError(f"{where}: orientation {orient!r}")
    count, step, index = 1, 0, 6
    if index < len(words) and words[index] == "DO":
        if index + 4 > len(words) or words[index + 2] != "BY":
            raise GridError(f"{where}: truncated DO ... BY")
        count, high = integer(words[index + 1], where), integer(words[index + 3], where)
        if count < 1 or high != 1:
            raise GridError(f"{where}: only horizontal rows DO n BY 1 are read")
        index += 4
        if index < len(words) and words[index] == "STEP":
            if index + 3 > len(words):
                raise GridError(f"{where}: truncated STEP")
            step = integer(words[index + 1], where)
            integer(words[index + 2], where)
            index += 3
    if index < len(words) and words[index] != "+":
        raise GridError(f"{where}: unexpected {words[index]!r}")
    return Row(name, site, x, y, orient, count, step)


def read_tracks(words: list[str], where: str) -> Tracks:
    if len(words) < 6 or words[1] not in ("X", "Y") or words[3] != "DO" or words[5] != "STEP":
        raise GridError(f"{where}: expected TRACKS X|Y start DO count STEP step")
    if len(words) < 7:
        raise GridError(f"{where}: truncated TRACKS")
    start, count, step = integer(words[2], where), integer(words[4], where), integer(words[6], where)
    if count < 1 or step < 1:
        raise GridError(f"{where}: track count and step must be positive")
    index, layers = 7, []
    if index < len(words) and words[index] == "MASK":
        index += 2
        if index < len(words) and words[index] == "SAMEMASK":
            index += 1
    if index < len(words):
        index = expect(words, index, "LAYER", where)
        layers = words[index:]
        if not layers:
            raise GridError(f"{where}: LAYER without a name")
    return Tracks(words[1], start, count, step, tuple(layers))


def read_component(words: list[str], where: str) -> Component:
    if len(words) < 3 or words[0] != "-":
        raise GridError(f"{where}: expected - name macro")
    name, macro = words[1], words[2]
    x = y = orient = None
    index = 3
    while index < len(words):
        index = expect(words, index, "+", where)
        if index >= len(words):
            raise GridError(f"{where}: truncated option")
        keyword = words[index]
        if keyword in PLACEMENTS:
            x, y, index = point(words, index + 1, where)
            if index >= len(words) or words[index] not in ORIENTATIONS:
                raise GridError(f"{where}: missing or bad orientation")
            orient, index = words[index], index + 1
        elif keyword == "UNPLACED":
            index += 1
        elif keyword in COMPONENT_OPTIONS:
            index += 1
            while index < len(words) and words[index] != "+":
                index += 1
        else:
            raise GridError(f"{where}: unknown component option {keyword!r}")
    return Component(name, macro, x, y, orient)


def read_def(path: Path) -> Design:
    design, count, inside = Design(), None, False
    for words, line in statements(path):
        where = f"{path}:{line}"
        keyword = words[0]
        if inside:
            if words == ["END", "COMPONENTS"]:
                if len(design.components) != count:
                    raise GridError(f"{where}: COMPONENTS {count} lists {len(design.components)}")
                inside = False
            else:
                design.components.append(read_component(words, where))
        elif keyword == "UNITS":
            if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"]:
                raise GridError(f"{where}: expected UNITS DISTANCE MICRONS n")
            design.dbu = integer(words[3], where)
            if design.dbu < 1:
                raise GridError(f"{where}: database unit must be positive")
        elif keyword == "DIEAREA":
            index = 1
            while index < len(words):
                x, y, index = point(words, index, where)
                design.die.append((x, y))
            if len(design.die) < 2:
                raise GridError(f"{where}: DIEAREA needs two points")
        elif keyword == "ROW":
            design.rows.append(read_row(words, where))
        elif keyword == "TRACKS":
            design.tracks.append(read_tracks(words, where))
        elif keyword == "COMPONENTS":
            if len(words) != 2:
                raise GridError(f"{where}: expected COMPONENTS n")
            count, inside = integer(words[1], where), True
        elif keyword in DEF_STATEMENTS or words == ["END", "DESIGN"]:
            continue
        else:
            raise GridError(f"{where}: unknown statement {' '.join(words[:4])}")
    if inside:
        raise GridError(f"{path}: COMPONENTS has no END COMPONENTS")
    if design.dbu is None:
        raise GridError(f"{path}: no UNITS DISTANCE MICRONS")
    return design


# --- LEF --------------------------------------------------------------------

class Stream:
    def __init__(self, path: Path):
        self.path  = path
        self.items = list(tokens(Path(path).read_text(encoding="utf-8")))
        self.index = 0

    def where(self) -> str:
        line = self.items[min(self.index, len(self.items) - 1)][1] if self.items else 0
        return f"{self.path}:{line}"

    def next(self) -> str:
        if self.index >= len(self.items):
            raise GridError(f"{self.path}: file ends inside a statement or block")
        token = self.items[self.index][0]
        self.index += 1
        return token

    def statement(self) -> list[str]:
        words = []
        while (token := self.next()) != ";":
            words.append(token)
        return words

    def keyword(self) -> str:
        return self.next().upper()

    def skip_block(self, name: str):
        while True:
            if self.keyword() == "END" and self.next() == name:
                return


def read_port(stream: Stream, macro: Macro, pin: str):
    layer = None
    while (keyword := stream.keyword()) != "END":
        where = stream.where()
        words = stream.statement()
        if keyword == "LAYER":
            if not words:
                raise GridError(f"{where}: LAYER without a name")
            layer = words[0]
        elif keyword == "RECT":
            if words[:1] and words[0].upper() == "MASK":
                words = words[2:]
            if len(words) != 4:
                raise GridError(f"{where}: RECT needs four numbers")
            if layer is None:
                raise GridError(f"{where}: RECT before LAYER")
            macro.shapes.append((pin, layer, tuple(number(word, where) for word in words)))
        elif keyword in ("POLYGON", "PATH", "VIA"):
            macro.unjudged.append(f"pin {pin} has a {keyword} shape")
        elif keyword not in ("CLASS", "WIDTH"):
            raise GridError(f"{where}: unknown PORT statement {keyword!r}")


def read_pin(stream: Stream, macro: Macro):
    pin = stream.next()
    while True:
        keyword = stream.keyword()
        if keyword == "END":
            if stream.next() != pin:
                raise GridError(f"{stream.where()}: PIN {pin} closed by another name")
            return
        if keyword == "PORT":
            read_port(stream, macro, pin)
        else:
            stream.statement()


def read_macro(stream: Stream) -> Macro:
    macro = Macro(stream.next(), str(stream.path))
    while True:
        keyword = stream.keyword()
        where = stream.where()
        if keyword == "END":
            if stream.next() != macro.name:
                raise GridError(f"{where}: MACRO {macro.name} closed by another name")
            return macro
        if keyword == "PIN":
            read_pin(stream, macro)
        elif keyword in ("OBS", "DENSITY"):
            while stream.keyword() != "END":
                stream.statement()
        elif keyword == "SITE":
            words = stream.statement()
            if not words:
                raise GridError(f"{where}: SITE without a name")
            macro.sites.append(words[0])
        elif keyword == "SIZE":
            words = stream.statement()
            if len(words) != 3 or words[1].upper() != "BY":
                raise GridError(f"{where}: expected SIZE w BY h")
            macro.size = (number(words[0], where), number(words[2], where))
        elif keyword == "ORIGIN":
            words = stream.statement()
            if len(words) != 2:
                raise GridError(f"{where}: expected ORIGIN x y")
            macro.origin = (number(words[0], where), number(words[1], where))
        else:
            stream.statement()


def read_lef(path: Path) -> dict[str, Macro]:
    stream, macros = Stream(path), {}
    while stream.index < len(stream.items):
        keyword = stream.keyword()
        if keyword == "MACRO":
            macro = read_macro(stream)
            if macro.name in macros:
                raise GridError(f"{path}: MACRO {macro.name} is defined twice")
            macros[macro.name] = macro
        elif keyword == "END":
            if stream.keyword() == "LIBRARY":
                break
            raise GridError(f"{stream.where()}: stray END")
        elif keyword in LEF_BLOCKS:
            stream.skip_block(keyword if keyword in UNNAMED_BLOCKS else stream.next())
        else:
            stream.statement()
    return macros


# --- geometry ---------------------------------------------------------------

def units(value: Decimal, dbu: int) -> int:
    return int((value * dbu).to_integral_value(rounding=ROUND_HALF_EVEN))


def placed_y(component: Component, width: int, height: int, x: int, y: int) -> int:
    """Block y of a macro point (x, y) measured from the macro's lower-left corner."""
    local = {
        "N":  y,
        "S":  height - y,
        "FN": y,
        "FS": height - y,
        "W":  x,
        "E":  width - x,
        "FW": x,
        "FE": width - x,
    }[component.orient]
    return component.y + local


def microns(value: int | Decimal, dbu: int) -> str:
    text = f"{Decimal(value) / dbu:f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


# --- checks -----------------------------------------------------------------

def check_tracks(design: Design) -> list[str]:
    failures, step = [], units(TRACK_STEP, design.dbu)
    for layer in TRACK_LAYERS:
        steps = sorted({tracks.step for tracks in design.tracks if tracks.axis == "Y" and layer in tracks.layers})
        if not steps:
            failures.append(f"tracks: no TRACKS Y statement for {layer}")
        elif len(steps) > 1:
            listed = ", ".join(microns(value, design.dbu) for value in steps)
            failures.append(f"tracks: {layer} Y tracks have more than one step ({listed} um)")
        elif steps[0] != step:
            failures.append(f"tracks: {layer} Y step {microns(steps[0], design.dbu)} um, "
                            f"template needs {microns(step, design.dbu)} um")
    return failures


def check_pins(design: Design, component: Component, macro: Macro, result: Result):
    dbu = design.dbu
    width, height = units(macro.size[0], dbu), units(macro.size[1], dbu)
    for pin, layer, rect in macro.shapes:
        if layer not in PIN_TRACKS:
            continue
        result.shapes += 1
        x1, y1, x2, y2 = (units(value, dbu) for value in rect)
        twice = placed_y(component, width, height, x1, y1) + placed_y(component, width, height, x2, y2)
        track = PIN_TRACKS[layer]
        grids = [tracks for tracks in design.tracks if tracks.axis == "Y" and track in tracks.layers]
        if not any(tracks.holds(twice) for tracks in grids):
            centre = microns(Decimal(twice) / 2, dbu)
            result.failures.append(f"pins: {component.name} ({macro.name}) pin {pin} {layer} "
                                   f"centre y {centre} um is on no {track} Y track")


def on_site(row: Row, x: int) -> bool:
    if row.count == 1:
        return x == row.x
    index, rest = divmod(x - row.x, row.step) if row.step else (-1, 0)
    return rest == 0 and 0 <= index < row.count


def check_row(design: Design, component: Component, site: int, half: int) -> list[str]:
    x, y, dbu = component.x, component.y, design.dbu
    spot = f"{component.name} at ({microns(x, dbu)}, {microns(y, dbu)}) um"
    if component.orient != "N":
        return [f"rows: {spot} is placed {component.orient}, template cells are placed N"]
    failures = []

    # lower and upper rows
    for level, orient in ((y, "N"), (y + half, "FS")):
        rows = [row for row in design.rows if row.site == KIT_SITE and row.y == level]
        place = "at its origin" if level == y else f"{microns(half, dbu)} um above its origin"
        if not rows:
            failures.append(f"rows: {spot} has no {KIT_SITE} row {place}")
            continue
        wrong = sorted({row.orient for row in rows if row.orient != orient})
        if wrong:
            pair = " (odd row pair)" if level == y and wrong == ["FS"] else ""
            failures.append(f"rows: {spot} has the {KIT_SITE} row {place} {'/'.join(wrong)}, needs {orient}{pair}")
        if not any(on_site(row, x) for row in rows):
            failures.append(f"rows: {spot} has its x on no site of the {KIT_SITE} row {place}")
        for row in rows:
            if row.count > 1 and row.step != site:
                failures.append(f"rows: row {row.name} steps {microns(row.step, dbu)} um, "
                                f"{KIT_SITE} is {microns(site, dbu)} um wide")
    return failures


def check(def_path: Path | str, lef_paths: list[Path | str]) -> Result:
    result, macros = Result(), {}
    if not lef_paths:
        result.failures.append("input: no LEF file given")
    for path in lef_paths:
        try:
            for name, macro in read_lef(Path(path)).items():
                if name in macros:
                    result.failures.append(f"input: MACRO {name} in both {macros[name].source} and {path}")
                macros[name] = macro
        except (OSError, UnicodeDecodeError, GridError) as error:
            result.failures.append(f"input: {error}")
    try:
        design = read_def(Path(def_path))
    except (OSError, UnicodeDecodeError, GridError) as error:
        result.failures.append(f"input: {error}")
        return result
    if result.failures:
        return result

    # tracks
    result.failures += check_tracks(design)

    # components
    site, half, missing = units(SITE_WIDTH, design.dbu), units(ROW_HEIGHT, design.dbu), {}
    for component in design.components:
        macro = macros.get(component.macro)
        if macro is None:
            missing.setdefault(component.macro, []).append(component.name)
            continue
        if component.orient is None:
            result.failures.append(f"input: {component.name} ({component.macro}) is unplaced")
            continue
        if not macro.template:
            continue
        result.cells += 1
        if macro.size is None:
            result.failures.append(f"input: template {macro.name} has no SIZE")
            continue
        if macro.origin != (0, 0):
            result.failures.append(f"input: template {macro.name} has ORIGIN other than 0 0, not judged")
            continue
        result.failures += [f"pins: {macro.name} {text}, not judged" for text in macro.unjudged]
        check_pins(design, component, macro, result)
        result.failures += check_row(design, component, site, half)
    for name, users in sorted(missing.items()):
        more = f" and {len(users) - 1} more" if len(users) > 1 else ""
        result.failures.append(f"input: {name} is in no given LEF, used by {users[0]}{more}")
    if not result.cells:
        result.failures.append(f"input: no component uses a {TEMPLATE_SITE} macro, nothing to judge")
    return result


# --- command ----------------------------------------------------------------

def main(arguments: list[str]) -> int:
    if len(arguments) < 2:
        print("usage: python3 -m perivolt.grid DEF LEF [LEF ...]", file=sys.stderr)
        return 2
    result = check(arguments[0], arguments[1:])
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
