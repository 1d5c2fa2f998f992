"""Sampling path: the sampled plates track the input through the sampling window.

Each of the five sampled plates is taken as a first-order path from the source, with a time
constant that follows vin and the sign of its slope, read from the block run of benches/tracking.sp
as the plate's lag behind a slow ramp. While top_rst holds the top plates, the plates' current also
leaves vx - vn proportional to its rate, and that difference is sampled with the charge. With the
source held, the input's own current through the source and the path leaves each plate off the
source by a static offset, which the ramps' lags leave out.
"""

import copy
import math
import re
from dataclasses import dataclass, replace

import numpy

from parsa import bench, measure, sine

PLATES = ("bm3", "bm2", "bm1", "bm0", "bi")
UNITS = numpy.array([8.0, 4.0, 2.0, 1.0, 1.0])
INPUT_UNITS = float(UNITS.sum())
NODES = PLATES + ("vs", "source", "top")
SLOPES = ("rising", "falling")

SOURCE_OHMS = 1e3
PERIOD = 1e-6            # 1 MS/s
WINDOW = 6 * 62.5e-9     # sample rises to top_rst falling
STEP = 1e-9
SOURCE_ITERATIONS = 200


class TrackingError(ValueError):
    pass


@dataclass(frozen=True)
class Path:
    """The path at each input level (volts) of the source.

    plates, source and top hold lags in seconds, row 0 on a rising input and row 1 on a falling
    one: each plate's, the source resistance's own, and vx - vn per unit slope of the plates.
    held holds each plate's offset from the source in volts with the source held at the level
    through source_ohms, held_top vx - vn, and currents the input current into vin in amperes.
    """

    levels: numpy.ndarray
    plates: numpy.ndarray
    source: numpy.ndarray
    top: numpy.ndarray
    held: numpy.ndarray
    held_top: numpy.ndarray
    currents: numpy.ndarray
    source_ohms: float = SOURCE_OHMS

    def __post_init__(self):
        count = len(self.levels)
        slopes = len(SLOPES)
        shapes = (("plates", (slopes, len(PLATES), count)), ("source", (slopes, count)), ("top", (slopes, count)),
                  ("held", (len(PLATES), count)), ("held_top", (count,)), ("currents", (count,)))
        for name, shape in shapes:
            if numpy.shape(getattr(self, name)) != shape:
                raise TrackingError(f"{name} is not one figure a level{' and plate' if len(shape) > 2 else ''}")
        if count < 3 or numpy.any(numpy.diff(self.levels) <= 0):
            raise TrackingError(f"levels must rise, at least three of them: {list(self.levels)}")
        for name, _ in shapes:
            if not numpy.all(numpy.isfinite(getattr(self, name))):
                raise TrackingError(f"{name} is not a number")
        if numpy.any(self.plates <= 0) or numpy.any(self.source < 0) or numpy.any(self.top < 0):
            raise TrackingError("a lag is not positive")
        if not (math.isfinite(self.source_ohms) and self.source_ohms >= 0):
            raise TrackingError(f"no source of {self.source_ohms} ohm")

    def current(self, vin):
        """Input current into vin in amperes, with the source held at vin (volts)."""
        return numpy.interp(numpy.asarray(vin, dtype=float), self.levels, self.currents)

    def with_source(self, ohms):
        """The path fed from another source resistance.

        The source's own lag scales with it, and so does its static drop, which is found again at
        each level because the input current follows the pin's voltage.
        """
        if not (math.isfinite(ohms) and ohms >= 0):
            raise TrackingError(f"no source of {ohms} ohm")
        if self.source_ohms == 0:
            raise TrackingError("a path read without a source cannot be given one")
        ratio = ohms / self.source_ohms
        own = -self.source_ohms * self.currents
        pins = self.levels + own
        drop = numpy.zeros(len(self.levels))
        for _ in range(SOURCE_ITERATIONS):
            following = -ohms * numpy.interp(self.levels + drop, pins, self.currents)
            settled = numpy.max(numpy.abs(following - drop)) < 1e-9
            drop = following
            if settled:
                break
        else:
            raise TrackingError(f"the input's static drop through {ohms:.0f} ohm does not settle")
        return replace(self, plates=self.plates + (ratio - 1) * self.source[:, None, :], source=ratio * self.source,
                       held=self.held + (drop - own), source_ohms=float(ohms))

    def taus(self, vin, rising=True):
        """Time constant of each plate at inputs vin, one row a plate, on a rising or falling input."""
        vin = numpy.asarray(vin, dtype=float)
        return numpy.where(rising, self._at(vin, self.plates[0]), self._at(vin, self.plates[1]))

    def top_lag(self, vin, rising=True):
        vin = numpy.asarray(vin, dtype=float)
        return numpy.where(rising, numpy.interp(vin, self.levels, self.top[0]),
                           numpy.interp(vin, self.levels, self.top[1]))

    def offsets(self, vin):
        """Each plate's static offset from the source at inputs vin, one row a plate."""
        return self._at(numpy.asarray(vin, dtype=float), self.held)

    def top_offset(self, vin):
        return numpy.interp(numpy.asarray(vin, dtype=float), self.levels, self.held_top)

    def lag(self, vin, gain, rising=True):
        """Lag of the sampled input behind a slow ramp, in seconds, with gain = dvx / dvin."""
        return UNITS @ self.taus(vin, rising) / INPUT_UNITS + self.top_lag(vin, rising) / gain

    def offset(self, vin, gain):
        """Static offset of the sampled input from the source at inputs vin, in volts."""
        return UNITS @ self.offsets(vin) / INPUT_UNITS - self.top_offset(vin) / gain

    def _at(self, vin, rows):
        return numpy.stack([numpy.interp(vin, self.levels, row) for row in rows])


