# ---------------------------------------------------------------------------
# test_largesignal.py   Charge-coupled signal path against its closed forms
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from bohqa import largesignal, qamodel
from bohqa.errors import BohqaError
from bohqa.largesignal import SignalPath
from bohqa.qamodel import Shape, ladder_offsets

N         = 15
AMPLITUDE = 0.2
SAMPLES   = 64

# Path of the tests, first-stage gain gm1·R_mid = 4
GM1         = 5e-3
MIDDLE      = 800.0
RATIO_INTER = 0.6
GM2         = 2e-3
OUTPUT      = 300.0

C_IN   = 200e-15
C_GATE = 60e-15
C_GD   = 20e-15


def tanh_curve(points=241, reach=0.6, scale=0.1, current=50e-6):
    vid = numpy.linspace(-reach, reach, points)
    return vid, current * numpy.tanh(vid / scale), current / scale / numpy.cosh(vid / scale) ** 2


FIRST  = Shape.from_curve(*tanh_curve())
SECOND = Shape.from_curve(*tanh_curve(points=361, reach=0.9, scale=0.15))
V_R    = FIRST.v_r


def coupling(c_in=C_IN, c_gate=C_GATE, c_gd=C_GD):
    return {"c_in": c_in, "c_gate": c_gate, "c_gd": c_gd}


def path(c_gd=C_GD, shape1=FIRST, shape2=SECOND, gm1=GM1, middle=MIDDLE, n=N, **capacitances):
    return SignalPath(shape1, shape2, gm1, middle, coupling(c_gd=c_gd, **capacitances), RATIO_INTER, GM2, OUTPUT, n)


def code_offsets(code, n=N):
    """Gate offsets of a ladder whose code 31 spreads the slices by V_R/2."""
    return ladder_offsets(n, code / (qamodel.CODES - 1) * V_R / 2)


# ---------------------------------------------------------------- fixed ratio
class FixedRatio:
    """The path with every gate at one coupling ratio and offsets referred to the input."""

    def __init__(self, shape2, ratio_in):
        self.shape2, self.ratio_in = shape2, ratio_in

    def wave(self, drive, offsets, samples):
        phase = 2 * math.pi * numpy.arange(samples) / samples
        vin = drive * numpy.sin(phase)
        gate = self.ratio_in * (vin[None, :] - numpy.asarray(offsets)[:, None])
        first = GM1 * FIRST.v_r * FIRST.value(gate / FIRST.v_r) * MIDDLE
        coupled = RATIO_INTER * (first - first.mean(axis=1, keepdims=True))
        second = GM2 * self.shape2.v_r * self.shape2.value(coupled / self.shape2.v_r)
        return OUTPUT * (second - second.mean(axis=1, keepdims=True)).sum(axis=0)

    def harmonics(self, drive, offsets, samples, count=qamodel.HARMONICS):
        spectrum = numpy.abs(numpy.fft.rfft(self.wave(drive, offsets, samples))) * 2 / samples
        return spectrum[1:count + 1]

    def thd(self, offsets, amplitude, samples=qamodel.SAMPLES):
        low, high = 0.0, 1e-3
        while self.harmonics(high, offsets, samples)[0] < amplitude:
            low, high = high, high * 2
            if high > 100:
                raise AssertionError(f"the fixed-ratio path cannot reach {amplitude:g} V")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.harmonics(middle, offsets, samples)[0] < amplitude else (low, middle)
        found = self.harmonics(high, offsets, samples)
        return float(numpy.sqrt(numpy.sum(found[1:] ** 2)) / found[0])


def miller_ratio(c_gd, offset, middle=MIDDLE, shape=FIRST):
    slope = shape.slope(-offset / V_R)
    return C_IN / (C_IN + C_GATE + c_gd * (1 + GM1 * middle * slope))


# ---------------------------------------------------------------- gates
@pytest.mark.parametrize("code", [0, 16, 31])
@pytest.mark.parametrize("drive", [0.05, 1.0])
def test_without_gate_drain_capacitance_the_wave_is_the_fixed_ratio_one(code, drive):
    ratio_in = C_IN / (C_IN + C_GATE)
    offsets = code_offsets(code)
    found = path(c_gd=0.0).wave(drive, offsets, qamodel.SAMPLES)
    reference = FixedRatio(SECOND, ratio_in).wave(drive, offsets / ratio_in, qamodel.SAMPLES)
    assert numpy.abs(found - reference).max() <= 1e-9 * numpy.abs(reference).max()


