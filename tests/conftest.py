# ---------------------------------------------------------------------------
# conftest.py   Shared fixtures of the tests
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PAIR_PARAMS = ROOT / "tests" / "cases" / "qa_pair_sky130.json"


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
