# ---------------------------------------------------------------------------
# smallsignal.py   Nodal model of the signal path per code
# ---------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.constants import Boltzmann as BOLTZMANN

from bohqa import conditions, kits, netlist, path, qamodel, tables
from bohqa.errors import BohqaError
from bohqa.tables import lookup, passive
from bohqa.tables.device import NOISE_FREQUENCIES
from bohqa.tables import slice as slices

# Frequency grid, decades from the bottom of the noise band, and points per decade
DECADES    = (6, 11)
PER_DECADE = 20

# DC solve of each first-stage pair
BISECTIONS        = 44
COARSE_BISECTIONS = 9
NEWTON_STEPS      = 4
NEWTON_V          = 1e-5
SOLVED            = 1e-7
UNSOLVED          = 1e-4

# An off device may sit as far below the table's first V_GS as the table spans above it, where its current,
# g_m, g_ds and noise carry on along their subthreshold slope and its capacitances stay those of the first V_GS
SETTLE            = 30
SETTLED_V         = 1e-5

# Device columns taken in log, the rest linear
LOGARITHMIC = ("id_w", "gm_w", "gds_w", "sid_1meg_w", "sid_100meg_w")
LINEAR      = ("cgg_w", "cdd_w", "cgd_w")
FLOOR       = 1e-30

# Nodes of one slice: first-stage gates, tails and middles, recombination gates and tails, then the outputs
G1     = {("n", "a"): 0, ("n", "b"): 1, ("p", "a"): 2, ("p", "b"): 3}
S1     = {"n": 4, "p": 5}
MIDDLE = {"p": 6, "n": 7}
G2     = {("n", "a"): 8, ("n", "b"): 9, ("p", "a"): 10, ("p", "b"): 11}
S2     = {"n": 12, "p": 13}
OUT    = {"p": 14, "n": 15}
LOCAL  = 14
NODES  = 16

# Side a takes the positive input and drives the negative output of its stage, and the recombination gates of
# side a are coupled from the middle node that the first stage's side b drives
DRIVES = {"a": "n", "b": "p"}
COUPLED_FROM = {"a": "p", "b": "n"}


# ---------------------------------------------------------------- device grid
class Grid:
    """Every device figure of one kind, length and total width on the table's V_DS by V_GS grid."""

    def __init__(self, devices, kind, length, width, cache=None):
        cache = {} if cache is None else cache
        self.kind, self.width = kind, width
        values, axes = {}, []
        for table_width, share in devices._widths(kind, width):
            key = (kind, float(table_width), float(length))
            if key not in cache:
                cache[key] = _stack(devices, *key)
            self.vds, self.vgs, stacks = cache[key]
            axes.append((self.vds, self.vgs))
            for column, stack in stacks.items():
                values[column] = values.get(column, 0.0) + share * stack
        for vds, vgs in axes[1:]:
            if vds.shape != axes[0][0].shape or vgs.shape != axes[0][1].shape or \
                    not (numpy.allclose(vds, axes[0][0]) and numpy.allclose(vgs, axes[0][1])):
                raise BohqaError(f"device table {devices.where} holds the widths of {kind} at l = {length} on "
                                 "different V_DS or V_GS grids")
        self.values = values
        self.where = f"device table {devices.where}, {kind} at w = {width:g} um and l = {length:g} um"

    def check(self, vgs, vds, what):
        """Refuse a bias outside the table, but for a gate at most the table's span below it."""
        vgs, vds = numpy.asarray(vgs, dtype=float), numpy.asarray(vds, dtype=float)
        margin = 1e-9
        outside = ((vds < self.vds[0] - margin) | (vds > self.vds[-1] + margin) | (vgs > self.vgs[-1] + margin)
                   | (vgs < self.vgs[0] - (self.vgs[-1] - self.vgs[0]) - margin))
        if outside.any():
            index = numpy.unravel_index(int(numpy.argmax(outside)), outside.shape) if outside.ndim else ()
            raise BohqaError(f"{what} sits at V_GS {float(vgs[index]):.3f} V and V_DS {float(vds[index]):.3f} V, "
                             f"outside the {self.where}")

    @staticmethod
    def _weights(axis, value, below=False):
        """Upper index and share along a uniform axis, clipped to it, or carried on below its start if BELOW."""
        step = axis[1] - axis[0]
        place = numpy.minimum((value - axis[0]) / step, len(axis) - 1)
        if not below:
            place = numpy.maximum(place, 0.0)
        upper = numpy.clip(place.astype(int) + 1, 1, len(axis) - 1)
        return upper, place - (upper - 1)

    def at(self, vgs, vds, columns=LOGARITHMIC + LINEAR):
        """Figures of the whole device (per-um figures times its width) at any bias, clipped to the table, but
        for a gate below the table, where the logarithmic columns carry on along their subthreshold slope."""
        row, down = self._weights(self.vds, numpy.asarray(vds, dtype=float))
        vgs = numpy.asarray(vgs, dtype=float)
        found = {}
        for name in columns:
            column, across = self._weights(self.vgs, vgs, below=name in LOGARITHMIC)
            table = self.values[name]
            sides = []
            for level in (row - 1, row):
                start, rise = table[level, column - 1], table[level, column] - table[level, column - 1]

                # a figure that falls toward the table's first V_GS stays there below it
                sides.append(start + across * numpy.where(across < 0, numpy.maximum(rise, 0.0), rise))
            value = (1 - down) * sides[0] + down * sides[1]
            found[name[:-2]] = (numpy.exp(value) if name in LOGARITHMIC else value) * self.width
        return found

    def current(self, vgs, vds):
        return self.at(vgs, vds, ("id_w",))["id"]


