# ---------------------------------------------------------------------------
# slice.py   First-stage slice transfer and its compression
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy
import pandas

from bohqa import qamodel
from bohqa.errors import BohqaError
from bohqa.netlist import device_line
from bohqa.spice import read_columns
from bohqa.tables import read_table

# Drain current of each NMOS pair device at zero input, per um of its width
DENSITIES = (1.25, 2.5, 5.0, 10.0, 20.0)

PAIR_WIDTH   = {"n": 1.0, "p": 2.0}
LOAD         = 1e3
AC_FREQUENCY = 1e3

# The tails are long and run at a low density, because the tail node rises
# with the input, and a tail that gives way with it widens the clipped span
TAIL_LENGTH  = 1.0
TAIL_DENSITY = {"n": 1.25, "p": 0.625}

# One differential sweep for every density and corner, so that spans compare
SWEEP_POINTS = 241
SWEEP_RANGE  = 0.6

# A second, coarse sweep reaches the inputs that the outer slices of a
# 15-slice array see at 1.5 V_R, so their residual gain is measured there
WIDE_POINTS = 241
WIDE_RANGE  = 6.0

# The default reltol leaves each dc point lagging the one before, which
# moves the gain peak a fraction of a step toward the start of the sweep
SWEEP_RELTOL   = 1e-6
DEFAULT_RELTOL = 1e-3

# Gain must fall below this part of its peak on both sides
CLIPPED = 0.1

# Rises in gain below this part of the peak are solver noise
NOISE = 1e-6

# Headroom: the gate-level replicas and the tail mirrors again, with every
# tail at one swept voltage, from the footer's or header's rail
HEADROOM_START = 0.05
HEADROOM_STOP  = 0.5
HEADROOM_STEP  = 0.005

COLUMNS          = ("density_ua_um", "itail_n", "itail_p", "gm_n", "gm_p", "gm_peak", "span", "v_r", "gate_n", "gate_p")
CURVE_COLUMNS    = ("density_ua_um", "vid", "iout", "gm")
HEADROOM_COLUMNS = ("density_ua_um", "v_tail", "gate_n", "gate_p", "itail_n", "itail_p")


def tail_current(density):
    return 2 * density * 1e-6 * PAIR_WIDTH["n"]


def unit_slice(kit, density):
    """The slice of the tables as a pair cell, one finger a device, for the netlist writer."""
    from bohqa.params import Device, PairCell
    tail = tail_current(density)
    devices = {f"pair_{kind}": Device(kind, PAIR_WIDTH[kind], kit.L_MIN[kind], 1, 1) for kind in ("n", "p")}
    devices.update({f"tail_{kind}": Device(kind, tail / (TAIL_DENSITY[kind] * 1e-6), TAIL_LENGTH, 1, 1)
                    for kind in ("n", "p")})
    return PairCell("qa_unit_slice", devices)


def sweep_grid():
    return numpy.linspace(-SWEEP_RANGE, SWEEP_RANGE, SWEEP_POINTS)


def wide_grid():
    return numpy.linspace(-WIDE_RANGE, WIDE_RANGE, WIDE_POINTS)


def headroom_grid():
    count = int(round((HEADROOM_STOP - HEADROOM_START) / HEADROOM_STEP)) + 1
    return numpy.linspace(HEADROOM_START, HEADROOM_STOP, count)


