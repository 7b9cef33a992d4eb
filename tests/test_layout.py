# ---------------------------------------------------------------------------
# test_layout.py   Drawing primitives on the grid and within their rules
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from bohqa import kits
from bohqa.layout import pcell_rows
from bohqa.layout.canvas import Canvas, new_layout


def _canvas(kit_name):
    kit = kits.load(kit_name)
    layout = new_layout(kit)
    return Canvas(layout, kit, layout.create_cell("probe"))


@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
@pytest.mark.parametrize("box", ((0, 0, 1000, 502), (3, 0, 1000, 500), (0, -7, 1000, 500), (0, 0, 1001, 500)))
def test_box_off_the_grid_is_refused(kit, box):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        _canvas(kit).rect("met1", *box)


def test_box_on_the_grid_is_drawn():
    canvas = _canvas("sg13g2")
    canvas.rect("met1", -5, -10, 1000, 505)
    assert db.Region(canvas.cell.shapes(canvas.layer("met1"))).area() == 1005 * 515


@pytest.mark.parametrize("value, grid, rounded", ((310.3, 5, 315), (310.0, 5, 310), (310.3, 10, 320), (0.1, 5, 5)))
def test_rounding_up_to_the_grid(value, grid, rounded):
    assert pcell_rows._up(value, grid) == rounded


@pytest.mark.parametrize("x, y", ((0, 0), (1235, -4570)))
def test_via_pad_meets_the_least_metal1_area(x, y):
    canvas = _canvas("sg13g2")
    pcell_rows._via_pad(canvas, x, y)
    pad = db.Region(canvas.cell.shapes(canvas.layer("met1")))
    via = db.Region(canvas.cell.shapes(canvas.layer("via")))
    assert pad.area() * 1e-6 >= canvas.kit.RULES["met1_area"]
    assert (via - pad).is_empty()
    assert pad.bbox().center() == db.Point(x, y)
