# ---------------------------------------------------------------------------
# test_rounds.py   Schematic rounds of the sizing
# ---------------------------------------------------------------------------

import json
import math
import re
from types import SimpleNamespace

import pytest

from bohqa import pathcheck, qamodel, rounds, sizing
from bohqa.__main__ import main
from bohqa.errors import BohqaError

ROOT   = sizing.Path(__file__).resolve().parents[1]
DESIGN = sizing.Design(5.0, 9.5, 1000.0, 20.0, 4.4, 1050.0, 0.45)
LIMITS = {"gain_range": 16.0, "gain_monotonic": 0.0, "bandwidth": 1.0, "thd": 3.0, "noise": 15.0}


# ---------------------------------------------------------------- helpers
def _figures(corner="tt", thd=(2.0, 2.5), bandwidth=(1.5, 1.2), gains=(4.0, 0.5), noise=5.0):
    """Raw predictions of codes 0 and 31 at one corner."""
    codes = [{"code": code, "gain": gain, "bw_ghz": bw, "thd_pct": distortion}
             for code, gain, bw, distortion in zip((0, 31), gains, bandwidth, thd)]
    return {corner: {"codes": codes, "noise_nv": noise}}


def _searcher(design=DESIGN):
    def search(problem, densities, iterations, workers, corrections, starts):
        search.calls.append(dict(corrections))
        return design, {}
    search.calls = []
    return search


def _schematic(thd=None, bandwidth=None, fail=None):
    """Stand-in bench runs: the raw prediction of each point, with THD or bandwidth set where given."""
    def run(kit_name, sizing_file, jobs, out, tables_root, limits_file, workers):
        if fail:
            raise BohqaError(fail)
        document = json.loads(sizing.Path(sizing_file).read_text())
        found = {}
        for corner, code, analysis in jobs:
            predicted = document["corners"][corner]["predicted"]
            entry = found.setdefault((corner, code), {})
            if analysis == "thd":
                entry["thd_pct"] = predicted["thd_pct"][code] if thd is None else thd
            else:
                entry.update({"gain_db": predicted["qa_gain_db"][code],
                              "bw_ghz": predicted["bw_ghz"][code] if bandwidth is None else bandwidth,
                              "vn_in_nv": predicted["noise_nv"][code]})
        run.calls += 1
        return found
    run.calls = 0
    return run


def _size(tt_tables, tt_limits, out, **knobs):
    return sizing.size("sky130", out, tables_root=tt_tables / "sky130", limits_file=tt_limits, **knobs)


# ---------------------------------------------------------------- margins
@pytest.mark.parametrize("row, exact, under", [
    ("thd",       2.85,  2.851),
    ("bandwidth", 1.05,  1.0499),
])
def test_a_row_met_by_exactly_its_required_margin_passes_and_one_just_under_fails(row, exact, under):
    assert rounds.met(rounds.margin(row, exact, LIMITS[row]))
    assert not rounds.met(rounds.margin(row, under, LIMITS[row]))


@pytest.mark.parametrize("row, inside, outside", [
    ("gain_range",     16.0,  15.999),
    ("gain_monotonic", 0.0,   -0.001),
    ("noise",          15.0,  15.001),
])
def test_rows_without_a_required_margin_pass_at_their_limit(row, inside, outside):
    assert rounds.met(rounds.margin(row, inside, LIMITS[row]))
    assert not rounds.met(rounds.margin(row, outside, LIMITS[row]))


def test_an_unknown_row_is_refused():
    with pytest.raises(BohqaError, match="no schematic row 'offset'"):
        rounds.margin("offset", 1.0, 1.0)


# ---------------------------------------------------------------- worst points
def test_worst_points_are_the_same_for_unequal_margins_in_both_orders():
    figures = {**_figures("tt", thd=(2.0, 2.6)), **_figures("ss_hot", thd=(2.9, 2.1)),
               **_figures("ff_hot", thd=(2.4, 2.2))}
    points = rounds.predicted(figures, LIMITS)
    forward = rounds.worst(points)
    backward = rounds.worst(list(reversed(points)))
    assert forward == backward
    thd = [(point.corner, point.code) for point in forward if point.row == "thd"]
    assert thd == [("ss_hot", 0), ("tt", 31), ("ff_hot", 0)]


