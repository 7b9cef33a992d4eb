# ---------------------------------------------------------------------------
# test_path.py   Signal path netlist, its sizing file and benches
# ---------------------------------------------------------------------------

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy
import pandas
import pytest

from bohqa import benches, conditions, kits, netlist, path, spice, tables
from bohqa.errors import BohqaError
from bohqa.tables import lookup
from bohqa.tables import slice as slices
from conftest import SPICE_RUNS, TABLE_CORNER

ROOT  = Path(__file__).resolve().parents[1]
KITS  = ("sky130", "sg13g2")
CASES = {kit: ROOT / "tests" / "cases" / f"sizing_example_{kit}.json" for kit in KITS}
N     = 15

# Codes of the gain law, and the corner of every real run here
CODES  = (0, 16, 31)
CORNER = TABLE_CORNER

# Hand check of the code-0 gain against the simulated one
HAND_TOLERANCE = 0.20

# Hand integration of the printed noise spectrum against the noise figure
NOISE_TOLERANCE = 0.02

# Window check of DR-16, in points of THD
WINDOW_TOLERANCE = 0.1

# Cores that the projection of the thd row spreads over
CORES = 8


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def ac_runs(tmp_path_factory):
    """Folder of the ac runs, one KIT_CODE folder each."""
    return tmp_path_factory.mktemp("ac")


@pytest.fixture(scope="module")
def gains(tt_tables, ac_runs):
    """The ac and noise figures of both kits at every code of CODES."""
    jobs = [(kit, code) for kit in KITS for code in CODES]

    def run(job):
        kit, code = job
        started = time.monotonic()
        figures = benches.run(kit, CORNER, CASES[kit], code, "ac", ac_runs / f"{kit}_{code}",
                              tables_root=tt_tables / kit)
        return job, {**figures, "seconds": time.monotonic() - started}

    with ThreadPoolExecutor(min(SPICE_RUNS, len(jobs))) as pool:
        found = dict(pool.map(run, jobs))
    for (kit, code), figures in found.items():
        print(f"ac {kit} {CORNER} code {code:2d}: {figures['gain']:.4f} ({figures['gain_db']:+.2f} dB), "
              f"{figures['bw_ghz']:.3f} GHz, {figures['phase_deg']:+.1f} degrees at 10 MHz, peaking "
              f"{figures['peaking_db']:.2f} dB at {figures['peak_ghz']:.3f} GHz, {figures['vn_in_nv']:.2f} nV/rtHz, "
              f"{figures['seconds']:.1f} s")
    return found


def example(kit="sky130"):
    return json.loads(CASES[kit].read_text())


def refused(write_params, data, words):
    with pytest.raises(BohqaError, match=words):
        path.load(write_params(data))


def instances(text, models):
    """Instance lines of TEXT whose model is one of MODELS."""
    return [line.split() for line in text.splitlines() if line.startswith("X") and set(line.split()) & set(models)]


def path_text(tt_tables, kit="sky130", n=N, **options):
    found = path.load(CASES[kit])
    found = replace(found, n=n, r_int=found.r_int[:n])
    return netlist.path_subckt(kits.load(kit), found, tt_tables / kit, **options)


# ---------------------------------------------------------------- sizing file
def test_example_sizing_files_load():
    for kit in KITS:
        found = path.load(CASES[kit])
        assert (found.kit, found.n, len(found.r_int)) == (kit, N, N)
        assert set(found.corners) == {corner.name for corner in tables.corners(kits.load(kit))}


def test_missing_or_garbled_file_is_refused(tmp_path, write_params):
    with pytest.raises(BohqaError, match="does not exist"):
        path.load(tmp_path / "none.json")
    refused(write_params, '{"kit": "sky130", "n": 15,', "not valid JSON")
    refused(write_params, "[1, 2]", "must hold a JSON object")


@pytest.mark.parametrize("keys", [("n",), ("stage1",), ("stage2", "multiplier"), ("r_out_ohm",),
                                  ("coupling", "c_in_f"), ("coupling", "bias_resistor"), ("reserve", "middle_f"),
                                  ("corners", "ss_hot"), ("corners", "tt", "dv31"), ("corners", "ff_hot", "skew_p")])
