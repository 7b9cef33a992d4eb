# ---------------------------------------------------------------------------
# qamodel.py   Quantized-analog slice array: gain, range and distortion
# ---------------------------------------------------------------------------

import numbers

import numpy

from bohqa import conditions
from bohqa.errors import BohqaError

# Ladder code of five bits
CODES = 32

# A curve point within this part of the least input step counts as zero input
ZERO_INPUT = 1e-3

# Window edges of clipped-line slices closer than this part of the least V_R
# are one edge, so that rounding in i·ΔV opens no gap between windows that touch
EDGE_MERGE = 1e-9

# Gain grid of smooth slices: points per least V_R, and its reach past the
# outermost offset in greatest V_R
GRID_DENSITY = 256
GRID_REACH   = 8

# Bisections stop at these parts of the least V_R and of the drive found
EDGE_TOLERANCE  = 1e-12
DRIVE_TOLERANCE = 1e-12

# Greatest input drive tried, in the outermost offset plus the greatest V_R
DRIVE_REACH = 1e6

HARMONICS = conditions.THD_HARMONICS
SAMPLES   = 512


# ---------------------------------------------------------------- shapes
class Shape:
    """A normalised slice transfer s(u), with a peak slope of 1 and a total span of 1."""

    def __init__(self, kind, value, slope, v_r=None, gm_peak=None):
        self.kind = kind
        self.v_r = v_r
        self.gm_peak = gm_peak
        self._value = value
        self._slope = slope

    def value(self, u):
        return self._value(numpy.asarray(u, dtype=float))

    def slope(self, u):
        return self._slope(numpy.asarray(u, dtype=float))

    @classmethod
    def linear(cls):
        """Clipped line, s(u) = clip(u, -1/2, 1/2).

        At |u| = 1/2 exactly the slope is 1/2, the mean of its two sides, so
        that where a window ends at the input the array gain is the mean of
        the gains just left and right of it.
        """
        def slope(u):
            return numpy.where(numpy.abs(u) < 0.5, 1.0, numpy.where(numpy.abs(u) == 0.5, 0.5, 0.0))
        return cls("linear", lambda u: numpy.clip(u, -0.5, 0.5), slope)

    @classmethod
    def tanh(cls):
        """Tailed pair, s(u) = tanh(2u)/2."""
        def slope(u):
            with numpy.errstate(over="ignore"):
                return 1 / numpy.cosh(2 * u) ** 2
        return cls("tanh", lambda u: numpy.tanh(2 * u) / 2, slope)

    @classmethod
    def from_curve(cls, vid, iout, gm):
        """A swept slice, vid in V, iout in A and gm = d iout / d vid in A/V.

        Beyond the sweep the value holds its end, and the slope keeps the
        last measured slope, the small residual gain of the clipped slice, so
        that gains far out still count it.
        """
        vid, iout, gm = _curve(vid, iout, gm)
        zero = int(numpy.argmin(numpy.abs(vid)))
        gm_peak = float(gm.max())
        span = float(iout.max() - iout.min())
        v_r = span / gm_peak
        grid = vid / v_r
        values = (iout - iout[zero]) / span
        slopes = gm / gm_peak
        return cls("curve", lambda u: numpy.interp(u, grid, values), lambda u: numpy.interp(u, grid, slopes),
                   v_r, gm_peak)


def _curve(vid, iout, gm):
    where = "slice curve"
    try:
        columns = [numpy.asarray(column, dtype=float) for column in (vid, iout, gm)]
    except (TypeError, ValueError):
        raise BohqaError(f"{where} holds a value that is not a number") from None
    vid, iout, gm = columns

    if any(column.ndim != 1 for column in columns):
        raise BohqaError(f"{where} is not three 1-D columns of vid, iout and gm")
    if vid.size == 0:
        raise BohqaError(f"{where} is empty")
    if not (vid.size == iout.size == gm.size):
        raise BohqaError(f"{where} has {vid.size} inputs, {iout.size} currents and {gm.size} transconductances")
    if not all(numpy.isfinite(column).all() for column in columns):
        raise BohqaError(f"{where} holds a value that is not finite")

    steps = numpy.diff(vid)
    if (steps <= 0).any():
        raise BohqaError(f"{where}: the input does not rise from point to point")
    zero = int(numpy.argmin(numpy.abs(vid)))
    if zero in (0, vid.size - 1) or abs(vid[zero]) > ZERO_INPUT * steps.min():
        raise BohqaError(f"{where} has no point at zero input with points on both sides")

    if gm.max() <= 0:
        raise BohqaError(f"{where}: the peak transconductance {gm.max():.4g} A/V is not positive")
    if iout.max() == iout.min():
        raise BohqaError(f"{where}: the output current does not move, so the slice has no span")
    return vid, iout, gm


