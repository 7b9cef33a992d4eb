# ---------------------------------------------------------------------------
# test_ladder.py   Window of dV_31/V_R and the ladder span
# ---------------------------------------------------------------------------

import numpy
import pytest

from bohqa import errors, ladder, qamodel, tables
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from bohqa.tables import slice as slices

N = 15


def _array(shape=None):
    return qamodel.Array([1.0] * N, [1.0] * N, shape or qamodel.Shape.tanh())


def _scan(figure, ratios):
    return numpy.array([figure(ratio) for ratio in ratios])


# ---------------------------------------------------------------- window
def test_range_is_just_short_below_the_least_ratio_and_met_above_it():
    array = _array()
    found = ladder.window(array, 1.0, 16.0)
    assert ladder.range_and_step(array, 1.0, found.low - 0.001)[0] < 16.0
    assert ladder.range_and_step(array, 1.0, found.low + 0.001)[0] >= 16.0


def test_least_step_is_kept_below_the_greatest_ratio_and_lost_above_it():
    array = _array()
    found = ladder.window(array, 1.0, 16.0)
    assert ladder.range_and_step(array, 1.0, found.high - 0.001)[1] >= ladder.LEAST_STEP_DB
    assert ladder.range_and_step(array, 1.0, found.high + 0.001)[1] < ladder.LEAST_STEP_DB


def test_window_agrees_with_a_fine_scan():
    """The second calculation: every ratio on a 1e-3 grid, no bisection."""
    array = _array()
    found = ladder.window(array, 1.0, 16.0)
    ratios = numpy.arange(0.2, 2.0, 1e-3)
    ranges = _scan(lambda ratio: ladder.range_and_step(array, 1.0, ratio)[0], ratios)
    assert found.low == pytest.approx(ratios[numpy.argmax(ranges >= 16.0)], abs=1.5e-3)

    # Small ratios also lose the least step, at the first codes, so the scan starts from the range
    above = ratios[ratios >= found.low]
    steps = _scan(lambda ratio: ladder.range_and_step(array, 1.0, ratio)[1], above)
    assert found.high == pytest.approx(above[numpy.argmax(steps < ladder.LEAST_STEP_DB)], abs=1.5e-3)


def test_clipped_line_slices_reach_the_range_at_half_v_r():
    """With clipped lines, dV_31 below V_R/2 leaves three slices linear, 14 dB, and at V_R/2 one and two halves."""
    array = _array(qamodel.Shape.linear())
    assert ladder.range_and_step(array, 1.0, 0.499)[0] == pytest.approx(20 * numpy.log10(5))
    with pytest.raises(BohqaError, match="least step is 0.0000 dB already"):
        ladder.window(array, 1.0, 16.0)


def test_unreachable_range_is_refused():
    with pytest.raises(BohqaError, match="no dV_31 up to 3.0 V_R gives a gain range of 40 dB"):
        ladder.window(_array(), 1.0, 40.0, corner="tt")


# ---------------------------------------------------------------- picks
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_common_window_picks_the_bounding_corners_in_any_order(order):
    windows = [ladder.Window("tt", 0.3, 0.430, 1.20), ladder.Window("ss_hot", 0.4, 0.441, 1.25),
               ladder.Window("ss_cold", 0.25, 0.425, 1.07)]
    lowest, highest = ladder.common_window([windows[index] for index in order])
    assert lowest.corner == "ss_hot" and highest.corner == "ss_cold"


@pytest.mark.parametrize("windows, passed", [
    ({"tt": (0.30, 0.699), "ss_hot": (0.70, 1.20)}, False),
    ({"tt": (0.70, 1.20), "ss_hot": (0.30, 0.699)}, False),
    ({"tt": (0.30, 0.70), "ss_hot": (0.70, 1.20)}, True),
    ({"tt": (0.70, 1.20), "ss_hot": (0.30, 0.70)}, True),
])
def test_ladder_command_fails_when_the_corner_windows_do_not_meet(monkeypatch, capsys, windows, passed):
    monkeypatch.setattr(ladder, "array_from_tables", lambda folder, density, n: (None, 0.3))
    monkeypatch.setattr(ladder, "window", lambda array, v_r, range_db, corner="":
                        ladder.Window(corner, v_r, *windows.get(corner, (0.2, 1.5))))
    status = main(["ladder", "--kit", "sky130", "--tables", "tables"])
    assert (status == 0) is passed
    assert status in (0, errors.MISSED)
    found, lines = ladder.report("sky130", "tables")
    assert found is passed and len(lines) == len(slices.DENSITIES)
    assert all(("EMPTY" in line) is not passed for line in lines)


def test_common_window_refuses_nothing_or_a_bad_value():
    with pytest.raises(BohqaError, match="no corner windows"):
        ladder.common_window([])
    with pytest.raises(BohqaError, match="window of tt is not a number"):
        ladder.common_window([ladder.Window("tt", 0.3, float("nan"), 1.0)])


# ---------------------------------------------------------------- span
def test_span_margin_by_hand():
    # 7 steps of 0.42 V_R with V_R = 0.3 V is 0.882 V, in 1.08 V less 0.19 V of compliance
    assert ladder.span(0.3, 0.42, 15) == pytest.approx(0.882)
    assert ladder.span_margin(1.08, 0.3, 0.42, 15) == pytest.approx(1.08 - 0.19 - 0.882)


# ---------------------------------------------------------------- inputs
@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("[[spec]\n", "not valid TOML"),
    ('[[spec]]\nname = "bandwidth"\nmin = 1.0\n', "no row gain_range"),
    ('[[spec]]\nname = "gain_range"\nmin = "16"\n', "no usable min"),
])
def test_bad_limits_are_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BohqaError, match=words):
        ladder.range_limit("sky130", path)


def test_range_limit_comes_from_the_copied_limits():
    assert ladder.range_limit("sky130") == 16.0


def test_missing_slice_tables_are_refused(tmp_path):
    with pytest.raises(BohqaError, match="run make tables first"):
        ladder.array_from_tables(tmp_path, 10.0, N)


@pytest.fixture(scope="module")
def slice_tables(tmp_path_factory):
    root = tmp_path_factory.mktemp("tables")
    for corner in ("tt", "ss_hot"):
        tables.build("sg13g2", corner, root, parts=[slices.Sweep()])
    return root


def test_sg13g2_window_sits_near_the_plan_figure(slice_tables):
    """DR-14: 16 dB near 0.42 of V_R, and the least step lost near 1.1 to 1.3."""
    for corner in ("tt", "ss_hot"):
        array, v_r = ladder.array_from_tables(slice_tables / corner, 10.0, N)
        found = ladder.window(array, v_r, 16.0, corner=corner)
        assert 0.40 <= found.low <= 0.46
        assert 1.0 <= found.high <= 1.35