def test_worst_points_break_a_tie_by_corner_and_code_in_both_orders():
    figures = {**_figures("tt", thd=(2.5, 2.5)), **_figures("ff_hot", thd=(2.5, 2.5))}
    points = rounds.predicted(figures, LIMITS)
    for order in (points, list(reversed(points))):
        chosen = [(point.corner, point.code) for point in rounds.worst(order, count=2) if point.row == "thd"]
        assert chosen == [("ff_hot", 0), ("ff_hot", 31)]


def test_corrections_move_the_points_and_margins_but_not_the_raw_figures():
    figures = _figures(thd=(2.0, 2.5))
    plain = {(point.row, point.code): point for point in rounds.predicted(figures, LIMITS)}
    corrected = {(point.row, point.code): point
                 for point in rounds.predicted(figures, LIMITS, {"tt": {"thd": {"31": 1.1}}})}
    assert corrected["thd", 31].figure == plain["thd", 31].figure == 2.5
    assert corrected["thd", 31].margin == pytest.approx(1 - 2.75 / 3 - 0.05)
    assert plain["thd", 31].margin == pytest.approx(1 - 2.5 / 3 - 0.05)
    assert corrected["thd", 0].margin == pytest.approx(1 - 2.2 / 3 - 0.05)


@pytest.mark.parametrize("table, code, expected", [
    ({}, 5, 1.0), (None, 5, 1.0),
    ({"0": 1.2, "31": 1.5}, 5, 1.2), ({"0": 1.2, "31": 1.5}, 20, 1.5), ({"31": 1.5, "0": 1.2}, 20, 1.5),
    ({"2": 1.1, "4": 1.3}, 3, 1.1), ({"4": 1.3, "2": 1.1}, 3, 1.1),
])
def test_a_code_takes_the_correction_of_the_nearest_code_the_lower_on_a_tie(table, code, expected):
    assert rounds.factor(table, code) == expected


def test_runs_hold_the_fixed_points_and_both_codes_of_a_step_and_the_range():
    points = [rounds.Point("gain_monotonic", "tt", 4, 0.2, 1.0), rounds.Point("gain_range", "tt", 31, 17.0, 0.1),
              rounds.Point("thd", "tt", 2, 2.0, 0.2)]
    found = rounds.runs(points, ["tt", "ss_hot"])
    assert ("tt", 4, "ac") in found and ("tt", 5, "ac") in found
    assert ("tt", 0, "ac") in found and ("tt", 31, "ac") in found and ("tt", 2, "thd") in found
    assert {("ss_hot", code, analysis) for code in (0, 31) for analysis in ("ac", "thd")} <= set(found)
    assert not any(corner == "ff_hot" for corner, _, _ in found)


# ---------------------------------------------------------------- measurement
def test_a_correction_ratio_is_the_schematic_figure_over_the_raw_prediction():
    figures = _figures(thd=(2.0, 2.5), bandwidth=(1.5, 1.2))
    simulated = {("tt", 0): {"thd_pct": 2.2, "gain_db": 12.0, "bw_ghz": 1.4, "vn_in_nv": 6.0},
                 ("tt", 31): {"thd_pct": 2.4, "gain_db": -5.0, "bw_ghz": 1.3, "vn_in_nv": 6.0}}
    rows = {(row["row"], row["code"]): row for row in rounds.measured(simulated, figures, LIMITS)}
    assert rows["thd", 0]["ratio"] == pytest.approx(2.2 / 2.0, rel=1e-3)
    assert rows["bandwidth", 0]["ratio"] == pytest.approx(1.4 / 1.5, rel=1e-3)
    assert rows["gain_range", 31]["schematic"] == pytest.approx(17.0)
    assert rows["gain_range", 31]["predicted"] == pytest.approx(20 * math.log10(4.0 / 0.5))
    assert rows["noise", 0]["ratio"] == pytest.approx(6.0 / 5.0)

    # only the rows whose schematic margin falls short of the raw one are corrected, the worst ratio kept
    found = rounds.corrected({}, rounds.measured(simulated, figures, LIMITS), LIMITS)
    assert found["tt"]["thd"] == {"0": pytest.approx(1.1)}
    assert found["tt"]["bandwidth"] == {"0": pytest.approx(1.4 / 1.5)}
    assert "31" in found["tt"]["gain_range"] and found["tt"]["noise"] == {"0": pytest.approx(1.2)}
    again = rounds.corrected({"tt": {"thd": {"0": 1.3, "16": 1.05}}}, rounds.measured(simulated, figures, LIMITS),
                             LIMITS)
    assert again["tt"]["thd"] == {"0": 1.3, "16": 1.05}


