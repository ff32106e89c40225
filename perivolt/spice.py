# ---------------------------------------------------------------------------
# spice.py: ngspice runs at the specification's corners
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "perivolt.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAULT  = re.compile(r"^\s*(error|fatal)\b|could not find|unknown (subckt|model)|simulation interrupted", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"
    params:  dict = field(default_factory=dict)


# --- specification ------------------------------------------------------------

def read_limits(path: Path = LIMITS) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from error


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    found = {}
    for entry in read_limits(path).get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                          dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: corner {entry!r} is incomplete") from error
    if not found:
        raise SimulationError(f"{path}: no [[corner]]")
    return found


# --- decks --------------------------------------------------------------------

def models() -> Path:
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerDIO.lib").is_file():
        raise SimulationError(f"no diode corner library in {folder}")
    return folder


def header(corner: Corner) -> str:
    return "\n".join([
        f".lib {models() / 'cornerDIO.lib'} dio_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def deck(title: str, corner: Corner, body: str, includes: list[Path] = ()) -> str:
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise SimulationError("missing netlists: " + ", ".join(missing) + "; run make extract")
    lines = [f"* {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C", header(corner)]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines.append(body)
    return "\n".join(lines)


def bench_body(path: Path) -> str:
    text = Path(path).read_text().splitlines()
    if not text:
        raise SimulationError(f"{path}: empty deck")
    # ngspice reads the first line as the title, which the composed deck supplies
    return "\n".join(text[1:]) + "\n"


# --- running ------------------------------------------------------------------

# Start-up file with the kit's compiled models and signoff's print settings;
# the model folder on sourcepath lets a header name a library bare
def spiceinit(folder: Path, sourcepath: bool = False) -> Path:
    compiled = sorted((models().parent / "osdi").glob("*.osdi"))
    if not compiled:
        raise SimulationError(f"no compiled models in {models().parent / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if sourcepath:
        lines.append(f"setcs sourcepath = ( $sourcepath {models()} )")
    lines += [f"osdi {path}" for path in compiled]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def parse(text: str, names: list[str]) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        if FAULT.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise SimulationError(f"figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise SimulationError(f"unparsed figure: {line.strip()}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SimulationError("figures that are not finite: " + ", ".join(bad))
    return {name: figures[name] for name in names}


def run(text: str, folder: Path, names: list[str]) -> dict[str, float]:
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)

    # One thread a run, and no user start-up file
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {folder / 'run.log'}")
    return parse(result.stdout + result.stderr, names)


def bench(path: Path, netlist: Path, corner: Corner, folder: Path, names: list[str]) -> dict[str, float]:
    text = deck(Path(path).stem, corner, bench_body(path), [netlist])
    return run(text, folder, names)
