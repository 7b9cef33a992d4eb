# ---------------------------------------------------------------------------
# test_smallsignal.py   Nodal model of the path against hand and ngspice
# ---------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy
import pandas
import pytest

from bohqa import benches, conditions, kits, path, smallsignal, tables
from bohqa.errors import BohqaError
from bohqa.tables import lookup
from conftest import TABLE_CORNER

ROOT  = Path(__file__).resolve().parents[1]
KITS  = ("sky130", "sg13g2")
CASES = {kit: ROOT / "tests" / "cases" / f"sizing_example_{kit}.json" for kit in KITS}

# Tolerances of the hand and schematic checks
HAND_GAIN       = 0.02
SCHEMATIC_BAND  = 0.10
SCHEMATIC_NOISE = 0.10
FEED_THROUGH    = 0.20

FEED_THROUGH_HZ = 10e9


def model(tt_tables, kit_name, capacitances=True, source=None):
    kit = kits.load(kit_name)
    data = smallsignal.Corner.from_tables(kit, tables.corner(kit, TABLE_CORNER), tt_tables / kit_name)
    return smallsignal.Model(path.load(source or CASES[kit_name]), data, capacitances=capacitances)


def divider(omega, coupling, body, resistance):
    """Share of a driving node that a coupled gate takes, against its body and its bias resistor."""
    return 1j * omega * coupling / (1j * omega * (coupling + body / 2) + 1 / resistance)


def series(omega, coupling, body, resistance):
    """Admittance of a coupling capacitor in series with the gate behind it."""
    gate = 1j * omega * body / 2 + 1 / resistance
    return 1 / (1 / (1j * omega * coupling) + 1 / gate)


# ---------------------------------------------------------------- hand checks
@pytest.mark.parametrize("kit", KITS)
def test_code_zero_gain_without_device_capacitance_is_gm_on_its_loads(tt_tables, kit):
    """Each stage's g_m on R/2 with both drains' g_ds, behind the coupling dividers, times N."""
    found = model(tt_tables, kit, capacitances=False)
    point = found.operating_point(0)
    omega = 2 * math.pi * conditions.REFERENCE_HZ
    sizing = found.sizing
    first = {kind: point["devices"][kind, "a"] for kind in ("n", "p")}
    second = {kind: found.stage2[kind]["device"] for kind in ("n", "p")}

    gm1 = sum(first[kind]["gm"][0] for kind in ("n", "p"))
    middle = (1 / found.r_int[0] + sum(first[kind]["gds"][0] for kind in ("n", "p"))
              + 1j * omega * (found.body_int[0] / 2 + sizing.reserve_middle)
              + 2 * series(omega, sizing.c_inter, found.body_bi, found.r_bi))
    gm2 = sum(second[kind]["gm"] for kind in ("n", "p"))
    output = (1 / found.r_out + found.n * sum(second[kind]["gds"] for kind in ("n", "p"))
              + 1j * omega * (found.body_out / 2 + sizing.reserve_output + conditions.LOAD_F))
    hand = abs(found.n * divider(omega, sizing.c_in, found.body_b, found.r_b) * gm1 / middle
               * divider(omega, sizing.c_inter, found.body_bi, found.r_bi) * gm2 / output)
    figures, _ = found.figures(0)
    print(f"{kit}: model {figures['gain']:.4f}, hand {hand:.4f}")
    assert figures["gain"] == pytest.approx(hand, rel=HAND_GAIN)


