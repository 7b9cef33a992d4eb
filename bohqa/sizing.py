# ---------------------------------------------------------------------------
# sizing.py   Signal path and ladder law at every corner
# ---------------------------------------------------------------------------

import json
import math
import shutil
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
from scipy import optimize
from scipy.constants import Boltzmann as BOLTZMANN

from bohqa import conditions, kits, ladder, largesignal, netlist, path, percode, qamodel, rounds, smallsignal, tables
from bohqa.errors import BohqaError
from bohqa.output import atomic, read_json
from bohqa.tables import device, lookup, passive
from bohqa.tables import slice as slices

# Reserves beyond the bench load
RESERVE_OUTPUT_F = 30e-15
RESERVE_MIDDLE_F = 10e-15

# Coupling and bias networks, and the high-pass corner they must keep below
INPUT_COUPLING_F = 200e-15
INTER_COUPLING_F = 150e-15
HIGH_PASS_HZ     = 1e6
HIGH_PASS_SHARE  = 0.8

# Budgets of the cells not drawn yet, carried into the supply row
BIAS_BUDGET_A = 0.6e-3
VCM_BUDGET_A  = 1.0e-3

# Each ladder string carries 31 unit currents at code 31, 50 uA at tt; the
# code DAC carries the same, so three such branches draw from the supply
STRING_CURRENT_31 = 50e-6
LADDER_BRANCHES   = 3

# Area budgets of the items not drawn yet, from the plan's area table (section 2.7), in um2
AREA_BUDGETS = {"slices": 6000.0, "ladders_and_dac": 3000.0, "bias_vcm_routing": 6000.0}

# Window of dV_31/V_R: the least common ratio raised by this share. At 12%
# the SG13G2 schematic gave 15.7 dB where the prediction gave 16.8 dB, because
# the QA model gives code 31 12 to 16% less gain than the schematic
RATIO_MARGIN = 0.20

# Peak of the THD row's differential output fundamental
THD_AMPLITUDE = conditions.THD_SWING_VPPD / 2

# Codes and FFT length of the search, every code at full length being judged at the end
SEARCH_CODES   = (0, 31)
SEARCH_SAMPLES = 64

# Points per decade of the nodal model in the search, the final figures taking the model's own
SEARCH_PER_DECADE = 10

# Search workers, one ngspice-free Python process each
WORKERS = 8

# The search holds the ladder room as a constraint, because only the first-stage density and the ladder ratio
# move it, and raises every other row, each next least weighted by NEXT_WEIGHT of the one before. The spec's
# least step shadows the designed one, so only the designed one is ranked.
HELD        = ("ladder_span",)
SHADOWS     = ("gain_monotonic_spec",)
NEXT_WEIGHT = 0.1

# Rows that the schematic rounds do not measure, so that the model alone judges them in every round; the
# schematic judges the spec's least step, and the model the designed one
MODEL_ROWS = ("gain_monotonic", "supply_current", "ladder_span")

# Iterations of each pair's search in the rounds after the first, which start where the round before ended
LATER_ITERATIONS = 60

# R_int tapers tried once the search has chosen the sizes, from the outer slices' R_int at twice the centre's
TAPERS = tuple(round(-1.0 + 0.1 * step, 1) for step in range(14))

# Change of each variable by which the sizing finds the rows it moves, and the least shift that counts
MOVE_CHANGE    = 0.05
MOVE_THRESHOLD = 1e-4

# Headroom of the first-stage tails. A tail may run below the tables' tail voltage down to where its output
# conductance has grown to TAIL_TRIODE times its value there, and above it by as much as the corner's VCM lies
# above the least VCM of the corners, so that no pair has less drain room than the tables gave the worst corner.
TAIL_TRIODE = 2.0


@dataclass(frozen=True)
class Design:
    density1: float
    multiplier1: float
    r_int: float
    density2: float
    multiplier2: float
    r_out: float
    ratio: float = 0.0
    taper: float = 0.0

    def r_ints(self, n):
        """R_int of every slice in slice order, falling by TAPER from the centre slice to the outermost."""
        half = (n - 1) // 2
        if half == 0:
            return (float(self.r_int),)
        return tuple(float(self.r_int * (1 - self.taper * abs(index) / half)) for index in range(-half, half + 1))

    def record(self, n):
        """The design as a round of the sizing file records it, with every slice's R_int."""
        return {**{name: getattr(self, name) for name in DESIGN_KEYS}, "r_int_ohm": list(self.r_ints(n))}

    @classmethod
    def from_record(cls, entry):
        """The design of a round of the sizing file."""
        return cls(*(entry[name] for name in DESIGN_KEYS))


DESIGN_KEYS = ("density1", "multiplier1", "r_int", "density2", "multiplier2", "r_out", "ratio", "taper")


# ---------------------------------------------------------------- limits
def limits(kit_name, path=None):
    """Every binding row's limit, by name, from the copied limits file."""
    path = path or tables.limits_path(kit_name)
    found = tables.binding_limits(path)
    needed = {"gain_range", "gain_monotonic", "bandwidth", "thd", "noise", "supply_current"}
    missing = needed - set(found)
    if missing:
        raise BohqaError(f"limits file lacks the rows {', '.join(sorted(missing))}")
    conditions.check(path)
    return found


# ---------------------------------------------------------------- corner data
class CornerData:
    """Everything one corner's tables say that the sizing needs."""

    def __init__(self, kit, corner, folder):
        self.kit = kit
        self.corner = corner
        folder = Path(folder)
        self.devices = lookup.load(folder / "device.csv")
        self.slice_rows = tables.read_table(folder / "slice.csv", slices.COLUMNS)
        self.passive = tables.read_table(folder / "passive.csv", passive.COLUMNS, numbers=())
        self.headroom_rows = tables.read_table(folder / "slice_headroom.csv", slices.HEADROOM_COLUMNS)
        self.folder = folder
        self.shapes = {}

    def slice(self, density):
        rows = self.slice_rows[numpy.isclose(self.slice_rows["density_ua_um"], density)]
        if len(rows) != 1:
            raise BohqaError(f"the slice table of {self.corner.name} has no slice at {density:g} uA/um")
        return rows.iloc[0]

    def shape(self, density):
        if density not in self.shapes:
            self.shapes[density] = slices.load_shape(self.folder, density)[0]
        return self.shapes[density]

    def headroom(self, density, kind, vcm_least):
        """The tail voltages and centre-tap levels that one first-stage pair may take at this corner.

        Returns (low, high) of the tail voltage and (low, high) of the gate level, the gate level rising with
        the tail voltage for NMOS and falling for PMOS.
        """
        where = f"the headroom table of {self.corner.name} at {density:g} uA/um"
        tail, gate, current = self._headroom(density, kind)
        if len(tail) < 3:
            raise BohqaError(f"{where} has fewer than three points")
        if not (numpy.isfinite(tail).all() and numpy.isfinite(current).all() and numpy.isfinite(gate).all()):
            raise BohqaError(f"{where} holds a value that is not finite")
        if (numpy.diff(tail) <= 0).any() or (current <= 0).any():
            raise BohqaError(f"{where} does not rise in tail voltage or holds a tail current that is not positive")
        reference = self.kit.SLICE_TAIL_VOLTAGE
        if not tail[0] <= reference <= tail[-1]:
            raise BohqaError(f"{where} does not reach the tables' tail voltage {reference:g} V")
        conductance = numpy.gradient(current, tail)
        limit = TAIL_TRIODE * float(numpy.interp(reference, tail, conductance))
        below = numpy.flatnonzero((tail <= reference) & (conductance > limit))
        low = float(tail[below[-1] + 1]) if len(below) else float(tail[0])
        high = reference + self.corner.vdd / 2 - vcm_least
        if high > tail[-1]:
            raise BohqaError(f"{where} stops at {tail[-1]:g} V, below the tail's greatest {high:.3f} V")
        levels = numpy.interp([low, high], tail, gate)
        return (low, high), (float(levels.min()), float(levels.max()))

    def _headroom(self, density, kind):
        """Tail voltage, gate level and tail current of one pair's headroom sweep at DENSITY."""
        rows = self.headroom_rows[numpy.isclose(self.headroom_rows["density_ua_um"], density)]
        return tuple(rows[column].to_numpy(dtype=float) for column in ("v_tail", f"gate_{kind}", f"itail_{kind}"))

    def tail_for_level(self, density, kind, level):
        """The tail voltage at which one first-stage pair's gate sits at LEVEL, and its tail current there."""
        tail, gate, current = self._headroom(density, kind)
        order = numpy.argsort(gate)
        voltage = float(numpy.interp(level, gate[order], tail[order]))
        return voltage, float(numpy.interp(voltage, tail, current))

    def model_data(self, nominal):
        """What the nodal model reads of this corner, kept for every design of the search."""
        if getattr(self, "_model_data", None) is None:
            self._model_data = smallsignal.Corner(self.kit, self.corner, self.devices, self.slice_rows, self.passive,
                                                  nominal)
        return self._model_data

    def resistor(self, kind):
        rows = self.passive[self.passive["device"] == kind]
        if rows.empty:
            raise BohqaError(f"the passive table of {self.corner.name} has no {kind}")
        return rows.loc[rows["w"].idxmax()]

    def mim(self):
        rows = self.passive[self.passive["kind"] == "capacitor"]
        if len(rows) != 1:
            raise BohqaError(f"the passive table of {self.corner.name} has no single capacitor row")
        return rows.iloc[0]


