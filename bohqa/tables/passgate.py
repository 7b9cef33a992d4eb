# ---------------------------------------------------------------------------
# passgate.py   Pass-gate on-resistance and leakage against DC level
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy
import pandas

from bohqa.errors import BohqaError
from bohqa.netlist import device_line
from bohqa.spice import read_columns

WIDTH_N = 10.0
WIDTH_P = 20.0

# The dead zone at ss_cold is under 0.1 V wide, so the level grid is fine.
# 96 steps put the 0.15 V and 0.1 V marks of the two nominal supplies on it.
LEVELS = 97
STEP   = 1e-3

COLUMNS = ("level", "r_on", "leak_a", "leak_b")


def levels(vdd):
    return [vdd * index / (LEVELS - 1) for index in range(LEVELS)]


class Sweep:
    """One on and one off pass gate, both terminals of each riding on one level source.

    The on gate straddles the level by half a step on each side, and its
    channel current is the mean of the currents drawn at its two terminals,
    which cancels the junction leakage. The off gate has both terminals at the
    level, so each terminal draws only its junction, gate and GIDL current,
    counted positive into the terminal.
    """

    name = "passgate"

    def supplies(self, context):
        return {"vpg_supply": context.corner.vdd, "vpg_ona": -STEP / 2, "vpg_onb": STEP / 2}

    # ------------------------------------------------------------ netlist
    def circuit(self, context):
        kit = context.kit
        length_n, length_p = kit.L_MIN["n"], kit.L_MIN["p"]
        return ["vpg_supply pg_vdd 0 {vdd}",
                "vpg_level pg_level 0 0",
                f"vpg_ona pg_level pg_ona {-STEP / 2:g}",
                f"vpg_onb pg_level pg_onb {STEP / 2:g}",
                "vpg_offa pg_level pg_offa 0",
                "vpg_offb pg_level pg_offb 0",
                device_line(kit, "pg_onn", ("pg_ona", "pg_vdd", "pg_onb", "0"), "n", WIDTH_N, length_n),
                device_line(kit, "pg_onp", ("pg_ona", "0", "pg_onb", "pg_vdd"), "p", WIDTH_P, length_p),
                device_line(kit, "pg_offn", ("pg_offa", "0", "pg_offb", "0"), "n", WIDTH_N, length_n),
                device_line(kit, "pg_offp", ("pg_offa", "pg_vdd", "pg_offb", "pg_vdd"), "p", WIDTH_P, length_p)]

    # ------------------------------------------------------------ control
    def control(self, context):
        vdd = context.corner.vdd
        return [f"dc vpg_level 0 {vdd:.6g} {vdd / (LEVELS - 1):.6g}",
                "wrdata pg_dc.txt i(vpg_ona) i(vpg_onb) i(vpg_offa) i(vpg_offb)",
                "destroy all"]

    # ------------------------------------------------------------ tables
    def read(self, context):
        # SKY130 junctions leak less than the gmin of ngspice below ff_hot, so its
        # leakage columns there show mostly 1 pS per junction times the reverse bias.
        values = read_columns(context.folder / "pg_dc.txt", ("ona", "onb", "offa", "offb"), LEVELS)
        channel = (values[:, 0] - values[:, 1]) / 2
        if (channel <= 0).any():
            level = levels(context.corner.vdd)[int(numpy.argmax(channel <= 0))]
            raise BohqaError(f"the on pass gate of {context.kit.NAME} {context.corner.name} carries no current "
                             f"at {level:.3f} V (in {context.folder / 'pg_dc.txt'})")
        table = pandas.DataFrame({"level": levels(context.corner.vdd), "r_on": STEP / channel,
                                  "leak_a": values[:, 2], "leak_b": values[:, 3]})
        return {"passgate": table[list(COLUMNS)]}


# ---------------------------------------------------------------- picks
@dataclass(frozen=True)
class Pick:
    value: float
    corner: str
    level: float


def _candidates(tables, columns, low, high):
    """Rows of every corner's table between low and high, in corner and level order."""
    if not tables or not hasattr(tables, "items"):
        raise BohqaError("no pass-gate tables to pick from")
    found = []
    for corner, table in sorted(tables.items(), key=lambda item: str(item[0])):
        if table is None or len(table) == 0:
            raise BohqaError(f"the pass-gate table of corner {corner} is empty")
        missing = [column for column in ("level", *columns) if column not in table]
        if missing:
            raise BohqaError(f"the pass-gate table of corner {corner} has no column {missing[0]}")
        for row in table.itertuples(index=False):
            level = float(row.level)
            if (low is not None and level < low) or (high is not None and level > high):
                continue
            magnitudes = [abs(float(getattr(row, column))) for column in columns]
            if not all(math.isfinite(value) for value in magnitudes + [level]):
                raise BohqaError(f"the pass-gate table of corner {corner} holds a value that is not finite "
                                 f"at {level:.3f} V")
            found.append(Pick(max(magnitudes), str(corner), level))
    if not found:
        raise BohqaError(f"no pass-gate level lies between {low} V and {high} V")
    return sorted(found, key=lambda pick: (pick.corner, pick.level))


def worst_on_resistance(tables, low=None, high=None):
    """The greatest on-resistance over the tables (corner -> table) between two levels."""
    return max(_candidates(tables, ("r_on",), low, high), key=lambda pick: pick.value)


def greatest_leakage(tables, low=None, high=None):
    """The greatest leakage of either terminal, as a magnitude, over the tables between two levels."""
    return max(_candidates(tables, ("leak_a", "leak_b"), low, high), key=lambda pick: pick.value)
