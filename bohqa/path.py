# ---------------------------------------------------------------------------
# path.py   Signal path of N slices with its ac and thd benches
# ---------------------------------------------------------------------------

import math
import numbers
import re
import shutil
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy

from bohqa import conditions, kits, qamodel, tables
from bohqa.errors import BohqaError
from bohqa.netlist import device_line, pair_subckt
from bohqa.output import read_json
from bohqa.params import Device, PairCell
from bohqa.tables import passive
from bohqa.tables import slice as slices

CELL   = "qavga_path"
STAGES = ("qavga_stage1", "qavga_stage2")
CODES  = qamodel.CODES

CORNER_KEYS = ("vbn1", "vbp1", "vg2n", "vg2p", "vcm", "dv31", "skew_n", "skew_p", "trim_n1", "trim_p1", "trim_n2",
               "trim_p2")
TRIMS       = ("trim_n1", "trim_p1", "trim_n2", "trim_p2")
SKEWS       = ("skew_n", "skew_p")

# ac bench, whose first point gives the gain at the reference frequency
AC_START  = conditions.REFERENCE_HZ
AC_STOP   = 100e9
AC_POINTS = 40

# noise analysis of the ac bench, points a decade over the noise band
NOISE_POINTS   = 80
NOISE_SPECTRUM = "noise.dat"

# thd bench, swing in volts peak to peak of the differential fundamental
FREQUENCY       = conditions.THD_HZ
PERIOD          = 1 / FREQUENCY
SWING           = conditions.THD_SWING_VPPD
SWING_TOLERANCE = conditions.THD_SWING_TOLERANCE
HARMONICS       = conditions.THD_HARMONICS
STEP            = 40e-12
PRE_RUN         = 15e-9

# The settled start leaves the fast poles of the first and output nodes a
# phase lag to recover, so the window opens half a period after it
LEAD = PERIOD / 2

FIGURES = {
    "ac":  ("gain_db", "gain", "bw_ghz", "phase_deg", "peak_gain", "peak_ghz", "vn_in_nv"),
    "thd": ("thd_pct", "vout_mvppd", "vin_mvppd"),
}


# ---------------------------------------------------------------- sizing
@dataclass(frozen=True)
class Stage:
    density: float
    multiplier: float


@dataclass(frozen=True)
class Levels:
    vbn1: float
    vbp1: float
    vg2n: float
    vg2p: float
    vcm: float
    dv31: float
    skew_n: float
    skew_p: float
    trim_n1: float
    trim_p1: float
    trim_n2: float
    trim_p2: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    n: int
    stage1: Stage
    stage2: Stage
    r_int: tuple
    r_out: float
    c_in: float
    r_b: float
    c_inter: float
    r_bi: float
    bias_resistor: str
    load_resistor: str
    capacitor: str
    reserve_output: float
    reserve_middle: float
    corners: dict