# ---------------------------------------------------------------- devices
def pair_devices(data, density, multiplier):
    """Widths, currents and small-signal figures of one stage's pair devices at zero input."""
    kit = data.kit
    row = data.slice(density)
    vdd = data.corner.vdd
    vtail = kit.SLICE_TAIL_VOLTAGE
    found = {}
    for kind, transconductance, tail in (("n", row["gm_n"], row["itail_n"]), ("p", row["gm_p"], row["itail_p"])):
        width = slices.PAIR_WIDTH[kind] * multiplier
        gm_id = transconductance / (tail / 2)
        figures = data.devices.at_gm_id(kind, kit.L_MIN[kind], vdd / 2 - vtail, gm_id, width=width)
        found[kind] = {"w": width, "gm": transconductance * multiplier, "current": tail / 2 * multiplier,
                       "cgg": figures["cgg_w"] * width, "cdd": figures["cdd_w"] * width, "cgd": figures["cgd_w"] * width,
                       "gds": figures["gds_w"] * width,
                       "sid": (figures["sid_1meg_w"] * width, figures["sid_100meg_w"] * width)}
    tails = (row["itail_n"] + row["itail_p"]) / 2 * multiplier
    return found, tails, row["gm_peak"] * multiplier, row["v_r"]


# ---------------------------------------------------------------- passives
def resistor_body(data, kind, value_tt, nominal, width):
    """Value and body capacitance at this corner of a resistor drawn for VALUE_TT at tt, as the netlist draws it,
    with its drawn length and width."""
    body = netlist.resistor_body(nominal, kind, width, value_tt)
    value, capacitance = data.model_data(nominal).resistor(kind, width, value_tt)
    return float(value), float(capacitance), body.l, body.w


# ---------------------------------------------------------------- levels
def corner_levels(data, design, placement=None):
    """Bench levels of one corner: the ladder centres and skews of PLACEMENT, or the tables' own gate levels with
    an even skew where there is none, and the tail trims that keep the tables' currents."""
    first, second = data.slice(design.density1), data.slice(design.density2)
    found = {}
    for kind in ("n", "p"):
        if placement is None:
            found[kind] = {"centre": float(first[f"gate_{kind}"]), "skew": 0.5, "trim": 1.0}
        else:
            entry = placement[kind]["corners"][data.corner.name]
            found[kind] = {"centre": entry["centre"], "skew": placement[kind]["skew"], "trim": entry["trim"]}

    # the common-mode loop of DR-20 sets both recombination tails to their mean
    mean = float((second["itail_n"] + second["itail_p"]) / 2)
    return path.Levels(vbn1=found["n"]["centre"], vbp1=found["p"]["centre"], vg2n=float(second["gate_n"]),
                       vg2p=float(second["gate_p"]), vcm=data.corner.vdd / 2, dv31=design.ratio * float(first["v_r"]),
                       skew_n=found["n"]["skew"], skew_p=found["p"]["skew"], trim_n1=found["n"]["trim"],
                       trim_p1=found["p"]["trim"], trim_n2=mean / float(second["itail_n"]),
                       trim_p2=mean / float(second["itail_p"]))


def path_sizing(kit, design, n, sheets, levels):
    """The path of DESIGN as the schematic draws it, with LEVELS by corner name."""
    return path.Sizing(kit=kit.NAME, n=n, stage1=path.Stage(design.density1, design.multiplier1),
                       stage2=path.Stage(design.density2, design.multiplier2), r_int=design.r_ints(n),
                       r_out=float(design.r_out), c_in=INPUT_COUPLING_F, r_b=bias_value(INPUT_COUPLING_F, sheets),
                       c_inter=INTER_COUPLING_F, r_bi=bias_value(INTER_COUPLING_F, sheets),
                       bias_resistor=kit.BIAS_RESISTOR, load_resistor=kit.LOAD_RESISTOR, capacitor="mim",
                       reserve_output=RESERVE_OUTPUT_F, reserve_middle=RESERVE_MIDDLE_F, corners=levels)


# ---------------------------------------------------------------- one corner
def two_pole_bandwidth(tau1, tau2):
    """-3 dB frequency of two real poles."""
    first, second = 1 / tau1, 1 / tau2
    total = first ** 2 + second ** 2
    omega = math.sqrt((-total + math.sqrt(total ** 2 + 4 * first ** 2 * second ** 2)) / 2)
    return omega / (2 * math.pi)


