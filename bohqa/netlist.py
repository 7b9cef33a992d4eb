# ---------------------------------------------------------------------------
# netlist.py   Plain SPICE netlists of the drawn cells
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from bohqa import tables
from bohqa.errors import BohqaError
from bohqa.output import atomic
from bohqa.params import Device, PairCell
from bohqa.tables import passive

PAIR_PORTS = ("gnp", "gnn", "gpp", "gpn", "outp", "outn", "vbn", "vbp", "vdd", "vss")

# Side a takes gnp and gpp and drives outn; side b takes gnn and gpn and drives outp
PAIR_DEVICES = (
    ("MNA", "pair_n", ("outn", "gnp", "tailn", "vss")),
    ("MNB", "pair_n", ("outp", "gnn", "tailn", "vss")),
    ("MPA", "pair_p", ("outn", "gpp", "tailp", "vdd")),
    ("MPB", "pair_p", ("outp", "gpn", "tailp", "vdd")),
    ("MNT", "tail_n", ("tailn", "vbn", "vss", "vss")),
    ("MPT", "tail_p", ("tailp", "vbp", "vdd", "vdd")),
)

CELL   = "qavga_path"
STAGES = ("qavga_stage1", "qavga_stage2")


# ---------------------------------------------------------------- pair
def _um(value):
    return f"{value:.4g}"


def device_line(kit, name, nets, kind, w, l, fingers=1):
    """One MOS instance, w being the total width of all its fingers in um."""
    w_key, l_key = kit.SIZE_KEYS
    unit = kit.SIZE_UNIT
    return (f"X{name} {' '.join(nets)} {kit.DEVICES[kind]} "
            f"{w_key}={_um(w)}{unit} {l_key}={_um(l)}{unit} {kit.FINGER_KEY}={fingers} m=1")


def pair_subckt(kit, cell):
    lines = [f".subckt {cell.name} {' '.join(PAIR_PORTS)}"]
    for name, role, nets in PAIR_DEVICES:
        device = cell.devices[role]
        fingers = device.units * device.fingers
        lines.append(device_line(kit, name, nets, device.kind, device.finger_w * fingers, device.l, fingers))
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write_pair(design, cell_name, path):
    cell = design.cells[cell_name]
    text = (f"* {cell_name} complementary tailed pair, {design.kit.NAME}\n"
            f"* written by bohqa.netlist from the cell parameters\n\n"
            + pair_subckt(design.kit, cell))
    with atomic(path) as temporary:
        temporary.write_text(text)
    return path


# ---------------------------------------------------------------- bodies
@dataclass(frozen=True)
class Body:
    kind: str
    w: float
    l: float


def passive_table(kit, tables_root=None):
    """The tt passive table of KIT, from which every body is drawn."""
    root = Path(tables_root) if tables_root is not None else tables.ROOT / "build" / kit.NAME / "tables"
    return tables.read_table(root / "tt" / "passive.csv", passive.COLUMNS, numbers=())


def _row(table, kind, width=None):
    rows = table[table["device"] == kind]
    if width is not None:
        rows = rows[numpy.isclose(rows["w"], width)]
    if len(rows) != 1:
        raise BohqaError(f"the passive table holds {len(rows)} rows of {kind}"
                         f"{'' if width is None else f' at w = {width:g} um'}, not one")
    return rows.iloc[0]


def resistor_body(table, kind, width, value):
    """Body of VALUE ohm at WIDTH um from the tt sheet and end resistance."""
    row = _row(table, kind, width)
    length = width * (value - row["end"]) / row["sheet"]
    if not length > 0:
        raise BohqaError(f"{value:g} ohm in {kind} at w = {width:g} um is below the {row['end']:.4g} ohm of its ends")
    return Body(kind, width, float(length))


def body_capacitance(table, body):
    """Capacitance of a resistor body to its substrate, half of it at each end."""
    row = _row(table, body.kind, body.w)
    return float(row["cap_area"] * body.w * body.l + row["cap_end"])


