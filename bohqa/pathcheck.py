# ---------------------------------------------------------------------------
# pathcheck.py   Sized signal path on the schematic against its predictions
# ---------------------------------------------------------------------------

import csv
import json
import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pandas

from bohqa import kits, path, tables
from bohqa.errors import BohqaError
from bohqa.output import atomic

CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES     = (0, 16, 31)
TOLERANCE = 0.10
WORKERS   = 8

# Misses that the sizing and path-check gates expect, one record a line
MISSES = tables.ROOT / "tests" / "cases" / "misses.csv"
FIELDS = ("kit", "kind", "figure", "corner", "code", "measured", "predicted")
KINDS  = ("refusal", "prediction", "limit")

# A listed miss whose figure moves further than this belongs to another design, so the list is written again
DRIFT    = 0.02
DECIBELS = ("gain", "gain_range")

# Figure, its key in the bench's print, and how a prediction is read from sizing.json
FIGURES = (("gain", "gain_db", "gain_db"), ("bandwidth", "bw_ghz", "bw_ghz"), ("thd", "thd_pct", "thd_pct"))


# ---------------------------------------------------------------- runs
def _run(job):
    kit_name, corner, sizing_path, code, analysis, folder, tables_root = job
    started = time.monotonic()
    figures = path.run(kit_name, corner, sizing_path, code, analysis, folder, tables_root=tables_root)
    return figures, time.monotonic() - started


def simulate(kit_name, sizing_path, out, corners=CORNERS, codes=CODES, tables_root=None, workers=WORKERS):
    """Every ac and thd bench of the check, one ngspice thread per worker, with each run's wall time."""
    jobs = [(kit_name, corner, str(sizing_path), code, analysis, str(Path(out) / f"{corner}_{code}_{analysis}"),
             tables_root)
            for corner in corners for code in codes for analysis in ("ac", "thd")]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        results = list(pool.map(_run, jobs))
    found = {}
    for job, (figures, seconds) in zip(jobs, results):
        _, corner, _, code, analysis, _, _ = job
        found.setdefault((corner, code), {}).update(figures)
        found[corner, code][f"{analysis}_seconds"] = seconds
    return found


# ---------------------------------------------------------------- comparison
def compare(document, simulated):
    """One row per corner, code and figure, with the prediction, the schematic figure and their difference."""
    rows = []
    for (corner, code), figures in sorted(simulated.items()):
        if corner not in document["corners"]:
            raise BohqaError(f"the sizing has no predictions at {corner}")
        for name, printed, key in FIGURES:
            if printed not in figures:
                raise BohqaError(f"the {corner} code {code} bench printed no {printed}")
            try:
                expected = float(document["corners"][corner]["predicted"][key][code])
            except (KeyError, IndexError, TypeError, ValueError):
                raise BohqaError(f"the sizing has no usable predicted {key} at {corner} code {code}") from None
            if not math.isfinite(expected):
                raise BohqaError(f"the sizing predicts {key} = {expected} at {corner} code {code}")
            found = float(figures[printed])
            if name == "gain":

                # a gain compares as a ratio, so its difference in dB is taken to one
                difference = 10 ** ((expected - found) / 20) - 1
            else:
                if found <= 0 or not math.isfinite(found):
                    raise BohqaError(f"the {corner} code {code} bench gave {printed} = {found}")
                difference = expected / found - 1
            rows.append({"corner": corner, "code": code, "figure": name, "predicted": expected, "schematic": found,
                         "difference": difference})
    if not rows:
        raise BohqaError("the schematic check has nothing to compare")
    return pandas.DataFrame(rows)


def worst(frame):
    """Row of the largest difference, the first on a tie."""
    magnitude = frame["difference"].abs()
    if magnitude.isna().any():
        raise BohqaError("the schematic check holds a difference that is not a number")
    return frame.loc[magnitude[magnitude == magnitude.max()].index[0]]


