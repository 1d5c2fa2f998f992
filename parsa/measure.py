"""Converter measurements: code error, rollover steps from bit weights, DNL, INL, SNDR, the sine fit and the spread of a sigma."""

import math
import statistics
from dataclasses import dataclass

import numpy

BITS = 8
CODES = 1 << BITS


class MeasurementError(ValueError):
    pass


def ideal_code(vin, vref):
    """floor(256 vin / vref), held to the code range."""
    if not vref > 0:
        raise MeasurementError(f"vref must be positive, not {vref}")
    return min(CODES - 1, max(0, math.floor(CODES * vin / vref)))


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise MeasurementError(f"not an 8-bit code: {code!r}")


def code_errors(inputs, codes, vref):
    """Signed code - ideal code for each input voltage."""
    inputs, codes = list(inputs), list(codes)
    if not inputs or len(inputs) != len(codes):
        raise MeasurementError(f"{len(inputs)} inputs against {len(codes)} codes")
    for code in codes:
        _check_code(code)
    return [code - ideal_code(vin, vref) for vin, code in zip(inputs, codes)]


def code_error(inputs, codes, vref):
    """Worst |code - floor(256 vin / vref)| in LSB."""
    return max(abs(error) for error in code_errors(inputs, codes, vref))


def _weights(weights):
    weights = [float(weight) for weight in weights]
    if len(weights) != BITS or not all(math.isfinite(weight) and weight > 0 for weight in weights):
        raise MeasurementError(f"need {BITS} positive bit weights, MSB first, not {weights}")
    return weights


def dac_level(code, weights):
    """DAC level in LSB of a code, from bit weights given MSB first."""
    _check_code(code)
    weights = _weights(weights)
    return sum(weight for bit, weight in enumerate(weights) if code >> (BITS - 1 - bit) & 1)


def rollover_steps(weights):
    """Width in LSB of each code 16m - 1, m = 1..15, where the LSB half rolls over into the MSB half."""
    weights = _weights(weights)
    return [dac_level(16 * m, weights) - dac_level(16 * m - 1, weights) for m in range(1, 16)]


def rollover_error(weights):
    """Worst distance of a rollover step from 1 LSB, keeping its sign."""
    steps = rollover_steps(weights)
    worst = max(steps, key=lambda step: (abs(step - 1.0), step))
    return worst - 1.0


def rollover_spread(weights):
    """Widest less narrowest of the fifteen rollover steps, in LSB. Trim moves them all alike."""
    steps = rollover_steps(weights)
    return max(steps) - min(steps)


def trim_spread(weights_by_trim):
    """Largest spread of the rollover steps over the trim codes given."""
    if not weights_by_trim:
        raise MeasurementError("no weights at any trim code")
    return max(rollover_spread(weights) for weights in weights_by_trim.values())


def trim_centre(weights_by_trim):
    """Trim code, interpolated, at which the worst rollover step crosses 1 LSB.

    weights_by_trim maps trim codes to bit weights. The worst step's signed distance from 1 LSB is
    interpolated linearly between the two neighbouring codes where it changes sign, which it must
    do exactly once.
    """
    codes = sorted(weights_by_trim)
    if len(codes) < 2:
        raise MeasurementError(f"need weights at two trim codes or more, not {codes}")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int):
            raise MeasurementError(f"not a trim code: {code!r}")
    errors = [rollover_error(weights_by_trim[code]) for code in codes]
    centres = {code for code, error in zip(codes, errors) if error == 0}
    for low, high, at_low, at_high in zip(codes, codes[1:], errors, errors[1:]):
        if at_low * at_high < 0:
            centres.add(low + (high - low) * at_low / (at_low - at_high))
    if len(centres) != 1:
        table = ", ".join(f"{code}: {error:+.4f}" for code, error in zip(codes, errors))
        raise MeasurementError(f"the worst rollover step crosses 1 LSB {len(centres)} times ({table})")
    return centres.pop()


