# ---------------------------------------------------------------------------
# test_conditions.py   Specification conditions, their one home and the limits
# ---------------------------------------------------------------------------

import ast
import math
import re
from pathlib import Path

import pytest

from bohqa import conditions, sizing, tables
from bohqa.errors import BohqaError

ROOT    = Path(__file__).resolve().parents[1]
KITS    = ("sky130", "sg13g2")
PACKAGE = ROOT / "bohqa"
HOME    = PACKAGE / "conditions.py"

# A second copy of a condition bound to a name: the values that give it away, and for values common in the
# package the name that must go with them
COPIES = (
    ("load",          (100e-15,),                None),
    ("load",          (100.0,),                  r"LOAD|^CL"),
    ("reference",     (10e6,),                   None),
    ("thd frequency", (100e6,),                  None),
    ("thd swing",     (0.4, 400.0, 0.2, 200.0),  r"SWING|AMPLITUDE|VPPD|MVPP|PEAK"),
    ("thd tolerance", (0.02, 2.0),               r"SWING"),
    ("noise band",    (1e6, 1e9),                r"BAND|NOISE.*(HZ|START|STOP|LOW|HIGH|EDGE)"),
    ("harmonics",     (9.0,),                    r"HARMONIC|ORDER"),
)
NAMES = {name for name, _, _ in conditions.STATED}


# ---------------------------------------------------------------- scan
def evaluate(node):
    """Value of a literal expression of numbers, as a tuple of numbers, or None where it names anything."""
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
        return (float(node.value),)
    if isinstance(node, (ast.Tuple, ast.List)):
        parts = [evaluate(element) for element in node.elts]
        return None if None in parts else tuple(value for part in parts for value in part)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        inner = evaluate(node.operand)
        return None if inner is None or len(inner) != 1 else (-inner[0],)
    if isinstance(node, ast.BinOp):
        left, right = evaluate(node.left), evaluate(node.right)
        operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                      ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
        if left is None or right is None or len(left) != 1 or len(right) != 1 or type(node.op) not in operations:
            return None
        return (operations[type(node.op)](left[0], right[0]),)
    return None


def bindings(tree):
    """Every name bound to an expression in TREE, at any depth: assignments, class attributes and defaults."""
    for node in ast.walk(tree):
        pairs = []
        if isinstance(node, ast.Assign):
            for target in node.targets:
                if isinstance(target, (ast.Tuple, ast.List)) and isinstance(node.value, (ast.Tuple, ast.List)) \
                        and len(target.elts) == len(node.value.elts):
                    pairs += zip(target.elts, node.value.elts)
                else:
                    pairs.append((target, node.value))
        elif isinstance(node, ast.AnnAssign) and node.value is not None:
            pairs.append((node.target, node.value))
        elif isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            arguments = node.args
            positional = arguments.posonlyargs + arguments.args
            pairs += zip(positional[len(positional) - len(arguments.defaults):], arguments.defaults)
            pairs += [(argument, default) for argument, default in zip(arguments.kwonlyargs, arguments.kw_defaults)
                      if default is not None]
        for target, value in pairs:
            name = getattr(target, "id", None) or getattr(target, "attr", None) or getattr(target, "arg", None)
            if name is not None:
                yield value.lineno, name, value


# Values and SPICE words that no other code of the package uses, so they are a copy wherever they stand
DISTINCT = (100e-15, 10e6, 100e6)
SPICE    = re.compile(r"(?<![\w.])(100f|10meg|100meg)(?![\w])", re.I)


def copies(text, where):
    """Places in TEXT that hold a copy of a condition, as 'WHERE:LINE NAME (condition)'."""
    tree = ast.parse(text)
    found = []
    for line, target, expression in bindings(tree):
        # A tuple of table points shares values with the conditions by chance, so only a band is looked for there
        value = evaluate(expression)
        numbers = [] if isinstance(expression, (ast.Tuple, ast.List)) else [
            float(node.value) for node in ast.walk(expression) if isinstance(node, ast.Constant)
            and isinstance(node.value, (int, float)) and not isinstance(node.value, bool)] + list(value or ())
        labels = []
        if target in NAMES and value is not None:
            labels.append("named as a condition")
        for label, marks, pattern in COPIES:
            if pattern is not None and not re.search(pattern, target.upper()):
                continue
            if any(math.isclose(number, mark, rel_tol=1e-9) for number in numbers for mark in marks):
                labels.append(label)
        if value is not None and all(any(math.isclose(number, edge, rel_tol=1e-9) for number in value)
                                     for edge in conditions.NOISE_BAND_HZ):
            labels.append("noise band")
        found += [f"{where}:{line} {target} ({label})" for label in dict.fromkeys(labels)]

    # stray values and SPICE words outside any tuple of table points
    inside = {id(element) for node in ast.walk(tree) if isinstance(node, (ast.Tuple, ast.List))
              for element in node.elts}
    lines = {int(entry.split()[0].rsplit(":", 1)[1]) for entry in found}
    for node in ast.walk(tree):
        if not isinstance(node, ast.Constant) or id(node) in inside or node.lineno in lines:
            continue
        if isinstance(node.value, str) and SPICE.search(node.value):
            found.append(f"{where}:{node.lineno} '{SPICE.search(node.value)[0]}' (SPICE text)")
            lines.add(node.lineno)
        elif isinstance(node.value, (int, float)) and not isinstance(node.value, bool) and any(
                math.isclose(node.value, mark, rel_tol=1e-9) for mark in DISTINCT):
            found.append(f"{where}:{node.lineno} {node.value:g} (stray value)")
            lines.add(node.lineno)
    return found


