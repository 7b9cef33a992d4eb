# ---------------------------------------------------------------------------
# test_percode.py   Per-code study tables and run-time projection
# ---------------------------------------------------------------------------

import json
import os

import pandas
import pytest

from bohqa import kits, pathcheck, percode, tables
from bohqa.errors import BohqaError

COST = {"thd_seconds_mean": 5.0, "thd_runs": 56, "ac_seconds_mean": 1.5, "ac_runs": 224, "workers": 8,
        "wall_seconds": 100.0}


def frame(differences):
    """Judged rows at tt code 0, one per figure, with the given differences."""
    rows = [{"corner": corner, "code": code, "figure": figure, "judged": True, "predicted": 1.0 + difference,
             "schematic": 1.0, "difference": difference, "difference_db": ""}
            for (corner, code, figure), difference in differences.items()]
    return pandas.DataFrame(rows, columns=pathcheck.COLUMNS)


# ---------------------------------------------------------------- run time
def test_block_benches_take_every_code_at_every_corner(tmp_path):
    (tmp_path / "cost.json").write_text(json.dumps(COST))
    found = percode.cost(tmp_path / "cost.json", kits.load("sky130"))
    assert found["block_runs"] == 32 * 7
    assert found["block_minutes"] == pytest.approx((5.0 + 1.5) * 224 / 8 / 60)


@pytest.mark.parametrize("change, words", [
    (None, "no run times"),
    ("garbled", "not valid JSON"),
    ({"workers": 0}, "no usable workers"),
    ({"workers": "8"}, "no usable workers"),
    ({"ac_runs": 1.5}, "no usable ac_runs"),
    ({"ac_seconds_mean": float("nan")}, "no usable ac_seconds_mean"),
    ({"wall_seconds": -1.0}, "no usable wall_seconds"),
    ({"thd_seconds_mean": True}, "no usable thd_seconds_mean"),
])
def test_missing_or_garbled_run_times_are_refused(tmp_path, change, words):
    target = tmp_path / "cost.json"
    if change == "garbled":
        target.write_text('{"thd_seconds_mean": 5.0,')
    elif change is not None:
        target.write_text(json.dumps({**COST, **change}))
    with pytest.raises(BohqaError, match=words):
        percode.cost(target, kits.load("sky130"))


def test_a_cost_file_without_a_key_is_refused(tmp_path):
    target = tmp_path / "cost.json"
    target.write_text(json.dumps({key: value for key, value in COST.items() if key != "ac_runs"}))
    with pytest.raises(BohqaError, match="no usable ac_runs"):
        percode.cost(target, kits.load("sky130"))


# ---------------------------------------------------------------- inputs
@pytest.mark.parametrize("stale", ["pathcheck.csv", "cost.json", None])
def test_a_path_check_older_than_its_sizing_is_refused(tmp_path, stale):
    results = tmp_path / "pathcheck"
    results.mkdir()
    frame({("tt", 0, "gain"): 0.1}).to_csv(results / "pathcheck.csv", index=False)
    (results / "cost.json").write_text(json.dumps(COST))
    source = tmp_path / "sizing.json"
    source.write_text("{}\n")
    os.utime(source, (2e9, 2e9))
    for name in ("pathcheck.csv", "cost.json"):
        os.utime(results / name, (1e9, 1e9) if name == stale else (3e9, 3e9))
    if stale is None:
        assert percode.check_frame(tmp_path, source)["difference"].tolist() == [0.1]
    else:
        with pytest.raises(BohqaError, match=f"{stale} is older than .*sizing.json"):
            percode.check_frame(tmp_path, source)
        (results / stale).unlink()
        with pytest.raises(BohqaError, match="run make pathcheck first"):
            percode.check_frame(tmp_path, source)


@pytest.mark.parametrize("text, words", [("\n", "not a readable CSV"), ("corner,code\ntt,0\n", "has no column"),
                                         ("corner,code,figure,judged,predicted,schematic,difference,difference_db\n"
                                          "tt,0,gain,maybe,1,1,0,\n", "neither True nor False"),
                                         ("corner,code,figure,judged,predicted,schematic,difference,difference_db\n"
                                          "tt,0,gain,True,1,x,0,\n", "column schematic")])
def test_a_garbled_path_check_is_refused(tmp_path, text, words):
    results = tmp_path / "pathcheck"
    results.mkdir()
    (results / "pathcheck.csv").write_text(text)
    (results / "cost.json").write_text(json.dumps(COST))
    source = tmp_path / "sizing.json"
    source.write_text("{}\n")
    os.utime(source, (1e9, 1e9))
    with pytest.raises(BohqaError, match=words):
        percode.check_frame(tmp_path, source)


