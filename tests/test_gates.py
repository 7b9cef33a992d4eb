# ---------------------------------------------------------------------------
# test_gates.py   Fresh-clone build and the sizing and path-check gates
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess

import pytest

from bohqa import errors, kits, pathcheck, sizing, tables
from bohqa.__main__ import main

ROOT   = tables.ROOT
HEADER = "kit,kind,figure,corner,code,measured,predicted\n"

# Predicted figures of the test sizing, the same at every corner
GAIN_DB    = [10.0 - 0.6 * code for code in range(32)]
BW_GHZ     = 2.0
NOISE_NV   = 5.0
PEAKING_DB = 0.5
THD_PCT    = 1.0


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The working tree as a fresh clone has it, without .venv or build."""
    copy = tmp_path_factory.mktemp("clone") / "bohqa"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", "build", ".git", "__pycache__",
                                                             ".pytest_cache", "*.egg-info"))
    return copy


def _make(folder, *arguments, environment=None):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True,
                          text=True, env={**os.environ, **(environment or {})}, timeout=120)


@pytest.fixture
def sized(tmp_path):
    """A sizing file of SKY130 with the test predictions at every corner."""
    document = json.loads((ROOT / "tests" / "cases" / "sizing_example_sky130.json").read_text())
    for levels in document["corners"].values():
        levels["predicted"] = {"gain_db": GAIN_DB, "bw_ghz": [BW_GHZ] * 32, "noise_nv": [NOISE_NV] * 32,
                               "peaking_db": [PEAKING_DB] * 32, "thd_pct": [THD_PCT] * 32}
    document["rounds"] = [{"round": 1, "runs": [["tt", 0, "ac"]],
                           "measured": [{"row": "noise", "corner": "tt", "code": 0, "ratio": 1.0}]}]
    target = tmp_path / "sizing.json"
    target.write_text(json.dumps(document))
    return target


@pytest.fixture(autouse=True)
def window(monkeypatch):
    """A stand-in for the check's second THD run, which reads what the first one did at its worst point."""
    def thd_window(kit_name, frame, sizing_path, out, tables_root=None, limits_file=None, measured=()):
        rows = frame[frame["figure"] == "thd"]
        worst = rows.loc[rows["schematic"].idxmax()]
        return {"corner": worst["corner"], "code": int(worst["code"]), "periods": 2,
                "short": float(worst["schematic"]), "long": float(worst["schematic"]), "difference": 0.0}
    monkeypatch.setattr(pathcheck, "thd_window", thd_window)


def _simulated(changes=None, absent=()):
    """A stand-in for the schematic runs that meets every prediction except CHANGES."""
    def simulate(kit_name, sizing_path, out, corners, tables_root=None, limits_file=None, workers=None):
        found = {}
        for corner in corners:
            for code in pathcheck.AC_CODES:
                if (corner, code) in absent:
                    continue
                figures = {"gain_db": GAIN_DB[code], "bw_ghz": BW_GHZ, "vn_in_nv": NOISE_NV, "peaking_db": PEAKING_DB,
                           "ac_seconds": 1.0}
                if code in pathcheck.THD_CODES:
                    figures.update(thd_pct=THD_PCT, thd_seconds=2.0)
                found[corner, code] = {**figures, **(changes or {}).get((corner, code), {})}
        return found, 60.0
    return simulate


def _listed(tmp_path, *rows):
    target = tmp_path / "misses.csv"
    target.write_text("# listed misses of a test\n" + HEADER + "".join(f"{row}\n" for row in rows))
    return target


def _path_check(sized, tmp_path, listed=None):
    arguments = ["path-check", "--kit", "sky130", "--sizing", str(sized), "--out", str(tmp_path / "out")]
    return main(arguments + ([] if listed is None else ["--misses", str(listed)]))