class Sweep:
    """Complementary tailed pairs at unit width, one per tail current density."""

    name = "slice"

    def supplies(self, context):
        vdd = context.corner.vdd
        vtail = context.kit.SLICE_TAIL_VOLTAGE
        found = {"vslc_vdd": vdd, "vslc_vcm": vdd / 2}
        for index, density in enumerate(DENSITIES):
            tail = tail_current(density)
            found.update({f"islc_gn{index}": tail / 2, f"vslc_sn{index}": vtail, f"islc_gp{index}": tail / 2,
                          f"vslc_sp{index}": vtail, f"islc_rn{index}": tail, f"islc_rp{index}": tail})
        return found

    # ------------------------------------------------------------ netlist
    def circuit(self, context):
        kit = context.kit
        vtail = kit.SLICE_TAIL_VOLTAGE
        lines = ["vslc_vdd slc_vdd 0 {vdd}", "vslc_vcm slc_vcm 0 {vdd/2}", "vslc_vid slc_vid 0 dc 0 ac 1"]
        for index, density in enumerate(DENSITIES):
            tail = tail_current(density)
            widths = {kind: tail / (TAIL_DENSITY[kind] * 1e-6) for kind in ("n", "p")}
            tag = str(index)

            # gate-level replicas
            lines += [f"islc_gn{tag} slc_vdd slc_gn{tag} {tail / 2:.6g}",
                      device_line(kit, f"slc_gn{tag}", (f"slc_gn{tag}", f"slc_gn{tag}", f"slc_sn{tag}", "0"),
                                  "n", PAIR_WIDTH["n"], kit.L_MIN["n"]),
                      f"vslc_sn{tag} slc_sn{tag} 0 {vtail}",
                      f"islc_gp{tag} slc_gp{tag} 0 {tail / 2:.6g}",
                      device_line(kit, f"slc_gp{tag}", (f"slc_gp{tag}", f"slc_gp{tag}", f"slc_sp{tag}", "slc_vdd"),
                                  "p", PAIR_WIDTH["p"], kit.L_MIN["p"]),
                      f"vslc_sp{tag} slc_vdd slc_sp{tag} {vtail}"]

            # tail mirrors
            lines += [f"islc_rn{tag} slc_vdd slc_bn{tag} {tail:.6g}",
                      device_line(kit, f"slc_rn{tag}", (f"slc_bn{tag}", f"slc_bn{tag}", "0", "0"),
                                  "n", widths["n"], TAIL_LENGTH),
                      device_line(kit, f"slc_tn{tag}", (f"slc_fn{tag}", f"slc_bn{tag}", "0", "0"),
                                  "n", widths["n"], TAIL_LENGTH),
                      f"vslc_tn{tag} slc_tn{tag} slc_fn{tag} 0",
                      f"islc_rp{tag} slc_bp{tag} 0 {tail:.6g}",
                      device_line(kit, f"slc_rp{tag}", (f"slc_bp{tag}", f"slc_bp{tag}", "slc_vdd", "slc_vdd"),
                                  "p", widths["p"], TAIL_LENGTH),
                      device_line(kit, f"slc_tp{tag}", (f"slc_hp{tag}", f"slc_bp{tag}", "slc_vdd", "slc_vdd"),
                                  "p", widths["p"], TAIL_LENGTH),
                      f"vslc_tp{tag} slc_hp{tag} slc_tp{tag} 0"]

            # headroom: a second tail of each mirror with its drain on the replica's tail, so that sweeping the
            # replica's tail source gives its gate level and the tail current at each tail voltage
            lines += [device_line(kit, f"slc_htn{tag}", (f"slc_hdn{tag}", f"slc_bn{tag}", "0", "0"),
                                  "n", widths["n"], TAIL_LENGTH),
                      f"vslc_htn{tag} slc_sn{tag} slc_hdn{tag} 0",
                      device_line(kit, f"slc_htp{tag}", (f"slc_hdp{tag}", f"slc_bp{tag}", "slc_vdd", "slc_vdd"),
                                  "p", widths["p"], TAIL_LENGTH),
                      f"vslc_htp{tag} slc_hdp{tag} slc_sp{tag} 0"]

            # split gates, +vid/2 on side a and -vid/2 on side b
            for kind in ("n", "p"):
                lines += [f"eslc_g{kind}a{tag} slc_g{kind}a{tag} slc_g{kind}{tag} slc_vid 0 0.5",
                          f"eslc_g{kind}b{tag} slc_g{kind}b{tag} slc_g{kind}{tag} slc_vid 0 -0.5"]

            # pair, side a drives outn
            lines += [device_line(kit, f"slc_na{tag}", (f"slc_dna{tag}", f"slc_gna{tag}", f"slc_tn{tag}", "0"),
                                  "n", PAIR_WIDTH["n"], kit.L_MIN["n"]),
                      device_line(kit, f"slc_nb{tag}", (f"slc_outp{tag}", f"slc_gnb{tag}", f"slc_tn{tag}", "0"),
                                  "n", PAIR_WIDTH["n"], kit.L_MIN["n"]),
                      device_line(kit, f"slc_pa{tag}", (f"slc_dpa{tag}", f"slc_gpa{tag}", f"slc_tp{tag}", "slc_vdd"),
                                  "p", PAIR_WIDTH["p"], kit.L_MIN["p"]),
                      device_line(kit, f"slc_pb{tag}", (f"slc_outp{tag}", f"slc_gpb{tag}", f"slc_tp{tag}", "slc_vdd"),
                                  "p", PAIR_WIDTH["p"], kit.L_MIN["p"]),
                      f"vslc_dna{tag} slc_outn{tag} slc_dna{tag} 0",
                      f"vslc_dpa{tag} slc_dpa{tag} slc_outn{tag} 0"]

            # loads to VCM
            for side in ("p", "n"):
                lines += [f"rslc_l{side}{tag} slc_out{side}{tag} slc_l{side}{tag} {LOAD:g}",
                          f"vslc_l{side}{tag} slc_l{side}{tag} slc_vcm 0"]
        return lines

    # ------------------------------------------------------------ control
    def control(self, context):
        grid = sweep_grid()
        count = len(DENSITIES)
        tails = " ".join(f"i(vslc_tn{index}) i(vslc_tp{index})" for index in range(count))
        drains = " ".join(f"real(i(vslc_dna{index})) real(i(vslc_dpa{index}))" for index in range(count))
        loads = " ".join(f"i(vslc_lp{index}) i(vslc_ln{index})" for index in range(count))
        step = grid[1] - grid[0]

        # Stop half a step late, because ngspice drops a last point that rounding puts past the stop
        stop = grid[-1] + step / 2
        wide = wide_grid()
        wide_step = wide[1] - wide[0]
        levels = " ".join(f"v(slc_gn{index}) v(slc_gp{index})" for index in range(count))
        headroom = []
        for index in range(count):
            for kind, source in (("n", "sn"), ("p", "sp")):
                headroom += [f"dc vslc_{source}{index} {HEADROOM_START:g} {HEADROOM_STOP + HEADROOM_STEP / 2:.9g} "
                             f"{HEADROOM_STEP:g}",
                             f"wrdata slc_headroom_{kind}{index}.txt v(slc_g{kind}{index}) i(vslc_ht{kind}{index})",
                             "destroy all"]
        return ["op", f"wrdata slc_op.txt {tails}", f"wrdata slc_levels.txt {levels}", "destroy all",
                f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"wrdata slc_ac.txt {drains}", "destroy all",
                f"option reltol={SWEEP_RELTOL:g}",
                f"dc vslc_vid {grid[0]:.9g} {stop:.9g} {step:.9g}", f"wrdata slc_dc.txt {loads}", "destroy all",
                f"dc vslc_vid {wide[0]:.9g} {wide[-1] + wide_step / 2:.9g} {wide_step:.9g}",
                f"wrdata slc_wide.txt {loads}", "destroy all",
                f"option reltol={DEFAULT_RELTOL:g}",
                *headroom]

    # ------------------------------------------------------------ tables
    def read(self, context):
        kit = context.kit
        corner = context.corner
        folder = context.folder
        grid = sweep_grid()
        count = len(DENSITIES)
        tails = read_columns(folder / "slc_op.txt", range(2 * count), 1)[0]
        levels = read_columns(folder / "slc_levels.txt", range(2 * count), 1)[0]
        drains = read_columns(folder / "slc_ac.txt", range(2 * count), 1)[0]
        loads = read_columns(folder / "slc_dc.txt", range(2 * count), len(grid), scale=grid)
        wide = wide_grid()
        wide_loads = read_columns(folder / "slc_wide.txt", range(2 * count), len(wide), scale=wide)
        outside = numpy.abs(wide) > SWEEP_RANGE + 1e-9
        tail_grid = headroom_grid()
        headroom = {(kind, index): read_columns(folder / f"slc_headroom_{kind}{index}.txt", range(2), len(tail_grid),
                                                scale=tail_grid) for kind in ("n", "p") for index in range(count)}
        merged = numpy.concatenate([wide[outside & (wide < 0)], grid, wide[outside & (wide > 0)]])

        rows, curves, margins = [], [], []
        for index, density in enumerate(DENSITIES):
            where = f"slice of {kit.NAME} {corner.name} at {density:g} uA/um"
            itail_n, itail_p = tails[2 * index], tails[2 * index + 1]
            gm_n, gm_p = 2 * drains[2 * index], -2 * drains[2 * index + 1]
            if min(itail_n, itail_p, gm_n, gm_p) <= 0:
                raise BohqaError(f"{where} has a tail current or transconductance that is not positive "
                                 f"(log {folder / 'tables.log'})")

            fine = loads[:, 2 * index] - loads[:, 2 * index + 1]
            coarse = wide_loads[:, 2 * index] - wide_loads[:, 2 * index + 1]
            output = numpy.concatenate([coarse[outside & (wide < 0)], fine, coarse[outside & (wide > 0)]])
            gain = numpy.gradient(output, merged)
            compression(merged, gain, where)

            # V_R is read over the fine sweep alone, so that it does not grow with the coarse one
            inner = numpy.abs(merged) <= SWEEP_RANGE + 1e-9
            span = output[inner].max() - output[inner].min()
            peak = gain.max()
            rows.append({"density_ua_um": density, "itail_n": itail_n, "itail_p": itail_p, "gm_n": gm_n, "gm_p": gm_p,
                         "gm_peak": peak, "span": span, "v_r": span / peak,
                         "gate_n": levels[2 * index], "gate_p": levels[2 * index + 1]})
            curves.append(pandas.DataFrame({"density_ua_um": density, "vid": merged, "iout": output, "gm": gain}))
            found = {kind: headroom[kind, index] for kind in ("n", "p")}
            margins.append(pandas.DataFrame({"density_ua_um": density, "v_tail": tail_grid,
                                             "gate_n": found["n"][:, 0], "gate_p": found["p"][:, 0],
                                             "itail_n": found["n"][:, 1], "itail_p": found["p"][:, 1]}))

        # rows by density, curve points by density then vid
        table = pandas.DataFrame(rows).sort_values("density_ua_um", kind="stable", ignore_index=True)
        curve = pandas.concat(curves, ignore_index=True)
        curve = curve.sort_values(["density_ua_um", "vid"], kind="stable", ignore_index=True)
        headroom = pandas.concat(margins, ignore_index=True)
        return {"slice": table[list(COLUMNS)], "slice_curve": curve[list(CURVE_COLUMNS)],
                "slice_headroom": headroom[list(HEADROOM_COLUMNS)]}


