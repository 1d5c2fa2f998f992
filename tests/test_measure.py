import math

import numpy
import pytest

from parsa import measure

IDEAL = [128, 64, 32, 16, 8, 4, 2, 1]


def bridged(error_lsb):
    """Bit weights of a split array whose LSB half is scaled so that each rollover step is 1 + error."""
    scale = 1.0 - error_lsb / 15.0
    return IDEAL[:4] + [weight * scale for weight in IDEAL[4:]]


def test_ideal_code_floors_and_clips():
    assert measure.ideal_code(0.5, 1.0) == 128
    assert measure.ideal_code(2.5 / 256, 1.0) == 2
    assert measure.ideal_code(-0.1, 1.0) == 0
    assert measure.ideal_code(1.2, 1.0) == 255
    assert measure.ideal_code(0.25, 0.5) == 128


def test_code_error_is_worst_magnitude():
    inputs = [2.5 / 256, 100.5 / 256, 252.5 / 256]
    assert measure.code_errors(inputs, [2, 102, 251], 1.0) == [0, 2, -1]
    assert measure.code_error(inputs, [2, 102, 251], 1.0) == 2
    assert measure.code_error(inputs, [2, 99, 252], 1.0) == 1


@pytest.mark.parametrize("inputs, codes", [([], []), ([0.1, 0.2], [25]), ([0.1], [256]), ([0.1], [None]), ([0.1], [2.0])])
def test_code_error_refuses_garbled_records(inputs, codes):
    with pytest.raises(measure.MeasurementError):
        measure.code_error(inputs, codes, 1.0)


def test_ideal_weights_give_unit_steps():
    assert measure.rollover_steps(IDEAL) == [1.0] * 15
    assert measure.rollover_error(IDEAL) == 0.0


@pytest.mark.parametrize("error", [0.6, -0.35])
def test_bridge_error_found_with_size_and_sign(error):
    steps = measure.rollover_steps(bridged(error))
    assert all(step == pytest.approx(1.0 + error, abs=1e-12) for step in steps)
    assert measure.rollover_error(bridged(error)) == pytest.approx(error, abs=1e-12)


def test_rollover_error_picks_the_worst_in_either_order():
    low_msb = list(IDEAL)
    low_msb[3] = 16.4
    high_msb = list(IDEAL)
    high_msb[2] = 32.7
    assert measure.rollover_error(low_msb) == pytest.approx(0.4)
    assert measure.rollover_error(high_msb) == pytest.approx(0.7)
    negative_worst = list(IDEAL)
    negative_worst[3], negative_worst[2] = 16.2, 31.9
    assert measure.rollover_error(negative_worst) == pytest.approx(-0.3)
    positive_worst = list(IDEAL)
    positive_worst[3], positive_worst[2] = 15.8, 32.1
    assert measure.rollover_error(positive_worst) == pytest.approx(0.3)


@pytest.mark.parametrize("weights", [IDEAL[:7], IDEAL + [0.5], [128, 64, 32, 16, 8, 4, 2, -1], [128, 64, float("nan"), 16, 8, 4, 2, 1]])
def test_weights_must_be_eight_positive(weights):
    with pytest.raises(measure.MeasurementError):
        measure.rollover_steps(weights)


def test_ideal_transitions_give_zero_dnl():
    assert max(abs(value) for value in measure.dnl_from_transitions([float(code) for code in range(1, 256)])) < 1e-12


def test_dnl_from_transitions_sees_a_wide_code():
    levels = [float(code) for code in range(1, 256)]
    levels = levels[:15] + [level + 0.6 for level in levels[15:]]
    dnl = measure.dnl_from_transitions(levels)
    lsb = (255.6 - 1.0) / 254
    assert dnl[14] == pytest.approx(1.6 / lsb - 1.0, abs=1e-12)
    assert dnl[13] == pytest.approx(1.0 / lsb - 1.0, abs=1e-12)
    assert measure.worst(dnl) == dnl[14] > 0.55


def test_ideal_ramp_gives_zero_dnl():
    codes = [code for code in range(256) for _ in range(16)]
    assert max(abs(value) for value in measure.dnl_from_ramp(codes)) == 0.0


def test_ramp_dnl_sees_a_missing_code():
    codes = [code for code in range(256) for _ in range(16) if code != 100]
    dnl = measure.dnl_from_ramp(codes)
    assert dnl[99] == pytest.approx(-1.0)


def test_truncated_ramp_record_fails():
    codes = [code for code in range(256) for _ in range(16)]
    with pytest.raises(measure.MeasurementError):
        measure.dnl_from_ramp(codes[: len(codes) - 300])