# ---------------------------------------------------------------- fresh clone
@pytest.mark.parametrize("target", ["all", "pytest", "tables", "qamodel", "ladder", "sizing", "pathcheck"])
def test_fresh_clone_installs_the_interpreter_before_using_it(fresh, target):
    done = _make(fresh, "-n", target)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    uses = [index for index, line in enumerate(lines) if ".venv/bin/python " in line]
    installs = [index for index, line in enumerate(lines) if "python3 -m venv .venv" in line]
    assert uses, f"make -n {target} runs no python"
    assert installs and installs[0] < uses[0], done.stdout

    # another interpreter is taken as it is
    done = _make(fresh, "-n", target, "PYTHON=python3")
    assert done.returncode == 0 and "venv" not in done.stdout and "python3 -m " in done.stdout


# ---------------------------------------------------------------- make forgives nothing
@pytest.fixture
def interpreter(tmp_path):
    """A stand-in interpreter that exits with FAIL_STATUS when its arguments hold FAIL_WHEN."""
    script = tmp_path / "python"
    script.write_text('#!/bin/sh\ncase " $* " in *"$FAIL_WHEN"*) exit "$FAIL_STATUS";; esac\nexit 0\n')
    script.chmod(0o755)
    return script


@pytest.mark.parametrize("target, when, status", [
    ("sizing", "size --kit sky130 ", 1),
    ("sizing", "size --kit sg13g2 ", 3),
    ("sizing", "size --kit sky130 ", 3),
    ("pathcheck", "path-check --kit sky130 ", 1),
    ("pathcheck", "path-check --kit sg13g2 ", 1),
    ("pathcheck", "path-check --kit sg13g2 ", 4),
])
def test_make_fails_on_any_failed_gate(fresh, interpreter, target, when, status):
    done = _make(fresh, target, f"PYTHON={interpreter}", environment={"FAIL_WHEN": when, "FAIL_STATUS": str(status)})
    assert done.returncode != 0, done.stdout + done.stderr


def test_make_passes_gates_that_pass(fresh, interpreter):
    done = _make(fresh, "pathcheck", f"PYTHON={interpreter}", environment={"FAIL_WHEN": "nothing", "FAIL_STATUS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr


# ---------------------------------------------------------------- listed-miss file
@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("kit,kind,figure,corner,code,measured\n", "does not start with the header"),
    (HEADER + "sky130,prediction,thd,tt,0,1.2\n", "has 6 fields, not 7"),
    (HEADER + "sky130,guess,thd,tt,0,1.2,1.0\n", "kind 'guess' is none of"),
    (HEADER + "sky130,prediction,thd,,0,1.2,1.0\n", "leaves its kit, figure or corner empty"),
    (HEADER + "sky130,prediction,thd,tt,zero,1.2,1.0\n", "line 2"),
    (HEADER + "sky130,prediction,thd,tt,0,1.2x,1.0\n", "line 2"),
    (HEADER + "sky130,prediction,thd,tt,0,nan,1.0\n", "not a number"),
    (HEADER + "sky130,limit,thd,tt,0,3.1,2.9\nsky130,limit,thd,tt,0,3.2,2.9\n", "line 3 lists .* a second time"),
])
def test_missing_or_garbled_listed_file_is_refused(tmp_path, text, words):
    target = tmp_path / "misses.csv"
    if text is not None:
        target.write_text(text)
    with pytest.raises(errors.BohqaError, match=words):
        pathcheck.listed(target, "sky130", pathcheck.KINDS)


def test_listed_file_is_read_back_as_written(tmp_path):
    found = [pathcheck.Miss("sg13g2", "limit", "thd", "ss_hot", 0, 3.05148, 2.89955),
             pathcheck.Miss("sg13g2", "limit", "gain_range", "tt", None, 15.5, 16.2),
             pathcheck.Miss("sky130", "refusal", "bandwidth", "ff_hot", None, -0.012)]
    target = pathcheck.write_misses(tmp_path / "misses.csv", found, "a test")
    assert "# Written by a test" in target.read_text()
    assert pathcheck.listed(target, "sg13g2", pathcheck.KINDS) == found[:2]
    assert pathcheck.listed(target, "sky130", ("prediction", "limit")) == []