def load(path):
    """The sizing file at PATH, every key checked."""
    path = Path(path)
    data = read_json(path, "sizing file")
    where = f"sizing file {path}"
    if not isinstance(data, dict):
        raise BohqaError(f"{where} must hold a JSON object")

    name = _entry(data, "kit", where)
    if not isinstance(name, str):
        raise BohqaError(f"{where}: kit must be a kit name, not {name!r}")
    kit = kits.load(name)
    n = _entry(data, "n", where)
    if not isinstance(n, numbers.Integral) or isinstance(n, bool) or n < 1 or n % 2 == 0:
        raise BohqaError(f"{where}: n must be an odd whole number of slices, at least 1, not {n!r}")

    stages = []
    for key in ("stage1", "stage2"):
        entry = _table(data, key, where)
        stages.append(Stage(_positive(entry, "density_ua_um", where, key), _positive(entry, "multiplier", where, key)))

    r_int = _entry(data, "r_int_ohm", where)
    if not isinstance(r_int, list) or len(r_int) != n:
        count = len(r_int) if isinstance(r_int, list) else "no list of"
        raise BohqaError(f"{where}: r_int_ohm must list one value for each of the {n} slices, not {count} values")
    r_int = tuple(_positive(dict(enumerate(r_int)), index, where, "r_int_ohm") for index in range(n))

    coupling = _table(data, "coupling", where)
    parts = {}
    for key, table in (("bias_resistor", kit.RESISTORS), ("load_resistor", kit.RESISTORS),
                       ("capacitor", kit.CAPACITORS)):
        parts[key] = _entry(coupling, key, where, "coupling")
        if parts[key] not in table:
            raise BohqaError(f"{where}: coupling.{key} is '{parts[key]}', which {kit.NAME} does not have "
                             f"(known: {', '.join(table)})")
    reserve = _table(data, "reserve", where)

    corners = _table(data, "corners", where)
    known = [corner.name for corner in tables.corners(kit)]
    for corner in corners:
        if corner not in known:
            raise BohqaError(f"{where}: corners.{corner} is no corner of {kit.NAME} (known: {', '.join(known)})")
    levels = {}
    for corner in known:
        entry = _table(corners, corner, where, "corners")
        values = {key: _level(entry, key, where, f"corners.{corner}") for key in CORNER_KEYS}
        for key in SKEWS:
            if values[key] > 1:
                raise BohqaError(f"{where}: corners.{corner}.{key} must lie in 0 to 1, not {values[key]}")
        for key in TRIMS:
            if values[key] == 0:
                raise BohqaError(f"{where}: corners.{corner}.{key} must be greater than 0")
        levels[corner] = Levels(**values)

    return Sizing(kit=kit.NAME, n=int(n), stage1=stages[0], stage2=stages[1], r_int=r_int,
                  r_out=_positive(data, "r_out_ohm", where),
                  c_in=_positive(coupling, "c_in_f", where, "coupling"),
                  r_b=_positive(coupling, "r_b_ohm", where, "coupling"),
                  c_inter=_positive(coupling, "c_inter_f", where, "coupling"),
                  r_bi=_positive(coupling, "r_bi_ohm", where, "coupling"),
                  reserve_output=_level(reserve, "output_f", where, "reserve"),
                  reserve_middle=_level(reserve, "middle_f", where, "reserve"), corners=levels, **parts)


def _entry(table, key, where, parent=""):
    name = f"{parent}.{key}" if parent else str(key)
    if key not in table:
        raise BohqaError(f"{where} lacks '{name}'")
    return table[key]


def _table(table, key, where, parent=""):
    entry = _entry(table, key, where, parent)
    if not isinstance(entry, dict):
        raise BohqaError(f"{where}: {parent + '.' if parent else ''}{key} must be a JSON object")
    return entry


def _number(table, key, where, parent):
    value = _entry(table, key, where, parent)
    name = f"{parent}.{key}" if parent else str(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BohqaError(f"{where}: {name} must be a finite number, not {value!r}")
    if value < 0:
        raise BohqaError(f"{where}: {name} must not be negative, and it is {value}")
    return float(value), name


def _positive(table, key, where, parent=""):
    value, name = _number(table, key, where, parent)
    if value == 0:
        raise BohqaError(f"{where}: {name} must be greater than 0")
    return value


def _level(table, key, where, parent=""):
    return _number(table, key, where, parent)[0]


# ---------------------------------------------------------------- bodies
@dataclass(frozen=True)
class Body:
    kind: str
    w: float
    l: float


def passive_table(kit, tables_root=None):
    """The tt passive table of KIT, from which every body is drawn."""
    root = Path(tables_root) if tables_root is not None else tables.ROOT / "build" / kit.NAME / "tables"
    return tables.read_table(root / "tt" / "passive.csv", passive.COLUMNS, numbers=())


def _row(table, kind, width=None):
    rows = table[table["device"] == kind]
    if width is not None:
        rows = rows[numpy.isclose(rows["w"], width)]
    if len(rows) != 1:
        raise BohqaError(f"the passive table holds {len(rows)} rows of {kind}"
                         f"{'' if width is None else f' at w = {width:g} um'}, not one")
    return rows.iloc[0]


def resistor_body(table, kind, width, value):
    """Body of VALUE ohm at WIDTH um from the tt sheet and end resistance."""
    row = _row(table, kind, width)
    length = width * (value - row["end"]) / row["sheet"]
    if not length > 0:
        raise BohqaError(f"{value:g} ohm in {kind} at w = {width:g} um is below the {row['end']:.4g} ohm of its ends")
    return Body(kind, width, float(length))


def body_capacitance(table, body):
    """Capacitance of a resistor body to its substrate, half of it at each end."""
    row = _row(table, body.kind, body.w)
    return float(row["cap_area"] * body.w * body.l + row["cap_end"])


def capacitor_body(table, kind, value):
    """Square plate of VALUE farad from the tt area and perimeter terms."""
    row = _row(table, kind)
    area, perimeter = row["cap_area"], row["cap_perimeter"]
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * value)) / (2 * area)
    return Body(kind, float(side), float(side))


