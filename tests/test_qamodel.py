# ---------------------------------------------------------------------------
# test_qamodel.py   QA slice array against its closed forms
# ---------------------------------------------------------------------------

import numpy
import pytest

from bohqa.errors import BohqaError
from bohqa.qamodel import CODES, Array, Shape, code_offsets, ladder_offsets

# Binary fractions, so that sums of gains are exact
GAIN  = 2.5
V_R   = 0.25
N     = 15
TAPER = 0.8

# ΔV_31 / V_R of the design window
LARGEST_STEP = 0.42

COUNTS   = (1, 3, 15)
FRACTION = 0.1


def uniform(shape, n=N, gain=GAIN, v_r=V_R):
    return Array([gain] * n, [v_r] * n, shape)


def tapered(shape, n=N):
    index = numpy.arange(n) - (n - 1) // 2
    return Array(GAIN * TAPER ** numpy.abs(index), [V_R] * n, shape)


def swapped(array, first, second):
    """The array with the gains of two slices, named by their index i, exchanged."""
    gains = array.gains.copy()
    centre = (array.n - 1) // 2
    gains[[centre + first, centre + second]] = gains[[centre + second, centre + first]]
    return Array(gains, array.ranges, array.shapes)


def tanh_curve(points=241, reach=0.6, scale=0.1, current=50e-6):
    vid = numpy.linspace(-reach, reach, points)
    return vid, current * numpy.tanh(vid / scale), current / scale / numpy.cosh(vid / scale) ** 2


# ---------------------------------------------------------------- shapes
def test_linear_corners_take_the_mean_slope():
    shape = Shape.linear()
    assert shape.slope([-0.5, 0.5]).tolist() == [0.5, 0.5]
    assert shape.slope([-0.6, -0.4999, 0.0, 0.4999, 0.6]).tolist() == [0.0, 1.0, 1.0, 1.0, 0.0]
    assert shape.value([-1.0, 0.25, 1.0]).tolist() == [-0.5, 0.25, 0.5]


def test_tanh_has_unit_peak_slope_and_unit_span():
    shape = Shape.tanh()
    assert shape.slope(0.0) == 1.0
    assert shape.value(50.0) - shape.value(-50.0) == 1.0
    assert shape.slope(1e4) == 0.0


def test_curve_from_a_sampled_tanh_matches_tanh():
    vid, iout, gm = tanh_curve()
    shape = Shape.from_curve(vid, iout, gm)
    u = numpy.linspace(vid[0], vid[-1], 2001) / shape.v_r
    assert shape.v_r == pytest.approx(0.2, rel=1e-4)
    assert shape.gm_peak == pytest.approx(50e-6 / 0.1, rel=1e-12)
    assert numpy.abs(shape.value(u) - Shape.tanh().value(u)).max() < 1e-3
    assert numpy.abs(shape.slope(u) - Shape.tanh().slope(u)).max() < 1e-3


def test_curve_keeps_its_end_slope_beyond_the_sweep():
    vid, iout, gm = tanh_curve()
    shape = Shape.from_curve(vid, iout, gm)
    far = numpy.array([-10.0, 10.0]) / shape.v_r
    assert shape.slope(far).tolist() == [gm[0] / gm.max(), gm[-1] / gm.max()]
    assert shape.value(far).tolist() == pytest.approx([-0.5, 0.5], rel=1e-4)


