# ---------------------------------------------------------------------------
# liberty.py: Liberty characterisation of the library's row cells
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spice, waveform
from .spice import ROOT, Corner, SimulationError

CONFIG    = ROOT / "signoff" / "perivolt.toml"
CELL      = "rx_cml"
GENERATOR = "perivolt/liberty.py"

# Input slew (ns, 20% to 80%) and the load on each output (fF), closer
# at the fast end, where the output slew bends most
SLEWS     = (0.01, 0.015, 0.02, 0.03, 0.045, 0.065, 0.095, 0.14, 0.2, 0.3)
LOADS     = (2.0, 3.0, 4.5, 6.5, 10.0, 14.0, 20.0, 29.0, 42.0, 60.0)

LOWER     = 0.2
MIDDLE    = 0.5
UPPER     = 0.8
LEAD_NS   = 1.0
HOLD_NS   = 4.0
STEP_PS   = 2.0
TAIL_NS   = 0.1
JOBS      = 8

# Static current is averaged over the last stretch of each hold
QUIET_NS  = 0.5

# Frequency of the AC runs that give a pin's capacitance
PROBE_HZ  = 1e6

KIT_SECTIONS = {
    "mos": ("cornerMOSlv.lib", "cornerMOShv.lib"),
    "res": ("cornerRES.lib",),
    "cap": ("cornerCAP.lib",),
    "hbt": ("cornerHBT.lib",),
    "dio": ("cornerDIO.lib",),
}
LEVEL = re.compile(r"^\s*vdd\s*([-+])\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*$")

# Pin kinds of a schematic's PININFO line, as the LEF writer reads them
PININFO    = re.compile(r"^\*\.PININFO\s+(.*)$", re.I)
PIN        = re.compile(r"([A-Za-z_][A-Za-z0-9_]*):([IOBPG])")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SUPPLIES   = {"P": "primary_power", "G": "primary_ground"}
RAILS      = {"VDD": "P", "VSS": "G"}


class LibertyError(SimulationError):
    pass


@dataclass(frozen=True)
class Arc:
    related:  str
    output:   str
    positive: bool


@dataclass(frozen=True)
class Cell:
    name:    str
    pair:    tuple[str, str]
    follows: dict[str, str]
    bias:    tuple[str, ...]
    levels:  dict[str, tuple[str | float, str | float]]
    fixture: str

    @property
    def outputs(self) -> list[str]:
        return list(self.follows)

    @property
    def arcs(self) -> list[Arc]:
        return [Arc(related, output, related == self.follows[output])
                for output in self.outputs for related in self.pair]


@dataclass(frozen=True)
class Run:
    name:  str
    slew:  float
    loads: dict


@dataclass
class Tables:
    delay:      dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy:     dict = field(default_factory=dict)


@dataclass(frozen=True)
class Port:
    name: str
    kind: str

    @property
    def loads(self) -> bool:
        return self.kind in "IB"


# A row cell without logic: its ports and the fixture that holds them
@dataclass(frozen=True)
class Plain:
    name:    str
    ports:   tuple[Port, ...]
    fixture: str

    @property
    def supply(self) -> str:
        return next(port.name for port in self.ports if port.kind == "P")


@dataclass
class PlainView:
    cell:        Plain
    area:        float
    capacitance: dict
    leakage:     float
    source:      str


@dataclass
class Library:
    corner:      Corner
    cell:        Cell
    area:        float
    slews:       tuple
    loads:       tuple
    tables:      Tables
    capacitance: dict
    leakage:     dict
    source:      str
    plain:       list = field(default_factory=list)


# --- configuration ----------------------------------------------------------

def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from error


# Configuration with its included files; corners of one name add up
def read_config(path: Path) -> dict:
    top = read_toml(path)
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [read_toml(ROOT / name) for name in included] + [top]
    merged = {"corner": {}, "cell": [], "library": {}}
    for part in parts:
        for entry in part.get("corner", []):
            known = merged["corner"].setdefault(entry.get("name"), {})
            clash = [key for key in entry if key != "name" and key in known]
            if clash:
                raise LibertyError(f"{path}: corner {entry.get('name')} sets {', '.join(clash)} twice")
            known.update(entry)
        merged["cell"] += part.get("cell", [])
        merged["library"].update(part.get("library", {}))
    return merged