def predict(kit, design, data, sheets, n, codes=range(qamodel.CODES), thd=True, samples=qamodel.SAMPLES,
            levels=None, noise_codes=(0,), per_decade=smallsignal.PER_DECADE):
    """Predicted figures of one corner: per code gain, bandwidth, peaking and THD, the noise at NOISE_CODES
    and the supply.

    The range and steps are judged on the QA model's gain, and the bandwidth, peaking and noise come from the
    nodal model of the whole path at LEVELS, which also gives its own 10 MHz gain.
    """
    corner = data.corner
    temperature = corner.temp + 273.15
    first, tails1, gm1, v_r1 = pair_devices(data, design.density1, design.multiplier1)
    second, tails2, _, _ = pair_devices(data, design.density2, design.multiplier2)

    # resistors as drawn for their tt values
    load_kind = kit.LOAD_RESISTOR
    load_width = max(kit.RESISTOR_WIDTHS)
    drawn = {value: resistor_body(data, load_kind, value / 2, sheets["nominal"], load_width)[:2]
             for value in set(design.r_ints(n))}
    r_int = numpy.array([drawn[value][0] for value in design.r_ints(n)])
    body_int = numpy.array([drawn[value][1] for value in design.r_ints(n)])
    r_out, body_out, _, _ = resistor_body(data, load_kind, design.r_out / 2, sheets["nominal"], load_width)

    # the loads of both stages, which set the gain that multiplies each gate-drain capacitance, one first-stage
    # load a slice
    conductance = 1 / r_out + n * (second["n"]["gds"] + second["p"]["gds"])
    out_resistance = 1 / conductance
    middle_resistance = 1 / (1 / r_int + first["n"]["gds"] + first["p"]["gds"])
    gm2 = second["n"]["gm"] + second["p"]["gm"]

    # Each coupled gate sees its gate capacitance and its C_gd multiplied by the gain to the drain node, which
    # for the recombination gates is that of all N slices into the shared output at code 0
    miller1 = gm1 * middle_resistance
    miller2 = n * gm2 * out_resistance
    gate1 = {kind: first[kind]["cgg"] + first[kind]["cgd"] * miller1 for kind in ("n", "p")}
    gate2 = {kind: second[kind]["cgg"] + second[kind]["cgd"] * miller2 for kind in ("n", "p")}

    # coupling ratios with gate, body and the high-pass corner at the reference frequency
    bias = bias_resistors(kit, data, sheets, {kind: first[kind]["cgg"] for kind in ("n", "p")},
                          {kind: second[kind]["cgg"] for kind in ("n", "p")})
    ratio_in = numpy.mean([INPUT_COUPLING_F / (INPUT_COUPLING_F + gate1[kind] + bias["input_body"] / 2)
                           for kind in ("n", "p")], axis=0)
    ratio_inter = numpy.mean([INTER_COUPLING_F / (INTER_COUPLING_F + gate2[kind] + bias["inter_body"] / 2)
                              for kind in ("n", "p")])
    high_pass = 1.0
    for tau in (bias["input_tau"], bias["inter_tau"]):
        omega = 2 * math.pi * conditions.REFERENCE_HZ * tau
        high_pass *= omega / math.sqrt(1 + omega ** 2)

    # output node: every recombination stage's drains and output conductance
    out_capacitance = (conditions.LOAD_F + RESERVE_OUTPUT_F + n * (second["n"]["cdd"] + second["p"]["cdd"])
                       + body_out / 2)
    tau_out = out_resistance * out_capacitance

    # first-stage middle node: its drains, the interstage caps in series with the gates, R_int's body
    series = sum(INTER_COUPLING_F * (gate2[kind] + bias["inter_body"] / 2)
                 / (INTER_COUPLING_F + gate2[kind] + bias["inter_body"] / 2) for kind in ("n", "p"))
    middle_capacitance = first["n"]["cdd"] + first["p"]["cdd"] + series + body_int / 2 + RESERVE_MIDDLE_F
    tau_middle = float(numpy.max(middle_resistance * middle_capacitance))
    bandwidth = two_pole_bandwidth(tau_middle, tau_out)

    # slice gains from input to output, and the QA array of the N slices
    slice_gain = ratio_in * gm1 * middle_resistance * ratio_inter * gm2 * out_resistance * high_pass
    v_r_input = v_r1 / ratio_in
    shape = data.shape(design.density1)
    array = qamodel.Array(slice_gain, shape.v_r / ratio_in, shape)
    dv31_gate = design.ratio * v_r1
    centre = (n - 1) // 2
    coupling = {"c_in": INPUT_COUPLING_F,
                "c_gate": float(numpy.mean([first[kind]["cgg"] - first[kind]["cgd"] for kind in ("n", "p")]))
                + bias["input_body"] / 2,
                "c_gd": float(numpy.mean([first[kind]["cgd"] for kind in ("n", "p")]))}
    signal = largesignal.SignalPath(shape, data.shape(design.density2), gm1, middle_resistance, coupling,
                                    ratio_inter, gm2, out_resistance * high_pass, n)
    figures = {"codes": []}
    # A slice's own first-stage gain sets the Miller load of its gates, so a clipped slice couples more of
    # the input than the code-0 ratio gives; each slice's share is scaled by its own coupling ratio
    def coupled_gain(offsets):
        slopes = shape.slope(-numpy.asarray(offsets) / array.ranges)
        ratios = numpy.mean([INPUT_COUPLING_F / (INPUT_COUPLING_F + first[kind]["cgg"]
                                                 + first[kind]["cgd"] * miller1 * slopes + bias["input_body"] / 2)
                             for kind in ("n", "p")], axis=0)
        return float(numpy.sum(slice_gain * ratios / ratio_in * slopes))

    levels = levels or corner_levels(data, design)
    model = smallsignal.Model(path_sizing(kit, design, n, sheets, {corner.name: levels}),
                              data.model_data(sheets["nominal"]), per_decade=per_decade)
    for code in codes:
        offsets = qamodel.ladder_offsets(n, code / (qamodel.CODES - 1) * dv31_gate) / ratio_in
        nodal, _ = model.figures(code, noise=code in noise_codes)
        entry = {"code": code, "gain": coupled_gain(offsets), "nodal_gain": nodal["gain"],
                 "bw_ghz": nodal["bw_ghz"], "peaking_db": nodal["peaking_db"]}
        if "noise_nv" in nodal:
            entry["noise_nv"] = nodal["noise_nv"]
        if thd:
            entry["thd_pct"] = 100 * signal.thd(numpy.asarray(offsets) * ratio_in, THD_AMPLITUDE, samples)
        figures["codes"].append(entry)
    noise_entry = next((entry for entry in figures["codes"] if entry["code"] == 0 and "noise_nv" in entry), None)
    noise = noise_entry["noise_nv"] if noise_entry else model.figures(0)[0]["noise_nv"]

    # First-stage estimate of the code-0 noise, referred to the input over linear frequency, flicker falling as
    # 1/f from the table's first noise frequency. It leaves out the recombination stage and R_out, which the
    # nodal model carries, and is kept to show what they add.
    low, high = conditions.NOISE_BAND_HZ
    flicker_share = device.NOISE_FREQUENCIES[0] * math.log(high / low) / (high - low)
    white = sum(first[kind]["sid"][1] for kind in ("n", "p"))
    flicker = max(sum(first[kind]["sid"][0] for kind in ("n", "p")) - white, 0.0)
    density = {"devices": 2 * (white + flicker * flicker_share),
               "r_int": 2 * 4 * BOLTZMANN * temperature * float(numpy.mean(1 / r_int))}
    mean_ratio = float(numpy.mean(ratio_in))
    input_noise = sum(density.values()) / (n * (mean_ratio * gm1) ** 2)
    # each side averages its two gates' R_b noise, and the two sides add
    bias_noise = (4 * BOLTZMANN * temperature * bias["input_value"] * _bias_noise_share(bias["input_tau"])
                  / (n * mean_ratio ** 2))
    first_stage_noise = math.sqrt(input_noise + bias_noise) * 1e9

    # A stage's header current runs down through its footer, so each stage draws one tail
    supply = n * (tails1 + tails2) + BIAS_BUDGET_A + VCM_BUDGET_A
    # the centre slice's figures, every slice's in the lists
    figures.update({"gate1": {kind: float(gate1[kind][centre]) for kind in gate1}, "gate2": gate2,
                    "v_r": float(v_r_input[centre]), "dv31": float(dv31_gate / ratio_in[centre]),
                    "slice_gain": float(slice_gain[centre]), "ratio_in": float(ratio_in[centre]),
                    "ratio_inter": ratio_inter, "miller1": float(miller1[centre]), "miller2": miller2,
                    "tau_middle": tau_middle, "tau_out": tau_out, "out_resistance": out_resistance,
                    "out_capacitance": out_capacitance, "middle_resistance": float(middle_resistance[centre]),
                    "slice_gains": slice_gain, "middle_resistances": middle_resistance, "gm1": gm1, "gm2": gm2,
                    "noise_nv": noise, "noise_first_stage_nv": first_stage_noise, "noise_density": density,
                    "bw_two_pole_ghz": bandwidth / 1e9, "supply_a": supply,
                    "tails_a": n * (tails1 + tails2), "span_margin": ladder.span_margin(
                        corner.vdd, v_r1, design.ratio, n)})
    return figures


def _bias_noise_share(tau):
    """Share of R_b's 4kTR that reaches the gate, averaged over the noise band."""
    low, high = conditions.NOISE_BAND_HZ
    return (math.atan(2 * math.pi * high * tau) - math.atan(2 * math.pi * low * tau)) / (2 * math.pi * tau) / (high - low)


def bias_value(coupling, sheets):
    """The tt value of the bias resistor behind COUPLING, as drawn and as predicted.

    It is drawn for the coupling capacitor alone, so that one value keeps the high-pass corner below
    HIGH_PASS_HZ at every corner and the gate only lowers that corner further.
    """
    return 1 / (2 * math.pi * HIGH_PASS_HZ * HIGH_PASS_SHARE * coupling) * sheets["worst_bias_ratio"]


def bias_resistors(kit, data, sheets, gate1, gate2):
    """Input and interstage bias resistors at this corner, with their bodies and the time constants of the gates."""
    found = {}
    for name, coupling, gates in (("input", INPUT_COUPLING_F, gate1), ("inter", INTER_COUPLING_F, gate2)):
        capacitance = coupling + max(gates.values())
        value_tt = bias_value(coupling, sheets)
        # drawn at the narrowest width, where a fixed value has the least body
        value, body, _, _ = resistor_body(data, kit.BIAS_RESISTOR, value_tt, sheets["nominal"],
                                          min(kit.RESISTOR_WIDTHS))
        found[f"{name}_value"] = value
        found[f"{name}_value_tt"] = value_tt
        found[f"{name}_body"] = body
        found[f"{name}_tau"] = value * (capacitance + body / 2)
    return found


# ---------------------------------------------------------------- margins
def margins(figures, limit, corner, factors=None, required=None):
    """Each binding row's margin at one corner, as a share of its limit, with the code that sets it.

    FACTORS scale a row's figure by the corrections of the schematic rounds, by row and code, and REQUIRED takes
    a share of the limit off a row's margin, so that the raw figures give the raw margins and both together the
    margins by which a design is accepted.
    """
    factors, required = factors or {}, required or {}

    def scaled(row, code, value):
        return value * rounds.factor(factors.get(row), code)
    codes = figures["codes"]
    figured = [entry[key] for entry in codes for key in ("gain", "bw_ghz", "thd_pct") if key in entry]
    figured += [figures["noise_nv"], figures["supply_a"], figures["span_margin"]]
    if not codes or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figured):
        raise BohqaError(f"the prediction at {corner.name} holds a figure that is not a finite number")
    if any(entry["gain"] <= 0 for entry in codes):
        raise BohqaError(f"the prediction at {corner.name} holds a gain that is not positive")
    gains = numpy.array([20 * math.log10(entry["gain"]) for entry in codes])
    numbers = [entry["code"] for entry in codes]
    found = {}
    if numbers and numbers[0] == 0 and numbers[-1] == qamodel.CODES - 1:
        found["gain_range"] = (scaled("gain_range", numbers[-1], gains[0] - gains[-1]) / limit["gain_range"][1] - 1,
                               qamodel.CODES - 1)
    if len(codes) == qamodel.CODES:
        drops = numpy.array([scaled("gain_monotonic", code, drop)
                             for code, drop in enumerate(gains[:-1] - gains[1:])])
        step = int(numpy.argmin(drops))
        found["gain_monotonic"] = (drops[step] / ladder.LEAST_STEP_DB - 1, step)
        found["gain_monotonic_spec"] = ((drops[step] - limit["gain_monotonic"][1]) / ladder.LEAST_STEP_DB, step)
    bandwidth = min((scaled("bandwidth", entry["code"], entry["bw_ghz"]), entry["code"]) for entry in codes)
    found["bandwidth"] = (bandwidth[0] / limit["bandwidth"][1] - 1 - required.get("bandwidth", 0.0), bandwidth[1])
    if "thd_pct" in codes[0]:
        distortion = max((scaled("thd", entry["code"], entry["thd_pct"]), -entry["code"]) for entry in codes)
        found["thd"] = (1 - distortion[0] / limit["thd"][1] - required.get("thd", 0.0), -distortion[1])
    found["noise"] = (1 - scaled("noise", 0, figures["noise_nv"]) / limit["noise"][1], 0)

    # a row met to within rounding, such as THD at exactly its required share, is met
    found = {row: (0.0 if abs(value) < rounds.EXACT else value, code) for row, (value, code) in found.items()}
    found["supply_current"] = (1 - figures["supply_a"] * 1e3 / limit["supply_current"][1], None)
    found["ladder_span"] = (figures["span_margin"] / corner.vdd, 31)
    return found


