# ---------------------------------------------------------------------------
# test_netlist.py   Pair netlist against its parameters
# ---------------------------------------------------------------------------

import re

from bohqa import netlist, params
from conftest import PAIR_PARAMS


def _devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (tuple(words[1:5]), words[5], float(sizes["W"]), float(sizes["L"]), int(sizes["nf"]))
    return found


def test_pair_netlist_sizes_and_nets(tmp_path):
    design = params.load(PAIR_PARAMS)
    path = netlist.write_pair(design, "qa_pair_s2", tmp_path / "qa_pair_s2.spice")
    text = path.read_text()
    assert re.search(r"^\.subckt qa_pair_s2 gnp gnn gpp gpn outp outn vbn vbp vdd vss$", text, re.M)
    devices = _devices(text)
    assert devices["XMNA"] == (("outn", "gnp", "tailn", "vss"), "sky130_fd_pr__nfet_01v8", 4.0, 0.15, 4)
    assert devices["XMNB"] == (("outp", "gnn", "tailn", "vss"), "sky130_fd_pr__nfet_01v8", 4.0, 0.15, 4)
    assert devices["XMPA"] == (("outn", "gpp", "tailp", "vdd"), "sky130_fd_pr__pfet_01v8", 8.0, 0.15, 4)
    assert devices["XMPB"] == (("outp", "gpn", "tailp", "vdd"), "sky130_fd_pr__pfet_01v8", 8.0, 0.15, 4)
    assert devices["XMNT"] == (("tailn", "vbn", "vss", "vss"), "sky130_fd_pr__nfet_01v8", 8.0, 0.5, 4)
    assert devices["XMPT"] == (("tailp", "vbp", "vdd", "vdd"), "sky130_fd_pr__pfet_01v8", 16.0, 0.5, 4)
    assert text.rstrip().endswith(".ends qa_pair_s2")


def test_sg13g2_netlist_uses_metres_and_the_drawn_fingers(tmp_path):
    design = params.load(PAIR_PARAMS.parent / "qa_pair_sg13g2.json")
    text = netlist.write_pair(design, "qa_pair_s1", tmp_path / "qa_pair_s1.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert "XMNA outn gnp tailn vss sg13_lv_nmos w=2u l=0.13u ng=4 m=1" in lines
    assert "XMPT tailp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1" in lines
    assert len(lines) == 6


def test_no_partial_netlist_on_failure(tmp_path, monkeypatch):
    design = params.load(PAIR_PARAMS)
    target = tmp_path / "qa_pair_s1.spice"

    def broken(kit, cell):
        raise RuntimeError("writer failed")

    monkeypatch.setattr(netlist, "pair_subckt", broken)
    try:
        netlist.write_pair(design, "qa_pair_s1", target)
    except RuntimeError:
        pass
    assert list(tmp_path.iterdir()) == []
