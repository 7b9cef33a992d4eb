# ---------------------------------------------------------------------------
# test_tables_slice.py   Slice transfer tables and the compression check
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import numpy
import pandas
import pytest

from bohqa import kits, spice, tables
from bohqa.errors import BohqaError
from bohqa.netlist import device_line
from bohqa.tables.slice import (DENSITIES, LOAD, PAIR_WIDTH, SWEEP_POINTS, SWEEP_RANGE, TAIL_DENSITY, TAIL_LENGTH,
                                Sweep, compression, greatest_v_r, least_v_r, tail_current, wide_grid)
from conftest import table_builder

KITS = ("sky130", "sg13g2")
EVERY_CORNER = [(kit, corner.name) for kit in KITS for corner in tables.corners(kits.load(kit))]

STEP  = 0.005
VIN   = numpy.arange(-120, 121) * STEP
SCALE = 0.15

# Clipped fraction and noise floor of the compression check, as parts of the peak gain
CLIPPED = 0.1
NOISE   = 1e-6
INSIDE  = 1 - 1e-3
OUTSIDE = 1 + 1e-3


def tanh_gain(shift=0.0):
    return 1 / numpy.cosh((VIN - shift) / SCALE) ** 2


# ---------------------------------------------------------------- runs
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return table_builder(tmp_path_factory, [Sweep])


@pytest.fixture(scope="module")
def raw_run(tmp_path_factory):
    """The ngspice files of one SKY130 tt run, before they are read."""
    kit = kits.load("sky130")
    folder = tmp_path_factory.mktemp("raw")
    context = SimpleNamespace(kit=kit, corner=tables.corner(kit, "tt"), folder=folder)
    spice.simulate(context, tables.deck(context, [Sweep()]))
    return context


