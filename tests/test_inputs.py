# ---------------------------------------------------------------------------
# test_inputs.py   Refusals of bad parameters and kits
# ---------------------------------------------------------------------------

import json
import os
import subprocess

import pytest

from bohqa import params
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from conftest import PAIR_PARAMS

KITS = ("sky130", "sg13g2")


def _case(kit):
    return PAIR_PARAMS.parent / f"qa_pair_{kit}.json"


@pytest.fixture
def kit_params():
    return lambda kit: json.loads(_case(kit).read_text())


def _refused(capsys, out, *arguments):
    status = main(list(arguments))
    message = capsys.readouterr().err
    assert status == 2
    assert message.startswith("bohqa: ")
    assert not out.exists() or not any(out.iterdir()), "a refused command wrote output"
    return message


# ---------------------------------------------------------------- command line
@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_unknown_kit_is_refused(capsys, tmp_path, command):
    out = tmp_path / "out"
    message = _refused(capsys, out, command, "--kit", "nokit", "--params", str(PAIR_PARAMS), "--out", str(out))
    assert "nokit" in message


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("slices", [14, 0, -3])
def test_even_or_non_positive_slices_are_refused(capsys, tmp_path, kit_params, write_params, kit, command, slices):
    data = kit_params(kit)
    data["slices"] = slices
    out = tmp_path / "out"
    message = _refused(capsys, out, command, "--kit", kit, "--params", str(write_params(data)), "--out", str(out))
    assert "slices must be odd and positive" in message


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_missing_parameter_file_is_refused(capsys, tmp_path, kit, command):
    out = tmp_path / "out"
    message = _refused(capsys, out, command, "--kit", kit, "--params", str(tmp_path / "absent.json"), "--out", str(out))
    assert "does not exist" in message


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("text", ['{"kit": "sky130", "slices": 15, "cells": {', "\x00\xff\xfe", "[1, 2]"])
def test_garbled_parameter_file_is_refused(capsys, tmp_path, write_params, kit, command, text):
    out = tmp_path / "out"
    path = write_params(text)
    if text.startswith("\x00"):
        path.write_bytes(b"\x00\xff\xfe")
    message = _refused(capsys, out, command, "--kit", kit, "--params", str(path), "--out", str(out))
    assert "JSON" in message


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_unknown_cell_is_refused(capsys, tmp_path, kit, command):
    out = tmp_path / "out"
    message = _refused(capsys, out, command, "--kit", kit, "--params", str(_case(kit)), "--out", str(out), "--cell", "qa_pair_s9")
    assert "qa_pair_s9" in message


# ---------------------------------------------------------------- parameter rules
@pytest.mark.parametrize("kit, role, key, value, words", [
    ("sky130", "pair_n", "l", 0.145, "below the kit's 0.15 um"),
    ("sky130", "pair_n", "w", 1.64, "per finger, below"),
    ("sg13g2", "pair_n", "l", 0.125, "below the kit's 0.13 um"),
    ("sg13g2", "pair_p", "w", 0.56, "per finger, below the kit's 0.15 um"),
    ("sg13g2", "pair_n", "w", 0.62, "0.155 um per finger, which the sg13g2 PCells leave without contacts"),
    ("sg13g2", "tail_p", "w", 1.14, "0.285 um per finger, which the sg13g2 PCells leave without contacts"),
])
def test_kit_device_limits(kit_params, write_params, kit, role, key, value, words):
    data = kit_params(kit)
    data["cells"]["qa_pair_s1"][role][key] = value
    with pytest.raises(BohqaError, match=words):
        params.load(write_params(data))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("role, key, value, words", [
    ("pair_n", "fingers", 3, "must be even"),
    ("pair_p", "units", 3, "must be even"),
    ("tail_n", "w", "2u", "must be a number"),
    ("tail_p", "fingers", 0, "positive whole number"),
    ("pair_p", "w", 4.01, "off the 0.005 um grid"),
    ("tail_n", "w", 100.02, "above 100.0 um"),
    ("tail_n", "l", float("nan"), "must be a number"),
    ("pair_n", "fingers", 34, "above 32 a unit"),
])
def test_device_limits(kit_params, write_params, kit, role, key, value, words):
    data = kit_params(kit)
    data["cells"]["qa_pair_s1"][role][key] = value
    with pytest.raises(BohqaError, match=words):
        params.load(write_params(data))


