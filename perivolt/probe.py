# ---------------------------------------------------------------------------
# probe.py: current probe on a diode net for command benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from perivolt.spice import FAULT

MODELS   = {"sg13_lv_nmos", "sg13_lv_pmos"}
SOURCE   = "Vprobe"
TOKEN    = re.compile(r"\S+")
COMMENT  = re.compile(r"\s[$;]")
ANALYSIS = re.compile(r"^\s*No\. of Data Rows\s*:", re.M)
MISSED   = re.compile(r"^\s*(error:\s*measure\s+\S+|\.?meas\w*\s.*\bfailed!\s*$)", re.I)


class ProbeError(RuntimeError):
    pass


@dataclass
class Statement:
    first:  int
    tokens: list[tuple[int, int, int, str]]


# --- netlist ----------------------------------------------------------------

def statements(lines: list[str], start: int, end: int) -> list[Statement]:
    found = []
    for number in range(start, end):
        line = lines[number]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        continued = stripped.startswith("+")
        if continued and not found:
            raise ProbeError(f"line {number + 1}: continuation without a statement")
        if not continued:
            found.append(Statement(number, []))
        statement = found[-1]

        # Token spans past '+' and before an inline comment
        offset = line.index("+") + 1 if continued else 0
        cut = COMMENT.search(line, offset)
        body = line[offset:cut.start() if cut else len(line)]
        for match in TOKEN.finditer(body):
            statement.tokens.append((number, offset + match.start(), offset + match.end(), match.group()))
    return found


def subcircuit(lines: list[str], cell: str) -> tuple[int, int]:
    spans = []
    depth = 0
    opened = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"line {number + 1}: .subckt without a name")
            if depth == 0 and words[1].lower() == cell.lower():
                opened = number
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise ProbeError(f"line {number + 1}: .ends without .subckt")
            depth -= 1
            if depth == 0 and opened is not None:
                spans.append((opened, number))
                opened = None
    if depth or opened is not None:
        raise ProbeError("a .subckt has no .ends")
    if not spans:
        raise ProbeError(f"no .subckt {cell}")
    if len(spans) > 1:
        raise ProbeError(f".subckt {cell} is defined {len(spans)} times")
    return spans[0]


def mosfet(statement: Statement) -> list[str] | None:
    words = [token[3] for token in statement.tokens]
    if not words[0].lower().startswith("x"):
        return None
    named = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if named < len(words) and words[named].startswith("="):
        named -= 1
    if named < 2 or words[named - 1].lower() not in MODELS:
        return None
    nodes = words[1:named - 1]
    if len(nodes) != 4:
        raise ProbeError(f"line {statement.first + 1}: {words[0]} has {len(nodes)} terminals, not 4")
    return nodes


# A node on the net: the net itself or, in a netlist extracted with
# resistance, one of its pieces NET__something joined to it by wire resistors
def on_net(node: str, net: str) -> bool:
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


# Token index of the diode's end on the net, or 0. Extraction lists source
# and drain in either order, so take whichever of them is on the net; with
# resistance the gate and the end may sit on different pieces of it.
def diode_terminal(nodes: list[str], net: str) -> int:
    drain, gate, source = nodes[:3]
    if not on_net(gate, net) or on_net(drain, net) == on_net(source, net):
        return 0
    return 1 if on_net(drain, net) else 3


# A name not yet in the cell, taken at once
def fresh(words: set[str], name: str) -> str:
    found = name
    suffix = 1
    while found.lower() in words:
        suffix += 1
        found = f"{name}_{suffix}"
    words.add(found.lower())
    return found


def inner_net(words: set[str], net: str) -> str:
    return fresh(words, f"probe_{net}")