PLANTED = """
LOAD = 100e-15
LOAD_FF = 100
AC_START = 10e6
PERIOD = 1 / 100e6
THD_AMPLITUDE = 0.4 / 2
OUTPUT_SWING = 2 * 0.2
SWING_MV = 400
SWING_TOLERANCE = 0.02
NOISE = (1e6, 1e9)
BAND_LOW: float = 1e6
REFERENCE_HZ = 20e6
HARMONICS = 9
LOAD_LINE = "cloadp outp 0 100f"
LOAD_SIDE, START = 100e-15, 10e6


class Bench:
    LOAD_F = 100e-15


def thd(amplitude=0.2, harmonics=9):
    load = 100e-15
    return f"ac lin 1 10meg 10meg {amplitude} {harmonics} {load}"


def start():
    return f"{10e6:g}"


CL_FF = 100
NOISE_START_HZ = 1e6
OUTPUT_PEAK = 0.2
LAST_ORDER = 9
"""

UNRELATED = """
import math
DRIVE_REACH = 1e6
NOISE_FREQUENCIES = (1e6, 1e8)
HIGH_PASS_HZ = 1e6
AC_STOP = 100e9
STEP = 40e-12
TOLERANCE = 0.02
SPAN = 0.4
SWING = conditions.THD_SWING_VPPD
PERIOD = 1 / FREQUENCY
CORNERS = (10e6, 100e6)
ROW = "sid_100meg_w"


def bench(load=conditions.LOAD_F, points=40):
    stop = 100e9
    return f"cload 0 {load:g} {stop:g} {points}"
"""


def test_scan_finds_every_planted_copy():
    found = copies(PLANTED, "planted")
    lines = [int(entry.split()[0].split(":")[1]) for entry in found]
    assert sorted(set(lines)) == [*range(2, 16), 19, 22, 23, 24, 28, 31, 32, 33, 34], found


def test_scan_passes_unrelated_numbers_and_references():
    assert copies(UNRELATED, "unrelated") == []


def test_package_holds_each_condition_once():
    sources = sorted(path for path in PACKAGE.rglob("*.py") if path != HOME)
    assert len(sources) > 10
    found = [entry for source in sources for entry in copies(source.read_text(), source.relative_to(ROOT))]
    assert found == []


# ---------------------------------------------------------------- specification
@pytest.mark.parametrize("kit", KITS)
def test_each_condition_agrees_with_the_limits_file(kit):
    stated = conditions.stated(tables.limits_path(kit))
    assert set(stated) == NAMES
    for name, value in stated.items():
        held = getattr(conditions, name)
        assert (held if isinstance(held, tuple) else (held,)) == pytest.approx(
            value if isinstance(value, tuple) else (value,), rel=1e-12), name
    conditions.check(tables.limits_path(kit))


def _edited(tmp_path, old, new):
    """A copy of the SKY130 limits file with OLD, which it holds once, replaced by NEW."""
    text = tables.limits_path("sky130").read_text()
    assert text.count(old) == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("100 fF from each output", "200 fF from each output", "states LOAD_F as 2e-13, and bohqa.conditions holds 1e-13"),
    ("1 MHz to 1 GHz", "1 MHz to 2 GHz", "states NOISE_BAND_HZ as 1e\\+06 to 2e\\+09"),
    ("400 mVppd", "0.5 mVppd", "states THD_SWING_VPPD as 0.0005"),
    ("within 2%", "within 3%", "states THD_SWING_TOLERANCE as 0.03"),
    ("100 MHz input", "10 MHz input", "states THD_HZ as 1e\\+07"),
    ("harmonics 2 to 9", "harmonics 2 to 5", "states THD_HARMONICS as 5"),
])
def test_a_condition_that_drifts_from_the_limits_file_is_refused(tmp_path, old, new, words):
    path = _edited(tmp_path, old, new)
    with pytest.raises(BohqaError, match=words):
        conditions.check(path)
    with pytest.raises(BohqaError, match=words):
        sizing.limits("sky130", path)


@pytest.mark.parametrize("old, new, words", [
    ("differential gain at 10 MHz", "differential gain at 20 MHz",
     "states REFERENCE_HZ as 2e\\+07 in row gain_range and as 1e\\+07 in row gain_monotonic"),
    ("from 1 MHz to 1 GHz", "over the band", "row noise does not state NOISE_BAND_HZ as 'from VALUE to VALUE'"),
    ('about  = "THD, harmonics', 'notes  = "THD, harmonics', "row thd has no about text, which states THD_HZ"),
    ('name   = "bandwidth"', 'name   = "bw"', "has no row bandwidth, which states LOAD_F"),
])
def test_a_limits_file_that_states_no_usable_condition_is_refused(tmp_path, old, new, words):
    path = _edited(tmp_path, old, new)
    with pytest.raises(BohqaError, match=words):
        conditions.stated(path)
