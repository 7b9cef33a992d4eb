# ---------------------------------------------------------------------------
# test_prediction_fault.py   Quarter-width recombination writer against the raw prediction
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from bohqa import pathcheck, smallsignal, tables

ROOT   = tables.ROOT
PATCH  = ROOT / "tests" / "faults" / "recomb_quarter_width_writer.patch"
CASE   = ROOT / "tests" / "cases" / "sizing_example_sky130.json"
KIT    = "sky130"
CORNER = "tt"
CODE   = 0

# Band around 6 dB that the gain drop of the fault must fall in
SIX_DB = 1.0

# One ac bench in the package at PYTHONPATH, its figures printed as JSON with the file of the package
BENCH = """
import json, sys
import bohqa
from bohqa import benches
figures = benches.run(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), "ac", sys.argv[5],
                      tables_root=sys.argv[6])
print(json.dumps({"package": bohqa.__file__, "figures": figures}))
"""


# ---------------------------------------------------------------- helpers
def _package(folder, patch=None):
    """A copy of the package and the limits files it reads in FOLDER, with PATCH applied to the copy only."""
    shutil.copytree(ROOT / "bohqa", folder / "bohqa", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir()
    for limits in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(limits, folder / "signoff")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def _schematic(package, tables_root, out):
    """The ac figures at CORNER and CODE of the example sizing, written by the package copy in PACKAGE."""
    environment = {**os.environ, "PYTHONPATH": str(package), "PYTHONDONTWRITEBYTECODE": "1"}
    done = subprocess.run([sys.executable, "-c", BENCH, KIT, CORNER, str(CASE), str(CODE), str(out),
                           str(tables_root)],
                          cwd=package, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout.strip().splitlines()[-1])
    assert found["package"] == str(package / "bohqa" / "__init__.py")
    return found["figures"]


def _judged(figures, predicted):
    """The gain, bandwidth and noise comparison of one schematic point against the raw prediction."""
    document = {"corners": {CORNER: {"predicted": predicted}}}
    frame = pathcheck.compare(document, {(CORNER, CODE): figures}, thd_codes=())
    return frame.set_index("figure"), pathcheck.prediction_misses(frame, KIT)


# ---------------------------------------------------------------- fault
@pytest.fixture(scope="module")
def predicted(tt_tables):
    """Raw prediction of the unpatched nodal model at every code."""
    found = smallsignal.predict_file(CASE, CORNER, tt_tables / KIT)
    return {key: [float(value) for value in found[key]] for key in ("gain_db", "bw_ghz", "peaking_db", "noise_nv")}


@pytest.fixture(scope="module")
def judged(tt_tables, tmp_path_factory, predicted):
    """Comparison and misses of the unpatched and the patched writer against the same raw prediction."""
    def run(patched):
        folder = tmp_path_factory.mktemp("patched" if patched else "unpatched")
        figures = _schematic(_package(folder / "package", PATCH if patched else None), tt_tables / KIT,
                             folder / "run")
        return patched, _judged(figures, predicted)

    with ThreadPoolExecutor(2) as pool:
        found = dict(pool.map(run, (False, True)))
    for patched, (frame, _) in found.items():
        gain = frame.loc["gain"]
        print(f"{'patched' if patched else 'unpatched'} writer, {KIT} {CORNER} code {CODE}: schematic "
              f"{gain['schematic']:.2f} dB against {gain['predicted']:.2f} dB predicted, "
              f"{-gain['difference_db']:+.2f} dB ({gain['difference']:+.1%})")
    return found


def _gain_misses(judged, patched):
    return [miss.key for miss in judged[patched][1] if miss.figure == "gain"]


def test_the_unpatched_writer_meets_the_gain_prediction(judged):
    assert _gain_misses(judged, False) == []


def test_the_quarter_width_writer_misses_the_gain_prediction(judged):
    assert _gain_misses(judged, True) == [(KIT, "prediction", "gain", CORNER, CODE)]


QUARTER_WIDTH_MISS = ("listed miss: the quarter-width writer lowers the SKY130 tt code-0 gain of the example sizing "
                      "by 3.1 dB, not about 6 dB. Its recombination pair runs at 10 uA/um in moderate inversion "
                      "(g_m/I_D of 12.9 and 9.7 per volt in the tt tables), not in the square law, where a quarter "
                      "of the width at the same current halves g_m.")


@pytest.mark.xfail(strict=True, reason=QUARTER_WIDTH_MISS)
def test_the_quarter_width_writer_lowers_the_gain_by_about_6_db(judged):
    frame = judged[True][0]
    assert frame.at["gain", "schematic"] - frame.at["gain", "predicted"] == pytest.approx(-6.0, abs=SIX_DB)


# ---------------------------------------------------------------- fault through the rounds
# A sized design of the tt tables, which the stand-in search hands to the rounds of the package copy
ROUND_DESIGN = (5.0, 9.5, 1000.0, 20.0, 4.4, 1050.0, 0.45)

SIZE = """
import json, sys
import bohqa
from bohqa import sizing
kit, tables_root, limits, out, design = sys.argv[1:6]
design = sizing.Design(*json.loads(design))
def search(problem, densities, iterations, workers, corrections, starts):
    return design, {}
try:
    sizing.size(kit, out, tables_root=tables_root, limits_file=limits, cap=2, searcher=search, workers=4)
except sizing.Infeasible as error:
    print("refused:", error)
print(json.dumps({"package": bohqa.__file__}))
"""


@pytest.fixture(scope="module")
def patched_rounds(tt_tables, tt_limits, tmp_path_factory):
    """The rounds of the sizing with the quarter-width writer in a package copy: its last written sizing file."""
    folder = tmp_path_factory.mktemp("rounds")
    package = _package(folder / "package", PATCH)
    out = folder / "sizing.json"
    environment = {**os.environ, "PYTHONPATH": str(package), "PYTHONDONTWRITEBYTECODE": "1"}
    done = subprocess.run([sys.executable, "-c", SIZE, KIT, str(tt_tables / KIT), str(tt_limits), str(out),
                           json.dumps(ROUND_DESIGN)], cwd=package, env=environment, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]
    assert json.loads(done.stdout.strip().splitlines()[-1])["package"] == str(package / "bohqa" / "__init__.py")
    written = out if out.exists() else out.with_name("sizing.refused.json")
    return json.loads(written.read_text())


def _round_gain(document):
    """Printed gain of the last round at tt code 0 against the raw prediction of the file, in dB."""
    printed = next(entry for entry in document["rounds"][-1]["printed"]
                   if entry["corner"] == CORNER and entry["code"] == CODE)
    return printed["gain_db"], document["corners"][CORNER]["predicted"]["gain_db"][CODE]


def test_the_rounds_keep_the_raw_prediction_of_the_unpatched_model(patched_rounds, tt_tables, tt_limits):
    """The corrections that the patched schematic asks for change the acceptance margins only: the file's gains
    are those of the unpatched model for the design it holds."""
    from bohqa import sizing

    entry = patched_rounds["rounds"][-1]["design"]
    design = sizing.Design.from_record(entry)
    problem = sizing.Problem(KIT, 15, tt_tables / KIT, tt_limits)
    _, figures = problem.evaluate(design, codes=range(32), samples=sizing.qamodel.SAMPLES,
                                  noise_codes=range(32), per_decade=smallsignal.PER_DECADE)
    model = [20 * sizing.math.log10(found["nodal_gain"]) for found in figures[CORNER]["codes"]]
    assert patched_rounds["corners"][CORNER]["predicted"]["gain_db"] == pytest.approx(model, rel=1e-9)


def test_the_raw_prediction_still_misses_the_patched_schematic_after_the_rounds(patched_rounds):
    schematic, predicted = _round_gain(patched_rounds)
    print(f"rounds with the quarter-width writer, {KIT} {CORNER} code {CODE}: schematic {schematic:.2f} dB "
          f"against {predicted:.2f} dB of the raw prediction")
    assert 10 ** ((predicted - schematic) / 20) - 1 > pathcheck.TOLERANCE


ROUNDS_MISS = ("listed miss: after the rounds the quarter-width writer reads 3.6 dB, not about 6 dB, below the raw "
               "prediction at SKY130 tt code 0 of the sized design, for the reason of the quarter-width miss above.")


@pytest.mark.xfail(strict=True, reason=ROUNDS_MISS)
def test_the_raw_prediction_misses_the_patched_schematic_by_about_6_db_after_the_rounds(patched_rounds):
    schematic, predicted = _round_gain(patched_rounds)
    assert schematic - predicted == pytest.approx(-6.0, abs=SIX_DB)
