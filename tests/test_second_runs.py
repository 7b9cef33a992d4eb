# ---------------------------------------------------------------------------
# test_second_runs.py   Second runs of the path check on its sizing
# ---------------------------------------------------------------------------

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pandas
import pytest

from bohqa import benches, pathcheck, tables
from bohqa.__main__ import main
from bohqa.errors import MISSED, BohqaError
from conftest import TABLE_CORNER

CASE  = tables.ROOT / "tests" / "cases" / "sizing_example_sky130.json"
CODES = pathcheck.AC_CODES

# Figures of the stand-in benches and of the predictions alike, THD worst at code 31
LAW     = [20.0 - 0.7 * code for code in CODES]
FIGURES = {"bw_ghz": 1.5, "vn_in_nv": 5.0, "peaking_db": 0.5}
THD     = {code: 1.0 + code / 31 for code in pathcheck.THD_CODES}

# Offsets just inside and just past each tolerance, either side
RATIO_OFFSETS  = [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)]
WINDOW_OFFSETS = [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)]


# ---------------------------------------------------------------- helpers
def _frame(*rows):
    """A comparison frame of (corner, code, figure, predicted, schematic) rows."""
    found = []
    for corner, code, figure, predicted, schematic in rows:
        found.append({"corner": corner, "code": code, "figure": figure, "judged": figure in pathcheck.JUDGED,
                      "predicted": predicted, "schematic": schematic, "difference": predicted / schematic - 1,
                      "difference_db": math.nan})
    return pandas.DataFrame(found, columns=pathcheck.COLUMNS)


def _entry(row, corner, code, ratio):
    return {"row": row, "corner": corner, "code": code, "schematic": 1.0, "predicted": 1.0, "ratio": ratio,
            "margin": 0.1}


def _rounds(*measured):
    """A sizing whose last round measured MEASURED, after a round of other ratios."""
    earlier = [_entry(entry["row"], entry["corner"], entry["code"], 3.0) for entry in measured]
    return {"rounds": [{"round": 1, "measured": earlier}, {"round": 2, "measured": list(measured)}]}


CHECKED = _frame(("tt", 0, "noise", 4.0, 5.0), ("tt", 5, "bandwidth", 1.25, 1.5), ("tt", 5, "gain", 10.0, 10.0),
                 ("tt", 24, "thd", 1.6, 2.0), ("tt", 24, "bandwidth", 1.5, 1.5), ("tt", 0, "gain", 20.0, 19.0),
                 ("tt", 6, "gain", 9.5, 9.6), ("tt", 31, "gain", 2.0, 2.5))

# QA model gains of the sizing at tt, 0.6 dB a code from 20 dB
QA_GAINS = [20.0 - 0.6 * code for code in range(32)]


def _with_gains(document):
    document["corners"] = {"tt": {"predicted": {"qa_gain_db": list(QA_GAINS)}}}
    return document


# ---------------------------------------------------------------- correction ratios
def test_each_ratio_of_the_last_round_is_recomputed_from_the_check():
    """THD, bandwidth and noise from the check's figures, the range and step from its gains against the QA
    model's, and a THD point at a code that the check does not run passed over."""
    document = _with_gains(_rounds(_entry("thd", "tt", 24, 1.25 * 1.0005), _entry("bandwidth", "tt", 5, 1.2),
                                   _entry("noise", "tt", 0, 1.25 / 1.0005), _entry("gain_range", "tt", 31, 0.9),
                                   _entry("gain_monotonic", "tt", 5, 0.9), _entry("thd", "tt", 3, 1.5)))
    found = pathcheck.round_ratios(document, CHECKED)
    assert [(row["row"], row["corner"], row["code"]) for row in found] == \
        [("thd", "tt", 24), ("bandwidth", "tt", 5), ("noise", "tt", 0), ("gain_range", "tt", 31),
         ("gain_monotonic", "tt", 5)]
    assert [row["recomputed"] for row in found] == [pytest.approx(value) for value in (
        2.0 / 1.6, 1.5 / 1.25, 5.0 / 4.0, (19.0 - 2.5) / (0.6 * 31), (10.0 - 9.6) / 0.6)]
    assert [row["recorded"] for row in found] == [1.25 * 1.0005, 1.2, 1.25 / 1.0005, 0.9, 0.9]
    assert [row["difference"] for row in found][:3] == [pytest.approx(value) for value in (1 / 1.0005 - 1, 0.0,
                                                                                            0.0005)]