def least(table):
    """The least margin over corners and rows: (margin, row, corner, code), the first on a tie."""
    entries = [(margin, row, corner, code) for corner, rows in table.items() for row, (margin, code) in rows.items()]
    if not entries:
        raise BohqaError("no margins to judge")
    for margin, row, corner, code in entries:
        if not math.isfinite(margin):
            raise BohqaError(f"the margin of {row} at {corner} is {margin}, which is no number")
    return min(entries, key=lambda entry: entry[0])


def least_by_row(document, key="margins"):
    """Each row's least margin in a sizing document, raw or under KEY, with its corner and code, the first
    corner on a tie."""
    found = {}
    for corner, entry in document["corners"].items():
        for row, value in entry[key].items():
            if row not in found or value["margin"] < found[row][0]:
                found[row] = (value["margin"], corner, value["code"])
    return found


# ---------------------------------------------------------------- search
class Problem:
    """One kit's corners, tables and limits, ready to predict any design."""

    def __init__(self, kit_name, n=15, tables_root=None, limits_file=None):
        if not isinstance(n, int) or isinstance(n, bool) or n < 1 or n % 2 == 0:
            raise BohqaError(f"the number of slices must be odd and positive, not {n!r}")
        self.kit = kits.load(kit_name)
        self.n = n
        self.limit = limits(kit_name, limits_file)
        root = Path(tables_root or tables.ROOT / "build" / kit_name / "tables")
        self.root, self.limits_file = str(root), limits_file
        self.corners = tables.corners(self.kit, limits_file)
        self.data = {corner.name: CornerData(self.kit, corner, root / corner.name) for corner in self.corners}
        self.nominal = next((corner for corner in self.corners if corner.name == "tt"), self.corners[0])
        self.sheets = self._sheets()
        self._placements = {}

    def _sheets(self):
        """The tt passive table, from which every body is drawn, and the bias resistor's greatest fall from tt."""
        table = self.data[self.nominal.name].passive
        width = min(self.kit.RESISTOR_WIDTHS)

        def sheet(data):
            rows = data.passive[(data.passive["device"] == self.kit.BIAS_RESISTOR)
                                & numpy.isclose(data.passive["w"], width)]
            if len(rows) != 1:
                raise BohqaError(f"the passive table of {data.corner.name} has no {self.kit.BIAS_RESISTOR} "
                                 f"at w = {width:g} um")
            return float(rows["sheet"].iat[0])
        reference = sheet(self.data[self.nominal.name])
        return {"nominal": table, "worst_bias_ratio": max(reference / sheet(data) for data in self.data.values())}

    def ratio(self, density):
        """dV_31/V_R for a first stage at DENSITY, from the ladder window of every corner."""
        windows = []
        for corner in self.corners:
            array, v_r = ladder.array_from_tables(self.data[corner.name].folder, density, self.n)
            windows.append(ladder.window(array, v_r, self.limit["gain_range"][1], corner=corner.name))
        return ladder_ratio(windows, density)

    def placement(self, density, ratio):
        """Both ladders of a first stage at DENSITY and dV_31/V_R RATIO: per kind the skew, the least room, and
        per corner the centre tap, its tail voltage and the trim of the tail reference."""
        key = (density, ratio)
        if key in self._placements:
            return self._placements[key]
        vcm_least = min(corner.vdd for corner in self.corners) / 2
        found = {}
        for kind in ("n", "p"):
            windows, spread = [], []
            for corner in self.corners:
                data = self.data[corner.name]
                preferred = float(data.slice(density)[f"gate_{kind}"])
                windows.append((*data.headroom(density, kind, vcm_least)[1], preferred))
                spread.append((self.n - 1) / 2 * ratio * float(data.slice(density)["v_r"]))
            share, worst, centres = skew(windows, spread, [corner.vdd for corner in self.corners])
            corners = {}
            for corner, centre, width in zip(self.corners, centres, spread):
                data = self.data[corner.name]
                tail, current = data.tail_for_level(density, kind, centre)
                room = min(corner.vdd - ladder.SOURCE_COMPLIANCE - centre - share * width,
                           centre - (1 - share) * width - ladder.SERVO_COMPLIANCE)
                corners[corner.name] = {"centre": centre, "tail": tail, "room": room,
                                        "trim": float(data.slice(density)[f"itail_{kind}"]) / current}
            found[kind] = {"skew": share, "room": worst, "corners": corners}
        self._placements[key] = found
        return found

    def ladder_law(self, density, ratio):
        """The fixed step resistance R_u and the unit current at every corner for a replica of V_R.

        dV = code·I_u·R_u, and I_u = (dV_31/V_R)·V_R/(31·R_u) with V_R from a replica slice and R_u's value
        from a resistor matched to the strings, so dV_31/V_R holds at every corner. R_u is drawn at tt for
        STRING_CURRENT_31 in the kit's load resistor at its widest width; the upper steps of a string take
        the skew's share of R_u and the lower steps the rest.
        """
        v_r = float(self.data[self.nominal.name].slice(density)["v_r"])
        steps = qamodel.CODES - 1
        value_tt = ratio * v_r / STRING_CURRENT_31
        width = max(self.kit.RESISTOR_WIDTHS)
        corners = {}
        for corner in self.corners:
            data = self.data[corner.name]
            value = resistor_body(data, self.kit.LOAD_RESISTOR, value_tt, self.sheets["nominal"], width)[0]
            unit = ratio * float(data.slice(density)["v_r"]) / (steps * value)
            corners[corner.name] = {"r_step": value, "i_unit": unit, "string_31": steps * unit}
        return {"r_step_tt": value_tt, "width": width, "corners": corners}

    def evaluate(self, design, codes=SEARCH_CODES, thd=True, samples=SEARCH_SAMPLES, noise_codes=(0,),
                 per_decade=SEARCH_PER_DECADE, corrections=None):
        """Margins by which DESIGN is accepted at every corner, after the CORRECTIONS of the schematic rounds and
        less the share that the rounds require, and the raw figures."""
        corrections = corrections or {}
        table, figures = {}, {}
        placement = self.placement(design.density1, design.ratio) if design.ratio > 0 else None
        law = self.ladder_law(design.density1, design.ratio) if design.ratio > 0 else None
        for corner in self.corners:
            data = self.data[corner.name]
            figures[corner.name] = predict(self.kit, design, data, self.sheets, self.n, codes, thd, samples,
                                           corner_levels(data, design, placement), noise_codes, per_decade)
            if law is not None:
                ladders = LADDER_BRANCHES * law["corners"][corner.name]["string_31"]
                figures[corner.name]["ladders_a"] = ladders
                figures[corner.name]["supply_a"] += ladders
            table[corner.name] = margins(figures[corner.name], self.limit, corner, corrections.get(corner.name),
                                         rounds.REQUIRED)
            if placement is not None:
                room = min(placement[kind]["corners"][corner.name]["room"] for kind in ("n", "p"))
                table[corner.name]["ladder_span"] = (room / corner.vdd, 31)
        return table, figures


def ladder_ratio(windows, density):
    """The least common ratio of WINDOWS raised by RATIO_MARGIN, refused where it passes the greatest common one."""
    lowest, highest = ladder.common_window(windows)
    chosen = lowest.low * (1 + RATIO_MARGIN)
    if not chosen <= highest.high:
        raise BohqaError(f"at {density:g} uA/um no dV_31/V_R keeps both the range ({lowest.corner}) and the "
                         f"least step ({highest.corner})")
    return chosen


def ranking(table):
    """Least margin of every row over the corners, least first, with its row, the held rows left out."""
    found = {}
    for rows in table.values():
        for row, (margin, _) in rows.items():
            if row not in HELD and row not in SHADOWS:
                found[row] = min(found.get(row, math.inf), margin)
    return sorted((margin, row) for row, margin in found.items())


def held(table):
    """Least margin of the held rows over the corners, which no variable of one density pair's search moves."""
    found = [margin for rows in table.values() for row, (margin, _) in rows.items() if row in HELD]
    return min(found) if found else math.inf


def score(table):
    """The least margin of the rows that the search moves, raised by each next least at NEXT_WEIGHT of the one
    before, so that the search keeps improving every row and not the least alone. A design that misses a row
    scores its least margin alone, below every design that meets them all."""
    ranked = ranking(table)
    if ranked and ranked[0][0] < 0:
        return ranked[0][0]
    return sum(NEXT_WEIGHT ** place * margin for place, (margin, _) in enumerate(ranked))


def _design(density1, density2, ratio, logs):
    return Design(density1, *map(float, numpy.exp(logs[:2])), density2, *map(float, numpy.exp(logs[2:])), ratio)