@pytest.mark.parametrize("kit", KITS)
def test_clipped_code_at_ten_gigahertz_is_the_gate_drain_feed_through(tt_tables, kit):
    """At code 31 and 10 GHz the clipped slices pass the input through C_gd of their first stage.

    Hand, slice by slice: each gate takes its side's input through C_c against its C_gg and R_b's body. Each
    pair's tail node is one node, driven by both gates through g_m and C_gs and loaded by the tail and the
    source junctions, so a clipped pair's conducting device still gives g_m (v_g - v_tail). Each middle node
    takes that less j omega C_gd v_g from both devices of its side and has R_int/2, both drains, the reserve
    and the interstage branches on it. The recombination stage drives the output with g_m2 less j omega C_gd2
    through the interstage divider, and the output carries R_out/2, the load, the reserve and every drain.
    """
    found = model(tt_tables, kit)
    point = found.operating_point(31)
    omega = 2 * math.pi * FEED_THROUGH_HZ
    sizing = found.sizing
    second = {kind: found.stage2[kind]["device"] for kind in ("n", "p")}
    ratio2 = sizing.c_inter / (sizing.c_inter + sum(second[kind]["cgg"] for kind in ("n", "p")) / 2
                               + found.body_bi / 2)
    drive2 = sum(second[kind]["gm"] - 1j * omega * second[kind]["cgd"] for kind in ("n", "p"))
    output = (1 / found.r_out + found.n * sum(second[kind]["gds"] + 1j * omega * second[kind]["cdd"]
                                              for kind in ("n", "p"))
              + 1j * omega * (found.body_out / 2 + sizing.reserve_output + conditions.LOAD_F))

    total = 0
    for index in range(found.n):
        devices = {key: {name: value[index] for name, value in figures.items()}
                   for key, figures in point["devices"].items()}
        into = {"a": 0, "b": 0}
        for kind in ("n", "p"):
            gates = {side: 0.5 * (1 if side == "a" else -1) * sizing.c_in
                     / (sizing.c_in + devices[kind, side]["cgg"] + found.body_b / 2) for side in ("a", "b")}
            tail = devices[kind, "tail"]
            load = tail["gds"] + 1j * omega * tail["cdd"]
            drive = 0
            for side in ("a", "b"):
                device = devices[kind, side]
                through = device["gm"] + 1j * omega * (device["cgg"] - device["cgd"])
                load += through + device["gds"] + 1j * omega * (device["cdd"] - device["cgd"])
                drive += through * gates[side]
            source = drive / load
            for side in ("a", "b"):
                device = devices[kind, side]
                into[side] += -device["gm"] * (gates[side] - source) + 1j * omega * device["cgd"] * gates[side]
        middle = (1 / found.r_int[index] + sum(devices[kind, "a"]["gds"] + 1j * omega * devices[kind, "a"]["cdd"]
                                               for kind in ("n", "p"))
                  + 1j * omega * (found.body_int[index] / 2 + sizing.reserve_middle)
                  + 1j * omega * 2 * sizing.c_inter * (1 - ratio2))
        total += -drive2 * ratio2 * (into["a"] - into["b"]) / middle
    hand = abs(total / output)

    gain, _, _, _ = found.solve(31, noise=False)
    at = numpy.flatnonzero(numpy.isclose(found.frequencies, FEED_THROUGH_HZ))[0]
    conducting = point["devices"]["n", "a"]["gm"] + point["devices"]["n", "b"]["gm"]
    clipped = int(numpy.sum(numpy.minimum(point["devices"]["n", "a"]["gm"], point["devices"]["n", "b"]["gm"])
                            < 0.1 * conducting.max()))
    print(f"{kit}: {clipped} of {found.n} slices clipped, model {abs(gain[at]):.4f}, hand {hand:.4f} at 10 GHz")
    assert clipped >= found.n - 3
    assert abs(gain[at]) == pytest.approx(hand, rel=FEED_THROUGH)


def test_noise_of_a_flat_and_a_flicker_density_averages_over_linear_frequency():
    """A density a + b/f at unit gain averages to sqrt((a (f2 - f1) + b ln(f2/f1)) / (f2 - f1)); per decade it
    would weigh the 1/f part far more."""
    frequencies = numpy.logspace(*smallsignal.DECADES, (smallsignal.DECADES[1] - smallsignal.DECADES[0])
                                 * smallsignal.PER_DECADE + 1)
    low, high = conditions.NOISE_BAND_HZ
    white, flicker = (4e-9) ** 2, (4e-9) ** 2 * 1e7
    gain = 1 / (1 + 1j * frequencies / 5e9)
    density = (white + flicker / frequencies) * numpy.abs(gain) ** 2
    found = smallsignal.figures(frequencies, gain, density, "a flat path")
    expected = math.sqrt((white * (high - low) + flicker * math.log(high / low)) / (high - low)) * 1e9
    assert found["noise_nv"] == pytest.approx(expected, rel=0.01)


