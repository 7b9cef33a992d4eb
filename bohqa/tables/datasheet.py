# ---------------------------------------------------------------------------
# datasheet.py   doc/tables.rst from the built tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy
import pandas

from bohqa import kits, tables
from bohqa.errors import BohqaError
from bohqa.output import atomic
from bohqa.tables import device, lookup, passgate, slice as slices

KITS = ("sky130", "sg13g2")
BUDGET_DENSITY = 10.0
GM_ID = 10.0
DEVICE_WIDTH = 8.0
SHEET_WIDTH = {"sky130": 1.41, "sg13g2": 2.0}


# ---------------------------------------------------------------- rst
def grid(header, rows):
    """A simple RST table with columns wide enough for every cell."""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def _read(folder, name):
    path = folder / f"{name}.csv"
    if not path.is_file():
        raise BohqaError(f"table {path} does not exist, so run make tables first")
    return pandas.read_csv(path)


# ---------------------------------------------------------------- sections
def device_rows(kit, corner_list, root):
    rows = []
    for corner in corner_list:
        devices = lookup.load(root / corner.name / "device.csv")
        row = [corner.name]
        for kind in ("n", "p"):
            figures = devices.at_gm_id(kind, kit.TABLE_LENGTHS[0], corner.vdd / 2, GM_ID, width=DEVICE_WIDTH)
            row += [f"{figures['id_w'] * 1e6:.2f}", f"{figures['ft'] / 1e9:.2f}", f"{figures['gm_gds']:.1f}"]
        rows.append(row)
    return rows


def break_rows(kit, corner_list, root):
    rows = []
    for corner in corner_list:
        broken = _read(root / corner.name, "device_breaks")
        for (kind, length, name), group in broken.groupby(["kind", "l", "bin"], sort=True, dropna=False):
            rows.append([corner.name, kit.DEVICES[kind], f"{length:g}", name if isinstance(name, str) else "",
                         f"{group['vgs_from'].min():.3f} to {group['vgs_to'].max():.3f}",
                         f"{100 * group['rise'].max():.1f}"])
    return rows


def slice_rows(corner_list, root):
    rows = []
    for corner in corner_list:
        table = _read(root / corner.name, "slice")
        budget = table[numpy.isclose(table["density_ua_um"], BUDGET_DENSITY)]
        if len(budget) != 1:
            raise BohqaError(f"slice table of {corner.name} has no row at {BUDGET_DENSITY} uA/um")
        row = budget.iloc[0]
        width = slices.PAIR_WIDTH["n"]
        rows.append([corner.name, f"{row['v_r'] * 1e3:.1f}", f"{row['gm_peak'] / width * 1e6:.1f}",
                     f"{(row['itail_n'] + row['itail_p']) * 1e6:.1f}"])
    return rows


def passgate_rows(kit, corner_list, root):
    rows = []
    for corner in corner_list:
        table = _read(root / corner.name, "passgate")
        row = [corner.name]
        for level in kit.LADDER_LEVELS:
            row.append(_kilohm(numpy.interp(level, table["level"], table["r_on"])))
        rows.append(row)
    return rows


def leakage_row(kit, root):
    hot = [corner for corner in tables.corners(kit) if corner.process == "ff" and corner.temp == max(
        entry.temp for entry in tables.corners(kit))]
    pick = passgate.greatest_leakage({corner.name: _read(root / corner.name, "passgate") for corner in hot})
    return pick


def passive_rows(kit, corner_list, root):
    rows = []
    for corner in corner_list:
        table = _read(root / corner.name, "passive")
        row = [corner.name]
        for name in kit.RESISTORS:
            entry = table[(table["device"] == name) & numpy.isclose(table["w"], SHEET_WIDTH[kit.NAME])]
            if len(entry) != 1:
                raise BohqaError(f"passive table of {corner.name} has no {name} at w = {SHEET_WIDTH[kit.NAME]}")
            row += [f"{entry['sheet'].iat[0]:.0f}", f"{entry['cap_area'].iat[0] * 1e15:.3f}"]
        mim = table[table["kind"] == "capacitor"]
        row.append(f"{mim['cap_area'].iat[0] * 1e15:.3f}")
        rows.append(row)
    return rows


def heading(title, underline="-"):
    return [title, underline * len(title), ""]


def _amperes(value):
    return f"{value * 1e12:.3g} pA" if value < 1e-10 else f"{value * 1e9:.3g} nA"


def _kilohm(value):
    return f"{value:.0f}" if value < 1e3 else f"{value / 1e3:.1f} k"


