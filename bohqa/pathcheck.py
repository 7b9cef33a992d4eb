# ---------------------------------------------------------------------------
# pathcheck.py   Sized signal path on the schematic against its predictions
# ---------------------------------------------------------------------------

import csv
import json
import math
import numbers
import shutil
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import pandas

from bohqa import benches, kits, path, rounds, tables
from bohqa.errors import BohqaError
from bohqa.output import atomic

AC_CODES  = tuple(range(benches.CODES))
THD_CODES = (0, 1, 2, 4, 8, 16, 24, 31)
TOLERANCE = 0.20
WORKERS   = 8

# Misses that the sizing and path-check gates expect, one record a line
MISSES = tables.ROOT / "tests" / "cases" / "misses.csv"
FIELDS = ("kit", "kind", "figure", "corner", "code", "measured", "predicted")
KINDS  = ("refusal", "prediction", "limit", "check")

# Second runs of what the sizing's rounds report: each correction ratio of the last round recomputed from the
# check's own run, and the worst THD run again with a window of WINDOW_PERIODS periods
RATIO_TOLERANCE  = 1e-3
WINDOW_TOLERANCE = 0.1
WINDOW_PERIODS   = 2
RATIO_FIGURES    = {"thd": "thd", "bandwidth": "bandwidth", "noise": "noise"}

# A listed miss whose figure moves further than this belongs to another design, so the list is written again
DRIFT    = 0.02
DECIBELS = ("gain", "gain_range", "gain_monotonic")

# Figure, its key in the bench's print and in sizing.json, and whether the requirements hold it to TOLERANCE
FIGURES = (("gain",      "gain_db",    "gain_db",    True),
           ("bandwidth", "bw_ghz",     "bw_ghz",     True),
           ("noise",     "vn_in_nv",   "noise_nv",   True),
           ("peaking",   "peaking_db", "peaking_db", False),
           ("thd",       "thd_pct",    "thd_pct",    False))
JUDGED = tuple(name for name, _, _, judged in FIGURES if judged)

# Columns of pathcheck.csv. The difference is the prediction's ratio to the schematic less one, the gain's as an
# amplitude ratio, and difference_db the prediction less the schematic in dB, of gain and peaking only.
COLUMNS = ("corner", "code", "figure", "judged", "predicted", "schematic", "difference", "difference_db")

# Binding rows judged on the schematic, their side, and the figure and codes each needs at every corner
LIMITS = (("thd",            "max", "thd",       THD_CODES),
          ("bandwidth",      "min", "bandwidth", AC_CODES),
          ("gain_range",     "min", "gain",      (AC_CODES[0], AC_CODES[-1])),
          ("gain_monotonic", "min", "gain",      AC_CODES),
          ("noise",          "max", "noise",     (AC_CODES[0],)))


# ---------------------------------------------------------------- runs
def _run(job):
    kit_name, corner, sizing_path, code, analysis, folder, tables_root, limits_file, periods = job
    started = time.monotonic()
    figures = benches.run(kit_name, corner, sizing_path, code, analysis, folder, periods=periods,
                          tables_root=tables_root, limits_file=limits_file)
    return figures, time.monotonic() - started


def simulate(kit_name, sizing_path, out, corners, tables_root=None, limits_file=None, workers=WORKERS):
    """Every thd and ac bench of the check, one ngspice thread per worker, with each run's and the whole wall time."""
    runs = [(corner, code, analysis) for analysis, codes in (("thd", THD_CODES), ("ac", AC_CODES))
            for corner in corners for code in codes]
    return run_benches(kit_name, sizing_path, out, runs, tables_root, limits_file, workers)


