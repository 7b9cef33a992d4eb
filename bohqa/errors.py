# ---------------------------------------------------------------------------
# errors.py   Errors reported to the user
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- exit status
# Python exits 1 on an uncaught error, so no refusal or verdict uses 1
REFUSED    = 2
INFEASIBLE = 3
MISSED     = 4


class BohqaError(Exception):
    """A refusal with a message that names the problem."""
