# ---------------------------------------------------------------------------
# test_sizing.py   Sizing budgets, picks, hand checks and refusals
# ---------------------------------------------------------------------------

import json
import math
import re

import numpy
import pandas
import pytest

from bohqa import kits, ladder, netlist, path, sizing, smallsignal, tables
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from bohqa.tables import slice as slices

ROOT = sizing.Path(__file__).resolve().parents[1]
DESIGN = sizing.Design(5.0, 9.5, 1000.0, 20.0, 4.4, 1050.0, 0.45)

# Hand checks against the prediction, which the hand figures follow term by term
HAND_TOLERANCE = 1e-3

# Search of the shared sizing: both stages at one density
SEARCH_DENSITY    = 5.0
SEARCH_ITERATIONS = 40


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def problem(tt_tables, tt_limits):
    return sizing.Problem("sky130", 15, tt_tables / "sky130", tt_limits)


@pytest.fixture(scope="module")
def sized(tt_tables, tt_limits, tmp_path_factory):
    """One small search at tt: one pair of densities and few iterations."""
    out = tmp_path_factory.mktemp("sized") / "sizing.json"
    return out, sizing.size("sky130", out, tables_root=tt_tables / "sky130", limits_file=tt_limits,
                            densities=(SEARCH_DENSITY,), iterations=SEARCH_ITERATIONS)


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


@pytest.mark.parametrize("step, sign", [(0.0001, 1), (-0.0001, -1), (0.0499, 1)])
def test_least_step_is_held_to_the_specification(problem, step, sign):
    """Against the row's 0 dB, in units of the designed step, so that a step below the designed one still passes."""
    figures = _figures()
    gains = [20 * math.log10(entry["gain"]) for entry in figures["codes"]]
    gains[9] = gains[8] - step
    for entry, gain in zip(figures["codes"], gains):
        entry["gain"] = 10 ** (gain / 20)
    found = sizing.margins(figures, problem.limit, problem.corners[0])["gain_monotonic_spec"]
    assert numpy.sign(found[0]) == sign and found[1] == 8
    assert found[0] == pytest.approx(step / 0.05)


# ---------------------------------------------------------------- picks
@pytest.mark.parametrize("reverse", [False, True])
def test_margins_take_the_least_bandwidth_and_the_greatest_thd_over_codes(problem, reverse):
    figures = _figures()
    for entry in figures["codes"]:
        entry["bw_ghz"] = {3: 1.10, 20: 1.30}.get(entry["code"], 1.50)
        entry["thd_pct"] = {7: 2.50, 25: 2.00}.get(entry["code"], 1.00)
    if reverse:
        figures["codes"].reverse()
    found = sizing.margins(figures, problem.limit, problem.corners[0])
    assert found["bandwidth"] == (pytest.approx(0.10), 3)
    assert found["thd"] == (pytest.approx(1 - 2.5 / 3), 7)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("share, refused", [(1.001, False), (0.999, True)])
def test_ladder_ratio_is_refused_just_past_the_least_step(order, share, refused):
    """tt sets the least common ratio and ss_hot the greatest; the chosen ratio lies RATIO_MARGIN above the least."""
    chosen = 0.6 * (1 + sizing.RATIO_MARGIN)
    windows = [ladder.Window("tt", 0.3, 0.6, 2.0), ladder.Window("ss_hot", 0.3, 0.5, chosen * share)]
    windows = [windows[index] for index in order]
    if refused:
        with pytest.raises(BohqaError, match=r"at 5 uA/um no dV_31/V_R keeps both the range \(tt\) and the least "
                                             r"step \(ss_hot\)"):
            sizing.ladder_ratio(windows, 5.0)
    else:
        assert sizing.ladder_ratio(windows, 5.0) == pytest.approx(chosen)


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


@pytest.mark.parametrize("order", [("gain_range", "thd"), ("thd", "gain_range")])
def test_least_refuses_a_margin_that_is_not_a_number_in_either_order(order):
    rows = {"gain_range": (0.1, 31), "thd": (float("nan"), 0)}
    with pytest.raises(BohqaError, match="margin of thd at tt is nan"):
        sizing.least({"tt": {row: rows[row] for row in order}})


@pytest.mark.parametrize("figure, code", [("thd_pct", 5), ("bw_ghz", 0), ("gain", 31), ("noise_nv", None),
                                          ("supply_a", None), ("span_margin", None)])
