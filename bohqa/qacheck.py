# ---------------------------------------------------------------------------
# qacheck.py   Slice-array bench and the QA model check
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy
import pandas

from bohqa import kits, netlist, qamodel, spice, tables
from bohqa.errors import BohqaError
from bohqa.output import atomic
from bohqa.tables import slice as slices

SLICES    = 15
POINTS    = 31
REACH     = 1.5
DENSITY   = 10.0
TOLERANCE = 1.0
ALONE     = 0.02
FREQUENCY = 1e3

# Every slice's output current lands in one load per side, LOAD/N, so the
# output swings as far as one table slice on its own load
COLUMNS = ("step", "step_v_r", "simulated", "model", "difference_db")


# ---------------------------------------------------------------- bench
def bench(kit, corner, n, steps):
    """N unit slices of the tables on one shared load, and one more alone on the same load."""
    cell = slices.unit_slice(kit, DENSITY)
    tail = slices.tail_current(DENSITY)
    load = slices.LOAD / n
    vtail = kit.SLICE_TAIL_VOLTAGE
    lines = [netlist.pair_subckt(kit, cell).rstrip(),
             "vqa_vdd qa_vdd 0 {vdd}", "vqa_vcm qa_vcm 0 {vdd/2}",
             "vqa_in qa_in 0 dc 0 ac 1", "vqa_step qa_step 0 dc 0",

             # gate levels and tail references, shared by every slice
             f"iqa_gn qa_vdd qa_gn {tail / 2:.6g}",
             netlist.device_line(kit, "qa_gn", ("qa_gn", "qa_gn", "qa_sn", "0"), "n", slices.PAIR_WIDTH["n"],
                                 kit.L_MIN["n"]),
             f"vqa_sn qa_sn 0 {vtail}",
             f"iqa_gp qa_gp 0 {tail / 2:.6g}",
             netlist.device_line(kit, "qa_gp", ("qa_gp", "qa_gp", "qa_sp", "qa_vdd"), "p", slices.PAIR_WIDTH["p"],
                                 kit.L_MIN["p"]),
             f"vqa_sp qa_vdd qa_sp {vtail}",
             f"iqa_bn qa_vdd qa_bn {tail:.6g}",
             netlist.device_line(kit, "qa_bn", ("qa_bn", "qa_bn", "0", "0"), "n", cell.devices["tail_n"].w,
                                 slices.TAIL_LENGTH),
             f"iqa_bp qa_bp 0 {tail:.6g}",
             netlist.device_line(kit, "qa_bp", ("qa_bp", "qa_bp", "qa_vdd", "qa_vdd"), "p", cell.devices["tail_p"].w,
                                 slices.TAIL_LENGTH)]

    # each side of every gate takes half the input, and slice i a further i·ΔV/2
    for kind in ("n", "p"):
        lines += [f"eqa_{kind}a qa_{kind}a qa_g{kind} qa_in 0 0.5", f"eqa_{kind}b qa_{kind}b qa_g{kind} qa_in 0 -0.5"]
    half = (n - 1) // 2
    for index in range(-half, half + 1):
        tag = f"{'m' if index < 0 else 'p'}{abs(index)}"
        for kind in ("n", "p"):
            lines += [f"eqa_{kind}a{tag} qa_{kind}a{tag} qa_{kind}a qa_step 0 {index / 2:g}",
                      f"eqa_{kind}b{tag} qa_{kind}b{tag} qa_{kind}b qa_step 0 {-index / 2:g}"]
        lines.append(f"xqa_{tag} qa_na{tag} qa_nb{tag} qa_pa{tag} qa_pb{tag} qa_outp qa_outn qa_bn qa_bp qa_vdd 0 "
                     f"{cell.name}")
    lines += [f"rqa_outp qa_outp qa_vcm {load:.6g}", f"rqa_outn qa_outn qa_vcm {load:.6g}",

              # the centre slice alone, on the same load
              f"xqa_alone qa_nap0 qa_nbp0 qa_pap0 qa_pbp0 qa_lonep qa_lonen qa_bn qa_bp qa_vdd 0 {cell.name}",
              f"rqa_lonep qa_lonep qa_vcm {load:.6g}", f"rqa_lonen qa_lonen qa_vcm {load:.6g}"]

    control = ["set appendwrite", "unset wr_vecnames"]
    for step in steps:
        control += [f"alter vqa_step dc = {step:.9g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    "wrdata qa_gain.txt real(v(qa_outp) - v(qa_outn)) real(v(qa_lonep) - v(qa_lonen))",
                    "destroy all"]
    control += ["unset appendwrite", "set wr_vecnames"]
    return lines, control