@pytest.mark.parametrize("document", [
    {}, {"rounds": []}, {"rounds": [{"round": 1}]}, {"rounds": [{"round": 1, "measured": None}]},
    {"rounds": [{"round": 1, "measured": []}, "garbled"]}, None,
], ids=["no rounds", "empty rounds", "no measured", "measured none", "garbled round", "no document"])
def test_a_sizing_without_a_measured_round_is_refused(document):
    with pytest.raises(BohqaError, match="records no schematic round|holds no list of measured rows"):
        pathcheck.round_ratios(document, CHECKED)


def test_a_sizing_refused_before_any_schematic_run_has_no_ratio_to_recompute():
    document = {"rounds": [{"round": 1, "least_accepted": {"margin": -0.1, "row": "thd", "corner": "tt",
                                                            "code": 0}}]}
    assert pathcheck.round_ratios(document, CHECKED) == []
    document["rounds"][0]["least_accepted"]["margin"] = 0.1
    with pytest.raises(BohqaError, match="holds no list of measured rows"):
        pathcheck.round_ratios(document, CHECKED)


NOISE = _entry("noise", "tt", 0, 1.25)


@pytest.mark.parametrize("measured, words", [
    ([], "no correction ratio of the sizing's last round lies at a point"),
    ([_entry("thd", "tt", 5, 1.1)], "no correction ratio of the sizing's last round lies at a point"),
    ([NOISE, _entry("bandwidth", "ss_hot", 5, 1.2)], "ss_hot code 5 lies at no corner and code of the check"),
    ([NOISE, _entry("gain_range", "tt", 31, 0.9)], "no QA model gain of every code at tt"),
    ([NOISE, _entry("bandwidth", "tt", 6, 1.2)], "the check has no bandwidth at tt code 6"),
    ([NOISE, _entry("bandwith", "tt", 5, 1.2)], "measures row 'bandwith', which the rounds do not know"),
    ([NOISE, _entry("bandwidth", "tt", 99, 1.2)], "tt code 99 lies at no corner and code of the check"),
], ids=["nothing", "thd code not run", "corner not run", "no qa gains", "code not run", "row misspelt",
        "code past 31"])
def test_a_round_without_a_point_of_the_check_or_with_a_garbled_one_is_refused(measured, words):
    with pytest.raises(BohqaError, match=words):
        pathcheck.round_ratios(_rounds(*measured), CHECKED)


@pytest.mark.parametrize("ratio", [None, 0, 0.0, -1.2, True, "1.2", math.nan])
def test_a_recorded_ratio_that_is_no_positive_number_is_refused(ratio):
    document = _rounds(_entry("noise", "tt", 0, 1.25), _entry("bandwidth", "tt", 5, ratio))
    with pytest.raises(BohqaError, match=re.escape(f"records the ratio of bandwidth as {ratio!r}")):
        pathcheck.round_ratios(document, CHECKED)


# ---------------------------------------------------------------- window
def _window_runs(calls, long=None, failure=None):
    """A stand-in for pathcheck.run_benches that records each call and gives LONG as the THD, or raises FAILURE."""
    def run_benches(kit_name, sizing_path, out, runs, tables_root=None, limits_file=None, workers=8, periods=1):
        calls.append({"runs": list(runs), "workers": workers, "periods": periods})
        if failure:
            raise failure
        (corner, code, _), = runs
        return {(corner, code): {"thd_pct": long, "vout_mvppd": 400.0, "thd_seconds": 1.0}}, 1.0
    return run_benches


def _window(monkeypatch, frame, long=2.0):
    calls = []
    monkeypatch.setattr(pathcheck, "run_benches", _window_runs(calls, long))
    found = pathcheck.thd_window("sky130", frame, "sizing.json", "window")
    return found, calls


