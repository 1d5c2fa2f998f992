import math
import re
from pathlib import Path

import numpy
import pytest

from parsa import measure, model, sine, tracking

CASES = Path(__file__).parent / "cases"
RUN = (CASES / "tracking_ss_cold.txt").read_text()
LEVELS = numpy.linspace(0, 1, 11)


def flat_path(plates_ns, top_ns=0.0, source_ns=0.5):
    count = len(LEVELS)
    plates = numpy.array([numpy.full(count, tau) for tau in plates_ns]) * 1e-9
    return tracking.Path(LEVELS, plates, numpy.full(count, source_ns * 1e-9), numpy.full(count, top_ns * 1e-9))


def ideal_converter():
    mims, couplings = model.read_array((CASES / "ideal_array.spice").read_text())
    return model.Converter(model.Array(mims, couplings), 1.0)


def ramp(start, slope):
    return lambda time: start + slope * numpy.asarray(time)


# block run output

def test_block_run_read_at_every_level():
    path = tracking.read(RUN)
    assert list(path.levels) == pytest.approx(list(LEVELS))
    assert path.plates[tracking.PLATES.index("bm3"), 6] == pytest.approx(8.1714e-9)
    assert path.plates[tracking.PLATES.index("bi"), 6] == pytest.approx(5.1048e-9)
    assert path.source[0] == pytest.approx(1.23144e-9, rel=1e-3)
    assert path.top[6] == pytest.approx(3.9802e-9)
    # bm3 carries eight units behind the same 3 um switch, so it lags most, and most near 0.6 V
    assert numpy.all(path.plates[0] > path.plates[3])
    assert numpy.argmax(path.plates[0]) == 6


def test_block_run_interpolates_between_levels():
    path = tracking.read(RUN)
    taus = path.taus([0.55, 0.6])
    assert taus[0, 1] == pytest.approx(8.1714e-9)
    assert taus[0, 0] == pytest.approx(0.5 * (path.plates[0, 5] + path.plates[0, 6]))


def without(name):
    return "\n".join(line for line in RUN.splitlines() if not line.startswith(name))


def replaced(name, value):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", RUN, flags=re.M)


@pytest.mark.parametrize("text", [
    "",
    "tracking: 3 measures did not fire\n",
    without("lag_top_ns_4 "),
    without("level_v_3 "),
    "\n".join(line for line in RUN.splitlines() if "_5 = " not in line),
    replaced("lag_bm2_ns_7", "x4.9"),
    replaced("lag_bm1_ns_2", "nan"),
    replaced("lag_bm0_ns_8", "-2.5"),
    replaced("lag_bm1_ns_8", "1.2.3"),
    replaced("level_v_0", "0.05"),
    replaced("level_v_4", "0.3"),
])
def test_missing_or_garbled_block_run_fails(text):
    with pytest.raises(tracking.TrackingError):
        tracking.read(text)


def test_deck_failure_message_is_passed_on():
    with pytest.raises(tracking.TrackingError, match="did not fire"):
        tracking.read("tracking: 3 measures did not fire\n")


# first-order tracking

def test_constant_tau_on_a_ramp_lags_by_tau_times_slope():
    slope = 1.5e6
    path = flat_path([5, 5, 5, 5, 5])
    instants = numpy.array([1e-6, 2e-6])
    vin = tracking.windows(path, ramp(0.1, slope), instants).sampled([-1, -1], 1.0, 0.5)
    assert vin == pytest.approx(0.1 + slope * instants - slope * 5e-9, abs=1e-9)


def test_plates_are_weighted_by_their_units():
    slope = 1e6
    path = flat_path([8, 4, 2, 1, 1])
    vin = tracking.windows(path, ramp(0.2, slope), [1e-6]).sampled([-1], 1.0, 0.5)
    assert vin[0] == pytest.approx(0.2 + slope * 1e-6 - slope * (64 + 16 + 4 + 1 + 1) / 16 * 1e-9, abs=1e-9)
    assert path.lag(0.5, 0.5) == pytest.approx(86 / 16 * 1e-9)


def test_top_plates_add_their_lag_through_the_gain():
    slope = -1e6
    path = flat_path([2, 2, 2, 2, 2], top_ns=1.0)
    vin = tracking.windows(path, ramp(0.9, slope), [1e-6]).sampled([-1], 1.0, 0.5)
    assert vin[0] == pytest.approx(0.9 + slope * 1e-6 - slope * (2 + 1 / 0.5) * 1e-9, abs=1e-9)


