"""The near-Nyquist sine that the sine bench converts, in records of 16 conversions, one transient each."""

import math

import numpy

from parsa import measure

RATE = 1e6
SAMPLES = 16
CYCLES = 7
FREQUENCY = CYCLES * RATE / SAMPLES
AMPLITUDE = 0.49

# The 16 conversions of one record fall on 16 phases a step of 2 pi / 16 apart. The second record's
# sine leads the first by half that step, so that the two together sample 32 phases.
RECORDS = 2
PHASE_STEP = 2 * math.pi / (SAMPLES * RECORDS)

# the first sampling instant of the converter benches: reset released at 200 ns, two clock
# cycles of synchronisation, 40 of wake count, then cycle 6 of the first conversion
FIRST_INSTANT = 3.1875e-6

# A quarter of the 32 phases' step off zero, so that the 32 samples take 32 levels and none
# sits on the mid-scale transition or on a peak.
PHASE = PHASE_STEP / 4


def offset(vref):
    return vref / 2


def phase(record):
    if record not in range(RECORDS):
        raise measure.MeasurementError(f"no record {record!r} of {RECORDS}")
    return PHASE + record * PHASE_STEP


def lead(record):
    """Time in seconds by which a record's sine leads the first record's."""
    return (phase(record) - PHASE) / (2 * math.pi * FREQUENCY)


def instants():
    """Nominal sampling instants in seconds, one a conversion, the same in every record."""
    return [FIRST_INSTANT + index / RATE for index in range(SAMPLES)]


def voltage(time, vref, record=0):
    """The source's voltage of a record at times in seconds."""
    angle = 2 * math.pi * FREQUENCY * (numpy.asarray(time) - FIRST_INSTANT) + phase(record)
    return offset(vref) + AMPLITUDE * numpy.sin(angle)


def spice_source(vref, record=0):
    """The same sine as an ngspice SIN source, running from time zero."""
    start = (phase(record) - 2 * math.pi * FREQUENCY * FIRST_INSTANT) % (2 * math.pi)
    return f"sin({offset(vref):.9g} {AMPLITUDE:.9g} {FREQUENCY:.9g} 0 0 {math.degrees(start):.9g})"


def check_record(instants, codes):
    """One record must hold every conversion, one a sampling period apart, and nothing but 8-bit codes."""
    instants, codes = list(instants), list(codes)
    if len(instants) != SAMPLES or len(codes) != SAMPLES:
        raise measure.MeasurementError(f"{len(codes)} codes at {len(instants)} instants, not {SAMPLES} of each")
    for code in codes:
        measure._check_code(code)
    try:
        steps = [float(later) - float(earlier) for earlier, later in zip(instants, instants[1:])]
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"garbled instants: {error}") from None
    if not all(abs(step * RATE - 1) < 1e-3 for step in steps):
        raise measure.MeasurementError("the instants are not one sampling period apart")
    return [float(instant) for instant in instants], codes


def fit(records):
    """Three-parameter sine fit of every record's codes together, in LSB.

    records holds one (instants, codes) pair a record, in record order. Each record's instants are
    moved by its sine's lead onto the first record's sine, and the residues come back in the
    order of the records' codes.
    """
    records = list(records)
    if len(records) != RECORDS:
        raise measure.MeasurementError(f"{len(records)} records, not {RECORDS}")
    times, codes = [], []
    for record, pair in enumerate(records):
        try:
            record_instants, record_codes = pair
        except (TypeError, ValueError):
            raise measure.MeasurementError(f"record {record} is no pair of instants and codes") from None
        record_instants, record_codes = check_record(record_instants, record_codes)
        times += [instant + lead(record) for instant in record_instants]
        codes += record_codes
    order = sorted(range(len(times)), key=times.__getitem__)
    result = measure.sine_fit([times[index] for index in order], [codes[index] for index in order], FREQUENCY)
    residues = [0.0] * len(order)
    for position, index in enumerate(order):
        residues[index] = result.residues[position]
    return measure.SineFit(result.amplitude, result.phase, result.offset, residues, result.rms)