def _search_pair(job):
    """Best design with both stage densities fixed, by Nelder-Mead in log sizes: its held margin, its score and
    the design."""
    kit_name, n, tables_root, limits_file, density1, density2, ratio, start, iterations, corrections = job
    problem = Problem(kit_name, n, tables_root, limits_file)

    def objective(logs):
        try:
            return -score(problem.evaluate(_design(density1, density2, ratio, logs), corrections=corrections)[0])
        except BohqaError:
            return 10.0
    result = optimize.minimize(objective, numpy.log(start), method="Nelder-Mead",
                               options={"maxiter": iterations, "xatol": 1e-3, "fatol": 1e-5})
    design = _design(density1, density2, ratio, result.x)
    try:
        room = held(problem.evaluate(design, corrections=corrections)[0])
    except BohqaError:
        room = -math.inf
    return room, -float(result.fun), design


def best_pair(found):
    """Index of the best of FOUND (held margin, score, design): the greatest score among those whose held rows
    are met, else the greatest held margin, the earlier pair on a tie."""
    return max(range(len(found)), key=lambda index: (found[index][0] >= 0,
                                                     found[index][1] if found[index][0] >= 0 else found[index][0],
                                                     -index))


def search(problem, densities=None, start=(8.0, 2000.0, 4.0, 1000.0), iterations=150, workers=WORKERS,
           corrections=None, starts=None):
    """Best design over the table densities of both stages, one worker per pair of densities.

    STARTS gives each pair's result of an earlier round by its densities, where this search starts. Returns the
    best design and every pair's result (held margin, score, design), by densities.
    """
    from concurrent.futures import ProcessPoolExecutor

    densities = densities or slices.DENSITIES
    starts = starts or {}
    jobs = []
    for density1 in densities:
        try:
            ratio = problem.ratio(density1)
        except BohqaError:
            continue
        for density2 in densities:
            earlier = starts.get((density1, density2))
            begin = start if earlier is None else (earlier[2].multiplier1, earlier[2].r_int, earlier[2].multiplier2,
                                                   earlier[2].r_out)
            jobs.append((problem.kit.NAME, problem.n, problem.root, problem.limits_file, density1, density2, ratio,
                         begin, iterations, corrections or {}))
    if not jobs:
        raise BohqaError("no first-stage density of the tables gives a ladder window at every corner")
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        found = list(pool.map(_search_pair, jobs))
    pairs = {(design.density1, design.density2): (room, value, design) for room, value, design in found}
    return found[best_pair(found)][2], pairs


# ---------------------------------------------------------------- ladder placement
def skew(levels, spread, vdd):
    """Share of each slice's offset on its positive gate that leaves the ladder the most room at every corner.

    LEVELS gives each corner's centre tap, or the (low, high) levels that its headroom allows, or (low, high,
    preferred); SPREAD gives each corner's (N-1)/2 dV_31 and VDD its supply. The taps run from the centre less
    (1 - s) of the spread to the centre plus s of it, inside the supply less both compliances. The share is
    the one whose least room over the corners is greatest, with each centre midway between both limits and
    clipped to its window. Each corner's centre then moves as near to its preferred level as it can without
    its room falling below that least room. Returns the share, the least room and each corner's centre.
    """
    windows = []
    for level in levels:
        low, high, preferred = ((level,) * 3 if numpy.isscalar(level) else
                                (*level, (level[0] + level[1]) / 2) if len(level) == 2 else level)
        if low > high:
            raise BohqaError(f"a headroom window from {low:g} V down to {high:g} V is empty")
        windows.append((low, high, preferred))
    shares = numpy.linspace(0, 1, 1001)
    worst = numpy.full(len(shares), numpy.inf)
    for (low, high, _), width, supply in zip(windows, spread, vdd):
        top_limit = supply - ladder.SOURCE_COMPLIANCE
        bottom_limit = ladder.SERVO_COMPLIANCE
        centre = numpy.clip((top_limit - shares * width + bottom_limit + (1 - shares) * width) / 2, low, high)
        worst = numpy.minimum(worst, numpy.minimum(top_limit - centre - shares * width,
                                                   centre - (1 - shares) * width - bottom_limit))
    best = int(numpy.argmax(worst))
    share, room = float(shares[best]), float(worst[best])
    centres = []
    for (low, high, preferred), width, supply in zip(windows, spread, vdd):
        least = max(low, ladder.SERVO_COMPLIANCE + (1 - share) * width + room)
        greatest = min(high, supply - ladder.SOURCE_COMPLIANCE - share * width - room)
        if least > greatest:
            least = greatest = min(max((least + greatest) / 2, low), high)
        centres.append(float(min(max(preferred, least), greatest)))
    return share, room, centres


# ---------------------------------------------------------------- sizing
def size(kit_name, out, n=15, tables_root=None, limits_file=None, densities=None, iterations=150, cap=rounds.CAP,
         schematic=None, searcher=None, workers=WORKERS):
    """Size one kit in schematic rounds, write sizing.json, and return its least margin; refuse a kit whose last
    design misses on the schematic at the cap of rounds, or whose corrected prediction misses anywhere.

    Each round searches with the corrections of the rounds before, runs the schematic at the worst predicted
    points of every row, and corrects the acceptance margins where the schematic falls short. The design
    accepted is the last one run. A refused design is written beside the target as sizing.refused.json with
    every round, so that its figures can be studied, and no sizing.json is left. SCHEMATIC and SEARCHER stand
    in for the bench runs and the search in tests.
    """
    started = time.monotonic()
    target = Path(out)
    refused = target.with_name(target.stem + ".refused.json")
    folder = target.with_name(target.stem + ".rounds")
    target.unlink(missing_ok=True)
    refused.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    cap = rounds.check_cap(cap)
    problem = Problem(kit_name, n, tables_root, limits_file)
    schematic = schematic or rounds.schematic
    searcher = searcher or search
    bounds = {row: problem.limit[row][1] for row in rounds.ROWS}
    every = range(qamodel.CODES)

    corrections, starts, history = {}, None, []
    for number in range(1, cap + 1):
        began = time.monotonic()
        design, starts = searcher(problem, densities, iterations=iterations if number == 1 else
                                  min(iterations, LATER_ITERATIONS), workers=workers, corrections=corrections,
                                  starts=starts)
        design, tapers = choose_taper(problem, design, corrections)
        table, figures = problem.evaluate(design, codes=every, samples=qamodel.SAMPLES, noise_codes=every,
                                          per_decade=smallsignal.PER_DECADE, corrections=corrections)
        document = _document(problem, design, table, figures)
        margin, row, corner_name, code = least(table)
        entry = {"round": number, "design": design.record(n), "corrections": corrections,
                 "tapers": tapers, "least_accepted": {"margin": margin, "row": row, "corner": corner_name,
                                                       "code": code},
                 "search_seconds": time.monotonic() - began}
        history.append(entry)

        # A design that the model shows missing is refused before any schematic run. After the first round
        # the corrections stand for the schematic at its worst points only, so the schematic judges the rows
        # that it measures, and the model still judges the others.
        judged = table if number == 1 else {corner: {name: value for name, value in rows.items()
                                                     if name in MODEL_ROWS} for corner, rows in table.items()}
        missing = least(judged)
        if missing[0] < 0:
            margin, row, corner_name, code = missing
            _finish(document, history, started, refused)
            raise Infeasible(f"no design meets every row: the best one of round {number} misses {row} at "
                             f"{corner_name}{'' if code is None else f', code {code}'} by {-margin:.1%} of its "
                             f"limit (its figures are in {refused})", row, corner_name, code, margin)

        # the worst predicted points of every row on the schematic
        began = time.monotonic()
        sizing_file = _write(document, folder / f"round{number}.json")
        points = rounds.worst(rounds.predicted(figures, bounds, corrections))
        jobs = rounds.runs(points, [corner.name for corner in problem.corners])
        simulated = schematic(kit_name, sizing_file, jobs, folder / f"round{number}", tables_root, limits_file,
                              workers)
        rounds.check_runs(simulated, jobs)
        measured = rounds.measured(simulated, figures, bounds)
        missed = rounds.failing(measured)
        entry.update({"points": [vars(point) for point in points], "runs": [list(job) for job in jobs],
                      "printed": [{"corner": corner, "code": code, **printed}
                                  for (corner, code), printed in sorted(simulated.items())],
                      "measured": [_plain(found) for found in measured], "passed": not missed,
                      "schematic_seconds": time.monotonic() - began})
        if not missed:
            document["moves"] = moves(problem, design, corrections)
            _finish(document, history, started, target)
            return margin, row, corner_name, code, document
        corrections = rounds.corrected(corrections, measured, bounds)

    worst_found = missed[0]
    _finish(document, history, started, refused)
    raise Infeasible(f"no design passes the schematic within {cap} round{'s' if cap > 1 else ''}: the last one "
                     f"misses {worst_found['row']} at {worst_found['corner']}, code {worst_found['code']} by "
                     f"{-worst_found['margin']:.1%} of its limit (its figures are in {refused})",
                     worst_found["row"], worst_found["corner"], worst_found["code"], worst_found["margin"])