def test_margins_refuse_a_prediction_that_is_not_a_number(problem, figure, code):
    figures = _figures()
    (figures if code is None else figures["codes"][code])[figure] = float("nan")
    with pytest.raises(BohqaError, match="not a finite number"):
        sizing.margins(figures, problem.limit, problem.corners[0])


def test_margins_refuse_a_gain_that_is_not_positive(problem):
    figures = _figures()
    figures["codes"][7]["gain"] = 0.0
    with pytest.raises(BohqaError, match="gain that is not positive"):
        sizing.margins(figures, problem.limit, problem.corners[0])


class Read(Exception):
    """The folder that the sizing would read its first tables from."""


def test_default_tables_are_those_of_the_project_from_any_folder(tmp_path, monkeypatch):
    def corner_data(kit, corner, folder):
        raise Read(folder)

    monkeypatch.setattr(sizing, "CornerData", corner_data)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(Read) as read:
        sizing.Problem("sky130")
    assert read.value.args[0] == tables.ROOT / "build" / "sky130" / "tables" / "tt"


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


def hand(problem, design, n=15):
    """Code-0 figures of DESIGN at tt from the tables and the circuit equations alone."""
    kit, data = problem.kit, problem.data["tt"]
    passive = data.passive
    vds = problem.corners[0].vdd / 2 - kit.SLICE_TAIL_VOLTAGE

    def resistor(kind, width, value):
        row = passive[(passive["device"] == kind) & numpy.isclose(passive["w"], width)].iloc[0]
        length = width * (value - row["end"]) / row["sheet"]
        return row["sheet"] * length / width + row["end"], row["cap_area"] * width * length + row["cap_end"]

    def pair(density, multiplier):
        row = data.slice(density)
        found = {}
        for kind in ("n", "p"):
            width = slices.PAIR_WIDTH[kind] * multiplier
            figures = data.devices.at_gm_id(kind, kit.L_MIN[kind], vds, row[f"gm_{kind}"] / (row[f"itail_{kind}"] / 2),
                                            width=width)
            found[kind] = {key: figures[f"{key}_w"] * width for key in ("gds", "cgg", "cgd", "sid_1meg", "sid_100meg")}
        return row, found

    # transconductances at zero input, the first stage's from its swept curve
    curve = pandas.read_csv(data.folder / "slice_curve.csv")
    curve = curve[numpy.isclose(curve["density_ua_um"], design.density1)]
    gm1 = float(numpy.interp(0.0, curve["vid"], curve["gm"])) * design.multiplier1
    _, first = pair(design.density1, design.multiplier1)
    row2, second = pair(design.density2, design.multiplier2)
    gm2 = (row2["gm_n"] + row2["gm_p"]) * design.multiplier2

    # loads: half of each resistor against the drains on its node
    wide, narrow = max(kit.RESISTOR_WIDTHS), min(kit.RESISTOR_WIDTHS)
    half_int = resistor(kit.LOAD_RESISTOR, wide, design.r_int / 2)[0]
    half_out = resistor(kit.LOAD_RESISTOR, wide, design.r_out / 2)[0]
    middle = 1 / (1 / half_int + first["n"]["gds"] + first["p"]["gds"])
    output = 1 / (1 / half_out + n * (second["n"]["gds"] + second["p"]["gds"]))

    # gates: C_gg and C_gd times the gain to the drain node
    gate1 = {kind: first[kind]["cgg"] + first[kind]["cgd"] * gm1 * middle for kind in ("n", "p")}
    gate2 = {kind: second[kind]["cgg"] + second[kind]["cgd"] * n * gm2 * output for kind in ("n", "p")}

    # Bias resistors are drawn at tt for the coupling capacitor alone, at 0.8 of the 1 MHz corner. The
    # model takes each network's time constant with the larger C_gg and no Miller part.
    networks = {}
    for name, coupling, gates, devices in (("input", 200e-15, gate1, first), ("inter", 150e-15, gate2, second)):
        value, body = resistor(kit.BIAS_RESISTOR, narrow, 1 / (2 * math.pi * 0.8e6 * coupling))
        tau = value * (coupling + max(devices[kind]["cgg"] for kind in ("n", "p")) + body / 2)
        omega = 2 * math.pi * 10e6 * tau
        networks[name] = {"value": value, "tau": tau, "high_pass": omega / math.sqrt(1 + omega ** 2),
                          "ratio": numpy.mean([coupling / (coupling + gates[kind] + body / 2) for kind in ("n", "p")])}
    ratio_in, ratio_inter = networks["input"]["ratio"], networks["inter"]["ratio"]
    gain = (n * ratio_in * gm1 * middle * ratio_inter * gm2 * output * networks["input"]["high_pass"]
            * networks["inter"]["high_pass"])

    # noise over 1 MHz to 1 GHz: white and 1/f drain noise from the table's 1 MHz point, R_int's halves, and R_b
    # through its coupling corner
    kt = 1.380649e-23 * (27 + 273.15)
    band = numpy.linspace(1e6, 1e9, 200001)

    def mean(values):
        return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(band)) / (band[-1] - band[0]))

    white = sum(first[kind]["sid_100meg"] for kind in ("n", "p"))
    flicker = max(sum(first[kind]["sid_1meg"] for kind in ("n", "p")) - white, 0.0)
    drains = 2 * mean(white + flicker * 1e6 / band)
    referred = (drains + 2 * 4 * kt / half_int) / (n * (ratio_in * gm1) ** 2)
    tau = networks["input"]["tau"]
    referred += (4 * kt * networks["input"]["value"] * mean(1 / (1 + (2 * math.pi * band * tau) ** 2))
                 / (n * ratio_in ** 2))
    return {"gain": gain, "gate1": gate1, "gate2": gate2, "noise_nv": math.sqrt(referred) * 1e9,
            "flicker": flicker}