def run_benches(kit_name, sizing_path, out, runs, tables_root=None, limits_file=None, workers=WORKERS, periods=1):
    """The bench RUNS, each (corner, code, analysis), in a pool of WORKERS: their figures by (corner, code), each
    run's time beside them, and the whole wall time. The thd runs go first, because they are the long ones, and
    the first failure cancels every run not yet started."""
    runs = sorted(runs, key=lambda run: run[2] != "thd")
    if not runs:
        raise BohqaError("no bench run was asked for")
    jobs = [(kit_name, corner, str(sizing_path), code, analysis, str(Path(out) / f"{corner}_{code}_{analysis}"),
             tables_root, limits_file, periods) for corner, code, analysis in runs]
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(_run, job) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and not future.cancelled() and future.exception()]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        results = [future.result() for future in futures]
    wall = time.monotonic() - started

    found = {}
    for (corner, code, analysis), (figures, seconds) in zip(runs, results):
        found.setdefault((corner, code), {}).update(figures)
        found[corner, code][f"{analysis}_seconds"] = seconds
    return found, wall


# ---------------------------------------------------------------- comparison
def predictions(document, corners, keys=tuple(key for _, _, key, _ in FIGURES)):
    """The predicted lists of KEYS at CORNERS, each holding exactly one finite number a code."""
    table = document.get("corners") if isinstance(document, dict) else None
    found = {}
    for corner in corners:
        entry = table.get(corner) if isinstance(table, dict) else None
        predicted = entry.get("predicted") if isinstance(entry, dict) else None
        if not isinstance(predicted, dict):
            raise BohqaError(f"the sizing has no predictions at {corner}")
        found[corner] = {}
        for key in keys:
            values = predicted.get(key)
            if not isinstance(values, list) or len(values) != len(AC_CODES):
                count = len(values) if isinstance(values, list) else "no list of"
                raise BohqaError(f"the sizing predicts {key} at {corner} for {count} codes, not {len(AC_CODES)}")
            for code, value in enumerate(values):
                if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                    raise BohqaError(f"the sizing predicts {key} = {value!r} at {corner} code {code}")
            found[corner][key] = [float(value) for value in values]
    return found


def compare(document, simulated, thd_codes=THD_CODES):
    """One row per corner, code and figure, with the prediction, the schematic figure and their difference."""
    keys = [key for name, _, key, _ in FIGURES if name != "thd" or thd_codes]
    expected = predictions(document, dict.fromkeys(corner for corner, _ in simulated), keys)
    rows = []
    for corner, code in simulated:
        if not isinstance(code, int) or isinstance(code, bool) or code not in AC_CODES:
            raise BohqaError(f"the schematic check ran code {code!r} at {corner}, which is no code from 0 to "
                             f"{AC_CODES[-1]}")
    for (corner, code), figures in sorted(simulated.items()):
        for name, printed, key, held in FIGURES:
            if name == "thd" and code not in thd_codes:
                continue
            if printed not in figures:
                raise BohqaError(f"the {corner} code {code} bench printed no {printed}")
            predicted = expected[corner][key][code]
            try:
                found = float(figures[printed])
            except (TypeError, ValueError):
                raise BohqaError(f"the {corner} code {code} bench gave {printed} = {figures[printed]!r}") from None
            if not math.isfinite(found):
                raise BohqaError(f"the {corner} code {code} bench gave {printed} = {found}")
            difference = difference_db = math.nan
            if name in ("gain", "peaking"):
                difference_db = predicted - found
            if name == "gain":
                difference = 10 ** (difference_db / 20) - 1
            elif name != "peaking":
                if found <= 0:
                    raise BohqaError(f"the {corner} code {code} bench gave {printed} = {found}")
                difference = predicted / found - 1
            rows.append({"corner": corner, "code": code, "figure": name, "judged": held, "predicted": predicted,
                         "schematic": found, "difference": difference, "difference_db": difference_db})
    if not rows:
        raise BohqaError("the schematic check has nothing to compare")
    return pandas.DataFrame(rows, columns=COLUMNS)


def judged(frame):
    """The rows that the requirements hold to TOLERANCE, refused where one has no difference."""
    rows = frame[frame["judged"].astype(bool)]
    if rows.empty:
        raise BohqaError("the schematic check holds no gain, bandwidth or noise to judge")
    if rows["difference"].isna().any():
        raise BohqaError("the schematic check holds a difference that is not a number")
    return rows