# ---------------------------------------------------------------- array
class Array:
    """N slices with gains A_i and ranges V_R,i, each at its own offset, summed at one output."""

    def __init__(self, gains, ranges, shape):
        gains = _vector(gains, "the slice gains")
        n = _count(len(gains))
        ranges = _vector(ranges, "the slice ranges")
        if len(ranges) != n:
            raise BohqaError(f"{n} slice gains against {len(ranges)} slice ranges")
        shapes = _shapes(shape, n)

        self.n = n
        self.index = numpy.arange(n) - (n - 1) // 2
        for name, values in (("gain A", gains), ("range V_R", ranges)):
            for i, value in zip(self.index, values):
                if not numpy.isfinite(value) or value <= 0:
                    raise BohqaError(f"{slice_name(i)} has {name} = {value}, which is not a positive finite number")

        self.gains = gains
        self.ranges = ranges
        self.shapes = shapes
        self.spans = gains * ranges

        # slices that share a shape
        groups = {}
        for column, each in enumerate(shapes):
            groups.setdefault(id(each), (each, []))[1].append(column)
        self._groups = [(each, numpy.array(columns)) for each, columns in groups.values()]

    # ------------------------------------------------------------ transfer
    def transfer(self, vin, offsets):
        """Array output at inputs vin for one offset vector."""
        vin = _inputs(vin)
        offsets = self._offsets(offsets, rows=False)
        u = (vin[:, None] - offsets) / self.ranges
        return self._evaluate("value", u) @ self.spans

    def incremental(self, vin, offsets):
        """Incremental gain of the array at inputs vin for one offset vector."""
        vin = _inputs(vin)
        offsets = self._offsets(offsets, rows=False)
        u = (vin[:, None] - offsets) / self.ranges
        return self._evaluate("slope", u) @ self.gains

    def gain(self, offsets):
        """Small-signal gain at zero input, a float for one offset vector or an array for (points, N)."""
        offsets = self._offsets(offsets)
        found = self._evaluate("slope", -offsets / self.ranges) @ self.gains
        return float(found) if offsets.ndim == 1 else found

    def gain_at_steps(self, steps):
        return self.gain(ladder_offsets(self.n, steps))

    # ------------------------------------------------------------ range
    def input_range(self, offsets, fraction=0.1):
        """Width of the input interval about zero where the gain is at least fraction times the least A_i.

        The interval ends where the gain first drops below that level on
        either side, because past a gap the staircase is no amplifier. It is
        exact for clipped-line slices and found on a grid with bisected edges
        for the others.
        """
        offsets = self._offsets(offsets)
        if not (isinstance(fraction, numbers.Real) and numpy.isfinite(fraction) and fraction > 0):
            raise BohqaError(f"the gain fraction of an input range must be a positive number, not {fraction}")
        threshold = fraction * self.gains.min()
        measure = self._windows if all(each.kind == "linear" for each in self.shapes) else self._grid

        if offsets.ndim == 1:
            return measure(offsets, threshold)
        return numpy.array([measure(row, threshold) for row in offsets])

    def _windows(self, offsets, threshold):
        half = self.ranges / 2
        edges = numpy.sort(numpy.concatenate([offsets - half, offsets + half]))
        apart = numpy.diff(edges) > EDGE_MERGE * self.ranges.min()
        edges = edges[numpy.concatenate([[True], apart])]

        # segments between edges, where the gain is constant
        passing = self.incremental((edges[:-1] + edges[1:]) / 2, offsets) >= threshold
        touching = numpy.nonzero(passing & (edges[:-1] <= 0) & (edges[1:] >= 0))[0]
        if not len(touching):
            return 0.0
        first, last = touching[0], touching[-1]
        while first > 0 and passing[first - 1]:
            first -= 1
        while last < len(passing) - 1 and passing[last + 1]:
            last += 1
        return float(edges[last + 1] - edges[first])

    def _grid(self, offsets, threshold):
        step = self.ranges.min() / GRID_DENSITY
        reach = numpy.abs(offsets).max() + GRID_REACH * self.ranges.max()
        count = int(numpy.ceil(reach / step))
        grid = numpy.arange(-count, count + 1) * step
        gains = self.incremental(grid, offsets)
        passing = gains >= threshold
        if passing[0] or passing[-1]:
            raise BohqaError(f"the array gain is still {max(gains[0], gains[-1]):.4g} at ±{grid[-1]:.4g} V, not "
                             f"below {threshold:.4g}, so its input range has no end")
        if not passing[count]:
            return 0.0

        # first failing points on each side
        failing = numpy.nonzero(~passing)[0]
        right = failing[failing > count][0]
        left = failing[failing < count][-1]
        high = self._edge(offsets, threshold, grid[right - 1], grid[right])
        low = self._edge(offsets, threshold, grid[left + 1], grid[left])
        return float(high - low)

    def _edge(self, offsets, threshold, inside, outside):
        tolerance = EDGE_TOLERANCE * self.ranges.min()
        while abs(outside - inside) > tolerance:
            middle = (inside + outside) / 2
            if self.incremental([middle], offsets)[0] >= threshold:
                inside = middle
            else:
                outside = middle
        return (inside + outside) / 2

    # ------------------------------------------------------------ distortion
    def input_amplitude(self, offsets, amplitude, samples=SAMPLES):
        """Input sine amplitude that gives a fundamental of the stated output amplitude (peak)."""
        offsets = self._offsets(offsets, rows=False)
        samples = _samples(samples, 1)
        if not (isinstance(amplitude, numbers.Real) and numpy.isfinite(amplitude) and amplitude > 0):
            raise BohqaError(f"the output amplitude must be a positive number, not {amplitude}")
        wave = _wave(samples)

        def fundamental(drive):
            return _harmonics(self.transfer(drive * wave, offsets), 1)[0]

        # bracket by doubling
        reach = DRIVE_REACH * (numpy.abs(offsets).max() + self.ranges.max())
        high = self.ranges.min()
        while fundamental(high) < amplitude:
            if high >= reach:
                raise BohqaError(f"an output amplitude of {amplitude:.4g} V is beyond this array, whose "
                                 f"fundamental reaches at most {fundamental(reach):.4g} V")
            high = min(2 * high, reach)

        # bisect on the fundamental
        low = 0.0
        while high - low > DRIVE_TOLERANCE * high:
            middle = (low + high) / 2
            if fundamental(middle) < amplitude:
                low = middle
            else:
                high = middle
        return high

    def spectrum(self, offsets, amplitude, harmonics=HARMONICS, samples=SAMPLES):
        """Output amplitudes (peak) of harmonics 1 to HARMONICS at the stated output amplitude."""
        offsets = self._offsets(offsets, rows=False)
        if not (isinstance(harmonics, numbers.Integral) and not isinstance(harmonics, bool) and harmonics >= 1):
            raise BohqaError(f"the number of harmonics must be a whole number of at least 1, not {harmonics}")
        samples = _samples(samples, harmonics)
        drive = self.input_amplitude(offsets, amplitude, samples)
        return _harmonics(self.transfer(drive * _wave(samples), offsets), harmonics)

    def thd(self, offsets, amplitude, harmonics=HARMONICS, samples=SAMPLES):
        """Total harmonic distortion, harmonics 2 to HARMONICS over the fundamental, as a ratio."""
        if not (isinstance(harmonics, numbers.Integral) and not isinstance(harmonics, bool) and harmonics >= 2):
            raise BohqaError(f"the THD needs a whole number of harmonics of at least 2, not {harmonics}")
        found = self.spectrum(offsets, amplitude, harmonics, samples)
        return float(numpy.sqrt(numpy.sum(found[1:] ** 2)) / found[0])

    # ------------------------------------------------------------ helpers
    def _offsets(self, offsets, rows=True):
        try:
            offsets = numpy.asarray(offsets, dtype=float)
        except (TypeError, ValueError):
            raise BohqaError("the offsets hold a value that is not a number") from None
        fits = offsets.ndim == 1 or (rows and offsets.ndim == 2)
        if not fits or offsets.shape[-1] != self.n:
            wanted = f"({self.n},) or (points, {self.n})" if rows else f"({self.n},)"
            raise BohqaError(f"offsets of shape {offsets.shape} do not fit an array of {self.n} slices, "
                             f"which takes {wanted}")
        if not numpy.isfinite(offsets).all():
            raise BohqaError("the offsets hold a value that is not finite")
        return offsets

    def _evaluate(self, method, u):
        if len(self._groups) == 1:
            return getattr(self._groups[0][0], method)(u)
        found = numpy.empty_like(u)
        for each, columns in self._groups:
            found[..., columns] = getattr(each, method)(u[..., columns])
        return found


