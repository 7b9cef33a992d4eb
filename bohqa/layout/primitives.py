# ---------------------------------------------------------------------------
# primitives.py   Transistor rows, guard rings and vias
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from bohqa.layout.canvas import snap


@dataclass
class Gate:
    net: str
    dummy: bool = False


@dataclass
class RowPlan:
    """One row of gates on a continuous diffusion, in the row's own frame."""
    kind: str
    finger_w: int
    length: int
    gates: list
    sd: list
    levels: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.sd) != len(self.gates) + 1:
            raise ValueError("a row needs one more source or drain than gates")
        for gate in self.gates:
            if not gate.dummy and gate.net not in self.levels:
                self.levels[gate.net] = len(self.levels)


# ---------------------------------------------------------------- row geometry
def _gate_edges(canvas, plan):
    sd_end, sd_inner = canvas.rule("sd_end"), canvas.rule("sd_inner")
    edges, x = [], sd_end
    for _ in plan.gates:
        edges.append((x, x + plan.length))
        x += plan.length + sd_inner
    width = edges[-1][1] + sd_end
    return edges, width


def _contact_centres(canvas, plan, edges):
    gap = canvas.rule("sd_end") - canvas.rule("licon_diff_enc") - canvas.rule("licon") // 2
    centres = [edges[0][0] - gap]
    for (_, right), (left, _) in zip(edges, edges[1:]):
        centres.append((right + left) // 2)
    centres.append(edges[-1][1] + gap)
    return centres


def pitched(low, high, size, pitch):
    """Cuts of SIZE at PITCH, centred in [low, high]; their lower edges."""
    room = high - low
    count = max(1, (room - size) // pitch + 1)
    span = (count - 1) * pitch + size
    start = low + snap((room - span) // 2)
    return [start + index * pitch for index in range(count)]


def pad_bottom(canvas, plan, level):
    pitch = canvas.rule("poly_pad") + canvas.rule("poly_space")
    return plan.finger_w + canvas.rule("poly_pad_gap") + level * pitch


def row_extent(canvas, plan):
    """Lowest and highest y of the row's body, risers and strips aside."""
    top = pad_bottom(canvas, plan, max(len(plan.levels) - 1, 0)) + canvas.rule("poly_pad")
    npc_below_pad = canvas.rule("npc_enc") - canvas.rule("poly_licon_enc")
    bottom = -canvas.rule("poly_pad_gap") - canvas.rule("poly_pad") - npc_below_pad
    return bottom, top


def draw_row(canvas, plan, sd_bus, gate_bus):
    """Draw PLAN with its strips down to SD_BUS and risers up to GATE_BUS (net to y); return its right edge."""
    r = canvas.rule
    w, length = plan.finger_w, plan.length
    licon, mcon, via = r("licon"), r("mcon"), r("via")
    edges, width = _gate_edges(canvas, plan)
    centres = _contact_centres(canvas, plan, edges)

    # diffusion and implant
    implant = r("implant_enc")
    canvas.rect("diff", 0, 0, width, w)
    canvas.rect(canvas.kit.IMPLANT[plan.kind], -implant, -implant, width + implant, w + implant)

    # source and drain contacts
    rows = pitched(r("licon_diff_enc"), w - r("licon_diff_enc"), licon, r("licon_pitch"))
    li_bottom = min(0, rows[0] - r("li_licon_end"))
    li_top = max(w, rows[-1] + licon + r("li_licon_end"))
    cuts = pitched(li_bottom + r("met1_mcon_end"), li_top - r("met1_mcon_end"), mcon, mcon + r("mcon_space"))
    half_li, half_m1 = r("li_width") // 2, r("met1_width") // 2
    for x, net in zip(centres, plan.sd):
        for y in rows:
            canvas.rect("licon", x - licon // 2, y, x - licon // 2 + licon, y + licon)
        canvas.rect("li", x - half_li, li_bottom, x + half_li, li_top)
        for y in cuts:
            canvas.rect("mcon", x - mcon // 2, y, x - mcon // 2 + mcon, y + mcon)
        bus = sd_bus[net]
        canvas.rect("met1", x - half_m1, bus - r("met2_width") // 2, x + half_m1, li_top)
        canvas.square("via", x, bus, via)

    # gates and their contacts
    pad, gap = r("poly_pad"), r("poly_pad_gap")
    overhang = snap(max(0, pad - length) // 2)
    top_cuts = []
    for index, gate in enumerate(plan.gates):
        left, right = edges[index]
        # A gate of odd length in grid steps has its centre off the grid
        middle = snap((left + right) // 2)
        if gate.dummy:
            low = -gap - pad
            canvas.rect("poly", left, low, right, w + r("gate_ext"))
            canvas.rect("poly", left - overhang, low, right + overhang, -gap)
            cut_y = low + r("poly_licon_enc")
            canvas.rect("licon", middle - licon // 2, cut_y, middle - licon // 2 + licon, cut_y + licon)
            canvas.rect("npc", middle - licon // 2 - r("npc_enc"), cut_y - r("npc_enc"),
                        middle - licon // 2 + licon + r("npc_enc"), cut_y + licon + r("npc_enc"))
            outer = centres[0] if index == 0 else centres[-1]
            canvas.rect("li", min(outer - half_li, middle - licon // 2 - r("li_licon_end")), cut_y,
                        max(outer + half_li, middle - licon // 2 + licon + r("li_licon_end")), cut_y + licon)
            canvas.rect("li", outer - half_li, cut_y, outer + half_li, li_bottom)
            continue
        level = plan.levels[gate.net]
        bottom = pad_bottom(canvas, plan, level)
        canvas.rect("poly", left, -r("gate_ext"), right, bottom + pad)
        grouped = index > 0 and plan.gates[index - 1].net == gate.net and not plan.gates[index - 1].dummy
        pad_left = edges[index - 1][1] if grouped else left - overhang
        canvas.rect("poly", pad_left, bottom, right + overhang, bottom + pad)
        cut_y = bottom + r("poly_licon_enc")
        canvas.rect("licon", middle - licon // 2, cut_y, middle - licon // 2 + licon, cut_y + licon)
        top_cuts.append((gate.net, middle, cut_y))

    # nitride cut over the gate contacts
    if top_cuts:
        xs = [x for _, x, _ in top_cuts]
        ys = [y for _, _, y in top_cuts]
        canvas.rect("npc", min(xs) - licon // 2 - r("npc_enc"), min(ys) - r("npc_enc"),
                    max(xs) - licon // 2 + licon + r("npc_enc"), max(ys) + licon + r("npc_enc"))

    # gate bars and risers
    risers = {}
    for net, level in plan.levels.items():
        cuts_here = [(x, y) for name, x, y in top_cuts if name == net]
        y = cuts_here[0][1]
        riser = centres[-1] + r("riser_pitch") * (level + 1)
        risers[net] = riser
        first = min(x for x, _ in cuts_here)
        canvas.rect("li", first - licon // 2 - r("li_licon_end"), y, riser + mcon // 2 + r("li_licon_end"), y + licon)
        canvas.rect("mcon", riser - mcon // 2, y, riser - mcon // 2 + mcon, y + mcon)
        bus = gate_bus[net]
        canvas.rect("met1", riser - half_m1, y - r("met1_mcon_end"), riser + half_m1, bus + r("met2_width") // 2)
        canvas.square("via", riser, bus, via)

    return max([centres[-1], *risers.values()]) + half_m1


# ---------------------------------------------------------------- guard ring
def tap_ring(canvas, inner, body):
    """Tap and its implant, where the kit draws one, in a ring just outside box INNER; returns (outer, ring)."""
    tap = canvas.rule("tap_width")
    outer = inner.enlarged(tap, tap)
    ring = db.Region(outer) - db.Region(inner)
    canvas.region("tap", ring)
    implant = canvas.kit.TAP_IMPLANT[body]
    if implant:
        grow = canvas.rule("implant_enc")
        canvas.region(implant, db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))
    return outer, ring


def draw_ring(canvas, inner, body):
    """A closed tap ring just outside box INNER, for a body of KIND 'n' (p+ taps) or 'p' (n+ taps)."""
    r = canvas.rule
    tap = r("tap_width")
    outer, ring = tap_ring(canvas, inner, body)

    half_li = r("li_width") // 2
    middle = tap // 2
    li_outer = outer.enlarged(-(middle - half_li), -(middle - half_li))
    li_inner = inner.enlarged(middle - half_li, middle - half_li)
    canvas.region("li", db.Region(li_outer) - db.Region(li_inner))
    canvas.region("met1", ring)

    licon, mcon = r("licon"), r("mcon")
    sides = [
        (outer.left + middle, outer.bottom + tap, outer.left + middle, outer.top - tap),
        (outer.right - middle, outer.bottom + tap, outer.right - middle, outer.top - tap),
        (outer.left + tap, outer.bottom + middle, outer.right - tap, outer.bottom + middle),
        (outer.left + tap, outer.top - middle, outer.right - tap, outer.top - middle),
    ]
    for x1, y1, x2, y2 in sides:
        for cut, size, pitch in (("licon", licon, r("licon_pitch")), ("mcon", mcon, mcon + r("mcon_space"))):
            if x1 == x2:
                for y in pitched(y1 + 100, y2 - 100, size, pitch):
                    canvas.rect(cut, x1 - size // 2, y, x1 - size // 2 + size, y + size)
            else:
                for x in pitched(x1 + 100, x2 - 100, size, pitch):
                    canvas.rect(cut, x, y1 - size // 2, x + size, y1 - size // 2 + size)
    return outer
