# ---------------------------------------------------------------------------
# test_pathcheck.py   Predictions against the schematic of the sized path
# ---------------------------------------------------------------------------

import json
import math

import pandas
import pytest

from bohqa import benches, kits, pathcheck, tables
from bohqa.__main__ import main
from bohqa.errors import BohqaError

ROOT   = tables.ROOT
CASE   = ROOT / "tests" / "cases" / "sizing_example_sky130.json"
CODES  = pathcheck.AC_CODES
LIMITS = {"thd": ("max", 3.0), "bandwidth": ("min", 1.0), "gain_range": ("min", 16.0),
          "gain_monotonic": ("min", 0.0), "noise": ("max", 15.0)}

# Schematic figures of the tests at every code: a gain law of 0.7 dB steps, 21.7 dB in all
LAW     = [20.0 - 0.7 * code for code in CODES]
FIGURES = {"bw_ghz": 1.5, "vn_in_nv": 5.0, "peaking_db": 0.5, "thd_pct": 1.0}


# ---------------------------------------------------------------- helpers
def _document(corners=("tt",)):
    """Predictions equal to the schematic figures of _simulated at every corner."""
    predicted = {"gain_db": LAW, "bw_ghz": FIGURES["bw_ghz"], "noise_nv": FIGURES["vn_in_nv"],
                 "peaking_db": FIGURES["peaking_db"], "thd_pct": FIGURES["thd_pct"]}
    lists = {key: list(value) if isinstance(value, list) else [value] * len(CODES) for key, value in predicted.items()}
    return {"corners": {corner: {"predicted": json.loads(json.dumps(lists))} for corner in corners}}


def _simulated(corners=("tt",), changes=None, gains=LAW):
    """Schematic figures of every ac code and thd code at CORNERS, changed at (corner, code) by CHANGES."""
    found = {}
    for corner in corners:
        for code in CODES:
            figures = {"gain_db": gains[code], **{key: value for key, value in FIGURES.items() if key != "thd_pct"}}
            if code in pathcheck.THD_CODES:
                figures["thd_pct"] = FIGURES["thd_pct"]
            found[corner, code] = {**figures, **(changes or {}).get((corner, code), {})}
    return found


def _frame(changes=None, corners=("tt",), gains=LAW):
    return pathcheck.compare(_document(corners), _simulated(corners, changes, gains))


def _rows(*rows):
    columns = ("corner", "code", "figure", "judged", "predicted", "schematic", "difference")
    return pandas.DataFrame([dict(zip(columns, row)) for row in rows])


# ---------------------------------------------------------------- comparison
def test_every_code_holds_gain_bandwidth_noise_and_peaking_and_the_thd_codes_thd():
    frame = _frame()
    assert tuple(frame.columns) == pathcheck.COLUMNS
    counts = frame.groupby("figure").size().to_dict()
    assert counts == {"gain": 32, "bandwidth": 32, "noise": 32, "peaking": 32, "thd": len(pathcheck.THD_CODES)}
    assert sorted(frame[frame["figure"] == "thd"]["code"]) == list(pathcheck.THD_CODES)
    assert set(frame[frame["judged"]]["figure"]) == {"gain", "bandwidth", "noise"}


def test_differences_are_ratios_and_peaking_a_difference_in_db():
    frame = _frame({("tt", 4): {"gain_db": LAW[4] - 6.0, "bw_ghz": 3.0, "vn_in_nv": 4.0, "peaking_db": 2.0,
                                "thd_pct": 2.0}}).set_index(["code", "figure"])
    assert frame.at[(4, "gain"), "difference"] == pytest.approx(10 ** (6 / 20) - 1)
    assert frame.at[(4, "gain"), "difference_db"] == pytest.approx(6.0)
    assert frame.at[(4, "bandwidth"), "difference"] == pytest.approx(1.5 / 3.0 - 1)
    assert frame.at[(4, "noise"), "difference"] == pytest.approx(5.0 / 4.0 - 1)
    assert frame.at[(4, "thd"), "difference"] == pytest.approx(1.0 / 2.0 - 1)
    assert frame.at[(4, "peaking"), "difference_db"] == pytest.approx(0.5 - 2.0)
    assert math.isnan(frame.at[(4, "peaking"), "difference"])