def slice_name(i):
    return f"slice {i:+d}" if i else "slice 0"


def _count(n):
    if not isinstance(n, numbers.Integral) or isinstance(n, bool):
        raise BohqaError(f"the number of slices must be a whole number, not {n!r}")
    if n < 1:
        raise BohqaError(f"an array needs at least one slice, and {n} were given")
    if n % 2 == 0:
        raise BohqaError(f"an array of {n} slices is even, and it needs an odd number so that one slice "
                         f"sits at the centre")
    return int(n)


def _vector(values, name):
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BohqaError(f"{name} hold a value that is not a number") from None
    if values.ndim != 1:
        raise BohqaError(f"{name} must be one sequence, not an array of shape {values.shape}")
    return values


def _shapes(shape, n):
    if isinstance(shape, Shape):
        return (shape,) * n
    try:
        shapes = tuple(shape)
    except TypeError:
        raise BohqaError(f"the slice shape must be a Shape or a sequence of {n} Shapes, "
                         f"not {type(shape).__name__}") from None
    if len(shapes) != n:
        raise BohqaError(f"{len(shapes)} slice shapes for {n} slices")
    for i, each in zip(numpy.arange(n) - (n - 1) // 2, shapes):
        if not isinstance(each, Shape):
            raise BohqaError(f"{slice_name(i)} has a shape of type {type(each).__name__}, not a Shape")
    return shapes


def _inputs(vin):
    try:
        vin = numpy.asarray(vin, dtype=float)
    except (TypeError, ValueError):
        raise BohqaError("the inputs hold a value that is not a number") from None
    if vin.ndim != 1:
        raise BohqaError(f"the inputs must be one sequence, not an array of shape {vin.shape}")
    if not numpy.isfinite(vin).all():
        raise BohqaError("the inputs hold a value that is not finite")
    return vin


def _samples(samples, harmonics):
    if not (isinstance(samples, numbers.Integral) and not isinstance(samples, bool) and samples > 2 * harmonics):
        raise BohqaError(f"{samples} samples cannot resolve {harmonics} harmonics below the Nyquist frequency, "
                         f"which needs a whole number above {2 * harmonics}")
    return int(samples)


def _wave(samples):
    return numpy.sin(2 * numpy.pi * numpy.arange(samples) / samples)


def _harmonics(output, count):
    return numpy.abs(numpy.fft.rfft(output)[1:count + 1]) * 2 / len(output)


# ---------------------------------------------------------------- ladder
def ladder_offsets(n, steps):
    """Offsets i·ΔV, of shape (N,) for one step or (points, N) for a sequence of steps."""
    n = _count(n)
    try:
        steps = numpy.asarray(steps, dtype=float)
    except (TypeError, ValueError):
        raise BohqaError("the ladder steps hold a value that is not a number") from None
    if steps.ndim > 1:
        raise BohqaError(f"the ladder steps must be one value or one sequence, not an array of shape {steps.shape}")
    if not numpy.isfinite(steps).all():
        raise BohqaError("the ladder steps hold a value that is not finite")
    index = numpy.arange(n) - (n - 1) // 2
    return steps[..., None] * index


def code_offsets(code, n, unit_step):
    """Ladder offsets at ΔV = code·unit_step."""
    if not isinstance(code, numbers.Integral) or isinstance(code, bool):
        raise BohqaError(f"the ladder code must be a whole number from 0 to {CODES - 1}, not {code!r}")
    if not 0 <= code < CODES:
        raise BohqaError(f"ladder code {code} is outside 0 to {CODES - 1}")
    if not (isinstance(unit_step, numbers.Real) and numpy.isfinite(unit_step) and unit_step > 0):
        raise BohqaError(f"the unit ladder step must be a positive number, not {unit_step}")
    return ladder_offsets(n, int(code) * float(unit_step))
