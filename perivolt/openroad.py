# ---------------------------------------------------------------------------
# openroad.py: reader scripts run in OpenROAD's Python
# ---------------------------------------------------------------------------

from __future__ import annotations

import json
import shutil
import subprocess
import tempfile
from pathlib import Path

LOG_LINES = 12


class OpenroadError(ValueError):
    pass


# OpenROAD runs in a scratch folder, so hand it whole paths
def absolute(path: Path | str) -> str:
    return str(Path(path).resolve())


# --- block ------------------------------------------------------------------

# Reader arguments of a database, or of a DEF with its LEF files
def block_arguments(database: Path | str | None = None, def_path: Path | str | None = None,
                    lefs: list[Path | str] = ()) -> list[str]:
    if database is not None:
        inputs, arguments = [database], ["--db", absolute(database)]
    else:
        if def_path is None or not lefs:
            raise OpenroadError("give a database, or a DEF with its LEF files")
        inputs = [*lefs, def_path]
        arguments = [word for path in lefs for word in ("--lef", absolute(path))] + ["--def", absolute(def_path)]
    for path in inputs:
        if not Path(path).is_file():
            raise OpenroadError(f"{path} is missing")
    return arguments


# --- run --------------------------------------------------------------------

# The reader writes its JSON report to the path given as its first argument
def run(reader: Path, arguments: list[str]) -> dict:
    if not shutil.which("openroad"):
        raise OpenroadError("openroad is not on PATH")

    with tempfile.TemporaryDirectory(prefix="perivolt_openroad_") as folder:
        out = Path(folder) / "report.json"
        command = ["openroad", "-no_init", "-python", "-exit", str(reader), str(out), *arguments]
        process = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if process.returncode != 0 or not out.is_file():
            output = (process.stdout + process.stderr).splitlines()
            shown = [line for line in output if "ERROR" in line] or output
            raise OpenroadError(f"OpenROAD stopped with status {process.returncode}: "
                                + "\n".join(shown[-LOG_LINES:]))
        report = json.loads(out.read_text(encoding="utf-8"))
    if "error" in report:
        raise OpenroadError(f"OpenROAD: {report['error']}")
    return report
