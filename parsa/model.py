"""Charge model of the split array and the comparator, with the capacitors of the drawn array.

After sampling, vx and vl float, and so does every trim plate whose switch is off. Their charge is
fixed, so a step of the driven bottom plates moves them by

    C_ff dv_f + C_fd dv_d = 0,   dv_f = -C_ff^-1 C_fd dv_d

where C is the nodal capacitance matrix of the array and the devices on it, f the floating nodes
and d the driven ones. The row of vx gives each bottom plate's gain at the comparator. With the
bridge alone between the halves this is vdac = vref (M + r L) / 16, r = Cb / (Cb + C_L).
"""

import math
import re
import zlib
from dataclasses import dataclass, field, replace

import numpy

from parsa import measure, tracking

BOLTZMANN = 1.380649e-23
BITS = measure.BITS
CODES = measure.CODES

MSB_PLATES = ("bm3", "bm2", "bm1", "bm0")
LSB_PLATES = ("bl3", "bl2", "bl1", "bl0")
INPUT_PLATES = MSB_PLATES + ("bi",)
DRIVEN = MSB_PLATES + ("bi",) + LSB_PLATES
TRIM_PLATES = ("tb2", "tb1", "tb0")
TRIM_CODES = tuple(range(8))
FLOATING = ("vx", "vl")

# kit cap_cmim: area and edge densities at typical, temperature coefficients, and the
# mismatch sigma of one draw an instance, 1% over the square root of the area in um2
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
MIM_TC1, MIM_TC2, MIM_TNOM = 3.6e-6, 2e-9, 27.0
MIM_MISMATCH = 0.01

# named seeds of the mismatch draws and of the noise in conversions
ARRAY_MISMATCH_SEED = 31
CONVERSION_NOISE_SEED = 47


class ModelError(ValueError):
    pass


def mim_farads(width_um, length_um, area_density=MIM_AREA, temp=MIM_TNOM):
    """Capacitance of one cap_cmim, as the kit's model gives it."""
    if not (width_um > 0 and length_um > 0 and area_density > 0):
        raise ModelError(f"bad MIM {width_um} x {length_um} um at {area_density} F/um2")
    heat = temp - MIM_TNOM
    nominal = area_density * width_um * length_um + MIM_EDGE * 2 * (width_um + length_um)
    return nominal * (1 + MIM_TC1 * heat + MIM_TC2 * heat ** 2)


def seed(name):
    """numpy seed of a named draw, the same on every machine."""
    return [ARRAY_MISMATCH_SEED, zlib.crc32(name.encode())]


@dataclass(frozen=True)
class Mim:
    top: str
    bottom: str
    width: float
    length: float

    @property
    def area(self):
        return self.width * self.length


