# ---------------------------------------------------------------------------
# test_inputs.py   Refusals of bad parameters and kits
# ---------------------------------------------------------------------------

import pytest

from bohqa import params
from bohqa.__main__ import main
from bohqa.errors import BohqaError
from conftest import PAIR_PARAMS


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


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("slices", [14, 0, -3])
def test_even_or_non_positive_slices_are_refused(capsys, tmp_path, pair_params, write_params, command, slices):
    pair_params["slices"] = slices
    out = tmp_path / "out"
    message = _refused(capsys, out, command, "--kit", "sky130", "--params", str(write_params(pair_params)), "--out", str(out))
    assert "slices must be odd and positive" in message


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_missing_parameter_file_is_refused(capsys, tmp_path, command):
    out = tmp_path / "out"
    message = _refused(capsys, out, command, "--kit", "sky130", "--params", str(tmp_path / "absent.json"), "--out", str(out))
    assert "does not exist" in message


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("text", ['{"kit": "sky130", "slices": 15, "cells": {', "\x00\xff\xfe", "[1, 2]"])
def test_garbled_parameter_file_is_refused(capsys, tmp_path, write_params, command, text):
    out = tmp_path / "out"
    path = write_params(text)
    if text.startswith("\x00"):
        path.write_bytes(b"\x00\xff\xfe")
    message = _refused(capsys, out, command, "--kit", "sky130", "--params", str(path), "--out", str(out))
    assert "JSON" in message


def test_unknown_cell_is_refused(capsys, tmp_path):
    out = tmp_path / "out"
    message = _refused(capsys, out, "netlist", "--kit", "sky130", "--params", str(PAIR_PARAMS), "--out", str(out), "--cell", "qa_pair_s9")
    assert "qa_pair_s9" in message


# ---------------------------------------------------------------- parameter rules
@pytest.mark.parametrize("role, key, value, words", [
    ("pair_n", "l", 0.145, "below the kit's 0.15 um"),
    ("pair_n", "w", 1.64, "per finger, below"),
    ("pair_n", "fingers", 3, "must be even"),
    ("pair_p", "units", 3, "must be even"),
    ("tail_n", "w", "2u", "must be a number"),
    ("tail_p", "fingers", 0, "positive whole number"),
    ("pair_p", "w", 4.01, "off the 0.005 um grid"),
    ("tail_n", "w", 100.02, "above 100.0 um"),
])
def test_device_limits(pair_params, write_params, role, key, value, words):
    pair_params["cells"]["qa_pair_s1"][role][key] = value
    with pytest.raises(BohqaError, match=words):
        params.load(write_params(pair_params))


def test_limits_just_inside_pass(pair_params, write_params):
    cell = pair_params["cells"]["qa_pair_s1"]
    cell["pair_n"].update(w=1.68, l=0.15)
    cell["tail_n"]["w"] = 100.0
    design = params.load(write_params(pair_params))
    assert design.cells["qa_pair_s1"].devices["pair_n"].finger_w == pytest.approx(0.42)


def test_missing_role_and_unknown_key(pair_params, write_params):
    del pair_params["cells"]["qa_pair_s2"]["tail_p"]
    with pytest.raises(BohqaError, match="lacks tail_p"):
        params.load(write_params(pair_params))
    pair_params["cells"]["qa_pair_s2"]["tail_p"] = {"w": 16.0, "l": 0.5, "fingers": 4, "nf": 2}
    with pytest.raises(BohqaError, match="unknown keys: nf"):
        params.load(write_params(pair_params))


def test_kit_mismatch(pair_params, write_params):
    pair_params["kit"] = "nokit"
    with pytest.raises(BohqaError, match="unknown kit 'nokit'"):
        params.load(write_params(pair_params))
    with pytest.raises(BohqaError, match="is for kit 'nokit', not 'sky130'"):
        params.load(write_params(pair_params), "sky130")