def _document(problem, design, table, figures):
    """sizing.json of DESIGN with its area against the stretch row."""
    placement = problem.placement(design.density1, design.ratio)
    law = problem.ladder_law(design.density1, design.ratio)
    document = record(problem, design, table, figures, placement, law)
    document["area"] = area(problem.kit, problem.sheets["nominal"], document)
    _, bound = stretch_limit(problem.limits_file or tables.limits_path(problem.kit.NAME), "area")
    document["area"]["stretch_limit_um2"] = bound
    document["area"]["stretch_margin"] = 1 - document["area"]["total_um2"] / bound
    return document


def _finish(document, history, started, target):
    document["rounds"] = history
    document["wall_seconds"] = time.monotonic() - started
    _write(document, target)


def _write(document, target):
    with atomic(target) as temporary:
        temporary.write_text(json.dumps(_plain(document), indent=1) + "\n")
    return target


def _plain(value):
    """VALUE with every number a plain float and every number that is not finite a null, as JSON allows."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (bool, str)) or value is None:
        return value
    if isinstance(value, (int, numpy.integer)):
        return int(value)
    value = float(value)
    return value if math.isfinite(value) else None


# ---------------------------------------------------------------- taper
def step_spread(figures):
    """Greatest spread of the QA gain steps in dB over the corners: largest step less least step."""
    spreads = []
    for found in figures.values():
        gains = numpy.array([20 * math.log10(entry["gain"]) for entry in found["codes"]])
        drops = gains[:-1] - gains[1:]
        spreads.append(float(drops.max() - drops.min()))
    return max(spreads)


def choose_taper(problem, design, corrections=None):
    """DESIGN with the R_int taper of TAPERS that scores best at every code, the one that spreads the gain steps
    least on a tie, with the figures of every taper tried. A negative taper raises R_int from the centre
    outwards. A taper whose R_int cannot be drawn is recorded with the reason and not taken."""
    tried, refused = [], []
    for taper in TAPERS:
        try:
            table, figures = problem.evaluate(replace(design, taper=taper), codes=range(qamodel.CODES),
                                              noise_codes=(0,), corrections=corrections)
        except BohqaError as error:
            refused.append({"taper": taper, "refused": str(error)})
            continue
        margin, row, corner, _ = least(table)
        tried.append({"taper": taper, "score": score(table), "step_spread_db": step_spread(figures),
                      "least_margin": margin, "least_row": row, "least_corner": corner,
                      "least_range_db": min(_range_db(found) for found in figures.values()),
                      "thd_margin": min(rows["thd"][0] for rows in table.values())})
    if not tried:
        raise BohqaError(f"no taper of R_int can be drawn: {refused[0]['refused']}")
    chosen = max(tried, key=lambda entry: (round(entry["score"], 6), -entry["step_spread_db"]))
    return replace(design, taper=chosen["taper"]), sorted(tried + refused, key=lambda entry: entry["taper"])


def _range_db(found):
    codes = found["codes"]
    return 20 * math.log10(codes[0]["gain"] / codes[-1]["gain"])


# ---------------------------------------------------------------- moves
def moves(problem, design, corrections=None, change=MOVE_CHANGE):
    """Rows whose least margin over the corners each search variable moves, by a change of CHANGE in the
    variable (its log for sizes, its value for the taper), with the shift of each row's margin."""
    def least_margins(candidate):
        table = problem.evaluate(candidate, corrections=corrections)[0]
        return {**{row: margin for margin, row in ranking(table)}, "ladder_span": held(table)}

    base = least_margins(design)
    found = {}
    for variable in ("multiplier1", "r_int", "multiplier2", "r_out", "taper"):
        value = getattr(design, variable)
        moved = least_margins(replace(design, **{variable: value + change if variable == "taper" else
                                                 value * math.exp(change)}))
        found[variable] = {row: moved[row] - base[row] for row in base if abs(moved[row] - base[row]) > MOVE_THRESHOLD}
    return found


def stretch_limit(path, name):
    """The bound of a stretch row of the limits file, as (side, value)."""
    for row in tables.read_limits(path).get("spec", []):
        if row.get("name") == name and row.get("stretch"):
            for side in ("max", "min"):
                value = row.get(side)
                if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
                    return side, float(value)
            raise BohqaError(f"limits file {path}: stretch row {name} has no usable bound")
    raise BohqaError(f"limits file {path} has no stretch row {name}")


def area(kit, nominal, document):
    """Area of each item of the plan's area table in um2, drawn bodies where the sizing draws them.

    A resistor takes its body length times its width and the kit's resistor spacing, and a MIM capacitor
    its plate with the kit's MIM spacing around it; heads, contacts, guard rings and wiring are left out,
    so these are lower bounds. The items not drawn yet carry the plan's budgets.
    """
    n = document["n"]
    coupling = document["coupling"]
    narrow, wide = min(kit.RESISTOR_WIDTHS), max(kit.RESISTOR_WIDTHS)

    def resistor(kind, width, value):
        body = netlist.resistor_body(nominal, kind, width, value)
        return body.l * (body.w + kit.RESISTOR_SPACE)

    def capacitor(value):
        body = netlist.capacitor_body(nominal, coupling["capacitor"], value)
        return (body.w + kit.MIM_SPACE) * (body.l + kit.MIM_SPACE)

    bias, load = coupling["bias_resistor"], coupling["load_resistor"]
    steps = (n - 1) / 2
    items = {
        "input_capacitors": 4 * n * capacitor(coupling["c_in_f"]),
        "gate_resistors": 4 * n * resistor(bias, narrow, coupling["r_b_ohm"]),
        "interstage_capacitors": 4 * n * capacitor(coupling["c_inter_f"]),
        "interstage_resistors": 4 * n * resistor(bias, narrow, coupling["r_bi_ohm"]),
        "loads": sum(2 * resistor(load, wide, value / 2) for value in document["r_int_ohm"])
                 + 2 * resistor(load, wide, document["r_out_ohm"] / 2),
        "ladder_strings": 2 * resistor(load, wide, steps * document["ladders"]["r_step_ohm_tt"]),
    }
    budgets = dict(AREA_BUDGETS)
    if items["ladder_strings"] > budgets["ladders_and_dac"]:
        raise BohqaError(f"the ladder strings take {items['ladder_strings']:.0f} um2, more than the "
                         f"{budgets['ladders_and_dac']:.0f} um2 budget of ladders and DAC")
    return {"items_um2": items, "budgets_um2": budgets,
            "total_um2": sum(items.values()) - items["ladder_strings"] + sum(budgets.values())}


class Infeasible(BohqaError):
    """The best design misses a row at some corner, named with its code and margin."""

    def __init__(self, message, row, corner, code, margin):
        super().__init__(message)
        self.row, self.corner, self.code, self.margin = row, corner, code, margin


def record(problem, design, table, figures, placement, law):
    """sizing.json: the design, what the bench needs at each corner, and every prediction with its raw margin
    and the margin by which it was accepted (TABLE)."""
    kit = problem.kit
    raw = {}
    for corner in problem.corners:
        raw[corner.name] = margins(figures[corner.name], problem.limit, corner)
        raw[corner.name]["ladder_span"] = table[corner.name]["ladder_span"]
    corners = {}
    for corner in problem.corners:
        data = problem.data[corner.name]
        found = figures[corner.name]
        ladders = {kind: placement[kind]["corners"][corner.name] for kind in ("n", "p")}
        gains = [20 * math.log10(entry["gain"]) for entry in found["codes"]]
        levels = corner_levels(data, design, placement)
        corners[corner.name] = {
            **{key: float(getattr(levels, key)) for key in path.CORNER_KEYS},
            "tail_n1_v": ladders["n"]["tail"], "tail_p1_v": ladders["p"]["tail"],
            "ladder": {"r_step_ohm": law["corners"][corner.name]["r_step"],
                       "i_unit_ua": law["corners"][corner.name]["i_unit"] * 1e6,
                       "string_31_ua": law["corners"][corner.name]["string_31"] * 1e6,
                       "room_n_mv": placement["n"]["corners"][corner.name]["room"] * 1e3,
                       "room_p_mv": placement["p"]["corners"][corner.name]["room"] * 1e3},
            "predicted": {
                "gain_db": [20 * math.log10(entry["nodal_gain"]) for entry in found["codes"]],
                "bw_ghz": [entry["bw_ghz"] for entry in found["codes"]],
                "peaking_db": [entry["peaking_db"] for entry in found["codes"]],
                "noise_nv": [entry["noise_nv"] for entry in found["codes"]],
                "thd_pct": [entry["thd_pct"] for entry in found["codes"]],
                "qa_gain_db": gains, "least_step_db": float(min(numpy.subtract(gains[:-1], gains[1:]))),
                "noise_first_stage_nv": found["noise_first_stage_nv"], "bw_two_pole_ghz": found["bw_two_pole_ghz"],
                "supply_ma": found["supply_a"] * 1e3,
                "ladders_ma": found.get("ladders_a", 0.0) * 1e3,
                "tau_middle_ps": found["tau_middle"] * 1e12, "tau_out_ps": found["tau_out"] * 1e12},
            "margins": {row: {"margin": float(margin), "code": code}
                        for row, (margin, code) in raw[corner.name].items()},
            "accepted_margins": {row: {"margin": float(margin), "code": code}
                                 for row, (margin, code) in table[corner.name].items()}}
    return {
        "kit": kit.NAME, "n": problem.n,
        "written_by": "python -m bohqa size, from the tables and the limits file",
        "stage1": {"density_ua_um": design.density1, "multiplier": float(design.multiplier1)},
        "stage2": {"density_ua_um": design.density2, "multiplier": float(design.multiplier2)},
        "r_int_ohm": list(design.r_ints(problem.n)), "taper": design.taper, "r_out_ohm": float(design.r_out),
        "ratio": design.ratio,
        "coupling": {"c_in_f": INPUT_COUPLING_F, "r_b_ohm": bias_value(INPUT_COUPLING_F, problem.sheets),
                     "c_inter_f": INTER_COUPLING_F, "r_bi_ohm": bias_value(INTER_COUPLING_F, problem.sheets),
                     "bias_resistor": kit.BIAS_RESISTOR, "load_resistor": kit.LOAD_RESISTOR, "capacitor": "mim"},
        "reserve": {"output_f": RESERVE_OUTPUT_F, "middle_f": RESERVE_MIDDLE_F},
        "budgets_ma": {"bias_core": BIAS_BUDGET_A * 1e3, "vcm_buffer": VCM_BUDGET_A * 1e3},
        "ladders": {
            "law": "I_u = (dV_31/V_R)·V_R,replica/(31·R_u,replica), the replica resistor matched to R_u",
            "unit_per_v_r": design.ratio / (qamodel.CODES - 1),
            "r_step_ohm_tt": law["r_step_tt"], "resistor": kit.LOAD_RESISTOR, "width_um": law["width"],
            "n": {"skew": placement["n"]["skew"], "upper_step_ohm": placement["n"]["skew"] * law["r_step_tt"],
                  "lower_step_ohm": (1 - placement["n"]["skew"]) * law["r_step_tt"]},
            "p": {"skew": placement["p"]["skew"], "upper_step_ohm": placement["p"]["skew"] * law["r_step_tt"],
                  "lower_step_ohm": (1 - placement["p"]["skew"]) * law["r_step_tt"]},
            "branches": LADDER_BRANCHES},
        "corners": corners}