def corner(config: dict, name: str) -> Corner:
    entry = config["corner"].get(name)
    if entry is None:
        raise LibertyError(f"no corner {name} in the configuration")
    try:
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                      dict(entry.get("params", {})))
    except (KeyError, TypeError, ValueError) as error:
        raise LibertyError(f"corner {name} is incomplete: {error}") from error


def level(value: str | float, vdd: float) -> float:
    if isinstance(value, (int, float)):
        return float(value)
    match = LEVEL.match(str(value))
    if not match:
        raise LibertyError(f"unreadable level {value!r}")
    offset = float(match[2])
    return vdd + offset if match[1] == "+" else vdd - offset


# The pair of legal = "A ^ A_N" switches together; Y follows its first
# input and Y_N its second
def cell(config: dict, name: str = CELL) -> Cell:
    entries = [entry for entry in config["cell"] if entry.get("name") == name]
    if len(entries) != 1:
        raise LibertyError(f"the configuration has {len(entries)} [[cell]] entries for {name}")
    settings = dict(config["library"], **entries[0])
    missing = [key for key in ("legal", "bias", "levels", "fixture") if key not in settings]
    if missing:
        raise LibertyError(f"[[cell]] {name} has no " + ", ".join(missing))
    legal = re.fullmatch(r"\s*\(?\s*(\w+)\s*\^\s*(\w+)\s*\)?\s*", settings["legal"])
    if not legal:
        raise LibertyError(f"[[cell]] {name}: legal = {settings['legal']!r} is not one complementary pair")
    pair = (legal[1], legal[2])
    follows = {"Y": pair[0], "Y_N": pair[1]}
    levels = settings["levels"]
    absent = [pin for pin in (*pair, *follows) if pin not in levels]
    if absent:
        raise LibertyError(f"[[cell]] {name} gives no levels for " + ", ".join(absent))
    for pin in (*pair, *follows):
        if not isinstance(levels[pin], list) or len(levels[pin]) != 2:
            raise LibertyError(f"[[cell]] {name}: levels of {pin} are not a pair")
    return Cell(name, pair, follows, tuple(settings["bias"]),
                {pin: tuple(levels[pin]) for pin in levels}, settings["fixture"])


# --- cells without logic ----------------------------------------------------

def pininfo(schematic: Path) -> tuple[Port, ...]:
    try:
        lines = Path(schematic).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{schematic}: {error}") from error
    found = {}
    for line in lines:
        match = PININFO.match(line)
        if not match:
            continue
        for word in match[1].split():
            pin = PIN.fullmatch(word)
            if not pin:
                raise LibertyError(f"{schematic}: unreadable pin {word!r}")
            if pin[1] in found:
                raise LibertyError(f"{schematic}: pin {pin[1]} given twice")
            found[pin[1]] = pin[2]
    if not found:
        raise LibertyError(f"{schematic}: no *.PININFO line")
    return tuple(Port(name, kind) for name, kind in found.items())


# Row cells of the library other than the characterised buffer. A bench
# stands in for their logic, so they get pins, area and leakage, no arcs
def plain_cells(config: dict) -> list[str]:
    found = []
    for name in config["library"].get("cells", []):
        entries = [entry for entry in config["cell"] if entry.get("name") == name]
        settings = dict(config["library"], **(entries[0] if len(entries) == 1 else {}))
        if name != CELL and settings.get("row", True) is not False:
            found.append(name)
    return found