def test_small_drive_share_is_the_miller_ratio_at_the_offset():
    offsets = ladder_offsets(N, 0.3 * V_R)
    centre, clipped = N // 2, N // 2 + 4
    drive = 1e-4
    gates = path().gates(drive, offsets, qamodel.SAMPLES)
    share = numpy.abs(numpy.fft.rfft(gates, axis=1))[:, 1] * 2 / qamodel.SAMPLES / drive

    assert FIRST.slope(-offsets[clipped] / V_R) < 0.05
    for index in (centre, clipped):
        assert share[index] == pytest.approx(miller_ratio(C_GD, offsets[index]), rel=5e-3)
    assert share[clipped] > share[centre] * 1.2


@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("drive", [1e-4, 0.3, 2.0])
def test_each_gate_keeps_its_charge_and_its_mean_at_its_offset(code, drive):
    signal = path()
    offsets = code_offsets(code)
    gates = signal.gates(drive, offsets, qamodel.SAMPLES)
    vin = drive * numpy.sin(2 * math.pi * numpy.arange(qamodel.SAMPLES) / qamodel.SAMPLES)

    assert numpy.abs(gates.mean(axis=1) + offsets).max() <= 1e-6 * V_R
    charge = signal.charge(gates) - C_IN * vin[None, :]
    spread = charge.max(axis=1) - charge.min(axis=1)
    assert spread.max() <= 1e-5 * signal.total * V_R


def test_wave_does_not_depend_on_the_drives_before():
    offsets = code_offsets(31)
    alone = path().wave(0.1, offsets, SAMPLES)
    signal = path()
    signal.wave(3.0, offsets, SAMPLES)
    after = signal.wave(0.1, offsets, SAMPLES)
    assert numpy.abs(after - alone).max() <= 1e-12 * numpy.abs(alone).max()


# ---------------------------------------------------------------- distortion
def test_thd_falls_toward_the_fixed_ratio_figure_as_c_gd_goes_to_zero():
    offsets = code_offsets(31)
    ratio_in = C_IN / (C_IN + C_GATE)
    fixed = FixedRatio(SECOND, ratio_in).thd(offsets / ratio_in, AMPLITUDE)
    apart = [abs(path(c_gd=c_gd).thd(offsets, AMPLITUDE) - fixed) for c_gd in (C_GD, C_GD / 10, C_GD / 100)]

    assert apart[0] > 0.05 * fixed
    assert apart[1] < apart[0] / 5
    assert apart[2] < apart[1] / 5
    assert path(c_gd=0.0).thd(offsets, AMPLITUDE) == pytest.approx(fixed, rel=1e-9)


def test_miller_term_lowers_the_code_0_thd():
    """With the recombination stage nearly linear, the first stage sets the THD at code 0. At the crest of the
    swing every slice compresses and its Miller load falls, so its gates take a larger share of the input,
    which partly undoes the compression. The fixed-ratio path at the code-0 Miller ratio has the same gain
    at small signal and must show at least a quarter more THD."""
    linear = Shape.from_curve(*tanh_curve(points=361, reach=3.0, scale=0.5))
    c_gd = 40e-15
    offsets = code_offsets(0)
    ratio_in = miller_ratio(c_gd, 0.0)

    found = path(c_gd=c_gd, shape2=linear).thd(offsets, AMPLITUDE)
    fixed = FixedRatio(linear, ratio_in).thd(offsets / ratio_in, AMPLITUDE)
    assert found < fixed / 1.25


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("name", ["c_gate", "c_gd"])
def test_negative_capacitance_fails_and_zero_passes(name):
    with pytest.raises(BohqaError, match=f"{name} is -1e-18 F, which is negative"):
        path(**{name: -1e-18})
    path(**{name: 0.0}).gates(0.1, code_offsets(31), SAMPLES)