def worst(frame):
    """Judged row of the largest difference, the lowest corner, code and figure on a tie."""
    rows = judged(frame).sort_values(["corner", "code", "figure"], kind="stable")
    magnitude = rows["difference"].abs()
    return rows.loc[magnitude[magnitude == magnitude.max()].index[0]]


def agreement(frame):
    """Judged predictions within TOLERANCE and their count, per figure and in all."""
    rows = judged(frame)
    within = rows["difference"].abs() <= TOLERANCE
    found = {name: (int(within[rows["figure"] == name].sum()), int((rows["figure"] == name).sum()))
             for name in JUDGED}
    found["all"] = (int(within.sum()), len(rows))
    return found


def run(kit_name, sizing_path, out, tables_root=None, limits_file=None, workers=WORKERS):
    """Schematic check of one kit's sizing: the comparison table, its misses, and the run times."""
    out = Path(out)
    for name in ("misses.csv", "pathcheck.csv", "cost.json", "checks.json"):
        (out / name).unlink(missing_ok=True)
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise BohqaError(f"the schematic check needs a whole number of workers from 1, not {workers!r}")
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise BohqaError(f"sizing {sizing_path} does not exist, so run make sizing first")
    sized = path.load(sizing_path)
    if sized.kit != kit_name:
        raise BohqaError(f"sizing {sizing_path} is of {sized.kit}, not {kit_name}")
    document = json.loads(sizing_path.read_text())
    limits_file = limits_file or tables.limits_path(kit_name)
    limits = tables.binding_limits(limits_file)
    limit_bounds(limits)
    corners = [corner.name for corner in tables.corners(kits.load(kit_name), limits_file)]
    predictions(document, corners)
    last_round(document)

    shutil.rmtree(out / "runs", ignore_errors=True)
    simulated, wall = simulate(kit_name, sizing_path, out / "runs", corners, tables_root, limits_file, workers)
    absent = [f"{corner} code {code}" for corner in corners for code in AC_CODES if (corner, code) not in simulated]
    if absent:
        raise BohqaError(f"the schematic check has no run at {', '.join(absent)}")
    frame = compare(document, simulated)
    found = misses(frame, kit_name, limits)
    ratios = round_ratios(document, frame)
    window = thd_window(kit_name, frame, sizing_path, out / "window", tables_root, limits_file,
                        last_round(document) or ())
    found += [Miss(kit_name, "check", f"{row['row']}_ratio", row["corner"], row["code"], row["recomputed"],
                   row["recorded"]) for row in ratios if not abs(row["difference"]) <= RATIO_TOLERANCE]
    if not abs(window["difference"]) <= WINDOW_TOLERANCE:
        found.append(Miss(kit_name, "check", "thd_window", window["corner"], window["code"], window["long"],
                          window["short"]))

    thd = [figures["thd_seconds"] for figures in simulated.values() if "thd_seconds" in figures]
    ac = [figures["ac_seconds"] for figures in simulated.values()]
    cost = {"thd_seconds_mean": sum(thd) / len(thd), "thd_runs": len(thd), "workers": workers,
            "ac_seconds_mean": sum(ac) / len(ac), "ac_runs": len(ac), "wall_seconds": wall}
    with atomic(out / "pathcheck.csv") as temporary:
        frame.to_csv(temporary, index=False, float_format="%.6g")
    write_misses(out / "misses.csv", found, f"python -m bohqa path-check --kit {kit_name}")
    with atomic(out / "cost.json") as temporary:
        temporary.write_text(json.dumps(cost) + "\n")
    with atomic(out / "checks.json") as temporary:
        temporary.write_text(json.dumps({"round_ratios": ratios, "thd_window": window}, indent=1) + "\n")
    return frame, found, cost


