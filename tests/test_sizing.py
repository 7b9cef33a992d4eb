# ---------------------------------------------------------------------------
# test_sizing.py   Sizing budgets, picks, hand checks and refusals
# ---------------------------------------------------------------------------

import math
import re

import numpy
import pandas
import pytest

from bohqa import kits, sizing, tables
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from bohqa.tables import lookup
from bohqa.tables import slice as slices

ROOT = sizing.Path(__file__).resolve().parents[1]
DESIGN = sizing.Design(5.0, 9.5, 1000.0, 20.0, 4.4, 1050.0, 0.45)


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def tt_tables(tmp_path_factory):
    """Every table of SKY130 at tt, and a limits file that names that corner alone."""
    root = tmp_path_factory.mktemp("tables")
    tables.build("sky130", "tt", root)
    text = (ROOT / "signoff" / "qavga_sky130.limits.toml").read_text()
    rows = text.index("[[spec]]")
    blocks = re.split(r"(?=\[\[corner\]\])", text[:rows])
    kept = [blocks[0]] + [block for block in blocks[1:] if re.search(r'name\s*=\s*"tt"', block)]
    limits = root / "limits.toml"
    limits.write_text("".join(kept) + text[rows:])
    return root, limits


@pytest.fixture(scope="module")
def problem(tt_tables):
    root, limits = tt_tables
    return sizing.Problem("sky130", 15, root, limits)


def _figures(bandwidth=1.5, thd=1.0, noise=5.0, supply=6e-3, span=0.1, range_db=18.0, step=0.1):
    gains = numpy.concatenate([[0.0], -numpy.full(31, step).cumsum()])
    gains[-1] = -range_db
    gains[1:-1] = numpy.linspace(-step, -range_db + step, 30)
    codes = [{"code": code, "gain": 10 ** (gain / 20), "bw_ghz": bandwidth, "thd_pct": thd}
             for code, gain in enumerate(gains)]
    return {"codes": codes, "noise_nv": noise, "supply_a": supply, "span_margin": span}


# ---------------------------------------------------------------- budgets
@pytest.mark.parametrize("row, inside, outside", [
    ("bandwidth",      {"bandwidth": 1.001},  {"bandwidth": 0.999}),
    ("thd",            {"thd": 2.999},        {"thd": 3.001}),
    ("noise",          {"noise": 14.99},      {"noise": 15.01}),
    ("supply_current", {"supply": 11.99e-3},  {"supply": 12.01e-3}),
    ("gain_range",     {"range_db": 16.01},   {"range_db": 15.99}),
    ("ladder_span",    {"span": 0.001},       {"span": -0.001}),
])
def test_each_budget_passes_just_inside_and_fails_just_past(problem, row, inside, outside):
    corner = problem.corners[0]
    assert sizing.margins(_figures(**inside), problem.limit, corner)[row][0] > 0
    assert sizing.margins(_figures(**outside), problem.limit, corner)[row][0] < 0


def test_least_step_is_held_to_the_designed_step(problem):
    corner = problem.corners[0]
    figures = _figures()
    gains = [20 * math.log10(entry["gain"]) for entry in figures["codes"]]
    for step, sign in ((0.0501, 1), (0.0499, -1)):
        changed = list(gains)
        changed[5] = changed[4] - step
        for entry, gain in zip(figures["codes"], changed):
            entry["gain"] = 10 ** (gain / 20)
        found = sizing.margins(figures, problem.limit, corner)["gain_monotonic"]
        assert numpy.sign(found[0]) == sign and found[1] == 4


# ---------------------------------------------------------------- picks
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_margin_is_picked_in_either_order(order):
    rows = {"tt": {"bandwidth": (0.30, 0), "thd": (0.20, 31)}, "ss_hot": {"bandwidth": (0.10, 0), "thd": (0.40, 0)}}
    assert sizing.least({corner: rows[corner] for corner in order}) == (0.10, "bandwidth", "ss_hot", 0)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_margin_of_each_row_is_picked_in_either_order(order):
    corners = {"tt": {"margins": {"thd": {"margin": 0.2, "code": 0}, "noise": {"margin": 0.5, "code": 0}}},
               "ss_hot": {"margins": {"thd": {"margin": 0.4, "code": 31}, "noise": {"margin": 0.3, "code": 0}}}}
    found = sizing.least_by_row({"corners": {corner: corners[corner] for corner in order}})
    assert found == {"thd": (0.2, "tt", 0), "noise": (0.3, "ss_hot", 0)}