# ---------------------------------------------------------------- counts and picks
@pytest.mark.parametrize("difference, inside", [(0.1999, 1), (0.2001, 0), (-0.1999, 1), (-0.2001, 0)])
def test_a_prediction_just_past_the_tolerance_is_not_counted_within(difference, inside):
    found = percode.counts(frame({("tt", 0, "gain"): difference, ("tt", 0, "bandwidth"): 0.0,
                                  ("tt", 0, "noise"): 0.0}))
    assert found["gain"][:2] == (inside, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_corner_is_picked_in_either_order(order):
    entries = [(("ss_hot", 0, "bandwidth"), -0.3), (("ff_hot", 31, "bandwidth"), 0.1)]
    if order:
        entries.reverse()
    assert percode.worst_corner(frame(dict(entries))) == "ss_hot"


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_miss_of_a_figure_is_picked_in_either_order(order):
    entries = [(("tt", 3, "noise"), 0.05), (("tt", 7, "noise"), -0.25)]
    if order:
        entries.reverse()
    found = percode.counts(frame({**dict(entries), ("tt", 0, "gain"): 0.0, ("tt", 0, "bandwidth"): 0.0}))
    assert int(found["noise"][2]["code"]) == 7


def test_a_figure_with_no_rows_is_refused():
    with pytest.raises(BohqaError, match="holds no noise rows"):
        percode.counts(frame({("tt", 0, "gain"): 0.0, ("tt", 0, "bandwidth"): 0.0}))


def test_a_code_missing_from_the_per_code_table_is_refused():
    rows = frame({("tt", code, figure): 0.0 for code in range(32) for figure in ("gain", "bandwidth", "noise")
                  if (code, figure) != (12, "noise")})
    peaking = frame({("tt", code, "peaking"): 0.0 for code in range(32)})
    with pytest.raises(BohqaError, match="has no noise at tt code 12"):
        percode.by_code(pandas.concat([rows, peaking]), "tt")


def test_a_thd_code_missing_at_one_corner_is_refused():
    rows = frame({("tt", 0, "thd"): 0.0, ("ss_hot", 0, "thd"): 0.0, ("tt", 31, "thd"): 0.0})
    with pytest.raises(BohqaError, match="no THD at ss_hot code 31"):
        percode.thd_rows(rows)


# ---------------------------------------------------------------- a whole check
CORNERS = [corner.name for corner in tables.corners(kits.load("sky130"))]


def whole():
    """Every point of a path check on SKY130, every prediction equal to the schematic."""
    rows = [{"corner": corner, "code": code, "figure": figure, "judged": figure != "peaking", "predicted": 1.0,
             "schematic": 1.0, "difference": 0.0 if figure != "peaking" else float("nan"), "difference_db": ""}
            for corner in CORNERS for code in range(32) for figure in ("gain", "bandwidth", "noise", "peaking")]
    rows += [{"corner": corner, "code": code, "figure": "thd", "judged": False, "predicted": 1.0, "schematic": 1.0,
              "difference": 0.0, "difference_db": ""} for corner in CORNERS for code in pathcheck.THD_CODES]
    return pandas.DataFrame(rows, columns=pathcheck.COLUMNS)


def _written(tmp_path, frame):
    (tmp_path / "pathcheck").mkdir()
    frame.to_csv(tmp_path / "pathcheck" / "pathcheck.csv", index=False)
    (tmp_path / "pathcheck" / "cost.json").write_text(json.dumps(COST))
    source = tmp_path / "sizing.json"
    source.write_text("{}\n")
    os.utime(source, (1e9, 1e9))
    return source


def test_a_whole_path_check_is_read(tmp_path):
    source = _written(tmp_path, whole())
    assert len(percode.check_frame(tmp_path, source, CORNERS)) == 7 * (32 * 4 + 8)


@pytest.mark.parametrize("change, words", [
    (lambda frame: pandas.concat([frame, frame.iloc[[1]]]), "repeats bandwidth at tt code 0"),
    (lambda frame: frame[frame["corner"] != "ss_cold"], "lacks bandwidth at ss_cold code 0 and 135 more"),
    (lambda frame: frame[~((frame["figure"] == "thd") & (frame["code"] == 24))], "lacks thd at ff_cold code 24"),
    (lambda frame: pandas.concat([frame, frame.iloc[[2]].assign(figure="phase")]), "holds a stray phase"),
    (lambda frame: frame.assign(code=frame["code"].astype(float).where(frame.index != 1, 0.5)),
     "holds a code that is no whole number"),
])
def test_a_repeated_missing_stray_or_fractional_point_of_the_path_check_is_refused(tmp_path, change, words):
    source = _written(tmp_path, change(whole()))
    with pytest.raises(BohqaError, match=words):
        percode.check_frame(tmp_path, source, CORNERS)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_miss_of_a_figure_agrees_with_the_worst_point_on_a_tie(order):
    frame = whole()
    for corner, code, sign in (("ss_hot", 3, -1), ("ff_hot", 7, 1)):
        chosen = (frame["corner"] == corner) & (frame["code"] == code) & (frame["figure"] == "noise")
        frame.loc[chosen, "difference"] = 0.25 * sign
    if order:
        frame = frame.iloc[::-1].reset_index(drop=True)
    picked = percode.counts(frame)["noise"][2]
    assert (picked["corner"], int(picked["code"])) == ("ff_hot", 7)
    assert percode.worst_corner(frame) == "ff_hot"


@pytest.mark.parametrize("change, words", [
    ({"ac_runs": 223}, "ac_runs = 223, not the 224 of a whole path check"),
    ({"thd_runs": 57}, "thd_runs = 57, not the 56 of a whole path check"),
    ({"thd_seconds": 5.0}, "holds keys thd_seconds that no path check writes"),
])
def test_run_times_of_a_partial_or_garbled_check_are_refused(tmp_path, change, words):
    (tmp_path / "cost.json").write_text(json.dumps({**COST, **change}))
    with pytest.raises(BohqaError, match=words):
        percode.cost(tmp_path / "cost.json", kits.load("sky130"))


@pytest.mark.parametrize("order", [0, 1])
def test_the_noise_study_takes_the_corner_of_the_greatest_predicted_noise_in_either_order(order):
    frame = whole()
    for corner, value in (("ss_hot", 6.0), ("ff_hot", 7.5)):
        frame.loc[(frame["corner"] == corner) & (frame["code"] == 0) & (frame["figure"] == "noise"), "predicted"] = value
    if order:
        frame = frame.iloc[::-1].reset_index(drop=True)
    assert percode.loudest_corner(frame) == "ff_hot"