def test_code_zero_gain_in_closed_form(problem):
    """N slices of both stages' g_m on their loads, behind the coupling dividers and both high-pass corners."""
    figures = sizing.predict(problem.kit, DESIGN, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)
    assert figures["codes"][0]["gain"] == pytest.approx(hand(problem, DESIGN)["gain"], rel=HAND_TOLERANCE)


def test_coupling_ratios_take_each_gate_drain_capacitance_times_its_stage_gain(problem):
    """Miller: a first-stage gate carries C_gd times g_m1 R_mid, a recombination gate C_gd times N g_m2 R_out."""
    figures = sizing.predict(problem.kit, DESIGN, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)
    found = hand(problem, DESIGN)
    for stage in ("gate1", "gate2"):
        for kind in ("n", "p"):
            assert figures[stage][kind] == pytest.approx(found[stage][kind], rel=HAND_TOLERANCE)


def test_bandwidth_where_the_two_poles_give_half_the_power(problem):
    """The -3 dB point found on |H| of both poles by bisection, against the closed form, and 1/(2 pi tau) above it."""
    figures = sizing.predict(problem.kit, DESIGN, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)
    taus = (figures["tau_middle"], figures["tau_out"])
    low, high = 1e6, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        power = 1 / math.prod(1 + (2 * math.pi * middle * tau) ** 2 for tau in taus)
        low, high = (middle, high) if power > 0.5 else (low, middle)
    assert figures["bw_two_pole_ghz"] == pytest.approx(low / 1e9, rel=0.01)
    assert figures["bw_two_pole_ghz"] < 1 / (2 * math.pi * max(taus)) / 1e9


def test_first_stage_noise_in_closed_form(problem):
    """Every term of the first-stage noise estimate, with the band averages taken on a fine grid, agrees with it."""
    figures = sizing.predict(problem.kit, DESIGN, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)
    found = hand(problem, DESIGN)
    assert found["flicker"] > 0
    assert figures["noise_first_stage_nv"] == pytest.approx(found["noise_nv"], rel=HAND_TOLERANCE)


def test_bandwidth_peaking_and_noise_come_from_the_nodal_model(problem):
    """The figures that the margins judge are the nodal model's at the same levels, and its noise holds more
    than the first-stage estimate, because the recombination stage and R_out add to it."""
    data = problem.data["tt"]
    levels = sizing.corner_levels(data, DESIGN)
    figures = sizing.predict(problem.kit, DESIGN, data, problem.sheets, 15, codes=(0, 31), thd=False, levels=levels)
    model = smallsignal.Model(sizing.path_sizing(problem.kit, DESIGN, 15, problem.sheets, {"tt": levels}),
                              data.model_data(problem.sheets["nominal"]))
    for entry in figures["codes"]:
        found, _ = model.figures(entry["code"])
        assert entry["bw_ghz"] == found["bw_ghz"]
        assert entry["peaking_db"] == found["peaking_db"]
        assert entry["nodal_gain"] == found["gain"]
    assert figures["noise_nv"] == model.figures(0)[0]["noise_nv"]
    assert figures["noise_nv"] > figures["noise_first_stage_nv"]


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


