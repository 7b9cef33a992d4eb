# ---------------------------------------------------------------------------
# pcell_rows.py   Transistor rows from the kit's PCells, with rings
# ---------------------------------------------------------------------------

import math

import klayout.db as db

from bohqa.errors import BohqaError
from bohqa.layout.canvas import GRID, snap
from bohqa.layout.primitives import pitched, tap_ring


def _up(value, grid=GRID):
    return math.ceil(value / grid) * grid


def _centre(box):
    """Centre of BOX on the grid, as a gate of odd length in grid steps has its own centre off it."""
    return snap(box.center().x)


# ---------------------------------------------------------------- PCell body
def _variant(canvas, plan):
    """The PCell variant of PLAN's whole row, every gate a finger of one device."""
    kit = canvas.kit
    count = len(plan.gates)
    parameters = {
        "w": f"{plan.finger_w * count / 1000:.4f}u",
        "l": f"{plan.length / 1000:.4f}u",
        "ng": str(count),
    }
    cell = canvas.layout.create_cell(kit.PCELLS[plan.kind], kit.PCELL_LIBRARY, parameters)
    if cell is None:
        raise BohqaError(f"PCell library {kit.PCELL_LIBRARY} is not loaded; run the layout step under KLayout "
                         f"with KLAYOUT_PATH set to {kit.PCELL_PATH}")
    return cell