GARBLED = {
    "empty":            (lambda v, i, g: ([], [], []), "is empty"),
    "unequal":          (lambda v, i, g: (v, i[:-1], g), "241 inputs, 240 currents and 241 transconductances"),
    "two-dimensional":  (lambda v, i, g: (v[None], i[None], g[None]), "not three 1-D columns"),
    "not a number":     (lambda v, i, g: (v, ["a"] * len(i), g), "not a number"),
    "nan current":      (lambda v, i, g: (v, numpy.where(v == v[5], numpy.nan, i), g), "not finite"),
    "infinite gm":      (lambda v, i, g: (v, i, numpy.where(v == v[5], numpy.inf, g)), "not finite"),
    "falling input":    (lambda v, i, g: (v[::-1], i, g), "does not rise"),
    "repeated input":   (lambda v, i, g: (numpy.where(v == v[4], v[3], v), i, g), "does not rise"),
    "no zero":          (lambda v, i, g: (v + (v[1] - v[0]) / 2, i, g), "no point at zero input"),
    "zero at the end":  (lambda v, i, g: (v[120:], i[120:], g[120:]), "no point at zero input"),
    "negative gm":      (lambda v, i, g: (v, i, -g), "peak transconductance .* not positive"),
    "zero gm":          (lambda v, i, g: (v, i, 0 * g), "peak transconductance .* not positive"),
    "flat current":     (lambda v, i, g: (v, 0 * i, g), "does not move"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_curve_fails(case):
    garble, message = GARBLED[case]
    with pytest.raises(BohqaError, match=message):
        Shape.from_curve(*garble(*tanh_curve()))


# ---------------------------------------------------------------- gain
@pytest.mark.parametrize("n", COUNTS)
def test_linear_gain_is_n_a_without_offsets_and_a_at_one_range(n):
    array = uniform(Shape.linear(), n)
    assert array.gain_at_steps(0.0) == n * GAIN
    assert array.gain_at_steps(V_R) == GAIN


def test_linear_gain_holds_for_a_range_that_is_no_binary_fraction():
    array = uniform(Shape.linear(), v_r=0.13, gain=0.37)
    assert array.gain_at_steps([0.0, 0.13]) == pytest.approx([N * 0.37, 0.37], rel=1e-12)


def test_linear_gain_where_windows_end_at_zero_input():
    # at ΔV = V_R/2 the windows of slices ±1 end at zero input, and the
    # transfer rises there by A + A on either side
    array = uniform(Shape.linear())
    offsets = ladder_offsets(N, V_R / 2)
    h = 1e-3 * V_R
    rise = numpy.diff(array.transfer([-h, h], offsets))[0] / (2 * h)
    assert array.gain(offsets) == 2 * GAIN
    assert rise == pytest.approx(2 * GAIN, rel=1e-12)


def test_gain_of_many_offsets_matches_one_at_a_time():
    array = tapered(Shape.tanh())
    steps = numpy.linspace(0, 1.5 * V_R, 7)
    together = array.gain_at_steps(steps)
    assert together.shape == (7,)
    assert together == pytest.approx([array.gain(ladder_offsets(N, step)) for step in steps], rel=1e-14)


@pytest.mark.parametrize("n", (3, 15, 31))
@pytest.mark.parametrize("design", ("uniform", "tapered"))
def test_tanh_gain_falls_with_the_step(n, design):
    array = uniform(Shape.tanh(), n) if design == "uniform" else tapered(Shape.tanh(), n)
    gains = array.gain_at_steps(numpy.linspace(0, 2 * V_R, 401))
    assert (numpy.diff(gains) < 0).all()
    assert gains[0] == pytest.approx(array.gains.sum(), rel=1e-12)


# ---------------------------------------------------------------- swaps
@pytest.mark.parametrize("shape", (Shape.linear(), Shape.tanh()), ids=("linear", "tanh"))
def test_swapping_mirror_slices_changes_only_the_even_part_of_the_transfer(shape):
    gains = GAIN * numpy.array([1.0, 0.3, 0.9, 0.5, 0.7, 0.2, 0.8, 1.0, 0.6, 0.4, 0.95, 0.35, 0.75, 0.45, 0.65])
    array = Array(gains, [V_R] * N, shape)
    steps = numpy.linspace(0, 1.2 * V_R, 61)
    step = LARGEST_STEP * V_R
    offsets = ladder_offsets(N, step)
    vin = numpy.linspace(-3, 3, 601) * N * V_R

    # The swap adds (A_k - A_-k)·V_R·(s((v + kΔV)/V_R) - s((v - kΔV)/V_R)),
    # an even function of v, so the gain and the odd part stay and only the
    # even part of the transfer moves
    for k in range(1, (N - 1) // 2 + 1):
        other = swapped(array, k, -k)
        assert other.gain_at_steps(steps) == pytest.approx(array.gain_at_steps(steps), rel=1e-12)

        before, after = array.transfer(vin, offsets), other.transfer(vin, offsets)
        odd = (after - after[::-1]) / 2
        assert odd == pytest.approx((before - before[::-1]) / 2, rel=1e-12, abs=1e-12)

        change = shape.value((vin + k * step) / V_R) - shape.value((vin - k * step) / V_R)
        expected = (gains[N // 2 + k] - gains[N // 2 - k]) * V_R * change
        assert after - before == pytest.approx(expected, rel=1e-9, abs=1e-12)
        assert numpy.abs(after - before).max() > 0.01


def test_swapping_mirror_slices_keeps_the_odd_harmonics():
    array = Array(GAIN * numpy.linspace(0.4, 1.0, N), [V_R] * N, Shape.tanh())
    other = swapped(array, 3, -3)
    offsets = ladder_offsets(N, LARGEST_STEP * V_R)
    before, after = array.spectrum(offsets, 1.5), other.spectrum(offsets, 1.5)
    assert after[0::2] == pytest.approx(before[0::2], rel=1e-9, abs=1e-12)
    assert abs(after[1] - before[1]) > 1e-3 * before[0]


def test_swapping_with_the_centre_moves_the_gain_at_the_largest_step():
    # linear slices at ΔV = V_R: only the centre slice is live, so the gain
    # falls from A_0 = 2.5 to A_7 = 2.5·0.8^7 = 0.5243, by 1.9757
    array = tapered(Shape.linear())
    other = swapped(array, 0, 7)
    assert array.gain_at_steps(V_R) == GAIN
    assert other.gain_at_steps(V_R) - array.gain_at_steps(V_R) == pytest.approx(-1.9757, abs=1e-4)
    assert other.gain_at_steps(0.0) == pytest.approx(array.gain_at_steps(0.0), rel=1e-12)


def test_swapping_with_the_centre_moves_the_tanh_gain_at_the_largest_step():
    # tanh slices at ΔV_31 = 0.42·V_R: slice +7 sits at u = 2.94 with a slope
    # of sech²(5.88) = 1.2e-5, so the gain falls by (A_0 - A_7)(1 - 1.2e-5)
    array = tapered(Shape.tanh())
    other = swapped(array, 0, 7)
    step = LARGEST_STEP * V_R
    moved = (array.gains[7] - array.gains[14]) * (1 - 1 / numpy.cosh(2 * 7 * LARGEST_STEP) ** 2)
    assert moved == pytest.approx(1.9757, abs=1e-4)
    assert other.gain_at_steps(step) - array.gain_at_steps(step) == pytest.approx(-moved, rel=1e-12)


# ---------------------------------------------------------------- input range
@pytest.mark.parametrize("n", COUNTS)
@pytest.mark.parametrize("share", (0.0, 0.1, 0.25, 0.42, 0.5, 0.75, 1.0))
def test_linear_input_range_is_n_minus_one_steps_plus_v_r(n, share):
    array = uniform(Shape.linear(), n)
    step = share * V_R
    assert array.input_range(ladder_offsets(n, step), FRACTION) == pytest.approx((n - 1) * step + V_R, rel=1e-12)


@pytest.mark.parametrize("share", (0.1, 0.3, 0.7, 1.0))
def test_linear_input_range_holds_for_a_range_that_is_no_binary_fraction(share):
    array = uniform(Shape.linear(), v_r=0.13)
    step = share * 0.13
    assert array.input_range(ladder_offsets(N, step)) == pytest.approx((N - 1) * step + 0.13, rel=1e-12)


PAPER_RANGE_MISS = "listed miss: exact clipped-line slices give (N-1)·ΔV + V_R, one ΔV short of the paper's V_R + N·ΔV"


@pytest.mark.xfail(strict=True, reason=PAPER_RANGE_MISS)
@pytest.mark.parametrize("share", (0.25, 0.5, 1.0))
def test_linear_input_range_as_the_paper_states_it(share):
    array = uniform(Shape.linear())
    step = share * V_R
    assert array.input_range(ladder_offsets(N, step)) == pytest.approx(V_R + N * step, rel=1e-9)


def test_linear_input_range_ends_at_the_first_gap():
    array = uniform(Shape.linear())
    assert array.input_range(ladder_offsets(N, 1.2 * V_R)) == pytest.approx(V_R, rel=1e-12)


@pytest.mark.parametrize("n", COUNTS)
def test_tanh_input_range_without_offsets(n):
    # n·A·sech²(2v/V_R) = FRACTION·A at v = V_R/2·acosh(sqrt(n/FRACTION))
    array = uniform(Shape.tanh(), n)
    expected = V_R * numpy.arccosh(numpy.sqrt(n / FRACTION))
    assert array.input_range(numpy.zeros(n), FRACTION) == pytest.approx(expected, rel=1e-9)


def test_input_range_of_many_offsets_matches_one_at_a_time():
    array = uniform(Shape.tanh())
    offsets = ladder_offsets(N, [0.0, 0.2 * V_R, 0.6 * V_R])
    together = array.input_range(offsets)
    assert together.tolist() == [array.input_range(row) for row in offsets]
    assert (numpy.diff(together) > 0).all()


@pytest.mark.parametrize("shape", (Shape.linear(), Shape.tanh()), ids=("linear", "tanh"))
def test_input_range_picks_the_least_gain_in_either_order(shape):
    gains = GAIN * numpy.linspace(0.3, 1.0, N)
    offsets = ladder_offsets(N, LARGEST_STEP * V_R)
    rising = Array(gains, [V_R] * N, shape).input_range(offsets, 0.5)
    falling = Array(gains[::-1], [V_R] * N, shape).input_range(offsets, 0.5)
    assert rising == pytest.approx(falling, rel=1e-9)


def test_input_range_without_an_end_fails():
    vid, iout, gm = tanh_curve()
    gm = numpy.maximum(gm, 0.2 * gm.max())
    array = uniform(Shape.from_curve(vid, iout, gm))
    with pytest.raises(BohqaError, match="input range has no end"):
        array.input_range(numpy.zeros(N))


# ---------------------------------------------------------------- distortion
@pytest.mark.parametrize("design", ("uniform", "tapered"))
@pytest.mark.parametrize("share", (0.0, 0.2, LARGEST_STEP, 1.0))
def test_symmetric_offsets_give_no_even_harmonics(design, share):
    array = uniform(Shape.tanh()) if design == "uniform" else tapered(Shape.tanh())
    found = array.spectrum(ladder_offsets(N, share * V_R), 1.5)
    assert found[0] == pytest.approx(1.5, rel=1e-9)
    assert found[1] < 1e-9 * found[0]
    assert found[3] < 1e-9 * found[0]
    assert found[2] > 1e-9 * found[0]


def test_asymmetric_offsets_give_a_second_harmonic():
    array = uniform(Shape.tanh())
    offsets = ladder_offsets(N, LARGEST_STEP * V_R)
    offsets[N // 2 + 3] += 0.3 * LARGEST_STEP * V_R
    found = array.spectrum(offsets, 1.5)
    assert found[1] > 1e-9 * found[0]


def test_linear_slices_inside_their_windows_do_not_distort():
    array = uniform(Shape.linear())
    offsets = numpy.zeros(N)
    assert array.input_amplitude(offsets, N * GAIN * V_R / 4) == pytest.approx(V_R / 4, rel=1e-9)
    assert array.thd(offsets, N * GAIN * V_R / 4) < 1e-12


def test_thd_grows_with_the_amplitude_without_offsets():
    array = uniform(Shape.tanh())
    offsets = numpy.zeros(N)
    found = [array.thd(offsets, amplitude) for amplitude in (0.5, 1.0, 2.0, 3.0)]
    assert (numpy.diff(found) > 0).all()


def test_amplitude_beyond_the_array_fails():
    # a square wave of the whole span has a fundamental of 2/π of that span
    array = uniform(Shape.tanh())
    span = N * GAIN * V_R
    with pytest.raises(BohqaError, match="beyond this array"):
        array.thd(numpy.zeros(N), 2 / numpy.pi * span)


@pytest.mark.parametrize("amplitude", (0.0, -1.0, numpy.nan, numpy.inf))
def test_amplitude_that_is_not_positive_fails(amplitude):
    with pytest.raises(BohqaError, match="output amplitude must be a positive number"):
        uniform(Shape.tanh()).thd(numpy.zeros(N), amplitude)


@pytest.mark.parametrize("harmonics, samples, message", [(1, 512, "harmonics of at least 2"),
                                                         (9, 18, "cannot resolve 9 harmonics"),
                                                         (9, 512.0, "cannot resolve 9 harmonics")])
def test_thd_settings_that_do_not_fit_fail(harmonics, samples, message):
    with pytest.raises(BohqaError, match=message):
        uniform(Shape.tanh()).thd(numpy.zeros(N), 1.0, harmonics, samples)


# ---------------------------------------------------------------- ladder
def test_ladder_offsets_of_one_step_and_many():
    assert ladder_offsets(3, 0.5).tolist() == [-0.5, 0.0, 0.5]
    assert ladder_offsets(3, [0.0, 1.0]).tolist() == [[0.0, 0.0, 0.0], [-1.0, 0.0, 1.0]]
    assert ladder_offsets(1, [0.2, 0.4]).shape == (2, 1)


@pytest.mark.parametrize("code", (0, 1, 17, CODES - 1, numpy.int64(5)))
def test_code_offsets_step_with_the_code(code):
    assert code_offsets(code, N, 0.01) == pytest.approx(ladder_offsets(N, code * 0.01), rel=1e-15)


@pytest.mark.parametrize("code, message", [(-1, "outside 0 to 31"), (CODES, "outside 0 to 31"),
                                           (2.0, "whole number"), (2.5, "whole number"),
                                           ("3", "whole number"), (True, "whole number")])
def test_code_out_of_range_fails(code, message):
    with pytest.raises(BohqaError, match=message):
        code_offsets(code, N, 0.01)


@pytest.mark.parametrize("unit_step", (0.0, -0.01, numpy.nan, numpy.inf))
def test_unit_step_that_is_not_positive_fails(unit_step):
    with pytest.raises(BohqaError, match="unit ladder step must be a positive number"):
        code_offsets(3, N, unit_step)


@pytest.mark.parametrize("n, message", [(14, "14 slices is even"), (0, "at least one slice"),
                                        (3.0, "whole number")])
def test_ladder_of_a_wrong_count_fails(n, message):
    with pytest.raises(BohqaError, match=message):
        ladder_offsets(n, 0.1)


@pytest.mark.parametrize("steps", (numpy.nan, [0.1, numpy.inf], [[0.1]]))
def test_ladder_steps_that_do_not_fit_fail(steps):
    with pytest.raises(BohqaError, match="ladder steps"):
        ladder_offsets(N, steps)


# ---------------------------------------------------------------- bad arrays
@pytest.mark.parametrize("n, message", [(14, "14 slices is even"), (2, "2 slices is even"),
                                        (0, "at least one slice")])
def test_array_of_a_wrong_count_fails(n, message):
    with pytest.raises(BohqaError, match=message):
        Array([GAIN] * n, [V_R] * n, Shape.linear())


def test_array_of_unequal_lengths_fails():
    with pytest.raises(BohqaError, match="15 slice gains against 13 slice ranges"):
        Array([GAIN] * N, [V_R] * 13, Shape.linear())
    with pytest.raises(BohqaError, match="3 slice shapes for 15 slices"):
        Array([GAIN] * N, [V_R] * N, [Shape.linear()] * 3)


def test_array_of_something_that_is_no_shape_fails():
    with pytest.raises(BohqaError, match="slice -6 has a shape of type str"):
        Array([GAIN] * N, [V_R] * N, [Shape.linear(), "tanh"] + [Shape.linear()] * 13)
    with pytest.raises(BohqaError, match="must be a Shape"):
        Array([GAIN] * N, [V_R] * N, 1.0)


@pytest.mark.parametrize("value", (-1.0, 0.0, numpy.nan, numpy.inf, -numpy.inf))
@pytest.mark.parametrize("name", ("gain A", "range V_R"))
@pytest.mark.parametrize("position, label", [(0, "slice -7"), (7, "slice 0"), (10, "slice \\+3")])
def test_array_with_a_bad_slice_value_fails(value, name, position, label):
    gains, ranges = [GAIN] * N, [V_R] * N
    (gains if name == "gain A" else ranges)[position] = value
    with pytest.raises(BohqaError, match=f"{label} has {name} = .* not a positive finite number"):
        Array(gains, ranges, Shape.linear())


@pytest.mark.parametrize("offsets", (numpy.zeros(14), numpy.zeros(16), numpy.zeros((4, 13)), numpy.zeros((2, 3, 15))))
def test_offsets_of_the_wrong_shape_fail(offsets):
    array = uniform(Shape.linear())
    with pytest.raises(BohqaError, match="do not fit an array of 15 slices"):
        array.gain(offsets)
    with pytest.raises(BohqaError, match="do not fit an array of 15 slices"):
        array.input_range(offsets)
    with pytest.raises(BohqaError, match="do not fit an array of 15 slices"):
        array.transfer([0.0], offsets)


def test_transfer_takes_one_offset_vector_only():
    with pytest.raises(BohqaError, match=r"which takes \(15,\)"):
        uniform(Shape.linear()).transfer([0.0], numpy.zeros((2, N)))


def test_offsets_that_are_not_finite_fail():
    offsets = numpy.zeros(N)
    offsets[3] = numpy.nan
    with pytest.raises(BohqaError, match="offsets hold a value that is not finite"):
        uniform(Shape.linear()).gain(offsets)


@pytest.mark.parametrize("fraction", (0.0, -0.1, numpy.nan))
def test_range_fraction_that_is_not_positive_fails(fraction):
    with pytest.raises(BohqaError, match="gain fraction .* positive number"):
        uniform(Shape.linear()).input_range(numpy.zeros(N), fraction)


# ---------------------------------------------------------------- mixed shapes
def test_mixed_shapes_sum_slice_by_slice():
    shapes = [Shape.tanh() if i % 2 else Shape.linear() for i in range(N)]
    array = Array([GAIN] * N, [V_R] * N, shapes)
    offsets = ladder_offsets(N, 0.3 * V_R)
    u = -offsets / V_R
    expected = sum(GAIN * shape.slope(u[k]) for k, shape in enumerate(shapes))
    assert array.gain(offsets) == pytest.approx(expected, rel=1e-12)