def test_input_coupling_of_zero_fails_and_a_tiny_one_passes():
    with pytest.raises(BohqaError, match="c_in is 0 F, and it must be positive"):
        path(c_in=0.0)
    gates = path(c_in=1e-21).gates(0.1, code_offsets(31), SAMPLES)
    assert numpy.isfinite(gates).all()


@pytest.mark.parametrize("name", largesignal.COUPLING)
@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "2e-13", None, True])
def test_capacitance_that_is_no_finite_number_fails(name, value):
    with pytest.raises(BohqaError, match=f"{name} is .*, which is not a finite number"):
        path(**{name: value})


@pytest.mark.parametrize("given", [{"c_in": C_IN, "c_gate": C_GATE},
                                   {"c_in": C_IN, "c_gate": C_GATE, "c_gd": C_GD, "c_db": 1e-15},
                                   {}])
def test_coupling_that_does_not_name_exactly_its_capacitances_fails(given):
    with pytest.raises(BohqaError, match="must name exactly c_in, c_gate, c_gd"):
        SignalPath(FIRST, SECOND, GM1, MIDDLE, given, RATIO_INTER, GM2, OUTPUT, N)


def test_coupling_that_is_no_mapping_fails():
    with pytest.raises(BohqaError, match="must map c_in, c_gate, c_gd to farads, not float"):
        SignalPath(FIRST, SECOND, GM1, MIDDLE, 0.7, RATIO_INTER, GM2, OUTPUT, N)


def test_shape_without_a_range_fails():
    with pytest.raises(BohqaError, match="first stage needs a slice shape with a positive V_R"):
        path(shape1=Shape.tanh())


@pytest.mark.parametrize("count", [N - 1, N + 1])
def test_offsets_of_a_wrong_count_fail_and_the_right_count_passes(count):
    signal = path()
    for call in (lambda offsets: signal.gates(0.1, offsets, SAMPLES),
                 lambda offsets: signal.thd(offsets, AMPLITUDE, SAMPLES)):
        with pytest.raises(BohqaError, match=f"offsets of shape \\({count},\\) do not fit a path of {N} slices"):
            call(numpy.zeros(count))
    assert signal.thd(numpy.zeros(N), AMPLITUDE, SAMPLES) > 0


@pytest.mark.parametrize("offsets, message", [
    ([0.0] * (N - 1) + [float("nan")], "not finite"),
    ([0.0] * (N - 1) + ["a"],          "not a number"),
    (numpy.zeros((1, N)),              "do not fit"),
])
def test_garbled_offsets_fail(offsets, message):
    with pytest.raises(BohqaError, match=message):
        path().wave(0.1, offsets, SAMPLES)


@pytest.mark.parametrize("amplitude", [0.0, -0.2, float("nan"), float("inf")])
def test_amplitude_that_is_not_positive_and_finite_fails(amplitude):
    with pytest.raises(BohqaError, match="output amplitude must be a positive finite number"):
        path().thd(code_offsets(0), amplitude, SAMPLES)


@pytest.mark.parametrize("samples", [2 * qamodel.HARMONICS, 64.0, True])
def test_samples_that_cannot_resolve_the_harmonics_fail(samples):
    with pytest.raises(BohqaError, match="samples cannot resolve"):
        path().thd(code_offsets(0), AMPLITUDE, samples)


def test_amplitude_just_beyond_the_greatest_drive_fails_and_just_inside_passes():
    signal = path()
    offsets = code_offsets(31)
    last = largesignal.DRIVE_START * 2 ** math.floor(math.log2(largesignal.DRIVE_LIMIT / largesignal.DRIVE_START))
    reach = signal.harmonics(last, offsets, SAMPLES)[0]
    with pytest.raises(BohqaError, match="cannot reach"):
        signal.thd(offsets, reach * (1 + 1e-6), SAMPLES)
    assert signal.thd(offsets, reach * (1 - 1e-6), SAMPLES) > 0