def test_least_refuses_nothing():
    with pytest.raises(BohqaError, match="no margins"):
        sizing.least({})


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_skew_does_not_depend_on_the_order_of_corners(order):
    levels, spread, vdd = [0.60, 0.75, 0.55], [0.70, 0.62, 0.80], [1.08, 1.32, 1.08]
    found = sizing.skew(*([values[index] for index in order] for values in (levels, spread, vdd)))
    assert found[:2] == sizing.skew(levels, spread, vdd)[:2]
    share, margin, centres = found
    assert centres == [levels[index] for index in order]
    for centre, width, supply in zip(levels, spread, vdd):
        assert centre + share * width <= supply - 0.15 - margin + 1e-9
        assert centre - (1 - share) * width >= 0.04 + margin - 1e-9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_headroom_windows_place_the_centres_where_one_level_each_cannot(order):
    # a slow corner whose fixed centre sits high and a fast one whose centre sits low leave no share that
    # fits both, and windows that let each centre move by 0.15 V fit both
    levels, spread, vdd = [0.86, 0.65], [0.67, 0.92], [1.08, 1.32]
    fixed = sizing.skew(*([values[index] for index in order] for values in (levels, spread, vdd)))
    assert fixed[1] < 0
    windows = [(level - 0.15, level + 0.15) for level in levels]
    found = sizing.skew(*([values[index] for index in order] for values in (windows, spread, vdd)))
    share, margin, centres = found
    assert margin > 0 and margin > fixed[1]
    for (low, high), centre, width, supply in zip([windows[index] for index in order], centres,
                                                  [spread[index] for index in order], [vdd[index] for index in order]):
        assert low - 1e-12 <= centre <= high + 1e-12
        assert centre + share * width <= supply - 0.15 - margin + 1e-9
        assert centre - (1 - share) * width >= 0.04 + margin - 1e-9
    assert share == sizing.skew(windows, spread, vdd)[0]


def test_empty_headroom_window_is_refused():
    with pytest.raises(BohqaError, match="headroom window from 0.7 V down to 0.6 V is empty"):
        sizing.skew([(0.7, 0.6)], [0.5], [1.2])


# ---------------------------------------------------------------- hand checks
def test_output_time_constant_in_closed_form(problem):
    """DR-2: tau = R_out/2 against every output capacitance, with the recombination stages' conductance."""
    data = problem.data["tt"]
    figures = sizing.predict(problem.kit, DESIGN, data, problem.sheets, 15, codes=(0,), thd=False)
    passive = data.passive[data.passive["device"] == problem.kit.LOAD_RESISTOR]
    body = passive.loc[passive["w"].idxmax()]
    length = body["w"] * (DESIGN.r_out / 2 - body["end"]) / body["sheet"]
    half = body["sheet"] * length / body["w"] + body["end"]
    row = data.slice(DESIGN.density2)
    vds = 0.9 - problem.kit.SLICE_TAIL_VOLTAGE
    drains, conductance = 0.0, 1 / half
    for kind, transconductance, tail in (("n", row["gm_n"], row["itail_n"]), ("p", row["gm_p"], row["itail_p"])):
        width = slices.PAIR_WIDTH[kind] * DESIGN.multiplier2
        device = data.devices.at_gm_id(kind, problem.kit.L_MIN[kind], vds, transconductance / (tail / 2), width=width)
        drains += 15 * device["cdd_w"] * width
        conductance += 15 * device["gds_w"] * width
    capacitance = 100e-15 + 30e-15 + drains + (body["cap_area"] * body["w"] * length + body["cap_end"]) / 2
    assert figures["tau_out"] == pytest.approx(capacitance / conductance, rel=0.02)


def test_code_zero_gain_is_the_product_of_the_stages(problem):
    data = problem.data["tt"]
    figures = sizing.predict(problem.kit, DESIGN, data, problem.sheets, 15, codes=(0,), thd=False)
    stage1, stage2 = data.slice(DESIGN.density1), data.slice(DESIGN.density2)
    gm1 = stage1["gm_peak"] * DESIGN.multiplier1
    gm2 = (stage2["gm_n"] + stage2["gm_p"]) * DESIGN.multiplier2
    hand = 15 * figures["ratio_in"] * gm1 * figures["middle_resistance"] * figures["ratio_inter"] * gm2 \
        * figures["out_resistance"]
    assert figures["codes"][0]["gain"] == pytest.approx(hand, rel=0.05)