@pytest.mark.parametrize("values, picked", [((2.5, 2.6), ("ss_hot", 16)), ((2.6, 2.5), ("tt", 0))])
@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_the_greatest_thd_is_run_again_in_either_order(monkeypatch, values, picked, order):
    rows = [("tt", 0, "thd", 1.0, values[0]), ("ss_hot", 16, "thd", 1.0, values[1]),
            ("ff_cold", 4, "thd", 1.0, 0.5), ("tt", 1, "noise", 5.0, 9.0)]
    found, calls = _window(monkeypatch, _frame(*[rows[index] for index in order]))
    assert calls == [{"runs": [(*picked, "thd")], "workers": 1, "periods": 2}]
    assert (found["corner"], found["code"], found["periods"], found["short"]) == (*picked, 2, max(values))


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_a_tie_runs_the_earlier_corner_and_code_again(monkeypatch, order):
    rows = [("tt", 4, "thd", 1.0, 2.5), ("ss_hot", 8, "thd", 1.0, 2.5), ("ss_hot", 2, "thd", 1.0, 2.5),
            ("ss_hot", 1, "thd", 1.0, 2.4)]
    found, calls = _window(monkeypatch, _frame(*[rows[index] for index in order]))
    assert calls[0]["runs"] == [("ss_hot", 2, "thd")]
    assert (found["corner"], found["code"]) == ("ss_hot", 2)


@pytest.mark.parametrize("long", [2.07, 1.93])
def test_the_window_difference_is_the_long_run_less_the_short(monkeypatch, long):
    found, _ = _window(monkeypatch, _frame(("tt", 0, "thd", 1.0, 2.0), ("tt", 1, "thd", 1.0, 1.0)), long)
    assert (found["short"], found["long"]) == (2.0, long)
    assert found["difference"] == pytest.approx(long - 2.0)


def test_a_check_without_thd_is_refused_before_any_run(monkeypatch):
    calls = []
    monkeypatch.setattr(pathcheck, "run_benches", _window_runs(calls, 2.0))
    with pytest.raises(BohqaError, match="holds no THD to run again"):
        pathcheck.thd_window("sky130", CHECKED[CHECKED["figure"] != "thd"], "sizing.json", "window")
    assert calls == []


def test_a_failing_window_run_is_refused(monkeypatch):
    calls = []
    failure = BohqaError("thd run of sky130 tt code 0 failed: Error: a planted failure")
    monkeypatch.setattr(pathcheck, "run_benches", _window_runs(calls, failure=failure))
    with pytest.raises(BohqaError, match="a planted failure"):
        pathcheck.thd_window("sky130", _frame(("tt", 0, "thd", 1.0, 2.0)), "sizing.json", "window")
    assert len(calls) == 1


def test_a_thd_that_is_not_a_number_is_refused(monkeypatch):
    monkeypatch.setattr(pathcheck, "run_benches", _window_runs([], 2.0))
    with pytest.raises(BohqaError, match="is nan, which is not a number"):
        pathcheck.thd_window("sky130", _frame(("tt", 0, "thd", 1.0, math.nan), ("tt", 1, "thd", 1.0, 1.0)),
                             "sizing.json", "window")


# ---------------------------------------------------------------- check runs
@pytest.fixture
def sized(tmp_path):
    """The example sizing of SKY130 predicting the stand-in figures at every corner, without rounds."""
    document = json.loads(CASE.read_text())
    predicted = {"gain_db": LAW, "bw_ghz": [FIGURES["bw_ghz"]] * len(CODES),
                 "noise_nv": [FIGURES["vn_in_nv"]] * len(CODES), "peaking_db": [FIGURES["peaking_db"]] * len(CODES),
                 "thd_pct": [THD.get(code, 1.0) for code in CODES]}
    for levels in document["corners"].values():
        levels["predicted"] = json.loads(json.dumps(predicted))

    def write(*measured):
        target = tmp_path / "sizing.json"
        target.write_text(json.dumps({**document, **_rounds(*measured)}))
        return target
    return write


def _bench(window=0.0, failing=False):
    """A stand-in for benches.run giving the predicted figures, and the THD moved by WINDOW over a longer window,
    whose run fails where FAILING."""
    def run(kit_name, corner, sizing_path, code, analysis, folder, periods=1, tables_root=None, limits_file=None):
        if failing and periods > 1:
            raise BohqaError(f"thd run of {kit_name} {corner} code {code} failed: Error: a planted failure")
        if analysis == "thd":
            return {"thd_pct": THD[code] + (window if periods > 1 else 0.0), "vout_mvppd": 400.0, "vin_mvppd": 40.0}
        return {"gain_db": LAW[code], **FIGURES}
    return run