def test_falling_or_garbled_ramp_record_fails():
    codes = [code for code in range(256) for _ in range(16)]
    with pytest.raises(measure.MeasurementError):
        measure.dnl_from_ramp(list(reversed(codes)))
    with pytest.raises(measure.MeasurementError):
        measure.dnl_from_ramp(codes[:100] + ["x"] + codes[100:])


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.4]) == -0.4
    assert measure.worst([-0.4, 0.2]) == -0.4
    assert measure.worst([0.4, -0.2]) == 0.4
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_departures_are_conversion_width_less_weight_width():
    weights = bridged(0.1)
    departures = measure.rollover_departures(weights, {15: 1.3, 47: 0.95})
    assert departures[15] == pytest.approx(0.2, abs=1e-12)
    assert departures[47] == pytest.approx(-0.15, abs=1e-12)


def test_converter_rollover_error_adds_the_largest_departure_in_either_order():
    weights = bridged(-0.1)
    assert measure.converter_rollover_error(weights, {15: 0.6, 47: 1.0}) == pytest.approx(0.1 + 0.3)
    assert measure.converter_rollover_error(weights, {15: 1.0, 47: 0.6}) == pytest.approx(0.1 + 0.3)
    assert measure.converter_rollover_error(weights, {15: 0.95, 47: 0.8}) == pytest.approx(0.1 + 0.1)
    assert measure.converter_rollover_error(IDEAL, {15: 1.0, 47: 1.0}) == 0.0


@pytest.mark.parametrize("widths", [{}, {16: 1.0}, {255: 1.0}, {14: 1.0}, {15: float("nan")}, {15: -1.0}, {"15": 1.0}])
def test_departures_refuse_garbled_widths(widths):
    with pytest.raises(measure.MeasurementError):
        measure.rollover_departures(IDEAL, widths)


def test_msb_departure_is_the_worst_of_the_three_in_any_order():
    assert measure.msb_departure({63: 0.02, 127: -0.3, 191: 0.1, 15: 0.9}) == pytest.approx(0.3)
    assert measure.msb_departure({63: -0.3, 127: 0.02, 191: 0.1}) == pytest.approx(0.3)
    assert measure.msb_departure({63: 0.0, 127: 0.0, 191: 0.25}) == pytest.approx(0.25)


def test_msb_departure_from_widths_sees_a_low_msb_transition():
    # code 127 read 0.3 LSB narrow: its upper transition lies 0.3 LSB below the weights' line
    departures = measure.rollover_departures(IDEAL, {63: 1.0, 127: 0.7, 191: 1.0})
    assert measure.msb_departure(departures) == pytest.approx(0.3)


@pytest.mark.parametrize("departures", [{}, {63: 0.1, 127: 0.1}, {63: 0.1, 127: float("nan"), 191: 0.1}])
def test_msb_departure_refuses_a_missing_or_garbled_code(departures):
    with pytest.raises(measure.MeasurementError):
        measure.msb_departure(departures)


def test_transition_difference_is_the_worst_in_any_order():
    modelled = numpy.arange(1, 256, dtype=float)
    assert measure.transition_difference(modelled, {128: 127.7, 64: 64.1}) == pytest.approx(0.3)
    assert measure.transition_difference(modelled, {64: 64.1, 128: 127.7}) == pytest.approx(0.3)
    assert measure.transition_difference(modelled, {16: 16.0, 15: 15.0}) == 0.0
    shifted = modelled.copy()
    shifted[127] = 128.2
    assert measure.transition_difference(shifted, {128: 128.0, 16: 16.1}) == pytest.approx(0.2)


@pytest.mark.parametrize("read", [{}, {0: 0.0}, {256: 256.0}, {"16": 16.0}, {16: float("nan")}])
def test_transition_difference_refuses_garbled_transitions(read):
    with pytest.raises(measure.MeasurementError):
        measure.transition_difference(numpy.arange(1, 256, dtype=float), read)
    with pytest.raises(measure.MeasurementError):
        measure.transition_difference(numpy.arange(1, 200, dtype=float), {16: 16.0})


def sine(samples=1024, cycles=67, amplitude=100.0, harmonic=0.0, noise=0.0):
    rng = numpy.random.default_rng(2039)
    phase = 2 * math.pi * cycles * numpy.arange(samples) / samples
    record = 128 + amplitude * numpy.sin(phase) + harmonic * numpy.sin(2 * phase + 0.3)
    return list(record + noise * rng.standard_normal(samples))


@pytest.mark.parametrize("noise, expected", [(1.0, 36.99), (2.0, 30.97)])
def test_sndr_of_a_sine_with_known_noise(noise, expected):
    assert measure.sndr(sine(noise=noise), 67) == pytest.approx(expected, abs=0.25)


def test_sndr_of_a_sine_with_known_distortion():
    assert measure.sndr(sine(harmonic=1.0), 67) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr(sine(harmonic=0.5), 67) == pytest.approx(46.02, abs=1e-2)


def test_spectrum_puts_a_full_scale_sine_at_zero_dbfs():
    bins = measure.spectrum(sine(amplitude=128.0, noise=0.01), 67)
    assert bins[67] == pytest.approx(0.0, abs=1e-3)
    assert bins[67] - bins[66] > 60
    assert len(bins) == 513