def damaged(raw_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(raw_run.folder, folder)
    return SimpleNamespace(kit=raw_run.kit, corner=raw_run.corner, folder=folder)


# ---------------------------------------------------------------- compression
def test_tanh_slice_compresses():
    compression(VIN, tanh_gain(), "tanh slice")


def test_peak_one_step_off_zero_fails():
    with pytest.raises(BohqaError, match=r"shifted slice expands: its gain peaks at 5\.0 mV"):
        compression(VIN, tanh_gain(STEP), "shifted slice")


def test_gain_that_turns_up_above_the_clip_fails():
    gain = tanh_gain()
    turn = numpy.nonzero((VIN > 0) & (gain < 0.11))[0][0]
    gain[turn:] = gain[turn] + 0.5 * (VIN[turn:] - VIN[turn])
    with pytest.raises(BohqaError, match="rises again .* positive side"):
        compression(VIN, gain, "rising slice")


def test_gain_that_returns_after_the_clip_fails():
    gain = tanh_gain()
    gain[VIN < -0.5] = 0.5
    with pytest.raises(BohqaError, match="returns to 50.0% .* negative side"):
        compression(VIN, gain, "returning slice")


def test_gain_that_never_clips_fails():
    gain = 0.2 + 0.8 * tanh_gain()
    with pytest.raises(BohqaError, match="never slice: the gain is still 20%"):
        compression(VIN, gain, "never slice")


# Edge curves are built on the positive side and mirrored for the negative one
def _sided(gain, side):
    return gain if side == "positive" else gain[::-1]


def _floored(level):
    """The tanh gain held at LEVEL of its peak wherever it would fall below that on the positive side."""
    gain = tanh_gain()
    return numpy.where(VIN > 0, numpy.maximum(gain, level), gain)


def _returning(level):
    """The tanh gain that comes back up to LEVEL of its peak after it has clipped."""
    gain = tanh_gain()
    gain[VIN > 0.5] = level
    return gain


def _bumped(rise):
    """The tanh gain with one point on its falling flank RISE of the peak above the point before it."""
    gain = tanh_gain()
    bump = numpy.nonzero((VIN > 0) & (gain < 0.5))[0][0]
    gain[bump] = gain[bump - 1] + rise
    return gain


def _off_centre(rise):
    """The tanh gain with its peak one step past zero, RISE of the peak above the gain at zero."""
    gain = tanh_gain()
    zero = int(numpy.argmin(numpy.abs(VIN)))
    gain[zero + 1] = gain[zero] + rise
    return gain


@pytest.mark.parametrize("side", ["positive", "negative"])
@pytest.mark.parametrize("gain", [
    _floored(INSIDE * CLIPPED),
    _returning(INSIDE * CLIPPED),
    _bumped(INSIDE * NOISE),
    _off_centre(INSIDE * NOISE),
], ids=["floor", "return", "flank-rise", "off-centre"])
def test_curve_just_inside_a_limit_passes(gain, side):
    compression(VIN, _sided(gain, side), "edge slice")


@pytest.mark.parametrize("side", ["positive", "negative"])
@pytest.mark.parametrize("gain, words", [
    (_floored(CLIPPED), "the gain is still 10% of its peak at the {side} end"),
    (_floored(OUTSIDE * CLIPPED), "the gain is still 10% of its peak at the {side} end"),
    (_returning(CLIPPED), r"expands: its gain returns to 10\.0% of its peak at .* on the {side} side"),
    (_bumped(OUTSIDE * NOISE), r"expands: its gain rises again to .* on the {side} side"),
    (_off_centre(OUTSIDE * NOISE), r"expands: its gain peaks at -?5\.0 mV"),
], ids=["floor-at-limit", "floor", "return-at-limit", "flank-rise", "off-centre"])
def test_curve_just_past_a_limit_fails(gain, words, side):
    with pytest.raises(BohqaError, match="^edge slice.*" + words.format(side=side)):
        compression(VIN, _sided(gain, side), "edge slice")


@pytest.mark.parametrize("vin, gain", [
    ([], []),
    (VIN, tanh_gain()[:-1]),
    (VIN[:, None], tanh_gain()[:, None]),
    (VIN, numpy.where(VIN == VIN[130], numpy.nan, tanh_gain())),
    (numpy.where(VIN == VIN[10], numpy.nan, VIN), tanh_gain()),
    (VIN[::-1], tanh_gain()),
    (VIN + STEP / 2, tanh_gain()),
    (VIN[120:], tanh_gain()[120:]),
    (["a"] * len(VIN), tanh_gain()),
    (VIN, -tanh_gain()),
], ids=["empty", "unequal", "two-dimensional", "nan-gain", "nan-input", "falling-input", "no-zero", "one-side",
        "text", "negative"])
def test_garbled_curve_fails(vin, gain):
    with pytest.raises(BohqaError, match="^garbled slice"):
        compression(vin, gain, "garbled slice")


# ---------------------------------------------------------------- picks
def test_picks_do_not_depend_on_order():
    cold = pandas.DataFrame({"density_ua_um": [5.0, 10.0, 20.0], "v_r": [0.26, 0.32, 0.42]})
    hot = pandas.DataFrame({"density_ua_um": [5.0, 10.0, 20.0], "v_r": [0.35, 0.42, 0.55]})
    forward = {"ss_cold": cold, "ss_hot": hot}
    backward = {"ss_hot": hot.iloc[::-1], "ss_cold": cold.iloc[::-1]}
    for found in (forward, backward):
        assert least_v_r(found) == ("ss_cold", 5.0, 0.26)
        assert greatest_v_r(found) == ("ss_hot", 20.0, 0.55)


def test_pick_refuses_no_rows_or_a_bad_value():
    with pytest.raises(BohqaError, match="no slice rows"):
        least_v_r({})
    with pytest.raises(BohqaError, match="tt holds V_R nan"):
        greatest_v_r({"tt": pandas.DataFrame({"density_ua_um": [5.0], "v_r": [numpy.nan]})})


# ---------------------------------------------------------------- real runs
@pytest.mark.parametrize("kit, corner", [("sky130", "tt"), ("sg13g2", "ss_cold")])
def test_v_r_follows_the_operating_point(built, kit, corner):
    folder = built(kit, corner)
    table = pandas.read_csv(folder / "slice.csv")
    curve = pandas.read_csv(folder / "slice_curve.csv")
    assert list(table["density_ua_um"]) == list(DENSITIES)
    outside = int((numpy.abs(wide_grid()) > SWEEP_RANGE + 1e-9).sum())
    assert len(curve) == len(DENSITIES) * (SWEEP_POINTS + outside)
    assert (table["v_r"].diff().dropna() > 0).all()

    # A pair steered fully swings from -(I_n + I_p) to +(I_n + I_p), so V_R is twice the tail sum over the g_m sum
    row = table[table["density_ua_um"] == 10.0].iloc[0]
    transconductance = row["gm_n"] + row["gm_p"]
    assert row["gm_peak"] == pytest.approx(transconductance, rel=0.02)
    assert row["v_r"] == pytest.approx(2 * (row["itail_n"] + row["itail_p"]) / transconductance, rel=0.10)


def _second_deck(kit, corner, density, folder):
    """V_R of one slice in a deck of its own, from the span and the peak of ngspice's derivative."""
    tail = tail_current(density)
    widths = {kind: tail / (TAIL_DENSITY[kind] * 1e-6) for kind in ("n", "p")}
    vtail = kit.SLICE_TAIL_VOLTAGE
    step = 2 * SWEEP_RANGE / (SWEEP_POINTS - 1)
    body = ["vdd vdd 0 {vdd}", "vcm cm 0 {vdd/2}", "vid id 0 0",

            # gate levels of half the tail current at the tail voltage
            f"ign vdd gn {tail / 2:.6g}", device_line(kit, "rgn", ("gn", "gn", "sn", "0"), "n", PAIR_WIDTH["n"],
                                                      kit.L_MIN["n"]),
            f"vsn sn 0 {vtail}",
            f"igp gp 0 {tail / 2:.6g}", device_line(kit, "rgp", ("gp", "gp", "sp", "vdd"), "p", PAIR_WIDTH["p"],
                                                    kit.L_MIN["p"]),
            f"vsp vdd sp {vtail}",

            # tail mirrors
            f"irn vdd bn {tail:.6g}", device_line(kit, "mrn", ("bn", "bn", "0", "0"), "n", widths["n"], TAIL_LENGTH),
            device_line(kit, "mtn", ("tn", "bn", "0", "0"), "n", widths["n"], TAIL_LENGTH),
            f"irp bp 0 {tail:.6g}", device_line(kit, "mrp", ("bp", "bp", "vdd", "vdd"), "p", widths["p"], TAIL_LENGTH),
            device_line(kit, "mtp", ("tp", "bp", "vdd", "vdd"), "p", widths["p"], TAIL_LENGTH),

            # pair, both gates of side a at +vid/2
            "ena gna gn id 0 0.5", "enb gnb gn id 0 -0.5", "epa gpa gp id 0 0.5", "epb gpb gp id 0 -0.5",
            device_line(kit, "mna", ("outn", "gna", "tn", "0"), "n", PAIR_WIDTH["n"], kit.L_MIN["n"]),
            device_line(kit, "mnb", ("outp", "gnb", "tn", "0"), "n", PAIR_WIDTH["n"], kit.L_MIN["n"]),
            device_line(kit, "mpa", ("outn", "gpa", "tp", "vdd"), "p", PAIR_WIDTH["p"], kit.L_MIN["p"]),
            device_line(kit, "mpb", ("outp", "gpb", "tp", "vdd"), "p", PAIR_WIDTH["p"], kit.L_MIN["p"]),
            f"rlp outp lp {LOAD:g}", "vlp lp cm 0", f"rln outn ln {LOAD:g}", "vln ln cm 0",

            ".control", "option reltol=1e-6",
            f"dc vid {-SWEEP_RANGE:g} {SWEEP_RANGE + step / 2:g} {step:g}",
            "let iout = i(vlp) - i(vln)", "let gain = deriv(iout)",
            "let points = length(iout)", "let v_r = (vecmax(iout) - vecmin(iout)) / vecmax(gain)",
            'echo "points = $&points"', 'echo "v_r = $&v_r"', ".endc"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init()) + "\n")
    deck = ["* second slice deck", *tables.header(kit, corner), *body, ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and {"points", "v_r"} <= set(values), done.stdout[-2000:] + done.stderr[-2000:]
    assert int(float(values["points"])) == SWEEP_POINTS
    return float(values["v_r"])


@pytest.mark.parametrize("kit_name, corner_name", [("sky130", "tt"), ("sg13g2", "ss_cold")])
def test_v_r_matches_a_second_deck(built, tmp_path, kit_name, corner_name):
    density = 10.0
    table = pandas.read_csv(built(kit_name, corner_name) / "slice.csv")
    row = table[table["density_ua_um"] == density].iloc[0]
    kit = kits.load(kit_name)
    second = _second_deck(kit, tables.corner(kit, corner_name), density, tmp_path)
    assert row["v_r"] == pytest.approx(second, rel=0.001)


@pytest.mark.parametrize("kit, corner", EVERY_CORNER)
def test_every_corner_compresses(built, kit, corner):
    table = pandas.read_csv(built(kit, corner) / "slice.csv")
    assert len(table) == len(DENSITIES)
    assert (table["v_r"] > 0).all()


@pytest.mark.parametrize("kit", KITS)
def test_narrowest_slice_runs_at_the_least_density(built, kit):
    names = [corner for owner, corner in EVERY_CORNER if owner == kit]
    found = {corner: pandas.read_csv(built(kit, corner) / "slice.csv") for corner in names}
    corner, density, v_r = least_v_r(found)
    assert density == min(DENSITIES)
    assert greatest_v_r(found)[2] > v_r


# ---------------------------------------------------------------- broken runs
def test_missing_sweep_file_fails(raw_run, tmp_path):
    context = damaged(raw_run, tmp_path)
    (context.folder / "slc_dc.txt").unlink()
    with pytest.raises(BohqaError, match="wrote no slc_dc.txt"):
        Sweep().read(context)


def test_truncated_sweep_file_fails(raw_run, tmp_path):
    context = damaged(raw_run, tmp_path)
    path = context.folder / "slc_dc.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(BohqaError, match="rows, not 241"):
        Sweep().read(context)


@pytest.mark.parametrize("name", ["slc_op.txt", "slc_ac.txt"])
def test_garbled_operating_point_fails(raw_run, tmp_path, name):
    context = damaged(raw_run, tmp_path)
    path = context.folder / name
    header, values = path.read_text().splitlines()[:2]
    path.write_text(f"{header}\n{values.replace('e', 'x', 1)}\n")
    with pytest.raises(BohqaError, match="not numbers"):
        Sweep().read(context)


def test_expanding_slice_stops_the_read(raw_run, tmp_path):
    context = damaged(raw_run, tmp_path)
    path = context.folder / "slc_dc.txt"
    header, *lines = path.read_text().splitlines()
    rows = []
    for line in lines:
        words = line.split()
        vid = float(words[0])
        words[1], words[2] = f"{1e-4 * vid ** 3:.10e}", "0"
        rows.append(" ".join(words))
    path.write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(BohqaError, match=f"slice of sky130 tt at {DENSITIES[0]:g} uA/um expands"):
        Sweep().read(context)
