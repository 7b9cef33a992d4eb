# ---------------------------------------------------------------------------
# __main__.py   Command line of the bohqa package
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from bohqa import netlist, params
from bohqa.errors import BohqaError


def _build(arguments):
    design = params.load(arguments.params, arguments.kit)
    out = Path(arguments.out)
    cells = arguments.cell or list(design.cells)
    unknown = [cell for cell in cells if cell not in design.cells]
    if unknown:
        raise BohqaError(f"no cell {', '.join(unknown)} in {arguments.params}")
    for cell in cells:
        if arguments.command == "netlist":
            print(netlist.write_pair(design, cell, out / f"{cell}.spice"))
        else:
            from bohqa.layout import pair
            print(pair.write(design, cell, out / f"{cell}.gds"))


def _check(arguments):
    from bohqa import kits
    from bohqa.layout import structure
    kit = kits.load(arguments.kit)
    failures = 0
    for path in arguments.gds:
        problems = structure.check(kit, path)
        for problem in problems:
            print(f"{path}: {problem}")
        print(f"{path}: {'FAIL' if problems else 'PASS'} structure")
        failures += bool(problems)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bohqa")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("--kit", required=True)
        command.add_argument("--params", required=True)
        command.add_argument("--out", required=True)
        command.add_argument("--cell", action="append")
    check = commands.add_parser("check-structure")
    check.add_argument("--kit", required=True)
    check.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "check-structure":
            return _check(arguments)
        _build(arguments)
        return 0
    except BohqaError as error:
        print(f"bohqa: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