def test_coupling_ratios_take_each_gate_drain_capacitance_times_its_stage_gain(problem):
    """Miller: a first-stage gate carries C_gd times g_m1 R_mid, a recombination gate C_gd times N g_m2 R_out."""
    data = problem.data["tt"]
    figures = sizing.predict(problem.kit, DESIGN, data, problem.sheets, 15, codes=(0,), thd=False)
    vds = 0.9 - problem.kit.SLICE_TAIL_VOLTAGE
    stages = ((DESIGN.density1, DESIGN.multiplier1, figures["gm1"] * figures["middle_resistance"]),
              (DESIGN.density2, DESIGN.multiplier2, 15 * figures["gm2"] * figures["out_resistance"]))
    for (density, multiplier, gain), found in zip(stages, (figures["gate1"], figures["gate2"])):
        row = data.slice(density)
        for kind, transconductance, tail in (("n", row["gm_n"], row["itail_n"]), ("p", row["gm_p"], row["itail_p"])):
            width = slices.PAIR_WIDTH[kind] * multiplier
            device = data.devices.at_gm_id(kind, problem.kit.L_MIN[kind], vds, transconductance / (tail / 2),
                                           width=width)
            assert gain > 0 and device["cgd_w"] > 0
            assert found[kind] == pytest.approx((device["cgg_w"] + device["cgd_w"] * gain) * width, rel=0.02)
            assert found[kind] > device["cgg_w"] * width


def test_bandwidth_where_the_two_poles_give_half_the_power(problem):
    """The -3 dB point found on |H| of both poles by bisection, against the closed form, and 1/(2 pi tau) above it."""
    figures = sizing.predict(problem.kit, DESIGN, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)
    taus = (figures["tau_middle"], figures["tau_out"])
    low, high = 1e6, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        power = 1 / math.prod(1 + (2 * math.pi * middle * tau) ** 2 for tau in taus)
        low, high = (middle, high) if power > 0.5 else (low, middle)
    assert figures["codes"][0]["bw_ghz"] == pytest.approx(low / 1e9, rel=0.01)
    assert figures["codes"][0]["bw_ghz"] < 1 / (2 * math.pi * max(taus)) / 1e9


def test_noise_against_the_thermal_noise_of_the_first_stage_and_r_int(problem):
    """White drain noise of the four first-stage devices and R_int's two halves, referred to the input.

    R_b and flicker noise are left out of the hand figure, so it must sit a little below the prediction.
    """
    data = problem.data["tt"]
    figures = sizing.predict(problem.kit, DESIGN, data, problem.sheets, 15, codes=(0,), thd=False)
    kt = 1.380649e-23 * (27 + 273.15)
    row = data.slice(DESIGN.density1)
    vds = 0.9 - problem.kit.SLICE_TAIL_VOLTAGE
    devices = 0.0
    for kind, transconductance, tail in (("n", row["gm_n"], row["itail_n"]), ("p", row["gm_p"], row["itail_p"])):
        width = slices.PAIR_WIDTH[kind] * DESIGN.multiplier1
        found = data.devices.at_gm_id(kind, problem.kit.L_MIN[kind], vds, transconductance / (tail / 2), width=width)
        devices += 2 * found["sid_100meg_w"] * width
    resistor = 2 * 4 * kt / figures["middle_resistance"]
    referred = (devices + resistor) / (15 * (figures["ratio_in"] * figures["gm1"]) ** 2)

    # R_b through its coupling corner, averaged over a fine grid of the band
    bias = sizing.bias_resistors(problem.kit, data, problem.sheets,
                                 {kind: figures["gate1"][kind] for kind in ("n", "p")}, {"n": 0.0, "p": 0.0})
    band = numpy.linspace(1e6, 1e9, 200001)
    share = numpy.mean(1 / (1 + (2 * math.pi * band * bias["input_tau"]) ** 2))
    referred += 4 * kt * bias["input_value"] * share / (15 * figures["ratio_in"] ** 2)
    hand = math.sqrt(referred) * 1e9
    assert figures["noise_nv"] == pytest.approx(hand, rel=0.05)


def test_supply_is_the_sum_of_the_tails_and_budgets(problem):
    data = problem.data["tt"]
    figures = sizing.predict(problem.kit, DESIGN, data, problem.sheets, 15, codes=(0,), thd=False)
    stage1, stage2 = data.slice(DESIGN.density1), data.slice(DESIGN.density2)
    tails = 15 * ((stage1["itail_n"] + stage1["itail_p"]) / 2 * DESIGN.multiplier1
                  + (stage2["itail_n"] + stage2["itail_p"]) / 2 * DESIGN.multiplier2)
    assert figures["supply_a"] == pytest.approx(tails + 1.6e-3, rel=0.05)