def test_a_schematic_better_than_predicted_corrects_nothing():
    figures = _figures(thd=(2.0, 2.5), bandwidth=(1.5, 1.2), noise=5.0)
    simulated = {("tt", 0): {"thd_pct": 1.0, "gain_db": 20 * math.log10(4.0), "bw_ghz": 2.0, "vn_in_nv": 4.0},
                 ("tt", 31): {"thd_pct": 1.0, "gain_db": 20 * math.log10(0.5), "bw_ghz": 2.0, "vn_in_nv": 4.0}}
    assert rounds.corrected({}, rounds.measured(simulated, figures, LIMITS), LIMITS) == {}


def test_failing_rows_come_least_first_in_either_order():
    rows = [{"row": "thd", "corner": "tt", "code": 0, "margin": -0.01},
            {"row": "bandwidth", "corner": "ss_hot", "code": 31, "margin": -0.03},
            {"row": "noise", "corner": "tt", "code": 0, "margin": 0.2}]
    for order in (rows, list(reversed(rows))):
        assert [row["row"] for row in rounds.failing(order)] == ["bandwidth", "thd"]


@pytest.mark.parametrize("printed, words", [
    ({"thd_pct": math.nan}, "not a finite number"),
    ({"gain_db": 10.0, "vn_in_nv": 5.0}, "bw_ghz|not a finite number"),
    ({"vout_mvppd": 400.0}, "printed neither a gain nor a THD"),
])
def test_a_garbled_measurement_is_refused(printed, words):
    with pytest.raises(BohqaError, match=words):
        rounds.measured({("tt", 0): printed}, _figures(), LIMITS)


def test_a_point_the_sizing_does_not_predict_is_refused():
    with pytest.raises(BohqaError, match="does not predict"):
        rounds.measured({("ff_hot", 0): {"thd_pct": 2.0}}, _figures(), LIMITS)


@pytest.mark.parametrize("cap", [0, -1, 1.5, True])
def test_a_cap_of_no_rounds_is_refused(cap):
    with pytest.raises(BohqaError, match="at least one schematic round"):
        rounds.check_cap(cap)


# ---------------------------------------------------------------- round loop
def test_the_rounds_stop_at_their_cap_with_a_refusal(tt_tables, tt_limits, tmp_path):
    out = tmp_path / "sizing.json"
    search, schematic = _searcher(), _schematic(thd=2.9)
    with pytest.raises(sizing.Infeasible, match="within 2 rounds: the last one misses thd at tt") as caught:
        _size(tt_tables, tt_limits, out, cap=2, schematic=schematic, searcher=search)
    assert (caught.value.row, caught.value.corner) == ("thd", "tt")
    assert schematic.calls == 2 and len(search.calls) == 2
    assert search.calls[0] == {} and min(search.calls[1]["tt"]["thd"].values()) > 1
    assert not out.exists()
    refused = json.loads(out.with_name("sizing.refused.json").read_text())
    assert [entry["round"] for entry in refused["rounds"]] == [1, 2]
    assert all(entry["passed"] is False for entry in refused["rounds"])


def test_a_design_that_meets_every_point_is_accepted_after_one_round(tt_tables, tt_limits, tmp_path):
    out = tmp_path / "sizing.json"
    schematic = _schematic()
    margin, *_, document = _size(tt_tables, tt_limits, out, cap=3, schematic=schematic, searcher=_searcher())
    assert schematic.calls == 1 and out.exists()
    written = json.loads(out.read_text())
    assert [entry["passed"] for entry in written["rounds"]] == [True]
    assert written["rounds"][0]["corrections"] == {}
    assert set(written["moves"]) == {"multiplier1", "r_int", "multiplier2", "r_out", "taper"}