def bodies(kit, sizing, tables_root=None):
    """Every resistor and capacitor body of the path, by role, drawn at tt."""
    table = passive_table(kit, tables_root)

    # Bias resistors are drawn at the kit's narrowest width, because the body
    # capacitance of a fixed value grows with the square of the width and
    # loads the coupled gate. Loads are drawn at the widest, where the ends
    # are a small part of a few hundred ohms.
    bias = min(kit.RESISTOR_WIDTHS)
    load = max(kit.RESISTOR_WIDTHS)
    found = {"r_b":     resistor_body(table, sizing.bias_resistor, bias, sizing.r_b),
             "r_bi":    resistor_body(table, sizing.bias_resistor, bias, sizing.r_bi),
             "r_out":   resistor_body(table, sizing.load_resistor, load, sizing.r_out / 2),
             "c_in":    capacitor_body(table, sizing.capacitor, sizing.c_in),
             "c_inter": capacitor_body(table, sizing.capacitor, sizing.c_inter)}
    for index, value in zip(slice_indices(sizing.n), sizing.r_int):
        found[f"r_int_{tag(index)}"] = resistor_body(table, sizing.load_resistor, load, value / 2)
    for key, value in (("reserve_output", sizing.reserve_output), ("reserve_middle", sizing.reserve_middle)):
        if value > 0:
            found[key] = capacitor_body(table, sizing.capacitor, value)
    return found


# ---------------------------------------------------------------- netlist
def slice_indices(n):
    half = (n - 1) // 2
    return range(-half, half + 1)


def tag(index):
    return f"m{-index}" if index < 0 else f"p{index}"


def ports(n):
    taps = [f"t{kind}_{tag(index)}" for kind in ("n", "p") for index in slice_indices(n)]
    return ["inp", "inn", "outp", "outn", "vcm", *taps, "vg2n", "vg2p", "vbn1", "vbp1", "vbn2", "vbp2", "vdd", "vss"]


def stage_cell(kit, stage, name):
    """The unit slice of the tables widened MULTIPLIER times, in as many fingers as keep each near the unit's."""
    unit = slices.unit_slice(kit, stage.density)
    fingers = max(1, round(stage.multiplier))
    return PairCell(name, {role: Device(device.kind, device.w * stage.multiplier, device.l, device.units,
                                        device.fingers * fingers)
                           for role, device in unit.devices.items()})


def gates(n):
    """Every AC-coupled gate of the path: net, ladder or level it is biased from, and stage."""
    found = []
    for index in slice_indices(n):
        for kind in ("n", "p"):
            found += [(f"g1{kind}a_{tag(index)}", f"t{kind}_{tag(index)}", 1),
                      (f"g1{kind}b_{tag(index)}", f"t{kind}_{tag(-index)}", 1)]
        for kind in ("n", "p"):
            found += [(f"g2{kind}{side}_{tag(index)}", f"vg2{kind}", 2) for side in ("a", "b")]
    return found