# ---------------------------------------------------------------- refusals
def test_unknown_kit_is_refused(capsys, tmp_path):
    assert main(["size", "--kit", "nokit", "--out", str(tmp_path / "sizing.json")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


@pytest.mark.parametrize("slices_count", [14, 0, -1])
def test_even_or_no_slices_are_refused(tmp_path, slices_count):
    with pytest.raises(BohqaError, match="odd and positive"):
        sizing.size("sky130", tmp_path / "sizing.json", n=slices_count)
    assert not (tmp_path / "sizing.json").exists()


def test_missing_tables_are_refused(tmp_path):
    with pytest.raises(BohqaError, match="does not exist|run make tables first"):
        sizing.size("sky130", tmp_path / "sizing.json", tables_root=tmp_path / "none")
    assert not (tmp_path / "sizing.json").exists()


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("[[spec]\n", "not valid TOML"),
    ('[[spec]]\nname = "bandwidth"\nmin = 1.0\n', "lacks the rows"),
    ('[[spec]]\nname = "noise"\nmax = "15"\n', "no usable max"),
])
def test_bad_limits_are_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BohqaError, match=words):
        sizing.limits("sky130", path)


def test_a_specification_that_no_design_meets_is_refused_with_its_budget(tt_tables, tmp_path):
    root, limits = tt_tables
    text = limits.read_text()
    asking = tmp_path / "limits_100ghz.toml"
    asking.write_text(re.sub(r'(figure = "ac.bw_ghz"\nmin    = )1.0', r"\g<1>100", text))
    assert "min    = 100" in asking.read_text()
    with pytest.raises(sizing.Infeasible, match="misses bandwidth at tt"):
        sizing.size("sky130", tmp_path / "sizing.json", tables_root=root, limits_file=asking,
                    densities=(10.0,), iterations=20)
    assert not (tmp_path / "sizing.json").exists()
    assert (tmp_path / "sizing.refused.json").exists()


def test_a_design_that_meets_every_row_is_written(tt_tables, tmp_path):
    root, limits = tt_tables
    margin, row, corner, code, document = sizing.size("sky130", tmp_path / "sizing.json", tables_root=root,
                                                      limits_file=limits, densities=(5.0, 20.0), iterations=60)
    assert margin >= 0 and (tmp_path / "sizing.json").exists()
    assert set(document["corners"]) == {"tt"} and len(document["corners"]["tt"]["predicted"]["gain_db"]) == 32


# ---------------------------------------------------------------- headroom
def headroom_data(kind="n", steep=3.0, tail=None, vdd=1.2):
    """A corner whose tail conductance is STEEP times larger below 0.15 V than above it."""
    kit = kits.load("sg13g2")
    tail = numpy.linspace(0.05, 0.5, 91) if tail is None else tail
    conductance = numpy.where(tail < 0.15, steep, 1.0) * 1e-6
    current = 5e-6 + numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(tail) * conductance[1:])])
    gate = 0.5 + 1.1 * tail if kind == "n" else 0.7 - 1.1 * tail
    rows = pandas.DataFrame({"density_ua_um": 2.5, "v_tail": tail, f"gate_{kind}": gate, f"itail_{kind}": current})
    data = sizing.CornerData.__new__(sizing.CornerData)
    data.kit, data.corner, data.headroom_rows = kit, tables.Corner("tt", "tt", vdd, 27.0), rows
    return data


@pytest.mark.parametrize("kind", ["n", "p"])
def test_tail_runs_down_to_where_its_conductance_doubles(kind):
    (low, high), (least, greatest) = headroom_data(kind).headroom(2.5, kind, 0.54)
    assert 0.145 <= low <= 0.16
    assert high == pytest.approx(0.275 + 0.6 - 0.54)
    levels = sorted([0.5 + 1.1 * low, 0.5 + 1.1 * high] if kind == "n" else [0.7 - 1.1 * low, 0.7 - 1.1 * high])
    assert (least, greatest) == pytest.approx(levels)


def test_tail_just_inside_its_conductance_limit_runs_to_the_sweep_start():
    assert headroom_data(steep=1.9).headroom(2.5, "n", 0.54)[0][0] == pytest.approx(0.05)
    assert headroom_data(steep=2.1).headroom(2.5, "n", 0.54)[0][0] > 0.14