@pytest.mark.parametrize("offset, inside", RATIO_OFFSETS)
def test_a_ratio_just_past_its_tolerance_is_a_check_miss(sized, tt_limits, tmp_path, monkeypatch, offset, inside):
    monkeypatch.setattr(benches, "run", _bench())
    sizing = sized(_entry("bandwidth", "tt", 7, 1 / (1 + offset)), _entry("noise", "tt", 0, 1.0))
    _, found, _ = pathcheck.run("sky130", sizing, tmp_path / "out", limits_file=tt_limits, workers=2)
    assert [miss.key for miss in found] == ([] if inside else [("sky130", "check", "bandwidth_ratio", "tt", 7)])
    if not inside:
        assert (found[0].measured, found[0].predicted) == (pytest.approx(1.0), 1 / (1 + offset))
    written = json.loads((tmp_path / "out" / "checks.json").read_text())["round_ratios"]
    assert [row["difference"] for row in written] == [pytest.approx(offset), pytest.approx(0.0)]


@pytest.mark.parametrize("offset, inside", WINDOW_OFFSETS)
def test_a_window_just_past_its_tolerance_is_a_check_miss(sized, tt_limits, tmp_path, monkeypatch, offset, inside):
    monkeypatch.setattr(benches, "run", _bench(offset))
    _, found, _ = pathcheck.run("sky130", sized(_entry("thd", "tt", 31, 1.0)), tmp_path / "out",
                                limits_file=tt_limits, workers=2)
    assert [miss.key for miss in found] == ([] if inside else [("sky130", "check", "thd_window", "tt", 31)])
    if not inside:
        assert (found[0].measured, found[0].predicted) == (pytest.approx(2.0 + offset), 2.0)
    written = json.loads((tmp_path / "out" / "checks.json").read_text())["thd_window"]
    assert (written["corner"], written["code"], written["periods"]) == ("tt", 31, 2)
    assert written["difference"] == pytest.approx(offset)


def _refused_window(sized, tt_limits, out, monkeypatch):
    """A check whose window run fails, over the outputs of an earlier check in OUT."""
    monkeypatch.setattr(benches, "run", _bench(failing=True))
    out.mkdir(parents=True)
    for name in ("misses.csv", "pathcheck.csv", "cost.json", "checks.json"):
        (out / name).write_text("earlier\n")
    with pytest.raises(BohqaError, match="thd run of sky130 tt code 31 failed: Error: a planted failure"):
        pathcheck.run("sky130", sized(_entry("noise", "tt", 0, 1.0)), out, limits_file=tt_limits, workers=2)


def test_a_failing_window_run_refuses_the_check(sized, tt_limits, tmp_path, monkeypatch):
    _refused_window(sized, tt_limits, tmp_path / "out", monkeypatch)
    assert [name for name in ("misses.csv", "pathcheck.csv", "cost.json") if (tmp_path / "out" / name).exists()] == []


def test_a_refused_check_leaves_no_earlier_second_runs(sized, tt_limits, tmp_path, monkeypatch):
    _refused_window(sized, tt_limits, tmp_path / "out", monkeypatch)
    assert not (tmp_path / "out" / "checks.json").exists()