def netlist(kit, sizing, tables_root=None, reserve=True):
    """The path subcircuit and its two pair cells, every passive a kit device."""
    if sizing.kit != kit.NAME:
        raise BohqaError(f"the sizing is for {sizing.kit}, not {kit.NAME}")
    drawn = bodies(kit, sizing, tables_root)
    cells = [stage_cell(kit, stage, name) for stage, name in zip((sizing.stage1, sizing.stage2), STAGES)]
    lines = [pair_subckt(kit, cell).rstrip() for cell in cells]
    lines.append(f".subckt {CELL} {' '.join(ports(sizing.n))}")

    def resistor(name, nets, body):
        return kit.resistor_line(name, (*nets, "vss"), body.kind, body.w, body.l)

    def capacitor(name, top, bottom, body):
        return kit.capacitor_line(name, (top, bottom), body.kind, body.w, body.l)

    # Each coupling capacitor has its top plate on the gate and its bottom
    # plate on the driving node, which carries the larger plate parasitic.
    # The recombination gates of side a take the middle node that the first
    # stage's side b drives, so that both stages keep the pair's sign and the
    # path is not inverted: outp - outn follows inp - inn.
    for index in slice_indices(sizing.n):
        name = tag(index)
        middle = {"a": f"midp_{name}", "b": f"midn_{name}"}
        lines.append(f"* slice {index:+d}")

        # input coupling
        for kind in ("n", "p"):
            for side, pin, source in (("a", "inp", tag(index)), ("b", "inn", tag(-index))):
                gate = f"g1{kind}{side}_{name}"
                lines += [capacitor(f"cc1{kind}{side}_{name}", gate, pin, drawn["c_in"]),
                          resistor(f"rb1{kind}{side}_{name}", (f"t{kind}_{source}", gate), drawn["r_b"])]

        # first stage and its load
        lines += [f"Xs1_{name} g1na_{name} g1nb_{name} g1pa_{name} g1pb_{name} midp_{name} midn_{name} vbn1 vbp1 "
                  f"vdd vss {STAGES[0]}",
                  resistor(f"rintp_{name}", (f"midp_{name}", "vcm"), drawn[f"r_int_{name}"]),
                  resistor(f"rintn_{name}", (f"midn_{name}", "vcm"), drawn[f"r_int_{name}"])]
        if reserve and "reserve_middle" in drawn:
            lines += [capacitor(f"reserve_mid{side}_{name}", f"mid{side}_{name}", "vss", drawn["reserve_middle"])
                      for side in ("p", "n")]

        # interstage coupling
        for kind in ("n", "p"):
            for side in ("a", "b"):
                gate = f"g2{kind}{side}_{name}"
                lines += [capacitor(f"cc2{kind}{side}_{name}", gate, middle[side], drawn["c_inter"]),
                          resistor(f"rb2{kind}{side}_{name}", (f"vg2{kind}", gate), drawn["r_bi"])]

        # recombination stage
        lines.append(f"Xs2_{name} g2na_{name} g2nb_{name} g2pa_{name} g2pb_{name} outp outn vbn2 vbp2 vdd vss "
                     f"{STAGES[1]}")

    # output load
    lines += ["* output", resistor("routp", ("outp", "vcm"), drawn["r_out"]),
              resistor("routn", ("outn", "vcm"), drawn["r_out"])]
    if reserve and "reserve_output" in drawn:
        lines += [capacitor(f"reserve_{pin}", pin, "vss", drawn["reserve_output"]) for pin in ("outp", "outn")]
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- bench
def tap_level(centre, skew, index, step):
    """Level of ladder tap INDEX: the upper half of the string takes SKEW of each step, the lower the rest."""
    share = skew if index >= 0 else 1 - skew
    return centre + share * index * step


