# ---------------------------------------------------------------------------
# largesignal.py   Signal path of N slices over one input period
# ---------------------------------------------------------------------------

import math
import numbers
from collections.abc import Mapping, Sequence

import numpy

from bohqa import qamodel
from bohqa.errors import BohqaError

# Capacitances of one first-stage gate, in farads
COUPLING = ("c_in", "c_gate", "c_gd")

# Charge table of the first-stage gates: points per first-stage V_R, and the
# most points one table holds before its step is doubled
GRID_DENSITY = 1024
GRID_POINTS  = 1 << 17

# Solve of each gate's mean: the last step, taken along each sample's own
# segment of the table, is at most this part of the grid step
MEAN_SETTLE     = 0.1
MEAN_ITERATIONS = 200

# Drive search of the THD: first drive, greatest drive and bisections
DRIVE_START      = 1e-3
DRIVE_LIMIT      = 100.0
DRIVE_BISECTIONS = 60


# ---------------------------------------------------------------- path
class SignalPath:
    """Both stages of N slices in the time domain, each first-stage gate coupled by its charge.

    Every gate node keeps its charge over the period, so the differential gate voltage x of slice i follows
    x·(C_c + C_g + C_gd) + C_gd·f_i(x) = C_c·v_in + q_i, where f_i(x) = gm1·V_R1·s1(x/V_R1)·R_mid,i is the
    first-stage output and its drain moves against the gate. A gate whose slice is clipped has lost its Miller
    load and takes a larger share of the input. The bias resistor holds the mean of x at minus the slice's gate
    offset, which sets q_i. The interstage coupling passes the first-stage output less its mean, scaled by
    ratio_inter, into the recombination stage gm2·V_R2·s2(v/V_R2), whose output less its mean is summed over the
    slices.

    The middle resistance R_mid is one number for every slice or a sequence of N, one per slice in the order of
    qamodel.ladder_offsets. Slices of equal R_mid share one charge table.
    """

    def __init__(self, shape1, shape2, gm1, middle, coupling, ratio_inter, gm2, output, n):
        for name, shape in (("first", shape1), ("recombination", shape2)):
            if not isinstance(shape, qamodel.Shape) or not _positive(shape.v_r):
                raise BohqaError(f"the {name} stage needs a slice shape with a positive V_R, not {shape!r}")
        for name, value in (("gm1", gm1), ("ratio_inter", ratio_inter), ("gm2", gm2),
                            ("the output resistance", output)):
            if not _positive(value):
                raise BohqaError(f"{name} must be a positive finite number, not {value!r}")
        if not isinstance(n, numbers.Integral) or isinstance(n, bool) or n < 1:
            raise BohqaError(f"the number of slices must be a positive whole number, not {n!r}")
        self.shape1, self.shape2 = shape1, shape2
        self.gm1, self.ratio_inter = float(gm1), float(ratio_inter)
        self.gm2, self.output, self.n = float(gm2), float(output), int(n)
        self.middle = _middle(middle, self.n)
        self.c_in, self.c_gate, self.c_gd = _coupling(coupling)
        self.total = self.c_in + self.c_gate + self.c_gd
        self._table = None

        # slices of one middle resistance, each group with its own row of the charge table
        levels, rows = numpy.unique(numpy.broadcast_to(self.middle, (self.n,)), return_inverse=True)
        self._levels, self._rows = levels, rows.reshape(self.n, 1)

    # ------------------------------------------------------------ first stage
    def first(self, x):
        """Differential first-stage output at the differential gate voltage X.

        With a middle resistance per slice, the first axis of X runs over the slices.
        """
        x = numpy.asarray(x, dtype=float)
        return self._first(x, self._along(x))

    def charge(self, x):
        """Charge of the gate node at X, less the part that the input brings."""
        x = numpy.asarray(x, dtype=float)
        return self._charge(x, self._along(x))

    def _first(self, x, middle):
        v_r = self.shape1.v_r
        return self.gm1 * v_r * self.shape1.value(x / v_r) * middle

    def _charge(self, x, middle):
        return x * self.total + self.c_gd * self._first(x, middle)

    def _along(self, x):
        """Middle resistance that broadcasts against X, whose first axis runs over the slices."""
        if isinstance(self.middle, float):
            return self.middle
        if x.ndim == 0 or x.shape[0] != self.n:
            raise BohqaError(f"a path of {self.n} slices, each with its own middle resistance, needs the slices "
                             f"along the first axis, not an array of shape {x.shape}")
        return self.middle.reshape((self.n,) + (1,) * (x.ndim - 1))

    def gates(self, drive, offsets, samples):
        """Differential voltage of every first-stage gate over one period, of shape (N, samples)."""
        return self._gates(_drive(drive), self._offsets(offsets), _samples(samples))

    # ------------------------------------------------------------ both stages
    def wave(self, drive, offsets, samples):
        return self._wave(_drive(drive), self._offsets(offsets), _samples(samples))

    def harmonics(self, drive, offsets, samples, count=qamodel.HARMONICS):
        return self._harmonics(_drive(drive), self._offsets(offsets), _samples(samples), count)

    def thd(self, offsets, amplitude, samples=qamodel.SAMPLES):
        """THD of harmonics 2 to 9 at the drive that gives AMPLITUDE (peak) of fundamental."""
        offsets, samples = self._offsets(offsets), _samples(samples)
        if not _positive(amplitude):
            raise BohqaError(f"the output amplitude must be a positive finite number, not {amplitude!r}")

        low, high = 0.0, DRIVE_START
        while self._harmonics(high, offsets, samples)[0] < amplitude:
            low, high = high, high * 2
            if high > DRIVE_LIMIT:
                raise BohqaError(f"the path cannot reach {amplitude:g} V of output fundamental")
        for _ in range(DRIVE_BISECTIONS):
            trial = (low + high) / 2
            if self._harmonics(trial, offsets, samples)[0] < amplitude:
                low = trial
            else:
                high = trial
        found = self._harmonics(high, offsets, samples)
        return float(numpy.sqrt(numpy.sum(found[1:] ** 2)) / found[0])

    def _wave(self, drive, offsets, samples):
        first = self.first(self._gates(drive, offsets, samples))
        coupled = self.ratio_inter * (first - first.mean(axis=1, keepdims=True))
        v_r = self.shape2.v_r
        second = self.gm2 * v_r * self.shape2.value(coupled / v_r)
        return self.output * (second - second.mean(axis=1, keepdims=True)).sum(axis=0)

    def _harmonics(self, drive, offsets, samples, count=qamodel.HARMONICS):
        spectrum = numpy.abs(numpy.fft.rfft(self._wave(drive, offsets, samples))) * 2 / samples
        return spectrum[1:count + 1]

    # ------------------------------------------------------------ gate solve
    def _gates(self, drive, offsets, samples):
        coupled = self.c_in * drive * numpy.sin(2 * math.pi * numpy.arange(samples) / samples)

        # each slice's charge, bracketed one grid step beyond the input's own swing
        step = self._step(drive, offsets)
        low, charge, high = self._charge(numpy.stack([-offsets - step, -offsets, -offsets + step]), self.middle)
        low, high = low - self.c_in * drive, high + self.c_in * drive
        table = self._charge_table(step, float(low.min()) - self.c_in * drive,
                                   float(high.max()) + self.c_in * drive)

        # Safeguarded Newton on each slice's mean, all slices at once. The last step is taken along each
        # sample's own segment of the table instead of through the table again, which leaves the mean exact
        # and saves one inversion, and it is short enough that hardly a sample leaves its segment.
        settled = MEAN_SETTLE * step
        for _ in range(MEAN_ITERATIONS):
            x, slope = _invert(table, charge[:, None] + coupled[None, :])
            error = x.sum(axis=1) / samples + offsets
            correction = -error * samples / slope.sum(axis=1)
            if (numpy.abs(error) <= settled).all():
                return x + slope * correction[:, None]
            high = numpy.where(error > 0, charge, high)
            low = numpy.where(error < 0, charge, low)
            newton = charge + correction
            charge = numpy.where((newton > low) & (newton < high), newton, (low + high) / 2)
        worst = int(numpy.argmax(numpy.abs(error)))
        raise BohqaError(f"the mean gate voltage of {qamodel.slice_name(worst - (self.n - 1) // 2)} did not "
                         f"settle at its offset in {MEAN_ITERATIONS} steps and is {error[worst]:.3g} V off")

    def _step(self, drive, offsets):
        """Grid step: GRID_DENSITY points per V_R, doubled until the reach of the gates fits GRID_POINTS."""
        step = self.shape1.v_r / GRID_DENSITY
        reach = 2 * numpy.abs(offsets).max() + 4 * self.c_in * drive / self.total + 2 * self.shape1.v_r
        while reach / step > GRID_POINTS:
            step *= 2
        return step

    def _charge_table(self, step, low, high):
        """Gate voltage on the charges k·STEP·(C_c + C_g + C_gd), reaching at least from LOW to HIGH.

        The table holds one row per middle resistance, all rows on the same charges.
        """
        pitch = step * self.total
        table = self._table
        if table is not None and table[0] == pitch and table[1] * pitch <= low and table[2] * pitch >= high:
            return table

        # room for the drives to come, as the drive search doubles the drive
        width = high - low
        low, high = low - width, high + width
        start, stop = math.floor(low / pitch), math.ceil(high / pitch)
        charges = numpy.arange(start, stop + 1) * pitch

        gate = numpy.empty((len(self._levels), len(charges)))
        for row, level in enumerate(self._levels):
            gate[row] = self._level_table(step, pitch, low, high, float(level), charges)

        # The rows are read through one flat index, which is about twice as fast as indexing by row and column.
        # Each row of slopes is padded to the length of a row of gate voltages, so that the index serves both.
        slopes = numpy.zeros_like(gate)
        slopes[:, :-1] = numpy.diff(gate, axis=1) / pitch
        self._table = (pitch, start, stop, gate.ravel(), slopes.ravel(), self._rows * len(charges))
        return self._table

    def _level_table(self, step, pitch, low, high, level, charges):
        """Gate voltage on CHARGES for the slices of middle resistance LEVEL."""

        # Both grids sit on whole steps from zero, so that every table of one step agrees where it is defined
        # and a wave does not depend on the drives that came before it.
        bound = self.c_gd * self.gm1 * self.shape1.v_r * level
        first = math.floor((low - bound) / pitch) - 2
        last = math.ceil((high + bound) / pitch) + 2
        for _ in range(64):
            x = numpy.arange(first, last + 1) * step
            charge = self._charge(x, level)
            short_low, short_high = charge[0] > low - pitch, charge[-1] < high + pitch
            if not (short_low or short_high):
                break
            width = last - first
            first, last = first - width * short_low, last + width * short_high
        else:
            raise BohqaError(f"the gate charge does not reach from {low:.4g} C to {high:.4g} C "
                             f"at R_mid = {level:.4g} ohm")

        rises = numpy.diff(charge)
        if (rises <= 0).any():
            where = x[int(numpy.argmin(rises))]
            raise BohqaError(f"the gate charge of the first stage falls near {where:.4g} V at R_mid = {level:.4g} "
                             f"ohm, where C_gd times gm1·R_mid and the falling slope of the slice outweighs "
                             f"C_c + C_g + C_gd, so the gate voltage does not follow from the input")
        return numpy.interp(charges, charge, x)

    def _offsets(self, offsets):
        try:
            offsets = numpy.asarray(offsets, dtype=float)
        except (TypeError, ValueError):
            raise BohqaError("the offsets hold a value that is not a number") from None
        if offsets.shape != (self.n,):
            raise BohqaError(f"offsets of shape {offsets.shape} do not fit a path of {self.n} slices")
        if not numpy.isfinite(offsets).all():
            raise BohqaError("the offsets hold a value that is not finite")
        return offsets


