# ---------------------------------------------------------------------------
# test_structure.py   Structure check on clean and damaged pair cells
# ---------------------------------------------------------------------------

import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bohqa import kits
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from bohqa.layout import structure

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
CELLS = ("qa_pair_s1", "qa_pair_s2")
BOTH = [(kit, cell) for kit in KITS for cell in CELLS]
SIZES = [(kit, cell) for kit in KITS
         for cell in json.loads((ROOT / "tests" / "cases" / f"sizes_{kit}.json").read_text())["cells"]]


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Both pair cells of every kit, drawn once by the layout command."""
    folders = {}
    for kit in KITS:
        folder = tmp_path_factory.mktemp(kit)
        for name in (f"qa_pair_{kit}", f"sizes_{kit}"):
            status = main(["layout", "--kit", kit, "--params", str(ROOT / "tests" / "cases" / f"{name}.json"),
                           "--out", str(folder)])
            assert status == 0
        folders[kit] = folder
    return folders


class Copy:
    """A flattened pair cell that a test can damage and write out."""

    def __init__(self, built, kit, cell):
        self.kit = kits.load(kit)
        self.path = built[kit] / f"{cell}.gds"
        self.layout = db.Layout()
        self.layout.read(str(self.path))
        self.top = self.layout.top_cell()
        self.top.flatten(-1, True)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*self.kit.LAYERS[name]))

    def region(self, name):
        return db.Region(self.shapes(name)).merged()

    def rows(self):
        poly = self.region("poly")
        boxes = [polygon.bbox() for polygon in self.region("diff").each()
                 if not polygon.holes() and not (db.Region(polygon) & poly).is_empty()]
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def gates(self, row):
        diff = self.region("diff") & db.Region(row)
        gates = [polygon.bbox() for polygon in (self.region("poly") & diff).each()]
        lefts = {box.left for box in gates}
        bottoms = {box.bottom for box in gates}
        return sorted(gates, key=lambda box: box.bottom if len(bottoms) > len(lefts) else box.left)

    def rings(self):
        return [polygon for polygon in self.region("tap").each() if polygon.holes()]

    def cut(self, names, area):
        for name in names:
            shapes = self.shapes(name)
            remainder = db.Region(shapes) - area
            shapes.clear()
            shapes.insert(remainder)

    def remove_gate(self, gate):
        self.cut(("poly",), db.Region(gate))

    def move_gate(self, gate, step):
        self.remove_gate(gate)
        self.shapes("poly").insert(gate.moved(step, 0))

    def write(self, path):
        self.layout.write(str(path))
        return path


def row_name(kit, box):
    centre = box.center()
    dbu = kits.load(kit).DBU
    return f"row at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def assert_both_rows(copy, ring, words, path):
    """Both rows inside box RING, and nothing else, are reported with WORDS."""
    rows = [row for row in copy.rows() if row.inside(ring)]
    assert len(rows) == 2
    problems = structure.check(copy.kit, copy.write(path))
    assert sorted(problems) == sorted(f"{row_name(copy.kit.NAME, row)} {words}" for row in rows)


def bohqa(*arguments):
    return subprocess.run([sys.executable, "-m", "bohqa", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------- clean cells
@pytest.mark.parametrize("kit, cell", BOTH + SIZES)
def test_clean_cell_passes(built, kit, cell, tmp_path):
    copy = Copy(built, kit, cell)
    flat = copy.write(tmp_path / "flat.gds")
    assert structure.check(copy.kit, copy.path) == []
    assert structure.check(copy.kit, flat) == []


def test_row_of_wide_fingers_is_read_along_its_gates(built, tmp_path):
    copy = Copy(built, "sky130", "qa_size_tall_tail")
    tall = [row for row in copy.rows() if row.height() > row.width()]
    assert len(tall) == 1
    assert structure.check(copy.kit, copy.path) == []

    copy.remove_gate(copy.gates(tall[0])[-1])
    problems = structure.check(copy.kit, copy.write(tmp_path / "tall_dummy.gds"))
    assert problems == [f"{row_name('sky130', tall[0])} has no dummy at its right end"]


@pytest.mark.parametrize("kit", KITS)
def test_cell_without_transistors_is_reported(kit, tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*kits.load(kit).LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    assert structure.check(kits.load(kit), tmp_path / "empty.gds") == ["no transistor found"]


# ---------------------------------------------------------------- damaged cells
@pytest.mark.parametrize("kit, cell", BOTH)
@pytest.mark.parametrize("end, index", (("left", 0), ("right", 2)))
def test_missing_end_dummy_is_reported(built, kit, cell, end, index, tmp_path):
    copy = Copy(built, kit, cell)
    row = copy.rows()[index]
    gates = copy.gates(row)
    copy.remove_gate(gates[0] if end == "left" else gates[-1])

    problems = structure.check(copy.kit, copy.write(tmp_path / "dummy.gds"))
    assert problems == [f"{row_name(kit, row)} has no dummy at its {end} end"]


@pytest.mark.parametrize("kit, cell", BOTH)
def test_rows_are_read_along_their_length(built, kit, cell, tmp_path):
    copy = Copy(built, kit, cell)
    copy.top.transform(db.Trans(db.Trans.R90))
    assert structure.check(copy.kit, copy.write(tmp_path / "turned.gds")) == []

    row = copy.rows()[0]
    copy.remove_gate(copy.gates(row)[-1])
    problems = structure.check(copy.kit, copy.write(tmp_path / "turned_dummy.gds"))
    assert problems == [f"{row_name(kit, row)} has no dummy at its top end"]


@pytest.mark.parametrize("kit, cell", BOTH)
def test_gap_in_ring_is_reported_as_open(built, kit, cell, tmp_path):
    copy = Copy(built, kit, cell)
    ring = copy.rings()[0].bbox()
    middle = ring.center().y
    width = round(copy.kit.RULES["tap_width"] * 1000)
    gap = db.Box(ring.left - 100, middle - 500, ring.left + width + 100, middle + 500)
    tap, _, upper = copy.kit.TAP_CONTACT
    copy.cut({tap, upper, "met1"}, db.Region(gap))

    assert_both_rows(copy, ring, "has an open guard ring", tmp_path / "gap.gds")


@pytest.mark.parametrize("kit, cell", BOTH)
def test_removed_ring_is_reported(built, kit, cell, tmp_path):
    copy = Copy(built, kit, cell)
    ring = copy.rings()[-1]
    copy.cut(("tap",), db.Region(ring))

    assert_both_rows(copy, ring.bbox(), "has no guard ring", tmp_path / "ring.gds")


@pytest.mark.parametrize("kit, cell", BOTH)
def test_pair_losing_one_a_and_one_b_finger_on_one_side_is_off_centroid(built, kit, cell, tmp_path):
    copy = Copy(built, kit, cell)
    row = max(copy.rows(), key=lambda box: len(copy.gates(box)))
    gates = copy.gates(row)
    assert len(gates) == 10

    # dummy A A B B B B A A dummy, second A and first B dropped
    for gate in (gates[2], gates[3]):
        copy.remove_gate(gate)

    problems = structure.check(copy.kit, copy.write(tmp_path / "centroid.gds"))
    assert len(problems) == 1
    assert problems[0].startswith(f"{row_name(kit, row)} is not common-centroid")


@pytest.mark.parametrize("kit, cell", BOTH)
@pytest.mark.parametrize("finger", (1, 3, 7))
def test_one_finger_moved_one_grid_step_is_off_centroid(built, kit, cell, finger, tmp_path):
    copy = Copy(built, kit, cell)
    row = max(copy.rows(), key=lambda box: len(copy.gates(box)))

    # 5 nm on one of four fingers moves that device's centroid by 1.25 nm, just past 1 nm
    copy.move_gate(copy.gates(row)[finger], 5)

    problems = structure.check(copy.kit, copy.write(tmp_path / "moved.gds"))
    assert len(problems) == 1
    assert problems[0].startswith(f"{row_name(kit, row)} is not common-centroid")


def _ring_of(copy, kind):
    """The ring around the rows of KIND, told by the well it sits in."""
    wells = db.Region()
    for name in filter(None, copy.kit.WELL.values()):
        wells += copy.region(name)
    own = copy.kit.WELL[kind]
    for ring in copy.rings():
        inside = (db.Region(ring) - copy.region(own)).is_empty() if own else (db.Region(ring) & wells).is_empty()
        if inside:
            return ring
    raise AssertionError(f"no ring for {kind} rows")


@pytest.mark.parametrize("kit, cell", BOTH)
@pytest.mark.parametrize("kind", ("n", "p"))
def test_ring_of_wrong_type_is_reported(built, kit, cell, kind, tmp_path):
    copy = Copy(built, kit, cell)
    right = copy.kit.TAP_IMPLANT[kind]
    wrong = copy.kit.IMPLANT[kind]
    ring = _ring_of(copy, kind)
    if right:
        copy.cut((right,), db.Region(ring).sized(round(copy.kit.RULES["implant_enc"] * 1000)))
        words = f"not under {right}"
    if wrong:
        copy.shapes(wrong).insert(db.Region(ring))
        words = words if right else f"under {wrong}"

    assert_both_rows(copy, ring.bbox(), f"has a guard ring of the wrong type ({words})", tmp_path / "type.gds")


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("kit", KITS)
def test_missing_file_is_refused(kit, tmp_path):
    with pytest.raises(BohqaError, match="does not exist"):
        structure.check(kits.load(kit), tmp_path / "absent.gds")


@pytest.mark.parametrize("content", (random.Random(130).randbytes(4096), b"a text file, not a layout\n"))
def test_unreadable_file_is_refused(content, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    for kit in KITS:
        with pytest.raises(BohqaError, match="cannot be read"):
            structure.check(kits.load(kit), path)


@pytest.mark.parametrize("names, message", (((), "no top cell"), (("one", "two"), "2 top cells")))
def test_top_cell_count_is_refused(names, message, tmp_path):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(tmp_path / "tops.gds"))
    for kit in KITS:
        with pytest.raises(BohqaError, match=message):
            structure.check(kits.load(kit), tmp_path / "tops.gds")


# ---------------------------------------------------------------- command line
@pytest.mark.parametrize("kit", KITS)
def test_command_line(built, kit, tmp_path):
    clean = built[kit] / "qa_pair_s1.gds"
    copy = Copy(built, kit, "qa_pair_s1")
    copy.remove_gate(copy.gates(copy.rows()[0])[0])
    broken = copy.write(tmp_path / "broken.gds")

    passed = bohqa("check-structure", "--kit", kit, str(clean))
    assert passed.returncode == 0, passed.stderr
    assert "PASS" in passed.stdout

    failed = bohqa("check-structure", "--kit", kit, str(broken))
    assert failed.returncode != 0
    assert "no dummy at its left end" in failed.stdout

    refused = bohqa("check-structure", "--kit", "nokit", str(clean))
    assert refused.returncode != 0
    assert "nokit" in refused.stderr