# ---------------------------------------------------------------- second runs
def last_round(document):
    """The measured rows of the sizing's last round, or None where the sizing was refused before any schematic
    run; refused where the rounds are missing or garbled."""
    history = document.get("rounds") if isinstance(document, dict) else None
    if not isinstance(history, list) or not history or not isinstance(history[-1], dict):
        raise BohqaError("the sizing records no schematic round, so its correction ratios cannot be recomputed")
    last = history[-1]
    least = last.get("least_accepted")
    if "runs" not in last and isinstance(least, dict) and isinstance(least.get("margin"), (int, float)) \
            and least["margin"] < 0 and last.get("round") == 1:
        return None
    measured = last.get("measured")
    if not isinstance(measured, list):
        raise BohqaError("the sizing's last round holds no list of measured rows")
    for entry in measured:
        if not (isinstance(entry, dict) and isinstance(entry.get("row"), str) and isinstance(entry.get("corner"), str)
                and isinstance(entry.get("code"), int) and not isinstance(entry.get("code"), bool)):
            raise BohqaError(f"the sizing's last round holds a measured row that names no row, corner and code: "
                             f"{entry!r}")
    return measured


def round_ratios(document, frame):
    """Each correction ratio of the sizing's last round at a point that the check ran, recomputed from the check's
    schematic figure and the raw prediction, beside the ratio that the round recorded. The range and step take
    the check's gains against the QA model's gains of the sizing. A THD point at a code that the check does not
    run is the only one passed over, and a sizing refused before any schematic run has no ratio to recompute."""
    last = last_round(document)
    if last is None:
        return []
    keyed = frame.set_index(["corner", "code", "figure"])
    corners = set(frame["corner"])
    rows = []
    for entry in last:
        row, corner, code = entry["row"], entry["corner"], entry["code"]
        where = f"the sizing's last round at {corner} code {code}"
        if row not in rounds.ROWS:
            raise BohqaError(f"{where} measures row {row!r}, which the rounds do not know")
        if corner not in corners or not 0 <= code < len(AC_CODES):
            raise BohqaError(f"{where} lies at no corner and code of the check")
        recorded = entry.get("ratio")
        if isinstance(recorded, bool) or not isinstance(recorded, (int, float)) or not recorded > 0:
            raise BohqaError(f"{where} records the ratio of {row} as {recorded!r}")
        if row in RATIO_FIGURES:
            key = (corner, code, RATIO_FIGURES[row])
            if key not in keyed.index:
                if row == "thd" and code not in THD_CODES:
                    continue
                raise BohqaError(f"the check has no {key[2]} at {corner} code {code}, which the last round ran")
            schematic, predicted = float(keyed.at[key, "schematic"]), float(keyed.at[key, "predicted"])
        else:
            first, last_code = (0, AC_CODES[-1]) if row == "gain_range" else (code, code + 1)
            model = _qa_gains(document, corner)
            schematic = float(keyed.at[(corner, first, "gain"), "schematic"]
                              - keyed.at[(corner, last_code, "gain"), "schematic"])
            predicted = model[first] - model[last_code]
        if not predicted > 0:
            raise BohqaError(f"{where} has a raw prediction of {row} of {predicted:g}, which gives no ratio")
        recomputed = schematic / predicted
        rows.append({"row": row, "corner": corner, "code": code, "recorded": float(recorded),
                     "recomputed": recomputed, "difference": recomputed / recorded - 1})
    if not rows:
        raise BohqaError("no correction ratio of the sizing's last round lies at a point of the path check")
    return rows


def _qa_gains(document, corner):
    """The QA model's gain in dB of every code at CORNER, from which the sizing judged the range and steps."""
    predicted = document.get("corners", {}).get(corner, {}).get("predicted", {}) if isinstance(document, dict) \
        else {}
    gains = predicted.get("qa_gain_db") if isinstance(predicted, dict) else None
    if not isinstance(gains, list) or len(gains) != len(AC_CODES) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in gains):
        raise BohqaError(f"the sizing has no QA model gain of every code at {corner}")
    return [float(value) for value in gains]