def run(kit_name, sizing_path, out, corners=CORNERS, codes=CODES, tables_root=None, limits_file=None):
    """Schematic check of one kit's sizing: the comparison table, its misses, and the THD run times."""
    for name in ("misses.csv", "pathcheck.csv", "cost.json"):
        (Path(out) / name).unlink(missing_ok=True)
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise BohqaError(f"sizing {sizing_path} does not exist, so run make sizing first")
    sized = path.load(sizing_path)
    if sized.kit != kit_name:
        raise BohqaError(f"sizing {sizing_path} is of {sized.kit}, not {kit_name}")
    document = json.loads(sizing_path.read_text())
    bounds = tables.binding_limits(limits_file or tables.limits_path(kit_name))
    simulated = simulate(kit_name, sizing_path, Path(out) / "runs", corners, codes, tables_root)
    absent = [f"{corner} code {code}" for corner in corners for code in codes if (corner, code) not in simulated]
    if absent:
        raise BohqaError(f"the schematic check has no run at {', '.join(absent)}")
    frame = compare(document, simulated)
    found = misses(frame, kit_name, bounds)

    target = Path(out) / "pathcheck.csv"
    with atomic(target) as temporary:
        frame.to_csv(temporary, index=False, float_format="%.6g")
    write_misses(Path(out) / "misses.csv", found, f"python -m bohqa path-check --kit {kit_name}")
    seconds = [figures["thd_seconds"] for figures in simulated.values()]
    cost = {"thd_seconds_mean": sum(seconds) / len(seconds), "thd_runs": len(seconds), "workers": WORKERS}
    with atomic(Path(out) / "cost.json") as temporary:
        temporary.write_text(json.dumps(cost) + "\n")
    return frame, found, seconds


# ---------------------------------------------------------------- misses
@dataclass(frozen=True)
class Miss:
    kit: str
    kind: str
    figure: str
    corner: str
    code: int | None
    measured: float
    predicted: float | None = None

    @property
    def key(self):
        return self.kit, self.kind, self.figure, self.corner, self.code

    def describe(self):
        where = f"{self.figure} at {self.corner}{'' if self.code is None else f' code {self.code}'}"
        if self.kind == "refusal":
            return f"sizing refused in {where}, margin {self.measured:+.1%}"
        text = f"{self.kind} miss of {where}, schematic {self.measured:.4g}"
        return text if self.predicted is None else f"{text}, predicted {self.predicted:.4g}"


def prediction_misses(frame, kit_name):
    """Every prediction that differs from the schematic by more than TOLERANCE."""
    if frame["difference"].isna().any():
        raise BohqaError("the schematic check holds a difference that is not a number")
    return [Miss(kit_name, "prediction", row.figure, row.corner, int(row.code), float(row.schematic),
                 float(row.predicted))
            for row in frame.itertuples() if abs(row.difference) > TOLERANCE]


def limit_misses(frame, kit_name, limits):
    """Schematic figures outside the binding rows that the check measures, from LIMITS by row name."""
    bounds = {}
    for row, side in (("thd", "max"), ("bandwidth", "min"), ("gain_range", "min")):
        if row not in limits or limits[row][0] != side:
            raise BohqaError(f"the limits have no {side} of row {row}, so the schematic cannot be judged")
        bounds[row] = limits[row][1]
    found = []
    for row in frame.itertuples():
        if not math.isfinite(row.schematic):
            raise BohqaError(f"the schematic gives {row.figure} = {row.schematic} at {row.corner} code {row.code}")
        if (row.figure == "thd" and row.schematic > bounds["thd"]) or \
                (row.figure == "bandwidth" and row.schematic < bounds["bandwidth"]):
            found.append(Miss(kit_name, "limit", row.figure, row.corner, int(row.code), float(row.schematic),
                              float(row.predicted)))

    # the range needs the gain of both end codes at every corner
    gains = frame[frame["figure"] == "gain"]
    for corner in dict.fromkeys(frame["corner"]):
        ends = gains[gains["corner"] == corner].set_index("code")
        if CODES[0] not in ends.index or CODES[-1] not in ends.index:
            raise BohqaError(f"the schematic check has no gain of code {CODES[0]} and code {CODES[-1]} at {corner}, "
                             "so its gain range cannot be judged")
        span = float(ends.at[CODES[0], "schematic"] - ends.at[CODES[-1], "schematic"])
        if span < bounds["gain_range"]:
            found.append(Miss(kit_name, "limit", "gain_range", corner, None, span,
                              float(ends.at[CODES[0], "predicted"] - ends.at[CODES[-1], "predicted"])))
    return found


def misses(frame, kit_name, limits):
    return prediction_misses(frame, kit_name) + limit_misses(frame, kit_name, limits)


