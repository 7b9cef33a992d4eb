# ---------------------------------------------------------------------------
# pathcheck.py   Sized signal path on the schematic against its predictions
# ---------------------------------------------------------------------------

import json
import math
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pandas

from bohqa import path
from bohqa.errors import BohqaError
from bohqa.output import atomic

CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES     = (0, 16, 31)
TOLERANCE = 0.10
WORKERS   = 8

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
        predicted = document["corners"][corner]["predicted"]
        for name, printed, key in FIGURES:
            if printed not in figures:
                raise BohqaError(f"the {corner} code {code} bench printed no {printed}")
            expected = float(predicted[key][code])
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


def run(kit_name, sizing_path, out, corners=CORNERS, codes=CODES, tables_root=None):
    """Schematic check of one kit's sizing: the comparison table, its worst row, and the THD run times."""
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise BohqaError(f"sizing {sizing_path} does not exist, so run make sizing first")
    document = json.loads(sizing_path.read_text())
    simulated = simulate(kit_name, sizing_path, Path(out) / "runs", corners, codes, tables_root)
    frame = compare(document, simulated)
    target = Path(out) / "pathcheck.csv"
    with atomic(target) as temporary:
        frame.to_csv(temporary, index=False, float_format="%.6g")
    seconds = [figures["thd_seconds"] for figures in simulated.values()]
    cost = {"thd_seconds_mean": sum(seconds) / len(seconds), "thd_runs": len(seconds), "workers": WORKERS}
    with atomic(Path(out) / "cost.json") as temporary:
        temporary.write_text(json.dumps(cost) + "\n")
    return frame, worst(frame), seconds