def test_a_specification_that_no_design_meets_is_refused_with_its_budget(tt_tables, tt_limits, tmp_path):
    text = tt_limits.read_text()
    asking = tmp_path / "limits_100ghz.toml"
    asking.write_text(re.sub(r'(figure = "ac.bw_ghz"\nmin    = )1.0', r"\g<1>100", text))
    assert "min    = 100" in asking.read_text()
    with pytest.raises(sizing.Infeasible, match="misses bandwidth at tt"):
        sizing.size("sky130", tmp_path / "sizing.json", tables_root=tt_tables / "sky130", limits_file=asking,
                    densities=(10.0,), iterations=20)
    assert not (tmp_path / "sizing.json").exists()
    assert (tmp_path / "sizing.refused.json").exists()


def test_a_design_that_meets_every_row_is_written(sized):
    out, (margin, row, corner, code, document) = sized
    assert margin >= 0 and out.exists()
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


@pytest.mark.parametrize("share, refused", [(0.999, False), (1.001, True)])
def test_ladder_strings_over_their_budget_are_refused(problem, share, refused):
    """Two strings of seven steps in the widest load resistor, their bodies against the 3000 um2 of ladders and DAC."""
    kit = problem.kit
    passive = problem.data["tt"].passive
    width = max(kit.RESISTOR_WIDTHS)
    row = passive[(passive["device"] == kit.LOAD_RESISTOR) & numpy.isclose(passive["w"], width)].iloc[0]
    length = share * 3000.0 / (2 * (width + kit.RESISTOR_SPACE))
    document = {"n": 15, "r_int_ohm": [1000.0] * 15, "r_out_ohm": 1000.0,
                "coupling": {"c_in_f": 200e-15, "r_b_ohm": 1e6, "c_inter_f": 150e-15, "r_bi_ohm": 2e6,
                             "bias_resistor": kit.BIAS_RESISTOR, "load_resistor": kit.LOAD_RESISTOR,
                             "capacitor": "mim"},
                "ladders": {"r_step_ohm_tt": (row["sheet"] * length / width + row["end"]) / 7}}
    if refused:
        with pytest.raises(BohqaError, match="ladder strings take 300[0-9] um2, more than the 3000 um2 budget"):
            sizing.area(kit, passive, document)
    else:
        assert sizing.area(kit, passive, document)["items_um2"]["ladder_strings"] == pytest.approx(2997.0)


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


# ---------------------------------------------------------------- record
def test_record_draws_the_bias_resistors_that_the_prediction_takes(problem, sized, tt_tables, tmp_path, monkeypatch):
    """R_b and R_bi of sizing.json, as the schematic draws them, are the values and bodies of the prediction."""
    out, (*_, document) = sized
    design = sizing.Design(document["stage1"]["density_ua_um"], document["stage1"]["multiplier"],
                           document["r_int_ohm"][0], document["stage2"]["density_ua_um"],
                           document["stage2"]["multiplier"], document["r_out_ohm"], document["ratio"])
    taken, original = [], sizing.resistor_body

    def spy(data, kind, value_tt, nominal, width):
        found = original(data, kind, value_tt, nominal, width)
        if kind == problem.kit.BIAS_RESISTOR:
            taken.append((value_tt, found[2]))
        return found

    monkeypatch.setattr(sizing, "resistor_body", spy)
    sizing.predict(problem.kit, design, problem.data["tt"], problem.sheets, 15, codes=(0,), thd=False)

    # the schematic's loader asks for every corner of the kit, which the tt entry stands in for here
    every = dict(document, corners={corner.name: document["corners"]["tt"] for corner in tables.corners(problem.kit)})
    (tmp_path / "sizing.json").write_text(json.dumps(every))
    drawn = netlist.bodies(problem.kit, path.load(tmp_path / "sizing.json"), tt_tables / "sky130")
    coupling = document["coupling"]
    assert [value for value, _ in taken] == pytest.approx([coupling["r_b_ohm"], coupling["r_bi_ohm"]], rel=1e-12)
    assert [length for _, length in taken] == pytest.approx([drawn["r_b"].l, drawn["r_bi"].l], rel=1e-12)


