# ---------------------------------------------------------------------------
# test_tables.py   Device tables, their lookup and their runs
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pandas
import pytest

from bohqa import kits, tables
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from bohqa.netlist import device_line
from bohqa.tables import device, lookup

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
CORNERS = ("tt", "ss_cold")
SINGLE_DEVICE_FREQUENCY = 10 * device.AC_FREQUENCY


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Device tables of both kits at tt and ss_cold, one run each."""
    out = tmp_path_factory.mktemp("tables")
    jobs = [(kit, corner) for kit in KITS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        paths = pool.map(lambda job: tables.build(job[0], job[1], out / job[0], parts=[device.Sweep()]), jobs)
    return {job: path for job, path in zip(jobs, paths)}


def _bias(vdd):
    """Gate point 20 of 37 and drain point 10 of 19, as in benches/device_KIT.sp."""
    return vdd * 20 / 36, vdd * 10 / 18


def _row(table, kind, width, length, vgs, vds):
    rows = table[(table["kind"] == kind) & numpy.isclose(table["w"], width) & numpy.isclose(table["l"], length)
                 & numpy.isclose(table["vgs"], vgs) & numpy.isclose(table["vds"], vds)]
    assert len(rows) == 1
    return rows.iloc[0]


def _ngspice(kit, corner, folder, body):
    """A separate deck with the table run's models, and its printed values."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init()) + "\n")
    text = "\n".join([f"* second simulation", *tables.header(kit, corner), *body, ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and values, done.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


# ---------------------------------------------------------------- models as sign-off loads them
@pytest.mark.parametrize("kit_name", KITS)
def test_drain_current_matches_signoff_sim_at_ss_cold(built, kit_name):
    kit = kits.load(kit_name)
    corner = tables.corner(kit, "ss_cold")
    done = subprocess.run(["signoff", "sim", f"signoff/qavga_{kit_name}.toml", "device", "--corner", "ss_cold"],
                          cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"device ss_cold: (.*)", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    printed = {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", found[1])}

    table = pandas.read_csv(built[(kit_name, "ss_cold")] / "device.csv")
    vgs, vds = _bias(corner.vdd)
    for kind in ("n", "p"):
        current = _row(table, kind, kit.TABLE_FINGER, kit.TABLE_LENGTHS[0], vgs, vds)["id_w"] * kit.TABLE_FINGER * 1e6
        assert current == pytest.approx(printed[f"id_{kind}_ua"], rel=0.005)


# ---------------------------------------------------------------- second simulations
def _finite_difference(kit, corner, folder, length, swept):
    """dI_D/dV of one NMOS at the table bias, from a second deck stepping one source by +-1 mV."""
    vgs, vds = _bias(corner.vdd)
    level = {"vg": vgs, "vd": vds}[swept]
    step = 0.001
    body = [f"vg g 0 {vgs}", f"vd d 0 {vds}", device_line(kit, "n", ("d", "g", "0", "0"), "n", kit.TABLE_FINGER, length),
            ".control", f"dc {swept} {level - step} {level + step * 1.5} {step}",
            f"let slope = (i(vd)[0] - i(vd)[2]) / {2 * step}", 'echo "slope = $&slope"', ".endc"]
    return _ngspice(kit, corner, folder, body)["slope"] / kit.TABLE_FINGER


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("column, swept, length_index", [("gm_w", "vg", 0), ("gds_w", "vd", 2)])
def test_conductances_match_finite_differences(built, tmp_path, kit_name, column, swept, length_index):
    kit = kits.load(kit_name)
    corner = tables.corner(kit, "tt")
    length = kit.TABLE_LENGTHS[length_index]
    second = _finite_difference(kit, corner, tmp_path, length, swept)
    vgs, vds = _bias(corner.vdd)
    table = pandas.read_csv(built[(kit_name, "tt")] / "device.csv")
    assert _row(table, "n", kit.TABLE_FINGER, length, vgs, vds)[column] == pytest.approx(second, rel=0.02)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ("n", "p"))
def test_capacitances_and_noise_match_a_single_device_deck(built, tmp_path, kit_name, kind):
    """One device alone, at ten times the table's frequency, with its own noise run."""
    kit = kits.load(kit_name)
    corner = tables.corner(kit, "tt")
    length = kit.TABLE_LENGTHS[1]
    vgs, vds = _bias(corner.vdd)
    sign = 1 if kind == "n" else -1
    rail = "0" if kind == "n" else "vdd"
    frequency = SINGLE_DEVICE_FREQUENCY
    omega = 2 * numpy.pi * frequency
    body = ["vdd vdd 0 {vdd}", f"vg g {rail} dc {sign * vgs} ac 1", f"vd d {rail} dc {sign * vds} ac 0",
            f"vsg g gi 0", f"vsd d di 0",
            device_line(kit, "m", ("di", "gi", rail, rail), kind, kit.TABLE_FINGER, length),
            "hout out 0 vsd 1",
            ".control", f"ac lin 1 {frequency:g} {frequency:g}",
            f"let cgg = imag(i(vsg)) / {omega}", 'echo "cgg = $&cgg"', "destroy all",
            "alter vg ac = 0", "alter vd ac = 1", f"ac lin 1 {frequency:g} {frequency:g}",
            f"let cdd = abs(imag(i(vsd))) / {omega}", 'echo "cdd = $&cdd"',
            f"let cgd = -imag(i(vsg)) / {omega}", 'echo "cgd = $&cgd"', "destroy all",
            "alter vg ac = 1", "alter vd ac = 0", "noise v(out) vg lin 2 1meg 100meg", "setplot noise1",
            "let low = onoise_spectrum[0]^2", "let high = onoise_spectrum[1]^2",
            'echo "sid_low = $&low"', 'echo "sid_high = $&high"', ".endc"]
    second = _ngspice(kit, corner, tmp_path, body)
    row = _row(pandas.read_csv(built[(kit_name, "tt")] / "device.csv"), kind, kit.TABLE_FINGER, length, vgs, vds)
    assert row["cgg_w"] == pytest.approx(second["cgg"] / kit.TABLE_FINGER, rel=0.02)
    assert row["cdd_w"] == pytest.approx(second["cdd"] / kit.TABLE_FINGER, rel=0.02)
    assert 0 < row["cgd_w"] < row["cgg_w"]
    assert row["cgd_w"] == pytest.approx(second["cgd"] / kit.TABLE_FINGER, rel=0.02)
    assert row["sid_1meg_w"] == pytest.approx(second["sid_low"] / kit.TABLE_FINGER, rel=0.02)
    assert row["sid_100meg_w"] == pytest.approx(second["sid_high"] / kit.TABLE_FINGER, rel=0.02)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_inverter_trip_current_matches_a_separate_deck(built, tmp_path, kit_name, corner_name):
    """DR-1: a diode-connected 2/4 um inverter at the least length, fingers as wide as the table's."""
    kit = kits.load(kit_name)
    corner = tables.corner(kit, corner_name)
    length = kit.TABLE_LENGTHS[0]
    fingers_n, fingers_p = round(2 / kit.TABLE_FINGER), round(4 / kit.TABLE_FINGER)
    body = ["vdd vdd 0 {vdd}",
            device_line(kit, "n", ("out", "out", "0", "0"), "n", 2, length, fingers_n),
            device_line(kit, "p", ("out", "out", "vdd", "vdd"), "p", 4, length, fingers_p),
            ".control", "op", "let current = -i(vdd)", "let level = v(out)",
            'echo "current = $&current"', 'echo "level = $&level"', ".endc"]
    second = _ngspice(kit, corner, tmp_path, body)
    devices = lookup.load(built[(kit_name, corner_name)] / "device.csv")
    level, current = lookup.inverter_trip(devices, corner.vdd, length, 2, 4)
    assert current == pytest.approx(second["current"], rel=0.05)
    assert level == pytest.approx(second["level"], abs=0.02)


# ---------------------------------------------------------------- lookup
def test_lookup_gives_the_row_at_a_table_point(built):
    devices = lookup.load(built[("sky130", "tt")] / "device.csv")
    table = devices.table
    vgs, vds = _bias(1.8)
    row = _row(table, "n", 1.0, 0.5, vgs, vds)
    found = devices.at_gm_id("n", 0.5, vds, row["gm_w"] / row["id_w"], width=1.0)
    assert found["vgs"] == pytest.approx(vgs, abs=1e-6)
    assert found["id_w"] == pytest.approx(row["id_w"], rel=1e-6)
    assert found["ft"] == pytest.approx(row["gm_w"] / (2 * numpy.pi * row["cgg_w"]), rel=1e-6)


def test_lookup_between_drain_levels_lies_between_them(built):
    devices = lookup.load(built[("sg13g2", "tt")] / "device.csv")
    levels = sorted(set(devices.table["vds"]))
    low, high = levels[6], levels[7]
    values = [devices.at_gm_id("n", 0.25, level, 10, width=4.0)["id_w"] for level in (low, (low + high) / 2, high)]
    assert min(values[0], values[2]) <= values[1] <= max(values[0], values[2])


@pytest.mark.parametrize("query, words", [
    (("n", 0.15, 0.9, 60, 2.0), "column gm_w: gm/ID = 60 is outside"),
    (("n", 0.15, 0.9, 0.5, 2.0), "column gm_w: gm/ID = 0.5 is outside"),
    (("n", 0.3, 0.9, 10, 2.0), "column l: no n rows at l = 0.3"),
    (("p", 0.15, 2.5, 10, 2.0), "column vds: 2.5 V is outside"),
    (("n", 0.15, 0.9, 10, 0.5), "column w: 0.5 um is below the least width"),
    (("n", 0.15, 0.9, float("nan"), 2.0), "must be a positive number"),
])
def test_lookup_refuses_a_query_outside_the_table(built, query, words):
    devices = lookup.load(built[("sky130", "tt")] / "device.csv")
    kind, length, vds, gm_id, width = query
    with pytest.raises(BohqaError, match=words):
        devices.at_gm_id(kind, length, vds, gm_id, width=width)


# ---------------------------------------------------------------- breaks and picks
def _curve(gm_id, vds=0.9, length=0.15):
    gm_id = numpy.asarray(gm_id, dtype=float)
    current = numpy.linspace(1e-6, 1e-4, len(gm_id))
    return pandas.DataFrame({"kind": "n", "w": 1.0, "l": length, "vds": vds,
                             "vgs": numpy.arange(len(gm_id)) * 0.05, "id_w": current, "gm_w": gm_id * current})


@pytest.mark.parametrize("gm_id, start", [
    ([10, 20, 19, 18, 17], 1),
    ([10, 19, 20, 18, 17], 2),
    ([20, 19, 18, 18.5, 17, 16], 3),
])
def test_falling_part_starts_after_the_peak_and_the_last_rise(gm_id, start):
    current = numpy.full(len(gm_id), 1e-6)
    assert lookup.monotonic_start(numpy.array(gm_id, dtype=float), current) == start


def test_a_rise_above_the_peak_is_named_and_a_falling_curve_is_not():
    assert lookup.breaks(_curve([10, 20, 19, 18, 17])).empty
    found = lookup.breaks(_curve([10, 20, 19, 19.5, 17]))
    assert len(found) == 1 and found.iloc[0]["vgs_from"] == pytest.approx(0.1)


def test_device_table_run_names_breaks(built):
    broken = pandas.read_csv(built[("sky130", "tt")] / "device_breaks.csv")
    assert set(broken.columns) >= {"kind", "l", "vds", "vgs_from", "vgs_to", "bin"}


def test_sky130_pmos_break_at_tt_and_lookup_on_the_falling_branch(built):
    """T-2: the 0.15 um PMOS at tt has a gm/ID that rises again, and a lookup there takes the falling branch."""
    kit = kits.load("sky130")
    length, width, vds = kit.TABLE_LENGTHS[0], kit.TABLE_FINGER, tables.corner(kit, "tt").vdd / 2
    folder = built[("sky130", "tt")]
    broken = pandas.read_csv(folder / "device_breaks.csv")
    rows = broken[(broken["kind"] == "p") & numpy.isclose(broken["l"], length) & numpy.isclose(broken["w"], width)]
    assert numpy.isclose(rows["vds"], vds).sum() == 1
    row = rows[numpy.isclose(rows["vds"], vds)].iloc[0]
    assert row["vgs_from"] < row["vgs_to"]
    assert row["bin"] in {f"pshort_model.{number}" for number in range(28, 33)}

    # A gm/ID taken inside the rise is met again below the rise and on the falling branch above it
    devices = lookup.load(folder / "device.csv")
    curve = devices.table[(devices.table["kind"] == "p") & numpy.isclose(devices.table["w"], width)
                          & numpy.isclose(devices.table["l"], length) & numpy.isclose(devices.table["vds"], vds)]
    gates = curve["vgs"].to_numpy()
    ratio = (curve["gm_w"] / curve["id_w"]).to_numpy()
    assert numpy.isfinite(ratio).all()
    inside = numpy.flatnonzero((gates > row["vgs_from"] + 1e-9) & (gates < row["vgs_to"] - 1e-9))
    assert len(inside)
    gm_id = ratio[inside[len(inside) // 2]]
    crossings = numpy.flatnonzero(numpy.diff(numpy.sign(ratio - gm_id)) != 0)
    assert (gates[crossings] < row["vgs_from"]).any() and (gates[crossings] >= row["vgs_to"]).any()

    found = devices.at_gm_id("p", length, vds, gm_id, width=width)["vgs"]
    falling = crossings[gates[crossings] >= row["vgs_to"]]
    assert len(falling) == 1
    assert gates[falling[0]] <= found <= gates[falling[0] + 1]
    assert (numpy.diff(ratio[gates >= gates[falling[0]]]) < 0).all()


# ---------------------------------------------------------------- bad tables
def test_missing_table_is_refused(tmp_path):
    with pytest.raises(BohqaError, match="does not exist"):
        lookup.load(tmp_path / "device.csv")


@pytest.mark.parametrize("text, words", [
    ("", "not a readable CSV"),
    ("kind,w,l\nn,1,0.15\n", "has no column vds"),
])
def test_garbled_table_is_refused(tmp_path, text, words):
    path = tmp_path / "device.csv"
    path.write_text(text)
    with pytest.raises(BohqaError, match=words):
        lookup.load(path)


def test_table_with_a_word_for_a_number_is_refused(built, tmp_path):
    table = pandas.read_csv(built[("sky130", "tt")] / "device.csv")
    table["gds_w"] = table["gds_w"].astype(object)
    table.loc[40, "gds_w"] = "many"
    table.to_csv(tmp_path / "device.csv", index=False)
    with pytest.raises(BohqaError, match="column gds_w: row 42 is not a finite number"):
        lookup.load(tmp_path / "device.csv")


@pytest.mark.parametrize("change, words", [
    (lambda table: table.iloc[::-1], "column vgs: sort order broken"),
    (lambda table: table.sort_values(["kind", "w", "l", "vgs", "vds"], kind="stable"), "column vds: sort order broken"),
    (lambda table: pandas.concat([table.iloc[:5], table.iloc[4:]]), "repeats the row before it"),
])
def test_table_with_a_broken_order_is_refused(built, tmp_path, change, words):
    table = change(pandas.read_csv(built[("sky130", "tt")] / "device.csv"))
    table.to_csv(tmp_path / "device.csv", index=False)
    with pytest.raises(BohqaError, match=words):
        lookup.load(tmp_path / "device.csv")


# ---------------------------------------------------------------- bad runs
def test_unknown_kit_is_refused(capsys, tmp_path):
    assert main(["tables", "--kit", "nokit", "--corner", "tt", "--out", str(tmp_path / "out")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("kit_name", KITS)
def test_unknown_corner_is_refused(capsys, tmp_path, kit_name):
    assert main(["tables", "--kit", kit_name, "--corner", "nocorner", "--out", str(tmp_path / "out")]) == 2
    assert "unknown corner 'nocorner'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("[[corner]\n", "not valid TOML"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "without a usable 'temp'"),
    ('[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 1.8\ntemp = 27\n', "no models for"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "odd"\ncap = "odd"\n', "sets res to 'odd'"),
    ('kind = "analog"\n', "lists no corner"),
])
def test_bad_limits_file_is_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BohqaError, match=words):
        tables.build("sky130", "tt", tmp_path / "out", limits=path)


class Broken:
    """A sweep that spoils the deck in one of three ways."""

    name = "broken"

    def __init__(self, how):
        self.how = how

    def circuit(self, context):
        return ["xbroken a 0 no_such_subcircuit"] if self.how == "netlist" else ["rbroken a 0 1k"]

    def control(self, context):
        return ["op", "quit"] if self.how == "early" else ["op"]

    def read(self, context):
        if self.how == "output":
            raise BohqaError("broken output")
        return {"broken": pandas.DataFrame({"value": [1.0]})}


@pytest.mark.parametrize("how, words", [
    ("netlist", "failed"),
    ("early", "stopped before its last sweep"),
    ("output", "broken output"),
])
def test_failed_run_writes_no_table(tmp_path, how, words):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "old.csv").write_text("left by an earlier run\n")
    with pytest.raises(BohqaError, match=words):
        tables.build("sky130", "tt", tmp_path, parts=[Broken(how)])
    assert not (tmp_path / "tt").exists()


def test_run_without_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BohqaError, match="ngspice is not on PATH"):
        tables.build("sky130", "tt", tmp_path, parts=[Broken("none")])


def test_garbled_sweep_output_is_refused(built, tmp_path):
    kit = kits.load("sky130")
    folder = built[("sky130", "tt")].parent / "tt.run"
    context = type("Context", (), {"kit": kit, "corner": tables.corner(kit, "tt"), "folder": tmp_path, "notes": []})
    for path in folder.glob("dev_*.txt"):
        (tmp_path / path.name).write_text(path.read_text())
    lines = (tmp_path / "dev_p_acd.txt").read_text().splitlines()
    (tmp_path / "dev_p_acd.txt").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(BohqaError, match="dev_p_acd.txt holds"):
        device.Sweep().read(context)
    (tmp_path / "dev_p_acd.txt").unlink()
    with pytest.raises(BohqaError, match="wrote no dev_p_acd.txt"):
        device.Sweep().read(context)


# ---------------------------------------------------------------- datasheet
def test_datasheet_without_tables_is_refused(tmp_path):
    from bohqa.tables import datasheet
    with pytest.raises(BohqaError, match="run make tables first|does not exist"):
        datasheet.write(tmp_path / "tables.rst", tmp_path / "build")
    assert not (tmp_path / "tables.rst").exists()


def _check_rows():
    from bohqa.tables import datasheet
    return {row[3]: row for row in datasheet.CHECK_ROWS}


def test_check_rows_name_tests_that_exist():
    for name in _check_rows():
        file, function = name.split("::")
        for kit_name in KITS if "KIT" in function else [None]:
            named = function.replace("KIT", kit_name) if kit_name else function
            assert f"def {named}(" in (ROOT / "tests" / file).read_text(), named


def test_single_device_check_row_gives_the_frequency_of_its_deck():
    row = _check_rows()["test_tables.py::test_capacitances_and_noise_match_a_single_device_deck"]
    assert f"at {SINGLE_DEVICE_FREQUENCY / 1e6:g} MHz," in row[1]


def test_v_r_check_rows_say_what_is_compared():
    rows = _check_rows()
    assert "second deck" in rows["test_tables_slice.py::test_v_r_matches_a_second_deck"][1]
    assert "same run" in rows["test_tables_slice.py::test_v_r_follows_the_operating_point"][1]


def test_datasheet_grid_fits_every_cell():
    from bohqa.tables import datasheet
    lines = datasheet.grid(["Corner", "V"], [["ss_cold", "1.5 k"], ["tt", "12"]]).splitlines()
    assert lines[0] == lines[2] == lines[-1] == "=======  ====="
    assert lines[3] == "ss_cold  1.5 k"
