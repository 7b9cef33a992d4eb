# ---------------------------------------------------------------------------
# under_klayout.py   Layout step run inside klayout -zz
# ---------------------------------------------------------------------------

import json
import sys
import traceback

# KLayout passes -rd values as globals of this script
sys.path.insert(0, root)  # noqa: F821
request = json.loads(request_json)  # noqa: F821

from bohqa import params  # noqa: E402
from bohqa.errors import BohqaError  # noqa: E402
from bohqa.layout import pair  # noqa: E402

try:
    design = params.load(request["params"], request["kit"])
    for cell, path in request["cells"].items():
        print(pair.write(design, cell, path))
except BohqaError as error:
    print(f"bohqa: {error}", file=sys.stderr)
    sys.exit(2)
except Exception:
    traceback.print_exc()
    sys.exit(1)
