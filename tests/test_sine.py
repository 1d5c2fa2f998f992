import math
import re

import numpy
import pytest

from parsa import measure, sine

# a long coherent record, as the model's spectrum uses
LONG_SAMPLES = 4096
LONG_CYCLES = 2039
RATE = 1e6


def long_record(function):
    times = [index / RATE for index in range(LONG_SAMPLES)]
    omega = 2 * math.pi * LONG_CYCLES * RATE / LONG_SAMPLES
    return times, [function(omega * time) for time in times], LONG_CYCLES * RATE / LONG_SAMPLES


def ideal_codes(bits, amplitude):
    half = (1 << bits) / 2
    return long_record(lambda angle: math.floor(half + amplitude * math.sin(angle + 0.3)))


@pytest.mark.parametrize("bits", [6, 8])
def test_ideal_quantiser_gives_the_textbook_sinad(bits):
    amplitude = (1 << bits) / 2 - 0.51
    times, codes, frequency = ideal_codes(bits, amplitude)
    fit = measure.sine_fit(times, codes, frequency)
    expected = 6.02 * bits + 1.76 + 20 * math.log10(amplitude / ((1 << bits) / 2))
    assert fit.sinad_db == pytest.approx(expected, abs=0.3)
    assert fit.rms == pytest.approx(1 / math.sqrt(12), rel=0.03)
    assert 0.47 < abs(fit.worst) < 0.52
    assert fit.amplitude == pytest.approx(amplitude, abs=0.02)
    assert fit.offset == pytest.approx((1 << bits) / 2 - 0.5, abs=0.02)


def test_second_harmonic_found_with_its_size():
    times, values, frequency = long_record(lambda angle: 128 + 100 * math.sin(angle) + 0.6 * math.cos(2 * angle + 0.2))
    fit = measure.sine_fit(times, values, frequency)
    assert abs(fit.worst) == pytest.approx(0.6, rel=1e-3)
    assert fit.rms == pytest.approx(0.6 / math.sqrt(2), rel=1e-3)
    assert fit.sinad_db == pytest.approx(20 * math.log10(100 / 0.6), abs=0.01)
    assert fit.amplitude == pytest.approx(100, rel=1e-6)


def test_delay_that_grows_with_the_input_found_with_its_size_and_sign():
    # the sample is taken later the higher the input, as a path whose resistance rises with vin
    amplitude, centre = 120.0, 128.0
    omega = 2 * math.pi * LONG_CYCLES * RATE / LONG_SAMPLES
    residue = 0.5
    growth = 2 * residue / (amplitude ** 2 * omega)
    times, values, frequency = long_record(
        lambda angle: centre + amplitude * math.sin(angle - omega * growth * amplitude * math.sin(angle)))
    fit = measure.sine_fit(times, values, frequency)
    assert abs(fit.worst) == pytest.approx(residue, rel=0.03)

    # on the rising slope above mid-scale the late sample reads low, and on the falling slope high
    angles = [(omega * time) % (2 * math.pi) for time in times]
    rising = min(range(len(angles)), key=lambda index: abs(angles[index] - math.pi / 4))
    falling = min(range(len(angles)), key=lambda index: abs(angles[index] - 3 * math.pi / 4))
    assert fit.residues[rising] == pytest.approx(-residue, rel=0.05)
    assert fit.residues[falling] == pytest.approx(residue, rel=0.05)


def stimulus_codes(record=0):
    vref = 1.0
    return sine.instants(), [math.floor(sine.voltage(time, vref, record) * 256 / vref) for time in sine.instants()]


def stimulus_records():
    return [stimulus_codes(record) for record in range(sine.RECORDS)]


def hat(first, second):
    """Element of the hat matrix of a coherent three-parameter fit over the stimulus' instants."""
    angle = 2 * math.pi * sine.FREQUENCY * (sine.instants()[first] - sine.instants()[second])
    return (1 + 2 * math.cos(angle)) / sine.SAMPLES


@pytest.mark.parametrize("errors", [{3: 2, 10: -1}, {3: 1, 10: -2}])
def test_worst_residue_keeps_its_sign_in_either_order(errors):
    instants = sine.instants()
    values = [sine.voltage(time, 1.0) * 256 for time in instants]
    for index, error in errors.items():
        values[index] += error
    fit = measure.sine_fit(instants, values, sine.FREQUENCY)
    expected = {index: sum(error * ((index == other) - hat(index, other)) for other, error in errors.items())
                for index in errors}
    for index in errors:
        assert fit.residues[index] == pytest.approx(expected[index], abs=1e-9)
    largest = max(expected.values(), key=abs)
    assert fit.worst == pytest.approx(largest, abs=1e-9)
    assert (fit.worst > 0) == (errors[3] > 0 and errors[3] > -errors[10])


