# ---------------------------------------------------------------------------
# test_structure.py   Structure check on clean and damaged pair cells
# ---------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bohqa import kits, params
from bohqa.errors import BohqaError
from bohqa.layout import pair, structure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qa_pair_sky130.json"
CELLS = ("qa_pair_s1", "qa_pair_s2")
KIT = kits.load("sky130")


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def design():
    return params.load(CASES)


class Copy:
    """A flattened pair cell that a test can damage and write out."""

    def __init__(self, design, cell):
        self.layout, self.top = pair.build(design, cell)
        self.top.flatten(-1, True)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*KIT.LAYERS[name]))

    def rows(self):
        boxes = sorted((shape.bbox() for shape in self.shapes("diff").each()), key=lambda box: (box.bottom, box.left))
        return [box for box in boxes if self.gates(box)]

    def gates(self, row):
        vertical = row.height() > row.width()
        return sorted(self.shapes("poly").each_overlapping(row),
                      key=lambda shape: shape.bbox().bottom if vertical else shape.bbox().left)

    def rings(self):
        return [polygon for polygon in db.Region(self.shapes("tap")).merged().each() if polygon.holes()]

    def cut(self, names, area):
        for name in names:
            shapes = self.shapes(name)
            remainder = db.Region(shapes) - area
            shapes.clear()
            shapes.insert(remainder)

    def write(self, path):
        self.layout.write(str(path))
        return path


def row_name(box):
    centre = box.center()
    return f"row at ({centre.x * KIT.DBU:.3f}, {centre.y * KIT.DBU:.3f}) um"


def assert_both_rows(copy, ring, words, path):
    """Both rows inside box RING, and nothing else, are reported with WORDS."""
    rows = [row for row in copy.rows() if row.inside(ring)]
    assert len(rows) == 2
    problems = structure.check(KIT, copy.write(path))
    assert sorted(problems) == sorted(f"{row_name(row)} {words}" for row in rows)


