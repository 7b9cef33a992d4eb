# ---------------------------------------------------------------------------
# test_tables_passgate.py   Pass-gate and passive tables against hand checks
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import pandas
import pytest

from bohqa import kits, tables
from bohqa.errors import BohqaError
from bohqa.tables import passgate, passive
from conftest import table_builder

KITS = ("sky130", "sg13g2")
RUNS = [(kit, corner) for kit in KITS for corner in ("tt", "ss_cold")]
PARTS = {"passgate": passgate.Sweep, "passive": passive.Sweep}
FILES = {"passgate": ("pg_dc.txt",), "passive": ("pas_ac.txt",)}


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return table_builder(tmp_path_factory, [passgate.Sweep, passive.Sweep])


def _read(folder, name):
    return pandas.read_csv(folder / f"{name}.csv")


def _resistor(table, device, width):
    rows = table[(table.device == device) & (table.w == width)]
    assert len(rows) == 1
    return rows.iloc[0]


def _capacitor(table):
    rows = table[table.kind == "capacitor"]
    assert len(rows) == 1
    return rows.iloc[0]


def _terminal_current(kit, corner, level_a, level_b, on, folder):
    """Current into the pass gate's terminal a, from a second deck holding both terminals."""
    w_key, l_key = kit.SIZE_KEYS
    unit = kit.SIZE_UNIT
    gate_n, gate_p = ("vdd", "0") if on else ("0", "vdd")
    deck = ["* pass gate, second deck", *tables.header(kit, corner),
            f"vsupply vdd 0 {corner.vdd}", f"va a 0 {level_a}", f"vb b 0 {level_b}",
            f"xn a {gate_n} b 0 {kit.DEVICES['n']} {w_key}=10{unit} {l_key}={kit.L_MIN['n']}{unit}",
            f"xp a {gate_p} b vdd {kit.DEVICES['p']} {w_key}=20{unit} {l_key}={kit.L_MIN['p']}{unit}",
            ".control", "op", "print i(va)", ".endc", ".end"]
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init()) + "\n")
    (folder / "second.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run([shutil.which("ngspice"), "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = re.search(r"^i\(va\)\s*=\s*(\S+)", done.stdout, re.M)
    assert found, done.stdout[-2000:]

    # ngspice gives the current through the source, which leaves it into terminal a
    return -float(found[1])


# ---------------------------------------------------------------- second simulation
@pytest.mark.parametrize("kit_name, corner_name, near", [("sky130", "tt", 0.6), ("sg13g2", "ss_cold", 0.4)])
def test_on_resistance_matches_a_hand_deck(built, tmp_path, kit_name, corner_name, near):
    table = _read(built(kit_name, corner_name), "passgate")
    row = table.iloc[(table.level - near).abs().idxmin()]
    kit = kits.load(kit_name)
    step = 1e-3
    second = step / _terminal_current(kit, tables.corner(kit, corner_name), row.level, row.level - step, True, tmp_path)
    assert row.r_on == pytest.approx(second, rel=0.02)


def test_leakage_matches_a_hand_deck(built, tmp_path):
    """The off gate of SG13G2 at ff_hot, both terminals at one level, in a deck of its own."""
    kit = kits.load("sg13g2")
    corner = tables.corner(kit, "ff_hot")
    table = _read(built("sg13g2", "ff_hot"), "passgate")
    row = table.iloc[(table.level - 0.6).abs().idxmin()]
    second = _terminal_current(kit, corner, row.level, row.level, False, tmp_path)
    assert row.leak_a == pytest.approx(second, rel=0.05)
    assert abs(row.leak_a) > 1e-10


# ---------------------------------------------------------------- hand calculations
def test_sky130_passive_terms_follow_the_model_cards(built):
    table = _read(built("sky130", "tt"), "passive")

    # res_xhigh_po body of 2000 ohm/sq over w - 0.056 um, narrowed further below 0.69 um
    for width in (0.35, 1.41):
        effective = width - 0.056 - 0.0672 * max(0.69 - width, 0)
        assert _resistor(table, "res_xhigh_po", width).sheet == pytest.approx(2000 * width / effective, rel=0.02)

    # res_high_po body of 325 ohm/sq over w - 0.001 um
    assert _resistor(table, "res_high_po", 1.41).sheet == pytest.approx(325 * 1.41 / 1.409, rel=0.02)

    # Poly over field oxide, 0.106 fF/um² of the effective width
    assert _resistor(table, "res_xhigh_po", 1.41).cap_area == pytest.approx(0.106e-15 * 1.354 / 1.41, rel=0.02)

    # mim_m3_1 of 2 fF/um², each side grown by 0.15 um
    mim = _capacitor(table)
    assert mim.cap_area == pytest.approx(2e-15, rel=0.01)
    assert mim.cap_perimeter == pytest.approx(2e-15 * 0.15 / 2, rel=0.05)


def test_sg13g2_passive_terms_follow_the_model_cards(built):
    table = _read(built("sg13g2", "tt"), "passive")

    # The subcircuit and the r3_cmc card each shift the width, by -0.04 um (rhigh) and 0.006 um (rppd)
    assert _resistor(table, "rhigh", 1.0).sheet == pytest.approx(1360 / 0.92, rel=0.02)
    assert _resistor(table, "rppd", 1.0).sheet == pytest.approx(260 / 1.012, rel=0.02)

    # Body of 90 aF/um² and 25 aF/um along each edge
    assert _resistor(table, "rhigh", 1.0).cap_area == pytest.approx(90e-18 + 2 * 25e-18 / 1.0, rel=0.02)

    # cap_cmim of 1.5 fF/um² and 40 aF/um of perimeter
    mim = _capacitor(table)
    assert mim.cap_area == pytest.approx(1.5e-15, rel=0.01)
    assert mim.cap_perimeter == pytest.approx(40e-18, rel=0.02)


# ---------------------------------------------------------------- picks
def _gate(r_on, leak_a=None, leak_b=None):
    levels = [0.0, 0.5, 1.0][:len(r_on)]
    return pandas.DataFrame({"level": levels, "r_on": r_on,
                             "leak_a": leak_a or [0.0] * len(r_on), "leak_b": leak_b or [0.0] * len(r_on)})


def test_worst_on_resistance_does_not_depend_on_order():
    typical, slow = _gate([100.0, 900.0, 200.0]), _gate([150.0, 400.0, 5000.0])
    first = passgate.worst_on_resistance({"tt": typical, "ss_cold": slow})
    second = passgate.worst_on_resistance({"ss_cold": slow, "tt": typical})
    assert first == second == passgate.Pick(5000.0, "ss_cold", 1.0)
    assert passgate.worst_on_resistance({"ss_cold": slow, "tt": typical}, high=0.6) == passgate.Pick(900.0, "tt", 0.5)


def test_greatest_leakage_takes_the_magnitude_of_either_terminal():
    hot = _gate([1.0, 1.0, 1.0], leak_a=[-3e-9, -1e-9, 1e-10], leak_b=[-2e-9, -1e-9, 2.5e-9])
    cold = _gate([1.0, 1.0, 1.0], leak_a=[-1e-12, 0.0, 1e-12], leak_b=[-1e-12, 0.0, 1e-12])
    first = passgate.greatest_leakage({"ff_hot": hot, "ss_cold": cold})
    second = passgate.greatest_leakage({"ss_cold": cold, "ff_hot": hot})
    assert first == second == passgate.Pick(3e-9, "ff_hot", 0.0)
    assert passgate.greatest_leakage({"ff_hot": hot, "ss_cold": cold}, low=0.4) == passgate.Pick(2.5e-9, "ff_hot", 1.0)


def _broken(column):
    with_nan = _gate([1.0, 2.0])
    with_nan.loc[1, column] = float("nan")
    return [None, {}, {"tt": pandas.DataFrame()}, {"tt": _gate([1.0, 2.0]).iloc[:0]},
            {"tt": _gate([1.0, 2.0]).drop(columns=column)}, {"tt": with_nan}]


@pytest.mark.parametrize("pick, column", [(passgate.worst_on_resistance, "r_on"),
                                          (passgate.greatest_leakage, "leak_b")])
def test_picks_refuse_missing_or_empty_input(pick, column):
    for given in _broken(column):
        with pytest.raises(BohqaError):
            pick(given)


def test_picks_refuse_a_window_without_levels():
    with pytest.raises(BohqaError):
        passgate.worst_on_resistance({"tt": _gate([1.0, 2.0, 3.0])}, low=1.5, high=2.0)


# ---------------------------------------------------------------- real runs
@pytest.mark.parametrize("kit_name, corner_name", RUNS)
def test_build_writes_both_tables(built, kit_name, corner_name):
    kit = kits.load(kit_name)
    vdd = tables.corner(kit, corner_name).vdd
    folder = built(kit_name, corner_name)
    gate = _read(folder, "passgate")
    assert list(gate.columns) == list(passgate.COLUMNS)
    assert len(gate) == passgate.LEVELS
    assert gate.level.iloc[0] == 0 and gate.level.iloc[-1] == pytest.approx(vdd)
    assert (gate.r_on > 0).all()
    terms = _read(folder, "passive")
    assert list(terms.columns) == list(passive.COLUMNS)
    assert len(terms) == len(kit.RESISTORS) * len(kit.RESISTOR_WIDTHS) + len(kit.CAPACITORS)
    assert (terms.sheet.dropna() > 0).all() and (terms.cap_area > 0).all()


def test_sky130_dead_zone_at_ss_cold_is_tens_of_kilohms(built):
    gate = _read(built("sky130", "ss_cold"), "passgate")
    near = gate.iloc[(gate.level - 0.9).abs().idxmin()]
    assert 1e4 < near.r_on < 1e5
    assert passgate.worst_on_resistance({"tt": _read(built("sky130", "tt"), "passgate")}).value < 2e3


def test_sg13g2_leakage_at_ff_hot_is_of_the_order_of_nanoamps(built):
    hot = {"ff_hot": _read(built("sg13g2", "ff_hot"), "passgate")}
    assert 5e-10 < passgate.greatest_leakage(hot, low=0.3, high=1.0).value < 5e-9
    cold = {"ss_cold": _read(built("sg13g2", "ss_cold"), "passgate")}
    assert passgate.greatest_leakage(cold).value < 1e-10


def test_every_net_and_source_is_prefixed():
    for kit_name in KITS:
        context = SimpleNamespace(kit=kits.load(kit_name), corner=None, folder=None)
        for prefix, part in (("pg_", passgate.Sweep()), ("pas_", passive.Sweep())):
            for line in part.circuit(context):
                words = line.split()
                if line.startswith("X"):
                    nets = words[1:[index for index, word in enumerate(words) if "=" in word][0] - 1]
                else:
                    nets = words[1:3]
                assert words[0][1:].startswith(prefix), line
                assert all(net == "0" or net.startswith(prefix) for net in nets), line


# ---------------------------------------------------------------- broken output
@pytest.mark.parametrize("damage", ["delete", "truncate"])
@pytest.mark.parametrize("part", sorted(PARTS))
def test_broken_output_is_refused(built, tmp_path, part, damage):
    kit = kits.load("sg13g2")
    source = built("sg13g2", "tt").parent / "tt.run"
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    context = SimpleNamespace(kit=kit, corner=tables.corner(kit, "tt"), folder=folder)
    PARTS[part]().read(context)
    for name in FILES[part]:
        path = folder / name
        if damage == "delete":
            path.unlink()
        else:
            text = path.read_text()
            path.write_text(text[:len(text) // 2])
        with pytest.raises(BohqaError):
            PARTS[part]().read(context)
