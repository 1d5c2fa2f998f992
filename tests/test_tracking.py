import importlib.util
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from parsa import measure, model, sine, tracking

CASES = Path(__file__).parent / "cases"
RUN = (CASES / "tracking_ss_cold.txt").read_text()
HOT = (CASES / "tracking_ff_hot.txt").read_text()
LEVELS = numpy.linspace(0, 1, 11)
BM3 = tracking.PLATES.index("bm3")
BI = tracking.PLATES.index("bi")


def flat_path(plates_ns, top_ns=0.0, source_ns=0.5, falling_ns=None, falling_top_ns=None, held_mv=0.0,
              held_top_mv=0.0, current_na=0.0):
    """A path whose figures are the same at every level. The falling lags default to the rising ones."""
    count = len(LEVELS)

    def lags(rising, falling):
        falling = rising if falling is None else falling
        return numpy.stack([numpy.full(count, rising * 1e-9), numpy.full(count, falling * 1e-9)])

    falling_ns = falling_ns or [None] * len(plates_ns)
    plates = numpy.stack([lags(rising, falling) for rising, falling in zip(plates_ns, falling_ns)], axis=1)
    return tracking.Path(LEVELS, plates, lags(source_ns, None), lags(top_ns, falling_top_ns),
                         numpy.full((5, count), held_mv * 1e-3), numpy.full(count, held_top_mv * 1e-3),
                         numpy.full(count, current_na * 1e-9))


def growing_path(tau0, rise, offset):
    """Every plate's time constant rising linearly with vin, the same on both slopes."""
    plates = numpy.array([tau0 + rise * (LEVELS - offset)] * 5)
    return tracking.Path(LEVELS, numpy.stack([plates, plates]), numpy.full((2, 11), 0.5e-9), numpy.zeros((2, 11)),
                         numpy.zeros((5, 11)), numpy.zeros(11), numpy.zeros(11))


def ideal_converter():
    mims, couplings = model.read_array((CASES / "ideal_array.spice").read_text())
    return model.Converter(model.Array(mims, couplings), 1.0)


def ramp(start, slope):
    return lambda time: start + slope * numpy.asarray(time)


def held(level):
    return lambda time: numpy.full(numpy.shape(time), level)


# block run output

def test_block_run_read_at_every_level():
    path = tracking.read(RUN)
    assert list(path.levels) == pytest.approx(list(LEVELS))
    assert path.source_ohms == 1000
    assert path.plates[0, BM3, 6] == pytest.approx(3.00429e-9)
    assert path.plates[1, BM3, 6] == pytest.approx(3.02611e-9)
    assert path.plates[0, BI, 0] == pytest.approx(2.3453e-9)
    assert path.plates[1, BI, 0] == pytest.approx(2.4489e-9)
    assert path.source[:, 0] == pytest.approx([2.27308e-9, 2.37171e-9])
    assert path.top[:, 6] == pytest.approx([1.42888e-9, 0.919273e-9])
    assert path.held[BM3, 0] == pytest.approx(2.93857e-6)
    assert path.held_top[0] == pytest.approx(-1.98733e-11)
    # the input current leaves the macro at the bottom of the range and enters it at the top
    assert path.current(0) == pytest.approx(-2.87223e-9)
    assert path.current(1) > 0


def test_block_run_at_ff_hot_reads_the_gate_current():
    path = tracking.read(HOT)
    assert path.current(0) == pytest.approx(-335.809e-9)
    assert path.current(0.1) == pytest.approx(-210.415e-9)
    assert path.current(0.05) == pytest.approx(-0.5 * (335.809e-9 + 210.415e-9))
    # the plates sit a little further off the source than the pin, from the path's own drop
    assert path.held[BM3, 0] == pytest.approx(0.346228e-3)
    assert path.offset(0, 0.5) == pytest.approx(tracking.UNITS @ path.held[:, 0] / 16 - 2 * path.held_top[0])


def test_block_run_interpolates_between_levels():
    path = tracking.read(RUN)
    taus = path.taus([0.55, 0.6])
    assert taus[0, 1] == pytest.approx(3.00429e-9)
    assert taus[0, 0] == pytest.approx(0.5 * (path.plates[0, 0, 5] + path.plates[0, 0, 6]))
    assert path.taus([0.6], rising=False)[0, 0] == pytest.approx(3.02611e-9)


def without(name, text=RUN):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name))


def replaced(name, value, text=RUN):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)