# ---------------------------------------------------------------- prediction misses
def _gain(ratio):
    """Schematic gain at code 7 against which the prediction is RATIO of the schematic."""
    return LAW[7] - 20 * math.log10(ratio)


@pytest.mark.parametrize("printed, found, inside", [
    ("gain_db", _gain(1.199), True), ("gain_db", _gain(1.201), False),
    ("gain_db", _gain(0.801), True), ("gain_db", _gain(0.799), False),
    ("bw_ghz", 1.5 / 1.199, True), ("bw_ghz", 1.5 / 1.201, False),
    ("bw_ghz", 1.5 / 0.801, True), ("bw_ghz", 1.5 / 0.799, False),
    ("vn_in_nv", 5.0 / 1.199, True), ("vn_in_nv", 5.0 / 1.201, False),
    ("vn_in_nv", 5.0 / 0.801, True), ("vn_in_nv", 5.0 / 0.799, False),
])
def test_a_judged_figure_just_past_twenty_percent_misses(printed, found, inside):
    frame = _frame({("tt", 7): {printed: found}})
    name = {"gain_db": "gain", "bw_ghz": "bandwidth", "vn_in_nv": "noise"}[printed]
    missed = pathcheck.prediction_misses(frame, "sky130")
    assert [miss.key for miss in missed] == ([] if inside else [("sky130", "prediction", name, "tt", 7)])
    if not inside:
        assert missed[0].measured == pytest.approx(found)


@pytest.mark.parametrize("printed, found", [("thd_pct", 0.01), ("thd_pct", 50.0), ("peaking_db", 0.0),
                                            ("peaking_db", 12.0)])
def test_thd_and_peaking_are_never_prediction_misses(printed, found):
    frame = _frame({("tt", 16): {printed: found}})
    assert pathcheck.prediction_misses(frame, "sky130") == []
    assert not frame[frame["figure"] == {"thd_pct": "thd", "peaking_db": "peaking"}[printed]]["judged"].any()


def test_a_judged_difference_that_is_not_a_number_fails():
    with pytest.raises(BohqaError, match="not a number"):
        pathcheck.prediction_misses(_rows(("tt", 0, "noise", True, 1.0, 1.0, float("nan"))), "sky130")
    assert pathcheck.prediction_misses(_rows(("tt", 0, "peaking", False, 1.0, 1.0, float("nan")),
                                             ("tt", 0, "gain", True, 1.0, 1.0, 0.0)), "sky130") == []


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_worst_judged_row_is_picked_in_either_order(order):
    rows = [("tt", 0, "gain", True, 1.0, 1.0, 0.05), ("tt", 0, "thd", False, 1.0, 1.0, -0.90),
            ("tt", 0, "bandwidth", True, 1.0, 1.0, 0.20), ("tt", 0, "noise", True, 1.0, 1.0, -0.30)]
    assert pathcheck.worst(_rows(*[rows[index] for index in order]))["figure"] == "noise"