def test_two_ratio_misses_at_one_point_are_told_apart(sized, tt_limits, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", _bench())
    sizing = sized(_entry("thd", "tt", 16, 1.01), _entry("bandwidth", "tt", 16, 1.01))
    _, found, _ = pathcheck.run("sky130", sizing, tmp_path / "out", limits_file=tt_limits, workers=2)
    assert len(found) == 2 and len({miss.key for miss in found}) == 2


@pytest.mark.parametrize("listed, status", [(True, 0), (False, MISSED)])
def test_command_holds_a_check_miss_to_the_list(sized, tt_limits, tmp_path, monkeypatch, capsys, listed, status):
    monkeypatch.setattr(benches, "run", _bench(0.2))
    misses = tmp_path / "listed.csv"
    misses.write_text(",".join(pathcheck.FIELDS) + "\n" + ("sky130,check,thd_window,tt,31,2.2,2\n" if listed else ""))
    found = main(["path-check", "--kit", "sky130", "--sizing", str(sized(_entry("noise", "tt", 0, 1.0))), "--out",
                  str(tmp_path / "out"), "--limits", str(tt_limits), "--misses", str(misses), "--workers", "2"])
    out = capsys.readouterr().out
    assert found == status, out
    assert ("listed check miss of thd_window at tt code 31" if listed else
            "MISS check miss of thd_window at tt code 31, schematic 2.2, predicted 2, not listed") in out
    assert "correction ratio of noise at tt code 0: 1.00000 from this check's run against 1.00000 recorded" in out
    assert "worst THD at tt code 31 reads 2.000% in one period and 2.200% in 2, +0.200 points against 0.1" in out


# ---------------------------------------------------------------- listed misses
def test_a_listed_check_miss_is_read_and_an_unknown_kind_refused(tmp_path):
    target = tmp_path / "listed.csv"
    header = ",".join(pathcheck.FIELDS)
    target.write_text(f"{header}\nsky130,check,round_ratio,tt,7,1.002,1\nsky130,check,thd_window,ss_hot,0,3.1,3\n")
    found = pathcheck.listed(target, "sky130", ("check",))
    assert [(miss.key, miss.measured, miss.predicted) for miss in found] == \
        [(("sky130", "check", "round_ratio", "tt", 7), 1.002, 1.0),
         (("sky130", "check", "thd_window", "ss_hot", 0), 3.1, 3.0)]
    assert pathcheck.listed(target, "sky130", ("prediction", "limit")) == []
    target.write_text(f"{header}\nsky130,window,thd_window,ss_hot,0,3.1,3\n")
    with pytest.raises(BohqaError, match="line 2: kind 'window' is none of refusal, prediction, limit, check"):
        pathcheck.listed(target, "sky130", ("check",))


# ---------------------------------------------------------------- second simulation
def test_a_window_twice_as_long_agrees_on_the_bench(tt_tables, tmp_path):
    def run(periods):
        found, _ = pathcheck.run_benches("sky130", CASE, tmp_path / f"periods{periods}", [(TABLE_CORNER, 0, "thd")],
                                         tt_tables / "sky130", workers=1, periods=periods)
        return found[TABLE_CORNER, 0]["thd_pct"]

    with ThreadPoolExecutor(2) as pool:
        short, long = pool.map(run, (1, pathcheck.WINDOW_PERIODS))
    print(f"thd sky130 {TABLE_CORNER} code 0: {short:.4f}% over one period, {long:.4f}% over "
          f"{pathcheck.WINDOW_PERIODS}")
    assert abs(long - short) <= pathcheck.WINDOW_TOLERANCE


@pytest.mark.parametrize("entry", ["garbled", {"row": "thd", "corner": "tt", "code": True, "ratio": 1.0},
                                   {"row": "thd", "corner": "tt", "code": "7", "ratio": 1.0},
                                   {"corner": "tt", "code": 7, "ratio": 1.0}])
def test_a_garbled_measured_row_is_refused_not_passed_over(entry):
    with pytest.raises(BohqaError, match="names no row, corner and code"):
        pathcheck.round_ratios({"rounds": [{"round": 1, "runs": [], "measured": [entry]}]}, CHECKED)


def test_the_window_reruns_the_worst_thd_that_the_rounds_measured(tt_limits, tmp_path, monkeypatch):
    """The last round read 2.5% at tt code 3, which the check's thd codes leave out and which is above every THD
    that the check reads (2.0% at code 31)."""
    document = json.loads(CASE.read_text())
    law = [20.0 - 0.7 * code for code in range(32)]
    thd = {code: 1.0 + code / 31 for code in pathcheck.THD_CODES}
    for levels in document["corners"].values():
        levels["predicted"] = {"gain_db": law, "bw_ghz": [1.5] * 32, "noise_nv": [5.0] * 32,
                               "peaking_db": [0.5] * 32, "thd_pct": [thd.get(code, 1.0) for code in range(32)]}
    worst = {**_entry("thd", "tt", 3, 2.5), "schematic": 2.5}
    document["rounds"] = [{"round": 1, "measured": [_entry("noise", "tt", 0, 1.0), worst]}]
    target = tmp_path / "sizing.json"
    target.write_text(json.dumps(document))

    def run(kit_name, corner, sizing_path, code, analysis, folder, periods=1, tables_root=None, limits_file=None):
        if analysis == "thd":
            return {"thd_pct": 2.5 if code == 3 else thd[code], "vout_mvppd": 400.0, "vin_mvppd": 40.0}
        return {"gain_db": law[code], "bw_ghz": 1.5, "vn_in_nv": 5.0, "peaking_db": 0.5}

    monkeypatch.setattr(benches, "run", run)
    pathcheck.run("sky130", target, tmp_path / "out", limits_file=tt_limits, workers=2)
    window = json.loads((tmp_path / "out" / "checks.json").read_text())["thd_window"]
    assert (window["corner"], window["code"], window["short"], window["long"]) == ("tt", 3, 2.5, 2.5)
