# ---------------------------------------------------------------------------
# pair.py   Complementary tailed pair, common-centroid layout
# ---------------------------------------------------------------------------

import klayout.db as db

from bohqa.layout import pcell_rows, primitives
from bohqa.layout.canvas import Canvas, new_layout
from bohqa.layout.primitives import Gate, RowPlan
from bohqa.output import atomic

BUS_GAP = 320
ROW_GAP = 300
LABEL_ROOM = 1000
PORT_BUSES = {"gnp", "gnn", "gpp", "gpn", "outp", "outn", "vbn", "vbp", "vdd", "vss"}


def row_drawer(kit):
    """Own primitives, or the kit's PCells where the kit has them."""
    return pcell_rows if getattr(kit, "PCELL_LIBRARY", None) else primitives


# ---------------------------------------------------------------- row plans
def pair_row(device, kind, source, sides):
    """ABBA row with a dummy at each end; SIDES maps 'A' and 'B' to (gate, drain)."""
    pattern = "ABBA" * (device.units // 2)
    gates, sd = [], [source]
    for letter in pattern:
        gate, drain = sides[letter]
        for finger in range(device.fingers):
            gates.append(Gate(gate))
            sd.append(drain if finger % 2 == 0 else source)
    return _with_dummies(device, kind, source, gates, sd)


def tail_row(device, kind, gate, drain, source):
    gates, sd = [], [source]
    for finger in range(device.fingers * device.units):
        gates.append(Gate(gate))
        sd.append(drain if finger % 2 == 0 else source)
    return _with_dummies(device, kind, source, gates, sd)


def _with_dummies(device, kind, source, gates, sd):
    gates = [Gate(source, dummy=True), *gates, Gate(source, dummy=True)]
    sd = [source, *sd, source]
    return RowPlan(kind, round(device.finger_w * 1000), round(device.l * 1000), gates, sd)


# ---------------------------------------------------------------- stacking
class Stack:
    """Places bus groups and rows from the top of a cell downwards."""

    def __init__(self, canvas, drawer):
        self.canvas = canvas
        self.drawer = drawer
        self.cursor = 0
        self.rows = []

    def bus_group(self, nets):
        tracks = []
        for net in nets:
            self.cursor -= BUS_GAP + self.canvas.rule("met2_width") // 2
            tracks.append((net, self.cursor))
            self.cursor -= self.canvas.rule("met2_width") // 2
        self.cursor -= BUS_GAP
        return tracks

    def row(self, plan, mirrored):
        bottom, top = self.drawer.row_extent(self.canvas, plan)
        if mirrored:
            origin = self.cursor - ROW_GAP + bottom
            self.cursor = origin - top
        else:
            origin = self.cursor - ROW_GAP - top
            self.cursor = origin + bottom
        self.rows.append((plan, origin, mirrored))
        return len(self.rows) - 1


def _local(y, origin, mirrored):
    return origin - y if mirrored else y - origin


def _nearest(tracks, net, upward):
    # Two rows share a bus group from either side. Each stops at its nearest
    # track, because strips of the two rows that overlap in height meet side
    # by side wherever their pitches bring them close.
    ys = [y for name, y in tracks if name == net]
    return min(ys) if upward else max(ys)


# ---------------------------------------------------------------- pair cell
def build(design, cell_name):
    kit = design.kit
    cell = design.cells[cell_name]
    layout = new_layout(kit)
    top = layout.create_cell(cell_name)
    canvas = Canvas(layout, kit, top)
    devices = cell.devices
    rows = row_drawer(kit)

    plans = {
        "tail_p": tail_row(devices["tail_p"], "p", "vbp", "tailp", "vdd"),
        "pair_p": pair_row(devices["pair_p"], "p", "tailp", {"A": ("gpp", "outn"), "B": ("gpn", "outp")}),
        "pair_n": pair_row(devices["pair_n"], "n", "tailn", {"A": ("gnp", "outn"), "B": ("gnn", "outp")}),
        "tail_n": tail_row(devices["tail_n"], "n", "vbn", "tailn", "vss"),
    }

    # vertical order, with the side of each row that its strips reach
    stack = Stack(canvas, rows)
    p_top = stack.bus_group(["vbp"])
    stack.row(plans["tail_p"], mirrored=False)
    p_shared = stack.bus_group(["vdd", "tailp", "tailp", "outn", "outp"])
    stack.row(plans["pair_p"], mirrored=True)
    p_gates = stack.bus_group(["gpp", "gpn"])
    stack.cursor -= canvas.rule("well_gap") + 2 * canvas.rule("ring_to_device")
    n_gates = stack.bus_group(["gnp", "gnn"])
    stack.row(plans["pair_n"], mirrored=False)
    n_shared = stack.bus_group(["outn", "outp", "tailn", "tailn", "vss"])
    stack.row(plans["tail_n"], mirrored=True)
    n_bottom = stack.bus_group(["vbn"])

    wiring = {
        "tail_p": (p_shared, p_top),
        "pair_p": (p_shared, p_gates),
        "pair_n": (n_shared, n_gates),
        "tail_n": (n_shared, n_bottom),
    }

    # rows, each a subcell drawn in its own frame
    right = 0
    row_boxes = {}
    for (plan, origin, mirrored), (role, (sd_tracks, gate_tracks)) in zip(stack.rows, wiring.items()):
        sub = layout.create_cell(f"{cell_name}_{role}")
        sub_canvas = Canvas(layout, kit, sub)
        sd_bus = {net: _local(_nearest(sd_tracks, net, upward=mirrored), origin, mirrored) for net in set(plan.sd)}
        gate_bus = {net: _local(_nearest(gate_tracks, net, upward=not mirrored), origin, mirrored) for net in plan.levels}
        row_right = rows.draw_row(sub_canvas, plan, sd_bus, gate_bus)
        transform = db.Trans(0, mirrored, 0, origin)
        top.insert(db.CellInstArray(sub.cell_index(), transform))
        right = max(right, row_right)
        row_boxes[role] = sub.bbox().transformed(transform)

    # guard rings, one per body
    space = canvas.rule("ring_to_device")
    rings = {}
    for body, roles, groups in (("p", ("tail_p", "pair_p"), (p_top, p_gates)),
                                ("n", ("pair_n", "tail_n"), (n_gates, n_bottom))):
        box = row_boxes[roles[0]] + row_boxes[roles[1]]
        high = max(y for _, y in groups[0]) + canvas.rule("met2_width") // 2
        low = min(y for _, y in groups[1]) - canvas.rule("met2_width") // 2
        inner = db.Box(box.left - space, low - space, box.right + space, high + space)
        rings[body] = rows.draw_ring(canvas, inner, body)
    nwell = rings["p"].enlarged(canvas.rule("nwell_enc_tap"), canvas.rule("nwell_enc_tap"))
    canvas.rect("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    # buses, ports out to the left edge
    left_edge = min(ring.left for ring in rings.values()) - LABEL_ROOM
    strap_x = {"outn": max(ring.right for ring in rings.values()) + 600}
    strap_x["outp"] = strap_x["outn"] + 700
    half = canvas.rule("met2_width") // 2
    for body, groups in (("p", (p_top, p_shared, p_gates)), ("n", (n_gates, n_shared, n_bottom))):
        ring = rings[body]
        for tracks in groups:
            for net, y in tracks:
                start = left_edge if net in PORT_BUSES else ring.left + canvas.rule("tap_width") + 200
                end = strap_x[net] + 300 if net in strap_x else right + 200
                canvas.rect("met2", start, y - half, end, y + half)
            shared = [y for net, y in tracks if net.startswith("tail")]
            if shared:
                canvas.rect("met2", ring.left + canvas.rule("tap_width") + 200, min(shared) - half, right + 200, max(shared) + half)
        supply = "vdd" if body == "p" else "vss"
        for tracks in groups:
            for net, y in tracks:
                if net == supply:
                    canvas.square("via", ring.left + canvas.rule("tap_width") // 2, y, canvas.rule("via"))

    # output straps between the two bodies
    via2, m3 = canvas.rule("via2"), canvas.rule("met3_width")
    for net, x in strap_x.items():
        ys = [_nearest(group, net, True) for group in (p_shared, n_shared)]
        low, high = min(ys), max(ys)
        reach = via2 // 2 + canvas.rule("met3_via2_enc")
        canvas.rect("met3", x - m3 // 2, low - reach, x + m3 // 2, high + reach)
        for y in ys:
            canvas.square("via2", x, y, via2)

    # port labels
    for groups in ((p_top, p_gates), (n_gates, n_shared, n_bottom), (p_shared,)):
        for tracks in groups:
            for net, y in tracks:
                if net in PORT_BUSES and not (groups == (p_shared,) and net in strap_x):
                    canvas.label("met2_label", net, left_edge + 200, y)

    # PCell variants were flattened into the rows, so their own cells go
    for other in layout.top_cells():
        if other.cell_index() != top.cell_index():
            layout.delete_cell(other.cell_index())
    return layout, top


def write(design, cell_name, path):
    layout, _ = build(design, cell_name)
    with atomic(path) as temporary:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(temporary), options)
    return path