def drifted(measured, listed, decibels=False):
    """True where a listed miss's figure has moved by more than DRIFT of the listed one, as a ratio for a dB figure."""
    if decibels:
        return not abs(10 ** ((measured - listed) / 20) - 1) <= DRIFT
    return not abs(measured - listed) <= DRIFT * abs(listed)


def judge(found, listed):
    """Pass only when the misses found are exactly the listed ones, with a line for each."""
    found = {miss.key: miss for miss in found}
    listed = {miss.key: miss for miss in listed}
    lines, moved = [], 0
    for key in sorted(found.keys() | listed.keys(), key=lambda key: (*key[:4], -1 if key[4] is None else key[4])):
        if key in found and key in listed:
            decibels = key[2] in DECIBELS
            if drifted(found[key].measured, listed[key].measured, decibels):
                moved += 1
                lines.append(f"MISS {found[key].describe()} has moved from the listed {listed[key].measured:.4g} "
                             f"by more than {DRIFT:.0%}")
            elif listed[key].predicted is not None and (found[key].predicted is None or
                                                        drifted(found[key].predicted, listed[key].predicted,
                                                                decibels)):
                moved += 1
                lines.append(f"MISS {found[key].describe()} has a prediction moved from the listed "
                             f"{listed[key].predicted:.4g} by more than {DRIFT:.0%}")
            else:
                lines.append(f"listed {found[key].describe()} (listed {listed[key].measured:.4g})")
        elif key in found:
            lines.append(f"MISS {found[key].describe()}, not listed")
        else:
            lines.append(f"MISS listed {listed[key].describe()} no longer misses")
    passed = found.keys() == listed.keys() and not moved
    lines.append(f"{len(found)} found, {len(listed)} listed, {'PASS' if passed else 'FAIL'}")
    return passed, lines


# ---------------------------------------------------------------- listed misses
def listed(path, kit_name, kinds):
    """The records of KIT_NAME and KINDS in a listed-miss file, every field checked."""
    path = Path(path)
    if not path.is_file():
        raise BohqaError(f"listed-miss file {path} does not exist")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].split(",") != list(FIELDS):
        raise BohqaError(f"listed-miss file {path} does not start with the header {','.join(FIELDS)}")
    found, keys = [], set()
    for number, fields in zip((number for number, _ in lines[1:]), csv.reader(line for _, line in lines[1:])):
        where = f"listed-miss file {path}, line {number}"
        if len(fields) != len(FIELDS):
            raise BohqaError(f"{where} has {len(fields)} fields, not {len(FIELDS)}")
        entry = dict(zip(FIELDS, fields))
        if entry["kind"] not in KINDS:
            raise BohqaError(f"{where}: kind '{entry['kind']}' is none of {', '.join(KINDS)}")
        if not (entry["kit"] and entry["figure"] and entry["corner"]):
            raise BohqaError(f"{where} leaves its kit, figure or corner empty")
        if entry["kit"] not in kits.KITS:
            raise BohqaError(f"{where}: kit '{entry['kit']}' is none of {', '.join(sorted(kits.KITS))}")
        try:
            code = None if entry["code"] == "" else int(entry["code"])
            measured = float(entry["measured"])
            predicted = None if entry["predicted"] == "" else float(entry["predicted"])
        except ValueError as error:
            raise BohqaError(f"{where}: {error}") from None
        if not math.isfinite(measured) or (predicted is not None and not math.isfinite(predicted)):
            raise BohqaError(f"{where} holds a figure that is not a number")
        miss = Miss(entry["kit"], entry["kind"], entry["figure"], entry["corner"], code, measured, predicted)
        if miss.key in keys:
            raise BohqaError(f"{where} lists {miss.describe()} a second time")
        keys.add(miss.key)
        if miss.kit == kit_name and miss.kind in kinds:
            found.append(miss)
    return found


def write_misses(target, found, command, title="Misses found by the sizing and path-check gates"):
    """A listed-miss file holding FOUND, labelled with the command that wrote it."""
    with atomic(target) as temporary, open(temporary, "w", newline="") as handle:
        handle.write(f"# {'-' * 75}\n# {Path(target).name}   {title}\n"
                     f"# {'-' * 75}\n# Written by {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for miss in found:
            writer.writerow([miss.kit, miss.kind, miss.figure, miss.corner, "" if miss.code is None else miss.code,
                             f"{miss.measured:.6g}", "" if miss.predicted is None else f"{miss.predicted:.6g}"])
    return target