def test_tau_that_grows_with_vin_gives_the_second_harmonic():
    # tau = tau0 + b (v - c) under v = c + A sin(wt) leaves -(b A^2 w / 2) sin(2 wt) after the fit
    tau0, rise, offset, amplitude = 10e-9, 10e-9, 0.5, 0.4
    path = tracking.Path(LEVELS, numpy.array([tau0 + rise * (LEVELS - offset)] * 5), numpy.full(11, 0.5e-9),
                         numpy.zeros(11))
    sine = tracking.Sine(97e3, amplitude, offset, 0.3)
    instants = numpy.arange(1000) * 1e-6
    vin = tracking.windows(path, sine.voltage, instants).sampled(numpy.full(1000, -1), 1.0, 0.5)
    residues = numpy.asarray(measure.sine_least_squares(instants, vin, sine.frequency)[1])
    omega = 2 * math.pi * sine.frequency
    size = rise * amplitude ** 2 * omega / 2
    expected = -size * numpy.sin(2 * (omega * instants + sine.phase))
    assert numpy.max(numpy.abs(residues - expected)) < 0.05 * size
    assert numpy.max(numpy.abs(residues)) == pytest.approx(size, rel=0.05)


def test_window_starts_from_the_last_code_on_the_msb_plates():
    # 100 ns through a 375 ns window leaves exp(-3.75) of the start
    path = flat_path([100, 100, 100, 100, 100])
    responses = tracking.windows(path, lambda time: numpy.full(numpy.shape(time), 0.5), [1e-6] * 4)
    left = math.exp(-3.75)
    vin = responses.sampled([0x00, 0xF0, 0x80, 0x1F], 1.0, 0.5)
    assert vin == pytest.approx([0.5 - 0.5 * left, 0.5 + (15 / 16 - 0.5) * left, 0.5 + (8 / 16 - 0.5) * left,
                                 0.5 + (1 / 16 - 0.5) * left], abs=1e-9)
    assert responses.sampled([-1] * 4, 1.0, 0.5) == pytest.approx([0.5] * 4, abs=1e-12)


def test_record_solved_as_conversions_in_order():
    converter = ideal_converter()
    path = flat_path([150, 120, 100, 90, 90], top_ns=3.0)
    sine = tracking.Sine(31 / 64e-6, 0.49, 0.5, 0.1)
    instants = numpy.arange(64) * 1e-6
    codes = tracking.codes(converter, path, 4, sine.voltage, instants)
    gain = converter.array.input_gain(4)
    previous, expected = -1, []
    for instant in instants:
        vin = tracking.windows(path, sine.voltage, [instant]).sampled([previous], 1.0, gain)
        previous = int(converter.codes(vin * 256, 4)[0])
        expected.append(previous)
    assert list(codes) == expected
    start = numpy.concatenate([[-1], expected[:-1]])
    steady = tracking.windows(path, sine.voltage, instants).sampled(numpy.full(64, -1), 1.0, gain)
    memory = tracking.windows(path, sine.voltage, instants).sampled(start, 1.0, gain)
    assert numpy.max(numpy.abs(memory - steady)) * 256 > 1


def test_source_resistance_scales_its_own_lag():
    path = flat_path([3, 3, 3, 3, 3], source_ns=1.0)
    assert path.with_source(0).plates == pytest.approx(numpy.full((5, 11), 2e-9))
    assert path.with_source(10e3).plates == pytest.approx(numpy.full((5, 11), 12e-9))
    assert path.with_source(10e3).source == pytest.approx(numpy.full(11, 10e-9))
    with pytest.raises(tracking.TrackingError):
        path.with_source(-1)
    with pytest.raises(tracking.TrackingError):
        flat_path([3, 3, 3, 3, 0.5], source_ns=1.0).with_source(0)


# sine fit, errors and agreement

def test_sine_fit_leaves_only_what_is_not_the_sine():
    times = numpy.arange(200) * 1e-6
    frequency = 61 / 200e-6
    sine = 0.3 + 0.4 * numpy.sin(2 * math.pi * frequency * times + 1.1)
    harmonic = 0.01 * numpy.sin(4 * math.pi * frequency * times)
    assert numpy.max(numpy.abs(measure.sine_least_squares(times, sine, frequency)[1])) < 1e-12
    assert measure.sine_least_squares(times, sine + harmonic, frequency)[1] == pytest.approx(harmonic, abs=1e-12)


@pytest.mark.parametrize("times, values", [
    (numpy.arange(3), numpy.zeros(3)),
    (numpy.arange(10), numpy.zeros(9)),
    (numpy.arange(10), numpy.array([0.0] * 9 + [numpy.nan])),
])
def test_garbled_sine_record_fails(times, values):
    with pytest.raises(measure.MeasurementError):
        measure.sine_least_squares(times, values, 1e5)


def test_sine_error_of_a_constant_lag_is_the_quantizer_free_zero():
    converter = ideal_converter()
    assert tracking.sine_error(converter, flat_path([4, 4, 4, 4, 4], top_ns=1), 4, 256, 127, 0.49) < 1e-6


def test_sine_error_of_a_growing_tau_in_lsb():
    converter = ideal_converter()
    tau0, rise = 2.5e-9, 4e-9
    path = tracking.Path(LEVELS, numpy.array([tau0 + rise * (LEVELS - 0.5)] * 5), numpy.full(11, 0.5e-9),
                         numpy.zeros(11))
    frequency = 127 / 256e-6
    size = rise * 0.49 ** 2 * 2 * math.pi * frequency / 2 * 256
    assert tracking.sine_error(converter, path, 4, 256, 127, 0.49) == pytest.approx(size, rel=0.03)