# ---------------------------------------------------------------- reading
def load_shape(folder, density):
    """The QA-model shape of the slice at DENSITY in the slice tables of FOLDER, and its table row."""
    folder = Path(folder)
    rows = read_table(folder / "slice.csv", COLUMNS)
    curves = read_table(folder / "slice_curve.csv", CURVE_COLUMNS)
    row = rows[numpy.isclose(rows["density_ua_um"], density)]
    curve = curves[numpy.isclose(curves["density_ua_um"], density)]
    if len(row) != 1 or curve.empty:
        raise BohqaError(f"slice tables in {folder} hold no slice at {density:g} uA/um")
    shape = qamodel.Shape.from_curve(curve["vid"].to_numpy(), curve["iout"].to_numpy(), curve["gm"].to_numpy())
    return shape, row.iloc[0]


# ---------------------------------------------------------------- compression
def compression(vin, gain, where):
    """Refuse a gain curve that does not peak at zero input and fall below CLIPPED of its peak on both sides."""
    try:
        vin = numpy.asarray(vin, dtype=float)
        gain = numpy.asarray(gain, dtype=float)
    except (TypeError, ValueError):
        raise BohqaError(f"{where}: the transfer holds a value that is not a number") from None
    if vin.ndim != 1 or gain.shape != vin.shape or len(vin) < 3:
        raise BohqaError(f"{where}: {vin.size} inputs against {gain.size} gains, which is no transfer curve")
    if not (numpy.isfinite(vin).all() and numpy.isfinite(gain).all()):
        raise BohqaError(f"{where}: the transfer holds a value that is not finite")
    steps = numpy.diff(vin)
    if (steps <= 0).any():
        raise BohqaError(f"{where}: the input does not rise from point to point")
    zero = int(numpy.argmin(numpy.abs(vin)))
    if abs(vin[zero]) > 1e-3 * steps.min() or zero in (0, len(vin) - 1):
        raise BohqaError(f"{where}: the sweep has no point at zero input with points on both sides")

    peak = gain.max()
    if peak <= 0:
        raise BohqaError(f"{where}: the gain is never positive")
    tolerance = NOISE * peak
    if gain[zero] < peak - tolerance:
        top = int(numpy.argmax(gain))
        raise BohqaError(f"{where} expands: its gain peaks at {vin[top] * 1e3:.1f} mV, "
                         f"and at zero input it is {gain[zero] / peak:.4%} of that peak")

    for name, side, inputs in (("positive", gain[zero:], vin[zero:]), ("negative", gain[zero::-1], vin[zero::-1])):
        clipped = numpy.nonzero(side < CLIPPED * peak)[0]
        first = clipped[0] if len(clipped) else len(side) - 1
        lowest = numpy.minimum.accumulate(side[:first])
        rises = numpy.nonzero(side[1:first + 1] > lowest + tolerance)[0]
        if len(rises):
            point = rises[0] + 1
            raise BohqaError(f"{where} expands: its gain rises again to {side[point] / peak:.1%} of its peak "
                             f"at {inputs[point] * 1e3:.1f} mV on the {name} side")
        if not len(clipped):
            raise BohqaError(f"{where}: the gain is still {side[-1] / peak:.0%} of its peak at the {name} end "
                             f"of the sweep, {inputs[-1] * 1e3:.1f} mV, not below {CLIPPED:.0%}")
        again = numpy.nonzero(side[first:] >= CLIPPED * peak)[0]
        if len(again):
            point = first + again[0]
            raise BohqaError(f"{where} expands: its gain returns to {side[point] / peak:.1%} of its peak "
                             f"at {inputs[point] * 1e3:.1f} mV on the {name} side")


# ---------------------------------------------------------------- picks
def least_v_r(tables):
    """Corner, density and V_R of the narrowest slice among slice tables keyed by corner."""
    return _pick(tables, min)


def greatest_v_r(tables):
    """Corner, density and V_R of the widest slice among slice tables keyed by corner."""
    return _pick(tables, max)


def _pick(tables, choose):
    found = []
    for corner, table in tables.items():
        for density, v_r in zip(table["density_ua_um"], table["v_r"]):
            if not numpy.isfinite(v_r) or v_r <= 0:
                raise BohqaError(f"slice table of {corner} holds V_R {v_r} at {density:g} uA/um")
            found.append((float(v_r), str(corner), float(density)))
    if not found:
        raise BohqaError("no slice rows to pick a V_R from")
    v_r, corner, density = choose(found)
    return corner, density, v_r