def capacitor_body(table, kind, value):
    """Square plate of VALUE farad from the tt area and perimeter terms."""
    row = _row(table, kind)
    area, perimeter = row["cap_area"], row["cap_perimeter"]
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * value)) / (2 * area)
    return Body(kind, float(side), float(side))


def bodies(kit, sizing, tables_root=None):
    """Every resistor and capacitor body of the path, by role, drawn at tt."""
    table = passive_table(kit, tables_root)

    # Bias resistors are drawn at the kit's narrowest width, because the body
    # capacitance of a fixed value grows with the square of the width and
    # loads the coupled gate. Loads are drawn at the widest, where the ends
    # are a small part of a few hundred ohms.
    bias = min(kit.RESISTOR_WIDTHS)
    load = max(kit.RESISTOR_WIDTHS)
    found = {"r_b":     resistor_body(table, sizing.bias_resistor, bias, sizing.r_b),
             "r_bi":    resistor_body(table, sizing.bias_resistor, bias, sizing.r_bi),
             "r_out":   resistor_body(table, sizing.load_resistor, load, sizing.r_out / 2),
             "c_in":    capacitor_body(table, sizing.capacitor, sizing.c_in),
             "c_inter": capacitor_body(table, sizing.capacitor, sizing.c_inter)}
    for index, value in zip(slice_indices(sizing.n), sizing.r_int):
        found[f"r_int_{tag(index)}"] = resistor_body(table, sizing.load_resistor, load, value / 2)
    for key, value in (("reserve_output", sizing.reserve_output), ("reserve_middle", sizing.reserve_middle)):
        if value > 0:
            found[key] = capacitor_body(table, sizing.capacitor, value)
    return found



# ---------------------------------------------------------------- path
def slice_indices(n):
    half = (n - 1) // 2
    return range(-half, half + 1)


def tag(index):
    return f"m{-index}" if index < 0 else f"p{index}"


def ports(n):
    taps = [f"t{kind}_{tag(index)}" for kind in ("n", "p") for index in slice_indices(n)]
    return ["inp", "inn", "outp", "outn", "vcm", *taps, "vg2n", "vg2p", "vbn1", "vbp1", "vbn2", "vbp2", "vdd", "vss"]


def stage_cell(kit, stage, name):
    """The unit slice of the tables widened MULTIPLIER times, in as many fingers as keep each near the unit's."""
    # The slice tables import this module for their device lines, so they are imported here, not at the top
    from bohqa.tables import slice as slices

    unit = slices.unit_slice(kit, stage.density)
    fingers = max(1, round(stage.multiplier))
    return PairCell(name, {role: Device(device.kind, device.w * stage.multiplier, device.l, device.units,
                                        device.fingers * fingers)
                           for role, device in unit.devices.items()})


def gates(n):
    """Every AC-coupled gate of the path: net, ladder or level it is biased from, and stage."""
    found = []
    for index in slice_indices(n):
        for kind in ("n", "p"):
            found += [(f"g1{kind}a_{tag(index)}", f"t{kind}_{tag(index)}", 1),
                      (f"g1{kind}b_{tag(index)}", f"t{kind}_{tag(-index)}", 1)]
        for kind in ("n", "p"):
            found += [(f"g2{kind}{side}_{tag(index)}", f"vg2{kind}", 2) for side in ("a", "b")]
    return found


def stage_subckts(kit, sizing):
    """Both stage cells of the path, each a pair subcircuit."""
    cells = [stage_cell(kit, stage, name) for stage, name in zip((sizing.stage1, sizing.stage2), STAGES)]
    return [pair_subckt(kit, cell).rstrip() for cell in cells]


def _resistor(kit, name, nets, body):
    return kit.resistor_line(name, (*nets, "vss"), body.kind, body.w, body.l)


def _capacitor(kit, name, top, bottom, body):
    return kit.capacitor_line(name, (top, bottom), body.kind, body.w, body.l)