def plain(config: dict, name: str) -> Plain:
    entries = [entry for entry in config["cell"] if entry.get("name") == name]
    if len(entries) != 1:
        raise LibertyError(f"the configuration has {len(entries)} [[cell]] entries for {name}")
    settings = dict(config["library"], **entries[0])
    if "bench" not in settings:
        raise LibertyError(f"[[cell]] {name} names no bench, so it has logic that is not characterised")
    missing = [key for key in ("fixture", "schematic") if key not in settings]
    if missing:
        raise LibertyError(f"[[cell]] {name} has no " + ", ".join(missing))
    described = Plain(name, pininfo(ROOT / settings["schematic"].format(cell=name)), settings["fixture"].strip())
    kinds = [port.kind for port in described.ports]
    if kinds.count("P") != 1 or kinds.count("G") != 1:
        raise LibertyError(f"{name} has {kinds.count('P')} power and {kinds.count('G')} ground pins, not one of each")

    # Each loaded pin takes its operating point from the fixture
    loose = [port.name for port in described.ports
             if port.loads and not re.search(rf"(?i)(?<!\S){re.escape(port.name)}(?!\S)", described.fixture)]
    if loose:
        raise LibertyError(f"the fixture of {name} holds no " + ", ".join(loose))

    # The Liberty quotes the fixture in a comment
    if "*/" in described.fixture:
        raise LibertyError(f"the fixture of {name} would close the comment that quotes it")
    return described


# --- decks ------------------------------------------------------------------

# The model sections that signoff puts in front of its own decks
def header(corner: Corner) -> str:
    folder = spice.models()
    sections = {"mos": corner.process, "res": corner.res, "cap": corner.cap,
                "hbt": corner.hbt, "dio": corner.process}
    lines = [f"* {corner.name}"]
    for kind, files in KIT_SECTIONS.items():
        lines += [f".lib {folder / file} {kind}_{sections[kind]}" for file in files]
    lines.append(f".include {folder / 'sg13g2_bondpad.lib'}")
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def ports(netlist: Path, name: str) -> list[str]:
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{netlist}: {error}") from error
    found = re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
    if len(found) != 1:
        raise LibertyError(f"{netlist}: {len(found)} definitions of .subckt {name}")
    words = found[0].replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def instance(cell: Cell, netlist: Path) -> str:
    names = ports(netlist, cell.name)
    expected = {*cell.pair, *cell.outputs, *cell.bias, "VDD", "VSS"}
    if set(names) != expected:
        raise LibertyError(f"{netlist}: {cell.name} has ports {' '.join(names)}, not {' '.join(sorted(expected))}")
    nodes = ["0" if port == "VSS" else port for port in names]
    return f"Xdut {' '.join(nodes)} {cell.name}"


def common(cell: Cell, corner: Corner, netlist: Path, bias: Path, title: str) -> list[str]:
    return [f"* {title}", header(corner).rstrip("\n"),
            f".include {Path(netlist).resolve()}", f".include {Path(bias).resolve()}",
            cell.fixture.strip(), instance(cell, netlist), "Vvdd VDD 0 {vdd}"]


# Full ramp of a straight input edge, to the picosecond
def ramp(slew: float) -> float:
    return round(slew / (UPPER - LOWER), 3)


# Edge times of a run: the pair rises at the first and falls at the second
def schedule(slew: float) -> tuple[float, float, float]:
    duration = ramp(slew)
    first = LEAD_NS
    second = first + duration + HOLD_NS
    return first, second, second + duration + HOLD_NS


def source(name: str, node: str, low: float, high: float, slew: float, rising_first: bool) -> str:
    first, second, _ = schedule(slew)
    duration = ramp(slew)
    start, other = (low, high) if rising_first else (high, low)
    points = [(0, start), (first, start), (first + duration, other),
              (second, other), (second + duration, start)]
    text = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def transient(cell: Cell, corner: Corner, netlist: Path, bias: Path, run: Run) -> str:
    true, false = cell.pair
    low, high = (level(value, corner.vdd) for value in cell.levels[true])
    _, _, stop = schedule(run.slew)
    lines = common(cell, corner, netlist, bias, f"{cell.name} {run.name} at {corner.name}")
    lines += [source("Vtrue", true, low, high, run.slew, True),
              source("Vfalse", false, low, high, run.slew, False)]
    lines += [f"Cload_{pin} {pin} 0 {load:g}f" for pin, load in run.loads.items()]
    vectors = " ".join(f"v({pin})" for pin in (*cell.pair, *cell.outputs))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop + TAIL_NS:.6g}n 0 {STEP_PS:g}p",
              f"wrdata waves.txt {vectors} i(vvdd) i(vtrue) i(vfalse)",
              "let points = length(time)", 'echo "points = $&points"', ".endc", ".end", ""]
    return "\n".join(lines)