def _stack(devices, kind, width, length):
    """Drain levels, gate levels and every column of one table width and length as V_DS by V_GS arrays."""
    levels = sorted(devices._levels(kind, width, length))
    curves = [devices._curve(kind, width, length, level) for level in levels]
    gates = numpy.asarray(curves[0]["vgs"], dtype=float)
    if len(levels) < 2 or len(gates) < 2 or any(len(curve["vgs"]) != len(gates) for curve in curves):
        raise BohqaError(f"device table {devices.where} holds no full V_DS by V_GS grid of {kind} at l = {length}")
    if any(not numpy.allclose(curve["vgs"], gates, rtol=0, atol=1e-6) for curve in curves):
        raise BohqaError(f"device table {devices.where} holds the drain levels of {kind} at l = {length} on "
                         "different V_GS grids")
    for axis, name in ((numpy.array(levels, dtype=float), "V_DS"), (gates, "V_GS")):
        if not numpy.allclose(numpy.diff(axis), axis[1] - axis[0], rtol=0, atol=1e-3 * (axis[1] - axis[0])):
            raise BohqaError(f"device table {devices.where} holds {kind} at l = {length} on an uneven {name} grid")
    stacks = {}
    for column in LOGARITHMIC + LINEAR:
        stack = numpy.stack([numpy.asarray(curve[column], dtype=float) for curve in curves])
        stacks[column] = numpy.log(numpy.maximum(stack, FLOOR)) if column in LOGARITHMIC else stack
    return numpy.array(levels, dtype=float), gates, stacks