def test_bandwidth_and_peaking_of_a_second_order_response():
    """Two poles at quality factor Q: the -3 dB point and the peak in closed form."""
    frequencies = numpy.logspace(*smallsignal.DECADES, (smallsignal.DECADES[1] - smallsignal.DECADES[0])
                                 * smallsignal.PER_DECADE + 1)
    natural, quality = 3e9, 1.5
    ratio = frequencies / natural
    gain = 1 / (1 - ratio ** 2 + 1j * ratio / quality)
    found = smallsignal.figures(frequencies, gain, numpy.ones(len(frequencies)) * 1e-18, "a resonant path")
    damping = 1 / (2 * quality)
    term = 1 - 2 * damping ** 2
    bandwidth = natural * math.sqrt(term + math.sqrt(term ** 2 + 1))
    peak = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert found["bw_ghz"] == pytest.approx(bandwidth / 1e9, rel=0.01)
    assert found["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.05)


def test_a_falling_response_has_no_peaking():
    frequencies = numpy.logspace(*smallsignal.DECADES, 101)
    found = smallsignal.figures(frequencies, 1 / (1 + 1j * frequencies / 2e9), numpy.ones(101) * 1e-18, "a pole")
    assert found["peaking_db"] == 0.0
    assert found["bw_ghz"] == pytest.approx(2.0, rel=0.01)


# ---------------------------------------------------------------- against ngspice
@pytest.fixture(scope="module")
def schematic(tt_tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("smallsignal")
    return {kit: benches.run(kit, TABLE_CORNER, CASES[kit], 0, "ac", folder / kit, tables_root=tt_tables / kit)
            for kit in KITS}


@pytest.mark.parametrize("kit", KITS)
def test_bandwidth_agrees_with_the_schematic(tt_tables, schematic, kit):
    figures, _ = model(tt_tables, kit).figures(0)
    print(f"{kit} tt code 0: model {figures['bw_ghz']:.3f} GHz, schematic {schematic[kit]['bw_ghz']:.3f} GHz")
    assert figures["bw_ghz"] == pytest.approx(schematic[kit]["bw_ghz"], rel=SCHEMATIC_BAND)


NOISE_MISS = ("listed miss: the SKY130 example reads 3.31 nV/rtHz in the model against 2.59 from .noise at tt "
              "code 0 (+28%). The kit draws the body of res_xhigh_po as a behavioural resistor, to which ngspice "
              "gives no thermal noise, so R_b and R_bi add 0.85 and 0.64 nV/rtHz in the model and almost none on "
              "the schematic, and the device noise of both stages reads about 20% higher in the model, whose "
              "tables are swept with each source on its bulk")


@pytest.mark.parametrize("kit", [pytest.param("sky130", marks=pytest.mark.xfail(strict=True, reason=NOISE_MISS)),
                                 "sg13g2"])
def test_noise_agrees_with_the_schematic(tt_tables, schematic, kit):
    figures, _ = model(tt_tables, kit).figures(0)
    print(f"{kit} tt code 0: model {figures['noise_nv']:.3f} nV/rtHz, .noise {schematic[kit]['vn_in_nv']:.3f} nV/rtHz")
    assert figures["noise_nv"] == pytest.approx(schematic[kit]["vn_in_nv"], rel=SCHEMATIC_NOISE)


def test_noise_shares_add_to_the_total(tt_tables):
    found = model(tt_tables, "sky130")
    shares = found.noise_shares(0)
    total = found.figures(0)[0]["noise_nv"]
    assert set(shares) == {"first-stage pairs", "first-stage tails", "R_b", "R_int", "recombination pairs",
                           "recombination tails", "R_bi", "R_out"}
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_output_resistor_noise_share_by_hand(tt_tables, kit):
    """Each half of R_out drives its thermal current into R_out/2 against the recombination drains, and the two
    halves add; referred to the input by the 10 MHz gain, the density is flat across the band within 10%."""
    found = model(tt_tables, kit)
    second = {kind: found.stage2[kind]["device"] for kind in ("n", "p")}
    load = 1 / (1 / found.r_out + found.n * sum(second[kind]["gds"] for kind in ("n", "p")))
    thermal = 4 * 1.380649e-23 * (found.corner.temp + 273.15) / found.r_out
    hand = math.sqrt(2 * thermal) * load / found.figures(0)[0]["gain"] * 1e9
    share = found.noise_shares(0)["R_out"]
    print(f"{kit}: R_out share {share:.3f} nV/rtHz, hand {hand:.3f} nV/rtHz")
    assert share == pytest.approx(hand, rel=0.10)


def test_peaking_of_the_low_gain_code_is_set_by_the_first_stage_tail_nodes(tt_tables):
    """A clipped pair's tail node is shunted by its capacitance above g_m/(2 pi C), so its conducting device
    gains again there. Without that capacitance the peaking of code 31 goes, and without C_gd1 it grows,
    because the gate-drain feed-through is against the gain path."""
    kit = kits.load("sky130")
    data = smallsignal.Corner.from_tables(kit, tables.corner(kit, TABLE_CORNER), tt_tables / "sky130")
    sizing = path.load(CASES["sky130"])
    found = {name: smallsignal.Model(sizing, data, **knobs).figures(31, noise=False)[0]["peaking_db"]
             for name, knobs in (("as drawn", {}), ("no tail node", {"tail_node": 0.0}),
                                 ("no C_gd1", {"gate_drain": 0.0}))}
    print(", ".join(f"{name} {value:.2f} dB" for name, value in found.items()))
    assert found["no tail node"] < 0.25 * found["as drawn"]
    assert found["no C_gd1"] > found["as drawn"]


def test_the_gate_capacitance_moved_to_ground_keeps_its_total(tt_tables):
    kit = kits.load("sky130")
    data = smallsignal.Corner.from_tables(kit, tables.corner(kit, TABLE_CORNER), tt_tables / "sky130")
    sizing = path.load(CASES["sky130"])
    found = {}
    for share in (1.0, 0.0):
        model_ = smallsignal.Model(sizing, data, gate_source=share)
        found[share] = model_.matrices(model_.operating_point(31))[1]
    gate, source = smallsignal.G1["n", "a"], smallsignal.S1["n"]
    assert found[1.0][:, gate, gate] == pytest.approx(found[0.0][:, gate, gate], rel=1e-12)
    assert (found[1.0][:, gate, source] < 0).all() and (found[0.0][:, gate, source] == 0).all()


# ---------------------------------------------------------------- operating point
def test_mirrored_slices_share_their_operating_point(tt_tables):
    point = model(tt_tables, "sky130").operating_point(31)
    for kind in ("n", "p"):
        assert point["sources"][kind] == pytest.approx(point["sources"][kind][::-1], abs=1e-6)
        assert point["devices"][kind, "a"]["id"] == pytest.approx(point["devices"][kind, "b"]["id"][::-1], rel=1e-6)
    assert point["middle"]["p"] == pytest.approx(point["middle"]["n"][::-1], abs=1e-6)


@pytest.mark.parametrize("code", [0, 31])
def test_each_pair_carries_its_tail_and_each_middle_node_its_drains(tt_tables, code):
    found = model(tt_tables, "sky130")
    point = found.operating_point(code)
    row = found.first_row
    for kind in ("n", "p"):
        flowing = point["devices"][kind, "a"]["id"] + point["devices"][kind, "b"]["id"]
        assert flowing == pytest.approx(found.sizing.stage1.multiplier * row[f"itail_{kind}"], rel=1e-5)
    for side, node in (("a", "n"), ("b", "p")):
        current = point["devices"]["p", side]["id"] - point["devices"]["n", side]["id"]
        assert point["middle"][node] == pytest.approx(found.levels.vcm + found.r_int * current, abs=2e-5)


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("code", [-1, 32, 1.5, True])
def test_a_code_outside_the_ladder_is_refused(tt_tables, code):
    with pytest.raises(BohqaError, match="is not a whole number from 0 to 31"):
        model(tt_tables, "sky130").figures(code)


def test_a_grid_that_stops_before_the_bandwidth_is_refused():
    frequencies = numpy.logspace(6, 9, 61)
    with pytest.raises(BohqaError, match="before the gain falls 3 dB"):
        smallsignal.figures(frequencies, 1 / (1 + 1j * frequencies / 2e9), numpy.ones(61), "a short grid")


def test_a_grid_without_the_reference_frequency_or_the_noise_band_is_refused():
    frequencies = numpy.logspace(6.02, 11, 100)
    with pytest.raises(BohqaError, match="no point at 1e\\+07 Hz"):
        smallsignal.figures(frequencies, 1 / (1 + 1j * frequencies / 2e9), numpy.ones(100), "an odd grid")
    frequencies = numpy.logspace(7, 11, 81)
    with pytest.raises(BohqaError, match="does not span the noise band"):
        smallsignal.figures(frequencies, 1 / (1 + 1j * frequencies / 2e9), numpy.ones(81), "a late grid")


def test_a_sizing_whose_stage_has_no_slice_in_the_tables_is_refused(tt_tables, tmp_path):
    document = json.loads(CASES["sky130"].read_text())
    document["stage1"]["density_ua_um"] = 7.0
    (tmp_path / "sizing.json").write_text(json.dumps(document))
    with pytest.raises(BohqaError, match="no slice at 7 uA/um, so no slice's operating point can be found"):
        model(tt_tables, "sky130", source=tmp_path / "sizing.json")


def test_a_sizing_without_a_slice_level_is_refused(tt_tables, tmp_path):
    document = json.loads(CASES["sky130"].read_text())
    del document["corners"]["tt"]["vbn1"]
    (tmp_path / "sizing.json").write_text(json.dumps(document))
    with pytest.raises(BohqaError, match="lacks 'corners.tt.vbn1'"):
        smallsignal.predict_file(tmp_path / "sizing.json", TABLE_CORNER, tt_tables / "sky130")


def test_a_tail_current_that_no_bias_in_the_table_carries_is_refused(tt_tables):
    found = model(tt_tables, "sky130")
    grid = found.grids1[0]["n"]
    most = float(grid.current(grid.vgs[-1], grid.vds[-1]))
    gates = (numpy.array([1.0]), numpy.array([1.0]))
    drains = (numpy.array([0.9]), numpy.array([0.9]))
    assert smallsignal.pair_point(grid, gates, drains, 0.1 * most, 1.8) > 0
    with pytest.raises(BohqaError, match="no bias inside the device table carries the current of a test pair"):
        smallsignal.pair_point(grid, gates, drains, 3 * most, 1.8, where="a test pair")
    with pytest.raises(BohqaError, match="carries the current of a test tail"):
        smallsignal.tail_figures(grid, 3 * most, numpy.array(0.5), 1.8, "a test tail")


def _shifted(tt_tables, tmp_path, chosen):
    """The SKY130 tt device table with the gate levels of the CHOSEN rows moved by 25 mV."""
    table = pandas.read_csv(tt_tables / "devices" / "sky130" / TABLE_CORNER / "device.csv")
    table.loc[chosen(table), "vgs"] += 0.025
    table.to_csv(tmp_path / "device.csv", index=False)
    return lookup.load(tmp_path / "device.csv")


def test_a_drain_level_on_its_own_gate_grid_is_refused(tt_tables, tmp_path):
    devices = _shifted(tt_tables, tmp_path, lambda table: (table["kind"] == "n") & (table["w"] == 8.0)
                       & (table["l"] == 0.15) & numpy.isclose(table["vds"], 0.9))
    with pytest.raises(BohqaError, match="drain levels of n at l = 0.15 on different V_GS grids"):
        smallsignal.Grid(devices, "n", 0.15, 8.0)


def test_table_widths_on_different_gate_grids_are_refused(tt_tables, tmp_path):
    devices = _shifted(tt_tables, tmp_path, lambda table: (table["kind"] == "n") & (table["w"] == 1.0)
                       & (table["l"] == 0.15))
    with pytest.raises(BohqaError, match="widths of n at l = 0.15 on different V_DS or V_GS grids"):
        smallsignal.Grid(devices, "n", 0.15, 3.0)


def test_a_bias_outside_the_device_table_is_refused_and_an_off_gate_below_it_carries_on(tt_tables):
    grid = model(tt_tables, "sky130").grids1[0]["n"]
    low, high = grid.vgs[0], grid.vgs[-1]
    span = high - low
    grid.check(numpy.array([high, low - span + 1e-3]), numpy.array([0.9, 0.9]), "a device")
    for vgs, vds in ((high + 1e-3, 0.9), (low - span - 1e-3, 0.9), (0.8, grid.vds[-1] + 1e-3),
                     (0.8, -1e-3)):
        with pytest.raises(BohqaError, match="a device sits at .* outside the device table"):
            grid.check(numpy.array([vgs]), numpy.array([vds]), "a device")

    # below the table the current keeps its subthreshold slope and the capacitances their first value
    first, second, below = (grid.at(numpy.array(level), numpy.array(0.9))
                            for level in (low, grid.vgs[1], low - 0.1))
    slope = math.log(second["id"] / first["id"]) / (grid.vgs[1] - low)
    assert slope > 0
    assert math.log(below["id"] / first["id"]) == pytest.approx(-0.1 * slope, rel=1e-6)
    assert below["cgg"] == pytest.approx(first["cgg"], rel=1e-12)


def test_a_figure_that_falls_toward_the_first_gate_level_stays_flat_below_it(tt_tables):
    """Leakage can make a current fall as V_GS rises from the table's first level; extrapolating that slope
    would make an off device carry more the further it is turned off."""
    grid = model(tt_tables, "sky130").grids1[0]["n"]
    grid.values["id_w"][:, 0] = grid.values["id_w"][:, 1] + 1.0
    first = grid.at(numpy.array(grid.vgs[0]), numpy.array(0.9))["id"]
    assert grid.at(numpy.array(grid.vgs[0] - 0.5), numpy.array(0.9))["id"] == pytest.approx(first, rel=1e-12)


def test_an_unsorted_grid_is_refused():
    frequencies = numpy.logspace(*smallsignal.DECADES, 101)
    order = numpy.arange(101)
    order[[40, 41]] = order[[41, 40]]
    gain = 1 / (1 + 1j * frequencies / 2e9)
    with pytest.raises(BohqaError, match="does not rise from point to point"):
        smallsignal.figures(frequencies[order], gain[order], numpy.full(101, 1e-17), "a shuffled grid")


@pytest.mark.parametrize("bad", [float("nan"), -1e-17])
def test_a_noise_density_that_is_no_positive_number_is_refused(bad):
    frequencies = numpy.logspace(*smallsignal.DECADES, 101)
    density = numpy.full(101, 1e-17)
    density[50] = bad
    with pytest.raises(BohqaError, match="noise density of a path holds a value that is no positive number"):
        smallsignal.figures(frequencies, 1 / (1 + 1j * frequencies / 2e9), density, "a path")


def test_every_test_that_the_design_review_names_exists():
    text = re.sub(r"\s*\n\s*", "", (ROOT / "doc" / "design_review.rst").read_text())
    named = re.findall(r"tests/(test_\w+\.py)::(test_\w+)", text)
    assert named
    for file, name in named:
        assert f"def {name}(" in (ROOT / "tests" / file).read_text(), f"{file}::{name}"


def test_a_sizing_of_another_kit_is_refused(tt_tables):
    kit = kits.load("sg13g2")
    data = smallsignal.Corner.from_tables(kit, tables.corner(kit, TABLE_CORNER), tt_tables / "sg13g2")
    with pytest.raises(BohqaError, match="the sizing is for sky130, not sg13g2"):
        smallsignal.Model(path.load(CASES["sky130"]), data)


# ---------------------------------------------------------------- tapered R_int
@pytest.mark.parametrize("kit", KITS)
def test_code_zero_gain_of_a_tapered_r_int_is_the_sum_of_each_slice_on_its_loads(tt_tables, tmp_path, kit):
    """R_int,i = R·(1 - 0.3·|i|/half): each slice's own g_m1 on R_int,i/2 with its drains' g_ds, behind the
    coupling dividers, summed over the slices."""
    document = json.loads(CASES[kit].read_text())
    n, centre = document["n"], document["r_int_ohm"][document["n"] // 2]
    half = n // 2
    document["r_int_ohm"] = [centre * (1 - 0.3 * abs(index) / half) for index in range(-half, half + 1)]
    (tmp_path / "sizing.json").write_text(json.dumps(document))

    found = model(tt_tables, kit, capacitances=False, source=tmp_path / "sizing.json")
    point = found.operating_point(0)
    omega = 2 * math.pi * conditions.REFERENCE_HZ
    sizing = found.sizing
    first = {kind: point["devices"][kind, "a"] for kind in ("n", "p")}
    second = {kind: found.stage2[kind]["device"] for kind in ("n", "p")}
    assert found.r_int == pytest.approx(numpy.array(document["r_int_ohm"]) / 2, rel=1e-9)

    total = 0
    for index in range(n):
        gm1 = sum(first[kind]["gm"][index] for kind in ("n", "p"))
        middle = (1 / found.r_int[index] + sum(first[kind]["gds"][index] for kind in ("n", "p"))
                  + 1j * omega * (found.body_int[index] / 2 + sizing.reserve_middle)
                  + 2 * series(omega, sizing.c_inter, found.body_bi, found.r_bi))
        total += divider(omega, sizing.c_in, found.body_b, found.r_b) * gm1 / middle
    gm2 = sum(second[kind]["gm"] for kind in ("n", "p"))
    output = (1 / found.r_out + found.n * sum(second[kind]["gds"] for kind in ("n", "p"))
              + 1j * omega * (found.body_out / 2 + sizing.reserve_output + conditions.LOAD_F))
    hand = abs(total * divider(omega, sizing.c_inter, found.body_bi, found.r_bi) * gm2 / output)

    figures, _ = found.figures(0)
    flat = model(tt_tables, kit, capacitances=False).figures(0)[0]["gain"]
    print(f"{kit}: model {figures['gain']:.6f}, hand {hand:.6f}, untapered {flat:.4f}")
    assert figures["gain"] == pytest.approx(hand, rel=1e-6)
    assert figures["gain"] < 0.95 * flat
