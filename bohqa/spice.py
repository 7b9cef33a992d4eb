# ---------------------------------------------------------------------------
# spice.py   ngspice runner and readers of its output
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from bohqa.errors import BohqaError

DONE = "bohqa-tables-done"

# Lines of an ngspice log that make its results worthless
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such vector|Unknown model type|Unable to open|is not a valid|"
                    r"^Undefined parameter|singular matrix|Too (few|many) parameters", re.M)


# ---------------------------------------------------------------- run
def simulate(context, text):
    """Run one deck in the context's folder. Returns the log, or raises on any sign of failure."""
    folder = context.folder
    (folder / ".spiceinit").write_text("\n".join(context.kit.spice_init()) + "\n")
    (folder / "tables.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BohqaError("ngspice is not on PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice, "-b", "tables.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / "tables.log").write_text(log)
    where = f"ngspice run of {context.kit.NAME} {context.corner.name} (log {folder / 'tables.log'})"
    failed = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if failed:
        raise BohqaError(f"{where} failed: {failed[0][:160]}")
    if done.returncode != 0:
        raise BohqaError(f"{where} exited with {done.returncode}")
    if DONE not in log:
        raise BohqaError(f"{where} stopped before its last sweep")
    return log


# ---------------------------------------------------------------- readers
def read_figures(log, names, where):
    """The figures NAMES as printed in an ngspice log, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise BohqaError(f"{where} printed {match[1]} more than once")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BohqaError(f"{where} printed {match[1]} as '{match[2]}', which is not a number") from None
    for name in names:
        if name not in found:
            raise BohqaError(f"{where} printed no {name}")
        if not math.isfinite(found[name]):
            raise BohqaError(f"{where} printed {name} = {found[name]}, which is not finite")
    return found


def read_columns(path, columns, rows=None, scale=None):
    """A whitespace table written by wrdata with vector names, checked for its columns and length."""
    path = Path(path)
    if not path.is_file():
        raise BohqaError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BohqaError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != len(columns) + 1:
        raise BohqaError(f"{path} has {len(names)} columns, not {len(columns) + 1}")
    try:
        values = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BohqaError(f"{path} holds a line that is not numbers") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not numpy.isfinite(values).all():
        raise BohqaError(f"{path} is ragged or holds a value that is not finite")
    if rows is not None and len(values) != rows:
        raise BohqaError(f"{path} has {len(values)} rows, not {rows}")
    if scale is not None and not numpy.allclose(values[:, 0], scale, atol=1e-6):
        raise BohqaError(f"{path} was swept over other points than the table's")
    return values[:, 1:]


def read_rows(path, columns, rows):
    """Rows appended by wrdata without vector names: a scale column, then COLUMNS values each."""
    path = Path(path)
    if not path.is_file():
        raise BohqaError(f"ngspice wrote no {path.name} in {path.parent}")
    try:
        lines = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    except ValueError:
        raise BohqaError(f"{path} holds a line that is not numbers") from None
    width = columns + 1
    if any(len(line) != width for line in lines):
        raise BohqaError(f"{path} holds a line that is not {width} numbers, so it is not {rows} rows of {width}")
    values = numpy.array(lines, dtype=float).reshape(-1, width)
    if values.shape != (rows, width) or not numpy.isfinite(values).all():
        raise BohqaError(f"{path} holds {values.shape} values, not {rows} rows of {width}")
    return values[:, 1:]