@dataclass
class Array:
    """Capacitors of the array between named nodes, with the devices' capacitance added by fitting.

    vx_extra and vl_extra are the preamplifier input, resets and wiring that the extracted array
    leaves out, and trim_off the capacitance of an off trim plate through its switch.
    """

    mims: list
    couplings: list
    area_density: float = MIM_AREA
    temp: float = MIM_TNOM
    scale: numpy.ndarray = None
    vx_extra: float = 0.0
    vl_extra: float = 0.0
    vn_extra: float = 0.0
    trim_off: float = 1e-15
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        if self.scale is None:
            self.scale = numpy.ones(len(self.mims))
        if len(self.scale) != len(self.mims):
            raise ModelError("one mismatch factor a capacitor")
        for node in DRIVEN + ("vx", "vl"):
            if not any(node in (mim.top, mim.bottom) for mim in self.mims):
                raise ModelError(f"no capacitor on {node}")

    def values(self):
        nominal = numpy.array([mim_farads(mim.width, mim.length, self.area_density, self.temp) for mim in self.mims])
        return nominal * self.scale

    def with_(self, **changes):
        return replace(self, _cache={}, **changes)

    def drawn(self, name):
        """A copy with one mismatch draw per capacitor, from the draw's named seed."""
        rng = numpy.random.default_rng(seed(name))
        areas = numpy.array([mim.area for mim in self.mims])
        return self.with_(scale=1 + MIM_MISMATCH * rng.standard_normal(len(self.mims)) / numpy.sqrt(areas))

    def branches(self, trim):
        """Every capacitance as (node, node, farads), the devices and off trim plates included."""
        if trim not in TRIM_CODES:
            raise ModelError(f"no trim code {trim!r}")
        branches = [(mim.top, mim.bottom, value) for mim, value in zip(self.mims, self.values())]
        branches += list(self.couplings)
        branches += [("vx", "vssa", self.vx_extra), ("vl", "vssa", self.vl_extra), ("vn", "vssa", self.vn_extra)]
        branches += [(plate, "vssa", self.trim_off) for plate in self.off_plates(trim)]
        return branches

    def off_plates(self, trim):
        """Trim plates that float at this code, because their switches are off."""
        drawn = {mim.bottom for mim in self.mims}
        return [plate for plate, bit in zip(TRIM_PLATES, (4, 2, 1)) if not trim & bit and plate in drawn]

    def matrix(self, trim):
        """Nodal capacitance matrix of the floating nodes against themselves and the driven plates."""
        floating = list(FLOATING) + self.off_plates(trim)
        index = {node: position for position, node in enumerate(floating + list(DRIVEN))}
        size = len(index)
        matrix = numpy.zeros((size, size))
        for first, second, farads in self.branches(trim):
            for node, other in ((first, second), (second, first)):
                if node in index:
                    matrix[index[node], index[node]] += farads
                    if other in index:
                        matrix[index[node], index[other]] -= farads
        count = len(floating)
        return matrix[:count, :count], matrix[:count, count:]

    def gains(self, trim):
        """dvx / dv of each driven plate, in DRIVEN's order."""
        if trim not in self._cache:
            own, driven = self.matrix(trim)
            self._cache[trim] = -numpy.linalg.solve(own, driven)[0]
        return self._cache[trim]

    def input_gain(self, trim):
        gains = self.gains(trim)
        return sum(gains[DRIVEN.index(plate)] for plate in INPUT_PLATES)

    def weights(self, trim):
        """Bit weights in LSB, MSB first, with the 16 input units as 256 LSB (as the weight deck reads them)."""
        gains = self.gains(trim)
        order = [DRIVEN.index(plate) for plate in MSB_PLATES + LSB_PLATES]
        return list(256 * gains[order] / self.input_gain(trim))

    def lsb_vx(self, vref, trim):
        """One LSB of input at vx, in volts."""
        return self.input_gain(trim) * vref / 256

    def node_capacitance(self, node, trim):
        """Total capacitance on a node with every other node held, as its reset switch sees it."""
        return sum(farads for first, second, farads in self.branches(trim) if node in (first, second)
                   and first != second)


def read_array(netlist_text, cell="cap_array"):
    """MIMs and coupling capacitors of the extracted array's subcircuit."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no .subckt {cell} in the netlist")
    mims, couplings = [], []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0][0] in "Xx" and "cap_cmim" in words:
            sizes = dict(re.findall(r"\b([wl])=([\d.eE+-]+)u\b", line))
            if set(sizes) != {"w", "l"} or len(words) < 4:
                raise ModelError(f"unread MIM line: {line}")
            mims.append(Mim(words[1], words[2], float(sizes["w"]), float(sizes["l"])))
        elif words[0][0] in "Cc" and len(words) >= 4:
            value = words[3]
            try:
                farads = float(value)
            except ValueError:
                raise ModelError(f"unread capacitor value in: {line}") from None
            couplings.append((ground(words[1]), ground(words[2]), farads))
        elif words[0][0] in "Xx" and "cap_cmim" not in words:
            raise ModelError(f"unexpected device in the array: {line}")
    if not mims:
        raise ModelError(f"no cap_cmim in {cell}")
    return mims, couplings


def ground(node):
    return "vssa" if node in ("0", "untied_substrate", "gnd") else node


def corner_area_density(header_text):
    """The corner's cap_carea, read from the kit's cornerCAP.lib section that the header selects."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header_text, re.M | re.I)
    if not match:
        raise ModelError("the header selects no cornerCAP.lib section")
    section = match.group(2)
    with open(match.group(1)) as handle:
        text = handle.read()
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    value = body and re.search(r"^\.param\s+cap_carea\s*=\s*([\d.eE+*-]+)", body.group(1), re.M)
    if not value:
        raise ModelError(f"no cap_carea in section {section}")
    density = 1.0
    for factor in value.group(1).split("*"):
        density *= float(factor)
    return density


# fitting the devices' capacitance to the weight runs

def _solve(function, target, low, high, steps=80):
    """x in [low, high] with function(x) = target, for a monotonic function, by bisection."""
    at_low, at_high = function(low) - target, function(high) - target
    if at_low * at_high > 0:
        raise ModelError(f"no fit between {low:.3g} and {high:.3g} ({at_low:.4g}, {at_high:.4g})")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        at_middle = function(middle) - target
        if at_middle * at_low > 0:
            low, at_low = middle, at_middle
        else:
            high = middle
    return 0.5 * (low + high)