def test_corrections_never_enter_the_raw_predictions(tt_tables, tt_limits, tmp_path):
    """A schematic that reads more THD changes the acceptance margins of the next round, not its predictions or
    raw margins, which stay those of the model for the design of the round."""
    out = tmp_path / "sizing.json"
    with pytest.raises(sizing.Infeasible):
        _size(tt_tables, tt_limits, out, cap=2, schematic=_schematic(thd=2.9), searcher=_searcher())
    document = json.loads(out.with_name("sizing.refused.json").read_text())
    assert document["rounds"][-1]["corrections"]["tt"]["thd"]
    entry = document["rounds"][-1]["design"]
    design = sizing.Design.from_record(entry)
    problem = sizing.Problem("sky130", 15, tt_tables / "sky130", tt_limits)
    table, figures = problem.evaluate(design, codes=range(qamodel.CODES), samples=qamodel.SAMPLES,
                                      noise_codes=range(qamodel.CODES), per_decade=sizing.smallsignal.PER_DECADE)
    found = document["corners"]["tt"]
    assert found["predicted"]["thd_pct"] == pytest.approx([entry["thd_pct"] for entry in figures["tt"]["codes"]],
                                                          rel=1e-12)
    raw = sizing.margins(figures["tt"], problem.limit, problem.corners[0])
    assert found["margins"]["thd"]["margin"] == pytest.approx(raw["thd"][0], rel=1e-12)
    assert found["accepted_margins"]["thd"]["margin"] < found["margins"]["thd"]["margin"] - rounds.REQUIRED["thd"]


@pytest.mark.parametrize("schematic, words", [
    (_schematic(fail="ngspice run of sky130 tt failed: singular matrix"), "singular matrix"),
    (_schematic(thd=math.nan), "not a finite number"),
])
def test_a_round_whose_run_or_measure_fails_is_refused_without_a_sizing(tt_tables, tt_limits, tmp_path,
                                                                        schematic, words):
    out = tmp_path / "sizing.json"
    with pytest.raises(BohqaError, match=words):
        _size(tt_tables, tt_limits, out, schematic=schematic, searcher=_searcher())
    assert not out.exists()


def test_a_cap_of_zero_rounds_writes_no_sizing(tt_tables, tt_limits, tmp_path):
    out = tmp_path / "sizing.json"
    with pytest.raises(BohqaError, match="at least one schematic round"):
        _size(tt_tables, tt_limits, out, cap=0, schematic=_schematic(), searcher=_searcher())
    assert not out.exists()


# ---------------------------------------------------------------- listed misses
def test_a_listed_refusal_of_a_row_the_sizing_does_not_know_is_refused(tmp_path, capsys):
    listed = tmp_path / "misses.csv"
    listed.write_text(",".join(pathcheck.FIELDS) + "\nsky130,refusal,offset,tt,0,-0.1,\n")
    assert main(["size", "--kit", "sky130", "--out", str(tmp_path / "sizing.json"), "--misses", str(listed)]) == 2
    assert "names row offset, which the sizing does not know" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


# ---------------------------------------------------------------- study
def test_the_study_gives_each_round_with_its_corrections_and_every_row_least_first():
    design = {"density1": 1.25, "multiplier1": 41.0, "r_int": 939.0, "density2": 20.0, "multiplier2": 6.6,
              "r_out": 2459.0, "ratio": 0.51, "taper": -0.3}
    measured = [{"row": "thd", "corner": "ss_hot", "code": 3, "schematic": 2.4, "predicted": 1.3, "ratio": 1.85,
                 "margin": 0.15},
                {"row": "thd", "corner": "ff_hot", "code": 0, "schematic": 2.6, "predicted": 1.3, "ratio": 2.0,
                 "margin": 0.08},
                {"row": "bandwidth", "corner": "ss_cold", "code": 0, "schematic": 1.2, "predicted": 1.3,
                 "ratio": 0.92, "margin": 0.15}]
    tapers = [{"taper": 0.0, "score": 0.1, "step_spread_db": 0.96, "least_margin": 0.02, "least_row": "ladder_span",
               "least_corner": "ff_hot", "least_range_db": 17.3, "thd_margin": 0.37}]
    entry = {"round": 2, "design": design, "search_seconds": 100.0, "schematic_seconds": 10.0, "runs": [[1]] * 4,
             "measured": measured, "passed": True, "tapers": tapers,
             "corrections": {"ss_hot": {"thd": {"0": 1.2, "31": 2.7}}}}
    document = {"n": 15, "taper": 0.0, "wall_seconds": 200.0, "rounds": [entry],
                "moves": {"r_out": {"thd": 0.01}, "taper": {}}}
    text = "\n".join(sizing.round_sections(2, 6, document, "build/sg13g2/sizing.json"))
    assert "ss_hot thd 0 1.200, 31 2.700" in text
    assert "thd ff_hot 0, +8.0" in text
    assert re.search(r"thd\s+\+8\.0\s+ff_hot\s+0\s+2\.6\s+1\.3\s+2", text)
    assert re.search(r"r_out\s+thd \+1\.00", text) and re.search(r"taper\s+none", text)
    assert "R_int of slice i is R_int·(1 - t·|i|/7)" in text


