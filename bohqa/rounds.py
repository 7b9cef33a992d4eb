# ---------------------------------------------------------------------------
# rounds.py   Schematic rounds of the sizing
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from bohqa import ladder, qamodel
from bohqa.errors import BohqaError

# Rows the schematic measures, with the side of their limit
SIDES = {"gain_range": "min", "gain_monotonic": "min", "bandwidth": "min", "thd": "max", "noise": "max"}
ROWS  = tuple(SIDES)

# Share of its limit that a row must keep on the schematic
REQUIRED = {"thd": 0.05, "bandwidth": 0.05}

# Least margins of each row run on the schematic, and the points run in every round
WORST         = 3
FIXED_CORNERS = ("ss_hot", "ff_hot", "ss_cold")
FIXED_CODES   = (0, qamodel.CODES - 1)

# Rounds before a kit is refused
CAP = 3

# A margin this close to zero counts as met, so that a figure exactly at its required margin passes
EXACT = 1e-9

LAST = qamodel.CODES - 1


@dataclass(frozen=True)
class Point:
    row: str
    corner: str
    code: int
    figure: float
    margin: float


# ---------------------------------------------------------------- margins
def margin(row, figure, limit, correction=1.0):
    """Margin of ROW for FIGURE against LIMIT, the figure scaled by CORRECTION, less the row's required share.

    gain_monotonic is taken in designed steps over the limit, every other row as a share of its limit.
    """
    if row not in SIDES:
        raise BohqaError(f"no schematic row {row!r} (known: {', '.join(ROWS)})")
    value = figure * correction
    if row == "gain_monotonic":
        return (value - limit) / ladder.LEAST_STEP_DB
    found = 1 - value / limit if SIDES[row] == "max" else value / limit - 1
    return found - REQUIRED.get(row, 0.0)


def factor(table, code):
    """Correction of one row at CODE from TABLE, the factors by code: that of the nearest code corrected, the lower
    one on a tie, and none where no code is."""
    if not table:
        return 1.0
    nearest = min((int(key) for key in table), key=lambda corrected: (abs(corrected - code), corrected))
    return float(table[str(nearest)])


def met(value):
    return value >= -EXACT


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BohqaError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _gains(entries, key, where):
    found = {}
    for entry in entries:
        value = _finite(entry.get(key), f"{where} {key} at code {entry.get('code')}")
        if value <= 0:
            raise BohqaError(f"{where} {key} at code {entry['code']} is {value:g}, not a positive gain")
        found[entry["code"]] = 20 * math.log10(value)
    return found


def predicted(figures, limit, corrections=None):
    """Every predicted point of the schematic rows, from the sizing's raw FIGURES by corner.

    Each point holds the raw figure and its margin after the CORRECTIONS of its row, corner and nearest code.
    """
    corrections = corrections or {}
    points = []
    for corner, found in figures.items():
        where = f"the prediction at {corner}"
        entries = found.get("codes") if isinstance(found, dict) else None
        if not entries:
            raise BohqaError(f"{where} holds no codes")
        factors = corrections.get(corner, {})

        def add(row, code, figure):
            value = _finite(figure, f"{where} {row} at code {code}")
            points.append(Point(row, corner, code, value,
                                margin(row, value, limit[row], factor(factors.get(row), code))))

        for entry in entries:
            add("bandwidth", entry["code"], entry.get("bw_ghz"))
            if "thd_pct" in entry:
                add("thd", entry["code"], entry.get("thd_pct"))
        add("noise", 0, found.get("noise_nv"))
        gains = _gains(entries, "gain", where)
        if 0 in gains and LAST in gains:
            add("gain_range", LAST, gains[0] - gains[LAST])
        for code in sorted(gains):
            if code + 1 in gains:
                add("gain_monotonic", code, gains[code] - gains[code + 1])
    return points


def worst(points, count=WORST):
    """The COUNT least margins of every row, the earlier corner name and code on a tie, in any order of POINTS."""
    if count < 1:
        raise BohqaError(f"the rounds must run at least one point of each row, not {count}")
    chosen = []
    for row in ROWS:
        ranked = sorted((point for point in points if point.row == row),
                        key=lambda point: (point.margin, point.corner, point.code))
        chosen += ranked[:count]
    return chosen


def runs(points, corners):
    """The bench runs that measure POINTS, with codes 0 and 31 at the fixed corners among CORNERS: a sorted list
    of (corner, code, analysis)."""
    found = set()
    for point in points:
        codes = {"gain_range": (0, LAST), "gain_monotonic": (point.code, point.code + 1)}.get(point.row,
                                                                                            (point.code,))
        found.update((point.corner, code, "ac") for code in codes)
        if point.row == "thd":
            found.add((point.corner, point.code, "thd"))
    for corner in FIXED_CORNERS:
        if corner in corners:
            found.update((corner, code, analysis) for code in FIXED_CODES for analysis in ("ac", "thd"))
    return sorted(found)