VL_EXTRA_LOW = -20e-15


def fit(array, weights, lsb_vx_mv, vref):
    """Fit vl_extra (and trim_off with two or more trim codes) to the LSB half's weight sums, and
    vx_extra to one LSB at vx. weights maps trim code to 8 weights, lsb_vx_mv trim code to mV.

    vn gets the same device capacitance as vx, because its preamplifier input and resets are identical.
    """
    weights = {int(code): value for code, value in weights.items()}
    lsb_vx_mv = {int(code): value for code, value in lsb_vx_mv.items()}
    codes = sorted(weights)
    if not codes:
        raise ModelError("no weight runs to fit")
    sums = {code: sum(measure._weights(weights[code])[4:]) for code in codes}

    def lsb_sum(candidate, code):
        return sum(candidate.weights(code)[4:])

    # At ff_hot the off vl reset leaks while each weight is read, which reads as slightly less
    # capacitance on vl, so the fitted vl_extra may fall a little below zero there.
    fitted = array
    if len(codes) == 1:
        code = codes[0]
        extra = _solve(lambda value: lsb_sum(array.with_(vl_extra=value), code), sums[code], VL_EXTRA_LOW, 2e-12)
        fitted = array.with_(vl_extra=extra)
    else:
        # the lowest code has the most plates off and the highest the fewest, so alternate the two fits
        low, high = codes[0], codes[-1]
        trim_off = array.trim_off
        extra = 0.0
        for _ in range(30):
            extra = _solve(lambda value: lsb_sum(array.with_(vl_extra=value, trim_off=trim_off), high), sums[high],
                           VL_EXTRA_LOW, 2e-12)
            trim_off = _solve(lambda value: lsb_sum(array.with_(vl_extra=extra, trim_off=value), low), sums[low],
                              1e-18, 1e-12)
        fitted = array.with_(vl_extra=extra, trim_off=trim_off)
    code = codes[0]
    if code not in lsb_vx_mv:
        raise ModelError(f"no LSB at vx for trim code {code}")
    target = float(lsb_vx_mv[code]) * 1e-3
    vx_extra = _solve(lambda value: fitted.with_(vx_extra=value).lsb_vx(vref, code), target, 0.0, 5e-12)
    return fitted.with_(vx_extra=vx_extra, vn_extra=vx_extra)


def at_corner(header_path, netlist_path, temp, weights, lsb_vx_mv, vref):
    """The extracted array at the corner's MIM density and temperature, fitted to the weight runs."""
    with open(header_path) as handle:
        density = corner_area_density(handle.read())
    with open(netlist_path) as handle:
        mims, couplings = read_array(handle.read())
    return fit(Array(mims, couplings, area_density=density, temp=temp), weights, lsb_vx_mv, vref)


# the converter

@dataclass
class Comparator:
    """Threshold of vx - vn (volts) above which comp is high, and its input-referred noise.

    first_shifts moves the transitions that the first two decisions make, in LSB of the input:
    the MSB's, and bm2's after an MSB of 0 and after an MSB of 1. Those decisions follow every
    plate's step away from vs, and the transistors make them before everything has settled.
    """

    threshold: float = 0.0
    noise: float = 0.0
    first_shifts: tuple = (0.0, 0.0, 0.0)