def test_stimulus_records_of_an_ideal_quantiser():
    fit = sine.fit(stimulus_records())
    assert len(fit.residues) == sine.RECORDS * sine.SAMPLES == 32
    assert abs(fit.worst) < 0.5
    assert fit.amplitude == pytest.approx(sine.AMPLITUDE * 256, abs=0.2)
    assert fit.sinad_db == pytest.approx(6.02 * 8 + 1.76 + 20 * math.log10(sine.AMPLITUDE / 0.5), abs=1.5)


def test_stimulus_is_seven_cycles_in_sixteen_conversions_on_thirty_two_levels():
    assert sine.FREQUENCY == 437.5e3
    assert math.gcd(sine.CYCLES, sine.SAMPLES) == 1
    levels = [sine.voltage(time, 1.0, record) for record in range(sine.RECORDS) for time in sine.instants()]
    assert len({round(level * 256, 3) for level in levels}) == 32
    assert min(levels) > 0 and max(levels) < 1.0
    assert all(abs(level * 256 - round(level * 256)) > 0.05 for level in levels if abs(level - 0.5) < 0.01)


def test_second_record_leads_by_half_a_phase_step():
    # one record's 16 phases lie 2 pi / 16 apart, so half a step is 1 / 32 of the sine's period
    assert sine.lead(0) == 0
    assert sine.lead(1) == pytest.approx(1 / (32 * 437.5e3), rel=1e-12)
    for time in sine.instants() + [0.0, 1.3e-6]:
        assert sine.voltage(time, 1.0, 1) == pytest.approx(sine.voltage(time + sine.lead(1), 1.0, 0), abs=1e-12)
        assert sine.voltage(time, 1.0, 1) != pytest.approx(sine.voltage(time - sine.lead(1), 1.0, 0), abs=1e-3)
    phases = sorted((2 * math.pi * sine.FREQUENCY * (time - sine.FIRST_INSTANT) + sine.phase(record)) % (2 * math.pi)
                    for record in range(sine.RECORDS) for time in sine.instants())
    assert numpy.diff(phases) == pytest.approx([2 * math.pi / 32] * 31, abs=1e-9)
    assert phases[0] == pytest.approx(2 * math.pi / 128, abs=1e-9)


@pytest.mark.parametrize("record", range(sine.RECORDS))
def test_spice_source_is_the_same_sine(record):
    text = sine.spice_source(1.0, record)
    offset, amplitude, frequency, delay, damping, phase = (float(field) for field in re.fullmatch(r"sin\((.*)\)", text).group(1).split())
    assert delay == 0 and damping == 0
    for time in sine.instants() + [0.0, 1.3e-6, 17.2e-6]:
        spice = offset + amplitude * math.sin(2 * math.pi * frequency * time + math.radians(phase))
        assert spice == pytest.approx(sine.voltage(time, 1.0, record), abs=1e-7)


def exact_records(errors):
    """The stimulus' exact levels in LSB, with errors {(record, index): LSB} added."""
    records = []
    for record in range(sine.RECORDS):
        values = [sine.voltage(time, 1.0, record) * 256 for time in sine.instants()]
        for (error_record, index), error in errors.items():
            if error_record == record:
                values[index] += error
        records.append((sine.instants(), values))
    return records


def combined_hat(first, second):
    """Element of the hat matrix of a three-parameter fit over the 32 phases of both records."""
    (first_record, first_index), (second_record, second_index) = first, second
    angle = 2 * math.pi * sine.FREQUENCY * (sine.instants()[first_index] + sine.lead(first_record)
                                            - sine.instants()[second_index] - sine.lead(second_record))
    return (1 + 2 * math.cos(angle)) / 32


@pytest.mark.parametrize("errors", [{(0, 3): 2.0, (1, 10): -1.0}, {(0, 3): 1.0, (1, 10): -2.0},
                                    {(1, 3): 2.0, (0, 10): -1.0}, {(1, 3): 1.0, (0, 10): -2.0}])