# ---------------------------------------------------------------- study
def round_sections(number, first, document, shown):
    """Study sections of the schematic rounds, the rows each variable moves and the R_int taper of DOCUMENT."""
    from bohqa.tables.datasheet import grid, heading

    history = document["rounds"]
    rows = []
    for entry in history:
        design = entry["design"]
        measured = entry.get("measured") or []
        worst_found = min(measured, key=lambda row: (row["margin"], row["corner"], row["code"])) if measured else None
        corrections = "; ".join(f"{corner} {row} " + ", ".join(f"{code} {factor:.3f}" for code, factor in codes.items())
                                for corner, factors in entry["corrections"].items()
                                for row, codes in factors.items()) or "none"
        rows.append([str(entry["round"]),
                     f"{design['density1']:g}/{design['multiplier1']:.1f}, {design['r_int']:.0f}, "
                     f"{design['density2']:g}/{design['multiplier2']:.1f}, {design['r_out']:.0f}, "
                     f"{design['taper']:+.1f}", corrections, str(len(entry.get("runs", []))),
                     "not run" if worst_found is None else
                     f"{worst_found['row']} {worst_found['corner']} {worst_found['code']}, "
                     f"{100 * worst_found['margin']:+.1f}",
                     "passed" if entry.get("passed") else "missed",
                     f"{entry['search_seconds']:.0f} + {entry.get('schematic_seconds', 0.0):.0f}"])
    text = [*heading(f"{number}.{first}  Rounds on the schematic"),
            f"The sizing ran {len(history)} round{'s' if len(history) != 1 else ''} in "
            f"{document['wall_seconds']:.0f} s wall (``{shown}``, written by ``python -m bohqa size``). Each round "
            "searches with the corrections of the rounds before it, runs the schematic at the three least predicted "
            "margins of every row and at codes 0 and 31 at ss_hot, ff_hot and ss_cold. Where the schematic gives "
            "less margin than the raw prediction at a point, the next round scales that row's figure at that "
            "corner by their ratio, each code taking the ratio of the nearest code run, and the corrections "
            "column gives these ratios by corner, row and code. A "
            f"design is accepted when every row meets its limit at every point run, THD and bandwidth with "
            f"{rounds.REQUIRED['thd']:.0%} of their limit to spare. The design of each round below gives the "
            "density and multiplier of each stage, R_int of the centre slice and R_out in ohm and the taper, the "
            "least schematic margin is in percent of the limit after the share to spare, and the time is that of "
            "the search and the schematic in seconds.", "",
            grid(["Round", "Design", "Corrections", "Runs", "Least schematic margin", "Result", "Time"], rows), ""]

    # every row's least schematic margin in the last round
    last = history[-1].get("measured") or []
    least_rows = []
    for row in rounds.ROWS:
        found = [entry for entry in last if entry["row"] == row]
        if found:
            entry = min(found, key=lambda entry: (entry["margin"], entry["corner"], entry["code"]))
            least_rows.append([row, f"{100 * entry['margin']:+.1f}", entry["corner"], str(entry["code"]),
                               f"{entry['schematic']:.4g}", f"{entry['predicted']:.4g}", str(len(found))])
    text += [*heading(f"{number}.{first + 1}  Least schematic margin of every row"),
             f"The table below gives, for the design of the last round, each row's least margin on the schematic "
             "in percent of its limit after the share to spare (gain_monotonic in designed steps), with its corner "
             "and code, its schematic and raw predicted figure, and the count of points at which the row was judged "
             f"(``{shown}``).", "",
             grid(["Row", "Margin", "Corner", "Code", "Schematic", "Predicted", "Points"], least_rows), ""]

    # rows each variable moves
    moved = document.get("moves")
    if moved:
        move_rows = [[variable, ", ".join(f"{row} {100 * shift:+.2f}" for row, shift in shifts.items()) or "none"]
                     for variable, shifts in moved.items()]
        text += [*heading(f"{number}.{first + 2}  Rows each variable moves"),
                 f"The search holds the ladder room as a constraint, because only the first-stage density and the "
                 "ladder ratio move it, and raises the least margin of the other rows, each next least row weighted "
                 f"by {NEXT_WEIGHT:g} of the one before. The table below gives the shift of each row's least margin, "
                 f"in points of percent, when each variable of the accepted design moves by {MOVE_CHANGE:g} (its log "
                 f"for sizes, its value for the taper) (``{shown}``).", "",
                 grid(["Variable", "Rows moved"], move_rows), ""]

    # taper
    tried = history[-1]["tapers"]
    taper_rows = [[f"{entry['taper']:+.1f}", "not drawable", "", "", ""] if "refused" in entry else
                  [f"{entry['taper']:+.1f}", f"{entry['step_spread_db']:.3f}", f"{entry['least_range_db']:.2f}",
                   f"{100 * entry['thd_margin']:+.1f}",
                   f"{100 * entry['least_margin']:+.1f} ({entry['least_row']}, {entry['least_corner']})"]
                  for entry in tried]
    text += [*heading(f"{number}.{first + 3}  R_int taper"),
             f"R_int of slice i is R_int·(1 - t·|i|/{(document['n'] - 1) // 2}), so a positive taper t lowers the "
             "gain of the outer slices "
             "and a negative one raises it. The sizing tries each taper below on the design of its last round, "
             "scored at every code as the search scores a design, and keeps the best, the one that spreads the QA "
             "model's gain steps least on a tie. The table gives the greatest spread of the steps over the corners "
             "(largest step less least step) in dB, the least gain range in dB, the least accepted THD margin and "
             "the least accepted margin in percent "
             f"(``{shown}``). The chosen taper is {document['taper']:+.1f}.", "",
             grid(["Taper", "Step spread", "Least range", "THD margin", "Least margin"], taper_rows), ""]
    return text


CI_MINUTES = 60
ROWS = ("gain_range", "gain_monotonic", "gain_monotonic_spec", "bandwidth", "thd", "noise", "supply_current",
        "ladder_span")

# Rows a refusal may name, the sizing's own and the schematic's
KNOWN_ROWS = tuple(dict.fromkeys(ROWS + rounds.ROWS))