class Bench:
    """The slice-array bench as one part of a table-style deck."""

    name = "qamodel"

    def __init__(self, n, steps):
        self.n = n
        self.steps = steps

    def circuit(self, context):
        return bench(context.kit, context.corner, self.n, self.steps)[0]

    def control(self, context):
        return bench(context.kit, context.corner, self.n, self.steps)[1]


def simulate(kit, corner, folder, n, steps):
    """Simulated array gain and single-slice gain at every step, from one ngspice run."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    context = SimpleNamespace(kit=kit, corner=corner, folder=folder, notes=[])
    spice.simulate(context, tables.deck(context, [Bench(n, steps)]))
    values = read_gains(folder / "qa_gain.txt", len(steps))
    return values[:, 0], values[:, 1]


def read_gains(path, rows):
    """Array and single-slice gain magnitudes at every step."""
    return numpy.abs(spice.read_rows(path, 2, rows))


# ---------------------------------------------------------------- model
def model_from_tables(folder, n):
    """The QA model of N equal slices, every figure from the slice tables of one corner."""
    shape, row = slices.load_shape(folder, DENSITY)
    gain = float(row["gm_peak"]) * slices.LOAD / n
    return qamodel.Array([gain] * n, [shape.v_r] * n, shape), float(row["v_r"]), gain


# ---------------------------------------------------------------- check
def worst(frame):
    """Row of the largest gain difference, the earlier step on a tie."""
    if frame.empty or frame["difference_db"].isna().any():
        raise BohqaError("the QA model check has no differences to judge, or one that is not a number")
    magnitude = frame["difference_db"].abs().to_numpy()
    return frame.iloc[int(numpy.flatnonzero(magnitude == magnitude.max())[0])]


def compare(simulated, model, steps, v_r):
    simulated = numpy.asarray(simulated, dtype=float)
    model = numpy.asarray(model, dtype=float)
    if simulated.shape != model.shape or simulated.shape != numpy.shape(steps):
        raise BohqaError("the simulated and model gains do not cover the same steps")
    if (simulated <= 0).any() or (model <= 0).any():
        raise BohqaError("a simulated or model gain is not positive, so no difference in dB exists")
    return pandas.DataFrame({"step": steps, "step_v_r": numpy.asarray(steps) / v_r, "simulated": simulated,
                             "model": model, "difference_db": 20 * numpy.log10(model / simulated)})


def run(kit_name, corner_name, tables_root, out, n=SLICES, points=POINTS):
    """Bench, model and comparison of one kit and corner, written to OUT/CORNER.csv on a pass only."""
    kit = kits.load(kit_name)
    corner = tables.corner(kit, corner_name)
    out = Path(out)
    target = out / f"{corner.name}.csv"
    missed = out / f"{corner.name}.miss.csv"
    target.unlink(missing_ok=True)
    missed.unlink(missing_ok=True)
    if n < 1 or n % 2 == 0:
        raise BohqaError(f"the slice array needs an odd number of slices, not {n}")
    array, v_r, gain = model_from_tables(Path(tables_root) / corner.name, n)
    steps = numpy.linspace(0, REACH * v_r, points)

    simulated, alone = simulate(kit, corner, out / f"{corner.name}.run", n, steps)
    frame = compare(simulated, array.gain_at_steps(steps), steps, v_r)
    where = f"{kit.NAME} {corner.name}"
    ratio = simulated[0] / (n * alone[0])
    passed, miss = verdict(frame, ratio)

    # make tracks CORNER.csv, so a miss goes to CORNER.miss.csv and the next make runs the check again
    with atomic(target if passed else missed) as temporary:
        frame.to_csv(temporary, index=False, float_format="%.6e")

    lines = [f"qamodel {where}: worst difference {miss['difference_db']:+.3f} dB at dV = {miss['step'] * 1e3:.1f} mV "
             f"({miss['step_v_r']:.2f} V_R), limit {TOLERANCE:g} dB",
             f"qamodel {where}: gain {frame['simulated'].iat[0]:.4f} at dV = 0 against N·A = {n * gain:.4f}, and "
             f"{_nearest(frame, 1.0)['simulated']:.4f} near dV = V_R against A = {gain:.4f}",
             f"qamodel {where}: array gain at dV = 0 is {ratio:.4f} times N times the slice alone, limit "
             f"{ALONE:.0%}"]
    return passed, lines


def verdict(frame, ratio):
    """Pass when every step is within TOLERANCE dB and the array is N slices within ALONE."""
    miss = worst(frame)
    if not math.isfinite(ratio):
        raise BohqaError(f"the array against the slice alone gives {ratio}, which is no ratio")
    return bool(abs(miss["difference_db"]) <= TOLERANCE and abs(ratio - 1) <= ALONE), miss


def _nearest(frame, share):
    return frame.iloc[int(numpy.argmin(numpy.abs(frame["step_v_r"].to_numpy() - share)))]


# ---------------------------------------------------------------- datasheet
def datasheet(path, build="build", kit_names=("sky130", "sg13g2"), corners=("tt", "ss_cold", "ff_hot")):
    """doc/qamodel.rst from the check runs under BUILD."""
    from bohqa.tables.datasheet import grid, heading

    text = [".. ---------------------------------------------------------------------------",
            ".. qamodel.rst   QA gain model against a slice array (written by python -m bohqa qamodel-datasheet)",
            ".. ---------------------------------------------------------------------------", "",
            "=====================================", "QA Gain Model against a Slice Array",
            "=====================================", "", INTRODUCTION.format(n=SLICES, points=POINTS, reach=REACH,
                                                                          density=DENSITY, tolerance=TOLERANCE), ""]
    for number, name in enumerate(kit_names, start=1):
        kit = kits.load(name)
        text += heading(f"{number}  {kit.NAME.upper()} at {kit.VDD} V", "=")
        ends = []
        for letter, corner in enumerate(corners, start=1):
            source = Path(build) / name / "qamodel" / f"{corner}.csv"
            if not source.is_file():
                raise BohqaError(f"check result {source} does not exist, so run make qamodel first")
            frame = pandas.read_csv(source)
            array, v_r, gain = model_from_tables(Path(build) / name / "tables" / corner, SLICES)
            miss = worst(frame)
            text += [*heading(f"{number}.{letter}  {corner}"),
                     f"The table below gives every third step of ``python -m bohqa qamodel --kit {name} --corner "
                     f"{corner}``, with V_R = {v_r * 1e3:.1f} mV from the slice table. The worst difference is "
                     f"{miss['difference_db']:+.3f} dB at {miss['step_v_r']:.2f} V_R.", "",
                     grid(["dV (mV)", "dV / V_R", "Simulated", "Model", "Difference (dB)"],
                          [[f"{row.step * 1e3:.1f}", f"{row.step_v_r:.2f}", f"{row.simulated:.4f}",
                            f"{row.model:.4f}", f"{row.difference_db:+.3f}"] for row in frame.iloc[::3].itertuples()]),
                     ""]
            nearest = _nearest(frame, 1.0)
            ends.append([corner, f"{frame['simulated'].iat[0]:.4f}", f"{SLICES * gain:.4f}",
                         f"{nearest['simulated']:.4f}", f"{gain:.4f}"])
        text += [*heading(f"{number}.{len(corners) + 1}  End points"),
                 "The table below sets the simulated gain at dV = 0 against N·A and the simulated gain at the step "
                 "nearest dV = V_R against A, where A is the peak transconductance of the slice table on the shared "
                 "load. The gain at V_R stays above A because each clipped slice keeps a small residual gain.", "",
                 grid(["Corner", "Gain at 0", "N·A", "Gain at V_R", "A"], ends), ""]
    with atomic(path) as temporary:
        temporary.write_text("\n".join(text).rstrip() + "\n")
    return path


INTRODUCTION = """The QA model sums {n} slice transfers, each shifted by its offset and scaled by its own gain, and gives
the small-signal gain against the ladder step dV. Here it is fed only from the slice tables of each corner (the
transfer of one unit slice at {density:g} uA/um, sampled over a fine and a coarse sweep) and set against a bench
of {n} such slices drawn by the netlist writer, whose outputs sum into one shared load and whose gates take the
offsets +i·dV/2 and -i·dV/2 from sources in the bench. The bench sweeps dV from 0 to {reach:g} V_R in {points}
points at tt, ss_cold and ff_hot on both kits, and the check passes when the model is within {tolerance:g} dB at
every point. ``make qamodel`` runs the six checks, and this document is written from their output by
``python -m bohqa qamodel-datasheet``."""