@pytest.mark.parametrize("text", [
    "",
    "tracking: 3 measures did not fire\n",
    without("rising_top_ns_4 "),
    without("falling_bm3_ns_9 "),
    without("held_source_mv_3 "),
    without("held_bi_mv_10 "),
    without("level_v_3 "),
    without("source_ohm "),
    "\n".join(line for line in RUN.splitlines() if "_5 = " not in line),
    replaced("rising_bm2_ns_7", "x4.9"),
    replaced("falling_bm1_ns_2", "nan"),
    replaced("rising_bm0_ns_8", "-2.5"),
    replaced("falling_source_ns_8", "-0.1"),
    replaced("rising_bm1_ns_8", "1.2.3"),
    replaced("held_source_mv_0", "garbled"),
    replaced("held_bm3_mv_2", "inf"),
    replaced("held_top_mv_2", "nan"),
    replaced("source_ohm", "0"),
    replaced("source_ohm", "1k"),
    RUN + "\nsource_ohm = 1000\n",
    RUN + "\nheld_bm2_mv_4 = 0.1\n",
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
    path = growing_path(tau0, rise, offset)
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
    assert path.with_source(0).plates == pytest.approx(numpy.full((2, 5, 11), 2e-9))
    assert path.with_source(10e3).plates == pytest.approx(numpy.full((2, 5, 11), 12e-9))
    assert path.with_source(10e3).source == pytest.approx(numpy.full((2, 11), 10e-9))
    with pytest.raises(tracking.TrackingError):
        path.with_source(-1)
    with pytest.raises(tracking.TrackingError):
        flat_path([3, 3, 3, 3, 0.5], source_ns=1.0).with_source(0)
    with pytest.raises(tracking.TrackingError):
        path.with_source(0).with_source(1e3)


def test_source_resistance_scales_the_static_drop():
    # 100 nA out of the macro through 1 kohm puts the pin 0.1 mV above the source, and the plates
    # 0.02 mV further through the path
    path = flat_path([3, 3, 3, 3, 3], held_mv=0.12, held_top_mv=0.01, current_na=-100)
    assert path.with_source(10e3).held == pytest.approx(numpy.full((5, 11), 1.02e-3))
    assert path.with_source(0).held == pytest.approx(numpy.full((5, 11), 0.02e-3))
    assert path.with_source(10e3).held_top == pytest.approx(numpy.full(11, 0.01e-3))
    assert path.with_source(10e3).current(0.3) == pytest.approx(-100e-9)
    assert path.with_source(10e3).offset(0.3, 0.5) == pytest.approx(1.02e-3 - 0.02e-3)


def test_static_drop_follows_the_current_at_the_pin():
    # a current that falls with the pin's voltage, so the drop through a large source is found
    # where pin = source - R I(pin)
    path = tracking.read(HOT)
    ohms = 100e3
    moved = path.with_source(ohms)
    own = -path.source_ohms * path.currents
    drop = moved.held[0] - (path.held[0] - own)
    pins = path.levels + drop
    assert drop == pytest.approx(-ohms * numpy.interp(pins, path.levels + own, path.currents), abs=1e-9)
    # at 0 V the current at the raised pin is smaller than at the source's own level
    assert 0 < drop[0] < ohms * 335.809e-9
    assert drop[0] > 0.8 * ohms * 335.809e-9


# the lag by the slope's sign and the static offset

def test_rising_and_falling_inputs_take_their_own_lags():
    path = flat_path([5, 5, 5, 5, 5], falling_ns=[9, 9, 9, 9, 9])
    instants = numpy.array([1e-6])
    up = tracking.windows(path, ramp(0.1, 1e6), instants).sampled([-1], 1.0, 0.5)
    down = tracking.windows(path, ramp(0.9, -1e6), instants).sampled([-1], 1.0, 0.5)
    assert up[0] == pytest.approx(0.1 + 1.0 - 5e-3, abs=1e-9)
    assert down[0] == pytest.approx(0.9 - 1.0 + 9e-3, abs=1e-9)
    # the same path turned round
    swapped = flat_path([9, 9, 9, 9, 9], falling_ns=[5, 5, 5, 5, 5])
    assert tracking.windows(swapped, ramp(0.1, 1e6), instants).sampled([-1], 1.0, 0.5)[0] == \
        pytest.approx(0.1 + 1.0 - 9e-3, abs=1e-9)
    assert tracking.windows(swapped, ramp(0.9, -1e6), instants).sampled([-1], 1.0, 0.5)[0] == \
        pytest.approx(0.9 - 1.0 + 5e-3, abs=1e-9)
    assert path.lag(0.5, 0.5, rising=True) == pytest.approx(5e-9)
    assert path.lag(0.5, 0.5, rising=False) == pytest.approx(9e-9)


def test_top_plates_take_the_lag_of_the_slope():
    path = flat_path([2, 2, 2, 2, 2], top_ns=1.0, falling_top_ns=0.25)
    instants = numpy.array([1e-6])
    up = tracking.windows(path, ramp(0.1, 1e6), instants).sampled([-1], 1.0, 0.5)
    down = tracking.windows(path, ramp(0.9, -1e6), instants).sampled([-1], 1.0, 0.5)
    assert up[0] == pytest.approx(1.1 - (2 + 1 / 0.5) * 1e-3, abs=1e-9)
    assert down[0] == pytest.approx(-0.1 + (2 + 0.25 / 0.5) * 1e-3, abs=1e-9)


def test_held_input_is_sampled_with_its_static_offset():
    path = flat_path([2, 2, 2, 2, 2], top_ns=1.0, held_mv=0.3, held_top_mv=0.05)
    vin = tracking.windows(path, held(0.4), [1e-6]).sampled([-1], 1.0, 0.5)
    assert vin[0] == pytest.approx(0.4 + 0.3e-3 - 0.05e-3 / 0.5, abs=1e-12)
    # each plate by its units
    rows = numpy.zeros((5, 11))
    rows[BM3] = 1.6e-3
    path = replace(path, held=rows, held_top=numpy.zeros(11))
    vin = tracking.windows(path, held(0.4), [1e-6]).sampled([-1], 1.0, 0.5)
    assert vin[0] == pytest.approx(0.4 + 0.8e-3, abs=1e-12)


def test_dc_error_is_the_current_through_the_source():
    converter = ideal_converter()
    # 200 nA out of the macro, read through 1 kohm
    path = flat_path([2, 2, 2, 2, 2], held_mv=0.2, current_na=-200)
    levels = numpy.linspace(0, 1, 65)
    assert tracking.dc_error(converter, path, 4, levels, 10e3) == pytest.approx(2e-3 * 256, rel=1e-6)
    assert tracking.dc_error(converter, path, 4, levels, 0) == pytest.approx(0, abs=1e-9)
    largest = tracking.largest_source(lambda ohms: tracking.dc_error(converter, path, 4, levels, ohms))
    assert largest == pytest.approx(0.5 / 256 / 200e-9, rel=0.01)


def test_dc_error_worst_level_in_either_order():
    converter = ideal_converter()
    currents = numpy.where(LEVELS < 0.15, -300e-9, 20e-9)
    path = replace(flat_path([2, 2, 2, 2, 2]), currents=currents, held=numpy.stack([-1e3 * currents] * 5))
    levels = numpy.array([0.0, 0.5])
    assert tracking.dc_error(converter, path, 4, levels, 1e3) == pytest.approx(0.3e-3 * 256, rel=1e-3)
    assert tracking.dc_error(converter, path, 4, levels[::-1], 1e3) == pytest.approx(0.3e-3 * 256, rel=1e-3)
    assert tracking.dc_error(converter, path, 4, [0.5], 1e3) == pytest.approx(0.02e-3 * 256, rel=1e-3)


def test_dc_error_starts_from_the_inputs_own_code():
    # 100 ns through the 375 ns window leaves exp(-3.75) of the start. 0.249 V converts as 63,
    # which leaves bm1 and bm0 at vref and bm3, bm2 and bi at vssa: 3/16 V by their units.
    converter = ideal_converter()
    path = flat_path([100, 100, 100, 100, 100])
    left = math.exp(-3.75)
    assert converter.codes(numpy.array([0.249 * 256]), 4)[0] == 63
    assert tracking.dc_error(converter, path, 4, [0.249]) == pytest.approx((0.249 - 3 / 16) * left * 256, rel=1e-3)


@pytest.mark.parametrize("levels", [[], [0.1, numpy.nan], [[0.1, 0.2]]])
def test_dc_error_without_levels_fails(levels):
    with pytest.raises(tracking.TrackingError):
        tracking.dc_error(ideal_converter(), flat_path([2, 2, 2, 2, 2]), 4, levels)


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
    path = growing_path(tau0, rise, 0.5)
    frequency = 127 / 256e-6
    size = rise * 0.49 ** 2 * 2 * math.pi * frequency / 2 * 256
    assert tracking.sine_error(converter, path, 4, 256, 127, 0.49) == pytest.approx(size, rel=0.03)


def test_sine_record_reads_the_path():
    converter = ideal_converter()
    plain = measure.sndr(model.sine_record(converter, 4), 2039)
    delayed = measure.sndr(model.sine_record(converter, 4, path=flat_path([6, 6, 6, 6, 6], top_ns=2)), 2039)
    slow = measure.sndr(model.sine_record(converter, 4, path=growing_path(20e-9, 30e-9, 0.5)), 2039)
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


# the model bench's figures of the path

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_bench_prints_the_input_current_and_the_largest_sources():
    path = tracking.read(HOT)
    figures = model_bench().sampling_path(ideal_converter().array, 1.0, path)
    currents = {name: value for name, value in figures.items() if name.startswith("input_current_na_")}
    assert sorted(currents) == sorted(f"input_current_na_{millivolts}" for millivolts in range(0, 1001, 100))
    assert currents["input_current_na_0"] == pytest.approx(-335.809)
    assert currents["input_current_na_500"] == pytest.approx(-19.1143)
    assert currents["input_current_na_1000"] == pytest.approx(13.7326)
    # 1/2 LSB at 0 V, where 336 nA leaves the macro, through the source
    assert figures["source_max_dc_kohm"] == pytest.approx(0.5 / 256 / 335.809e-9 / 1e3, rel=0.02)
    assert figures["dc_error_lsb"] == pytest.approx(0.346e-3 * 256, rel=0.03)
    # a fit takes out the offset and the gain, so the sine bears a larger source than a DC input
    assert figures["source_max_sine_kohm"] > 1.5 * figures["source_max_dc_kohm"]
    assert all(math.isfinite(value) for value in figures.values())
