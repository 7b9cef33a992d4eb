# ---------------------------------------------------------------------------
# output.py   Atomic writes of built files
# ---------------------------------------------------------------------------

import json
import os
import tempfile
from contextlib import contextmanager
from pathlib import Path

from bohqa.errors import BohqaError


@contextmanager
def atomic(path):
    """Yield a temporary path beside PATH, renamed onto it only if the block ends cleanly."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    try:
        yield Path(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def read_json(path, label, missing=None):
    """The JSON at PATH, refused with LABEL where it is missing or garbled, and with MISSING where given."""
    path = Path(path)
    if not path.is_file():
        raise BohqaError(missing or f"{label} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BohqaError(f"{label} {path} is not valid JSON: {error}") from None


def fresh(result, command, source=None):
    """Refuse RESULT where COMMAND has not written it, or where it is older than the SOURCE it was written from."""
    result = Path(result)
    if not result.is_file():
        raise BohqaError(f"{result} does not exist, so run {command} first")
    if source is not None and result.stat().st_mtime < Path(source).stat().st_mtime:
        raise BohqaError(f"{result} is older than {source}, so run {command} again")
    return result