@pytest.mark.parametrize("record, cycles", [
    (sine()[:1000], 67),
    (sine(), 64),
    (sine(), 600),
    (sine()[:100] + [None] + sine()[101:], 67),
    (sine()[:100] + [float("nan")] + sine()[101:], 67),
    ([128.0] * 1024, 67),
])
def test_sndr_refuses_truncated_or_garbled_records(record, cycles):
    with pytest.raises(measure.MeasurementError):
        measure.sndr(record, cycles)


def test_inl_follows_a_shifted_half():
    levels = [float(code) for code in range(1, 256)]
    levels = levels[:127] + [level + 0.5 for level in levels[127:]]
    inl = measure.inl_from_transitions(levels)
    lsb = 254.5 / 254
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert inl[127] == pytest.approx((128.5 - 1.0) / lsb - 127, abs=1e-9)
    assert inl[126] == pytest.approx((127.0 - 1.0) / lsb - 126, abs=1e-9)
    assert max(inl) == inl[127] > 0.2


@pytest.mark.parametrize("probability, freedom, table", [(0.025, 29, 16.047), (0.975, 29, 45.722),
                                                         (0.025, 39, 23.654), (0.975, 39, 58.120)])
def test_chi_square_quantiles_match_the_table(probability, freedom, table):
    assert measure.chi_square_quantile(probability, freedom) == pytest.approx(table, rel=2e-3)


def test_sigma_interval_of_thirty_samples():
    low, high = measure.sigma_interval(1.0, 30)
    assert low == pytest.approx(0.7964, abs=2e-3)
    assert high == pytest.approx(1.3443, abs=3e-3)
    assert measure.sigma_interval(2.0, 30) == pytest.approx((2 * low, 2 * high))


def test_sigma_interval_narrows_with_more_samples():
    few, many = measure.sigma_interval(1.0, 30), measure.sigma_interval(1.0, 40)
    assert few[0] < many[0] < 1 < many[1] < few[1]


@pytest.mark.parametrize("sigma, samples", [(1.0, 1), (-1.0, 30), (float("nan"), 30), (1.0, 30.0), (1.0, True)])
def test_sigma_interval_refuses_bad_input(sigma, samples):
    with pytest.raises(measure.MeasurementError):
        measure.sigma_interval(sigma, samples)


def with_bm0(weights, extra):
    """Weights with bm0 moved by extra LSB: odd rollover steps rise by it and the others fall by it."""
    weights = list(weights)
    weights[3] += extra
    return weights


@pytest.mark.parametrize("extra, spread", [(0.4, 0.8), (-0.2, 0.4), (0.0, 0.0)])
def test_rollover_spread_is_widest_less_narrowest(extra, spread):
    assert measure.rollover_spread(with_bm0(bridged(0.1), extra)) == pytest.approx(spread, abs=1e-12)


def test_trim_spread_is_the_largest_over_the_codes_in_either_order():
    wide, narrow = with_bm0(IDEAL, 0.05), with_bm0(IDEAL, 0.02)
    assert measure.trim_spread({3: wide, 4: narrow}) == pytest.approx(0.1)
    assert measure.trim_spread({3: narrow, 4: wide}) == pytest.approx(0.1)
    with pytest.raises(measure.MeasurementError):
        measure.trim_spread({})


def linear_trim(first, step, extra=0.0, codes=range(8)):
    return {code: with_bm0(bridged(first + step * code), extra) for code in codes}


@pytest.mark.parametrize("first, step, centre", [(-0.35, 0.1, 3.5), (-0.32, 0.1, 3.2), (0.35, -0.1, 3.5),
                                                 (-0.02, 0.2, 0.1)])
def test_trim_centre_of_a_known_trim(first, step, centre):
    assert measure.trim_centre(linear_trim(first, step)) == pytest.approx(centre, abs=1e-9)


def test_trim_centre_on_a_code_and_between_codes_read_apart():
    assert measure.trim_centre(linear_trim(-0.3, 0.1)) == pytest.approx(3.0, abs=1e-9)
    weights = {2: bridged(-0.02), 4: bridged(0.06)}
    assert measure.trim_centre(weights) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("extra", [0.05, -0.05])
def test_trim_centre_follows_the_worst_step_whichever_is_high(extra):
    # steps of 1 + e +- 0.05: the worst is -0.07 at code 3 and +0.13 at code 4
    weights = {4: with_bm0(bridged(0.08), extra), 3: with_bm0(bridged(-0.02), extra)}
    assert measure.trim_centre(weights) == pytest.approx(3.0 + 0.07 / 0.2, abs=1e-9)


@pytest.mark.parametrize("weights", [
    {4: IDEAL},
    {},
    {code: bridged(0.1 + 0.1 * code) for code in range(8)},
    {0: bridged(-0.1), 1: bridged(0.1), 2: bridged(-0.1)},
    {"3": bridged(-0.1), "4": bridged(0.1)},
    {3: bridged(-0.1), 4: IDEAL[:7]},
])
def test_trim_centre_refuses_what_crosses_nowhere_or_is_garbled(weights):
    with pytest.raises(measure.MeasurementError):
        measure.trim_centre(weights)
