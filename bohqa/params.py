# ---------------------------------------------------------------------------
# params.py   Cell parameter files, read and checked
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from bohqa import kits
from bohqa.errors import BohqaError
from bohqa.output import read_json

ROLES = ("pair_n", "pair_p", "tail_n", "tail_p")
GRID = 0.005
# Longer units make rows that are better drawn as more units
FINGERS_MAX = 32


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    units: int
    fingers: int

    @property
    def finger_w(self):
        return self.w / (self.units * self.fingers)


@dataclass(frozen=True)
class PairCell:
    name: str
    devices: dict


@dataclass(frozen=True)
class Design:
    kit: object
    slices: int
    cells: dict


# ---------------------------------------------------------------- readers
def _number(where, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BohqaError(f"{where} must be a number, not {value!r}")
    if low is not None and value <= low:
        raise BohqaError(f"{where} must be greater than {low}, not {value}")
    return float(value)


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BohqaError(f"{where} must be a positive whole number, not {value!r}")
    return value


def _on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def _device(kit, where, role, entry):
    if not isinstance(entry, dict):
        raise BohqaError(f"{where} must be a table of w, l and fingers")
    known = {"w", "l", "fingers", "units"}
    extra = set(entry) - known
    if extra:
        raise BohqaError(f"{where} has unknown keys: {', '.join(sorted(extra))}")
    for key in ("w", "l", "fingers"):
        if key not in entry:
            raise BohqaError(f"{where} lacks '{key}'")

    kind = role[-1]
    w = _number(f"{where}.w", entry["w"], 0)
    l = _number(f"{where}.l", entry["l"], 0)
    fingers = _count(f"{where}.fingers", entry["fingers"])
    units = _count(f"{where}.units", entry.get("units", 1))
    if fingers > FINGERS_MAX:
        raise BohqaError(f"{where}.fingers = {fingers} is above {FINGERS_MAX} a unit, so use more units or wider fingers")
    if fingers % 2:
        raise BohqaError(f"{where}.fingers must be even, so that every unit ends on its source")
    if role.startswith("pair") and units % 2:
        raise BohqaError(f"{where}.units must be even for a common-centroid ABBA row")

    device = Device(kind, w, l, units, fingers)
    if l < kit.L_MIN[kind] - 1e-9:
        raise BohqaError(f"{where}.l = {l} um is below the kit's {kit.L_MIN[kind]} um")
    if device.finger_w < kit.W_MIN[kind] - 1e-9:
        raise BohqaError(f"{where} gives {device.finger_w:.4g} um per finger, below the kit's {kit.W_MIN[kind]} um")
    if w > kit.W_MAX:
        raise BohqaError(f"{where}.w = {w} um is above {kit.W_MAX} um")
    if not (_on_grid(l) and _on_grid(device.finger_w)):
        raise BohqaError(f"{where} puts a finger off the {GRID} um grid (l = {l}, finger w = {device.finger_w:.6g})")
    narrow = getattr(kit, "NARROW_FINGER", None)
    if narrow and device.finger_w < narrow - 1e-9 and not _on_grid(device.finger_w, kit.NARROW_FINGER_GRID):
        raise BohqaError(f"{where} gives {device.finger_w:.4g} um per finger, which the {kit.NAME} PCells leave "
                         f"without contacts: below {narrow} um a finger must be a multiple of {kit.NARROW_FINGER_GRID} um")
    return device


# ---------------------------------------------------------------- design
def load(path, kit_name=None):
    path = Path(path)
    data = read_json(path, "parameter file")
    if not isinstance(data, dict):
        raise BohqaError(f"parameter file {path} must hold a JSON object")

    for key in ("kit", "slices", "cells"):
        if key not in data:
            raise BohqaError(f"parameter file {path} lacks '{key}'")
    name = kit_name or data["kit"]
    if kit_name and data["kit"] != kit_name:
        raise BohqaError(f"parameter file {path} is for kit '{data['kit']}', not '{kit_name}'")
    kit = kits.load(name)

    slices = data["slices"]
    if isinstance(slices, bool) or not isinstance(slices, int):
        raise BohqaError(f"slices must be a whole number, not {slices!r}")
    if slices < 1 or slices % 2 == 0:
        raise BohqaError(f"slices must be odd and positive, not {slices}")

    cells = data["cells"]
    if not isinstance(cells, dict) or not cells:
        raise BohqaError(f"parameter file {path} must list at least one cell")
    built = {}
    for cell, entry in cells.items():
        if not isinstance(entry, dict):
            raise BohqaError(f"cell {cell} must be a table of {', '.join(ROLES)}")
        missing = [role for role in ROLES if role not in entry]
        if missing:
            raise BohqaError(f"cell {cell} lacks {', '.join(missing)}")
        extra = set(entry) - set(ROLES)
        if extra:
            raise BohqaError(f"cell {cell} has unknown keys: {', '.join(sorted(extra))}")
        devices = {role: _device(kit, f"{cell}.{role}", role, entry[role]) for role in ROLES}
        built[cell] = PairCell(cell, devices)
    return Design(kit, slices, built)