def test_committed_listed_file_is_read_and_named_by_the_pending_rows():
    """Every kit with a listed miss has a pending row of its path check or sizing that names the file."""
    rows = {line.split()[0]: line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for kit in ("sky130", "sg13g2"):
        found = pathcheck.listed(pathcheck.MISSES, kit, pathcheck.KINDS)
        named = [key for key in (f"bohqa:pathcheck:{kit}", f"bohqa:sizing:{kit}")
                 if "tests/cases/misses.csv" in rows.get(key, "")]
        assert bool(named) == bool(found), (kit, named, len(found))


# ---------------------------------------------------------------- judge
def _miss(figure="thd", corner="tt", code=0, measured=1.2):
    return pathcheck.Miss("sky130", "prediction", figure, corner, code, measured, 1.0)


def test_misses_pass_only_when_they_are_the_listed_ones():
    assert pathcheck.judge([], [])[0]
    assert pathcheck.judge([_miss(), _miss("gain", code=None)], [_miss("gain", code=None), _miss(measured=1.21)])[0]
    assert not pathcheck.judge([_miss(), _miss(corner="ss_hot")], [_miss()])[0]
    assert not pathcheck.judge([_miss()], [_miss(), _miss(corner="ss_hot")])[0]
    assert not pathcheck.judge([_miss(code=16)], [_miss(code=31)])[0]


def test_judge_prints_measured_beside_listed():
    passed, lines = pathcheck.judge([_miss(measured=1.22)], [_miss(measured=1.2)])
    assert passed and "schematic 1.22" in lines[0] and "(listed 1.2)" in lines[0]
    passed, lines = pathcheck.judge([], [_miss()])
    assert not passed and "no longer misses" in lines[0]


@pytest.mark.parametrize("measured, passed", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
                                              (float("nan"), False)])
def test_a_listed_miss_that_moves_past_its_drift_fails(measured, passed):
    """Both senses: a figure just inside 2% of the listed one passes, just past it fails."""
    found, lines = pathcheck.judge([_miss(measured=measured)], [_miss(measured=1.0)])
    assert found == passed
    assert ("has moved" in lines[0]) != passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_names_the_moved_miss_in_either_order(order):
    misses = [_miss(corner="ss_hot", measured=1.5), _miss(corner="tt", measured=1.0)]
    listed = [_miss(corner="ss_hot", measured=1.0), _miss(corner="tt", measured=1.0)]
    passed, lines = pathcheck.judge([misses[index] for index in order], [listed[index] for index in order])
    assert not passed
    assert [line for line in lines if "has moved" in line] == [lines[0]] and "ss_hot" in lines[0]