def test_the_command_refuses_a_cap_of_zero_rounds(tmp_path, capsys):
    assert main(["size", "--kit", "sky130", "--out", str(tmp_path / "sizing.json"), "--rounds", "0"]) == 2
    assert "at least one schematic round, not 0" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


# ---------------------------------------------------------------- holes found by a probe
GREEDY = sizing.Design(5.0, 9.5, 1000.0, 20.0, 30.0, 1050.0, 0.45)


def _designs(*designs):
    """A stand-in search that hands out DESIGNS in turn, the last one again once they run out."""
    def search(problem, densities, iterations, workers, corrections, starts):
        search.calls += 1
        return designs[min(search.calls, len(designs)) - 1], {}
    search.calls = 0
    return search


def test_a_later_round_never_accepts_a_design_whose_model_misses_a_row_the_schematic_does_not_judge(
        tt_tables, tt_limits, tmp_path):
    """Round 1 misses THD on the schematic, and round 2's design draws about 20 mA against 12 mA, which no
    schematic round measures."""
    out = tmp_path / "sizing.json"
    with pytest.raises(sizing.Infeasible, match="round 2 misses supply_current"):
        _size(tt_tables, tt_limits, out, cap=2, schematic=_schematic(thd=2.9), searcher=_designs(DESIGN, GREEDY))
    assert not out.exists()


def test_a_round_whose_schematic_leaves_out_a_point_asked_for_is_refused(tt_tables, tt_limits, tmp_path):
    def without_thd(kit_name, sizing_file, jobs, out, tables_root, limits_file, workers):
        found = _schematic()(kit_name, sizing_file, jobs, out, tables_root, limits_file, workers)
        return {point: {key: value for key, value in printed.items() if key != "thd_pct"}
                for point, printed in found.items()}
    out = tmp_path / "sizing.json"
    with pytest.raises(BohqaError, match="thd run of the schematic round at tt code [0-9]+ gave no thd_pct"):
        _size(tt_tables, tt_limits, out, cap=1, schematic=without_thd, searcher=_searcher())
    assert not out.exists()


@pytest.mark.parametrize("jobs, simulated, words", [
    ([("tt", 0, "ac")], {}, "ac run of the schematic round at tt code 0 gave no gain_db, bw_ghz, vn_in_nv"),
    ([("tt", 0, "ac")], {("tt", 0): {"gain_db": 1.0, "bw_ghz": 1.0}}, "gave no vn_in_nv"),
    ([("tt", 0, "ac")], {("tt", 0): {"gain_db": 1.0, "bw_ghz": 1.0, "vn_in_nv": 1.0}, ("tt", 1): {}},
     "returned tt code 1, which it did not run"),
])
def test_a_schematic_round_that_returns_less_or_more_than_it_ran_is_refused(jobs, simulated, words):
    with pytest.raises(BohqaError, match=words):
        rounds.check_runs(simulated, jobs)


def _table(**margins):
    rows = {"gain_range": 0.5, "gain_monotonic": 0.5, "bandwidth": 0.5, "thd": 0.5, "noise": 0.5,
            "supply_current": 0.5, "ladder_span": 0.02, **margins}
    return {"tt": {row: (margin, 0) for row, margin in rows.items()}}