# ---------------------------------------------------------------- schematic
PRINTED = {"ac": ("gain_db", "bw_ghz", "vn_in_nv"), "thd": ("thd_pct",)}


def check_runs(simulated, jobs):
    """Refuse a round whose schematic returned less or more than its JOBS, each (corner, code, analysis)."""
    asked = {}
    for corner, code, analysis in jobs:
        asked.setdefault((corner, code), set()).add(analysis)
    for point in simulated:
        if point not in asked:
            raise BohqaError(f"the schematic round returned {point[0]} code {point[1]}, which it did not run")
    for (corner, code), analyses in sorted(asked.items()):
        printed = simulated.get((corner, code))
        for analysis in sorted(analyses):
            absent = [name for name in PRINTED[analysis] if not isinstance(printed, dict) or name not in printed]
            if absent:
                raise BohqaError(f"the {analysis} run of the schematic round at {corner} code {code} gave no "
                                 f"{', '.join(absent)}")


def measured(simulated, figures, limit):
    """Every schematic row at every point run, with its raw prediction, their ratio and the schematic margin.

    SIMULATED holds the printed figures of each (corner, code), FIGURES the sizing's raw predictions by corner.
    Every row is judged wherever its runs exist, not only at the points that asked for them.
    """
    rows = []
    for corner in sorted({corner for corner, _ in simulated}):
        prediction = figures.get(corner)
        if not isinstance(prediction, dict):
            raise BohqaError(f"the schematic ran {corner}, which the sizing does not predict")
        entries = {entry["code"]: entry for entry in prediction["codes"]}
        codes = sorted(code for run_corner, code in simulated if run_corner == corner)
        model = _gains(prediction["codes"], "gain", f"the prediction at {corner}")

        def add(row, code, schematic, raw):
            where = f"the {corner} code {code} schematic run"
            schematic = _finite(schematic, f"{where}'s {row} figure")
            raw = _finite(raw, f"the prediction of {row} at {corner} code {code}")
            ratio = schematic / raw if raw > 0 else math.nan
            rows.append({"row": row, "corner": corner, "code": code, "schematic": schematic, "predicted": raw,
                         "ratio": ratio, "margin": margin(row, schematic, limit[row])})

        gains = {}
        for code in codes:
            printed = simulated[corner, code]
            if code not in entries:
                raise BohqaError(f"the schematic ran {corner} code {code}, which the sizing does not predict")
            if "thd_pct" in printed:
                add("thd", code, printed["thd_pct"], entries[code].get("thd_pct"))
            if "gain_db" in printed:
                gains[code] = _finite(printed["gain_db"], f"the {corner} code {code} schematic gain")
                add("bandwidth", code, printed.get("bw_ghz"), entries[code].get("bw_ghz"))
                if code == 0:
                    add("noise", 0, printed.get("vn_in_nv"), prediction.get("noise_nv"))
            if not printed.keys() & {"thd_pct", "gain_db"}:
                raise BohqaError(f"the {corner} code {code} schematic run printed neither a gain nor a THD")
        if 0 in gains and LAST in gains:
            add("gain_range", LAST, gains[0] - gains[LAST], model[0] - model[LAST])
        for code in sorted(gains):
            if code + 1 in gains:
                add("gain_monotonic", code, gains[code] - gains[code + 1], model[code] - model[code + 1])
    if not rows:
        raise BohqaError("the schematic round measured nothing")
    return rows


def failing(rows):
    """The schematic rows below their required margin, least margin first, the earlier corner and code on a tie."""
    return sorted((row for row in rows if not met(row["margin"])),
                  key=lambda row: (row["margin"], row["corner"], row["code"], row["row"]))


def corrected(corrections, rows, limit):
    """CORRECTIONS with the ratio of every point whose schematic margin falls short of its raw predicted margin,
    by corner, row and code. A correction never loosens the one that an earlier round set at the same point."""
    found = {corner: {row: dict(codes) for row, codes in factors.items()}
             for corner, factors in (corrections or {}).items()}
    for row in rows:
        name, ratio = row["row"], row["ratio"]
        if not math.isfinite(ratio) or not row["margin"] < margin(name, row["predicted"], limit[name]):
            continue
        codes = found.setdefault(row["corner"], {}).setdefault(name, {})
        pick = max if SIDES[name] == "max" else min
        codes[str(row["code"])] = pick(codes.get(str(row["code"]), 1.0), ratio)
    return found


def check_cap(cap):
    if isinstance(cap, bool) or not isinstance(cap, int) or cap < 1:
        raise BohqaError(f"the sizing needs a cap of at least one schematic round, not {cap!r}")
    return cap


# ---------------------------------------------------------------- runs
def schematic(kit_name, sizing_file, jobs, out, tables_root=None, limits_file=None, workers=8):
    """Printed figures of every bench run of JOBS, (corner, code, analysis), on the sizing in SIZING_FILE, by
    (corner, code)."""
    from bohqa import pathcheck

    return pathcheck.run_benches(kit_name, sizing_file, out, jobs, tables_root, limits_file, workers)[0]
