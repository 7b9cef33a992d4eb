# ---------------------------------------------------------------------------
# test_qacheck.py   Slice-array bench and QA model check
# ---------------------------------------------------------------------------

from types import SimpleNamespace

import numpy
import pandas
import pytest

from bohqa import errors, qacheck, tables
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from bohqa.tables import slice as slices

KITS = ("sky130", "sg13g2")


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def slice_tables(tmp_path_factory):
    """Slice tables of both kits at tt, which is all the check reads."""
    root = tmp_path_factory.mktemp("tables")
    for kit in KITS:
        tables.build(kit, "tt", root / kit, parts=[slices.Sweep()])
    return root


def _frame(differences):
    steps = numpy.linspace(0, 0.3, len(differences))
    simulated = numpy.full(len(differences), 0.1)
    model = simulated * 10 ** (numpy.asarray(differences) / 20)
    return qacheck.compare(simulated, model, steps, 0.2)


# ---------------------------------------------------------------- verdict
@pytest.mark.parametrize("difference, passed", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_a_step_just_past_one_db_fails(difference, passed):
    assert qacheck.verdict(_frame([0.1, difference, 0.2]), 1.0)[0] is passed


@pytest.mark.parametrize("ratio, passed", [(0.981, True), (0.979, False), (1.019, True), (1.021, False)])
def test_array_just_past_two_percent_of_n_slices_fails(ratio, passed):
    assert qacheck.verdict(_frame([0.1, 0.2]), ratio)[0] is passed


@pytest.mark.parametrize("differences", [[0.3, -0.7, 0.5], [0.5, -0.7, 0.3], [-0.7, 0.3, 0.5]])
def test_worst_step_is_picked_in_any_order(differences):
    assert qacheck.worst(_frame(differences))["difference_db"] == pytest.approx(-0.7)


def test_nothing_to_judge_fails():
    with pytest.raises(BohqaError, match="no differences to judge"):
        qacheck.worst(_frame([]))
    with pytest.raises(BohqaError, match="no ratio"):
        qacheck.verdict(_frame([0.1]), float("nan"))


@pytest.mark.parametrize("simulated, model, words", [
    ([0.1, 0.0], [0.1, 0.1], "not positive"),
    ([0.1, 0.1], [0.1], "do not cover the same steps"),
])
def test_gains_that_cannot_be_compared_fail(simulated, model, words):
    with pytest.raises(BohqaError, match=words):
        qacheck.compare(simulated, model, [0.0, 0.1], 0.2)


# ---------------------------------------------------------------- simulation output
def test_missing_or_garbled_gains_fail(tmp_path):
    path = tmp_path / "qa_gain.txt"
    with pytest.raises(BohqaError, match="wrote no qa_gain.txt"):
        qacheck.read_gains(path, 3)
    path.write_text("1e3 0.2 0.013\n1e3 0.1\n")
    with pytest.raises(BohqaError, match="not 3 rows of 3"):
        qacheck.read_gains(path, 3)
    path.write_text("1e3 0.2 nan\n")
    with pytest.raises(BohqaError, match="not 1 rows of 3"):
        qacheck.read_gains(path, 1)
    path.write_text("1e3 0.2 x\n")
    with pytest.raises(BohqaError, match="not numbers"):
        qacheck.read_gains(path, 1)


def test_failed_ngspice_run_writes_no_result(slice_tables, tmp_path, monkeypatch):
    original = qacheck.bench

    def broken(*arguments):
        lines, control = original(*arguments)
        return lines + ["xbroken a 0 no_such_subcircuit"], control

    monkeypatch.setattr(qacheck, "bench", broken)
    with pytest.raises(BohqaError, match="failed"):
        qacheck.run("sky130", "tt", slice_tables / "sky130", tmp_path)
    assert not (tmp_path / "tt.csv").exists()


def _replace_bench(monkeypatch, difference_db):
    """The check with its model and bench replaced, the bench DIFFERENCE_DB below the model everywhere."""
    model = numpy.full(qacheck.POINTS, 0.1)
    simulated = model * 10 ** (-difference_db / 20)
    array = SimpleNamespace(gain_at_steps=lambda steps: model[:len(steps)])
    monkeypatch.setattr(qacheck, "model_from_tables", lambda folder, n: (array, 0.2, 0.1 / n))
    monkeypatch.setattr(qacheck, "simulate", lambda kit, corner, folder, n, steps: (simulated, simulated / n))


def test_a_failed_check_leaves_no_result_for_make(tmp_path, monkeypatch):
    out = tmp_path / "out"
    arguments = ["qamodel", "--kit", "sky130", "--corner", "tt", "--tables", str(tmp_path), "--out", str(out)]
    _replace_bench(monkeypatch, 0.5)
    assert main(arguments) == 0 and (out / "tt.csv").is_file()

    # make runs a check again only when its result is missing
    _replace_bench(monkeypatch, 1.5)
    for _ in range(2):
        status = main(arguments)
        assert not (out / "tt.csv").exists() and (out / "tt.miss.csv").is_file()
        assert status == errors.MISSED

    _replace_bench(monkeypatch, 0.5)
    assert main(arguments) == 0 and (out / "tt.csv").is_file() and not (out / "tt.miss.csv").exists()


@pytest.mark.parametrize("slices_count", [14, 0, -3])
def test_even_or_no_slices_are_refused(slice_tables, tmp_path, slices_count):
    with pytest.raises(BohqaError, match="odd number of slices"):
        qacheck.run("sky130", "tt", slice_tables / "sky130", tmp_path, n=slices_count)


def test_missing_tables_are_refused(tmp_path, capsys):
    status = main(["qamodel", "--kit", "sg13g2", "--corner", "tt", "--tables", str(tmp_path / "none"),
                   "--out", str(tmp_path / "out")])
    assert status == 2 and "run make tables first" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tt.csv").exists()


# ---------------------------------------------------------------- real runs
@pytest.mark.parametrize("kit", KITS)
def test_model_follows_the_slice_array_at_tt(slice_tables, tmp_path, kit):
    passed, lines = qacheck.run(kit, "tt", slice_tables / kit, tmp_path)
    frame = pandas.read_csv(tmp_path / "tt.csv")
    assert len(frame) == qacheck.POINTS and frame["step_v_r"].iat[-1] == pytest.approx(qacheck.REACH)
    assert passed, "\n".join(lines)


@pytest.mark.parametrize("kit", KITS)
def test_array_at_zero_step_is_n_slices_alone(slice_tables, tmp_path, kit):
    """The second simulation: the centre slice alone on the same load, in the same run."""
    kit_module = tables.kits.load(kit)
    steps = numpy.array([0.0, 0.1])
    simulated, alone = qacheck.simulate(kit_module, tables.corner(kit_module, "tt"), tmp_path / "run",
                                        qacheck.SLICES, steps)
    assert simulated[0] == pytest.approx(qacheck.SLICES * alone[0], rel=qacheck.ALONE)
    assert simulated[1] < simulated[0]