def falling_shape():
    """A slice that rises to its peak at ±0.1 V and falls back at a tenth of its peak slope out to ±0.6 V."""
    current = 50e-6
    vid = numpy.linspace(-0.6, 0.6, 241)
    iout = numpy.where(numpy.abs(vid) <= 0.1, current * vid / 0.1,
                       numpy.sign(vid) * current * (1 - (numpy.abs(vid) - 0.1)))
    return Shape.from_curve(vid, iout, numpy.gradient(iout, vid))


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_gate_charge_that_falls_fails_and_one_that_still_rises_passes(share, fails):
    """Gain gm1·R_mid = 20 at a falling slope of a tenth gives a gate charge slope of C_c + C_g - C_gd."""
    signal = path(c_gd=share * (C_IN + C_GATE), shape1=falling_shape(), gm1=20e-3, middle=1000.0, n=3)
    offsets = ladder_offsets(3, 0.3)
    if fails:
        with pytest.raises(BohqaError, match="gate charge of the first stage falls"):
            signal.gates(0.01, offsets, SAMPLES)
    else:
        assert numpy.isfinite(signal.gates(0.01, offsets, SAMPLES)).all()


# ---------------------------------------------------------------- middle resistance per slice
# Curves fine enough that the chords of their values hold the slope column to about 1e-5 near the centre
FINE_FIRST  = Shape.from_curve(*tanh_curve(points=4801))
FINE_SECOND = Shape.from_curve(*tanh_curve(points=7201, reach=0.9, scale=0.15))

HALF  = N // 2
TAPER = MIDDLE * (1 - 0.3 * numpy.abs(numpy.arange(N) - HALF) / HALF)
RAMP  = MIDDLE * numpy.linspace(0.8, 1.2, N)


def hand_gain(middles, offsets):
    """Small-signal gain as the sum of every slice's own Miller ratio, first-stage gain and second stage."""
    slopes = FINE_FIRST.slope(-offsets / V_R)
    ratios = miller_ratio(C_GD, offsets, middles, FINE_FIRST)
    return float(numpy.sum(ratios * GM1 * slopes * middles) * RATIO_INTER * GM2 * FINE_SECOND.slope(0.0) * OUTPUT)


@pytest.mark.parametrize("form", [list, tuple, numpy.array])
@pytest.mark.parametrize("code", [0, 31])
def test_equal_middle_resistances_give_exactly_the_scalar_path(form, code):
    offsets = code_offsets(code)
    single, each = path(), path(middle=form([MIDDLE] * N))
    assert each.thd(offsets, AMPLITUDE) == single.thd(offsets, AMPLITUDE)
    assert numpy.array_equal(each.wave(0.7, offsets, SAMPLES), single.wave(0.7, offsets, SAMPLES))


@pytest.mark.parametrize("code", [0, 8, 16, 31])
def test_small_drive_gain_of_a_tapered_path_is_the_sum_of_its_slices(code):
    offsets = code_offsets(code)
    drive = 1e-3
    gain, mean = (path(shape1=FINE_FIRST, shape2=FINE_SECOND, middle=middle).harmonics(drive, offsets, SAMPLES)[0]
                  / drive for middle in (TAPER, TAPER.mean()))
    hand = hand_gain(TAPER, offsets)

    assert gain == pytest.approx(hand, rel=1e-3)
    assert abs(mean / hand - 1) > 1e-3


@pytest.mark.parametrize("middles", [RAMP, RAMP[::-1]], ids=["rising", "falling"])
def test_each_gate_takes_the_miller_ratio_of_its_own_middle_resistance(middles):
    offsets = code_offsets(8)
    drive = 1e-3
    gates = path(shape1=FINE_FIRST, middle=middles).gates(drive, offsets, SAMPLES)
    share = numpy.abs(numpy.fft.rfft(gates, axis=1))[:, 1] * 2 / SAMPLES / drive
    expected = miller_ratio(C_GD, offsets, middles, FINE_FIRST)

    assert share == pytest.approx(expected, rel=1e-3)
    mirror = numpy.abs(expected / expected[::-1] - 1)
    assert (numpy.delete(mirror, HALF) > 1e-2).all()