# A source between the fixture and the pin carries the AC test signal.
# The pin's admittance is its current over its own voltage, so the
# fixture's output impedance drops out
def probe(pin: str, inner: str) -> list[str]:
    return [f"Vtest {pin} {inner} dc 0 ac 1", ".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"let admittance = i(vtest) / v({inner})",
            f"let cap_ff = imag(admittance) / (2 * pi * {PROBE_HZ:g}) * 1e15",
            'echo "cap_ff = $&cap_ff"', ".endc", ".end", ""]


def bias_deck(cell: Cell, corner: Corner, netlist: Path, bias: Path, pin: str) -> str:
    true, false = cell.pair
    low, high = (level(value, corner.vdd) for value in cell.levels[true])
    lines = common(cell, corner, netlist, bias, f"{cell.name} {pin} capacitance at {corner.name}")
    inner = f"{pin}_pin"
    lines[-2] = re.sub(rf"(?<=\s){re.escape(pin)}(?=\s)", inner, lines[-2], count=1)
    lines += [f"Vtrue {true} 0 {high:g}", f"Vfalse {false} 0 {low:g}", *probe(pin, inner)]
    return "\n".join(lines)


def plain_instance(cell: Plain, netlist: Path, probed: str | None = None) -> str:
    names = ports(netlist, cell.name)
    kinds = {port.name: port.kind for port in cell.ports}
    if sorted(names) != sorted(kinds):
        raise LibertyError(f"{netlist}: {cell.name} has ports {' '.join(names)}, not {' '.join(kinds)}")
    nodes = ["0" if kinds[name] == "G" else f"{name}_pin" if name == probed else name for name in names]
    return f"Xdut {' '.join(nodes)} {cell.name}"


# Supply current at the operating point, or the capacitance of the probed
# pin with the fixture holding the others
def plain_deck(cell: Plain, corner: Corner, netlist: Path, probed: str | None = None) -> str:
    title = f"{probed} capacitance" if probed else "supply current"
    lines = [f"* {cell.name} {title} at {corner.name}", header(corner).rstrip("\n"),
             f".include {Path(netlist).resolve()}", cell.fixture, plain_instance(cell, netlist, probed),
             f"Vsupply {cell.supply} 0 {{vdd}}"]
    if probed:
        lines += probe(probed, f"{probed}_pin")
    else:
        lines += [".control", "op", "let supply_a = -i(vsupply)", 'echo "supply_a = $&supply_a"',
                  ".endc", ".end", ""]
    return "\n".join(lines)


# --- running ----------------------------------------------------------------

def runs(cell: Cell, slews: tuple = SLEWS, loads: tuple = LOADS) -> list[Run]:
    found = []
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            found.append(Run(f"s{row}_c{column}", slew, {pin: load for pin in cell.outputs}))
    return found


# Clear an earlier run's waveforms, which a failed run would leave behind
def simulate(text: str, folder: Path, names: list[str]) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    spice.spiceinit(folder)
    return spice.run(text, folder, names)


def run_all(jobs: list[tuple[str, Path, list[str]]], workers: int = JOBS) -> list[dict[str, float]]:
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, text, folder, names) for text, folder, names in jobs]
        return [future.result() for future in futures]


# --- measurement ------------------------------------------------------------

@dataclass
class Measured:
    edges:    dict
    inputs:   dict
    charge:   dict
    static:   dict
    energy:   dict


