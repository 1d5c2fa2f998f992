"""The near-Nyquist sine that the sine bench converts, shared by every record of it."""

import math

import numpy

from parsa import measure

RATE = 1e6
SAMPLES = 16
CYCLES = 7
FREQUENCY = CYCLES * RATE / SAMPLES
AMPLITUDE = 0.49
TRIM = 4

# the first sampling instant of the converter benches: reset released at 200 ns, two clock
# cycles of synchronisation, 40 of wake count, then cycle 6 of the first conversion
FIRST_INSTANT = 3.1875e-6

# A quarter of the record's phase step off zero, so that the 16 samples take 16 levels and none
# sits on the mid-scale transition or on a peak.
PHASE = math.pi / (2 * SAMPLES)


def offset(vref):
    return vref / 2


def instants():
    """Nominal sampling instants in seconds, one a conversion."""
    return [FIRST_INSTANT + index / RATE for index in range(SAMPLES)]


def voltage(time, vref):
    """The source's voltage at times in seconds."""
    return offset(vref) + AMPLITUDE * numpy.sin(2 * math.pi * FREQUENCY * (numpy.asarray(time) - FIRST_INSTANT) + PHASE)


def spice_source(vref):
    """The same sine as an ngspice SIN source, running from time zero."""
    start = (PHASE - 2 * math.pi * FREQUENCY * FIRST_INSTANT) % (2 * math.pi)
    return f"sin({offset(vref):.9g} {AMPLITUDE:.9g} {FREQUENCY:.9g} 0 0 {math.degrees(start):.9g})"


def fit(instants, codes):
    """Three-parameter sine fit of one record of this sine's codes, in LSB.

    The record must hold every conversion, one a sampling period apart, and nothing but 8-bit codes.
    """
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
    return measure.sine_fit(instants, codes, FREQUENCY)