def bench(kit, corner, sizing, code, analysis, periods=1, tables_root=None):
    """Deck lines of one analysis at one corner and ladder code, printing its figures."""
    if analysis not in FIGURES:
        raise BohqaError(f"unknown analysis '{analysis}' (known: {', '.join(FIGURES)})")
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < CODES:
        raise BohqaError(f"ladder code {code!r} is not a whole number from 0 to {CODES - 1}")
    if not isinstance(periods, numbers.Integral) or isinstance(periods, bool) or periods < 1:
        raise BohqaError(f"the thd window must be a whole number of periods, not {periods!r}")
    if corner.name not in sizing.corners:
        raise BohqaError(f"the sizing has no levels for corner {corner.name}")
    levels = sizing.corners[corner.name]
    step = code / (CODES - 1) * levels.dv31
    n = sizing.n

    # The operating point starts from gmin stepping, because a Newton solve
    # from zero finds the tails of some slices floating and ngspice reports a
    # singular matrix before it recovers
    lines = [f"* {CELL} {analysis} bench, {kit.NAME} {corner.name}, code {code}", *tables.header(kit, corner),
             ".option klu noopiter", "", *netlist(kit, sizing, tables_root).splitlines(), ""]

    # supply, common mode and gate levels
    lines += ["vvdd vdd 0 {vdd}", f"vvcm vcm 0 {levels.vcm:.9g}",
              f"vvg2n vg2n 0 {levels.vg2n:.9g}", f"vvg2p vg2p 0 {levels.vg2p:.9g}"]
    biases = {"vg2n": levels.vg2n, "vg2p": levels.vg2p}
    for kind, centre, skew in (("n", levels.vbn1, levels.skew_n), ("p", levels.vbp1, levels.skew_p)):
        for index in slice_indices(n):
            net = f"t{kind}_{tag(index)}"
            biases[net] = tap_level(centre, skew, index, step)
            lines.append(f"v{net} {net} 0 {biases[net]:.9g}")

    # tail references, each the image of its stage's tail device, with the sizing's trims: the first stage's
    # keep each tail at the tables' current where its tail voltage differs from the tables', and the
    # recombination stage's set header and footer equal, as the common-mode loop of DR-20 will
    trims = {("n", 1): levels.trim_n1, ("p", 1): levels.trim_p1, ("n", 2): levels.trim_n2, ("p", 2): levels.trim_p2}
    for number, (stage, name) in enumerate(zip((sizing.stage1, sizing.stage2), STAGES), start=1):
        cell = stage_cell(kit, stage, name)
        current = stage.multiplier * slices.tail_current(stage.density)
        for kind, feed, rail in (("n", ("vdd", f"vbn{number}"), "0"), ("p", (f"vbp{number}", "0"), "vdd")):
            device = cell.devices[f"tail_{kind}"]
            gate = f"vb{kind}{number}"
            lines += [f"iref{kind}{number} {' '.join(feed)} {current * trims.get((kind, number), 1.0):.9g}",
                      device_line(kit, f"ref{kind}{number}", (gate, gate, rail, rail), kind, device.w, device.l,
                                  device.units * device.fingers)]

    # One differential source drives both inputs through the halving E
    # sources, so that the noise analysis can refer the output to it
    sine = f" sin(0 {{amp}} {FREQUENCY:g})" if analysis == "thd" else ""
    lines += [f"vin in 0 dc 0 ac 1{sine}", "einp inp 0 in 0 0.5", "einn inn 0 in 0 -0.5"]
    lines += [f"cloadp outp 0 {conditions.LOAD_F:g}", f"cloadn outn 0 {conditions.LOAD_F:g}",
              f"xpath {' '.join('0' if port == 'vss' else port for port in ports(n))} {CELL}", ""]

    if analysis == "ac":
        lines += [".control", *_ac_control()]
    else:
        lines += _initial_conditions(n, biases)
        lines += [".control", *_thd_control(kit, sizing, periods, tables_root)]
    lines += [f"echo {tables.DONE}", ".endc", ".end"]
    return lines


