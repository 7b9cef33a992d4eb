# ---------------------------------------------------------------------------
# __main__.py   Command line of the bohqa package
# ---------------------------------------------------------------------------

import argparse
import importlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from bohqa import netlist, params
from bohqa.errors import INFEASIBLE, MISSED, REFUSED, BohqaError


def _build(arguments):
    design = params.load(arguments.params, arguments.kit)
    out = Path(arguments.out)
    cells = arguments.cell or list(design.cells)
    unknown = [cell for cell in cells if cell not in design.cells]
    if unknown:
        raise BohqaError(f"no cell {', '.join(unknown)} in {arguments.params}")
    if arguments.command == "layout" and getattr(design.kit, "PCELL_LIBRARY", None):
        return _layout_under_klayout(arguments, design, {cell: str(out / f"{cell}.gds") for cell in cells})
    for cell in cells:
        if arguments.command == "netlist":
            print(netlist.write_pair(design, cell, out / f"{cell}.spice"))
        else:
            from bohqa.layout import pair
            print(pair.write(design, cell, out / f"{cell}.gds"))
    return 0


def _layout_under_klayout(arguments, design, cells):
    """Run the layout step in klayout -zz, where the kit's PCell library loads."""
    kit = design.kit
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BohqaError(f"klayout is not on PATH, and the {kit.NAME} devices come from its {kit.PCELL_LIBRARY} PCells")
    library = Path(os.path.expandvars(kit.PCELL_PATH))
    if not library.is_dir():
        raise BohqaError(f"the {kit.PCELL_LIBRARY} PCells are not at {library} (is PDK_ROOT set?)")

    root = Path(__file__).resolve().parent.parent
    request = {"params": str(Path(arguments.params).resolve()), "kit": arguments.kit,
               "cells": {cell: str(Path(path).resolve()) for cell, path in cells.items()}}
    script = root / "bohqa" / "layout" / "under_klayout.py"
    environment = dict(os.environ, KLAYOUT_PATH=str(library), PYTHONDONTWRITEBYTECODE="1")

    # Remove earlier layouts first, because a file time cannot tell a layout written in the clock tick
    # before the start from one this step wrote
    for path in request["cells"].values():
        try:
            Path(path).unlink(missing_ok=True)
        except OSError as error:
            raise BohqaError(f"cannot remove the earlier layout {path}: {error.strerror or error}") from None

    # KLayout writes its settings under HOME, which CI may leave empty, so it gets a scratch one
    with tempfile.TemporaryDirectory(prefix="bohqa-klayout-") as home:
        environment["HOME"] = home
        done = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"root={root}",
                               "-rd", f"request_json={json.dumps(request)}"],
                              env=environment, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    written = all(Path(path).is_file() for path in request["cells"].values())
    if done.returncode != 0 or not written:
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        raise BohqaError(f"klayout layout step failed for {', '.join(cells)}: {reason}")
    return 0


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
    return MISSED if failures else 0