# ---------------------------------------------------------------- corner
@dataclass
class Corner:
    """What the model reads of one corner: its tables, supply and temperature."""

    kit: object
    corner: object
    devices: object
    slice_rows: object
    passive: object
    nominal: object
    cache: dict = field(default_factory=dict)

    @classmethod
    def from_tables(cls, kit, corner, root):
        folder = Path(root) / corner.name
        nominal = tables.read_table(Path(root) / "tt" / "passive.csv", passive.COLUMNS, numbers=())
        return cls(kit, corner, lookup.load(folder / "device.csv"),
                   tables.read_table(folder / "slice.csv", slices.COLUMNS),
                   tables.read_table(folder / "passive.csv", passive.COLUMNS, numbers=()), nominal)

    def slice(self, density):
        rows = self.slice_rows[numpy.isclose(self.slice_rows["density_ua_um"], density)]
        if len(rows) != 1:
            raise BohqaError(f"the slice table of {self.corner.name} has no slice at {density:g} uA/um, so no "
                             "slice's operating point can be found")
        return rows.iloc[0]

    def _row(self, table, kind, width, where):
        key = (where, kind, width)
        if key not in self.cache:
            rows = table[(table["device"] == kind) & numpy.isclose(table["w"], width)]
            if len(rows) != 1:
                raise BohqaError(f"the {where} passive table has no single {kind} row at w = {width:g} um")
            self.cache[key] = {column: float(rows.iloc[0][column]) for column in ("sheet", "end", "cap_area",
                                                                                   "cap_end")}
        return self.cache[key]

    def resistor(self, kind, width, value_tt):
        """Value and body capacitance at this corner of a resistor drawn in KIND at WIDTH for VALUE_TT at tt, its
        body drawn as the netlist draws it."""
        key = ("resistor", kind, width, value_tt)
        if key not in self.cache:
            body = netlist.resistor_body(self.nominal, kind, width, value_tt)
            row = self._row(self.passive, kind, width, self.corner.name)
            self.cache[key] = (row["sheet"] * body.l / body.w + row["end"],
                               row["cap_area"] * body.w * body.l + row["cap_end"])
        return self.cache[key]


# ---------------------------------------------------------------- operating point
def tap_levels(levels, n, code):
    """Gate levels of both first-stage pairs of every slice at CODE: (n or p, a or b) to an array over slices."""
    step = code / (qamodel.CODES - 1) * levels.dv31
    indices = numpy.array(list(netlist.slice_indices(n)), dtype=float)
    found = {}
    for kind, centre, skew in (("n", levels.vbn1, levels.skew_n), ("p", levels.vbp1, levels.skew_p)):
        def level(index):
            return centre + numpy.where(index >= 0, skew, 1 - skew) * index * step
        found[kind, "a"], found[kind, "b"] = level(indices), level(-indices)
    return found


def _bisect(excess, low, high, count=BISECTIONS):
    """Root of EXCESS, which falls from positive at LOW to negative at HIGH, element by element."""
    low, high = numpy.array(low, dtype=float), numpy.array(high, dtype=float)
    for _ in range(count):
        middle = (low + high) / 2
        above = excess(middle) > 0
        low, high = numpy.where(above, middle, low), numpy.where(above, high, middle)
    return (low + high) / 2


def pair_point(grid, gates, drains, tail, vdd, guess=None, where="a pair"):
    """Tail node voltage of one pair whose two gates and drains are given, for a tail current TAIL.

    NMOS voltages are from ground and PMOS voltages from VDD, so one form serves both. The log of the pair's
    current is nearly linear in the tail voltage, so a few Newton steps from a coarse bisection or from the
    last pass finish the solve, and a full bisection takes over wherever they do not.
    """
    def excess(source):
        flowing = sum(grid.current(gate - source, drain - source) for gate, drain in zip(gates, drains))
        return numpy.log(numpy.maximum(flowing, FLOOR)) - math.log(tail)
    shape = numpy.broadcast(*gates, *drains).shape
    low, high = numpy.zeros(shape), numpy.full(shape, vdd)
    start = _bisect(excess, low, high, COARSE_BISECTIONS) if guess is None else guess
    return _newton(excess, start, low, high, where)


def tail_figures(grid, current, vds, vdd, where="a tail"):
    """Figures of a tail device carrying CURRENT at VDS."""
    vds = numpy.asarray(vds, dtype=float)

    def excess(gate):
        return math.log(current) - numpy.log(numpy.maximum(grid.current(gate, vds), FLOOR))
    low, high = numpy.zeros(vds.shape), numpy.full(vds.shape, vdd)
    gate = _newton(excess, _bisect(excess, low, high, COARSE_BISECTIONS), low, high, where)
    grid.check(gate, vds, where)
    return grid.at(gate, vds)