def _ac_control():
    low, high = conditions.NOISE_BAND_HZ
    lines = [f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
             "let out_ac = v(outp) - v(outn)",
             "let out_mag = mag(out_ac)",
             "let gain = out_mag[0]",
             "let gain_db = db(gain)",
             "let phase_deg = 180 / pi * ph(out_ac[0])",
             "let corner_level = gain / sqrt(2)",
             "meas ac f3db when out_mag=$&corner_level fall=1",
             "let bw_ghz = f3db / 1e9",
             "let peak_gain = vecmax(out_mag)",
             "let peak_ghz = vecmax(real(frequency) * (out_mag ge peak_gain)) / 1e9",
             *[f"print {name}" for name in FIGURES["ac"] if name != "vn_in_nv"]]

    # ngspice refuses a noise analysis under KLU, so the solver changes to
    # Sparse for it. Its total is the rms over the band, not a square.
    lines += ["option sparse",
              f"noise v(outp,outn) vin dec {NOISE_POINTS} {low:g} {high:g}",
              "setplot noise1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {NOISE_SPECTRUM} inoise_spectrum",
              "setplot noise2",
              f"let vn_in_nv = 1e9 * inoise_total / sqrt({high - low:g})",
              "print vn_in_nv"]
    return lines


def _initial_conditions(n, biases):
    """One error parameter per coupled gate, zero until the pre-run sets it, and its initial condition."""
    lines = [".param amp=0"]
    for gate, source, _ in gates(n):
        lines += [f".param err_{gate}=0", f".ic v(xpath.{gate})={{{biases[source]:.12g} - err_{gate}}}"]
    return lines + [""]


def _fourier(prefix, first, last):
    """Harmonic amplitudes of the differential output over samples FIRST to LAST of a linearized run."""
    lines = [f"let {prefix}_t = time[{first},{last}]",
             f"let {prefix}_y = v(outp)[{first},{last}] - v(outn)[{first},{last}]"]
    for k in range(1, HARMONICS + 1):
        phase = f"2 * pi * {k * FREQUENCY:g} * {prefix}_t"
        lines += [f"let {prefix}_c{k} = 2 * mean({prefix}_y * cos({phase}))",
                  f"let {prefix}_s{k} = 2 * mean({prefix}_y * sin({phase}))",
                  f"let {prefix}_h{k} = sqrt({prefix}_c{k} * {prefix}_c{k} + {prefix}_s{k} * {prefix}_s{k})"]
    return lines


def time_constants(kit, sizing, tables_root=None):
    """Decay time of the charge error of each stage's coupled gates: bias resistor on coupling and body."""
    table = passive_table(kit, tables_root)
    drawn = bodies(kit, sizing, tables_root)
    return {1: sizing.r_b * (sizing.c_in + body_capacitance(table, drawn["r_b"]) / 2),
            2: sizing.r_bi * (sizing.c_inter + body_capacitance(table, drawn["r_bi"]) / 2)}


def _thd_control(kit, sizing, periods, tables_root):
    n = sizing.n
    samples = round(PERIOD / STEP)
    pre_last = round(PRE_RUN / STEP) - 1
    pre_first = pre_last - samples + 1
    stop = LEAD + periods * PERIOD
    last = round(stop / STEP) - 1
    first = last - periods * samples + 1
    peak = SWING / 2

    # Each gate's mean over the last period of a pre-run lies off its bias
    # by the charge error of its coupling capacitor, already decaying with
    # the time constant of its stage since the middle of that period
    middle = PRE_RUN - PERIOD / 2
    decay = {stage: math.exp(middle / value) for stage, value in time_constants(kit, sizing, tables_root).items()}

    def pre_run(stage, growth=""):
        chosen = [gate for gate, _, number in gates(n) if number == stage]
        lines = [f"save v(outp) v(outn) {' '.join(f'v(xpath.{gate})' for gate in chosen)}",
                 f"tran {STEP:g} {PRE_RUN:g} 0 {STEP:g}",
                 "linearize",
                 *_fourier("pre", pre_first, pre_last)]
        if growth:
            lines += [f"let {growth} = {peak:g} / pre_h1", *_amplitude(growth)]
        for gate in chosen:
            lines += [f"let err = (mean(v(xpath.{gate})[{pre_first},{pre_last}]) - v(xpath.{gate})[0])"
                      f" * {decay[stage]:.9g}{f' * {growth}' if growth else ''}",
                      f"set err_{gate} = \"$&err\"",
                      f"alterparam err_{gate} = $&err"]
        return lines + ["reset"]

    window = ["save v(outp) v(outn)",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}",
              "linearize",
              *_fourier("win", first, last)]

    # amplitude from the ac gain
    lines = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             "let out_ac = mag(v(outp) - v(outn))",
             f"let amp = {peak:g} / out_ac",
             "set amp = \"$&amp\"",
             "alterparam amp = $&amp",
             "reset"]

    # The first-stage gates go first, and their pre-run also corrects the
    # amplitude. Their charge errors grow with the drive, so they follow it.
    lines += pre_run(1, "growth")

    # The recombination gates are read again once the first stage is settled,
    # because the mean of each middle node moves with the first-stage gates
    # by the slice's gain over a whole cycle, not by its gain at rest
    lines += pre_run(2)

    # settled run, corrected once more where the settled output misses by half the tolerance
    lines += [*window,
              f"let miss = abs(win_h1 / {peak:g} - 1)",
              f"if miss > {SWING_TOLERANCE / 2:g}",
              f"let fix = {peak:g} / win_h1",
              *_amplitude("fix")]
    for gate, _, _ in gates(n):
        lines += [f"let err = $err_{gate} * fix", f"alterparam err_{gate} = $&err"]
    lines += ["reset", *window, "end"]

    return lines + ["let thd_pct = 100 * sqrt(" + " + ".join(f"win_h{k} * win_h{k}" for k in range(2, HARMONICS + 1))
                    + ") / win_h1",
                    "let vout_mvppd = 2000 * win_h1",
                    "let vin_mvppd = 2000 * $amp",
                    *[f"print {name}" for name in FIGURES["thd"]]]


