# ---------------------------------------------------------------------------
# test_cells.py   Cell writers against their stored text and ports
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from bohqa import benches, kits, netlist, params, path, tables
from conftest import PAIR_PARAMS, TABLE_CORNER

ROOT   = Path(__file__).resolve().parents[1]
STORED = ROOT / "tests" / "cases" / "path_text"
KITS   = ("sky130", "sg13g2")
CASES  = {kit: ROOT / "tests" / "cases" / f"sizing_example_{kit}.json" for kit in KITS}
BENCHES = [(kit, analysis, code) for kit in KITS for analysis in ("ac", "thd") for code in (0, 17)]


# ---------------------------------------------------------------- helpers
def _portable(text):
    """TEXT with the kit root written as $PDK_ROOT, so that it reads the same on every machine."""
    return text.replace(os.path.expandvars("$PDK_ROOT"), "$PDK_ROOT")


def _stored(name):
    """A stored text without its first line, which names the writer and commit that made it."""
    first, _, text = (STORED / name).read_text().partition("\n")
    assert first.startswith("* written by ") and "d39f6af" in first, f"{name} does not name its writer"
    return text


def subckts(text):
    """Every cell of TEXT as name: (ports, body lines), refused unless each .subckt closes with its own .ends."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert current is None, f"line {number}: .subckt {words[1]} opens inside {current}"
            assert words[1] not in found, f"line {number}: {words[1]} is written twice"
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            assert current is not None and words[1:] == [current], f"line {number}: {line} closes no open cell"
            current = None
        else:
            assert current is not None, f"line {number}: '{line}' lies outside every cell"
            found[current][1].append(words)
    assert current is None, f"{current} has no .ends"
    return found


# ---------------------------------------------------------------- stored text
@pytest.mark.parametrize("kit_name", KITS)
def test_the_path_text_is_the_stored_one(tt_tables, kit_name):
    text = netlist.path_subckt(kits.load(kit_name), path.load(CASES[kit_name]), tt_tables / kit_name)
    assert _portable(text) == _stored(f"{kit_name}_path.sp")


@pytest.mark.parametrize("kit_name, analysis, code", BENCHES)
def test_the_bench_text_is_the_stored_one(tt_tables, kit_name, analysis, code):
    kit = kits.load(kit_name)
    lines = benches.bench(kit, tables.corner(kit, TABLE_CORNER), path.load(CASES[kit_name]), code, analysis,
                          tables_root=tt_tables / kit_name)
    assert _portable("\n".join(lines) + "\n") == _stored(f"{kit_name}_{analysis}_code{code}.sp")


# ---------------------------------------------------------------- ports
def _pair(tt_tables):
    design = params.load(PAIR_PARAMS)
    return netlist.pair_subckt(design.kit, design.cells["qa_pair_s2"]), {"qa_pair_s2": netlist.PAIR_PORTS}


def _stages(tt_tables):
    sizing = path.load(CASES["sky130"])
    text = "\n".join(netlist.stage_subckts(kits.load("sky130"), sizing)) + "\n"
    return text, dict.fromkeys(netlist.STAGES, netlist.PAIR_PORTS)


def _path(tt_tables):
    sizing = path.load(CASES["sg13g2"])
    text = netlist.path_subckt(kits.load("sg13g2"), sizing, tt_tables / "sg13g2")
    return text, {**dict.fromkeys(netlist.STAGES, netlist.PAIR_PORTS), netlist.CELL: netlist.ports(sizing.n)}


WRITERS = {"pair_subckt": _pair, "stage_subckts": _stages, "path_subckt": _path}


def test_every_cell_writer_has_a_port_case():
    found = {name for name, value in vars(netlist).items() if callable(value) and re.search(r"_subckts?$", name)}
    assert found == set(WRITERS)


@pytest.mark.parametrize("writer", WRITERS)
def test_every_cell_closes_with_the_ports_it_declares(tt_tables, writer):
    text, declared = WRITERS[writer](tt_tables)
    cells = subckts(text)
    assert set(cells) == set(declared)
    for name, (ports, body) in cells.items():
        assert ports == list(declared[name]), name
        used = {word for words in body for word in words[1:]}
        assert [port for port in ports if port not in used] == [], f"{name} leaves a port unconnected"


@pytest.mark.parametrize("text, words", [
    (".subckt a x y\nR1 x y 1\n", "a has no .ends"),
    (".subckt a x y\nR1 x y 1\n.ends b\n", "closes no open cell"),
    ("R1 x y 1\n.subckt a x y\n.ends a\n", "outside every cell"),
    (".subckt a x\n.subckt b x\n.ends b\n.ends a\n", "opens inside a"),
])
def test_a_broken_cell_text_is_refused(text, words):
    with pytest.raises(AssertionError, match=words):
        subckts(text)