def test_sine_record_reads_the_path():
    converter = ideal_converter()
    plain = measure.sndr(model.sine_record(converter, 4), 2039)
    delayed = measure.sndr(model.sine_record(converter, 4, path=flat_path([6, 6, 6, 6, 6], top_ns=2)), 2039)
    slow = measure.sndr(model.sine_record(converter, 4, path=tracking.read(RUN)), 2039)
    assert delayed == pytest.approx(plain, abs=0.3)
    assert slow < plain - 2


def test_largest_source_within_the_limit():
    assert tracking.largest_source(lambda ohms: 0.1 + ohms / 12e3) == pytest.approx(4.8e3, abs=10)
    assert tracking.largest_source(lambda ohms: 0.6 + ohms / 12e3) == 0
    assert tracking.largest_source(lambda ohms: 0.1) == 256e3


def test_code_difference_in_both_orders():
    assert tracking.code_difference([10, 20, 30], [11, 17, 30]) == 3
    assert tracking.code_difference([11, 17, 30], [10, 20, 30]) == 3
    assert tracking.code_difference([200, 20], [199, 22]) == 2
    assert tracking.code_difference([199, 22], [200, 20]) == 2


@pytest.mark.parametrize("model_codes, transistor_codes", [
    ([], []),
    ([1, 2], [1]),
    ([1, 2], [1, 256]),
    ([1, 2], [1, 2.0]),
    ([1, 2], [1, None]),
])
def test_garbled_codes_fail(model_codes, transistor_codes):
    with pytest.raises(tracking.TrackingError):
        tracking.code_difference(model_codes, transistor_codes)


def bench_records(converter, path, trim=3, moved=None):
    """The sine bench's records as the model converts them, with {(record, index): codes} added."""
    records = []
    for record in range(sine.RECORDS):
        instants = numpy.array(sine.instants())
        codes = [int(code) for code in tracking.codes(converter, path, trim,
                                                      lambda time: sine.voltage(time, 1.0, record), instants)]
        for (moved_record, index), step in (moved or {}).items():
            if moved_record == record:
                codes[index] += step
        records.append((instants, codes))
    return records


def test_bench_sine_and_its_agreement():
    converter = ideal_converter()
    path = tracking.read(RUN)
    records = bench_records(converter, path)
    worst, modelled = tracking.sine_difference(records, converter, path, 3)
    assert worst == 0 and modelled == [codes for _, codes in records]
    # the records' sines differ, so their codes do
    assert records[0][1] != records[1][1]
    for moved in ({(0, 5): 2, (1, 9): -1}, {(0, 5): -1, (1, 9): 2}):
        assert tracking.sine_difference(bench_records(converter, path, moved=moved), converter, path, 3)[0] == 2


def test_bench_sine_agreement_of_swapped_records_fails_by_codes():
    converter = ideal_converter()
    path = tracking.read(RUN)
    assert tracking.sine_difference(list(reversed(bench_records(converter, path))), converter, path, 3)[0] > 10


@pytest.mark.parametrize("change", [
    lambda records: records[:1],
    lambda records: records + records[:1],
    lambda records: [records[0], (records[1][0][:-1], records[1][1])],
    lambda records: [records[0], (records[1][0], records[1][1][:-1] + [256])],
])
def test_bench_sine_agreement_of_missing_or_garbled_records_fails(change):
    converter = ideal_converter()
    path = tracking.read(RUN)
    with pytest.raises(tracking.TrackingError):
        tracking.sine_difference(change(bench_records(converter, path)), converter, path, 3)


def test_sine_agreement_from_the_block_runs(tmp_path):
    kit = tmp_path / "cornerCAP.lib"
    kit.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit} cap_typ\n")
    ideal = ideal_converter().array
    runs = {"weights": {str(code): ideal.weights(code) for code in (0, 7)},
            "lsb_vx_mv": {str(code): ideal.lsb_vx(1.0, code) * 1e3 for code in (0, 7)}}
    path = tracking.read(RUN)
    records = bench_records(ideal_converter(), path)
    netlist = CASES / "ideal_array.spice"
    worst, model_codes = model.sine_agreement(records, header, netlist, 27.0, runs, path, 1.0, 3)
    assert worst == 0 and model_codes == [codes for _, codes in records]
    moved = bench_records(ideal_converter(), path, moved={(1, 15): -3})
    worst, _ = model.sine_agreement(moved, header, netlist, 27.0, runs, path, 1.0, 3)
    assert worst == 3
    with pytest.raises(model.ModelError):
        model.sine_agreement(records, header, netlist, 27.0, {"weights": {}, "lsb_vx_mv": {}}, path, 1.0, 3)