def thd_window(kit_name, frame, sizing_path, out, tables_root=None, limits_file=None, measured=()):
    """The worst THD of the check or of the sizing's last round (MEASURED), the earliest corner and code on a
    tie, run again with a window of WINDOW_PERIODS periods, and the difference in percentage points."""
    rows = frame[frame["figure"] == "thd"]
    candidates = [(float(value), corner, int(code))
                  for corner, code, value in zip(rows["corner"], rows["code"], rows["schematic"])]
    candidates += [(entry.get("schematic"), entry["corner"], entry["code"]) for entry in measured
                   if entry.get("row") == "thd"]
    if not candidates:
        raise BohqaError("the schematic check holds no THD to run again")
    for value, corner, code in candidates:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BohqaError(f"the THD at {corner} code {code} is {value!r}, which is not a number")
    short, corner, code = min(candidates, key=lambda candidate: (-candidate[0], candidate[1], candidate[2]))
    found, _ = run_benches(kit_name, sizing_path, out, [(corner, code, "thd")], tables_root, limits_file, 1,
                           WINDOW_PERIODS)
    long = float(found[corner, code]["thd_pct"])
    return {"corner": corner, "code": code, "periods": WINDOW_PERIODS, "short": float(short), "long": long,
            "difference": long - float(short)}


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
    """Every judged prediction that differs from the schematic by more than TOLERANCE."""
    return [Miss(kit_name, "prediction", row.figure, row.corner, int(row.code), float(row.schematic),
                 float(row.predicted))
            for row in judged(frame).itertuples() if abs(row.difference) > TOLERANCE]


def limit_bounds(limits):
    """The bound of every row in LIMITS, refused where the limits file gives another side or none."""
    bounds = {}
    for row, side, _, _ in LIMITS:
        if row not in limits or limits[row][0] != side:
            raise BohqaError(f"the limits have no {side} of row {row}, so the schematic cannot be judged")
        bounds[row] = limits[row][1]
    return bounds


def limit_misses(frame, kit_name, limits):
    """Schematic figures outside the binding rows that the check measures, from LIMITS by row name."""
    bounds = limit_bounds(limits)
    for row in frame.itertuples():
        if not math.isfinite(row.schematic):
            raise BohqaError(f"the schematic gives {row.figure} = {row.schematic} at {row.corner} code {row.code}")
    twice = frame[frame.duplicated(["corner", "code", "figure"])]
    if not twice.empty:
        row = twice.iloc[0]
        raise BohqaError(f"the schematic check holds {row['figure']} at {row['corner']} code {row['code']} twice")

    # every row needs its figure at each of its codes, at every corner
    figures = {}
    for corner in dict.fromkeys(frame["corner"]):
        for row, _, figure, codes in LIMITS:
            rows = frame[(frame["corner"] == corner) & (frame["figure"] == figure)].set_index("code")
            absent = [str(code) for code in codes if code not in rows.index]
            if absent:
                raise BohqaError(f"the schematic check has no {figure} at {corner} code {', '.join(absent)}, so "
                                 f"row {row} cannot be judged")
            figures[corner, figure] = rows

    found = []
    for corner in dict.fromkeys(frame["corner"]):

        # figures at every code they were run at, noise at code 0 alone
        for row, side, figure, codes in LIMITS:
            if row not in ("thd", "bandwidth", "noise"):
                continue
            rows = figures[corner, figure]
            for code in codes if row == "noise" else sorted(rows.index):
                measured = float(rows.at[code, "schematic"])
                if (measured > bounds[row]) if side == "max" else (measured < bounds[row]):
                    found.append(Miss(kit_name, "limit", row, corner, int(code), measured,
                                      float(rows.at[code, "predicted"])))

        # gain range of the end codes
        gains = figures[corner, "gain"]
        first, last = AC_CODES[0], AC_CODES[-1]
        span = float(gains.at[first, "schematic"] - gains.at[last, "schematic"])
        if span < bounds["gain_range"]:
            found.append(Miss(kit_name, "limit", "gain_range", corner, None, span,
                              float(gains.at[first, "predicted"] - gains.at[last, "predicted"])))

        # least step, named by the code it starts from, the lowest on a tie
        steps = [(float(gains.at[code, "schematic"] - gains.at[code + 1, "schematic"]), code)
                 for code in AC_CODES[:-1]]
        least, code = min(steps)
        if least < bounds["gain_monotonic"]:
            found.append(Miss(kit_name, "limit", "gain_monotonic", corner, code, least,
                              float(gains.at[code, "predicted"] - gains.at[code + 1, "predicted"])))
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