def test_missing_key_is_refused_by_name(write_params, keys):
    data = example()
    entry = data
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    refused(write_params, data, f"lacks '{'.'.join(keys)}'")


@pytest.mark.parametrize("n", [14, 0, -1, 2.0, True])
def test_even_or_empty_slice_count_is_refused(write_params, n):
    data = example()
    data["n"] = n
    refused(write_params, data, "n must be an odd whole number")


@pytest.mark.parametrize("count", [14, 16, 1])
def test_r_int_of_the_wrong_length_is_refused(write_params, count):
    data = example()
    data["r_int_ohm"] = [2000] * count
    refused(write_params, data, f"r_int_ohm must list one value for each of the 15 slices, not {count} values")


@pytest.mark.parametrize("keys, value, words", [
    (("r_out_ohm",), -1000, "r_out_ohm must not be negative"),
    (("coupling", "c_inter_f"), -1.5e-13, "coupling.c_inter_f must not be negative"),
    (("stage1", "density_ua_um"), 0, "stage1.density_ua_um must be greater than 0"),
    (("stage2", "multiplier"), float("nan"), "stage2.multiplier must be a finite number"),
    (("coupling", "r_b_ohm"), float("inf"), "coupling.r_b_ohm must be a finite number"),
    (("r_int_ohm", 3), -2000, r"r_int_ohm\.3 must not be negative"),
    (("r_int_ohm", 0), float("nan"), r"r_int_ohm\.0 must be a finite number"),
    (("reserve", "output_f"), -3e-14, "reserve.output_f must not be negative"),
    (("corners", "ss_cold", "vbp1"), -0.1, "corners.ss_cold.vbp1 must not be negative"),
    (("corners", "tt", "dv31"), float("inf"), "corners.tt.dv31 must be a finite number"),
    (("corners", "tt", "skew_n"), 1.2, "corners.tt.skew_n must lie in 0 to 1"),
    (("corners", "tt", "vcm"), "0.9", "corners.tt.vcm must be a finite number"),
    (("kit",), "nokit", "unknown kit 'nokit'"),
    (("coupling", "bias_resistor"), "rhigh", "coupling.bias_resistor is 'rhigh', which sky130 does not have"),
    (("coupling", "capacitor"), "cap_cmim", "coupling.capacitor is 'cap_cmim'"),
    (("corners", "nominal"), {}, "corners.nominal is no corner of sky130"),
])
def test_bad_value_or_name_is_refused_by_name(write_params, keys, value, words):
    data = example()
    entry = data
    for key in keys[:-1]:
        entry = entry[key]
    entry[keys[-1]] = value
    refused(write_params, data, words)