def _newton(excess, start, low, high, where):
    """Root of EXCESS, falling through zero, by Newton steps from START, a full bisection taking over where they
    do not reach it."""
    found = numpy.array(start, dtype=float)
    for _ in range(NEWTON_STEPS):
        value = excess(found)
        slope = (excess(found + NEWTON_V) - value) / NEWTON_V
        step = numpy.where(slope < 0, value / numpy.where(slope < 0, slope, -1.0), 0.0)
        found = numpy.clip(found - step, low, high)
    missed = ~(numpy.abs(excess(found)) < SOLVED)
    if missed.any():
        found = numpy.where(missed, _bisect(excess, low, high), found)
        if not (numpy.abs(excess(found)) < UNSOLVED).all():
            raise BohqaError(f"no bias inside the device table carries the current of {where}")
    return found


# ---------------------------------------------------------------- model
class Model:
    """The signal path of one sizing at one corner, solved per code and frequency.

    CAPACITANCES False leaves every device capacitance out, GATE_DRAIN scales the first stage's C_gd and
    TAIL_NODE the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source
    junctions), so that a study can show what each sets. The tables hold no C_gb apart from C_gs, so C_gg less
    C_gd goes from gate to source, and GATE_SOURCE is the share of it that the first stage keeps there, the rest
    going to ground.
    """

    def __init__(self, sizing, data, capacitances=True, per_decade=PER_DECADE, gate_drain=1.0, tail_node=1.0,
                 gate_source=1.0):
        self.sizing, self.data = sizing, data
        self.kit, self.corner = data.kit, data.corner
        if sizing.kit != self.kit.NAME:
            raise BohqaError(f"the sizing is for {sizing.kit}, not {self.kit.NAME}")
        if self.corner.name not in sizing.corners:
            raise BohqaError(f"the sizing has no levels for corner {self.corner.name}")
        if not isinstance(per_decade, numbers.Integral) or per_decade < 1:
            raise BohqaError(f"the frequency grid needs a whole number of points per decade, not {per_decade!r}")
        self.levels = sizing.corners[self.corner.name]
        self.n = sizing.n
        self.first_row = data.slice(sizing.stage1.density)
        self.capacitances = capacitances
        self.gate_drain, self.tail_node, self.gate_source = gate_drain, tail_node, gate_source
        self.frequencies = numpy.logspace(*DECADES, (DECADES[1] - DECADES[0]) * per_decade + 1)
        self._passives()
        self._recombination()

    # ------------------------------------------------------------ passives
    def _passives(self):
        sizing, kit, resistor = self.sizing, self.kit, self.data.resistor
        bias, load = min(kit.RESISTOR_WIDTHS), max(kit.RESISTOR_WIDTHS)
        self.r_b, self.body_b = resistor(sizing.bias_resistor, bias, sizing.r_b)
        self.r_bi, self.body_bi = resistor(sizing.bias_resistor, bias, sizing.r_bi)
        self.r_out, self.body_out = resistor(sizing.load_resistor, load, sizing.r_out / 2)
        found = [resistor(sizing.load_resistor, load, value / 2) for value in sizing.r_int]
        self.r_int = numpy.array([value for value, _ in found])
        self.body_int = numpy.array([body for _, body in found])

    # ------------------------------------------------------------ recombination stage
    def _grids(self, stage):
        kit = self.kit
        unit = slices.unit_slice(kit, stage.density)
        devices, cache = self.data.devices, self.data.cache
        pair = {kind: Grid(devices, kind, kit.L_MIN[kind], slices.PAIR_WIDTH[kind] * stage.multiplier, cache)
                for kind in ("n", "p")}
        tail = {kind: Grid(devices, kind, slices.TAIL_LENGTH, unit.devices[f"tail_{kind}"].w * stage.multiplier,
                           cache) for kind in ("n", "p")}
        return pair, tail

    def _recombination(self):
        """Every recombination stage sits at zero input, because its gates are AC-coupled and balanced."""
        stage, levels, vdd = self.sizing.stage2, self.levels, self.corner.vdd
        row = self.data.slice(stage.density)
        current = stage.multiplier * (row["itail_n"] + row["itail_p"]) / 2
        pair, tail = self._grids(stage)
        self.stage2 = {}
        for kind, gate in (("n", levels.vg2n), ("p", vdd - levels.vg2p)):
            drain = levels.vcm if kind == "n" else vdd - levels.vcm
            where = f"the {kind} recombination pair at {self.corner.name}"
            source = float(pair_point(pair[kind], (numpy.array(gate), numpy.array(gate)),
                                      (numpy.array(drain), numpy.array(drain)), current, vdd, where=where))
            pair[kind].check(gate - source, drain - source, where)
            device = pair[kind].at(gate - source, drain - source)
            self.stage2[kind] = {"device": device, "source": source,
                                 "tail": tail_figures(tail[kind], current, source, vdd, f"{where}'s tail")}
        self.grids1 = self._grids(self.sizing.stage1)

    # ------------------------------------------------------------ first stage
    def operating_point(self, code):
        """Tail node and middle levels of every slice's first stage at CODE, with each device's figures."""
        if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < qamodel.CODES:
            raise BohqaError(f"code {code!r} is not a whole number from 0 to {qamodel.CODES - 1}")
        stage, levels, vdd = self.sizing.stage1, self.levels, self.corner.vdd
        gates = tap_levels(levels, self.n, code)
        pair, tail = self.grids1
        currents = {kind: stage.multiplier * float(self.first_row[f"itail_{kind}"]) for kind in ("n", "p")}
        middle = {"p": numpy.full(self.n, levels.vcm), "n": numpy.full(self.n, levels.vcm)}

        def referred(kind, value):
            return value if kind == "n" else vdd - value

        sources = {}
        for _ in range(SETTLE):
            flows = {}
            for kind in ("n", "p"):
                bias = tuple(referred(kind, gates[kind, side]) for side in ("a", "b"))
                drains = tuple(referred(kind, middle[DRIVES[side]]) for side in ("a", "b"))
                sources[kind] = pair_point(pair[kind], bias, drains, currents[kind], vdd, sources.get(kind),
                                           f"the {kind} first-stage pairs at {self.corner.name} code {code}")
                for side, gate, drain in zip(("a", "b"), bias, drains):
                    flows[kind, side] = pair[kind].current(gate - sources[kind], drain - sources[kind])

            # each middle node takes the PMOS current in and the NMOS current out through half of R_int
            moved = {DRIVES[side]: levels.vcm + self.r_int * (flows["p", side] - flows["n", side])
                     for side in ("a", "b")}
            change = max(float(numpy.max(numpy.abs(moved[key] - middle[key]))) for key in middle)
            middle = moved
            if change < SETTLED_V:
                break
        else:
            raise BohqaError(f"the first stage's operating point at {self.corner.name} code {code} does not settle "
                             f"within {SETTLE} passes (last change {change * 1e3:.3g} mV)")

        devices = {}
        for kind in ("n", "p"):
            for side in ("a", "b"):
                gate = referred(kind, gates[kind, side])
                drain = referred(kind, middle[DRIVES[side]])
                pair[kind].check(gate - sources[kind], drain - sources[kind],
                                 f"a {kind} first-stage device of side {side} at {self.corner.name} code {code}")
                devices[kind, side] = pair[kind].at(gate - sources[kind], drain - sources[kind])
            devices[kind, "tail"] = tail_figures(tail[kind], currents[kind], sources[kind], vdd,
                                                 f"the {kind} first-stage tails at {self.corner.name} code {code}")
        return {"gates": gates, "sources": {kind: referred(kind, value) for kind, value in sources.items()},
                "middle": middle, "devices": devices}

    # ------------------------------------------------------------ matrices
    def matrices(self, point):
        """Conductance and capacitance matrices of every slice over its own nodes and the outputs, and the
        noise sources as (role, node, node or ground, white density, flicker density at the tables' first noise
        frequency), each density an array over the slices."""
        n = self.n
        conductance = numpy.zeros((n, NODES, NODES))
        capacitance = numpy.zeros((n, NODES, NODES))
        noise = []
        temperature = self.corner.temp + 273.15
        thermal = 4 * BOLTZMANN * temperature
        keep = 1.0 if self.capacitances else 0.0

        def between(matrix, first, second, value):
            value = numpy.broadcast_to(value, (n,))
            matrix[:, first, first] += value
            if second is not None:
                matrix[:, second, second] += value
                matrix[:, first, second] -= value
                matrix[:, second, first] -= value

        def device(figures, drain, gate, source, role, overlap=1.0, junction_share=1.0, gate_share=1.0):
            gm, gds = numpy.broadcast_to(figures["gm"], (n,)), numpy.broadcast_to(figures["gds"], (n,))
            conductance[:, drain, gate] += gm
            conductance[:, drain, source] -= gm + gds
            conductance[:, drain, drain] += gds
            conductance[:, source, gate] -= gm
            conductance[:, source, source] += gm + gds
            conductance[:, source, drain] -= gds
            junction = keep * numpy.maximum(figures["cdd"] - figures["cgd"], 0.0)
            between(capacitance, gate, drain, keep * overlap * figures["cgd"])
            rest = keep * numpy.maximum(figures["cgg"] - figures["cgd"], 0.0)
            between(capacitance, gate, source, gate_share * rest)
            between(capacitance, gate, None, (1 - gate_share) * rest)
            between(capacitance, drain, None, junction)
            between(capacitance, source, None, junction_share * junction)
            noise.append((role, drain, source, figures["sid_100meg"], figures["sid_1meg"] - figures["sid_100meg"]))

        def tail(figures, node, role, share=1.0):
            between(conductance, node, None, figures["gds"])
            between(capacitance, node, None, share * keep * figures["cdd"])
            noise.append((role, node, None, figures["sid_100meg"], figures["sid_1meg"] - figures["sid_100meg"]))

        def resistor(node, value, body, role):
            between(conductance, node, None, 1 / value)
            between(capacitance, node, None, body / 2)
            noise.append((role, node, None, thermal / value, 0.0))

        sizing = self.sizing
        for kind in ("n", "p"):
            for side in ("a", "b"):
                gate1, gate2 = G1[kind, side], G2[kind, side]
                device(point["devices"][kind, side], MIDDLE[DRIVES[side]], gate1, S1[kind], "first-stage pairs",
                       self.gate_drain, self.tail_node, self.gate_source)
                device(self.stage2[kind]["device"], OUT[DRIVES[side]], gate2, S2[kind], "recombination pairs")
                between(capacitance, gate1, None, sizing.c_in)
                resistor(gate1, self.r_b, self.body_b, "R_b")
                between(capacitance, gate2, MIDDLE[COUPLED_FROM[side]], sizing.c_inter)
                resistor(gate2, self.r_bi, self.body_bi, "R_bi")
            tail(point["devices"][kind, "tail"], S1[kind], "first-stage tails", self.tail_node)
            tail(self.stage2[kind]["tail"], S2[kind], "recombination tails")
        for side in ("p", "n"):
            resistor(MIDDLE[side], self.r_int, self.body_int, "R_int")
            between(capacitance, MIDDLE[side], None, sizing.reserve_middle)

        # The output load is shared, so it is stamped once, outside the slices. Its noise is spread over the
        # slices' copies of the output nodes, which all see the same transfer.
        shared_g = numpy.zeros((2, 2))
        shared_c = numpy.zeros((2, 2))
        for index in range(2):
            shared_g[index, index] = 1 / self.r_out
            shared_c[index, index] = self.body_out / 2 + sizing.reserve_output + conditions.LOAD_F
        noise += [("R_out", OUT[side], None, numpy.full(n, thermal / self.r_out / n), 0.0) for side in ("p", "n")]
        return conductance, capacitance, shared_g, shared_c, noise

    # ------------------------------------------------------------ solve
    def solve(self, code, noise=True):
        """Differential gain and output noise density over the grid at CODE, the density None without NOISE."""
        point = self.operating_point(code)
        conductance, capacitance, shared_g, shared_c, sources = self.matrices(point)
        omega = 2 * math.pi * self.frequencies
        admittance = conductance[None] + 1j * omega[:, None, None, None] * capacitance[None]
        local = admittance[..., :LOCAL, :LOCAL]
        into = admittance[..., :LOCAL, LOCAL:]
        out_of = admittance[..., LOCAL:, :LOCAL]

        # input pins drive the gates through C_c, half of the differential input on each side
        drive = numpy.zeros((len(omega), self.n, LOCAL), dtype=complex)
        for (kind, side), node in G1.items():
            drive[..., node] = 1j * omega[:, None] * self.sizing.c_in * (0.5 if side == "a" else -0.5)
        solved = numpy.linalg.solve(local, numpy.concatenate([into, drive[..., None]], axis=-1))
        reduced = (shared_g[None] + 1j * omega[:, None, None] * shared_c[None]
                   + (admittance[..., LOCAL:, LOCAL:] - out_of @ solved[..., :2]).sum(axis=1))
        injected = -(out_of @ solved[..., 2:]).sum(axis=1)
        outputs = numpy.linalg.solve(reduced, injected)[..., 0]
        gain = outputs[:, 0] - outputs[:, 1]
        if not noise:
            return gain, None, point, {}

        # transimpedance from each node to the differential output, by the adjoint
        sense = numpy.zeros((len(omega), 2, 1), dtype=complex)
        sense[:, 0, 0], sense[:, 1, 0] = 1, -1
        adjoint = numpy.linalg.solve(numpy.swapaxes(reduced, -1, -2), sense)
        nodes = numpy.zeros((len(omega), self.n, NODES), dtype=complex)
        nodes[..., LOCAL:] = adjoint[:, None, :, 0]
        nodes[..., :LOCAL] = -numpy.linalg.solve(numpy.swapaxes(local, -1, -2),
                                                 numpy.swapaxes(out_of, -1, -2) @ adjoint[:, None])[..., 0]
        density = numpy.zeros(len(omega))
        parts = {}
        for role, first, second, white, flicker in sources:
            transfer = nodes[..., first] - (0 if second is None else nodes[..., second])
            spectrum = (numpy.broadcast_to(white, (self.n,))[None]
                        + numpy.broadcast_to(flicker, (self.n,))[None]
                        * (NOISE_FREQUENCIES[0] / self.frequencies)[:, None])
            share = (numpy.abs(transfer) ** 2 * spectrum).sum(axis=1)
            density += share
            parts[role] = parts.get(role, 0.0) + share
        return gain, density, point, parts

    def figures(self, code, noise=True):
        """10 MHz gain, -3 dB bandwidth, peaking and input-referred noise at CODE."""
        gain, density, point, _ = self.solve(code, noise)
        return figures(self.frequencies, gain, density, f"{self.kit.NAME} {self.corner.name} code {code}"), point

    def noise_shares(self, code):
        """Input-referred noise of each group of sources at CODE, averaged as the total is, in nV/rtHz."""
        gain, _, _, parts = self.solve(code)
        where = f"{self.kit.NAME} {self.corner.name} code {code}"
        return {role: figures(self.frequencies, gain, density, where)["noise_nv"] for role, density in parts.items()}