# Both events of one run, in ns, A and V: edges, the input charges, the
# static supply current and the supply energy beyond it
def measure(cell: Cell, corner: Corner, run: Run, path: Path) -> Measured:
    waves = waveform.read(path)
    time = [value * 1e9 for value in waveform.vector(waves, "time")]
    supply = [-value for value in waveform.vector(waves, "i(vvdd)")]
    first, second, stop = schedule(run.slew)
    windows = {"rise": (first, second), "fall": (second, stop)}

    # Static current before the first edge and at the end of each hold
    quiet = {end: waveform.integral(time, supply, end - QUIET_NS, end) / QUIET_NS for end in (first, second, stop)}
    measured = Measured({}, {}, {}, {"true": quiet[second], "false": (quiet[first] + quiet[stop]) / 2}, {})

    for event, (begin, end) in windows.items():
        for pin in cell.pair:
            measured.inputs[(pin, event)] = waveform.edge(time, waveform.vector(waves, f"v({pin})"),
                                                          begin, end, LOWER, UPPER)
        for pin in cell.outputs:
            measured.edges[(pin, event)] = waveform.edge(time, waveform.vector(waves, f"v({pin})"),
                                                         begin, end, LOWER, UPPER)
        for pin, name in zip(cell.pair, ("i(vtrue)", "i(vfalse)")):
            current = [-value for value in waveform.vector(waves, name)]
            measured.charge[(pin, event)] = waveform.integral(time, current, begin, end)
        static = (quiet[begin] + quiet[end]) / 2
        measured.energy[event] = corner.vdd * (waveform.integral(time, supply, begin, end) - static * (end - begin))
    return measured


def check_levels(cell: Cell, corner: Corner, measured: Measured, run: Run) -> None:
    for output in cell.outputs:
        highest_zero, lowest_one = (level(value, corner.vdd) for value in cell.levels[output])
        for event in ("rise", "fall"):
            edge = measured.edges[(output, event)]
            low, high = sorted((edge.start, edge.final))
            if low > highest_zero or high < lowest_one:
                raise LibertyError(f"{run.name}: {output} swings {low:.4f} V to {high:.4f} V, "
                                   f"outside its levels {highest_zero:.4f} V and {lowest_one:.4f} V")


# --- tables -----------------------------------------------------------------

# Direction of the output when the first input of the pair rises or falls
def direction(cell: Cell, output: str, event: str) -> str:
    if cell.follows[output] == cell.pair[0]:
        return event
    return "fall" if event == "rise" else "rise"


# A timing table must be positive and grow with load. Along input slew it
# need not grow: at tt the fall slew of Y dropped by up to 6 ps as the
# input slew rose from 10 ps to 80 ps
def check_table(name: str, values: list[list[float]]) -> None:
    for row, entries in enumerate(values):
        for column, value in enumerate(entries):
            if not (math.isfinite(value) and value > 0):
                raise LibertyError(f"{name}: entry ({row}, {column}) is {value:.4g}, not positive")
            if column and value <= entries[column - 1]:
                raise LibertyError(f"{name}: entry ({row}, {column}) does not grow with load")


# Every output switches in each event, and a timer adds half C VDD squared
# for each output transition, so each output's table holds its share of the
# event's supply energy beyond the static current, less that half C VDD
# squared. A constant-current cell then sums to its static power alone.
def tables(cell: Cell, measured: dict, slews: tuple, loads: tuple, vdd: float) -> Tables:
    found = Tables()
    share = 1 / len(cell.outputs)
    for arc in cell.arcs:
        for event in ("rise", "fall"):
            sense = direction(cell, arc.output, event)
            key = (arc.related, arc.output, sense)
            delay, transition, energy = [], [], []
            for line in range(len(slews)):
                delays, slews_out, energies = [], [], []
                for column, load in enumerate(loads):
                    result = measured[(line, column)]
                    edge = result.edges[(arc.output, event)]
                    if edge.rising != (sense == "rise"):
                        raise LibertyError(f"{arc.output} moves against the sense of {arc.related} "
                                           f"at ({line}, {column})")
                    delays.append(edge.middle - result.inputs[(arc.related, event)].middle)
                    slews_out.append(edge.slew)
                    energies.append(share * result.energy[event] * 1e6 - load * vdd ** 2 / 2)
                delay.append(delays)
                transition.append(slews_out)
                energy.append(energies)
            for kind, values in (("delay", delay), ("transition", transition)):
                check_table(f"{kind} {arc.related} to {arc.output} {sense}", values)
            found.delay[key], found.transition[key], found.energy[key] = delay, transition, energy
    return found