def _boxes(canvas, cell, name):
    region = db.Region(cell.begin_shapes_rec(canvas.layer(name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


class Body:
    """Where the PCell put the diffusion, the gates and the source/drain strips."""

    def __init__(self, canvas, plan):
        cell = _variant(canvas, plan)
        self.cell = cell
        diff = db.Region(cell.begin_shapes_rec(canvas.layer("diff")))
        self.diff = diff.bbox()
        self.gates = _boxes(canvas, cell, "poly")
        self.strips = [box for box in _boxes(canvas, cell, "met1") if not (db.Region(box) & diff).is_empty()]
        if len(self.gates) != len(plan.gates) or len(self.strips) != len(plan.sd):
            raise BohqaError(f"{canvas.kit.PCELLS[plan.kind]} PCell drew {len(self.gates)} gates and "
                             f"{len(self.strips)} strips, not {len(plan.gates)} and {len(plan.sd)}")
        cuts = db.Region(cell.begin_shapes_rec(canvas.layer("cont"))) & diff
        bare = [box for box in self.strips if (cuts & db.Region(box)).is_empty()]
        if bare:
            raise BohqaError(f"{canvas.kit.PCELLS[plan.kind]} PCell drew {len(bare)} of {len(self.strips)} "
                             f"source/drain strips without contacts (finger w = {plan.finger_w / 1000:g} um)")
        self.strip_bottom = min(box.bottom for box in self.strips)
        self.strip_top = max(box.top for box in self.strips)
        self.poly_bottom = min(box.bottom for box in self.gates)
        self.poly_top = max(box.top for box in self.gates)


def _level_cut(canvas, body, level):
    """Lower edge of the gate contact of LEVEL, above the row."""
    r = canvas.rule
    first = max(body.strip_top + r("met1_space") + r("met1_cont_end"),
                body.diff.top + r("poly_cont_to_diff"))
    pitch = r("cont") + 2 * r("met1_cont_end") + r("met1_space")
    return _up(first) + level * pitch


def _dummy_cut(canvas, body):
    """Upper edge of a dummy gate's contact, below the row."""
    r = canvas.rule
    return snap(min(body.diff.bottom - r("poly_cont_to_diff"),
                    body.diff.bottom - r("poly_diff_space") - r("cont_poly_enc")))


def row_extent(canvas, plan):
    """Lowest and highest y of the row's body, risers and strips aside."""
    r = canvas.rule
    body = Body(canvas, plan)
    top = _level_cut(canvas, body, max(len(plan.levels) - 1, 0)) + r("cont") + r("cont_poly_enc")
    bottom = _dummy_cut(canvas, body) - r("cont") - r("cont_poly_enc")
    everything = body.cell.bbox()
    return min(bottom, everything.bottom), max(top, everything.top)


# ---------------------------------------------------------------- row
def _via_pad(canvas, x, y):
    """Via1 at (x, y) with a met1 pad that meets the enclosure and the least area."""
    r = canvas.rule
    via = r("via")
    side = via + 2 * r("met1_via_end")
    tall = max(side, _up(canvas.kit.RULES["met1_area"] * 1e6 / side, 10))
    canvas.rect("met1", x - side // 2, y - tall // 2, x - side // 2 + side, y - tall // 2 + tall)
    canvas.square("via", x, y, via)


def _cut(canvas, x, y):
    size = canvas.rule("cont")
    canvas.rect("cont", x - size // 2, y, x - size // 2 + size, y + size)


def _clean(canvas, cell):
    """Drop the PCell's texts and pin shapes, which Magic would read as labels and substrate cuts."""
    for index in canvas.layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            shapes.erase(shape)
    for name in canvas.kit.PCELL_DROP:
        cell.shapes(canvas.layer(name)).clear()


def draw_row(canvas, plan, sd_bus, gate_bus):
    """Draw PLAN with its strips down to SD_BUS and risers up to GATE_BUS (net to y); return its right edge."""
    r = canvas.rule
    body = Body(canvas, plan)
    instance = canvas.cell.insert(db.CellInstArray(body.cell.cell_index(), db.Trans()))
    instance.flatten()
    _clean(canvas, canvas.cell)

    cont, enc = r("cont"), r("cont_poly_enc")
    pad = cont + 2 * enc
    m1_end = r("met1_cont_end")
    half_bar = cont // 2 + m1_end

    # strips down to their buses
    centres = [_centre(box) for box in body.strips]
    for box, net in zip(body.strips, plan.sd):
        bus = sd_bus[net]
        canvas.rect("met1", box.left, bus, box.right, box.top)
        _via_pad(canvas, _centre(box), bus)

    # dummy gates tied to their outer strips below the row
    dummy_top = _dummy_cut(canvas, body)
    for index, gate in enumerate(plan.gates):
        if not gate.dummy:
            continue
        box = body.gates[index]
        middle = _centre(box)
        overhang = _up(max(0, pad - box.width()) / 2)
        canvas.rect("poly", box.left, dummy_top - cont - enc, box.right, body.poly_bottom)
        canvas.rect("poly", box.left - overhang, dummy_top - cont - enc, box.right + overhang, dummy_top + enc)
        _cut(canvas, middle, dummy_top - cont)
        sides = (body.strips[index], body.strips[index + 1])
        canvas.rect("met1", min(side.left for side in sides), dummy_top - cont - m1_end,
                    max(side.right for side in sides), dummy_top + m1_end)

    # gate pads, one level per net
    cuts = {}
    for index, gate in enumerate(plan.gates):
        if gate.dummy:
            continue
        box = body.gates[index]
        level = plan.levels[gate.net]
        cut_y = _level_cut(canvas, body, level)
        overhang = _up(max(0, pad - box.width()) / 2)
        canvas.rect("poly", box.left, body.poly_top, box.right, cut_y + cont + enc)
        grouped = index > 0 and plan.gates[index - 1].net == gate.net and not plan.gates[index - 1].dummy
        pad_left = body.gates[index - 1].right if grouped else box.left - overhang
        canvas.rect("poly", pad_left, cut_y - enc, box.right + overhang, cut_y + cont + enc)
        _cut(canvas, _centre(box), cut_y)
        cuts.setdefault(gate.net, []).append(_centre(box))

    # gate bars and risers, the highest level turning up first so that no riser crosses a bar
    half_riser = max(r("via") // 2 + r("met1_via_enc"), r("met1_width") // 2, half_bar)
    last = len(plan.levels)
    risers = {}
    for net, level in plan.levels.items():
        y = _level_cut(canvas, body, level) + cont // 2
        riser = centres[-1] + r("riser_pitch") * (last - level)
        risers[net] = riser
        first = min(cuts[net])
        canvas.rect("met1", first - cont // 2 - m1_end, y - half_bar, riser + half_riser, y + half_bar)
        canvas.rect("met1", riser - half_riser, y - half_bar, riser + half_riser, gate_bus[net])
        _via_pad(canvas, riser, gate_bus[net])

    return max([body.diff.right, *[x + half_riser for x in risers.values()]])


# ---------------------------------------------------------------- guard ring
def draw_ring(canvas, inner, body):
    """A closed tap ring just outside box INNER, for a body of KIND 'n' (p+ taps) or 'p' (n+ taps in the well)."""
    r = canvas.rule
    tap = r("tap_width")
    outer, ring = tap_ring(canvas, inner, body)
    canvas.region("met1", ring)

    cont, pitch = r("cont"), r("cont_pitch")
    middle = tap // 2
    margin = tap
    for x in (outer.left + middle, outer.right - middle):
        for y in pitched(outer.bottom + margin, outer.top - margin, cont, pitch):
            canvas.rect("cont", x - cont // 2, y, x - cont // 2 + cont, y + cont)
    for y in (outer.bottom + middle, outer.top - middle):
        for x in pitched(outer.left + margin, outer.right - margin, cont, pitch):
            canvas.rect("cont", x, y - cont // 2, x + cont, y - cont // 2 + cont)
    return outer