MEETING = dict(gain_range=0.01, gain_monotonic=0.01, bandwidth=0.01, thd=0.01, noise=0.01, supply_current=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_design_that_misses_a_row_never_scores_above_one_that_meets_every_row(order):
    tables = [_table(thd=-0.01), _table(**MEETING)]
    scores = [sizing.score(tables[index]) for index in order]
    assert scores[order.index(1)] > scores[order.index(0)]
    assert sizing.score(_table(thd=-0.01)) == -0.01 and sizing.score(_table(thd=-0.02)) < -0.01


def test_the_taper_chosen_meets_every_row_where_another_taper_does():
    """A stand-in problem where the greatest raise misses THD and every other taper meets every row."""
    def evaluate(design, codes=None, thd=True, samples=None, noise_codes=(0,), per_decade=None, corrections=None):
        gains = [{"gain": 10 ** ((20 - 0.6 * code) / 20)} for code in range(qamodel.CODES)]
        table = _table(thd=-0.01) if design.taper == sizing.TAPERS[0] else _table(**MEETING)
        return table, {"tt": {"codes": gains}}

    chosen, tried = sizing.choose_taper(SimpleNamespace(evaluate=evaluate), DESIGN)
    entry = next(entry for entry in tried if entry["taper"] == chosen.taper)
    assert entry["least_margin"] >= 0 and chosen.taper != sizing.TAPERS[0]


@pytest.mark.parametrize("row, figure, met", [("thd", 2.85, True), ("thd", 2.851, False),
                                              ("bandwidth", 1.05, True), ("bandwidth", 1.0499, False)])
def test_a_prediction_that_keeps_exactly_the_required_share_is_no_miss(row, figure, met):
    """The rounds pass a row met by exactly its 5%, so the model's acceptance margin must pass it too."""
    codes = [{"code": code, "gain": 10 ** ((20 - 0.6 * code) / 20), "bw_ghz": 2.0, "thd_pct": 1.0}
             for code in range(qamodel.CODES)]
    codes[0][{"thd": "thd_pct", "bandwidth": "bw_ghz"}[row]] = figure
    figures = {"codes": codes, "noise_nv": 5.0, "supply_a": 5e-3, "span_margin": 0.1}
    limit = {"gain_range": ("min", 16.0), "gain_monotonic": ("min", 0.0), "bandwidth": ("min", 1.0),
             "thd": ("max", 3.0), "noise": ("max", 15.0), "supply_current": ("max", 12.0)}
    found = sizing.margins(figures, limit, SimpleNamespace(name="tt", vdd=1.8), required=rounds.REQUIRED)
    assert rounds.met(rounds.margin(row, figure, limit[row][1])) == met
    assert (found[row][0] >= 0) == met, found[row]


@pytest.mark.parametrize("arguments, listed", [(["--rounds", "0"], None),
                                               ([], "sky130,refusal,offset,tt,0,-0.1,\n")],
                         ids=["cap of zero", "unknown listed row"])
def test_a_refused_sizing_leaves_no_earlier_sizing(tmp_path, arguments, listed):
    out = tmp_path / "sizing.json"
    out.write_text('{"earlier": true}\n')
    if listed is not None:
        misses = tmp_path / "misses.csv"
        misses.write_text(",".join(pathcheck.FIELDS) + "\n" + listed)
        arguments = [*arguments, "--misses", str(misses)]
    assert main(["size", "--kit", "sky130", "--out", str(out), *arguments]) == 2
    assert not out.exists()


def test_a_taper_that_cannot_be_drawn_is_recorded_and_not_taken():
    def evaluate(design, codes=None, thd=True, samples=None, noise_codes=(0,), per_decade=None, corrections=None):
        if design.taper > 0:
            raise BohqaError("268.5 ohm in res_high_po at w = 1.41 um is below the 277.9 ohm of its ends")
        gains = [{"gain": 10 ** ((20 - 0.6 * code) / 20)} for code in range(qamodel.CODES)]
        return _table(**{**MEETING, "gain_range": 0.01 - design.taper}), {"tt": {"codes": gains}}

    chosen, tried = sizing.choose_taper(SimpleNamespace(evaluate=evaluate), DESIGN)
    assert chosen.taper == min(sizing.TAPERS)
    assert [entry["taper"] for entry in tried] == sorted(sizing.TAPERS)
    assert all(("refused" in entry) == (entry["taper"] > 0) for entry in tried)


def test_no_drawable_taper_is_refused():
    def evaluate(design, **knobs):
        raise BohqaError("below the 277.9 ohm of its ends")
    with pytest.raises(BohqaError, match="no taper of R_int can be drawn: below the 277.9 ohm"):
        sizing.choose_taper(SimpleNamespace(evaluate=evaluate), DESIGN)


def test_a_design_comes_back_from_its_round_record():
    design = sizing.replace(DESIGN, taper=-0.3)
    entry = json.loads(json.dumps(design.record(15)))
    assert sizing.Design.from_record(entry) == design
    assert entry["r_int_ohm"] == pytest.approx([1000.0 * (1 + 0.3 * abs(index) / 7) for index in range(-7, 8)])