def bohqa(*arguments):
    return subprocess.run([sys.executable, "-m", "bohqa", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------- clean cells
@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes(design, cell, tmp_path):
    written = pair.write(design, cell, tmp_path / f"{cell}.gds")
    flat = Copy(design, cell).write(tmp_path / "flat.gds")
    assert structure.check(KIT, written) == []
    assert structure.check(KIT, flat) == []


def test_cell_without_transistors_is_reported(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*KIT.LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    assert structure.check(KIT, tmp_path / "empty.gds") == ["no transistor found"]


# ---------------------------------------------------------------- damaged cells
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("end, index", (("left", 0), ("right", 2)))
def test_missing_end_dummy_is_reported(design, cell, end, index, tmp_path):
    copy = Copy(design, cell)
    row = copy.rows()[index]
    gates = copy.gates(row)
    copy.shapes("poly").erase(gates[0] if end == "left" else gates[-1])

    problems = structure.check(KIT, copy.write(tmp_path / "dummy.gds"))
    assert problems == [f"{row_name(row)} has no dummy at its {end} end"]


@pytest.mark.parametrize("cell", CELLS)
def test_rows_are_read_along_their_length(design, cell, tmp_path):
    copy = Copy(design, cell)
    copy.top.transform(db.Trans(db.Trans.R90))
    assert structure.check(KIT, copy.write(tmp_path / "turned.gds")) == []

    row = copy.rows()[0]
    copy.shapes("poly").erase(copy.gates(row)[-1])
    problems = structure.check(KIT, copy.write(tmp_path / "turned_dummy.gds"))
    assert problems == [f"{row_name(row)} has no dummy at its top end"]


@pytest.mark.parametrize("cell", CELLS)
def test_gap_in_ring_is_reported_as_open(design, cell, tmp_path):
    copy = Copy(design, cell)
    ring = copy.rings()[0].bbox()
    middle = ring.center().y
    width = round(KIT.RULES["tap_width"] * 1000)
    gap = db.Box(ring.left - 100, middle - 500, ring.left + width + 100, middle + 500)
    copy.cut(("tap", "li", "met1"), db.Region(gap))

    assert_both_rows(copy, ring, "has an open guard ring", tmp_path / "gap.gds")


@pytest.mark.parametrize("cell", CELLS)
def test_removed_ring_is_reported(design, cell, tmp_path):
    copy = Copy(design, cell)
    ring = copy.rings()[-1]
    remainder = db.Region(copy.shapes("tap")) - db.Region(ring)
    copy.shapes("tap").clear()
    copy.shapes("tap").insert(remainder)

    assert_both_rows(copy, ring.bbox(), "has no guard ring", tmp_path / "ring.gds")


@pytest.mark.parametrize("cell", CELLS)
def test_pair_losing_one_a_and_one_b_finger_on_one_side_is_off_centroid(design, cell, tmp_path):
    copy = Copy(design, cell)
    row = max(copy.rows(), key=lambda box: len(copy.gates(box)))
    gates = copy.gates(row)
    assert len(gates) == 10

    # dummy A A B B B B A A dummy, second A and first B dropped
    for gate in (gates[2], gates[3]):
        copy.shapes("poly").erase(gate)

    problems = structure.check(KIT, copy.write(tmp_path / "centroid.gds"))
    assert len(problems) == 1
    assert problems[0].startswith(f"{row_name(row)} is not common-centroid")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("finger", (1, 3, 7))
def test_one_finger_moved_one_grid_step_is_off_centroid(design, cell, finger, tmp_path):
    copy = Copy(design, cell)
    row = max(copy.rows(), key=lambda box: len(copy.gates(box)))
    gate = copy.gates(row)[finger]

    # 5 nm on one of four fingers moves that device's centroid by 1.25 nm, just past 1 nm
    copy.shapes("poly").transform(gate, db.Trans(5, 0))

    problems = structure.check(KIT, copy.write(tmp_path / "moved.gds"))
    assert len(problems) == 1
    assert problems[0].startswith(f"{row_name(row)} is not common-centroid")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kind", ("n", "p"))
def test_ring_of_wrong_type_is_reported(design, cell, kind, tmp_path):
    copy = Copy(design, cell)
    right = KIT.TAP_IMPLANT[kind]
    wrong = KIT.IMPLANT[kind]
    implant = db.Region(copy.shapes(right))
    ring = next(ring for ring in copy.rings() if (db.Region(ring) - implant).is_empty())
    copy.cut((right,), db.Region(ring).sized(round(KIT.RULES["implant_enc"] * 1000)))
    copy.shapes(wrong).insert(db.Region(ring))

    assert_both_rows(copy, ring.bbox(), f"has a guard ring of the wrong type (not under {right})", tmp_path / "type.gds")


# ---------------------------------------------------------------- bad input
def test_missing_file_is_refused(tmp_path):
    with pytest.raises(BohqaError, match="does not exist"):
        structure.check(KIT, tmp_path / "absent.gds")


@pytest.mark.parametrize("content", (random.Random(130).randbytes(4096), b"a text file, not a layout\n"))
def test_unreadable_file_is_refused(content, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(BohqaError, match="cannot be read"):
        structure.check(KIT, path)


@pytest.mark.parametrize("names, message", (((), "no top cell"), (("one", "two"), "2 top cells")))
def test_top_cell_count_is_refused(names, message, tmp_path):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(tmp_path / "tops.gds"))
    with pytest.raises(BohqaError, match=message):
        structure.check(KIT, tmp_path / "tops.gds")


# ---------------------------------------------------------------- command line
def test_command_line(design, tmp_path):
    clean = pair.write(design, "qa_pair_s1", tmp_path / "clean.gds")
    copy = Copy(design, "qa_pair_s1")
    copy.shapes("poly").erase(copy.gates(copy.rows()[0])[0])
    broken = copy.write(tmp_path / "broken.gds")

    passed = bohqa("check-structure", "--kit", "sky130", str(clean))
    assert passed.returncode == 0, passed.stderr
    assert "PASS" in passed.stdout

    failed = bohqa("check-structure", "--kit", "sky130", str(broken))
    assert failed.returncode != 0
    assert "no dummy at its left end" in failed.stdout

    refused = bohqa("check-structure", "--kit", "nokit", str(clean))
    assert refused.returncode != 0
    assert "nokit" in refused.stderr