def rollover_departures(weights, widths):
    """Width read from conversions less the width from bit weights, for each code 16m - 1 given.

    widths maps a code below a rollover to its width in LSB. A comparator that remembers its last
    decision moves these codes in opposite directions, which static weights cannot show.
    """
    steps = rollover_steps(weights)
    widths = dict(widths)
    if not widths:
        raise MeasurementError("no widths read from conversions")
    departures = {}
    for code, width in widths.items():
        if isinstance(code, bool) or not isinstance(code, int) or code % 16 != 15 or code == CODES - 1:
            raise MeasurementError(f"code {code!r} lies below no rollover")
        width = float(width)
        if not math.isfinite(width) or width <= 0:
            raise MeasurementError(f"width {width} of code {code} is not a width")
        departures[code] = width - steps[code // 16]
    return departures


# the codes below the transitions that the MSB and bm2 decisions make
MSB_SIDE = (63, 127, 191)


def msb_departure(departures):
    """Worst |departure| in LSB of the codes below the MSB-side transitions (to 64, 128 and 192).

    Those transitions are decided first after sampling, while every plate leaves vs, so a plate that
    settles late or a comparator that has not recovered moves them off the line of the weights.
    """
    missing = [code for code in MSB_SIDE if code not in departures]
    if missing:
        raise MeasurementError(f"no departure of code {missing[0]}")
    values = [float(departures[code]) for code in MSB_SIDE]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"departures {values} are not numbers")
    return max(abs(value) for value in values)


def transition_difference(modelled, read):
    """Worst |modelled - read| in LSB over the transitions read, {code reached: input in LSB}.

    modelled holds the 255 transitions of a converter, the one to code c at index c - 1.
    """
    modelled = list(modelled)
    if len(modelled) != CODES - 1:
        raise MeasurementError(f"{len(modelled)} modelled transitions, not {CODES - 1}")
    if not read:
        raise MeasurementError("no transitions read")
    worst_difference = 0.0
    for code, level in read.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 < code < CODES:
            raise MeasurementError(f"no transition to code {code!r}")
        difference = float(modelled[code - 1]) - float(level)
        if not math.isfinite(difference):
            raise MeasurementError(f"transition to {code} is not a number")
        worst_difference = max(worst_difference, abs(difference))
    return worst_difference


def converter_rollover_error(weights, widths):
    """Worst rollover step's distance from 1 LSB, for the converter's own transitions.

    The worst static step, from bit weights, is widened by the largest departure of the widths
    read from conversions, since only a few rollovers are read that way.
    """
    departures = rollover_departures(weights, widths)
    return abs(rollover_error(weights)) + max(abs(value) for value in departures.values())


def dnl_from_transitions(transitions):
    """DNL in LSB of codes 1..254 from the 255 transition levels (code c reached at transitions[c - 1])."""
    transitions = [float(level) for level in transitions]
    if len(transitions) != CODES - 1:
        raise MeasurementError(f"need {CODES - 1} transition levels, not {len(transitions)}")
    if any(not math.isfinite(level) for level in transitions):
        raise MeasurementError("transition levels must be finite")
    lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    if not lsb > 0:
        raise MeasurementError("transition levels do not rise")
    return [(upper - lower) / lsb - 1.0 for lower, upper in zip(transitions, transitions[1:])]


def dnl_from_ramp(codes):
    """DNL in LSB of codes 1..254 from the code record of a slow full-scale ramp (code density)."""
    codes = list(codes)
    for code in codes:
        _check_code(code)
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasurementError("a ramp record must not fall")
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("the record does not span the full scale, so it is truncated")
    inner = counts[1:-1]
    mean = sum(inner) / len(inner)
    if mean < 4:
        raise MeasurementError(f"{mean:.1f} samples a code are too few")
    return [count / mean - 1.0 for count in inner]


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to take the worst of")
    return max(values, key=lambda value: (abs(value), value))


def inl_from_transitions(transitions):
    """INL in LSB at each transition (codes 1..255) against the line through the first and last."""
    dnl = dnl_from_transitions(transitions)
    inl = [0.0]
    for value in dnl:
        inl.append(inl[-1] + value)
    return inl


def spectrum(codes, cycles):
    """Power of each bin 0..N/2 of a coherently sampled record, in dB of a full-scale sine."""
    try:
        codes = [float(code) for code in codes]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled record: {error}") from None
    samples = len(codes)
    if samples < 16 or samples & (samples - 1):
        raise MeasurementError(f"a record of {samples} samples is not a power of two of at least 16")
    if not 0 < cycles < samples / 2 or math.gcd(samples, cycles) != 1:
        raise MeasurementError(f"{cycles} cycles in {samples} samples are not coherent")
    if any(not math.isfinite(code) for code in codes):
        raise MeasurementError("the record holds a value that is not a number")
    record = numpy.asarray(codes) - sum(codes) / samples
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    full_scale = (CODES / 2) ** 2 * samples ** 2 / 4
    return [10 * math.log10(max(float(value), 1e-30) / full_scale) for value in power]