# ---------------------------------------------------------------- helpers
def _invert(table, charge):
    """Gate voltage at CHARGE, of shape (N, samples), by the table row of each slice, with its slope in V/C."""
    pitch, start, stop, gate, slopes, rows = table
    place = charge / pitch - start
    index = numpy.clip(place.astype(int), 0, stop - start - 1)
    at = index + rows
    slope = slopes.take(at)
    return gate.take(at) + (place - index) * pitch * slope, slope


def _positive(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _middle(middle, n):
    """One middle resistance as a float, or one per slice as a read-only array."""
    if isinstance(middle, numbers.Real) and not isinstance(middle, bool):
        if not _positive(middle):
            raise BohqaError(f"the middle resistance must be a positive finite number, not {middle!r}")
        return float(middle)
    vector = isinstance(middle, numpy.ndarray) and middle.ndim == 1
    if not (vector or isinstance(middle, Sequence) and not isinstance(middle, (str, bytes))):
        raise BohqaError(f"the middle resistance must be one number or a sequence of {n}, one per slice, "
                         f"not {middle!r}")
    if len(middle) != n:
        raise BohqaError(f"{len(middle)} middle resistances do not fit a path of {n} slices")
    for column, value in enumerate(middle):
        if not _positive(value):
            raise BohqaError(f"the middle resistance of {qamodel.slice_name(column - (n - 1) // 2)} must be a "
                             f"positive finite number, not {value!r}")
    values = numpy.array(middle, dtype=float)
    values.flags.writeable = False
    return values


def _drive(drive):
    if not (isinstance(drive, numbers.Real) and not isinstance(drive, bool) and math.isfinite(drive)
            and drive >= 0):
        raise BohqaError(f"the input drive must be a finite number of at least 0 V, not {drive!r}")
    return float(drive)


def _samples(samples):
    if not (isinstance(samples, numbers.Integral) and not isinstance(samples, bool)
            and samples > 2 * qamodel.HARMONICS):
        raise BohqaError(f"{samples!r} samples cannot resolve {qamodel.HARMONICS} harmonics, which needs a whole "
                         f"number above {2 * qamodel.HARMONICS}")
    return int(samples)


def _coupling(coupling):
    if not isinstance(coupling, Mapping):
        raise BohqaError(f"the coupling must map {', '.join(COUPLING)} to farads, not {type(coupling).__name__}")
    if set(coupling) != set(COUPLING):
        named = ", ".join(sorted(map(str, coupling))) or "nothing"
        raise BohqaError(f"the coupling names {named}, where it must name exactly {', '.join(COUPLING)}")
    values = []
    for name in COUPLING:
        value = coupling[name]
        if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)):
            raise BohqaError(f"the coupling capacitance {name} is {value!r}, which is not a finite number")
        if value < 0:
            raise BohqaError(f"the coupling capacitance {name} is {value:g} F, which is negative")
        values.append(float(value))
    if values[0] == 0:
        raise BohqaError("the input coupling capacitance c_in is 0 F, and it must be positive")
    return values