def test_record_gives_the_least_step_and_its_margin_against_the_specification(sized):
    """The range and steps are judged on the QA model's gain, which sizing.json keeps beside the nodal one."""
    out, (*_, document) = sized
    entry = document["corners"]["tt"]
    gains = entry["predicted"]["qa_gain_db"]
    least = min(first - second for first, second in zip(gains, gains[1:]))
    assert entry["predicted"]["least_step_db"] == pytest.approx(least)
    assert entry["margins"]["gain_monotonic_spec"]["margin"] == pytest.approx(least / 0.05)
    assert entry["margins"]["gain_monotonic"]["margin"] == pytest.approx(least / 0.05 - 1)


# ---------------------------------------------------------------- study
def cost_file(folder, thd_seconds=5.0, ac_seconds=1.0, workers=4):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cost.json").write_text(json.dumps({"thd_seconds_mean": thd_seconds, "thd_runs": 56,
                                                  "ac_seconds_mean": ac_seconds, "ac_runs": 224,
                                                  "workers": workers, "wall_seconds": 120.0}))
    return folder / "cost.json"


def check_file(folder):
    """A whole path check, every prediction 5% high at tt and 1% high elsewhere, so that tt is the worst corner."""
    rows = []
    for corner in [corner.name for corner in tables.corners(kits.load("sky130"))]:
        share = 0.05 if corner == "tt" else 0.01
        for code in range(32):
            for figure, value in (("gain", 10.0 - code * 0.55), ("bandwidth", 1.5 + code * 0.1),
                                  ("noise", 5.0 + code), ("peaking", 0.1 * code)):
                judged = figure != "peaking"
                rows.append({"corner": corner, "code": code, "figure": figure, "judged": judged,
                             "predicted": value * (1 + share), "schematic": value,
                             "difference": share if judged else "", "difference_db": ""})
        for code in (0, 1, 2, 4, 8, 16, 24, 31):
            rows.append({"corner": corner, "code": code, "figure": "thd", "judged": False,
                         "predicted": 1.0 + share, "schematic": 1.0, "difference": share, "difference_db": ""})
    pandas.DataFrame(rows).to_csv(folder / "pathcheck.csv", index=False)


@pytest.mark.parametrize("seconds, within", [(12.8, True), (12.9, False)])
def test_study_projects_the_block_benches_on_the_workers_of_its_run(sized, tt_tables, tmp_path, seconds, within):
    """224 ac and 224 thd runs at 4 workers reach half of the 60-minute CI limit at 32.14 s a pair of runs."""
    out, (*_, document) = sized
    folder = tmp_path / "build" / "sky130"
    folder.mkdir(parents=True)
    # the schematic's loader asks for every corner of the kit, which the tt entry stands in for here
    every = dict(document, corners={corner.name: document["corners"]["tt"] for corner in tables.corners(kits.load("sky130"))})
    (folder / "sizing.json").write_text(json.dumps(every))
    (folder / "tables").symlink_to(tt_tables / "sky130")
    cost_file(folder / "pathcheck", thd_seconds=seconds, ac_seconds=32.14 - 12.85)
    check_file(folder / "pathcheck")
    text = sizing.datasheet(tmp_path / "sizing.rst", tmp_path / "build", ("sky130",)).read_text()
    text = " ".join(text.split())
    minutes = (seconds + 32.14 - 12.85) * 224 / 4 / 60
    assert f"{seconds:.1f} s each" in text
    assert f"224 runs of each, which at these times project to {minutes:.1f} minutes on 4 cores" in text
    assert f"project to {minutes:.1f} minutes on 4 cores from the path checks above" in text
    assert ("within half of the 60-minute CI limit" in text) == within
    assert ("more than half of the 60-minute CI limit" in text) == (not within)
    assert "224 of 224" in text and "+5.0%" in text and "Every code at tt" in text


def test_study_refuses_a_garbled_sizing(tmp_path):
    folder = tmp_path / "build" / "sky130"
    folder.mkdir(parents=True)
    (folder / "sizing.json").write_text('{"kit": "sky130",')
    with pytest.raises(BohqaError, match="sizing file .*sizing.json is not valid JSON"):
        sizing.datasheet(tmp_path / "sizing.rst", tmp_path / "build", ("sky130",))
    assert not (tmp_path / "sizing.rst").exists()
