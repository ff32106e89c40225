# ---------------------------------------------------------------------------
# verilog.py: Verilog model of a cell from its Liberty view
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty
from .spice import SimulationError

GENERATOR  = "perivolt/verilog.py"

# Table entry that the specify block takes, by its index values
SLEW       = 0.045
LOAD       = 10.0

TOKEN      = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+', re.S)
OPERATORS  = {"!": "~", "&": "&", "|": "|", "^": "^", "(": "(", ")": ")", " ": " "}
DIRECTIONS = ("input", "output", "inout")
LEGAL      = "legal"


class LibertyReadError(SimulationError):
    pass


@dataclass
class Group:
    kind:       str
    arguments:  list[str]
    attributes: dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def children(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, *arguments: str) -> Group:
        found = [group for group in self.children(kind) if not arguments or tuple(group.arguments) == arguments]
        if len(found) != 1:
            raise LibertyReadError(f"{self.kind} ({', '.join(self.arguments)}) has {len(found)} "
                                   f"{kind} {' '.join(arguments)} groups")
        return found[0]

    def attribute(self, name: str) -> str:
        if name not in self.attributes:
            raise LibertyReadError(f"{self.kind} ({', '.join(self.arguments)}) has no {name}")
        return self.attributes[name]


# --- reading ----------------------------------------------------------------

def tokens(text: str) -> list[str]:
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyReadError(f"unreadable text at character {position}")
        word = match.group()
        position = match.end()
        if word.isspace() or word.startswith(("/*", "//")) or word == "\\\n":
            continue
        found.append(word[1:-1] if word.startswith('"') else word)
    return found


def parse(text: str) -> Group:
    words = tokens(text)
    root = Group("", [])
    stack = [root]
    index = 0

    def expect(symbol: str) -> None:
        nonlocal index
        if index >= len(words) or words[index] != symbol:
            seen = words[index] if index < len(words) else "the end"
            raise LibertyReadError(f"expected {symbol!r}, found {seen!r}")
        index += 1

    while index < len(words):
        word = words[index]
        if word == "}":
            if len(stack) == 1:
                raise LibertyReadError("a '}' closes no group")
            stack.pop()
            index += 1
            continue
        name = word
        index += 1
        if index < len(words) and words[index] == ":":
            index += 1
            if index >= len(words):
                raise LibertyReadError(f"{name} has no value")
            stack[-1].attributes[name] = words[index]
            index += 1
            expect(";")
            continue
        expect("(")
        arguments = []
        while index < len(words) and words[index] != ")":
            if words[index] != ",":
                arguments.append(words[index])
            index += 1
        expect(")")
        if index < len(words) and words[index] == "{":
            index += 1
            group = Group(name, arguments)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            stack[-1].attributes[name] = arguments
            if index < len(words) and words[index] == ";":
                index += 1
    if len(stack) != 1:
        raise LibertyReadError(f"group {stack[-1].kind} ({', '.join(stack[-1].arguments)}) is not closed")
    libraries = root.children("library")
    if len(libraries) != 1:
        raise LibertyReadError(f"the file holds {len(libraries)} libraries")
    return libraries[0]