@dataclass
class Converter:
    array: Array
    vref: float
    comparator: Comparator = field(default_factory=Comparator)
    sample_noise: float = 0.0

    def residue(self, vin, code, trim):
        """vx - vn in volts for inputs vin (volts) and trial codes, after sampling at vcm."""
        gains = self.array.gains(trim)
        vin = numpy.asarray(vin, dtype=float)
        code = numpy.asarray(code)
        total = -self.array.input_gain(trim) * vin
        for bit, plate in enumerate(MSB_PLATES + LSB_PLATES):
            on = (code >> (BITS - 1 - bit)) & 1
            total = total + gains[DRIVEN.index(plate)] * self.vref * on
        return total

    def codes(self, vin_lsb, trim, rng=None):
        """Codes of inputs given in LSB of vref / 256, one successive approximation each."""
        vin = numpy.asarray(vin_lsb, dtype=float) * self.vref / CODES
        sampled = numpy.zeros(vin.shape)
        if rng is not None and self.sample_noise > 0:
            sampled = self.sample_noise * rng.standard_normal(vin.shape)
        code = numpy.zeros(vin.shape, dtype=int)
        shifts = self.comparator.first_shifts
        lsb_vx = self.array.lsb_vx(self.vref, trim) if any(shifts) else 0.0
        msb, after_low, after_high = (lsb_vx * shift for shift in shifts)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            residue = self.residue(vin, trial, trim) + sampled
            if rng is not None and self.comparator.noise > 0:
                residue = residue + self.comparator.noise * rng.standard_normal(vin.shape)
            # a transition moved down needs a larger residue to clear its bit
            threshold = self.comparator.threshold
            if bit == BITS - 1:
                threshold = threshold - msb
            elif bit == BITS - 2:
                threshold = threshold - numpy.where(code >> (BITS - 1), after_high, after_low)
            code = numpy.where(residue > threshold, code, trial)
        return code

    def convert(self, vin_lsb, trim):
        """One noiseless conversion, as the trim search calls it."""
        return int(self.codes(numpy.array([vin_lsb]), trim)[0])

    def transitions(self, trim, steps=40):
        """Input in LSB at which each code 1..255 is first reached, by bisection on all of them at once."""
        targets = numpy.arange(1, CODES)
        low = numpy.full(targets.shape, -8.0)
        high = numpy.full(targets.shape, CODES + 8.0)
        if numpy.any(self.codes(low, trim) >= targets) or numpy.any(self.codes(high, trim) < targets):
            raise ModelError("the converter's range misses a code")
        for _ in range(steps):
            middle = 0.5 * (low + high)
            reached = self.codes(middle, trim) >= targets
            high = numpy.where(reached, middle, high)
            low = numpy.where(reached, low, middle)
        return 0.5 * (low + high)


def ktc_noise(array, trim, temp):
    """rms of vx - vn from the resets of vx, vl and vn, in volts.

    Each reset leaves kT C of charge variance on its node with the other nodes held. vx and vl
    then share theirs through the array.
    """
    kt = BOLTZMANN * (temp + 273.15)
    own, _ = array.matrix(trim)
    charges = numpy.zeros(own.shape[0])
    charges[0] = kt * array.node_capacitance("vx", trim)
    charges[1] = kt * array.node_capacitance("vl", trim)
    inverse = numpy.linalg.inv(own)
    vx_variance = float(numpy.sum(inverse[0] ** 2 * charges))
    vn_variance = kt / array.node_capacitance("vn", trim)
    return math.sqrt(vx_variance + vn_variance)


def worst_draw(dnl_by_draw):
    """Name of the draw with the largest |DNL|."""
    if not dnl_by_draw:
        raise ModelError("no draws")
    return max(sorted(dnl_by_draw), key=lambda name: max(abs(value) for value in dnl_by_draw[name]))


def sine_record(converter, trim, samples=4096, cycles=2039, amplitude_dbfs=-0.5, rng=None, path=None):
    """Codes of a coherently sampled sine about mid-scale at 1 MS/s, with its amplitude in dB of full
    scale. Without a sampling path the input is sampled exactly."""
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples / 2:
        raise ModelError(f"{cycles} cycles in {samples} samples are not coherent")
    amplitude = CODES / 2 * 10 ** (amplitude_dbfs / 20)
    if path is None:
        phase = 2 * math.pi * cycles * numpy.arange(samples) / samples
        return converter.codes(CODES / 2 + amplitude * numpy.sin(phase + 0.1), trim, rng)
    lsb = converter.vref / CODES
    sine = tracking.Sine(cycles / (samples * tracking.PERIOD), amplitude * lsb, CODES / 2 * lsb, 0.1)
    instants = numpy.arange(samples) * tracking.PERIOD
    return tracking.codes(converter, path, trim, sine.voltage, instants, rng)


def sine_agreement(records, header_path, netlist_path, temp, weight_runs, path, vref, trim):
    """Worst difference between the transistors' codes of the sine bench and the model's at a trim
    code, with the model's codes of each record, from the corner's block runs: the weight runs as
    bench.dac_weights gives them and the path of tracking.block_run. records holds each record's
    sampling instants on the sine's time and its codes.

    The model runs without mismatch, noise or offset, as the transistors do.
    """
    array = at_corner(header_path, netlist_path, temp, weight_runs["weights"], weight_runs["lsb_vx_mv"], vref)
    return tracking.sine_difference(records, Converter(array, vref), path, trim)
