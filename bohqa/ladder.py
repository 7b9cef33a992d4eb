# ---------------------------------------------------------------------------
# ladder.py   Ladder law: the window of dV_31/V_R and the span
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy
import pandas

from bohqa import kits, qamodel, tables
from bohqa.errors import BohqaError

CODES = qamodel.CODES

# Designed least step, so that a flat step never prints a small negative number
LEAST_STEP_DB = 0.05

# Room that the DAC string source needs below VDD and the servo above ground
SOURCE_COMPLIANCE = 0.15
SERVO_COMPLIANCE  = 0.04

# Bisection of the ratio dV_31/V_R, and the grid that must show each
# figure moving one way before the bisection is trusted
RATIO_LOW, RATIO_HIGH = 0.05, 3.0
RATIO_GRID = 60
RATIO_TOLERANCE = 1e-4


@dataclass(frozen=True)
class Window:
    corner: str
    v_r: float
    low: float
    high: float


# ---------------------------------------------------------------- limits
def range_limit(kit_name, path=None):
    """The least gain range that the specification asks for, in dB."""
    path = Path(path or tables.limits_path(kit_name))
    found = tables.binding_limits(path)
    if "gain_range" not in found:
        raise BohqaError(f"limits file {path} has no row gain_range")
    return found["gain_range"][1]


# ---------------------------------------------------------------- codes
def code_gains_db(array, v_r, ratio):
    """Small-signal gain in dB at every code, dV = code/31 of ratio·V_R."""
    steps = numpy.arange(CODES) / (CODES - 1) * ratio * v_r
    gains = array.gain_at_steps(steps)
    if (gains <= 0).any():
        raise BohqaError(f"the slice array has a gain that is not positive at dV_31/V_R = {ratio:.3f}")
    return 20 * numpy.log10(gains)


def range_and_step(array, v_r, ratio):
    """Gain range, least step and the code that the least step starts from."""
    gains = code_gains_db(array, v_r, ratio)
    drops = gains[:-1] - gains[1:]
    code = int(numpy.argmin(drops))
    return float(gains[0] - gains[-1]), float(drops[code]), code


def _first_reach(figure, target):
    """Least ratio at which a rising FIGURE reaches TARGET, or None."""
    grid = numpy.linspace(RATIO_LOW, RATIO_HIGH, RATIO_GRID)
    values = numpy.array([figure(ratio) for ratio in grid])
    if (numpy.diff(values) < -1e-9).any():
        raise BohqaError("the gain range does not grow steadily with dV_31/V_R, so its window cannot be read")
    reached = numpy.flatnonzero(values >= target)
    if not len(reached):
        return None
    if reached[0] == 0:
        return float(grid[0])
    low, high = grid[reached[0] - 1], grid[reached[0]]
    while high - low > RATIO_TOLERANCE:
        middle = (low + high) / 2
        low, high = (low, middle) if figure(middle) >= target else (middle, high)
    return float(high)


def window(array, v_r, range_db, least_step_db=LEAST_STEP_DB, corner=""):
    """The ratios dV_31/V_R that give at least RANGE_DB and a least step of at least LEAST_STEP_DB."""
    low = _first_reach(lambda ratio: range_and_step(array, v_r, ratio)[0], range_db)
    if low is None:
        raise BohqaError(f"at {corner} no dV_31 up to {RATIO_HIGH} V_R gives a gain range of {range_db:g} dB")

    # The least step shrinks as the ratio grows, because the far codes run out of slices
    step = lambda ratio: range_and_step(array, v_r, ratio)[1]
    if step(low) < least_step_db:
        raise BohqaError(f"at {corner} the least step is {step(low):.4f} dB already where the range reaches "
                         f"{range_db:g} dB, so no ratio gives both")
    high_ratio = low
    for ratio in numpy.linspace(low, RATIO_HIGH, RATIO_GRID):
        if step(ratio) < least_step_db:
            break
        high_ratio = ratio
    else:
        return Window(corner, v_r, low, RATIO_HIGH)
    top = high_ratio + (RATIO_HIGH - low) / (RATIO_GRID - 1)
    while top - high_ratio > RATIO_TOLERANCE:
        middle = (high_ratio + top) / 2
        if step(middle) >= least_step_db:
            high_ratio = middle
        else:
            top = middle
    return Window(corner, v_r, low, float(high_ratio))


def common_window(windows):
    """The ratios that every corner takes, with the corners that bound them."""
    windows = list(windows)
    if not windows:
        raise BohqaError("no corner windows to combine")
    for entry in windows:
        if not (math.isfinite(entry.low) and math.isfinite(entry.high)):
            raise BohqaError(f"the window of {entry.corner} is not a number")
    lowest = max(windows, key=lambda entry: (entry.low, entry.corner))
    highest = min(windows, key=lambda entry: (entry.high, entry.corner))
    return lowest, highest


# ---------------------------------------------------------------- span
def span(v_r, ratio, n):
    """Spread of one ladder's taps at code 31."""
    return (n - 1) / 2 * ratio * v_r


def span_margin(vdd, v_r, ratio, n):
    """Room left between the supply less both compliances and the ladder's span."""
    return vdd - SOURCE_COMPLIANCE - SERVO_COMPLIANCE - span(v_r, ratio, n)


