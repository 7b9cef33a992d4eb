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