# ---------------------------------------------------------------- gates
def _size(arguments):
    """Size one kit; a refusal passes only when its row, corner and code are the listed ones."""
    from bohqa import pathcheck, sizing
    kit = arguments.kit
    target = Path(arguments.out)
    record = target.with_name(f"{target.stem}.misses.csv")
    record.unlink(missing_ok=True)
    target.unlink(missing_ok=True)
    target.with_name(f"{target.stem}.refused.json").unlink(missing_ok=True)
    listed = pathcheck.listed(arguments.misses or pathcheck.MISSES, kit, ("refusal",))
    for miss in listed:
        if miss.figure not in sizing.KNOWN_ROWS:
            raise BohqaError(f"the listed-miss file names row {miss.figure}, which the sizing does not know "
                             f"(known: {', '.join(sizing.KNOWN_ROWS)})")
    cap = sizing.rounds.CAP if arguments.rounds is None else arguments.rounds
    found = []
    try:
        margin, row, corner, code, document = sizing.size(kit, arguments.out, arguments.slices, arguments.tables,
                                                          arguments.limits, cap=cap)
    except sizing.Infeasible as error:
        print(f"size {kit}: REFUSED, {error}")
        found.append(pathcheck.Miss(kit, "refusal", error.row, error.corner,
                                    None if error.code is None else int(error.code), float(error.margin)))
    else:
        for entry in document.get("rounds", []):
            print(f"size {kit}: round {entry['round']}, {len(entry['runs'])} schematic runs, "
                  f"{'passed' if entry['passed'] else 'missed'} in {entry['search_seconds']:.0f} s of search and "
                  f"{entry['schematic_seconds']:.0f} s of schematic")
        for variable, rows in document.get("moves", {}).items():
            print(f"size {kit}: {variable} moves {', '.join(rows) if rows else 'no row'}")
        for name, (least, where, at) in sizing.least_by_row(document, "accepted_margins").items():
            print(f"size {kit}: {name} least accepted margin {least:.1%} at {where}"
                  f"{'' if at is None else f', code {at}'}")
        print(f"size {kit}: {arguments.out}, least margin {margin:.1%} in {row} at {corner}"
              f"{'' if code is None else f', code {code}'}")
    pathcheck.write_misses(record, found, f"python -m bohqa size --kit {kit}")
    passed, lines = pathcheck.judge(found, listed)
    for line in lines:
        print(f"size {kit}: {line}")
    if passed:
        return 0
    keys = {miss.key for miss in listed}
    return INFEASIBLE if any(miss.key not in keys for miss in found) else MISSED


def _path_check(arguments):
    """Schematic check of one kit; it passes only when its misses are exactly the listed ones."""
    from bohqa import pathcheck
    kit = arguments.kit
    listed = pathcheck.listed(arguments.misses or pathcheck.MISSES, kit, ("prediction", "limit", "check"))
    workers = pathcheck.WORKERS if arguments.workers is None else arguments.workers
    frame, found, spent = pathcheck.run(kit, arguments.sizing, arguments.out, arguments.tables, arguments.limits,
                                        workers)
    passed, lines = pathcheck.judge(found, listed)
    for line in lines:
        print(f"path-check {kit}: {line}")

    agreement = pathcheck.agreement(frame)
    within, count = agreement.pop("all")
    print(f"path-check {kit}: {within} of {count} gain, bandwidth and noise predictions lie within "
          f"{pathcheck.TOLERANCE:.0%} of the schematic ("
          + ", ".join(f"{name} {inside} of {total}" for name, (inside, total) in agreement.items()) + ")")
    miss = pathcheck.worst(frame)
    print(f"path-check {kit}: worst {miss['figure']} at {miss['corner']} code {miss['code']}, "
          f"{miss['difference']:+.1%} against {pathcheck.TOLERANCE:.0%}")

    checks = json.loads((Path(arguments.out) / "checks.json").read_text())
    for row in checks["round_ratios"]:
        print(f"path-check {kit}: correction ratio of {row['row']} at {row['corner']} code {row['code']}: "
              f"{row['recomputed']:.5f} from this check's run against {row['recorded']:.5f} recorded, "
              f"{row['difference']:+.3%} against {pathcheck.RATIO_TOLERANCE:.1%}")
    window = checks["thd_window"]
    print(f"path-check {kit}: worst THD at {window['corner']} code {window['code']} reads {window['short']:.3f}% "
          f"in one period and {window['long']:.3f}% in {window['periods']}, {window['difference']:+.3f} points "
          f"against {pathcheck.WINDOW_TOLERANCE:g}")
    print(f"path-check {kit}: {spent['ac_runs']} ac and noise runs of {spent['ac_seconds_mean']:.1f} s and "
          f"{spent['thd_runs']} thd runs of {spent['thd_seconds_mean']:.1f} s on average took "
          f"{spent['wall_seconds']:.0f} s wall on {spent['workers']} workers")
    return 0 if passed else MISSED