# ---------------------------------------------------------------- study
def array_from_tables(folder, density, n):
    """N equal first-stage slices from the slice tables of one corner, and the table's V_R."""
    from bohqa.tables import slice as slices
    shape, row = slices.load_shape(folder, density)
    return qamodel.Array([1.0] * n, [shape.v_r] * n, shape), float(row["v_r"])


def study(kit_name, tables_root, density, n=15, limits=None):
    """Window, common ratio and span margin of one kit at one first-stage density, every corner."""
    kit = kits.load(kit_name)
    target = range_limit(kit_name, limits)
    windows, found = [], []
    for corner in tables.corners(kit, limits):
        array, v_r = array_from_tables(Path(tables_root) / corner.name, density, n)
        windows.append(window(array, v_r, target, corner=corner.name))
        found.append((corner, array, v_r))
    lowest, highest = common_window(windows)
    rows = []
    for (corner, array, v_r), entry in zip(found, windows):
        rows.append({"corner": corner.name, "v_r": v_r, "ratio_low": entry.low, "ratio_high": entry.high,
                     "span_at_low": span(v_r, lowest.low, n),
                     "margin_at_low": span_margin(corner.vdd, v_r, lowest.low, n)})
    return pandas.DataFrame(rows), lowest, highest


# ---------------------------------------------------------------- report
def report(kit_name, tables_root, n=15):
    """One line per density with the common window and the least span margin, and whether every window holds."""
    from bohqa.tables import slice as slices
    passed, lines = True, []
    for density in slices.DENSITIES:
        frame, lowest, highest = study(kit_name, tables_root, density, n)
        worst = frame.loc[frame["margin_at_low"].idxmin()]
        where = f"ladder {kit_name} {density:g} uA/um"
        if lowest.low > highest.high:
            passed = False
            lines.append(f"{where}: EMPTY, dV_31/V_R must reach {lowest.low:.3f} ({lowest.corner}) and stay below "
                         f"{highest.high:.3f} ({highest.corner})")
            continue
        lines.append(f"{where}: dV_31/V_R from {lowest.low:.3f} ({lowest.corner}) to {highest.high:.3f} "
                     f"({highest.corner}), least span margin {worst['margin_at_low'] * 1e3:+.0f} mV at "
                     f"{worst['corner']}")
    return passed, lines


def datasheet(path, build="build", kit_names=("sky130", "sg13g2"), n=15):
    """doc/ladder.rst from the slice tables under BUILD."""
    from bohqa.output import atomic
    from bohqa.tables import slice as slices
    from bohqa.tables.datasheet import grid, heading

    text = [".. ---------------------------------------------------------------------------",
            ".. ladder.rst   Ladder window and span (written by python -m bohqa ladder-datasheet)",
            ".. ---------------------------------------------------------------------------", "",
            "==========================", "Ladder Window and Span", "==========================", "",
            INTRODUCTION.format(n=n, step=LEAST_STEP_DB, source=SOURCE_COMPLIANCE, servo=SERVO_COMPLIANCE), ""]
    for number, name in enumerate(kit_names, start=1):
        kit = kits.load(name)
        text += heading(f"{number}  {kit.NAME.upper()} at {kit.VDD} V, gain range of {range_limit(name):g} dB", "=")
        for letter, density in enumerate(slices.DENSITIES, start=1):
            frame, lowest, highest = study(name, Path(build) / name / "tables", density, n)
            text += [*heading(f"{number}.{letter}  First stage at {density:g} uA/um"),
                     f"Every corner takes dV_31/V_R from {lowest.low:.3f} (set by {lowest.corner}) to "
                     f"{highest.high:.3f} (set by {highest.corner}). The table below gives each corner's window "
                     f"and the span and its margin at {lowest.low:.3f}. V_R and the spans are in mV.", "",
                     grid(["Corner", "V_R", "Least ratio", "Greatest ratio", "Span", "Margin"],
                          [[row.corner, f"{row.v_r * 1e3:.0f}", f"{row.ratio_low:.3f}", f"{row.ratio_high:.3f}",
                            f"{row.span_at_low * 1e3:.0f}", f"{row.margin_at_low * 1e3:+.0f}"]
                           for row in frame.itertuples()]), ""]
    with atomic(path) as temporary:
        temporary.write_text("\n".join(text).rstrip() + "\n")
    return path


INTRODUCTION = """The code sets the ladder current, so dV grows in equal steps up to dV_31 at code 31, and with the DAC
unit current following a replica of V_R the ratio dV_31/V_R is the same at every corner. That ratio must give the
specified gain range at code 31 and a least step of {step:g} dB between neighbouring codes at every corner. Each
window below comes from the QA model of {n} equal first-stage slices, with the slice transfer of the slice tables
of each corner, so the recombination stage is taken as linear. The least ratio gives the range and the greatest
keeps the least step. At code 31 each ladder's taps spread over (N-1)/2 dV_31, which must fit in the supply less
{source:g} V for the DAC string source and {servo:g} V for the servo. The margin below is that room less the span,
at the least common ratio, so a skewed ladder with the whole margin can be placed where the headroom windows allow.
This document is written from the slice tables by ``python -m bohqa ladder-datasheet``. The sizing chooses the
density, the ratio and each ladder's skew, and moves each corner's centre tap inside its tail's headroom window,
so its margins (doc/sizing.rst) differ from the fixed-centre figures here."""
