# ---------------------------------------------------------------------------
# power.py: timer power of rx_cml against its ngspice supply
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .liberty import Cell, LibertyError
from .spice import ROOT, Corner, SimulationError

TOLERANCE  = 0.10
PERIOD_NS  = 1.0
SLEW_NS    = 0.045
LOADS      = (10.0, 60.0)
CORNERS    = ("tt", "ss")
GENERATOR  = "perivolt/power.py"

# Measure whole input periods once the bias and the loads have settled
SETTLE_NS  = 4.0
PERIODS    = 8
STEP_PS    = 5.0

TOP        = "power_top"
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL      = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
STA_FAULT  = re.compile(r"^\s*(Error|Warning)\b", re.I)


@dataclass(frozen=True)
class Timer:
    internal:  float
    switching: float
    leakage:   float
    total:     float


@dataclass(frozen=True)
class Point:
    corner:   str
    load:     float
    timer:    Timer
    supply:   float

    @property
    def error(self) -> float:
        return (self.timer.total - self.supply) / self.supply

    @property
    def passed(self) -> bool:
        return abs(self.error) <= TOLERANCE


# --- timer ------------------------------------------------------------------

def netlist(cell: Cell, ports: list[str]) -> str:
    inputs = [port for port in ports if port not in cell.outputs]
    connections = ", ".join(f".{port}({port})" for port in ports)
    return "\n".join([f"module {TOP} ({', '.join(ports)});",
                      f"  input  {', '.join(inputs)};",
                      f"  output {', '.join(cell.outputs)};",
                      f"  {cell.name} dut ({connections});",
                      "endmodule", ""])


# Each input of the pair toggles once a period, and a bias pin never
def script(cell: Cell, library: Path, load: float) -> str:
    pair, outputs = " ".join(cell.pair), " ".join(cell.outputs)
    lines = [f"read_liberty {Path(library).resolve()}",
             "read_verilog top.v",
             f"link_design {TOP}",
             f"create_clock -name clock -period {PERIOD_NS:g}",
             f"set_input_transition {SLEW_NS:g} [get_ports {{{pair}}}]",
             f"set_load {load:g} [get_ports {{{outputs}}}]",
             f"set_power_activity -input_ports {{{pair}}} -activity 1.0 -duty 0.5"]
    lines += [f"set_power_activity -input_ports {{{pin}}} -activity 0.0 -duty 0.0" for pin in cell.bias]
    lines += ["report_power -digits 8", ""]
    return "\n".join(lines)


