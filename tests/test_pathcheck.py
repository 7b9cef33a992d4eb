# ---------------------------------------------------------------------------
# test_pathcheck.py   Predictions against the schematic of the sized path
# ---------------------------------------------------------------------------

import pandas
import pytest

from bohqa import pathcheck
from bohqa.errors import BohqaError


def _document(gain_db=10.0, bw_ghz=1.5, thd_pct=1.0):
    codes = pathcheck.CODES[-1] + 1
    return {"corners": {"tt": {"predicted": {"gain_db": [gain_db] * codes, "bw_ghz": [bw_ghz] * codes,
                                             "thd_pct": [thd_pct] * codes}}}}


def _figures(gain_db=10.0, bw_ghz=1.5, thd_pct=1.0):
    return {("tt", 0): {"gain_db": gain_db, "bw_ghz": bw_ghz, "thd_pct": thd_pct}}


@pytest.mark.parametrize("figure, found, inside", [
    ("bw_ghz", 1.5 / 1.099, True), ("bw_ghz", 1.5 / 1.101, False),
    ("thd_pct", 1.0 / 0.901, True), ("thd_pct", 1.0 / 0.899, False),
    ("gain_db", 10 - 0.827, True), ("gain_db", 10 - 0.83, False),
])
def test_a_figure_just_past_ten_percent_misses(figure, found, inside):
    frame = pathcheck.compare(_document(), {("tt", 0): {**_figures()[("tt", 0)], figure: found}})
    row = frame[frame["figure"] == {"bw_ghz": "bandwidth", "thd_pct": "thd", "gain_db": "gain"}[figure]].iloc[0]
    assert bool(abs(row["difference"]) <= pathcheck.TOLERANCE) == inside


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_row_is_picked_in_either_order(order):
    rows = [{"corner": "tt", "code": 0, "figure": "gain", "difference": 0.05},
            {"corner": "tt", "code": 0, "figure": "thd", "difference": -0.30},
            {"corner": "tt", "code": 0, "figure": "bandwidth", "difference": 0.20}]
    frame = pandas.DataFrame([rows[index] for index in order])
    assert pathcheck.worst(frame)["figure"] == "thd"


def test_missing_or_broken_figures_fail():
    with pytest.raises(BohqaError, match="printed no thd_pct"):
        pathcheck.compare(_document(), {("tt", 0): {"gain_db": 10.0, "bw_ghz": 1.5}})
    with pytest.raises(BohqaError, match="bw_ghz = 0.0"):
        pathcheck.compare(_document(), _figures(bw_ghz=0.0))
    with pytest.raises(BohqaError, match="no predictions at ss_hot"):
        pathcheck.compare(_document(), {("ss_hot", 0): _figures()[("tt", 0)]})
    with pytest.raises(BohqaError, match="nothing to compare"):
        pathcheck.compare(_document(), {})


def test_missing_sizing_is_refused(tmp_path):
    with pytest.raises(BohqaError, match="run make sizing first"):
        pathcheck.run("sky130", tmp_path / "sizing.json", tmp_path / "out")
