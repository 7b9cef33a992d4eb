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
    assert found == sizing.skew(levels, spread, vdd)
    share, margin = found
    for centre, width, supply in zip(levels, spread, vdd):
        assert centre + share * width <= supply - 0.15 - margin + 1e-9
        assert centre - (1 - share) * width >= 0.04 + margin - 1e-9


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
