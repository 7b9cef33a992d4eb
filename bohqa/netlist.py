# ---------------------------------------------------------------------------
# netlist.py   Plain SPICE netlists of the drawn cells
# ---------------------------------------------------------------------------

from bohqa.output import atomic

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