@pytest.mark.parametrize("code", [0, 16, 31])
def test_reversed_middle_resistances_mirror_the_wave(code):
    """With odd slice curves and offsets o_-i = -o_i, the reversed path gives y'(t) = -y(t + T/2), so both
    orders share every harmonic's magnitude and the THD."""
    offsets = code_offsets(code)
    rising, falling = path(middle=RAMP), path(middle=RAMP[::-1])
    forward = rising.wave(0.8, offsets, qamodel.SAMPLES)
    backward = falling.wave(0.8, offsets, qamodel.SAMPLES)

    mirrored = -numpy.roll(forward, -qamodel.SAMPLES // 2)
    assert numpy.abs(backward - mirrored).max() <= 1e-9 * numpy.abs(forward).max()
    assert falling.thd(offsets, AMPLITUDE) == pytest.approx(rising.thd(offsets, AMPLITUDE), rel=1e-9)
    assert rising.thd(offsets, AMPLITUDE) != pytest.approx(path().thd(offsets, AMPLITUDE), rel=1e-3)


@pytest.mark.parametrize("count", [N - 1, N + 1])
def test_middle_resistances_of_a_wrong_count_fail_and_the_right_count_passes(count):
    with pytest.raises(BohqaError, match=f"{count} middle resistances do not fit a path of {N} slices"):
        path(middle=[MIDDLE] * count)
    assert path(middle=[MIDDLE] * N).thd(code_offsets(0), AMPLITUDE, SAMPLES) > 0


@pytest.mark.parametrize("value", [0.0, -1.0, -0.0, float("nan"), float("inf"), "800", None, True])
def test_middle_resistance_that_is_not_positive_and_finite_fails(value):
    with pytest.raises(BohqaError, match=f"middle resistance of slice \\+{HALF} must be a positive finite"):
        path(middle=[MIDDLE] * (N - 1) + [value])


def test_middle_resistance_just_above_zero_passes():
    signal = path(middle=[MIDDLE] * (N - 1) + [5e-324])
    assert numpy.isfinite(signal.gates(0.1, code_offsets(31), SAMPLES)).all()


@pytest.mark.parametrize("middle", ["800", {str(i): MIDDLE for i in range(N)}, {MIDDLE}, numpy.full((N, 1), MIDDLE),
                                    numpy.array(MIDDLE)], ids=["text", "mapping", "set", "column", "zero-d"])
def test_middle_resistance_that_is_no_sequence_fails(middle):
    with pytest.raises(BohqaError, match=f"one number or a sequence of {N}, one per slice"):
        path(middle=middle)


@pytest.mark.parametrize("shape", [(N + 1,), (), (SAMPLES, N)])
def test_first_stage_of_a_path_with_one_middle_resistance_per_slice_needs_the_slices_first(shape):
    signal = path(middle=TAPER)
    for call in (signal.first, signal.charge):
        with pytest.raises(BohqaError, match="needs the slices along the first axis"):
            call(numpy.zeros(shape))
    expected = GM1 * V_R * FIRST.value(0.05 / V_R) * TAPER[:, None]
    assert numpy.array_equal(signal.first(numpy.full((N, 3), 0.05)), numpy.broadcast_to(expected, (N, 3)))


@pytest.mark.parametrize("middles", [[1000.0, 500.0, 500.0], [500.0, 500.0, 1000.0]], ids=["first", "last"])
@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_gate_charge_that_falls_in_one_slice_fails(middles, share, fails):
    """Only the slice of 1000 ohm reaches gm1·R_mid = 20, where the charge slope is C_c + C_g - C_gd."""
    offsets = ladder_offsets(3, 0.3)
    signal = path(c_gd=share * (C_IN + C_GATE), shape1=falling_shape(), gm1=20e-3, middle=middles, n=3)
    if fails:
        with pytest.raises(BohqaError, match="gate charge of the first stage falls near .* at R_mid = 1000 ohm"):
            signal.gates(0.01, offsets, SAMPLES)
    else:
        assert numpy.isfinite(signal.gates(0.01, offsets, SAMPLES)).all()
    halved = path(c_gd=share * (C_IN + C_GATE), shape1=falling_shape(), gm1=20e-3, middle=[500.0] * 3, n=3)
    assert numpy.isfinite(halved.gates(0.01, offsets, SAMPLES)).all()