# ---------------------------------------------------------------- path-check gate
def test_path_check_passes_with_nothing_missed_and_nothing_listed(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    assert _path_check(sized, tmp_path, _listed(tmp_path)) == 0
    assert pathcheck.listed(tmp_path / "out" / "misses.csv", "sky130", pathcheck.KINDS) == []


def test_path_check_fails_on_an_unlisted_miss(sized, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pathcheck, "simulate", _simulated({("tt", 16): {"vn_in_nv": 6.5}}))
    assert _path_check(sized, tmp_path, _listed(tmp_path)) == errors.MISSED
    assert "prediction miss of noise at tt code 16, schematic 6.5, predicted 5, not listed" in capsys.readouterr().out


def test_path_check_passes_a_listed_miss(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated({("tt", 16): {"vn_in_nv": 6.5}}))
    assert _path_check(sized, tmp_path, _listed(tmp_path, "sky130,prediction,noise,tt,16,6.5,5")) == 0
    assert [miss.key for miss in pathcheck.listed(tmp_path / "out" / "misses.csv", "sky130", pathcheck.KINDS)] == \
        [("sky130", "prediction", "noise", "tt", 16)]


def test_path_check_fails_on_a_listed_miss_that_now_passes(sized, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    assert _path_check(sized, tmp_path, _listed(tmp_path, "sky130,prediction,noise,tt,16,6.5,5")) == errors.MISSED
    assert "no longer misses" in capsys.readouterr().out


def test_path_check_judges_the_limits_as_well(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated({("ss_hot", 0): {"thd_pct": 3.05}}))
    document = json.loads(sized.read_text())
    document["corners"]["ss_hot"]["predicted"]["thd_pct"][0] = 2.9
    sized.write_text(json.dumps(document))
    limit = "sky130,limit,thd,ss_hot,0,3.05,2.9"
    assert _path_check(sized, tmp_path, _listed(tmp_path)) == errors.MISSED
    assert _path_check(sized, tmp_path, _listed(tmp_path, limit)) == 0


def test_path_check_leaves_the_misses_of_another_kit_alone(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    assert _path_check(sized, tmp_path, _listed(tmp_path, "sg13g2,prediction,noise,tt,16,6.5,5")) == 0


def test_path_check_refuses_a_garbled_sizing_file(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    sized.write_text(sized.read_text()[:200])
    assert _path_check(sized, tmp_path) == errors.REFUSED


def test_path_check_refuses_a_missing_run(sized, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pathcheck, "simulate", _simulated(absent=[("ss_cold", 31)]))
    assert _path_check(sized, tmp_path) == errors.REFUSED
    assert "no run at ss_cold code 31" in capsys.readouterr().err
    assert not (tmp_path / "out" / "misses.csv").exists()


def test_path_check_refuses_a_sizing_without_predictions(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    document = json.loads(sized.read_text())
    del document["corners"]["ss_hot"]["predicted"]["bw_ghz"]
    sized.write_text(json.dumps(document))
    assert _path_check(sized, tmp_path, _listed(tmp_path)) == errors.REFUSED


def test_path_check_refuses_a_garbled_listed_file(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    target = _listed(tmp_path, "sky130,prediction,thd,tt,16")
    assert _path_check(sized, tmp_path, target) == errors.REFUSED


# ---------------------------------------------------------------- sizing gate
def _size(tmp_path, monkeypatch, listed, refusal=None):
    def size(*arguments, cap):
        if refusal is not None:
            raise sizing.Infeasible("no design meets every row", *refusal)
        return 0.05, "thd", "tt", 0, {}

    monkeypatch.setattr(sizing, "size", size)
    monkeypatch.setattr(sizing, "least_by_row", lambda document, key: {})
    return main(["size", "--kit", "sg13g2", "--out", str(tmp_path / "sizing.json"), "--misses", str(listed)])


@pytest.mark.parametrize("refusal, status", [
    (("thd", "ss_hot", 0, -0.017), "PASS"),
    (("bandwidth", "ss_hot", 0, -0.017), "INFEASIBLE"),
    (("thd", "ss_cold", 0, -0.017), "INFEASIBLE"),
    (("thd", "ss_hot", 31, -0.017), "INFEASIBLE"),
    (None, "MISSED"),
])
def test_a_sizing_refusal_passes_only_on_its_listed_row_and_corner(tmp_path, monkeypatch, refusal, status):
    listed = _listed(tmp_path, "sg13g2,refusal,thd,ss_hot,0,-0.017,", "sg13g2,limit,thd,ss_hot,0,3.05,2.9")
    assert _size(tmp_path, monkeypatch, listed, refusal) == (0 if status == "PASS" else getattr(errors, status))


@pytest.mark.parametrize("refusal", [None, ("supply_current", "ff_hot", None, -0.2)])
def test_a_kit_without_a_listed_refusal_must_size(tmp_path, monkeypatch, refusal):
    status = _size(tmp_path, monkeypatch, _listed(tmp_path, "sky130,refusal,thd,ss_hot,0,-0.017,"), refusal)
    assert status == (0 if refusal is None else errors.INFEASIBLE)
    assert (tmp_path / "sizing.misses.csv").is_file()


def test_a_failed_sizing_leaves_no_misses_of_an_earlier_run(tmp_path, monkeypatch):
    def size(*arguments, cap):
        raise errors.BohqaError("the tables of tt are incomplete")

    record = pathcheck.write_misses(tmp_path / "sizing.misses.csv", [], "an earlier run")
    monkeypatch.setattr(sizing, "size", size)
    status = main(["size", "--kit", "sg13g2", "--out", str(tmp_path / "sizing.json"),
                   "--misses", str(_listed(tmp_path))])
    assert status == errors.REFUSED and not record.exists()


# ---------------------------------------------------------------- collected misses
def test_misses_of_both_kits_are_collected_into_one_file(tmp_path):
    found = {"sky130": [_miss()], "sg13g2": [pathcheck.Miss("sg13g2", "limit", "thd", "ss_hot", 0, 3.05, 2.9)]}
    for kit, misses in found.items():
        pathcheck.write_misses(tmp_path / kit / "sizing.misses.csv", [], "a test")
        pathcheck.write_misses(tmp_path / kit / "pathcheck" / "misses.csv", misses, "a test")
    target = tmp_path / "listed.csv"
    assert main(["misses", "--build", str(tmp_path), "--out", str(target)]) == 0
    for kit, misses in found.items():
        assert pathcheck.listed(target, kit, pathcheck.KINDS) == misses
    (tmp_path / "sg13g2" / "sizing.misses.csv").unlink()
    assert main(["misses", "--build", str(tmp_path), "--out", str(target)]) == errors.REFUSED


def test_a_path_check_older_than_its_sizing_is_not_collected(tmp_path, capsys):
    for kit in ("sky130", "sg13g2"):
        pathcheck.write_misses(tmp_path / kit / "pathcheck" / "misses.csv", [], "a test")
        pathcheck.write_misses(tmp_path / kit / "sizing.misses.csv", [], "a test")
        os.utime(tmp_path / kit / "pathcheck" / "misses.csv", (1e9, 1e9))
    assert main(["misses", "--build", str(tmp_path), "--out", str(tmp_path / "listed.csv")]) == errors.REFUSED
    assert "run make pathcheck again" in capsys.readouterr().err


# ---------------------------------------------------------------- holes found by a probe
@pytest.mark.parametrize("predicted, passed", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
                                               (None, False)])
def test_a_listed_prediction_miss_whose_prediction_moves_fails(predicted, passed):
    listed = pathcheck.Miss("sky130", "prediction", "bandwidth", "tt", 16, 3.0, 1.0)
    found = pathcheck.Miss("sky130", "prediction", "bandwidth", "tt", 16, 3.0, predicted)
    assert pathcheck.judge([found], [listed])[0] == passed


@pytest.mark.parametrize("measured, passed", [(-6.0 + 0.17, True), (-6.0 - 0.17, True), (-6.0 + 0.18, False),
                                              (-6.0 - 0.18, False)])
def test_a_gain_miss_moves_as_a_ratio_of_its_gain(measured, passed):
    """2% of the gain is 0.172 dB, whatever the gain in dB."""
    listed = pathcheck.Miss("sky130", "prediction", "gain", "tt", 31, -6.0, -4.0)
    found = pathcheck.Miss("sky130", "prediction", "gain", "tt", 31, measured, -4.0)
    assert pathcheck.judge([found], [listed])[0] == passed


def test_path_check_moved_prediction_fails_the_gate(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    document = json.loads(sized.read_text())
    document["corners"]["tt"]["predicted"]["bw_ghz"][16] = 0.22
    sized.write_text(json.dumps(document))
    assert _path_check(sized, tmp_path, _listed(tmp_path, "sky130,prediction,bandwidth,tt,16,2.0,0.22")) == 0
    assert _path_check(sized, tmp_path, _listed(tmp_path, "sky130,prediction,bandwidth,tt,16,2.0,0.74")) \
        == errors.MISSED


def test_path_check_without_both_end_codes_is_refused(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", _simulated(absent=[("tt", 31)]))
    with pytest.raises(errors.BohqaError, match="no run at tt code 31"):
        pathcheck.run("sky130", sized, tmp_path / "out")


def test_a_failed_path_check_leaves_no_results_of_an_earlier_run(sized, tmp_path, monkeypatch):
    out = tmp_path / "out"
    monkeypatch.setattr(pathcheck, "simulate", _simulated())
    pathcheck.run("sky130", sized, out)
    assert all((out / name).is_file() for name in ("pathcheck.csv", "cost.json", "misses.csv"))

    def failed(*arguments, **options):
        raise errors.BohqaError("ngspice run failed")

    monkeypatch.setattr(pathcheck, "simulate", failed)
    with pytest.raises(errors.BohqaError, match="ngspice run failed"):
        pathcheck.run("sky130", sized, out)
    assert not any((out / name).exists() for name in ("pathcheck.csv", "cost.json", "misses.csv"))


@pytest.mark.parametrize("kit", ["nokit", "sky130A"])
def test_a_listed_record_of_an_unknown_kit_is_refused(tmp_path, kit):
    with pytest.raises(errors.BohqaError, match=f"kit '{kit}' is none of sg13g2, sky130"):
        pathcheck.listed(_listed(tmp_path, f"{kit},prediction,thd,tt,0,1.2,1.0"), "sky130", pathcheck.KINDS)


@pytest.fixture
def garbled_tables(tmp_path):
    """Slice tables of one corner whose slice.csv has lost its v_r column."""
    folder = tmp_path / "tables" / "tt"
    folder.mkdir(parents=True)
    (folder / "slice.csv").write_text("density_ua_um,itail_n,itail_p,gm_n,gm_p,gm_peak,span,gate_n,gate_p\n"
                                      "10,1e-5,1e-5,1e-4,1e-4,2e-4,1e-5,0.9,0.9\n")
    (folder / "slice_curve.csv").write_text("density_ua_um,vid,iout,gm\n10,-0.1,-1e-5,1e-6\n10,0,0,2e-4\n"
                                            "10,0.1,1e-5,1e-6\n")
    return tmp_path / "tables"


@pytest.mark.parametrize("command", ["ladder", "qamodel"])
def test_a_garbled_slice_table_is_a_refusal(garbled_tables, tmp_path, capsys, command):
    arguments = {"ladder": ["ladder", "--kit", "sky130", "--tables", str(garbled_tables)],
                 "qamodel": ["qamodel", "--kit", "sky130", "--corner", "tt", "--tables", str(garbled_tables),
                             "--out", str(tmp_path / "out")]}[command]
    assert main(arguments) == errors.REFUSED
    assert "has no column v_r" in capsys.readouterr().err


def test_a_qa_check_that_cannot_read_its_tables_leaves_no_earlier_result(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "tt.csv").write_text("step,step_v_r,simulated,model,difference_db\n0,0,1,1,0\n")
    status = main(["qamodel", "--kit", "sky130", "--corner", "tt", "--tables", str(tmp_path / "none"),
                   "--out", str(out)])
    assert status == errors.REFUSED and not (out / "tt.csv").exists()


def _with_limits(fresh, tmp_path, old, new):
    """A copy of the fresh tree whose SKY130 limits file has OLD replaced by NEW."""
    copy = tmp_path / "bohqa"
    shutil.copytree(fresh, copy)
    limits = copy / "signoff" / "qavga_sky130.limits.toml"
    limits.write_text(limits.read_text().replace(old, new))
    return copy, limits


@pytest.mark.parametrize("spacing", ['name = "', 'name="'])
def test_make_reads_every_corner_of_the_limits_file(fresh, tmp_path, spacing):
    copy, limits = _with_limits(fresh, tmp_path, 'name    = "', spacing)
    done = _make(copy, "-n", "characterise-sky130", "PYTHON=true")
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("signoff sim") == len(tables.corners(kits.load("sky130"), limits)) == 7


def test_make_refuses_a_limits_file_without_corners(fresh, tmp_path):
    copy, _ = _with_limits(fresh, tmp_path, "[[corner]]", "[[corners]]")
    done = _make(copy, "-n", "characterise-sky130", "PYTHON=true")
    assert done.returncode != 0 and "no corner read from signoff/qavga_sky130.limits.toml" in done.stderr
