# ---------------------------------------------------------------------------
# conditions.py   Bench conditions of the specification rows
# ---------------------------------------------------------------------------

import math
import re

from bohqa import tables
from bohqa.errors import BohqaError

# Load from each output to ground
LOAD_F = 100e-15

# Frequency of the gain that the range, step and bandwidth rows refer to
REFERENCE_HZ = 10e6

# THD bench: input frequency, output fundamental and its tolerance, last harmonic
THD_HZ              = 100e6
THD_SWING_VPPD      = 0.4
THD_SWING_TOLERANCE = 0.02
THD_HARMONICS       = 9

# Noise row, averaged over linear frequency
NOISE_BAND_HZ = (1e6, 1e9)


# ---------------------------------------------------------------- specification
# Where the limits file states each condition: the row whose about text holds it, and the words around it
STATED = (
    ("LOAD_F",              "bandwidth",      "{} from each output to ground"),
    ("REFERENCE_HZ",        "gain_range",     "differential gain at {}"),
    ("REFERENCE_HZ",        "gain_monotonic", "drop in {} gain"),
    ("REFERENCE_HZ",        "bandwidth",      "against the {} gain"),
    ("THD_HZ",              "thd",            "{} input"),
    ("THD_SWING_VPPD",      "thd",            "for a {} differential output"),
    ("THD_SWING_TOLERANCE", "thd",            "fundamental within {}"),
    ("THD_HARMONICS",       "thd",            "harmonics 2 to {}"),
    ("NOISE_BAND_HZ",       "noise",          "from {} to {}"),
)

UNITS    = {"fF": 1e-15, "Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9, "mVppd": 1e-3, "%": 1e-2, None: 1.0}
QUANTITY = r"(\d+(?:\.\d+)?)(?:\s*(fF|[kMG]?Hz|mVppd|%))?(?![\w.])"


def stated(path):
    """Every condition as the about text of the limits file at PATH states it, in SI units."""
    rows = {row.get("name"): row for row in tables.read_limits(path).get("spec", [])}
    found, where = {}, {}
    for name, row, words in STATED:
        if row not in rows:
            raise BohqaError(f"limits file {path} has no row {row}, which states {name}")
        about = rows[row].get("about")
        if not isinstance(about, str):
            raise BohqaError(f"limits file {path}: row {row} has no about text, which states {name}")
        pattern = re.escape(words).replace(re.escape("{}"), QUANTITY)
        match = re.search(pattern, about)
        if match is None:
            raise BohqaError(f"limits file {path}: the about text of row {row} does not state {name} "
                             f"as '{words.replace('{}', 'VALUE')}'")
        numbers = match.groups()
        values = tuple(float(numbers[index]) * UNITS[numbers[index + 1]] for index in range(0, len(numbers), 2))
        value = values[0] if len(values) == 1 else values
        if name in found and not _same(found[name], value):
            raise BohqaError(f"limits file {path} states {name} as {_text(found[name])} in row {where[name]} and "
                             f"as {_text(value)} in row {row}")
        found.setdefault(name, value)
        where.setdefault(name, row)
    return found


def check(path):
    """Refuse a limits file whose about text states a condition other than the one held here."""
    for name, value in stated(path).items():
        held = globals()[name]
        if not _same(held, value):
            raise BohqaError(f"limits file {path} states {name} as {_text(value)}, and bohqa.conditions holds "
                             f"{_text(held)}")


def _values(value):
    return tuple(value) if isinstance(value, tuple) else (value,)


def _same(first, second):
    first, second = _values(first), _values(second)
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(first, second))


def _text(value):
    return " to ".join(f"{entry:g}" for entry in _values(value))