def read(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyReadError(f"{path}: {error}") from error
    try:
        return parse(text)
    except LibertyReadError as error:
        raise LibertyReadError(f"{path}: {error}") from error


def numbers(values: list[str] | str) -> list[float]:
    values = [values] if isinstance(values, str) else values
    try:
        return [float(word) for value in values for word in value.split(",") if word.strip()]
    except ValueError as error:
        raise LibertyReadError(f"unreadable numbers {values!r}") from error


# Entry of a table at the given index values, with its row and column
def entry(table: Group, slew: float, load: float) -> tuple[float, int, int]:
    first, second = numbers(table.attribute("index_1")), numbers(table.attribute("index_2"))
    rows = [numbers(value) for value in table.attribute("values")]
    if len(rows) != len(first) or any(len(values) != len(second) for values in rows):
        raise LibertyReadError(f"{table.kind} is not {len(first)} x {len(second)}")
    try:
        row, column = first.index(slew), second.index(load)
    except ValueError as error:
        raise LibertyReadError(f"{table.kind} has no entry at {slew:g} ns and {load:g} fF") from error
    return rows[row][column], row, column


# --- writing ----------------------------------------------------------------

def expression(function: str) -> str:
    text = function.strip()
    if not text or re.search(r"[^\w!&|^() ]", text):
        raise LibertyReadError(f"function {function!r} is not a plain expression")
    return re.sub(r"[!&|^() ]", lambda match: OPERATORS[match.group()], text)


# Ports in the schematic's order, less the Liberty's supply pins
def ordered(cell: Group, ports: list[str]) -> list[str]:
    supplies = {group.arguments[0] for group in cell.children("pg_pin")}
    names = [port for port in ports if port not in supplies]
    pins = [pin.arguments[0] for pin in cell.children("pin")]
    if sorted(names) != sorted(pins):
        raise LibertyReadError(f"the schematic's ports {' '.join(names)} are not the Liberty's pins {' '.join(pins)}")
    return names


def model(library: Group, described: liberty.Cell, ports: list[str], source: str,
          slew: float = SLEW, load: float = LOAD) -> str:
    name = described.name
    cell = library.child("cell", name)
    pins = {pin.arguments[0]: pin for pin in cell.children("pin")}
    if not pins:
        raise LibertyReadError(f"cell {name} has no pins")
    names = ordered(cell, ports)
    directions = {pin: pins[pin].attribute("direction") for pin in names}
    strange = [f"{pin} ({direction})" for pin, direction in directions.items() if direction not in DIRECTIONS]
    if strange:
        raise LibertyReadError(f"cell {name} has pins of no direction the model knows: {', '.join(strange)}")
    outputs = [pin for pin in names if directions[pin] == "output"]
    if not outputs:
        raise LibertyReadError(f"cell {name} has no output")
    stray = [pin for pin in described.pair if directions.get(pin) != "input"]
    if stray:
        raise LibertyReadError(f"the legal pair of {name} names {', '.join(stray)}, not an input of the Liberty")
    if LEGAL in names:
        raise LibertyReadError(f"cell {name} has a pin {LEGAL}, the name of the model's own wire")
    width = max(len(pin) for pin in names)

    lines = [f"// {name}.v: generated by {GENERATOR} from {source}", "",
             "`timescale 1ns / 1ps", "", f"module {name} ({', '.join(names)});"]
    lines += [f"  {directions[pin].ljust(6)} {pin};" for pin in names]

    # Drive X unless the pair is complementary, since an equal pair, X or Z
    # leaves the CML outputs between levels
    first, second = described.pair
    functions = {pin: expression(pins[pin].attribute("function")) for pin in outputs}
    functions = {pin: text if re.fullmatch(r"\w+", text) else f"({text})" for pin, text in functions.items()}
    reach = max(len(text) for text in functions.values())
    lines += ["", "  // X off the legal pair", f"  wire {LEGAL} = ({first} ^ {second}) === 1'b1;", ""]
    lines += [f"  assign {pin.ljust(width)} = {LEGAL} ? {functions[pin].ljust(reach)} : 1'bx;" for pin in outputs]

    # One path a timing arc, rise and fall of the output
    paths, place = [], None
    for pin in outputs:
        for timing in pins[pin].children("timing"):
            related = timing.attribute("related_pin")
            rise, row, column = entry(timing.child("cell_rise"), slew, load)
            fall, _, _ = entry(timing.child("cell_fall"), slew, load)
            place = (row, column)
            paths.append(f"    ({related.ljust(width)} => {pin.ljust(width)}) = ({rise:.4f}, {fall:.4f});")
    if not paths:
        raise LibertyReadError(f"cell {name} has no timing arcs")
    lines += ["", f"  // cell_rise and cell_fall at {slew:g} ns input slew and {load:g} fF load,",
              f"  // row {place[0] + 1} and column {place[1] + 1} of each table",
              "  specify", *paths, "  endspecify", "endmodule", ""]
    return "\n".join(lines)


# The legal pair comes from the cell's [[cell]] entry of the sign-off
# configuration, the port order from the schematic's .subckt line
def generate(lib: Path, config: Path, schematic: Path, name: str, source: str | None = None,
             slew: float = SLEW, load: float = LOAD) -> str:
    described = liberty.cell(liberty.read_config(config), name)
    ports = liberty.ports(schematic, name)
    return model(read(lib), described, ports, str(lib) if source is None else source, slew, load)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.verilog")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        text = generate(options.lib, options.config, options.schematic, options.cell)
    except SimulationError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