def probe(text: str, cell: str, net: str) -> str:
    lines = text.splitlines(keepends=True)
    opened, closed = subcircuit(lines, cell)
    heading, *inside = statements(lines, opened, closed)

    # Top-level statements of the cell
    depth = 0
    devices = []
    words = {token[3].lower() for token in heading.tokens}
    for statement in inside:
        if not statement.tokens:
            continue
        keyword = statement.tokens[0][3].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            words.update(token[3].lower() for token in statement.tokens)
            nodes = mosfet(statement)
            if nodes:
                terminal = diode_terminal(nodes, net)
                if terminal:
                    devices.append((statement, terminal))
    if not devices:
        raise ProbeError(f"no sg13_lv MOSFET in {cell} is a diode on {net} or its pieces {net}__*")
    if SOURCE.lower() in words:
        raise ProbeError(f"{cell} already holds an instance {SOURCE}")

    # Diode ends by the node they sit on, in the order first met
    ends: dict[str, tuple[str, list[tuple[int, int, int]]]] = {}
    for statement, terminal in devices:
        number, start, end, node = statement.tokens[terminal]
        ends.setdefault(node.lower(), (node, []))[1].append((number, start, end))

    # One node: its diode ends onto one inner net, Vprobe between them.
    # Several pieces: each piece's ends onto an inner net of their own
    # through a zero-volt source, so the wire network keeps its shape. A B
    # source drives their sum from ground through Vprobe back to ground, so
    # i(Vprobe) is the diode's current, positive into the ends, as above
    added = []
    if len(ends) == 1:
        node, places = next(iter(ends.values()))
        inner = inner_net(words, net)
        moved = [(places, inner)]
        added.append(f"{SOURCE} {node} {inner} 0")
    else:
        moved = []
        sources = []
        for node, places in ends.values():
            inner = fresh(words, f"probe_{node}")
            source = fresh(words, f"{SOURCE}_{node}")
            moved.append((places, inner))
            sources.append(source)
            added.append(f"{source} {node} {inner} 0")
        total = fresh(words, f"probe_{net}_sum")
        adder = fresh(words, "Bprobe")
        added.append(f"{adder} 0 {total} I = " + " + ".join(f"i({source})" for source in sources))
        added.append(f"{SOURCE} {total} 0 0")

    # One end a statement, so no line holds two
    for places, inner in moved:
        for number, start, end in places:
            lines[number] = lines[number][:start] + inner + lines[number][end:]
    ending = lines[closed][len(lines[closed].rstrip("\r\n")):] or "\n"
    lines[closed:closed] = [line + ending for line in added]
    return "".join(lines)


# --- deck -------------------------------------------------------------------

def compose(bench: str, header: Path, netlist: Path) -> str:
    lines = bench.splitlines(keepends=True)
    if not lines:
        raise ProbeError("empty bench deck")
    title = lines[0] if lines[0].endswith("\n") else lines[0] + "\n"
    includes = [f".include {Path(header).resolve()}\n", f".include {Path(netlist).resolve()}\n"]
    return "".join([title] + includes + lines[1:])


# Pass a measure that found nothing, whose figure signoff then reads as
# missing; any other error voids the run
def check(output: str) -> None:
    for line in output.splitlines():
        if FAULT.search(line) and not MISSED.match(line):
            raise ProbeError(f"ngspice: {line.strip()}")
    if not ANALYSIS.search(output):
        raise ProbeError("ngspice ran no analysis")


# --- running ----------------------------------------------------------------

def variable(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise ProbeError(f"{name} is not set")
    return value


def read(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProbeError(f"{what} {path}: {error}") from error


def run(bench: Path, cell: str, net: str) -> None:
    netlist = Path(variable("SIGNOFF_NETLIST"))
    header  = Path(variable("SIGNOFF_HEADER"))
    folder  = Path(variable("SIGNOFF_DIR"))
    if not header.is_file():
        raise ProbeError(f"no header {header}")
    probed = probe(read(netlist, "netlist"), cell, net)
    text   = compose(read(bench, "bench deck"), header, folder / "probed.spice")

    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise ProbeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probed.spice").write_text(probed)
    (folder / "run.sp").write_text(text)

    # Merge stderr into stdout, where signoff reads ngspice's errors with the figures
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    sys.stdout.write(result.stdout)
    sys.stdout.flush()
    if result.returncode != 0:
        raise ProbeError(f"ngspice exited {result.returncode}")
    check(result.stdout)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.probe")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("bench", type=Path)
    options = parser.parse_args(arguments)
    try:
        run(options.bench, options.cell, options.net)
    except ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
