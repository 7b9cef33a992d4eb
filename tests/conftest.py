# ---------------------------------------------------------------------------
# conftest.py   Shared fixtures of the tests
# ---------------------------------------------------------------------------

import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PAIR_PARAMS = ROOT / "tests" / "cases" / "qa_pair_sky130.json"

# Kits and corner of the shared tables, and the ngspice runs that may go at once
TABLE_KITS   = ("sky130", "sg13g2")
TABLE_CORNER = "tt"
SPICE_RUNS   = 4


@pytest.fixture
def pair_params():
    return json.loads(PAIR_PARAMS.read_text())


@pytest.fixture
def write_params(tmp_path):
    def write(data, name="params.json"):
        path = tmp_path / name
        path.write_text(data if isinstance(data, str) else json.dumps(data))
        return path
    return write


def table_builder(tmp_path_factory, parts):
    """Tables of one kit and corner from the given sweeps, each run at most once."""
    from bohqa import tables
    folders = {}

    def build(kit, corner):
        if (kit, corner) not in folders:
            out = tmp_path_factory.mktemp(f"{kit}_{corner}")
            folders[kit, corner] = tables.build(kit, corner, out, parts=[part() for part in parts])
        return folders[kit, corner]
    return build


@pytest.fixture(scope="session")
def tt_limits(tmp_path_factory):
    """A limits file of SKY130 that names the tt corner alone."""
    text = (ROOT / "signoff" / "qavga_sky130.limits.toml").read_text()
    rows = text.index("[[spec]]")
    blocks = re.split(r"(?=\[\[corner\]\])", text[:rows])
    kept = [blocks[0]] + [block for block in blocks[1:] if re.search(r'name\s*=\s*"tt"', block)]
    limits = tmp_path_factory.mktemp("limits") / "limits.toml"
    limits.write_text("".join(kept) + text[rows:])
    return limits


@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory):
    """Slice, passive and device tables of both kits at tt under ROOT/KIT/tt, the device tables also under
    ROOT/devices/KIT/tt.

    The device sweep runs in its own deck, because the parked circuits of the other sweeps make its loops
    several times slower, and its table is then linked beside the others so that the sizing finds every table
    of the corner in one folder.
    """
    from bohqa import tables
    from bohqa.tables import device, passive
    from bohqa.tables import slice as slices

    root = tmp_path_factory.mktemp("tables")
    jobs = [(root / kit, kit, (slices.Sweep, passive.Sweep)) for kit in TABLE_KITS]
    jobs += [(root / "devices" / kit, kit, (device.Sweep,)) for kit in TABLE_KITS]
    with ThreadPoolExecutor(min(SPICE_RUNS, len(jobs))) as pool:
        list(pool.map(lambda job: tables.build(job[1], TABLE_CORNER, job[0], parts=[part() for part in job[2]]),
                      jobs))
    for kit in TABLE_KITS:
        os.symlink(root / "devices" / kit / TABLE_CORNER / "device.csv", root / kit / TABLE_CORNER / "device.csv")
    return root