# ---------------------------------------------------------------- document
def write(path, root):
    root = Path(root)
    text = [".. ---------------------------------------------------------------------------",
            ".. tables.rst   Kit tables per corner (written by python -m bohqa tables-datasheet)",
            ".. ---------------------------------------------------------------------------", "",
            "==========================", "Kit Tables per Corner", "==========================", "",
            INTRODUCTION]
    for number, name in enumerate(KITS, start=1):
        kit = kits.load(name)
        corner_list = tables.corners(kit)
        folder = root / name / "tables"
        title = f"{number}  {kit.NAME.upper()} at {kit.VDD} V"
        text += [title, "=" * len(title), ""]

        text += [*heading(f"{number}.1  Devices"),
                 f"The table below gives each core device at the least length ({kit.TABLE_LENGTHS[0]} um), "
                 f"{DEVICE_WIDTH:g} um wide, at gm/ID = {GM_ID:g} /V and V_DS at half the corner's supply. "
                 f"I_D/W is in uA/um and f_T in GHz.", "",
                 grid(["Corner", "NMOS I_D/W", "NMOS f_T", "NMOS gm/gds", "PMOS I_D/W", "PMOS f_T", "PMOS gm/gds"],
                      device_rows(kit, corner_list, folder)), ""]
        broken = break_rows(kit, corner_list, folder)
        if broken:
            text += ["The run names every curve on which gm/ID rises again above its peak, and the lookup keeps "
                     "to the falling part above the last rise. The rows below give the V_GS span of the rises "
                     "and the largest rise per step, over every drain level and both table widths.", "",
                     grid(["Corner", "Device", "L (um)", "Bin", "V_GS (V)", "Rise (%)"], broken), ""]
        else:
            text += ["On this kit gm/ID falls with V_GS above its peak on every curve of every corner.", ""]

        text += [*heading(f"{number}.2  Slice transfer"),
                 f"The table below gives the first-stage slice at unit width ({slices.PAIR_WIDTH['n']:g} um NMOS "
                 f"and {slices.PAIR_WIDTH['p']:g} um PMOS per side) at the budget density, where each NMOS pair "
                 f"device carries {BUDGET_DENSITY:g} uA per um of its width at zero input. V_R is the output span "
                 "over the peak incremental gain, in mV. The peak slice transconductance is in uS per um of NMOS "
                 "width, and the two tail currents together are in uA.", "",
                 grid(["Corner", "V_R", "gm peak", "Tails"], slice_rows(corner_list, folder)), ""]

        text += [*heading(f"{number}.3  Pass gate"),
                 f"The table below gives the on-resistance in ohm of a pass gate of W_n = {passgate.WIDTH_N:g} um "
                 f"and W_p = {passgate.WIDTH_P:g} um at the least length, at the DC levels of the plan's ladder "
                 "study.", "",
                 grid(["Corner", *[f"{level:g} V" for level in kit.LADDER_LEVELS]],
                      passgate_rows(kit, corner_list, folder)), ""]
        pick = leakage_row(kit, folder)
        text += [f"The greatest off leakage of either terminal at the hot fast corner is {_amperes(abs(pick.value))}, "
                 f"at {pick.corner} and a level of {pick.level:.2f} V.", ""]

        names = list(kit.RESISTORS)
        text += [*heading(f"{number}.4  Passives"),
                 f"The table below gives the sheet resistance in ohm per square and the body capacitance in fF/um2 "
                 f"of each resistor {SHEET_WIDTH[kit.NAME]:g} um wide, and the MIM capacitance in fF/um2.", "",
                 grid(["Corner", *[f"{name} {part}" for name in names for part in ("sheet", "body")], "MIM"],
                      passive_rows(kit, corner_list, folder)), ""]
    text += [*heading(f"{len(KITS) + 1}  Checks against a second simulation", "="), CHECKS, "",
             grid(["Figure", "Compared with", "Tolerance", "Test in tests/"], CHECK_ROWS)]
    with atomic(path) as temporary:
        temporary.write_text("\n".join(text).rstrip() + "\n")
    return path


INTRODUCTION = """The sizing step takes every kit number from these tables. Each kit and corner has one ngspice run,
``python -m bohqa tables --kit KIT --corner CORNER``, which loads the same model files, corner sections and
resistor and capacitor settings as the sign-off runs and runs every sweep of the corner in its control block.
``make tables`` runs all 14 in parallel, and this document is written from their output by
``python -m bohqa tables-datasheet``. Every figure below comes from those runs.

"""

CHECKS = """Every kind of figure in these tables is compared at one point with a separate ngspice deck or a hand
calculation, in the tests listed below. Each second deck loads the same models as the table run, so only the
circuit differs. The device tables are also compared with ``signoff sim`` of ``benches/device_KIT.sp``, and V_R
with the large-signal limit of the table run's own tail currents and transconductances."""

# The single-device deck runs at ten times the table's AC frequency
SINGLE_DEVICE_FREQUENCY = 10 * device.AC_FREQUENCY

CHECK_ROWS = [
    ["I_D of one device at ss_cold", "signoff sim of the device bench", "0.5%",
     "test_tables.py::test_drain_current_matches_signoff_sim_at_ss_cold"],
    ["g_m and g_ds at one bias", "finite differences of I_D in a second deck", "2%",
     "test_tables.py::test_conductances_match_finite_differences"],
    ["C_gg, C_dd and drain noise at one bias",
     f"one device alone at {SINGLE_DEVICE_FREQUENCY / 1e6:g} MHz, with its own noise run", "2%",
     "test_tables.py::test_capacitances_and_noise_match_a_single_device_deck"],
    ["Trip current of a 2/4 um inverter", "separate deck at tt and ss_cold", "5%",
     "test_tables.py::test_inverter_trip_current_matches_a_separate_deck"],
    ["V_R of one slice", "span over peak gain of the slice alone in a second deck", "0.1%",
     "test_tables_slice.py::test_v_r_matches_a_second_deck"],
    ["V_R against the operating point", "2(I_tail,n + I_tail,p)/(g_m,n + g_m,p) of the same run", "10%",
     "test_tables_slice.py::test_v_r_follows_the_operating_point"],
    ["Pass-gate on-resistance", "V/I of a separate deck", "2%",
     "test_tables_passgate.py::test_on_resistance_matches_a_hand_deck"],
    ["Pass-gate leakage at SG13G2 ff_hot", "the off gate in a separate deck", "5%",
     "test_tables_passgate.py::test_leakage_matches_a_hand_deck"],
    ["Sheet resistance, body and MIM capacitance", "the model cards' own terms", "5%",
     "test_tables_passgate.py::test_KIT_passive_terms_follow_the_model_cards"],
]