# Each coupling capacitor has its top plate on the gate and its bottom plate
# on the driving node, which carries the larger plate parasitic
def input_coupling(kit, index, drawn):
    """Coupling capacitor and bias resistor of each first-stage gate of slice INDEX."""
    name = tag(index)
    lines = []
    for kind in ("n", "p"):
        for side, pin, source in (("a", "inp", tag(index)), ("b", "inn", tag(-index))):
            gate = f"g1{kind}{side}_{name}"
            lines += [_capacitor(kit, f"cc1{kind}{side}_{name}", gate, pin, drawn["c_in"]),
                      _resistor(kit, f"rb1{kind}{side}_{name}", (f"t{kind}_{source}", gate), drawn["r_b"])]
    return lines


def first_stage(kit, index, drawn, reserve=True):
    """First stage of slice INDEX with its R_int load and reserve capacitors."""
    name = tag(index)
    lines = [f"Xs1_{name} g1na_{name} g1nb_{name} g1pa_{name} g1pb_{name} midp_{name} midn_{name} vbn1 vbp1 "
             f"vdd vss {STAGES[0]}",
             _resistor(kit, f"rintp_{name}", (f"midp_{name}", "vcm"), drawn[f"r_int_{name}"]),
             _resistor(kit, f"rintn_{name}", (f"midn_{name}", "vcm"), drawn[f"r_int_{name}"])]
    if reserve and "reserve_middle" in drawn:
        lines += [_capacitor(kit, f"reserve_mid{side}_{name}", f"mid{side}_{name}", "vss", drawn["reserve_middle"])
                  for side in ("p", "n")]
    return lines


def interstage_coupling(kit, index, drawn):
    """Coupling capacitor and bias resistor of each recombination gate of slice INDEX.

    The gates of side a take the middle node that the first stage's side b drives, so that both stages keep
    the pair's sign and the path is not inverted: outp - outn follows inp - inn.
    """
    name = tag(index)
    middle = {"a": f"midp_{name}", "b": f"midn_{name}"}
    lines = []
    for kind in ("n", "p"):
        for side in ("a", "b"):
            gate = f"g2{kind}{side}_{name}"
            lines += [_capacitor(kit, f"cc2{kind}{side}_{name}", gate, middle[side], drawn["c_inter"]),
                      _resistor(kit, f"rb2{kind}{side}_{name}", (f"vg2{kind}", gate), drawn["r_bi"])]
    return lines


def recombination_stage(index):
    name = tag(index)
    return [f"Xs2_{name} g2na_{name} g2nb_{name} g2pa_{name} g2pb_{name} outp outn vbn2 vbp2 vdd vss {STAGES[1]}"]


def slice_column(kit, index, drawn, reserve=True):
    """Every part of slice INDEX, from its input coupling to the shared outputs."""
    return [f"* slice {index:+d}", *input_coupling(kit, index, drawn), *first_stage(kit, index, drawn, reserve),
            *interstage_coupling(kit, index, drawn), *recombination_stage(index)]


def output_load(kit, drawn, reserve=True):
    """R_out from each output to the common mode, with the output reserve capacitors."""
    lines = ["* output", _resistor(kit, "routp", ("outp", "vcm"), drawn["r_out"]),
             _resistor(kit, "routn", ("outn", "vcm"), drawn["r_out"])]
    if reserve and "reserve_output" in drawn:
        lines += [_capacitor(kit, f"reserve_{pin}", pin, "vss", drawn["reserve_output"]) for pin in ("outp", "outn")]
    return lines


def path_subckt(kit, sizing, tables_root=None, reserve=True):
    """The path subcircuit and its two stage cells, every passive a kit device."""
    if sizing.kit != kit.NAME:
        raise BohqaError(f"the sizing is for {sizing.kit}, not {kit.NAME}")
    drawn = bodies(kit, sizing, tables_root)
    lines = [*stage_subckts(kit, sizing), f".subckt {CELL} {' '.join(ports(sizing.n))}"]
    for index in slice_indices(sizing.n):
        lines += slice_column(kit, index, drawn, reserve)
    lines += [*output_load(kit, drawn, reserve), f".ends {CELL}"]
    return "\n".join(lines) + "\n"