def datasheet(path, build="build", kit_names=("sky130", "sg13g2")):
    """doc/sizing.rst from the sizing runs under BUILD, refused designs included."""
    from bohqa.tables.datasheet import grid, heading

    text = [".. ---------------------------------------------------------------------------",
            ".. sizing.rst   Sizing study (written by python -m bohqa sizing-datasheet)",
            ".. ---------------------------------------------------------------------------", "",
            "============", "Sizing Study", "============", "", STUDY.format(margin=RATIO_MARGIN), ""]
    total, workers = 0.0, set()
    for number, name in enumerate(kit_names, start=1):
        folder = Path(build) / name
        source = folder / "sizing.json"
        refused = not source.is_file()
        if refused:
            source = folder / "sizing.refused.json"
        if not source.is_file():
            raise BohqaError(f"no sizing of {name} in {folder}, so run make sizing first")
        document = read_json(source, "sizing file")
        kit = kits.load(name)
        text += heading(f"{number}  {kit.NAME.upper()} at {kit.VDD} V", "=")
        verdict = ("No design meets every row on this kit, so ``python -m bohqa size`` refuses it and writes no "
                   "sizing.json. The figures below are those of the best design it found, from "
                   "``sizing.refused.json``." if refused else
                   "``python -m bohqa size`` finds a design that meets every row at every corner, and the figures "
                   "below come from its ``sizing.json``.")
        coupling = document["coupling"]
        text += [verdict, "", *heading(f"{number}.1  Chosen values"),
                 "The table below gives the design that the search chose.", "",
                 grid(["Item", "Value"], [
                     ["First stage", f"{document['stage1']['density_ua_um']:g} uA/um, {document['stage1']['multiplier']:.2f} unit slices"],
                     ["Recombination stage", f"{document['stage2']['density_ua_um']:g} uA/um, {document['stage2']['multiplier']:.2f} unit slices"],
                     ["R_int, centre and outermost slice", f"{document['r_int_ohm'][len(document['r_int_ohm']) // 2]:.0f} "
                      f"and {document['r_int_ohm'][0]:.0f} ohm (taper {document['taper']:+.1f})"],
                     ["R_out", f"{document['r_out_ohm']:.0f} ohm"],
                     ["C_c and R_b", f"{coupling['c_in_f'] * 1e15:.0f} fF, {coupling['r_b_ohm'] / 1e6:.2f} Mohm"],
                     ["C_i and R_bi", f"{coupling['c_inter_f'] * 1e15:.0f} fF, {coupling['r_bi_ohm'] / 1e6:.2f} Mohm"],
                     ["dV_31/V_R", f"{document['ratio']:.3f}"],
                     ["Ladder skew, N and P", f"{document['corners']['tt']['skew_n']:.3f}, {document['corners']['tt']['skew_p']:.3f}"],
                 ]), ""]
        rows = []
        for corner, entry in document["corners"].items():
            rows.append([corner] + [f"{100 * entry['margins'][row]['margin']:+.1f}" for row in ROWS])
        text += [*heading(f"{number}.2  Margins"),
                 "The table below gives each row's least margin at each corner, in percent of its limit. The "
                 f"margin of gain_monotonic is taken against the {ladder.LEAST_STEP_DB:g} dB designed step and "
                 "that of gain_monotonic_spec against the specification's least step, both in percent of the "
                 "designed step, and the margin of ladder_span is in percent of VDD.", "",
                 grid(["Corner", *ROWS], rows), ""]
        predicted = []
        for corner, entry in document["corners"].items():
            found = entry["predicted"]
            predicted.append([corner, f"{found['gain_db'][0]:.2f}", f"{found['gain_db'][-1]:.2f}",
                              f"{found['least_step_db']:.3f}", f"{min(found['bw_ghz']):.2f}",
                              f"{max(found['thd_pct']):.2f}", f"{found['noise_nv'][0]:.2f}", f"{found['supply_ma']:.2f}"])
        ladders = document["ladders"]
        law = [[corner, f"{entry['vbn1']:.3f}", f"{entry['tail_n1_v']:.3f}", f"{entry['trim_n1']:.3f}",
                f"{entry['vbp1']:.3f}", f"{entry['tail_p1_v']:.3f}", f"{entry['trim_p1']:.3f}",
                f"{entry['ladder']['r_step_ohm']:.0f}", f"{entry['ladder']['i_unit_ua']:.3f}",
                f"{entry['ladder']['room_n_mv']:+.0f}", f"{entry['ladder']['room_p_mv']:+.0f}"]
               for corner, entry in document["corners"].items()]
        area_rows = [[name.replace("_", " "), f"{value:.0f}", "drawn bodies"]
                     for name, value in document["area"]["items_um2"].items()]
        area_rows += [[name.replace("_", " "), f"{value:.0f}", "budget of the plan"]
                      for name, value in document["area"]["budgets_um2"].items()]
        area_rows.append(["total", f"{document['area']['total_um2']:.0f}",
                          f"stretch row {document['area']['stretch_limit_um2']:.0f}, margin "
                          f"{100 * document['area']['stretch_margin']:+.0f}%"])
        text += [*heading(f"{number}.3  Predictions"),
                 "The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, "
                 "the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over "
                 "the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the "
                 "undrawn cells.", "",
                 grid(["Corner", "Gain 0", "Gain 31", "Step", "BW", "THD", "Noise", "Supply"], predicted), ""]

        text += [*heading(f"{number}.4  Ladder law and headroom"),
                 f"Each string has (N-1)/2 steps above its centre tap of {ladders['n']['skew']:.3f} (N) and "
                 f"{ladders['p']['skew']:.3f} (P) of the step resistance R_u, and as many below of the rest. R_u is "
                 f"{ladders['r_step_ohm_tt']:.0f} ohm at tt in {ladders['resistor']} {ladders['width_um']:g} um wide, "
                 f"drawn for {STRING_CURRENT_31 * 1e6:.0f} uA a string at code 31, and the unit current follows "
                 f"{ladders['law']}. The table below gives, per corner, the centre tap of each first-stage pair in V, "
                 "its tail voltage in V and the trim of its tail reference that keeps the tables' tail current "
                 "there, then R_u in ohm, I_u in uA and the room left at code 31 between each ladder and the "
                 "supply less both compliances, in mV. A centre stays at the tables' gate level unless its ladder "
                 "needs it moved, and never leaves the headroom window of its tail.", "",
                 grid(["Corner", "V_Bn", "Tail n", "Trim n", "V_Bp", "Tail p", "Trim p", "R_u", "I_u",
                       "Room n", "Room p"], law), "",
                 *heading(f"{number}.5  Area"),
                 "The table below gives the area of each item of the plan's area table in um2. Drawn bodies are "
                 "resistor bodies with the kit's resistor spacing beside them and MIM plates with the MIM spacing "
                 "around them, without heads, contacts, guard rings or wiring, so they are lower bounds. The "
                 "ladder strings are part of the ladders-and-DAC budget and not added again.", "",
                 grid(["Item", "Area", "Source"], area_rows), ""]
        shown = source.relative_to(Path(build).parent) if Path(build).is_absolute() else source
        text += round_sections(number, 6, document, shown)
        found, timed = percode.sections(number, 10, name, folder, source, shown)
        text += found
        total += timed["block_minutes"]
        workers.add(timed["workers"])
    half = CI_MINUTES / 2
    cores = " and ".join(str(count) for count in sorted(workers))
    text += [*heading(f"{len(kit_names) + 1}  Bench time", "="),
             f"The block's ac and thd benches of {'both kits' if len(kit_names) == 2 else 'the kits above'} project "
             f"to {total:.1f} minutes on {cores} cores from the path checks above, "
             + (f"within half of the {CI_MINUTES}-minute CI limit. Extraction will add to it, and the per-bench "
                "budget is measured again on the extracted block." if total <= half else
                f"more than half of the {CI_MINUTES}-minute CI limit, so the benches must change before the block "
                "is extracted."), ""]
    with atomic(path) as temporary:
        temporary.write_text("\n".join(text).rstrip() + "\n")
    return path


STUDY = """The sizing step takes every kit number from the tables and every limit from the copied limits file. Both
stages of a slice are unit slices of the slice tables, scaled in width, so their transfer, transconductance, gate
levels and device capacitances all come from the tables of each corner. For every pair of table densities a
Nelder-Mead search in the log of the two widths, R_int and R_out raises the least margin of the rows that these move,
each next least row at a tenth of the weight of the one before, and the best pair whose ladders keep their room at
every corner is kept. The R_int taper is then chosen by the same score at every code, and the design is checked on
the schematic in rounds (sections 6 to 9 of each kit). The gain range and steps come from the QA model of the first stage with each
slice's own coupling ratio. The bandwidth, peaking and noise of every code come from a nodal model of the whole path,
solved per frequency, in which every first-stage device sits at its own operating point for the code (found from
the device tables with each pair's tail current and R_int), every recombination stage at zero input, and every
resistor with its body, the 100 fF load and a reserve of 30 fF per output and 10 fF per first-stage node. Its noise
holds every device's drain noise and every resistor's thermal noise, averaged over linear frequency. The THD comes
from both stages in the time domain, each first-stage gate driven by its charge and the interstage coupling taking
out each slice's mean. Each bias resistor is drawn at tt for its coupling capacitor alone, and that one value serves
every corner. The ladder's dV_31/V_R is the least common ratio of doc/ladder.rst raised by {margin:.0%}, and each
ladder's skew is the one share of each slice's offset that leaves its taps the most room at every corner, with the
centre tap free to move inside the headroom window of its tail (from where the tail's output conductance has doubled
up to where the pair keeps the least drain room of the tables). The supply current carries 0.6 mA for the bias core,
1.0 mA for the VCM buffer and three ladder branches at code 31 as budgets. sizing.json keeps the raw figures of the
models, and nothing measured on the schematic enters them. The schematic check at the end of each kit's section
measures the sized path with the kit's devices, resistors and MIM capacitors."""
