# ---------------------------------------------------------------------------
# netlist.py: CML outputs on kit cell inputs in a gate netlist
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .spice import ROOT

CML_CELL    = "rx_cml"
KIT_PREFIX  = "sg13g2_"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
OWN_LIBERTY = ROOT / "lib" / "perivolt_tt.lib"
RECEIVING   = ("input", "inout")
DIRECTIONS  = ("input", "output", "inout")


class NetlistError(ValueError):
    pass


@dataclass
class Result:
    failures:  list[str] = field(default_factory=list)
    instances: int = 0
    outputs:   int = 0

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list[str]:
        summary = f"{CML_CELL} instances {self.instances}, outputs judged {self.outputs}"
        return self.failures + [summary, "NETLIST PASS" if self.passed else "NETLIST FAIL"]


def liberties() -> list[Path]:
    return [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY, OWN_LIBERTY]


# --- reading ----------------------------------------------------------------

# Flattened top module as Yosys writes it in JSON. Yosys maps each
# assign onto one net, so one bit number is one net
def read(netlist: Path, views: list[Path], top: str | None = None) -> dict:
    for path in [netlist, *views]:
        if not Path(path).is_file():
            raise NetlistError(f"{path} is missing")
    if not shutil.which("yosys"):
        raise NetlistError("yosys is not on PATH")
    with tempfile.TemporaryDirectory(prefix="perivolt_netlist_") as folder:
        written = Path(folder) / "netlist.json"
        commands = [f"read_liberty -lib {Path(path).resolve()}" for path in views]
        commands += [f"read_verilog {Path(netlist).resolve()}",
                     f"hierarchy -top {top}" if top else "hierarchy -auto-top",
                     "flatten -noscopeinfo", f"write_json {written}"]
        run = subprocess.run(["yosys", "-q", "-p", "; ".join(commands)], capture_output=True, text=True)
        if run.returncode != 0:
            said = (run.stdout + run.stderr).strip().splitlines()
            raise NetlistError(f"yosys failed on {netlist}: {said[-1] if said else f'status {run.returncode}'}")
        try:
            design = json.loads(written.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise NetlistError(f"unreadable Yosys JSON of {netlist}: {error}") from error
    tops = [module for module in design.get("modules", {}).values() if "top" in module.get("attributes", {})]
    if len(tops) != 1:
        raise NetlistError(f"{netlist} has {len(tops)} top modules")
    return tops[0]


# A name for each bit, the shortest of the netlist's own names
def net_names(module: dict) -> dict[int, str]:
    names = {}
    nets = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0])))
    for name, net in nets:
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    return names


# --- checking ---------------------------------------------------------------

def unknown(cells: dict) -> list[str]:
    found = {}
    for name, cell in cells.items():
        directions = cell.get("port_directions", {})
        if not directions:
            found.setdefault(f"{cell['type']} is in no given Liberty or module", []).append(name)
            continue
        for pin in cell.get("connections", {}):
            if directions.get(pin) not in DIRECTIONS:
                found.setdefault(f"{cell['type']} pin {pin} has no direction", []).append(name)
    failures = []
    for text, users in sorted(found.items()):
        more = f" and {len(users) - 1} more" if len(users) > 1 else ""
        failures.append(f"input: {text}, used by {users[0]}{more}")
    return failures


def check(netlist: Path | str, views: list[Path | str] | None = None, top: str | None = None) -> Result:
    result = Result()
    try:
        module = read(Path(netlist), [Path(path) for path in (liberties() if views is None else views)], top)
    except NetlistError as error:
        result.failures.append(f"input: {error}")
        return result
    cells = module.get("cells", {})
    result.failures += unknown(cells)
    names = net_names(module)

    # Kit cell pins that take a signal, by net
    loads = {}
    for name, cell in cells.items():
        if not cell["type"].startswith(KIT_PREFIX):
            continue
        for pin, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(pin) not in RECEIVING:
                continue
            for bit in bits:
                if isinstance(bit, int):
                    loads.setdefault(bit, []).append(f"{name}/{pin} ({cell['type']})")

    # CML outputs
    for name, cell in sorted(cells.items()):
        if cell["type"] != CML_CELL:
            continue
        result.instances += 1
        directions = cell.get("port_directions", {})
        outputs = [pin for pin, direction in directions.items() if direction == "output"]
        if not outputs:
            result.failures.append(f"input: {name} ({CML_CELL}) has no output pin, not judged")
        for pin in sorted(outputs):
            result.outputs += 1
            for bit in cell.get("connections", {}).get(pin, []):
                for load in loads.get(bit, []):
                    result.failures.append(f"cml: {name}/{pin} reaches {load} directly on net {names.get(bit, bit)}, "
                                           f"with no cml2cmos between them")
    if not result.instances:
        result.failures.append(f"input: no {CML_CELL} instance, nothing to judge")
    return result


# --- command ----------------------------------------------------------------

def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perivolt.netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--liberty", type=Path, action="append",
                        help="Liberty view of cells in the netlist; replaces the kit's and Perivolt's typical ones")
    options = parser.parse_args(arguments)
    result = check(options.netlist, options.liberty, options.top)
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
