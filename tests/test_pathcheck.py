# ---------------------------------------------------------------------------
# test_pathcheck.py   Predictions against the schematic of the sized path
# ---------------------------------------------------------------------------

import pandas
import pytest

from bohqa import pathcheck, tables
from bohqa.errors import BohqaError


def _document(gain_db=10.0, bw_ghz=1.5, thd_pct=1.0):
    codes = pathcheck.CODES[-1] + 1
    return {"corners": {"tt": {"predicted": {"gain_db": [gain_db] * codes, "bw_ghz": [bw_ghz] * codes,
                                             "thd_pct": [thd_pct] * codes}}}}


def _figures(gain_db=10.0, bw_ghz=1.5, thd_pct=1.0):
    return {("tt", 0): {"gain_db": gain_db, "bw_ghz": bw_ghz, "thd_pct": thd_pct}}


LIMITS = {"thd": ("max", 3.0), "bandwidth": ("min", 1.0), "gain_range": ("min", 16.0)}


def _rows(*rows):
    return pandas.DataFrame([dict(zip(("corner", "code", "figure", "predicted", "schematic", "difference"), row))
                             for row in rows])


# ---------------------------------------------------------------- prediction misses
@pytest.mark.parametrize("figure, found, inside", [
    ("bw_ghz", 1.5 / 1.099, True), ("bw_ghz", 1.5 / 1.101, False),
    ("thd_pct", 1.0 / 0.901, True), ("thd_pct", 1.0 / 0.899, False),
    ("gain_db", 10 - 0.827, True), ("gain_db", 10 - 0.83, False),
])
def test_a_figure_just_past_ten_percent_misses(figure, found, inside):
    frame = pathcheck.compare(_document(), {("tt", 0): {**_figures()[("tt", 0)], figure: found}})
    name = {"bw_ghz": "bandwidth", "thd_pct": "thd", "gain_db": "gain"}[figure]
    missed = pathcheck.prediction_misses(frame, "sky130")
    assert [miss.figure for miss in missed] == ([] if inside else [name])
    if not inside:
        assert missed[0].key == ("sky130", "prediction", name, "tt", 0)
        assert missed[0].measured == pytest.approx(found)


def test_a_difference_that_is_not_a_number_fails():
    with pytest.raises(BohqaError, match="not a number"):
        pathcheck.prediction_misses(_rows(("tt", 0, "thd", 1.0, 1.0, float("nan"))), "sky130")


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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_unequal_misses_is_picked_in_either_order(order):
    rows = [("tt", 0, "bandwidth", 1.5, 1.0, 0.5), ("ss_hot", 16, "thd", 0.5, 1.0, -0.5001)]
    frame = _rows(*[rows[index] for index in order])
    assert len(pathcheck.prediction_misses(frame, "sky130")) == 2
    assert pathcheck.worst(frame)["figure"] == "thd"


# ---------------------------------------------------------------- limit misses
def _ranged(*rows):
    """ROWS with a gain range of 20 dB at every corner that they name, which no limit misses."""
    corners = dict.fromkeys(row[0] for row in rows)
    return _rows(*rows, *[(corner, code, "gain", gain, gain, 0.0) for corner in corners
                          for code, gain in ((0, 20.0), (31, 0.0))])


@pytest.mark.parametrize("figure, schematic, inside", [
    ("thd", 2.999, True), ("thd", 3.0, True), ("thd", 3.001, False),
    ("bandwidth", 1.001, True), ("bandwidth", 1.0, True), ("bandwidth", 0.999, False),
])
def test_a_schematic_figure_just_past_its_limit_misses(figure, schematic, inside):
    missed = pathcheck.limit_misses(_ranged(("ss_hot", 0, figure, schematic, schematic, 0.0)), "sg13g2", LIMITS)
    assert [miss.key for miss in missed] == ([] if inside else [("sg13g2", "limit", figure, "ss_hot", 0)])


@pytest.mark.parametrize("low, inside", [(-6.01, True), (-6.0, True), (-5.99, False)])
def test_a_gain_range_just_short_of_its_limit_misses(low, inside):
    frame = _rows(("tt", 0, "gain", 10.0, 10.0, 0.0), ("tt", 16, "gain", 2.0, 2.0, 0.0),
                  ("tt", 31, "gain", -7.0, low, 0.0))
    missed = pathcheck.limit_misses(frame, "sky130", LIMITS)
    assert [miss.key for miss in missed] == ([] if inside else [("sky130", "limit", "gain_range", "tt", None)])
    if not inside:
        assert missed[0].measured == pytest.approx(10.0 - low) and missed[0].predicted == pytest.approx(17.0)


def test_a_gain_range_without_both_end_codes_is_refused():
    frame = _rows(("tt", 0, "gain", 10.0, 10.0, 0.0), ("tt", 16, "gain", 2.0, 2.0, 0.0))
    with pytest.raises(BohqaError, match="no gain of code 0 and code 31 at tt"):
        pathcheck.limit_misses(frame, "sky130", LIMITS)


@pytest.mark.parametrize("row", ["thd", "bandwidth", "gain_range"])
def test_limits_without_a_measured_row_fail(row):
    limits = {**LIMITS, row: ("max" if LIMITS[row][0] == "min" else "min", 1.0)}
    with pytest.raises(BohqaError, match=f"no {LIMITS[row][0]} of row {row}"):
        pathcheck.limit_misses(_rows(("tt", 0, "thd", 1.0, 1.0, 0.0)), "sky130", limits)
    del limits[row]
    with pytest.raises(BohqaError, match=f"row {row}"):
        pathcheck.limit_misses(_rows(("tt", 0, "thd", 1.0, 1.0, 0.0)), "sky130", limits)


def test_limits_come_from_the_copied_limits_file():
    found = pathcheck.misses(_ranged(("ss_hot", 0, "thd", 2.9, 3.05, -0.05)), "sg13g2",
                             tables.binding_limits(tables.limits_path("sg13g2")))
    assert [miss.key for miss in found] == [("sg13g2", "limit", "thd", "ss_hot", 0)]


def test_missing_sizing_is_refused(tmp_path):
    with pytest.raises(BohqaError, match="run make sizing first"):
        pathcheck.run("sky130", tmp_path / "sizing.json", tmp_path / "out")


def test_a_limit_judged_on_a_figure_that_is_not_a_number_is_refused():
    with pytest.raises(BohqaError, match="thd = nan at tt code 0"):
        pathcheck.limit_misses(_ranged(("tt", 0, "thd", 1.0, float("nan"), 0.0)), "sky130", LIMITS)
