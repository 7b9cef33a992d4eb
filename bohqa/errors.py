# ---------------------------------------------------------------------------
# errors.py   Errors reported to the user
# ---------------------------------------------------------------------------


class BohqaError(Exception):
    """A refusal with a message that names the problem."""
