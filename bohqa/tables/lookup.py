# ---------------------------------------------------------------------------
# lookup.py   Device table reading and gm/ID lookup
# ---------------------------------------------------------------------------

import math

import numpy
import pandas

from bohqa.errors import BohqaError
from bohqa.tables import read_table
from bohqa.tables.device import COLUMNS, ORDER

# Currents below this are leakage, where gm/ID is flat and noisy
CURRENT_FLOOR = 1e-10
# Least relative rise of gm/ID that counts as a break
RISE = 1e-4
TOLERANCE = 1e-9


# ---------------------------------------------------------------- reading
def load(path):
    table = read_table(path, COLUMNS, [column for column in COLUMNS if column != "kind"])
    if not table["kind"].isin(["n", "p"]).all():
        raise BohqaError(f"device table {path}, column kind: holds a kind other than n and p")
    check_order(table, path)
    return Devices(table, path)


def check_order(table, where):
    """Rows must run by kind, then ORDER, every key ascending and no row twice."""
    keys = ["kind", *ORDER]
    codes = [table["kind"].map({"n": 0, "p": 1}).to_numpy(dtype=float)]
    codes += [numpy.round(table[key].to_numpy(dtype=float) / TOLERANCE) for key in ORDER]
    steps = numpy.stack([numpy.diff(code) for code in codes], axis=1)
    for row in numpy.flatnonzero(~(steps > 0).any(axis=1) | (steps < 0).any(axis=1)):
        for key, step in zip(keys, steps[row]):
            if step > 0:
                break
            if step < 0:
                raise BohqaError(f"device table {where}, column {key}: sort order broken at row {row + 3}")
        else:
            raise BohqaError(f"device table {where}: row {row + 3} repeats the row before it")


# ---------------------------------------------------------------- breaks
def monotonic_start(gm_id, current):
    """First index from which gm/ID falls at every step, above the peak and the leakage floor."""
    live = numpy.flatnonzero(current > CURRENT_FLOOR)
    if len(live) < 2:
        return None
    start = live[numpy.argmax(gm_id[live])]
    for index in range(start, len(gm_id) - 1):
        if gm_id[index + 1] > gm_id[index] * (1 - RISE):
            start = index + 1
    return start if start < len(gm_id) - 1 else None


def breaks(table):
    """Curves on which gm/ID rises again above its peak, one row per curve."""
    found = []
    for (kind, width, length, vds), curve in table.groupby(["kind", "w", "l", "vds"], sort=True):
        if vds <= 0:
            continue
        gm_id = (curve["gm_w"] / curve["id_w"].where(curve["id_w"] > 0)).to_numpy()
        current = curve["id_w"].to_numpy()
        live = numpy.flatnonzero(current > CURRENT_FLOOR)
        if len(live) < 2:
            continue
        peak = live[numpy.argmax(gm_id[live])]
        rises = [index for index in range(peak, len(curve) - 1) if gm_id[index + 1] > gm_id[index] * (1 + RISE)]
        if rises:
            vgs = curve["vgs"].to_numpy()
            worst = max(gm_id[index + 1] / gm_id[index] - 1 for index in rises)
            found.append({"kind": kind, "w": width, "l": length, "vds": vds,
                          "vgs_from": vgs[rises[0]], "vgs_to": vgs[rises[-1] + 1], "rise": worst})
    return pandas.DataFrame(found, columns=["kind", "w", "l", "vds", "vgs_from", "vgs_to", "rise"])


# ---------------------------------------------------------------- lookup
def _key(value):
    """Table coordinates rounded, so that a level computed again finds its curve."""
    return round(float(value), 6)


