# ---------------------------------------------------------------------------
# benches.py   ac and thd benches of the signal path
# ---------------------------------------------------------------------------

import math
import numbers
import shutil
from pathlib import Path
from types import SimpleNamespace

from bohqa import conditions, kits, qamodel, spice, tables
from bohqa.errors import BohqaError
from bohqa.netlist import (CELL, STAGES, bodies, body_capacitance, device_line, gates, passive_table, path_subckt,
                           ports, slice_indices, stage_cell, tag)
from bohqa.path import load
from bohqa.tables import slice as slices

CODES = qamodel.CODES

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
             ".option klu noopiter", "", *path_subckt(kit, sizing, tables_root).splitlines(), ""]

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
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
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
def run(kit_name, corner_name, sizing_path, code, analysis, folder, periods=1, tables_root=None, limits_file=None):
    """Write and run one bench in FOLDER and return its printed figures."""
    kit = kits.load(kit_name)
    sizing = load(sizing_path, limits_file)
    corner = tables.corner(kit, corner_name, limits_file)
    lines = bench(kit, corner, sizing, code, analysis, periods, tables_root)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    context = SimpleNamespace(kit=kit, corner=corner, folder=folder)
    log = spice.simulate(context, "\n".join(lines) + "\n")

    where = f"{analysis} run of {kit.NAME} {corner.name} code {code} (log {folder / 'tables.log'})"
    figures = spice.read_figures(log, FIGURES[analysis], where)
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