def capacitances(cell: Cell, corner: Corner, result: Measured) -> dict:
    low, high = (level(value, corner.vdd) for value in cell.levels[cell.pair[0]])
    found = {}
    for pin in cell.pair:
        values = [abs(result.charge[(pin, event)]) / (high - low) * 1e6 for event in ("rise", "fall")]
        if not all(value > 0 for value in values):
            raise LibertyError(f"{pin} draws no charge")
        found[pin] = tuple(values)
    return found


# --- layout -----------------------------------------------------------------

# Area of the outline on the boundary layer, as the LEF abstract takes it
def area(layout: Path, name: str = CELL) -> float:
    if not Path(layout).is_file():
        raise LibertyError(f"the layout {layout} is missing, so the cell has no area")
    try:
        import klayout.db as db
    except ImportError as error:
        raise LibertyError("the klayout module is missing") from error
    target = db.Layout()
    try:
        target.read(str(layout))
    except RuntimeError as error:
        raise LibertyError(f"{layout}: {error}") from error
    top = target.cell(name)
    if top is None:
        raise LibertyError(f"{layout} has no cell {name}")
    index = target.find_layer(189, 4)
    box = top.dbbox_per_layer(index) if index is not None else db.DBox()
    if box.empty() or box.area() <= 0:
        raise LibertyError(f"{layout}: {name} has no outline on the boundary layer 189/4")
    return box.area()


# --- writing ----------------------------------------------------------------

# Adding zero turns a negative zero into zero
def number(value: float) -> str:
    return f"{value + 0.0:.6g}"


def quoted(values: list[float]) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind: str, template: str, slews: tuple, loads: tuple, values: list[list[float]], indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{",
             f"{indent}  index_1 ({quoted(slews)}) ;",
             f"{indent}  index_2 ({quoted(loads)}) ;",
             f"{indent}  values ( \\"]
    last = len(values) - 1
    lines += [f"{indent}    {quoted(entries)}{', ' if index < last else ' '}\\" for index, entries in enumerate(values)]
    lines += [f"{indent}  ) ;", f"{indent}}}"]
    return lines


def pg_pins(supplies: dict[str, str]) -> list[str]:
    lines = []
    for pin, kind in supplies.items():
        lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin} ;",
                  f"      pg_type : {SUPPLIES[kind]} ;", "    }"]
    return lines


# The fixture is quoted, so that the file says where each figure was taken
def plain_cell(view: PlainView, vdd: float) -> list[str]:
    cell = view.cell
    lines = [f"  cell ({cell.name}) {{", f"    area : {view.area:.10g} ;",
             f"    /* Operating point on {view.source}, {cell.supply} at {vdd:g} V:"]
    lines += [f"         {line.strip()}" for line in cell.fixture.splitlines() if line.strip()]
    lines.append(f"       cell_leakage_power is the static {cell.supply} current times {vdd:g} V.")
    if view.capacitance:
        lines += [f"       Each capacitance is Im(I) / (2 pi f V) of an AC run at {PROBE_HZ / 1e6:g} MHz on its pin,",
                  "       with the other pins held at the operating point."]
    lines[-1] += " */"
    lines.append(f"    cell_leakage_power : {number(view.leakage)} ;")
    lines += pg_pins({port.name: port.kind for port in cell.ports if port.kind in SUPPLIES})
    for port in cell.ports:
        if port.kind in SUPPLIES:
            continue
        lines += [f"    pin ({port.name}) {{", f"      direction : {DIRECTIONS[port.kind]} ;"]
        if port.loads:
            lines.append(f"      capacitance : {number(view.capacitance[port.name])} ;")
        lines.append("    }")
    return lines + ["  }"]