class Devices:
    """Figures per um at any total width, from two table widths taken linearly in 1/W."""

    def __init__(self, table, where):
        self.table = table
        self.where = where

        # Curves by kind, width, length and drain level, so that a lookup filters nothing
        self.curves = {}
        for (kind, width, length, vds), rows in table.groupby(["kind", "w", "l", "vds"], sort=True):
            self.curves[kind, _key(width), _key(length), _key(vds)] = {
                column: rows[column].to_numpy() for column in table.columns if column != "kind"}
        self.widths = {kind: numpy.unique(table.loc[table["kind"] == kind, "w"]) for kind in ("n", "p")}
        self.levels = {}
        for kind, width, length, vds in self.curves:
            self.levels.setdefault((kind, width, length), []).append(vds)

    def _widths(self, kind, width):
        widths = self.widths[kind]
        if not (isinstance(width, (int, float)) and math.isfinite(width)) or width < widths[0] - TOLERANCE:
            raise BohqaError(f"device table {self.where}, column w: {width!r} um is below the least width "
                             f"{widths[0]:g} um")
        if len(widths) == 1:
            return [(widths[0], 1.0)]
        upper = min(max(int(numpy.searchsorted(widths, width)), 1), len(widths) - 1)
        narrow, wide = widths[upper - 1], widths[upper]
        share = (1 / width - 1 / narrow) / (1 / wide - 1 / narrow)
        return [(narrow, 1 - share), (wide, share)]

    def _levels(self, kind, width, length):
        levels = self.levels.get((kind, _key(width), _key(length)))
        if levels is None:
            lengths = sorted(set(self.table.loc[self.table["kind"] == kind, "l"]))
            raise BohqaError(f"device table {self.where}, column l: no {kind} rows at l = {length} "
                             f"(the table has {', '.join(f'{value:g}' for value in lengths)})")
        return levels

    def _curve(self, kind, width, length, vds):
        self._levels(kind, width, length)
        return self.curves[kind, _key(width), _key(length), _key(vds)]

    def _drains(self, kind, width, length, vds):
        levels = numpy.array(sorted(self._levels(kind, width, length)))
        if numpy.isclose(levels, _key(vds), atol=TOLERANCE).any():
            return [(float(levels[numpy.argmin(numpy.abs(levels - vds))]), 1.0)]
        levels = levels[levels > 0]
        if not levels[0] <= vds <= levels[-1]:
            raise BohqaError(f"device table {self.where}, column vds: {vds} V is outside "
                             f"{levels[0]:g} to {levels[-1]:g} V")
        upper = int(numpy.searchsorted(levels, vds))
        low, high = levels[upper - 1], levels[upper]
        share = (vds - low) / (high - low)
        return [(float(low), 1 - share), (float(high), share)]

    def _at(self, kind, width, length, vds, gm_id):
        curve = self._curve(kind, width, length, vds)
        current = curve["id_w"]
        ratio = curve["gm_w"] / numpy.where(current > 0, current, numpy.nan)
        start = monotonic_start(ratio, current)
        where = f"{kind} w = {width:g}, l = {length:g}, vds = {vds:.4g}"
        if start is None:
            raise BohqaError(f"device table {self.where}, column gm_w: no falling gm/ID at {where}")
        falling = slice(start, len(current))
        low, high = ratio[falling][-1], ratio[falling][0]
        if not low <= gm_id <= high:
            raise BohqaError(f"device table {self.where}, column gm_w: gm/ID = {gm_id:g} is outside "
                             f"{low:.4g} to {high:.4g} at {where}")
        # numpy.interp needs a rising abscissa, and gm/ID falls along the curve
        abscissa = ratio[falling][::-1]
        return {column: float(numpy.interp(gm_id, abscissa, curve[column][falling][::-1]))
                for column in ("vgs", "id_w", "gm_w", "gds_w", "cgg_w", "cdd_w", "cgd_w", "sid_1meg_w",
                                "sid_100meg_w")}

    def at_gm_id(self, kind, length, vds, gm_id, width):
        """Device figures per um at a given gm/ID, length, V_DS and total width."""
        if not (isinstance(gm_id, (int, float)) and math.isfinite(gm_id) and gm_id > 0):
            raise BohqaError(f"gm/ID must be a positive number, not {gm_id!r}")
        parts = [(self._at(kind, table_width, length, level, gm_id), share * weight)
                 for table_width, share in self._widths(kind, width)
                 for level, weight in self._drains(kind, table_width, length, vds)]
        values = {key: sum(part[key] * weight for part, weight in parts) for key in parts[0][0]}
        values["gm_id"] = gm_id
        values["gm_gds"] = values["gm_w"] / values["gds_w"]
        values["ft"] = values["gm_w"] / (2 * math.pi * values["cgg_w"])
        return values

    def id_w(self, kind, length, vgs, vds, width):
        """Drain current per um at any bias inside the table, log-linear along V_GS and 1/W."""
        total = 0.0
        for table_width, share in self._widths(kind, width):
            for level, weight in self._drains(kind, table_width, length, vds):
                curve = self._curve(kind, table_width, length, level)
                gates = curve["vgs"]
                if not gates[0] <= vgs <= gates[-1]:
                    raise BohqaError(f"device table {self.where}, column vgs: {vgs} V is outside "
                                     f"{gates[0]:g} to {gates[-1]:g} V")
                current = numpy.log(numpy.maximum(curve["id_w"], 1e-30))
                total += share * weight * numpy.interp(vgs, gates, current)
        return math.exp(total)


# ---------------------------------------------------------------- inverter
def inverter_trip(devices, vdd, length, wn, wp):
    """Trip point and current of a diode-connected inverter, from the two device tables."""
    from scipy.optimize import brentq

    def excess(level):
        return (math.log(wn * devices.id_w("n", length, level, level, wn))
                - math.log(wp * devices.id_w("p", length, vdd - level, vdd - level, wp)))

    low, high = 0.2 * vdd, 0.8 * vdd
    if excess(low) * excess(high) > 0:
        raise BohqaError(f"no trip point of a {wn}/{wp} um inverter between {low:g} and {high:g} V")
    level = brentq(excess, low, high, xtol=1e-6)
    return level, wn * devices.id_w("n", length, level, level, wn)