# ---------------------------------------------------------------- figures
def figures(frequencies, gain, density, where):
    """Gain at the reference frequency, bandwidth against it, peaking in dB and the rms input noise."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    magnitude = numpy.abs(numpy.asarray(gain))
    if frequencies.ndim != 1 or magnitude.shape != frequencies.shape or not (numpy.diff(frequencies) > 0).all():
        raise BohqaError(f"the frequency grid of {where} does not rise from point to point, or its gain does not "
                         "match it")
    reference = numpy.flatnonzero(numpy.isclose(frequencies, conditions.REFERENCE_HZ, rtol=1e-9))
    if len(reference) != 1:
        raise BohqaError(f"the frequency grid of {where} holds no point at {conditions.REFERENCE_HZ:g} Hz")
    start = int(reference[0])
    if not (numpy.isfinite(magnitude).all() and magnitude[start] > 0):
        raise BohqaError(f"the model of {where} gives a gain that is not a positive number")
    level = magnitude[start] / math.sqrt(2)
    below = numpy.flatnonzero(magnitude[start:] < level)
    if not len(below):
        raise BohqaError(f"the frequency grid of {where} ends at {frequencies[-1]:.3g} Hz, before the gain falls "
                         f"3 dB below its {conditions.REFERENCE_HZ:g} Hz value")
    upper = start + int(below[0])
    low, high = 20 * numpy.log10(magnitude[upper - 1:upper + 1] / level)
    share = low / (low - high)
    bandwidth = 10 ** (math.log10(frequencies[upper - 1]) + share * math.log10(frequencies[upper]
                                                                            / frequencies[upper - 1]))
    peaking = max(0.0, _peak_db(frequencies[start:], magnitude[start:]) - 20 * math.log10(magnitude[start]))

    found = {"gain": float(magnitude[start]), "gain_db": float(20 * math.log10(magnitude[start])),
             "bw_ghz": bandwidth / 1e9, "peaking_db": peaking}
    if density is None:
        return found

    # input noise averaged over linear frequency across the band
    band_low, band_high = conditions.NOISE_BAND_HZ
    inside = (frequencies >= band_low * (1 - 1e-9)) & (frequencies <= band_high * (1 + 1e-9))
    if not (numpy.isclose(frequencies[inside][0], band_low) and numpy.isclose(frequencies[inside][-1], band_high)):
        raise BohqaError(f"the frequency grid of {where} does not span the noise band {band_low:g} to {band_high:g} Hz")
    density = numpy.asarray(density, dtype=float)
    if density.shape != frequencies.shape or not (numpy.isfinite(density) & (density >= 0)).all():
        raise BohqaError(f"the noise density of {where} holds a value that is no positive number")
    referred = density[inside] / magnitude[inside] ** 2
    found["noise_nv"] = math.sqrt(numpy.trapezoid(referred, frequencies[inside]) / (band_high - band_low)) * 1e9
    return found


def _peak_db(frequencies, magnitude):
    """Largest gain in dB, taken from a parabola in log frequency through the greatest point and its neighbours."""
    decibels = 20 * numpy.log10(magnitude)
    top = int(numpy.argmax(decibels))
    if top in (0, len(decibels) - 1):
        return float(decibels[top])
    before, peak, after = decibels[top - 1:top + 2]
    bend = before - 2 * peak + after
    return float(peak - (after - before) ** 2 / (8 * bend)) if bend < 0 else float(peak)


# ---------------------------------------------------------------- files
def predict(sizing, data, codes=range(qamodel.CODES), per_decade=PER_DECADE):
    """Figures of every code in CODES at one corner, as lists by figure."""
    model = Model(sizing, data, per_decade=per_decade)
    found = {"gain_db": [], "bw_ghz": [], "peaking_db": [], "noise_nv": []}
    for code in codes:
        entry, _ = model.figures(code)
        for key in found:
            found[key].append(entry[key])
    return found


def predict_file(sizing_path, corner_name, tables_root=None, codes=range(qamodel.CODES)):
    """Figures of every code in CODES at one corner, for the sizing file at SIZING_PATH."""
    sizing = path.load(sizing_path)
    kit = kits.load(sizing.kit)
    root = Path(tables_root) if tables_root is not None else tables.ROOT / "build" / kit.NAME / "tables"
    corner = tables.corner(kit, corner_name)
    return predict(sizing, Corner.from_tables(kit, corner, root), codes)