def sndr(codes, cycles):
    """Signal to noise and distortion in dB of a coherently sampled sine, DC left out."""
    bins = spectrum(codes, cycles)
    power = [10 ** (value / 10) for value in bins]
    signal = power[cycles]
    if signal < max(power[1:]) or bins[cycles] < -60:
        raise MeasurementError(f"no sine at bin {cycles}")
    rest = sum(power[1:]) - signal
    if not rest > 0:
        raise MeasurementError("the record holds no noise or distortion at all, so it is not a converter's")
    return 10 * math.log10(signal / rest)


def chi_square_quantile(probability, freedom):
    """Quantile of the chi-square distribution, by the Wilson-Hilferty cube (within 0.1% from 20 degrees up)."""
    if not 0 < probability < 1 or not freedom >= 1:
        raise MeasurementError(f"no chi-square quantile at {probability} with {freedom} degrees of freedom")
    z = statistics.NormalDist().inv_cdf(probability)
    spread = 2 / (9 * freedom)
    return freedom * (1 - spread + z * math.sqrt(spread)) ** 3


def sigma_interval(sigma, samples, confidence=0.95):
    """Two-sided confidence interval of a normal population's sigma from a sample sigma (n - 1 in its divisor)."""
    if not (math.isfinite(sigma) and sigma >= 0) or isinstance(samples, bool) or not isinstance(samples, int):
        raise MeasurementError(f"no interval for a sigma of {sigma!r} over {samples!r} samples")
    if samples < 2 or not 0 < confidence < 1:
        raise MeasurementError(f"no interval over {samples} samples at {confidence} confidence")
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residues: list
    rms: float

    @property
    def worst(self):
        """The residue of largest magnitude, keeping its sign."""
        return worst(self.residues)

    @property
    def sinad_db(self):
        return 20 * math.log10(self.amplitude / math.sqrt(2) / self.rms)


def sine_least_squares(times, values, frequency):
    """Least-squares sine of known frequency (IEEE Std 1241, 4.1.4.1): its cosine, sine and offset
    terms with time taken from the first instant, and each value less the fitted sine."""
    try:
        times = [float(time) for time in times]
        values = [float(value) for value in values]
        frequency = float(frequency)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled record: {error}") from None
    if len(times) != len(values):
        raise MeasurementError(f"{len(times)} instants against {len(values)} values")
    if len(values) < 4:
        raise MeasurementError(f"{len(values)} samples cannot show a residue of a three-parameter fit")
    if not all(math.isfinite(number) for number in times + values) or not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError("the record holds a value that is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("sampling instants must rise")

    angle = 2 * math.pi * frequency * (numpy.asarray(times) - times[0])
    basis = numpy.column_stack([numpy.cos(angle), numpy.sin(angle), numpy.ones(len(times))])
    solution, _, rank, _ = numpy.linalg.lstsq(basis, numpy.asarray(values), rcond=None)
    if rank < 3:
        raise MeasurementError("the instants do not spread over the sine's phase")
    terms = tuple(float(value) for value in solution)
    return terms, [float(value) for value in numpy.asarray(values) - basis @ solution]


def sine_fit(times, values, frequency):
    """Three-parameter sine fit of a converter's record (IEEE Std 1241, 4.1.4.1).

    Amplitude, phase and offset are free. Each residue is the value less the fitted sine, and the
    SINAD is the fitted sine's rms over the residues' rms.
    """
    (cosine, sine, offset), residues = sine_least_squares(times, values, frequency)
    rms = math.sqrt(sum(value * value for value in residues) / len(residues))
    amplitude = math.hypot(cosine, sine)
    if not rms > 1e-9 * amplitude:
        raise MeasurementError("the record fits a sine exactly, so it is not a converter's")
    if amplitude / math.sqrt(2) <= rms:
        raise MeasurementError(f"no sine in the record: amplitude {amplitude:.3g} against {rms:.3g} rms residue")
    return SineFit(amplitude, math.atan2(cosine, sine), offset, residues, rms)
