# ---------------------------------------------------------------------------
# path.py   Sizing file of the signal path
# ---------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from bohqa import kits, tables
from bohqa.errors import BohqaError
from bohqa.output import read_json

CORNER_KEYS = ("vbn1", "vbp1", "vg2n", "vg2p", "vcm", "dv31", "skew_n", "skew_p", "trim_n1", "trim_p1", "trim_n2",
               "trim_p2")
TRIMS       = ("trim_n1", "trim_p1", "trim_n2", "trim_p2")
SKEWS       = ("skew_n", "skew_p")


# ---------------------------------------------------------------- sizing
@dataclass(frozen=True)
class Stage:
    density: float
    multiplier: float


@dataclass(frozen=True)
class Levels:
    vbn1: float
    vbp1: float
    vg2n: float
    vg2p: float
    vcm: float
    dv31: float
    skew_n: float
    skew_p: float
    trim_n1: float
    trim_p1: float
    trim_n2: float
    trim_p2: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    n: int
    stage1: Stage
    stage2: Stage
    r_int: tuple
    r_out: float
    c_in: float
    r_b: float
    c_inter: float
    r_bi: float
    bias_resistor: str
    load_resistor: str
    capacitor: str
    reserve_output: float
    reserve_middle: float
    corners: dict


def load(path, limits_file=None):
    """The sizing file at PATH, every key checked, with levels at every corner of LIMITS_FILE."""
    path = Path(path)
    data = read_json(path, "sizing file")
    where = f"sizing file {path}"
    if not isinstance(data, dict):
        raise BohqaError(f"{where} must hold a JSON object")

    name = _entry(data, "kit", where)
    if not isinstance(name, str):
        raise BohqaError(f"{where}: kit must be a kit name, not {name!r}")
    kit = kits.load(name)
    n = _entry(data, "n", where)
    if not isinstance(n, numbers.Integral) or isinstance(n, bool) or n < 1 or n % 2 == 0:
        raise BohqaError(f"{where}: n must be an odd whole number of slices, at least 1, not {n!r}")

    stages = []
    for key in ("stage1", "stage2"):
        entry = _table(data, key, where)
        stages.append(Stage(_positive(entry, "density_ua_um", where, key), _positive(entry, "multiplier", where, key)))

    r_int = _entry(data, "r_int_ohm", where)
    if not isinstance(r_int, list) or len(r_int) != n:
        count = len(r_int) if isinstance(r_int, list) else "no list of"
        raise BohqaError(f"{where}: r_int_ohm must list one value for each of the {n} slices, not {count} values")
    r_int = tuple(_positive(dict(enumerate(r_int)), index, where, "r_int_ohm") for index in range(n))

    coupling = _table(data, "coupling", where)
    parts = {}
    for key, table in (("bias_resistor", kit.RESISTORS), ("load_resistor", kit.RESISTORS),
                       ("capacitor", kit.CAPACITORS)):
        parts[key] = _entry(coupling, key, where, "coupling")
        if parts[key] not in table:
            raise BohqaError(f"{where}: coupling.{key} is '{parts[key]}', which {kit.NAME} does not have "
                             f"(known: {', '.join(table)})")
    reserve = _table(data, "reserve", where)

    corners = _table(data, "corners", where)
    known = [corner.name for corner in tables.corners(kit, limits_file)]
    for corner in corners:
        if corner not in known:
            raise BohqaError(f"{where}: corners.{corner} is no corner of {kit.NAME} (known: {', '.join(known)})")
    levels = {}
    for corner in known:
        entry = _table(corners, corner, where, "corners")
        values = {key: _level(entry, key, where, f"corners.{corner}") for key in CORNER_KEYS}
        for key in SKEWS:
            if values[key] > 1:
                raise BohqaError(f"{where}: corners.{corner}.{key} must lie in 0 to 1, not {values[key]}")
        for key in TRIMS:
            if values[key] == 0:
                raise BohqaError(f"{where}: corners.{corner}.{key} must be greater than 0")
        levels[corner] = Levels(**values)

    return Sizing(kit=kit.NAME, n=int(n), stage1=stages[0], stage2=stages[1], r_int=r_int,
                  r_out=_positive(data, "r_out_ohm", where),
                  c_in=_positive(coupling, "c_in_f", where, "coupling"),
                  r_b=_positive(coupling, "r_b_ohm", where, "coupling"),
                  c_inter=_positive(coupling, "c_inter_f", where, "coupling"),
                  r_bi=_positive(coupling, "r_bi_ohm", where, "coupling"),
                  reserve_output=_level(reserve, "output_f", where, "reserve"),
                  reserve_middle=_level(reserve, "middle_f", where, "reserve"), corners=levels, **parts)


def _entry(table, key, where, parent=""):
    name = f"{parent}.{key}" if parent else str(key)
    if key not in table:
        raise BohqaError(f"{where} lacks '{name}'")
    return table[key]


def _table(table, key, where, parent=""):
    entry = _entry(table, key, where, parent)
    if not isinstance(entry, dict):
        raise BohqaError(f"{where}: {parent + '.' if parent else ''}{key} must be a JSON object")
    return entry


def _number(table, key, where, parent):
    value = _entry(table, key, where, parent)
    name = f"{parent}.{key}" if parent else str(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BohqaError(f"{where}: {name} must be a finite number, not {value!r}")
    if value < 0:
        raise BohqaError(f"{where}: {name} must not be negative, and it is {value}")
    return float(value), name


def _positive(table, key, where, parent=""):
    value, name = _number(table, key, where, parent)
    if value == 0:
        raise BohqaError(f"{where}: {name} must be greater than 0")
    return value


def _level(table, key, where, parent=""):
    return _number(table, key, where, parent)[0]