def _amplitude(scale):
    """Control lines that scale the input amplitude by the vector SCALE."""
    return [f"let amp = $amp * {scale}", "set amp = \"$&amp\"", "alterparam amp = $&amp"]


# ---------------------------------------------------------------- run
def read_figures(log, names, where):
    """The figures NAMES as printed in an ngspice log, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise BohqaError(f"{where} printed {match[1]} more than once")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BohqaError(f"{where} printed {match[1]} as '{match[2]}', which is not a number") from None
    for name in names:
        if name not in found:
            raise BohqaError(f"{where} printed no {name}")
        if not math.isfinite(found[name]):
            raise BohqaError(f"{where} printed {name} = {found[name]}, which is not finite")
    return found


def run(kit_name, corner_name, sizing_path, code, analysis, folder, periods=1, tables_root=None, limits_file=None):
    """Write and run one bench in FOLDER and return its printed figures."""
    kit = kits.load(kit_name)
    sizing = load(sizing_path)
    corner = tables.corner(kit, corner_name, limits_file)
    lines = bench(kit, corner, sizing, code, analysis, periods, tables_root)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    context = SimpleNamespace(kit=kit, corner=corner, folder=folder)
    log = tables.simulate(context, "\n".join(lines) + "\n")

    where = f"{analysis} run of {kit.NAME} {corner.name} code {code} (log {folder / 'tables.log'})"
    figures = read_figures(log, FIGURES[analysis], where)
    if analysis == "thd":
        check_swing(figures["vout_mvppd"], where)
    else:
        figures["peaking_db"] = peaking(figures["peak_gain"], figures["gain"], where)
    return figures


def peaking(peak, gain, where):
    """Largest gain of the sweep above the reference gain in dB, 0 where the reference gain is the largest."""
    if not (gain > 0 and peak > 0):
        raise BohqaError(f"{where} printed a gain of {gain:g} and a peak of {peak:g}, which give no peaking")
    return max(0.0, 20 * math.log10(peak / gain))


def check_swing(vout_mvppd, where):
    """Refuse a thd run whose output fundamental lies more than SWING_TOLERANCE off SWING."""
    if not abs(vout_mvppd / (SWING * 1e3) - 1) <= SWING_TOLERANCE:
        raise BohqaError(f"{where} reached {vout_mvppd:.1f} mVppd at the output, not {SWING * 1e3:g} mVppd within "
                         f"{SWING_TOLERANCE:.0%}")