def _collect_misses(arguments):
    """One listed-miss file from the misses that the gates found under BUILD."""
    from bohqa import kits, pathcheck
    from bohqa.output import fresh
    found = []
    for kit in kits.KITS:
        sized = fresh(Path(arguments.build) / kit / "sizing.misses.csv", "make pathcheck")

        # a path check left from an earlier sizing would list the misses of another design
        checked = fresh(Path(arguments.build) / kit / "pathcheck" / "misses.csv", "make pathcheck", sized)
        found += pathcheck.listed(sized, kit, pathcheck.KINDS) + pathcheck.listed(checked, kit, pathcheck.KINDS)
    print(pathcheck.write_misses(arguments.out, found, "python -m bohqa misses from the runs of make pathcheck",
                                 "Misses that the sizing and path-check gates expect"))
    return 0


# Documents written from built runs: command, then module and function
DATASHEETS = {
    "tables-datasheet":  ("bohqa.tables.datasheet", "write"),
    "qamodel-datasheet": ("bohqa.qacheck", "datasheet"),
    "ladder-datasheet":  ("bohqa.ladder", "datasheet"),
    "sizing-datasheet":  ("bohqa.sizing", "datasheet"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bohqa")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("--kit", required=True)
        command.add_argument("--params", required=True)
        command.add_argument("--out", required=True)
        command.add_argument("--cell", action="append")
    tables = commands.add_parser("tables")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--corner", required=True)
    tables.add_argument("--out", required=True)
    tables.add_argument("--limits")
    for name in DATASHEETS:
        datasheet = commands.add_parser(name)
        datasheet.add_argument("--build", default="build")
        datasheet.add_argument("--out", required=True)
    qa = commands.add_parser("qamodel")
    qa.add_argument("--kit", required=True)
    qa.add_argument("--corner", required=True)
    qa.add_argument("--tables", required=True)
    qa.add_argument("--out", required=True)
    size = commands.add_parser("size")
    size.add_argument("--kit", required=True)
    size.add_argument("--out", required=True)
    size.add_argument("--slices", type=int, default=15)
    size.add_argument("--tables")
    size.add_argument("--limits")
    size.add_argument("--rounds", type=int)
    check_path = commands.add_parser("path-check")
    check_path.add_argument("--kit", required=True)
    check_path.add_argument("--sizing", required=True)
    check_path.add_argument("--out", required=True)
    check_path.add_argument("--tables")
    check_path.add_argument("--limits")
    check_path.add_argument("--workers", type=int)
    for command in (size, check_path):
        command.add_argument("--misses")
    collect = commands.add_parser("misses")
    collect.add_argument("--build", default="build")
    collect.add_argument("--out", required=True)
    ladder_command = commands.add_parser("ladder")
    ladder_command.add_argument("--kit", required=True)
    ladder_command.add_argument("--tables", required=True)
    check = commands.add_parser("check-structure")
    check.add_argument("--kit", required=True)
    check.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "check-structure":
            return _check(arguments)
        if arguments.command in DATASHEETS:
            module, function = DATASHEETS[arguments.command]
            print(getattr(importlib.import_module(module), function)(arguments.out, arguments.build))
            return 0
        if arguments.command == "qamodel":
            from bohqa import qacheck
            passed, lines = qacheck.run(arguments.kit, arguments.corner, arguments.tables, arguments.out)
            print("\n".join(lines))
            print(f"qamodel {arguments.kit} {arguments.corner}: {'PASS' if passed else 'MISS'}")
            return 0 if passed else MISSED
        if arguments.command == "size":
            return _size(arguments)
        if arguments.command == "path-check":
            return _path_check(arguments)
        if arguments.command == "misses":
            return _collect_misses(arguments)
        if arguments.command == "ladder":
            from bohqa import ladder
            passed, lines = ladder.report(arguments.kit, arguments.tables)
            print("\n".join(lines))
            return 0 if passed else MISSED
        if arguments.command == "tables":
            from bohqa import tables
            print(tables.build(arguments.kit, arguments.corner, arguments.out, arguments.limits))
            return 0
        return _build(arguments)
    except BohqaError as error:
        print(f"bohqa: {error}", file=sys.stderr)
        return REFUSED


if __name__ == "__main__":
    sys.exit(main())
