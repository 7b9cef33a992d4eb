# ---------------------------------------------------------------------------
# __init__.py   Kit lookup by name
# ---------------------------------------------------------------------------

import importlib

from bohqa.errors import BohqaError

KITS = {
    "sky130": "bohqa.kits.sky130",
    "sg13g2": "bohqa.kits.sg13g2",
}


def load(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise BohqaError(f"unknown kit '{name}' (known: {known})")
    return importlib.import_module(KITS[name])
