# ---------------------------------------------------------------------------
# __init__.py   Kit tables per corner from one ngspice run
# ---------------------------------------------------------------------------

import math
import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy

from bohqa import kits, spice
from bohqa.errors import BohqaError

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


# ---------------------------------------------------------------- corners
def limits_path(kit_name):
    return ROOT / "signoff" / f"qavga_{kit_name}.limits.toml"


def read_limits(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BohqaError(f"limits file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise BohqaError(f"limits file {path} is not valid TOML: {error}") from None


def binding_limits(path):
    """Each binding row's bound, by name, as (side, value), from a limits file."""
    found = {}
    for row in read_limits(path).get("spec", []):
        if row.get("stretch"):
            continue
        for side in ("min", "max"):
            if side in row:
                value = row[side]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise BohqaError(f"limits file {path}: row {row.get('name')} has no usable {side}")
                found[row["name"]] = (side, float(value))
    return found


def corners(kit, path=None):
    """The corners of the copied limits file, in its order."""
    path = Path(path or limits_path(kit.NAME))
    data = read_limits(path)
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise BohqaError(f"limits file {path} has a corner without a usable {error}") from None
        if corner.process not in kit.MODEL_SECTIONS:
            raise BohqaError(f"corner {corner.name} of {path} names process '{corner.process}', "
                             f"which {kit.NAME} has no models for")
        for part in ("res", "cap"):
            if getattr(corner, part) not in kit.PASSIVE_SETTINGS[part]:
                raise BohqaError(f"corner {corner.name} of {path} sets {part} to '{getattr(corner, part)}', "
                                 f"not one of {', '.join(kit.PASSIVE_SETTINGS[part])}")
        found.append(corner)
    if not found:
        raise BohqaError(f"limits file {path} lists no corner")
    return found


def corner(kit, name, path=None):
    known = corners(kit, path)
    for entry in known:
        if entry.name == name:
            return entry
    raise BohqaError(f"unknown corner '{name}' for {kit.NAME} (known: {', '.join(entry.name for entry in known)})")


# ---------------------------------------------------------------- sweeps
def sweeps():
    from bohqa.tables import device, passgate, passive, slice
    return [device.Sweep(), slice.Sweep(), passgate.Sweep(), passive.Sweep()]


# ---------------------------------------------------------------- deck
def header(kit, corner):
    lines = kit.model_lines(corner)
    return lines + [".option seed=1", f".temp {corner.temp}", f".param vdd={corner.vdd}"]


def deck(context, parts):
    lines = [f"* tables {context.kit.NAME} {context.corner.name}", *header(context.kit, context.corner), ""]
    for part in parts:
        lines += [f"* ---- {part.name}", *part.circuit(context), ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for part in parts:
        # Every other sweep's circuit is parked at zero, because a live one
        # must be solved again at each point and slows the loops many times
        lines.append(f"* ---- {part.name}")
        for other in parts:
            for name, value in supplies(other, context).items():
                lines.append(f"alter {name} dc = {value if other is part else 0:.9g}")
        lines += part.control(context)
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supplies(part, context):
    """A sweep's sources that hold its circuit at its operating point."""
    return part.supplies(context) if hasattr(part, "supplies") else {}


# ---------------------------------------------------------------- build
def build(kit_name, corner_name, out, limits=None, parts=None):
    """Write every table of one corner to OUT/CORNER, or nothing at all."""
    kit = kits.load(kit_name)
    chosen = corner(kit, corner_name, limits)
    out = Path(out)
    final = out / chosen.name
    work = out / f"{chosen.name}.run"
    shutil.rmtree(final, ignore_errors=True)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    context = SimpleNamespace(kit=kit, corner=chosen, folder=work, notes=[])
    parts = parts if parts is not None else sweeps()
    spice.simulate(context, deck(context, parts))

    staging = out / f".{chosen.name}.staging"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    try:
        for part in parts:
            for name, table in part.read(context).items():
                table.to_csv(staging / f"{name}.csv", index=False, float_format="%.6e")
        os.replace(staging, final)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for note in context.notes:
        print(f"note: {kit.NAME} {chosen.name}: {note}")
    return final


# ---------------------------------------------------------------- files
def read_table(path, columns, numbers=None):
    """A table that make tables wrote, refused unless it parses, holds COLUMNS and has finite NUMBERS.

    NUMBERS are the columns that must hold a finite number in every row, all of COLUMNS unless given.
    """
    import pandas

    path = Path(path)
    if not path.is_file():
        raise BohqaError(f"table {path} does not exist, so run make tables first")
    try:
        table = pandas.read_csv(path)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise BohqaError(f"table {path} is not a readable CSV: {str(error).splitlines()[0]}") from None
    missing = [column for column in columns if column not in table.columns]
    if missing:
        raise BohqaError(f"table {path} has no column {', '.join(missing)}")
    if table.empty:
        raise BohqaError(f"table {path} holds no rows")
    for column in columns if numbers is None else numbers:
        values = pandas.to_numeric(table[column], errors="coerce").to_numpy(dtype=float)
        if not numpy.isfinite(values).all():
            raise BohqaError(f"table {path}, column {column}: row {int(numpy.argmin(numpy.isfinite(values))) + 2} "
                             "is not a finite number")
        table[column] = values
    return table