def test_limits_just_inside_pass(pair_params, write_params):
    cell = pair_params["cells"]["qa_pair_s1"]
    cell["pair_n"].update(w=1.68, l=0.15)
    cell["tail_n"]["w"] = 100.0
    cell["tail_p"].update(w=32.0, fingers=32)
    design = params.load(write_params(pair_params))
    assert design.cells["qa_pair_s1"].devices["pair_n"].finger_w == pytest.approx(0.42)


@pytest.mark.parametrize("kit", KITS)
def test_missing_role_and_unknown_key(kit_params, write_params, kit):
    data = kit_params(kit)
    del data["cells"]["qa_pair_s2"]["tail_p"]
    with pytest.raises(BohqaError, match="lacks tail_p"):
        params.load(write_params(data))
    data["cells"]["qa_pair_s2"]["tail_p"] = {"w": 16.0, "l": 0.5, "fingers": 4, "nf": 2}
    with pytest.raises(BohqaError, match="unknown keys: nf"):
        params.load(write_params(data))


@pytest.mark.parametrize("kit", KITS)
def test_kit_mismatch(kit_params, write_params, kit):
    data = kit_params(kit)
    data["kit"] = "nokit"
    with pytest.raises(BohqaError, match="unknown kit 'nokit'"):
        params.load(write_params(data))
    with pytest.raises(BohqaError, match=f"is for kit 'nokit', not '{kit}'"):
        params.load(write_params(data), kit)


def test_parameter_file_of_the_other_kit_is_refused(capsys, tmp_path):
    out = tmp_path / "out"
    message = _refused(capsys, out, "layout", "--kit", "sg13g2", "--params", str(_case("sky130")), "--out", str(out))
    assert "is for kit 'sky130', not 'sg13g2'" in message


# ---------------------------------------------------------------- kit differences
@pytest.mark.parametrize("role, key, value, finger_w", [
    ("pair_n", "w", 0.6, 0.15),
    ("pair_n", "w", 0.64, 0.16),
    ("tail_p", "w", 1.2, 0.3),
    ("tail_p", "w", 1.22, 0.305),
])
def test_sg13g2_fingers_just_inside_pass(kit_params, write_params, role, key, value, finger_w):
    data = kit_params("sg13g2")
    data["cells"]["qa_pair_s1"][role][key] = value
    design = params.load(write_params(data))
    assert design.cells["qa_pair_s1"].devices[role].finger_w == pytest.approx(finger_w)


def test_sizes_one_kit_takes_and_the_other_refuses(pair_params, kit_params, write_params):
    sg13g2_params = kit_params("sg13g2")
    for data in (pair_params, sg13g2_params):
        data["cells"]["qa_pair_s1"]["pair_n"].update(w=0.8, l=0.13)
    design = params.load(write_params(sg13g2_params, "sg13g2.json"))
    assert design.cells["qa_pair_s1"].devices["pair_n"].finger_w == pytest.approx(0.2)
    with pytest.raises(BohqaError, match="below the kit's 0.15 um"):
        params.load(write_params(pair_params, "sky130.json"))
    pair_params["cells"]["qa_pair_s1"]["pair_n"]["l"] = 0.15
    with pytest.raises(BohqaError, match="0.2 um per finger, below the kit's 0.42 um"):
        params.load(write_params(pair_params, "sky130.json"))


