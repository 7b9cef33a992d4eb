# ---------------------------------------------------------------------------
# test_tables_slice.py   Slice transfer tables and the compression check
# ---------------------------------------------------------------------------

import shutil
from types import SimpleNamespace

import numpy
import pandas
import pytest

from bohqa import kits, tables
from bohqa.errors import BohqaError
from bohqa.tables.slice import (DENSITIES, SWEEP_POINTS, SWEEP_RANGE, Sweep, compression, greatest_v_r, least_v_r,
                                wide_grid)
from conftest import table_builder

KITS = ("sky130", "sg13g2")
EVERY_CORNER = [(kit, corner.name) for kit in KITS for corner in tables.corners(kits.load(kit))]

STEP  = 0.005
VIN   = numpy.arange(-120, 121) * STEP
SCALE = 0.15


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
    tables.simulate(context, tables.deck(context, [Sweep()]))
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