def write(library: Library) -> str:
    corner, cell = library.corner, library.cell
    size = f"{len(library.slews)}x{len(library.loads)}"
    delay_template, energy_template = f"delay_{size}", f"energy_{size}"
    name = f"perivolt_{corner.name}"
    sources = [library.source] + [view.source for view in library.plain]
    supplies = dict(RAILS)
    for port in [port for view in library.plain for port in view.cell.ports if port.kind in SUPPLIES]:
        if supplies.setdefault(port.name, port.kind) != port.kind:
            raise LibertyError(f"{port.name} is both a power and a ground pin")

    lines = [f"/* {name}.lib: generated by {GENERATOR} from {', '.join(sources)} */", "",
             f"library ({name}) {{",
             "  delay_model : table_lookup ;",
             '  time_unit : "1ns" ;',
             '  voltage_unit : "1V" ;',
             '  current_unit : "1uA" ;',
             '  pulling_resistance_unit : "1kohm" ;',
             '  leakage_power_unit : "1nW" ;',
             "  capacitive_load_unit (1, ff) ;",
             "  nom_process : 1 ;",
             f"  nom_voltage : {corner.vdd:g} ;",
             f"  nom_temperature : {corner.temp:g} ;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {MIDDLE * 100:g} ;",
                  f"  output_threshold_pct_{edge} : {MIDDLE * 100:g} ;",
                  f"  slew_lower_threshold_pct_{edge} : {LOWER * 100:g} ;",
                  f"  slew_upper_threshold_pct_{edge} : {UPPER * 100:g} ;"]
    lines += ["  slew_derate_from_library : 1 ;",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1 ;",
              f"    voltage : {corner.vdd:g} ;",
              f"    temperature : {corner.temp:g} ;",
              "  }",
              f"  default_operating_conditions : {corner.name} ;"]
    lines += [f"  voltage_map ({pin}, {corner.vdd if kind == 'P' else 0:g}) ;" for pin, kind in supplies.items()]
    lines += [f"  lu_table_template ({delay_template}) {{",
              "    variable_1 : input_net_transition ;",
              "    variable_2 : total_output_net_capacitance ;",
              f"    index_1 ({quoted(library.slews)}) ;",
              f"    index_2 ({quoted(library.loads)}) ;",
              "  }",
              f"  power_lut_template ({energy_template}) {{",
              "    variable_1 : input_transition_time ;",
              "    variable_2 : total_output_net_capacitance ;",
              f"    index_1 ({quoted(library.slews)}) ;",
              f"    index_2 ({quoted(library.loads)}) ;",
              "  }",
              f"  cell ({cell.name}) {{",
              f"    area : {library.area:.10g} ;"]

    # Static supply current stands for leakage, state by state
    states = {f"{cell.pair[0]}&!{cell.pair[1]}": library.leakage["true"],
              f"!{cell.pair[0]}&{cell.pair[1]}": library.leakage["false"]}
    lines.append(f"    cell_leakage_power : {number(sum(states.values()) / len(states))} ;")
    for when, value in states.items():
        lines += ["    leakage_power () {", f'      when : "{when}" ;', f"      value : {number(value)} ;", "    }"]
    lines += pg_pins(RAILS)

    for pin in (*cell.pair, *cell.bias):
        rise, fall = library.capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : input ;',
                  f"      capacitance : {number((rise + fall) / 2)} ;",
                  f"      rise_capacitance : {number(rise)} ;",
                  f"      fall_capacitance : {number(fall)} ;"]
        if pin in cell.pair:
            lines.append(f"      max_transition : {number(library.slews[-1])} ;")
        lines.append("    }")

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output ;",
                  f'      function : "{cell.follows[output]}" ;',
                  f"      max_capacitance : {number(library.loads[-1])} ;"]
        for arc in [arc for arc in cell.arcs if arc.output == output]:
            sense = "positive_unate" if arc.positive else "negative_unate"
            lines += ["      timing () {", f'        related_pin : "{arc.related}" ;',
                      f"        timing_sense : {sense} ;", "        timing_type : combinational ;"]
            for kind, group in (("cell", library.tables.delay), ("transition", library.tables.transition)):
                for edge in ("rise", "fall"):
                    label = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
                    lines += table(label, delay_template, library.slews, library.loads,
                                   group[(arc.related, output, edge)], "        ")
            lines.append("      }")
        for arc in [arc for arc in cell.arcs if arc.output == output]:
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}" ;']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", energy_template, library.slews, library.loads,
                               library.tables.energy[(arc.related, output, edge)], "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    for view in library.plain:
        lines += plain_cell(view, corner.vdd)
    lines += ["}", ""]
    return "\n".join(lines)