def read_report(text: str) -> Timer:
    faults = [line.strip() for line in text.splitlines() if STA_FAULT.match(line)]
    if faults:
        raise LibertyError("OpenSTA: " + faults[0])
    totals = [TOTAL.match(line.strip()) for line in text.splitlines() if line.strip().startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise LibertyError(f"the power report has {len(totals)} readable Total lines")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if abs(internal + switching + leakage - total) > 1e-6 * max(abs(total), 1e-12):
        raise LibertyError(f"the power report's parts sum to {internal + switching + leakage:.6g} W, "
                           f"not its total {total:.6g} W")
    return Timer(internal, switching, leakage, total)


def timer_power(cell: Cell, library: Path, ports: list[str], load: float, folder: Path) -> Timer:
    if not Path(library).is_file():
        raise LibertyError(f"the Liberty file {library} is missing")
    sta = shutil.which("sta")
    if not sta:
        raise LibertyError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(netlist(cell, ports))
    (folder / "power.tcl").write_text(script(cell, library, load))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LibertyError(f"OpenSTA exited {result.returncode}; see {folder / 'sta.log'}")
    return read_report(result.stdout + result.stderr)


# --- ngspice ----------------------------------------------------------------

def pulse(name: str, node: str, start: float, other: float) -> str:
    ramp = liberty.ramp(SLEW_NS)
    width = PERIOD_NS - ramp
    return (f"{name} {node} 0 pulse({start:g} {other:g} {PERIOD_NS:g}n {ramp:g}n {ramp:g}n "
            f"{width:g}n {2 * PERIOD_NS:g}n)")


# Supply power of the cell alone, while its pair toggles at the timer's rate
def deck(cell: Cell, corner: Corner, netlist_path: Path, bias: Path, load: float) -> str:
    true, false = cell.pair
    low, high = (liberty.level(value, corner.vdd) for value in cell.levels[true])
    stop = SETTLE_NS + PERIODS * 2 * PERIOD_NS
    lines = liberty.common(cell, corner, netlist_path, bias, f"{cell.name} supply power at {corner.name}")
    lines += [pulse("Vtrue", true, low, high), pulse("Vfalse", false, high, low)]
    lines += [f"Cload_{pin} {pin} 0 {load:g}f" for pin in cell.outputs]

    # Cap the step at 5 ps, since a 2 ps cap stopped the run at 16 ns with
    # timestep too small on an input source
    lines += [".control", f"tran 1p {stop:g}n 0 {STEP_PS:g}p",
              f"meas tran current avg i(vvdd) from={SETTLE_NS:g}n to={stop:g}n",
              f"let supply_w = -current * {corner.vdd:g}",
              'echo "supply_w = $&supply_w"', ".endc", ".end", ""]
    return "\n".join(lines)


def supply_power(cell: Cell, corner: Corner, netlist_path: Path, bias: Path, load: float, folder: Path) -> float:
    for path in (netlist_path, bias):
        if not Path(path).is_file():
            raise LibertyError(f"the netlist {path} is missing")
    figures = liberty.simulate(deck(cell, corner, netlist_path, bias, load), folder, ["supply_w"])
    if not figures["supply_w"] > 0:
        raise LibertyError(f"{cell.name} draws {figures['supply_w']:.4g} W at {corner.name}")
    return figures["supply_w"]


# --- comparison -------------------------------------------------------------

def worst(points: list[Point]) -> Point:
    if not points:
        raise LibertyError("no point to compare")
    return max(points, key=lambda point: abs(point.error))


def measure(config: dict, corners: list[str], loads: list[float], libraries: str, netlist_path: Path,
            bias: Path, folder: Path, workers: int = 4) -> list[Point]:
    cell = liberty.cell(config)
    ports = [port for port in liberty.ports(netlist_path, cell.name) if port not in ("VDD", "VSS")]
    jobs = [(name, load) for name in corners for load in loads]
    chosen = {name: liberty.corner(config, name) for name in corners}

    def one(job: tuple[str, float]) -> Point:
        name, load = job
        run = folder / f"{name}_{load:g}fF"
        timer = timer_power(cell, Path(libraries.format(corner=name)), ports, load, run / "sta")
        supply = supply_power(cell, chosen[name], netlist_path, bias, load, run / "spice")
        return Point(name, load, timer, supply)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


# --- report -----------------------------------------------------------------

def report(points: list[Point], sources: str) -> str:
    rows = [(point.corner, f"{point.load:g}", f"{point.timer.internal * 1e6:.2f}",
             f"{point.timer.switching * 1e6:.2f}", f"{point.timer.leakage * 1e6:.2f}",
             f"{point.timer.total * 1e6:.2f}", f"{point.supply * 1e6:.2f}",
             f"{round(point.error * 100, 2) + 0.0:+.2f}", "pass" if point.passed else "FAIL")
            for point in points]
    heads = ("Corner", "Load (fF)", "Internal (uW)", "Switching (uW)", "Leakage (uW)",
             "Timer total (uW)", "ngspice (uW)", "Error (%)", "Result")
    widths = [max(len(head), *(len(row[index]) for row in rows)) for index, head in enumerate(heads)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [f".. Generated by {GENERATOR} (make power) from {sources}; do not edit.", "",
            "Timer power of rx_cml", "=====================", "",
            f"The table below gives OpenSTA's report_power with both inputs toggling once every {PERIOD_NS:g} ns",
            f"at {SLEW_NS * 1e3:g} ps input slew, against the average supply power of the extracted cell in ngspice",
            f"over {PERIODS} periods of the same input, with the load on each output.",
            f"Each point holds within {TOLERANCE * 100:g}%.", "",
            rule, line(heads), rule, *[line(row) for row in rows], rule, ""]
    return "\n".join(text)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.power")
    parser.add_argument("--config", type=Path, default=liberty.CONFIG)
    parser.add_argument("--lib", default=str(ROOT / "lib" / "perivolt_{corner}.lib"))
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--bias", type=Path, required=True)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--load", type=float, action="append")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "power")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(arguments)
    try:
        config = liberty.read_config(options.config)
        points = measure(config, options.corner or list(CORNERS), options.load or list(LOADS), options.lib,
                         options.netlist, options.bias, options.work, options.jobs)
        text = report(points, f"{options.lib} and {options.netlist}")
    except (SimulationError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(text)
    if options.out:
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    last = worst(points)
    verdict = "POWER PASS" if all(point.passed for point in points) else "POWER FAIL"
    print(f"worst {last.corner} at {last.load:g} fF: {last.error * 100:+.2f}%")
    print(verdict)
    return 0 if verdict == "POWER PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