def test_combined_fit_finds_the_worst_in_either_record_with_its_sign(errors, monkeypatch):
    # exact levels are no converter's codes, so the record check is bypassed here
    monkeypatch.setattr(sine, "check_record", lambda instants, values: (list(instants), list(values)))
    fit = sine.fit(exact_records(errors))
    expected = {where: sum(error * ((where == other) - combined_hat(where, other)) for other, error in errors.items())
                for where in errors}
    for (record, index), value in expected.items():
        assert fit.residues[record * sine.SAMPLES + index] == pytest.approx(value, abs=1e-9)
    assert fit.worst == pytest.approx(max(expected.values(), key=abs), abs=1e-9)
    larger = max(errors, key=lambda where: abs(errors[where]))
    assert (fit.worst > 0) == (errors[larger] > 0)


@pytest.mark.parametrize("record", range(sine.RECORDS))
def test_one_code_off_in_a_record_of_the_combined_fit(record, monkeypatch):
    # one fit over 32 equally spaced phases keeps 29/32 of a lone error, where a fit of its own
    # record alone would keep 13/16
    monkeypatch.setattr(sine, "check_record", lambda instants, values: (list(instants), list(values)))
    fit = sine.fit(exact_records({(record, 5): 1.0}))
    assert fit.residues[record * sine.SAMPLES + 5] == pytest.approx(29 / 32, abs=1e-9)
    assert fit.worst == pytest.approx(29 / 32, abs=1e-9)
    other = 1 - record
    assert max(abs(value) for value in fit.residues[other * sine.SAMPLES:(other + 1) * sine.SAMPLES]) < 3 / 32 + 1e-9


def test_records_in_the_wrong_order_leave_no_fit_of_an_ideal_quantiser():
    fit = sine.fit(list(reversed(stimulus_records())))
    assert abs(fit.worst) > 10


@pytest.mark.parametrize("records", [
    lambda records: records[:1],
    lambda records: records + records[:1],
    lambda records: [],
    lambda records: [records[0], None],
    lambda records: [records[0], records[1][1]],
    lambda records: [records[0], (records[1][0][:-1], records[1][1][:-1])],
    lambda records: [records[0], (records[1][0], records[1][1][:5] + [256] + records[1][1][6:])],
])
def test_missing_or_garbled_record_fails(records):
    with pytest.raises(measure.MeasurementError):
        sine.fit(records(stimulus_records()))


@pytest.mark.parametrize("record", [-1, 2, None])
def test_no_such_record(record):
    with pytest.raises(measure.MeasurementError):
        sine.voltage(0.0, 1.0, record)


@pytest.mark.parametrize("change", [
    lambda instants, codes: (instants[:-1], codes[:-1]),
    lambda instants, codes: (instants, codes[:-1]),
    lambda instants, codes: (instants, codes[:5] + [256] + codes[6:]),
    lambda instants, codes: (instants, codes[:5] + [12.5] + codes[6:]),
    lambda instants, codes: (instants, codes[:5] + [None] + codes[6:]),
    lambda instants, codes: (instants[:8] + [time + 1e-6 for time in instants[8:]], codes),
    lambda instants, codes: (instants[:8] + [float("nan")] + instants[9:], codes),
])
@pytest.mark.parametrize("record", range(sine.RECORDS))
def test_truncated_or_garbled_record_fails(change, record):
    records = stimulus_records()
    records[record] = change(*records[record])
    with pytest.raises(measure.MeasurementError):
        sine.fit(records)


def test_records_of_one_code_fail():
    instants, codes = stimulus_codes()
    with pytest.raises(measure.MeasurementError):
        sine.fit([(instants, [codes[0]] * len(codes))] * sine.RECORDS)


@pytest.mark.parametrize("times, values", [
    ([0, 1, 2], [1, 2, 3]),
    ([0, 1, 2, 3], [1, 2, 3]),
    ([0, 2, 1, 3], [1, 2, 3, 4]),
    ([0, 1, 2, 3], [1, "x", 3, 4]),
])
def test_sine_fit_refuses_short_or_garbled_input(times, values):
    with pytest.raises(measure.MeasurementError):
        measure.sine_fit(times, values, 0.25)


def test_exact_sine_is_not_a_converters_record():
    times = sine.instants()
    with pytest.raises(measure.MeasurementError):
        measure.sine_fit(times, [sine.voltage(time, 1.0) for time in times], sine.FREQUENCY)


def test_instants_at_one_phase_fail():
    times = [index / sine.FREQUENCY for index in range(8)]
    with pytest.raises(measure.MeasurementError):
        measure.sine_fit(times, list(numpy.linspace(0, 1, 8)), sine.FREQUENCY)
