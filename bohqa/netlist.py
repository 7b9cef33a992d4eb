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


def pair_subckt(kit, cell):
    lines = [f".subckt {cell.name} {' '.join(PAIR_PORTS)}"]
    w_key, l_key = kit.SIZE_KEYS
    unit = kit.SIZE_UNIT
    for name, role, nets in PAIR_DEVICES:
        device = cell.devices[role]
        fingers = device.units * device.fingers
        lines.append(f"X{name} {' '.join(nets)} {kit.DEVICES[device.kind]} "
                     f"{w_key}={_um(device.finger_w * fingers)}{unit} {l_key}={_um(device.l)}{unit} "
                     f"{kit.FINGER_KEY}={fingers} m=1")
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