# ---------------------------------------------------------------- bodies
def test_bodies_are_drawn_for_their_values_at_tt(tt_tables):
    for kit_name in KITS:
        kit = kits.load(kit_name)
        found = path.load(CASES[kit_name])
        table = netlist.passive_table(kit, tt_tables / kit_name)
        drawn = netlist.bodies(kit, found, tt_tables / kit_name)
        for role, value in (("r_b", found.r_b), ("r_bi", found.r_bi), ("r_out", found.r_out / 2),
                            ("r_int_p0", found.r_int[N // 2] / 2)):
            body = drawn[role]
            row = table[(table["device"] == body.kind) & numpy.isclose(table["w"], body.w)].iloc[0]
            assert row["sheet"] * body.l / body.w + row["end"] == pytest.approx(value, rel=1e-9)
        for role, value in (("c_in", found.c_in), ("c_inter", found.c_inter), ("reserve_output", found.reserve_output)):
            body = drawn[role]
            row = table[table["device"] == body.kind].iloc[0]
            assert row["cap_area"] * body.w * body.l + row["cap_perimeter"] * 2 * (body.w + body.l) == \
                pytest.approx(value, rel=1e-9)


def test_value_below_the_ends_of_its_width_is_refused(tt_tables):
    kit = kits.load("sky130")
    table = netlist.passive_table(kit, tt_tables / "sky130")
    with pytest.raises(BohqaError, match="below the .* ohm of its ends"):
        netlist.resistor_body(table, "res_high_po", 0.35, 500)


def test_missing_passive_table_is_refused(tmp_path):
    with pytest.raises(BohqaError, match="run make tables first"):
        netlist.passive_table(kits.load("sky130"), tmp_path)


# ---------------------------------------------------------------- netlist
@pytest.mark.parametrize("kit_name", KITS)
def test_netlist_has_no_ideal_resistor_or_capacitor(tt_tables, kit_name):
    text = path_text(tt_tables, kit_name)
    elements = [line for line in text.splitlines() if line and line[0] not in "*.+"]
    assert elements and all(line[0] in "Xx" for line in elements)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("n", [N, 5, 1])
def test_netlist_holds_every_coupling_bias_and_pair_cell(tt_tables, kit_name, n):
    kit = kits.load(kit_name)
    text = path_text(tt_tables, kit_name, n)
    capacitors = instances(text, kit.CAPACITORS.values())
    resistors = instances(text, kit.RESISTORS.values())
    assert len([line for line in capacitors if {"inp", "inn"} & set(line)]) == 4 * n
    assert len([line for line in capacitors if line[1].startswith("g2") and line[2].startswith("mid")]) == 4 * n
    assert len([line for line in resistors if line[2].startswith("g1")]) == 4 * n
    assert len([line for line in resistors if line[2].startswith("g2")]) == 4 * n
    assert len([line for line in text.splitlines() if line.startswith("X") and line.endswith(netlist.STAGES[0])]) == n
    assert len([line for line in text.splitlines() if line.startswith("X") and line.endswith(netlist.STAGES[1])]) == n


@pytest.mark.parametrize("n, taps", [(N, [f"m{i}" for i in range(7, 0, -1)] + [f"p{i}" for i in range(8)]),
                                     (5, ["m2", "m1", "p0", "p1", "p2"]), (1, ["p0"])])
def test_taps_are_named_by_slice_index(tt_tables, n, taps):
    lines = path_text(tt_tables, "sky130", n).splitlines()
    header = next(line for line in lines if line.startswith(".subckt qavga_path"))
    assert header.split()[2:] == ["inp", "inn", "outp", "outn", "vcm", *[f"tn_{tag}" for tag in taps],
                                  *[f"tp_{tag}" for tag in taps], "vg2n", "vg2p", "vbn1", "vbp1", "vbn2", "vbp2",
                                  "vdd", "vss"]


def test_positive_gate_takes_tap_plus_i_and_negative_gate_tap_minus_i(tt_tables):
    kit = kits.load("sky130")
    resistors = instances(path_text(tt_tables), kit.RESISTORS.values())
    sources = {line[2]: line[1] for line in resistors if line[2].startswith("g1")}
    for index in netlist.slice_indices(N):
        for kind in ("n", "p"):
            assert sources[f"g1{kind}a_{netlist.tag(index)}"] == f"t{kind}_{netlist.tag(index)}"
            assert sources[f"g1{kind}b_{netlist.tag(index)}"] == f"t{kind}_{netlist.tag(-index)}"


def test_recombination_side_a_is_coupled_from_the_node_that_first_stage_side_b_drives(tt_tables):
    kit = kits.load("sky130")
    text = path_text(tt_tables)
    drivers = {line[1]: line[2] for line in instances(text, kit.CAPACITORS.values()) if line[1].startswith("g2")}
    for index in netlist.slice_indices(N):
        name = netlist.tag(index)
        first = next(line.split() for line in text.splitlines() if line.startswith(f"Xs1_{name} "))
        outp, outn = first[5], first[6]
        for kind in ("n", "p"):
            assert drivers[f"g2{kind}a_{name}"] == outp
            assert drivers[f"g2{kind}b_{name}"] == outn


def test_reserve_capacitors_are_flagged_and_can_be_left_out(tt_tables):
    kit = kits.load("sky130")
    full = instances(path_text(tt_tables), kit.CAPACITORS.values())
    bare = instances(path_text(tt_tables, reserve=False), kit.CAPACITORS.values())
    reserve = [line for line in full if line[0].startswith("Xreserve_")]
    assert len(reserve) == 2 * N + 2
    assert sorted(map(tuple, bare)) == sorted(tuple(line) for line in full if line not in reserve)


def test_stage_devices_are_the_unit_slice_in_whole_fingers(tt_tables):
    kit = kits.load("sky130")
    found = path.load(CASES["sky130"])
    for stage, name in ((found.stage1, netlist.STAGES[0]), (found.stage2, netlist.STAGES[1])):
        unit = slices.unit_slice(kit, stage.density)
        cell = netlist.stage_cell(kit, stage, name)
        for role, device in cell.devices.items():
            assert device.w == pytest.approx(unit.devices[role].w * stage.multiplier)
            assert device.finger_w == pytest.approx(unit.devices[role].w)


# ---------------------------------------------------------------- bench
@pytest.mark.parametrize("skew", [0.5, 0.8, 0.0])
def test_skewed_taps_keep_the_differential_offset(skew):
    step = 0.01
    for index in range(8):
        positive = benches.tap_level(1.0, skew, index, step)
        negative = benches.tap_level(1.0, skew, -index, step)
        assert positive - negative == pytest.approx(index * step)
        assert positive - 1.0 == pytest.approx(skew * index * step)


def test_bench_drives_the_taps_of_its_code(tt_tables):
    kit = kits.load("sg13g2")
    found = path.load(CASES["sg13g2"])
    corner = tables.corner(kit, "ss_hot")
    levels = found.corners["ss_hot"]
    lines = benches.bench(kit, corner, found, 31, "ac", tables_root=tt_tables / "sg13g2")
    sources = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("vt")}
    assert sources["tn_p7"] - sources["tn_m7"] == pytest.approx(7 * levels.dv31)
    assert sources["tp_p0"] == pytest.approx(levels.vbp1)
    assert f".param vdd={corner.vdd}" in lines


@pytest.mark.parametrize("code, analysis, words", [(32, "ac", "ladder code 32"), (-1, "ac", "ladder code -1"),
                                                    (1.5, "ac", "ladder code 1.5"), (0, "noise", "unknown analysis")])
def test_bench_refuses_a_code_or_analysis_it_has_not(tt_tables, code, analysis, words):
    kit = kits.load("sky130")
    with pytest.raises(BohqaError, match=words):
        benches.bench(kit, tables.corner(kit, CORNER), path.load(CASES["sky130"]), code, analysis,
                      tables_root=tt_tables / "sky130")


def test_thd_bench_sets_every_coupled_gate_from_its_bias(tt_tables):
    kit = kits.load("sky130")
    lines = benches.bench(kit, tables.corner(kit, CORNER), path.load(CASES["sky130"]), 31, "thd",
                          tables_root=tt_tables / "sky130")
    conditions = [line for line in lines if line.startswith(".ic ")]
    assert len(conditions) == 8 * N
    assert "uic" not in " ".join(line for line in lines if line.startswith("tran"))
    assert all(f"{benches.STEP:g} " in line and line.endswith(f" 0 {benches.STEP:g}")
               for line in lines if line.startswith("tran"))


def test_missing_or_broken_figure_is_refused():
    log = "gain_db = 1.2e+01\ngain = 3.98e+00\n"
    with pytest.raises(BohqaError, match="printed no bw_ghz"):
        spice.read_figures(log + "phase_deg = 1\n", benches.FIGURES["ac"], "ac run")
    with pytest.raises(BohqaError, match="printed bw_ghz = nan"):
        spice.read_figures(log + "bw_ghz = nan\nphase_deg = 1\n", benches.FIGURES["ac"], "ac run")
    with pytest.raises(BohqaError, match="printed bw_ghz as 'fast'"):
        spice.read_figures(log + "bw_ghz = fast\n", benches.FIGURES["ac"], "ac run")


def test_a_figure_printed_twice_is_refused():
    log = "".join(f"{name} = 1.0\n" for name in benches.FIGURES["ac"])
    assert spice.read_figures(log, benches.FIGURES["ac"], "ac run")["vn_in_nv"] == 1.0
    with pytest.raises(BohqaError, match="ac run printed vn_in_nv more than once"):
        spice.read_figures(log + "vn_in_nv = 2.0\n", benches.FIGURES["ac"], "ac run")


def test_ac_bench_takes_the_noise_of_the_band_from_one_differential_source(tt_tables):
    kit = kits.load("sky130")
    lines = benches.bench(kit, tables.corner(kit, CORNER), path.load(CASES["sky130"]), 0, "ac",
                          tables_root=tt_tables / "sky130")
    assert [line for line in lines if line[:1] in ("v", "e") and line.split()[1] in ("in", "inp", "inn")] == \
        ["vin in 0 dc 0 ac 1", "einp inp 0 in 0 0.5", "einn inn 0 in 0 -0.5"]
    assert f"noise v(outp,outn) vin dec {benches.NOISE_POINTS} 1e+06 1e+09" in lines
    lines = benches.bench(kit, tables.corner(kit, CORNER), path.load(CASES["sky130"]), 0, "thd",
                          tables_root=tt_tables / "sky130")
    assert f"vin in 0 dc 0 ac 1 sin(0 {{amp}} {benches.FREQUENCY:g})" in lines


@pytest.mark.parametrize("peak, gain, expected", [(2.0, 1.0, 6.0206), (1.0, 1.0, 0.0), (0.999, 1.0, 0.0),
                                                  (1.001, 1.0, 0.00868)])
def test_peaking_is_the_largest_gain_over_the_reference_gain(peak, gain, expected):
    assert benches.peaking(peak, gain, "ac run") == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("peak, gain", [(1.0, 0.0), (0.0, 1.0), (1.0, -1.0)])
def test_peaking_without_a_gain_is_refused(peak, gain):
    with pytest.raises(BohqaError, match="ac run printed a gain of .* which give no peaking"):
        benches.peaking(peak, gain, "ac run")


@pytest.mark.parametrize("swing, passes", [(408.1, False), (407.9, True), (392.1, True), (391.9, False)])
def test_thd_swing_is_refused_just_past_two_percent_either_side_of_400_mvppd(swing, passes):
    if passes:
        benches.check_swing(swing, "thd run")
    else:
        with pytest.raises(BohqaError, match=f"thd run reached {swing:.1f} mVppd at the output, not 400 mVppd "
                                             "within 2%"):
            benches.check_swing(swing, "thd run")


@pytest.mark.parametrize("swing", [float("nan"), 0.0, -400.0])
def test_thd_swing_that_is_no_reading_is_refused(swing):
    with pytest.raises(BohqaError, match="not 400 mVppd within 2%"):
        benches.check_swing(swing, "thd run")


# ---------------------------------------------------------------- ac runs
@pytest.mark.parametrize("kit", KITS)
def test_gain_falls_with_the_code_and_the_band_is_finite(gains, kit):
    found = [gains[kit, code] for code in CODES]
    assert found[0]["gain"] > found[1]["gain"] > found[2]["gain"] > 0
    assert all(0 < figures["bw_ghz"] < benches.AC_STOP / 1e9 for figures in found)


@pytest.mark.parametrize("kit", KITS)
def test_path_is_not_inverting(gains, kit):
    assert all(abs(gains[kit, code]["phase_deg"]) < 30 for code in CODES)


@pytest.mark.parametrize("kit", KITS)
def test_peaking_is_read_from_the_printed_peak(gains, kit):
    for code in CODES:
        figures = gains[kit, code]
        assert figures["peak_gain"] >= figures["gain"]
        assert figures["peaking_db"] == pytest.approx(20 * math.log10(figures["peak_gain"] / figures["gain"]))


# ---------------------------------------------------------------- noise
@pytest.mark.parametrize("kit", KITS)
def test_noise_is_the_rms_average_over_linear_frequency(gains, ac_runs, kit):
    """The printed figure against the spectrum of the same run, integrated by trapezoid over linear frequency."""
    spectrum = pandas.read_csv(ac_runs / f"{kit}_0" / benches.NOISE_SPECTRUM, sep=r"\s+")
    frequency, density = spectrum["frequency"].to_numpy(), spectrum["inoise_spectrum"].to_numpy()
    assert (frequency[0], frequency[-1]) == pytest.approx(conditions.NOISE_BAND_HZ)
    linear = math.sqrt(numpy.trapezoid(density ** 2, frequency) / (frequency[-1] - frequency[0])) * 1e9
    logarithmic = math.sqrt(numpy.trapezoid(density ** 2, numpy.log(frequency))
                            / math.log(frequency[-1] / frequency[0])) * 1e9
    found = gains[kit, 0]["vn_in_nv"]
    print(f"noise {kit} {CORNER} code 0: {found:.3f} nV/rtHz printed, {linear:.3f} by trapezoid over linear "
          f"frequency ({found / linear - 1:+.2%}), {logarithmic:.3f} over log frequency, {len(frequency)} points")
    assert found == pytest.approx(linear, rel=NOISE_TOLERANCE)
    assert abs(logarithmic / linear - 1) > 5 * NOISE_TOLERANCE


# ---------------------------------------------------------------- failed runs
def test_a_measure_that_fails_is_refused(tt_tables, tmp_path, monkeypatch):
    """The sweep stops below the bandwidth, so no -3 dB crossing is found, though the noise after it runs."""
    monkeypatch.setattr(benches, "AC_STOP", 3e8)
    with pytest.raises(BohqaError, match=r"ngspice run of sky130 tt .* failed: Error: measure +f3db"):
        benches.run("sky130", CORNER, CASES["sky130"], 0, "ac", tmp_path / "run", tables_root=tt_tables / "sky130")
    assert "vn_in_nv = " in (tmp_path / "run" / "tables.log").read_text()


def test_a_noise_analysis_that_fails_after_a_good_sweep_is_refused(tt_tables, tmp_path, monkeypatch):
    """The noise analysis is left under KLU, which ngspice refuses, after the ac figures are printed."""
    bench = benches.bench
    monkeypatch.setattr(benches, "bench", lambda *arguments, **options: [
        line for line in bench(*arguments, **options) if line != "option sparse"])
    with pytest.raises(BohqaError, match="ngspice run of sky130 tt .* failed: Error: Noise simulation"):
        benches.run("sky130", CORNER, CASES["sky130"], 0, "ac", tmp_path / "run", tables_root=tt_tables / "sky130")
    assert "bw_ghz = " in (tmp_path / "run" / "tables.log").read_text()


# ---------------------------------------------------------------- hand check
def hand_gain(tt_tables, kit_name, conductance):
    """Code-0 gain from the tables: each stage's gm on its load, every gate behind its coupling divider."""
    kit = kits.load(kit_name)
    found = path.load(CASES[kit_name])
    rows = pandas.read_csv(tt_tables / kit_name / CORNER / "slice.csv")
    devices = lookup.load(tt_tables / "devices" / kit_name / CORNER / "device.csv")
    table = netlist.passive_table(kit, tt_tables / kit_name)
    drawn = netlist.bodies(kit, found, tt_tables / kit_name)
    levels = found.corners[CORNER]
    loads = {1: found.r_int[N // 2] / 2, 2: found.r_out / 2}
    copies = {1: 1, 2: found.n}
    stages, notes = {}, []
    for number, stage, coupling, body in ((1, found.stage1, found.c_in, drawn["r_b"]),
                                          (2, found.stage2, found.c_inter, drawn["r_bi"])):
        row = rows[numpy.isclose(rows["density_ua_um"], stage.density)].iloc[0]
        body_load = netlist.body_capacitance(table, body) / 2
        current = {"n": row["itail_n"] / 2, "p": row["itail_p"] / 2}
        drain = levels.vcm - kit.SLICE_TAIL_VOLTAGE
        transconductance, output = 0.0, 0.0
        for kind in ("n", "p"):
            width = slices.PAIR_WIDTH[kind] * stage.multiplier
            gm = row[f"gm_{kind}"] * stage.multiplier
            figures = devices.at_gm_id(kind, kit.L_MIN[kind], drain, row[f"gm_{kind}"] / current[kind], width)
            ratio = coupling / (coupling + figures["cgg_w"] * width + body_load)
            transconductance += ratio * gm
            output += figures["gds_w"] * width
            notes.append(f"stage {number} {kind}: ratio {ratio:.4f} (gate {figures['cgg_w'] * width * 1e15:.1f} fF, "
                         f"body {body_load * 1e15:.1f} fF)")
        load = 1 / (1 / loads[number] + copies[number] * output) if conductance else loads[number]
        stages[number] = copies[number] * transconductance * load
        notes.append(f"stage {number}: gain {stages[number]:.3f} on {load:.0f} ohm")
    return stages[1] * stages[2], notes


def _hand_check(tt_tables, gains, kit, conductance):
    expected, notes = hand_gain(tt_tables, kit, conductance)
    simulated = gains[kit, 0]["gain"]
    print(f"hand {kit}: {'; '.join(notes)}; product {expected:.3f} against {simulated:.3f} simulated, "
          f"{expected / simulated - 1:+.1%}")
    assert expected == pytest.approx(simulated, rel=HAND_TOLERANCE)


GM_PEAK_MISS = ("listed miss: gm on R/2 alone leaves out the drain conductance of the pair devices, 15 slices of "
                "which share the output, so the product reads 9.63 against 5.20 simulated on SKY130 (+85%) and "
                "9.98 against 5.09 on SG13G2 (+96%)")


@pytest.mark.xfail(strict=True, reason=GM_PEAK_MISS)
@pytest.mark.parametrize("kit", KITS)
def test_code_0_gain_against_gm_on_half_the_load(tt_tables, gains, kit):
    _hand_check(tt_tables, gains, kit, conductance=False)


@pytest.mark.parametrize("kit", KITS)
def test_code_0_gain_against_gm_on_half_the_load_and_the_drains(tt_tables, gains, kit):
    _hand_check(tt_tables, gains, kit, conductance=True)


# ---------------------------------------------------------------- thd runs
@pytest.fixture(scope="module")
def thd_times():
    return {}


def test_thd_window_twice_as_long_agrees(tt_tables, tmp_path, thd_times):
    """DR-16 at SKY130 tt code 31, the first run timed alone."""
    started = time.monotonic()
    short = benches.run("sky130", CORNER, CASES["sky130"], 31, "thd", tmp_path / "short",
                        tables_root=tt_tables / "sky130")
    thd_times["sky130"] = time.monotonic() - started
    long = benches.run("sky130", CORNER, CASES["sky130"], 31, "thd", tmp_path / "long", periods=2,
                       tables_root=tt_tables / "sky130")
    print(f"thd sky130 {CORNER} code 31: {short['thd_pct']:.4f}% over one period, {long['thd_pct']:.4f}% over two, "
          f"at {short['vout_mvppd']:.1f} mVppd out from {short['vin_mvppd']:.1f} mVppd in")
    assert abs(short["thd_pct"] - long["thd_pct"]) < WINDOW_TOLERANCE


def test_thd_run_time_projects_the_thd_row(tt_tables, tmp_path, thd_times):
    started = time.monotonic()
    found = benches.run("sg13g2", CORNER, CASES["sg13g2"], 31, "thd", tmp_path / "run",
                        tables_root=tt_tables / "sg13g2")
    thd_times["sg13g2"] = time.monotonic() - started
    if "sky130" not in thd_times:
        started = time.monotonic()
        benches.run("sky130", CORNER, CASES["sky130"], 31, "thd", tmp_path / "sky130", tables_root=tt_tables / "sky130")
        thd_times["sky130"] = time.monotonic() - started

    count = benches.CODES * len(tables.corners(kits.load("sky130")))
    projected = count * sum(thd_times.values()) / CORES
    print(f"thd sg13g2 {CORNER} code 31: {found['thd_pct']:.4f}% at {found['vout_mvppd']:.1f} mVppd out; one run "
          f"takes {thd_times['sky130']:.1f} s on SKY130 and {thd_times['sg13g2']:.1f} s on SG13G2, so the thd row "
          f"of {count} runs a kit projects to {projected / 60:.1f} min on {CORES} cores")
    assert abs(found["vout_mvppd"] / (benches.SWING * 1e3) - 1) <= benches.SWING_TOLERANCE
    assert math.isfinite(projected) and projected > 0