@pytest.mark.parametrize("values", [(0.5, -0.5001), (-0.5001, 0.5)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_unequal_misses_is_picked_in_either_order(values, order):
    rows = [("tt", 0, "bandwidth", True, 1.5, 1.0, values[0]), ("ss_hot", 16, "noise", True, 0.5, 1.0, values[1])]
    frame = _rows(*[rows[index] for index in order], ("tt", 0, "thd", False, 0.1, 1.0, -0.9))
    assert len(pathcheck.prediction_misses(frame, "sky130")) == 2
    assert pathcheck.worst(frame)["figure"] == ("noise" if values[1] == -0.5001 else "bandwidth")


def test_worst_without_a_judged_row_is_refused():
    with pytest.raises(BohqaError, match="no gain, bandwidth or noise to judge"):
        pathcheck.worst(_rows(("tt", 0, "thd", False, 1.0, 2.0, -0.5)))


def test_agreement_counts_each_judged_figure():
    frame = _frame({("tt", 3): {"bw_ghz": 1.0}, ("tt", 9): {"vn_in_nv": 8.0, "thd_pct": 9.0}})
    assert pathcheck.agreement(frame) == {"gain": (32, 32), "bandwidth": (31, 32), "noise": (31, 32),
                                          "all": (94, 96)}


# ---------------------------------------------------------------- refused comparisons
def test_missing_or_broken_figures_fail():
    for printed in ("vn_in_nv", "peaking_db", "gain_db", "bw_ghz"):
        simulated = _simulated()
        del simulated["tt", 5][printed]
        with pytest.raises(BohqaError, match=f"tt code 5 bench printed no {printed}"):
            pathcheck.compare(_document(), simulated)
    with pytest.raises(BohqaError, match="bw_ghz = 0.0"):
        _frame({("tt", 0): {"bw_ghz": 0.0}})
    with pytest.raises(BohqaError, match="vn_in_nv = -1.0"):
        _frame({("tt", 0): {"vn_in_nv": -1.0}})
    with pytest.raises(BohqaError, match="gain_db = nan"):
        _frame({("tt", 0): {"gain_db": float("nan")}})
    with pytest.raises(BohqaError, match="gain_db = 'fast'"):
        _frame({("tt", 0): {"gain_db": "fast"}})
    with pytest.raises(BohqaError, match="nothing to compare"):
        pathcheck.compare(_document(), {})
    with pytest.raises(BohqaError, match="code 32 at tt, which is no code"):
        pathcheck.compare(_document(), {("tt", 32): _simulated()["tt", 0]})


def test_missing_thd_at_a_thd_code_fails():
    simulated = _simulated()
    del simulated["tt", 24]["thd_pct"]
    with pytest.raises(BohqaError, match="tt code 24 bench printed no thd_pct"):
        pathcheck.compare(_document(), simulated)


@pytest.mark.parametrize("change, words", [
    (lambda document: document["corners"].pop("ss_hot"), "no predictions at ss_hot"),
    (lambda document: document["corners"]["ss_hot"]["predicted"]["noise_nv"].pop(),
     "predicts noise_nv at ss_hot for 31 codes, not 32"),
    (lambda document: document["corners"]["tt"]["predicted"].update(noise_nv=3.2),
     "predicts noise_nv at tt for no list of codes, not 32"),
    (lambda document: document["corners"]["tt"]["predicted"].pop("peaking_db"),
     "predicts peaking_db at tt for no list of codes"),
    (lambda document: document["corners"]["tt"]["predicted"]["bw_ghz"].append(1.5), "for 33 codes, not 32"),
    (lambda document: document["corners"]["tt"]["predicted"]["gain_db"].__setitem__(9, float("nan")),
     "predicts gain_db = nan at tt code 9"),
    (lambda document: document["corners"]["tt"]["predicted"]["thd_pct"].__setitem__(2, "1.0"),
     "predicts thd_pct = '1.0' at tt code 2"),
    (lambda document: document["corners"]["tt"]["predicted"]["bw_ghz"].__setitem__(2, True),
     "predicts bw_ghz = True at tt code 2"),
])
def test_a_predicted_list_short_of_32_codes_or_a_missing_corner_is_refused(change, words):
    document = _document(("tt", "ss_hot"))
    change(document)
    with pytest.raises(BohqaError, match=words):
        pathcheck.compare(document, _simulated(("tt", "ss_hot")))


# ---------------------------------------------------------------- limit misses
def _limits(frame):
    return [miss.key for miss in pathcheck.limit_misses(frame, "sg13g2", LIMITS)]


@pytest.mark.parametrize("printed, figure, code, schematic, inside", [
    ("thd_pct", "thd", 24, 2.999, True), ("thd_pct", "thd", 24, 3.0, True), ("thd_pct", "thd", 24, 3.001, False),
    ("bw_ghz", "bandwidth", 13, 1.001, True), ("bw_ghz", "bandwidth", 13, 1.0, True),
    ("bw_ghz", "bandwidth", 13, 0.999, False),
    ("vn_in_nv", "noise", 0, 14.999, True), ("vn_in_nv", "noise", 0, 15.0, True),
    ("vn_in_nv", "noise", 0, 15.001, False),
])
def test_a_schematic_figure_just_past_its_limit_misses(printed, figure, code, schematic, inside):
    found = _limits(_frame({("ss_hot", code): {printed: schematic}}, ("ss_hot",)))
    assert found == ([] if inside else [("sg13g2", "limit", figure, "ss_hot", code)])


def test_noise_is_judged_against_its_limit_at_code_0_only():
    assert _limits(_frame({("tt", 1): {"vn_in_nv": 40.0}, ("tt", 31): {"vn_in_nv": 40.0}})) == []


@pytest.mark.parametrize("span, inside", [(16.01, True), (16.0, True), (15.99, False)])
def test_a_gain_range_just_short_of_its_limit_misses(span, inside):
    gains = [10.0 - span * code / 31 for code in CODES]
    missed = pathcheck.limit_misses(_frame(gains=gains), "sky130", LIMITS)
    assert [miss.key for miss in missed] == ([] if inside else [("sky130", "limit", "gain_range", "tt", None)])
    if not inside:
        assert missed[0].measured == pytest.approx(span) and missed[0].predicted == pytest.approx(21.7)


def _stepped(*steps):
    """LAW with the step from each CODE to the next set to DROP, for (CODE, DROP) in STEPS."""
    gains = list(LAW)
    for code, drop in steps:
        gains[code + 1] = gains[code] - drop
    return gains


@pytest.mark.parametrize("drop, inside", [(0.001, True), (0.0, True), (-0.001, False)])
def test_a_gain_step_just_below_its_limit_misses(drop, inside):
    missed = pathcheck.limit_misses(_frame(gains=_stepped((12, drop))), "sky130", LIMITS)
    assert [miss.key for miss in missed] == ([] if inside else [("sky130", "limit", "gain_monotonic", "tt", 12)])
    if not inside:
        assert missed[0].measured == pytest.approx(drop) and missed[0].predicted == pytest.approx(0.7)


@pytest.mark.parametrize("drops, code", [((-0.2, -0.3), 20), ((-0.3, -0.2), 5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_gain_step_is_picked_in_either_order(drops, code, reverse):
    frame = _frame(gains=_stepped((5, drops[0]), (20, drops[1])))
    if reverse:
        frame = frame.iloc[::-1].reset_index(drop=True)
    missed = pathcheck.limit_misses(frame, "sky130", LIMITS)
    assert [(miss.figure, miss.code, miss.measured) for miss in missed] == \
        [("gain_monotonic", code, pytest.approx(min(drops)))]


@pytest.mark.parametrize("figure, code, row", [("gain", 17, "gain_monotonic"), ("gain", 31, "gain_range"),
                                               ("bandwidth", 3, "bandwidth"), ("thd", 24, "thd"),
                                               ("noise", 0, "noise")])
def test_a_limit_without_every_code_it_needs_is_refused(figure, code, row):
    frame = _frame(corners=("tt", "ss_hot"))
    frame = frame[~((frame["corner"] == "ss_hot") & (frame["figure"] == figure) & (frame["code"] == code))]
    with pytest.raises(BohqaError, match=f"no {figure} at ss_hot code {code}, so row {row} cannot be judged"):
        pathcheck.limit_misses(frame, "sky130", LIMITS)


def test_a_figure_given_twice_is_refused():
    frame = _frame()
    frame = pandas.concat([frame, frame[(frame["figure"] == "gain") & (frame["code"] == 3)]])
    with pytest.raises(BohqaError, match="gain at tt code 3 twice"):
        pathcheck.limit_misses(frame, "sky130", LIMITS)


@pytest.mark.parametrize("row", list(LIMITS))
def test_limits_without_a_measured_row_fail(row):
    limits = {**LIMITS, row: ("max" if LIMITS[row][0] == "min" else "min", 1.0)}
    with pytest.raises(BohqaError, match=f"no {LIMITS[row][0]} of row {row}"):
        pathcheck.limit_misses(_frame(), "sky130", limits)
    del limits[row]
    with pytest.raises(BohqaError, match=f"row {row}"):
        pathcheck.limit_misses(_frame(), "sky130", limits)


def test_limits_come_from_the_copied_limits_file():
    found = pathcheck.misses(_frame({("ss_hot", 0): {"thd_pct": 3.05}}, ("ss_hot",)), "sg13g2",
                             tables.binding_limits(tables.limits_path("sg13g2")))
    assert [miss.key for miss in found] == [("sg13g2", "limit", "thd", "ss_hot", 0)]


def test_a_limit_judged_on_a_figure_that_is_not_a_number_is_refused():
    frame = _frame()
    frame.loc[(frame["figure"] == "thd") & (frame["code"] == 0), "schematic"] = float("nan")
    with pytest.raises(BohqaError, match="thd = nan at tt code 0"):
        pathcheck.limit_misses(frame, "sky130", LIMITS)


# ---------------------------------------------------------------- check runs
@pytest.fixture
def sized(tmp_path):
    """The example sizing of SKY130 with the test predictions at every corner."""
    document = json.loads(CASE.read_text())
    for corner, levels in document["corners"].items():
        levels["predicted"] = _document((corner,))["corners"][corner]["predicted"]
    document["rounds"] = [{"round": 1, "measured": [{"row": "noise", "corner": "tt", "code": 0, "ratio": 1.0}]}]
    target = tmp_path / "sizing.json"
    target.write_text(json.dumps(document))
    return target


def _bench(failing=None, changes=None):
    """A stand-in for benches.run that gives the schematic figures of the tests changed by CHANGES, or fails at
    FAILING."""
    def run(kit_name, corner, sizing_path, code, analysis, folder, periods=1, tables_root=None, limits_file=None):
        if (corner, code, analysis) == failing:
            raise BohqaError(f"ngspice run of {kit_name} {corner} failed: Error: a planted failure")
        figures = _simulated((corner,), changes)[corner, code]
        return {"thd_pct": figures["thd_pct"]} if analysis == "thd" else \
            {key: value for key, value in figures.items() if key != "thd_pct"}
    return run


def _earlier(out):
    """Outputs of an earlier check in OUT, which a refused check must not leave behind."""
    out.mkdir(parents=True, exist_ok=True)
    for name in ("misses.csv", "pathcheck.csv", "cost.json"):
        (out / name).write_text("earlier\n")


def test_check_runs_every_corner_and_code_and_records_its_cost(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", _bench())
    frame, found, cost = pathcheck.run("sky130", sized, tmp_path / "out", workers=2)
    corners = [corner.name for corner in tables.corners(kits.load("sky130"))]
    assert sorted(set(frame["corner"])) == sorted(corners) and len(corners) == 7
    assert len(frame) == len(corners) * (4 * 32 + len(pathcheck.THD_CODES)) and found == []
    assert (cost["ac_runs"], cost["thd_runs"], cost["workers"]) == (7 * 32, 7 * len(pathcheck.THD_CODES), 2)
    written = json.loads((tmp_path / "out" / "cost.json").read_text())
    assert set(written) == {"thd_seconds_mean", "thd_runs", "workers", "ac_seconds_mean", "ac_runs", "wall_seconds"}
    assert all(value > 0 for value in written.values())
    assert pandas.read_csv(tmp_path / "out" / "pathcheck.csv").shape == frame.shape


def test_a_failing_run_is_refused_without_output(sized, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", _bench(("ff_cold", 19, "ac")))
    _earlier(tmp_path / "out")
    with pytest.raises(BohqaError, match="ngspice run of sky130 ff_cold failed: Error: a planted failure"):
        pathcheck.run("sky130", sized, tmp_path / "out", workers=2)
    assert not [name for name in ("misses.csv", "pathcheck.csv", "cost.json") if (tmp_path / "out" / name).exists()]


@pytest.mark.parametrize("change, words", [
    (lambda levels: levels["sf"].pop("predicted"), "no predictions at sf"),
    (lambda levels: levels["fs"]["predicted"]["gain_db"].pop(), "predicts gain_db at fs for 31 codes, not 32"),
])
def test_a_sizing_short_of_a_corner_or_a_code_is_refused_before_any_run(sized, tmp_path, monkeypatch, change, words):
    def run(*arguments, **options):
        raise AssertionError("a bench ran")

    monkeypatch.setattr(benches, "run", run)
    document = json.loads(sized.read_text())
    change(document["corners"])
    sized.write_text(json.dumps(document))
    _earlier(tmp_path / "out")
    with pytest.raises(BohqaError, match=words):
        pathcheck.run("sky130", sized, tmp_path / "out")
    assert list((tmp_path / "out").iterdir()) == []


def test_command_prints_the_count_within_twenty_percent_and_the_wall_time(sized, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(benches, "run", _bench(changes={("ss_hot", 9): {"vn_in_nv": 4.0}}))
    listed = tmp_path / "listed.csv"
    listed.write_text(",".join(pathcheck.FIELDS) + "\nsky130,prediction,noise,ss_hot,9,4.0,5\n")
    status = main(["path-check", "--kit", "sky130", "--sizing", str(sized), "--out", str(tmp_path / "out"),
                   "--misses", str(listed), "--workers", "2"])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "671 of 672 gain, bandwidth and noise predictions lie within 20% of the schematic (gain 224 of 224, " \
           "bandwidth 224 of 224, noise 223 of 224)" in out
    assert "worst noise at ss_hot code 9, +25.0% against 20%" in out
    assert "224 ac and noise runs" in out and "56 thd runs" in out and "s wall on 2 workers" in out


@pytest.mark.parametrize("workers", [0, -1, 2.0, True])
def test_a_worker_count_that_is_no_whole_number_from_1_is_refused(sized, tmp_path, workers):
    with pytest.raises(BohqaError, match=f"a whole number of workers from 1, not {workers!r}"):
        pathcheck.run("sky130", sized, tmp_path / "out", workers=workers)


def test_missing_sizing_is_refused(tmp_path):
    with pytest.raises(BohqaError, match="run make sizing first"):
        pathcheck.run("sky130", tmp_path / "sizing.json", tmp_path / "out")


@pytest.mark.parametrize("code", [True, 1.0, "1"])
def test_a_code_that_is_no_whole_number_is_refused_by_the_comparison(code):
    document = {"corners": {"tt": {"predicted": {key: [1.0] * 32 for key in
                                                 ("gain_db", "bw_ghz", "noise_nv", "peaking_db", "thd_pct")}}}}
    figures = {"gain_db": 1.0, "bw_ghz": 1.0, "vn_in_nv": 1.0, "peaking_db": 1.0, "thd_pct": 1.0}
    with pytest.raises(BohqaError, match="which is no code from 0 to 31"):
        pathcheck.compare(document, {("tt", code): figures})