@pytest.mark.parametrize("tail, words", [
    (numpy.linspace(0.5, 0.05, 91), "does not rise"),
    (numpy.linspace(0.05, 0.25, 41), "does not reach the tables' tail voltage"),
    (numpy.linspace(0.05, 0.3, 51), "below the tail's greatest"),
    (numpy.array([0.05, numpy.nan, 0.5]), "not finite"),
])
def test_garbled_headroom_table_is_refused(tail, words):
    with pytest.raises(BohqaError, match=words):
        headroom_data(tail=tail).headroom(2.5, "n", 0.54)


def test_headroom_of_a_missing_density_is_refused():
    with pytest.raises(BohqaError, match="fewer than three points"):
        headroom_data().headroom(5.0, "n", 0.54)


# ---------------------------------------------------------------- ladder law and area
def test_unit_current_keeps_the_ratio_through_the_step_resistance(problem):
    """Replica law: 31 I_u R_u = (dV_31/V_R) V_R at the corner, and R_u carries the tt string current."""
    law = problem.ladder_law(DESIGN.density1, DESIGN.ratio)
    v_r = float(problem.data["tt"].slice(DESIGN.density1)["v_r"])
    assert law["r_step_tt"] == pytest.approx(DESIGN.ratio * v_r / 50e-6)
    entry = law["corners"]["tt"]
    assert entry["r_step"] == pytest.approx(law["r_step_tt"], rel=1e-3)
    assert 31 * entry["i_unit"] * entry["r_step"] == pytest.approx(DESIGN.ratio * v_r, rel=1e-9)
    assert entry["string_31"] == pytest.approx(50e-6, rel=1e-3)


def test_supply_carries_the_dac_and_both_strings_at_code_31(problem):
    alone = sizing.predict(problem.kit, DESIGN, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)
    table, figures = problem.evaluate(DESIGN, codes=(0, 31), thd=False)
    string = problem.ladder_law(DESIGN.density1, DESIGN.ratio)["corners"]["tt"]["string_31"]
    assert figures["tt"]["supply_a"] == pytest.approx(alone["supply_a"] + 3 * string, rel=1e-9)


def test_area_of_the_gate_resistors_and_capacitors_by_hand(problem):
    """60 gate resistors: length from the sheet and end resistance, times width plus spacing; MIM plates with spacing."""
    kit = problem.kit
    passive = problem.data["tt"].passive
    document = {"n": 15, "r_int_ohm": [1000.0] * 15, "r_out_ohm": 1000.0,
                "coupling": {"c_in_f": 200e-15, "r_b_ohm": 1e6, "c_inter_f": 150e-15, "r_bi_ohm": 2e6,
                             "bias_resistor": kit.BIAS_RESISTOR, "load_resistor": kit.LOAD_RESISTOR,
                             "capacitor": "mim"},
                "ladders": {"r_step_ohm_tt": 2000.0}}
    found = sizing.area(kit, passive, document)
    width = min(kit.RESISTOR_WIDTHS)
    row = passive[(passive["device"] == kit.BIAS_RESISTOR) & numpy.isclose(passive["w"], width)].iloc[0]
    length = width * (1e6 - row["end"]) / row["sheet"]
    assert found["items_um2"]["gate_resistors"] == pytest.approx(60 * length * (width + kit.RESISTOR_SPACE), rel=1e-6)
    mim = passive[passive["kind"] == "capacitor"].iloc[0]
    side = math.sqrt(found["items_um2"]["input_capacitors"] / 60) - kit.MIM_SPACE
    assert mim["cap_area"] * side ** 2 + 4 * mim["cap_perimeter"] * side == pytest.approx(200e-15, rel=1e-6)
    assert found["total_um2"] == pytest.approx(sum(found["items_um2"].values()) - found["items_um2"]["ladder_strings"]
                                               + 15000.0)


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "area"\nmax = 40000\nstretch = true\n', None),
    ('[[spec]]\nname = "area"\nmax = "big"\nstretch = true\n', "no usable bound"),
    ('[[spec]]\nname = "noise"\nmax = 15\n', "no stretch row area"),
])
def test_area_stretch_limit_is_read_or_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    if words is None:
        assert sizing.stretch_limit(path, "area") == ("max", 40000.0)
    else:
        with pytest.raises(BohqaError, match=words):
            sizing.stretch_limit(path, "area")