FIGURE = re.compile(r"^(?:level_v|(rising|falling)_(\w+?)_ns|held_(\w+?)_mv)_(\d+) = (\S+)$", re.M)


def read(text):
    """The path from the printed figures of benches/tracking.sp."""
    found = {}
    for match in FIGURE.finditer(text):
        slope, lag_node, held_node, level, value = match.groups()
        if slope:
            key = (slope, lag_node)
        elif held_node:
            key = ("held", held_node)
        else:
            key = ("level", "v")
        key += (int(level),)
        if key in found:
            raise TrackingError(f"{match.group(0)} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise TrackingError(f"unread figure {match.group(0)}") from None
    levels = sorted({key[2] for key in found})
    if not levels:
        failed = re.search(r"^tracking: .*$", text, re.M)
        raise TrackingError(failed.group(0) if failed else "the tracking run printed no lag")
    if levels != list(range(len(levels))):
        raise TrackingError(f"levels {levels} are not numbered from 0 without a gap")
    kinds = [("level", "v")] + [(kind, node) for kind in SLOPES + ("held",) for node in NODES]
    missing = [f"{kind} {node} at level {level}" for level in levels for kind, node in kinds
               if (kind, node, level) not in found]
    if missing:
        raise TrackingError(f"the tracking run printed no {', '.join(missing[:4])}")
    ohms = re.findall(r"^source_ohm = (\S+)$", text, re.M)
    if len(ohms) != 1:
        raise TrackingError(f"the tracking run printed {len(ohms)} source resistances, not one")
    try:
        source_ohms = float(ohms[0])
    except ValueError:
        raise TrackingError(f"unread source resistance {ohms[0]}") from None
    if not (math.isfinite(source_ohms) and source_ohms > 0):
        raise TrackingError(f"the tracking run's source of {source_ohms} ohm")

    def row(kind, node, scale=1.0):
        return numpy.array([found[(kind, node, level)] for level in levels]) * scale

    def lags(node):
        return numpy.stack([row(slope, node, 1e-9) for slope in SLOPES])

    path = Path(levels=row("level", "v"), plates=numpy.stack([lags(plate) for plate in PLATES], axis=1),
                source=lags("source"), top=lags("top"),
                held=numpy.stack([row("held", plate, 1e-3) for plate in PLATES]),
                held_top=row("held", "top", 1e-3), currents=-row("held", "source", 1e-3) / source_ohms,
                source_ohms=source_ohms)
    if path.levels[0] > 0 or path.levels[-1] < 1:
        raise TrackingError(f"levels {path.levels[0]} to {path.levels[-1]} V do not cover 0 to 1 V")
    return path


def block_run(folder, root, header_text, netlist):
    """Run benches/tracking.sp at the header's corner and read its path."""
    text = bench.batch(folder, root, "tracking", header_text, netlist, "benches/tracking.sp")
    return read(text)


# tracking through the window

def start_plates(previous, vref):
    """Plate voltages when sample rises: the last code's MSB nibble, the input unit at vssa."""
    previous = numpy.asarray(previous)
    plates = numpy.zeros((len(PLATES),) + previous.shape)
    for row, bit in enumerate((7, 6, 5, 4)):
        plates[row] = vref * ((previous >> bit) & 1)
    return plates


@dataclass(frozen=True)
class Windows:
    """The path's response over each sampling window, split as plates = decay x start + driven.

    The split is exact because the time constants follow the input alone, so each plate is a
    linear system of its own start. The static offsets at the instant are added to the plates
    as they are sampled.
    """

    decay: numpy.ndarray
    driven: numpy.ndarray
    opening: numpy.ndarray
    vin: numpy.ndarray
    taus: numpy.ndarray
    top: numpy.ndarray
    offsets: numpy.ndarray
    top_offset: numpy.ndarray

    def plates(self, previous, vref):
        """Plate voltages at the instants, without their static offsets. A negative previous code
        means that the plates were already tracking when the window opened (after the wake count)."""
        previous = numpy.asarray(previous)
        if previous.shape != self.vin.shape:
            raise TrackingError("one previous code a sampling instant")
        start = numpy.where(previous < 0, self.opening, start_plates(previous, vref))
        return self.decay * start + self.driven

    def sampled(self, previous, vref, gain):
        """Input in volts that each conversion starts from: the plates by their units, less vx - vn."""
        plates = self.plates(previous, vref)
        rates = (self.vin - plates) / self.taus
        top = self.top * (UNITS @ rates / INPUT_UNITS) + self.top_offset
        return UNITS @ (plates + self.offsets) / INPUT_UNITS - top / gain


def windows(path, voltage, instants, window=WINDOW, step=STEP):
    """Integrate every plate through the window before each instant.

    Each step is exact for a first-order path under an input that is linear over the step, and
    takes the lags of the input's slope over it.
    """
    instants = numpy.asarray(instants, dtype=float)
    count = max(1, int(math.ceil(window / step - 1e-9)))
    step = window / count
    time = instants - window
    before = voltage(time)
    opening = before
    decay = numpy.ones((len(PLATES),) + instants.shape)
    driven = numpy.zeros((len(PLATES),) + instants.shape)
    rising = numpy.ones(instants.shape, dtype=bool)
    for _ in range(count):
        time = time + step
        after = voltage(time)
        slope = (after - before) / step
        rising = slope >= 0
        taus = path.taus(0.5 * (before + after), rising)
        factor = numpy.exp(-step / taus)
        decay = decay * factor
        driven = after - slope * taus + (driven - before + slope * taus) * factor
        before = after
    return Windows(decay, driven, opening, before, path.taus(before, rising), path.top_lag(before, rising),
                   path.offsets(before), path.top_offset(before))


def codes(converter, path, trim, voltage, instants, rng=None):
    """Codes of the converter for a source voltage(t) sampled at the instants, in order."""
    return solve(converter, path, trim, voltage, instants, rng)[0]


def solve(converter, path, trim, voltage, instants, rng=None):
    """Codes and sampled inputs (volts) of a record.

    Each conversion starts from the plates that the last code left, so the record is solved
    again until the previous codes that it assumes are the ones it gives. The first code does
    not depend on them, so pass k has the first k codes right and the passes are bounded by
    the record's length.
    """
    instants = numpy.asarray(instants, dtype=float)
    vref = converter.vref
    gain = converter.array.input_gain(trim)
    responses = windows(path, voltage, instants)
    ideal = numpy.clip(numpy.floor(responses.vin * measure.CODES / vref), 0, measure.CODES - 1).astype(int)
    previous = numpy.concatenate([[-1], ideal[:-1]])
    for _ in range(len(instants) + 1):
        vin = responses.sampled(previous, vref, gain)
        result = converter.codes(vin * measure.CODES / vref, trim, copy.deepcopy(rng))
        following = numpy.concatenate([[-1], result[:-1]])
        if numpy.array_equal(following, previous):
            return result, vin
        previous = following
    raise TrackingError("the record's previous codes never settled")


# sine records

@dataclass(frozen=True)
class Sine:
    frequency: float
    amplitude: float
    offset: float
    phase: float = 0.0

    def voltage(self, time):
        return self.offset + self.amplitude * numpy.sin(2 * math.pi * self.frequency * numpy.asarray(time) + self.phase)


def code_difference(model_codes, transistor_codes):
    """Worst |model - transistor| in codes over one record."""
    model_codes, transistor_codes = list(model_codes), list(transistor_codes)
    if not transistor_codes or len(model_codes) != len(transistor_codes):
        raise TrackingError(f"{len(model_codes)} model codes against {len(transistor_codes)} from the transistors")
    for code in model_codes + transistor_codes:
        if isinstance(code, (bool, numpy.bool_)) or not isinstance(code, (int, numpy.integer)) \
                or not 0 <= code < measure.CODES:
            raise TrackingError(f"not an 8-bit code: {code!r}")
    return max(abs(int(first) - int(second)) for first, second in zip(model_codes, transistor_codes))


def sine_difference(records, converter, path, trim):
    """Worst difference between the transistors' codes of the sine bench's records and the model's
    at the same sampling instants (seconds), and the model's codes of each record.

    records holds one (instants, codes) pair a record, in record order, and each record is solved
    from its own first conversion, as its transient runs.
    """
    records = list(records)
    if len(records) != sine.RECORDS:
        raise TrackingError(f"{len(records)} records of the sine, not {sine.RECORDS}")
    worst, modelled = 0, []
    for record, (instants, transistor_codes) in enumerate(records):
        if len(instants) != len(transistor_codes):
            raise TrackingError(f"{len(instants)} sampling instants for {len(transistor_codes)} codes in record {record}")
        model_codes = codes(converter, path, trim, lambda time, record=record: sine.voltage(time, converter.vref, record),
                            instants)
        worst = max(worst, code_difference(list(model_codes), list(transistor_codes)))
        modelled.append([int(code) for code in model_codes])
    return worst, modelled


def sine_error(converter, path, trim, samples, cycles, amplitude, source_ohms=None):
    """Worst residue in LSB of the sampled input of a coherent sine about vref / 2, after the fit.

    The plates start each window from the noiseless model's previous code, and the first from
    tracking.
    """
    if source_ohms is not None:
        path = path.with_source(source_ohms)
    vref = converter.vref
    record = Sine(cycles / (samples * PERIOD), amplitude, vref / 2, 0.1)
    instants = numpy.arange(samples) * PERIOD
    _, vin = solve(converter, path, trim, record.voltage, instants)
    _, residues = measure.sine_least_squares(instants, vin, record.frequency)
    return float(numpy.max(numpy.abs(residues))) * measure.CODES / vref


def dc_error(converter, path, trim, levels, source_ohms=None):
    """Worst |sampled input - source| in LSB over DC inputs at the levels (volts).

    Each window starts from the plates of the code that the input itself converts to, as when a
    held input is converted again and again.
    """
    if source_ohms is not None:
        path = path.with_source(source_ohms)
    vref = converter.vref
    levels = numpy.asarray(levels, dtype=float)
    if levels.ndim != 1 or not len(levels) or not numpy.all(numpy.isfinite(levels)):
        raise TrackingError("no DC levels to read")
    responses = windows(path, lambda time: numpy.broadcast_to(levels, numpy.shape(time)),
                        numpy.full(levels.shape, PERIOD))
    previous = converter.codes(levels * measure.CODES / vref, trim)
    sampled = responses.sampled(previous, vref, converter.array.input_gain(trim))
    return float(numpy.max(numpy.abs(sampled - levels))) * measure.CODES / vref


def largest_source(error, limit=0.5, grid=(0, 250, 500, 1e3, 2e3, 4e3, 8e3, 16e3, 32e3, 64e3, 128e3, 256e3),
                   steps=10):
    """Largest source resistance (ohm) at which error(ohms) stays within the limit.

    The grid finds the first resistance that fails, and bisection refines the one below it.
    Returns 0 when even the grid's first fails, and the grid's last when none fails.
    """
    passing = None
    for ohms in grid:
        if error(ohms) > limit:
            break
        passing = ohms
    else:
        return grid[-1]
    if passing is None:
        return 0.0
    failing = ohms
    for _ in range(steps):
        middle = 0.5 * (passing + failing)
        if error(middle) > limit:
            failing = middle
        else:
            passing = middle
    return passing