def test_sg13g2_layout_refusal_writes_nothing(capsys, tmp_path, kit_params, write_params):
    data = kit_params("sg13g2")
    data["cells"]["qa_pair_s2"]["pair_n"]["w"] = 0.62
    out = tmp_path / "out"
    message = _refused(capsys, out, "layout", "--kit", "sg13g2", "--params", str(write_params(data)),
                       "--out", str(out))
    assert "without contacts" in message


def test_sg13g2_layout_without_klayout_is_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr("shutil.which", lambda name: None)
    out = tmp_path / "out"
    message = _refused(capsys, out, "layout", "--kit", "sg13g2", "--params", str(_case("sg13g2")), "--out", str(out))
    assert "klayout is not on PATH" in message


def test_sg13g2_layout_without_the_kit_is_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "out"
    message = _refused(capsys, out, "layout", "--kit", "sg13g2", "--params", str(_case("sg13g2")), "--out", str(out))
    assert "SG13_dev PCells are not at" in message


def test_sg13g2_layout_with_no_pcells_in_the_kit_fails(capsys, tmp_path, monkeypatch):
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    out = tmp_path / "out"
    message = _refused(capsys, out, "layout", "--kit", "sg13g2", "--params", str(_case("sg13g2")), "--out", str(out))
    assert "klayout layout step failed" in message
    assert "SG13_dev is not loaded" in message


def _fake_klayout(writes):
    """A stand-in for klayout -zz that exits 0 after writing the layouts named in WRITES."""
    def run(*arguments, **options):
        for path in writes:
            path.write_bytes(b"this run's layout")
        return subprocess.CompletedProcess(arguments, 0, "", "")
    return run


@pytest.mark.parametrize("written", [1e9, None], ids=["long-before", "just-before"])
def test_sg13g2_layout_left_by_an_earlier_run_does_not_pass(capsys, tmp_path, monkeypatch, written):
    out = tmp_path / "out"
    out.mkdir()
    for cell in ("qa_pair_s1", "qa_pair_s2"):
        (out / f"{cell}.gds").write_bytes(b"an earlier layout")
        if written is not None:
            os.utime(out / f"{cell}.gds", (written, written))
    monkeypatch.setattr("subprocess.run", _fake_klayout([]))
    status = main(["layout", "--kit", "sg13g2", "--params", str(_case("sg13g2")), "--out", str(out)])
    assert status == 2
    assert "klayout layout step failed" in capsys.readouterr().err
    assert not any(out.iterdir())


@pytest.mark.parametrize("cells, status", [(("qa_pair_s1", "qa_pair_s2"), 0), (("qa_pair_s2",), 2)],
                         ids=["both-written", "one-written"])
def test_sg13g2_layout_passes_only_when_the_step_writes_every_cell(capsys, tmp_path, monkeypatch, cells, status):
    out = tmp_path / "out"
    out.mkdir()
    for cell in ("qa_pair_s1", "qa_pair_s2"):
        (out / f"{cell}.gds").write_bytes(b"an earlier layout")
    monkeypatch.setattr("subprocess.run", _fake_klayout([out / f"{cell}.gds" for cell in cells]))
    assert main(["layout", "--kit", "sg13g2", "--params", str(_case("sg13g2")), "--out", str(out)]) == status
    if status:
        assert "klayout layout step failed" in capsys.readouterr().err
    for cell in cells:
        assert (out / f"{cell}.gds").read_bytes() == b"this run's layout"


def test_sg13g2_layout_that_cannot_be_removed_is_refused(capsys, tmp_path, monkeypatch):
    out = tmp_path / "out"
    (out / "qa_pair_s1.gds").mkdir(parents=True)
    monkeypatch.setattr("subprocess.run", _fake_klayout([]))
    status = main(["layout", "--kit", "sg13g2", "--params", str(_case("sg13g2")), "--out", str(out)])
    assert status == 2
    assert "cannot remove the earlier layout" in capsys.readouterr().err