# --- characterisation -------------------------------------------------------

def characterise(config: dict, corner_name: str, netlist: Path, bias: Path, layout: Path,
                 folder: Path, slews: tuple = SLEWS, loads: tuple = LOADS, workers: int = JOBS) -> Library:
    for path in (netlist, bias):
        if not Path(path).is_file():
            raise LibertyError(f"the netlist {path} is missing")
    chosen = corner(config, corner_name)
    described = cell(config)
    size = area(layout, described.name)

    # Transients over the grid, and the bias pin in AC
    grid = runs(described, slews, loads)
    jobs = [(transient(described, chosen, netlist, bias, run), folder / run.name, ["points"]) for run in grid]
    jobs += [(bias_deck(described, chosen, netlist, bias, pin), folder / f"pin_{pin}", ["cap_ff"])
             for pin in described.bias]
    results = run_all(jobs, workers)

    measured = {}
    for run in grid:
        line, column = (int(part[1:]) for part in run.name.split("_"))
        result = measure(described, chosen, run, folder / run.name / "waves.txt")
        check_levels(described, chosen, result, run)
        measured[(line, column)] = result

    # Input charge and static current of the fastest, lightest run
    capacitance = capacitances(described, chosen, measured[(0, 0)])
    for pin, figures in zip(described.bias, results[len(grid):]):
        if not figures["cap_ff"] > 0:
            raise LibertyError(f"{pin} reads {figures['cap_ff']:.4g} fF")
        capacitance[pin] = (figures["cap_ff"], figures["cap_ff"])

    static = measured[(0, 0)].static
    leakage = {state: chosen.vdd * current * 1e9 for state, current in static.items()}
    return Library(chosen, described, size, tuple(slews), tuple(loads),
                   tables(described, measured, slews, loads, chosen.vdd), capacitance, leakage, str(netlist))


def characterise_plain(config: dict, corner_name: str, name: str, netlist: Path, layout: Path,
                       folder: Path, workers: int = JOBS) -> PlainView:
    if not Path(netlist).is_file():
        raise LibertyError(f"the netlist {netlist} is missing")
    chosen = corner(config, corner_name)
    described = plain(config, name)
    size = area(layout, name)

    # One operating point, and an AC run for each loaded pin
    probed = [port.name for port in described.ports if port.loads]
    jobs = [(plain_deck(described, chosen, netlist), folder / "supply", ["supply_a"])]
    jobs += [(plain_deck(described, chosen, netlist, pin), folder / f"pin_{pin}", ["cap_ff"]) for pin in probed]
    results = run_all(jobs, workers)

    capacitance = {}
    for pin, figures in zip(probed, results[1:]):
        if not figures["cap_ff"] > 0:
            raise LibertyError(f"{name} pin {pin} reads {figures['cap_ff']:.4g} fF")
        capacitance[pin] = figures["cap_ff"]
    current = results[0]["supply_a"]
    if current < 0:
        raise LibertyError(f"{name} returns {-current * 1e6:.4g} uA into {described.supply}")
    return PlainView(described, size, capacitance, chosen.vdd * current * 1e9, str(netlist))


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.liberty")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--bias", type=Path, required=True)
    parser.add_argument("--layout", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "{cell}.spice"))
    parser.add_argument("--layouts", default=str(ROOT / "build" / "gds" / "{cell}.gds"))
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    work = options.work or options.out.parent / "work" / options.corner
    try:
        config = read_config(options.config)
        others = [characterise_plain(config, options.corner, name, Path(options.extracted.format(cell=name)),
                                     Path(options.layouts.format(cell=name)), work / name, options.jobs)
                  for name in plain_cells(config)]
        library = characterise(config, options.corner, options.netlist, options.bias,
                               options.layout, work, workers=options.jobs)
        library.plain = others
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(write(library))
    except SimulationError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
