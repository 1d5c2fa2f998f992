#!/usr/bin/env python3
"""model: DNL after trim over mismatch draws, SNDR near Nyquist through the sampling path, and noise
and offset in LSB.

ngspice has no periodic noise analysis, so the noise figures are estimates: .noise of the
preamplifier with its bias and the latch as load, integrated over its own bandwidth, and kT/C of
the resets.
"""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

import numpy  # noqa: E402

from parsa import bench, measure, model, tracking, trim  # noqa: E402
from parsa.ngspice import SimulationError, spiceinit  # noqa: E402

DRAWS = 40
THRESHOLD_JOBS = 4
WEIGHT_CODES = (0, 7)
SINE_SAMPLES = 4096
SINE_CYCLES = 2039
SINE_DBFS = -0.5

# sine error of the sampled input at 0.49 V, a shorter record for the source search, and DC
# inputs a quarter LSB apart
ERROR_AMPLITUDE = 0.49
ERROR_LIMIT_LSB = 0.5
SEARCH_SAMPLES = 1024
SEARCH_CYCLES = 509
DC_LEVELS = 1025

# 64 codes of 31 cycles as run on the whole converter, and codes near 150 on each slope from a
# longer record at about the same frequency
RECORD_SAMPLES = 64
RECORD_CYCLES = 31
SLOPE_SAMPLES = 1024
SLOPE_CYCLES = 495
SLOPE_CODE = 150
SLOPE_BAND = 5


def draw_name(index):
    return f"mismatch_{index:02d}"


def batch(env, name, header_text, body_path, wanted):
    """Run one deck in a batch ngspice of its own and return the figures it printed."""
    printed = bench.batch(env["folder"], ROOT, name, header_text, env["netlist"], body_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise SimulationError(f"{name} printed no {', '.join(missing)}")
    return {figure: float(figures[figure]) for figure in wanted}


def with_mos_mismatch(header_text, seed):
    """The corner's header with the kit's MOS mismatch sections and a seed of its own."""
    text, count = re.subn(r"(?mi)^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", header_text)
    if count != 2:
        raise SimulationError("the header has no two MOS corner sections to set to mismatch")
    text, count = re.subn(r"(?mi)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise SimulationError("the header has no single seed option")
    return text


def preamplifier(env):
    header = open(env["header"]).read()
    figures = batch(env, "preamp_noise", header, "benches/preamp_noise.sp",
                    ["preamp_gain", "preamp_bandwidth_mhz", "preamp_input_noise_uv", "preamp_offset_uv", "rppd_ohm",
                     "rppd_noise_v"])
    thermal = math.sqrt(4 * model.BOLTZMANN * (env["temp"] + 273.15) * figures["rppd_ohm"])
    figures["rppd_noise_ratio"] = figures["rppd_noise_v"] / thermal

    def threshold(index):
        printed = batch(env, f"threshold_{draw_name(index)}", with_mos_mismatch(header, index),
                        "benches/preamp_offset.sp", ["preamp_threshold_uv"])
        return printed["preamp_threshold_uv"] * 1e-6

    # the seeds' runs are short and apart, so a few go side by side
    with ThreadPoolExecutor(max_workers=THRESHOLD_JOBS) as pool:
        found = list(pool.map(threshold, range(1, DRAWS + 1)))
    thresholds = {draw_name(index): value for index, value in zip(range(1, DRAWS + 1), found)}
    return figures, thresholds


def trimmed_draw(array, vref, threshold, first_shifts):
    converter = model.Converter(array, vref, model.Comparator(threshold=threshold, first_shifts=first_shifts))
    search = trim.search(converter.convert)
    levels = converter.transitions(search.trim)
    return converter, search, levels


def record_figures(converter, path, trim_code, samples, cycles):
    """Codes of a 0.49 V sine about vref / 2 through the path, with the residues of their fit."""
    vref = converter.vref
    sine = tracking.Sine(cycles / (samples * tracking.PERIOD), ERROR_AMPLITUDE, vref / 2, 0.1)
    instants = numpy.arange(samples) * tracking.PERIOD
    codes = tracking.codes(converter, path, trim_code, sine.voltage, instants)
    residues = numpy.asarray(measure.sine_least_squares(instants, codes, sine.frequency)[1])
    rising = numpy.cos(2 * math.pi * sine.frequency * instants + sine.phase) > 0
    return codes - residues, residues, rising


def sampling_path(array, vref, path):
    """Figures of the sampling path on the nominal array at its own trim code, without noise."""
    converter = model.Converter(array, vref)
    code = trim.search(converter.convert).trim
    levels = numpy.linspace(0, 1, 11) * vref
    gain = array.input_gain(code)
    lags = {slope: path.lag(levels, gain, slope == "rising") * 1e9 for slope in tracking.SLOPES}
    for slope in tracking.SLOPES:
        print(f"sampling path at trim {code}, lag of the sampled input on a {slope} input at 0 to 1 V: "
              + " ".join(f"{lag:.2f}" for lag in lags[slope]) + " ns")
    print("static offset of the sampled input with the source held at 0 to 1 V: "
          + " ".join(f"{offset * 1e6:.1f}" for offset in path.offset(levels, gain)) + f" uV through "
          f"{path.source_ohms:.0f} ohm")

    # the whole converter's record, and codes near 150 on each slope
    record, residues, _ = record_figures(converter, path, code, RECORD_SAMPLES, RECORD_CYCLES)
    rms = math.sqrt(float(numpy.mean(residues ** 2)))
    signal = float(numpy.std(record))
    fitted, slope_residues, rising = record_figures(converter, path, code, SLOPE_SAMPLES, SLOPE_CYCLES)
    near = numpy.abs(fitted - SLOPE_CODE) <= SLOPE_BAND
    if not numpy.any(near & rising) or not numpy.any(near & ~rising):
        raise tracking.TrackingError(f"no code within {SLOPE_BAND} of {SLOPE_CODE} on one of the slopes")

    # errors at 1 kohm, and the largest sources that keep a DC input and the sine within the limit
    dc_levels = numpy.linspace(0, vref, DC_LEVELS)

    def dc_error(ohms):
        return tracking.dc_error(converter, path, code, dc_levels, ohms)

    def search_error(ohms):
        return tracking.sine_error(converter, path, code, SEARCH_SAMPLES, SEARCH_CYCLES, ERROR_AMPLITUDE, ohms)

    error = tracking.sine_error(converter, path, code, SINE_SAMPLES, SINE_CYCLES, ERROR_AMPLITUDE)
    largest_dc = tracking.largest_source(dc_error, ERROR_LIMIT_LSB)
    largest_sine = tracking.largest_source(search_error, ERROR_LIMIT_LSB)
    for name, largest in (("DC input", largest_dc), ("sine", largest_sine)):
        if largest == 0:
            print(f"sampling path: no source resistance keeps the {name}'s error within {ERROR_LIMIT_LSB} LSB")
    figures = {
        "path_lag_min_ns": float(min(numpy.min(lag) for lag in lags.values())),
        "path_lag_max_ns": float(max(numpy.max(lag) for lag in lags.values())),
        "record64_rms_lsb": rms,
        "record64_worst_lsb": float(numpy.max(numpy.abs(residues))),
        "record64_sinad_db": 20 * math.log10(signal / rms),
        "slope150_rising_lsb": float(numpy.mean(slope_residues[near & rising])),
        "slope150_falling_lsb": float(numpy.mean(slope_residues[near & ~rising])),
        "dc_error_lsb": dc_error(path.source_ohms),
        "sine_error_lsb": error,
        "source_max_dc_kohm": largest_dc / 1e3,
        "source_max_sine_kohm": largest_sine / 1e3,
    }
    for level in levels:
        figures[f"input_current_na_{round(level * 1e3)}"] = float(path.current(level)) * 1e9
    return figures


def main():
    env = bench.signoff_environment("model")
    if len(sys.argv) > 1:
        try:
            if sys.argv[1] == "weights":
                result = bench.dac_weights(env["folder"], ROOT, env["header"], env["netlist"],
                                           [int(code) for code in sys.argv[2:]])
            elif sys.argv[1] == "first":
                result = bench.first_shifts(env["folder"], ROOT, bench.header_at(env["header"]), env["netlist"])
            else:
                raise SystemExit(f"model: unknown sequence {sys.argv[1]}")
        except (SimulationError, measure.MeasurementError) as error:
            raise SystemExit(f"model: {error}")
        print(json.dumps(result))
        return

    spiceinit(env["folder"])
    # the weight runs in a process of their own, beside the preamplifier runs
    weight_sequence = ["weights", *WEIGHT_CODES]
    process = bench.start_sequence(__file__, weight_sequence)
    first_process = bench.start_sequence(__file__, ["first"])
    try:
        preamp, thresholds = preamplifier(env)
        path = tracking.block_run(env["folder"], ROOT, bench.header_at(env["header"]), env["netlist"])
    except (SimulationError, tracking.TrackingError, OSError) as error:
        process.kill()
        first_process.kill()
        raise SystemExit(f"model: {error}")
    runs = bench.sequence_result("model", process, weight_sequence)
    first_shifts = tuple(bench.sequence_result("model", first_process, ["first"]))
    for name, shift in zip(bench.FIRST_SHIFTS, first_shifts):
        print(f"{name} = {shift}")

    try:
        array = model.at_corner(env["header"], env["netlist"], env["temp"], runs["weights"], runs["lsb_vx_mv"],
                                env["vref"])
    except (OSError, model.ModelError) as error:
        raise SystemExit(f"model: {error}")
    vref = env["vref"]

    # model against its own weight runs
    misfit = max(abs(fitted - read) for code, read_weights in runs["weights"].items()
                 for fitted, read in zip(array.weights(int(code)), read_weights))
    print(f"fit: vx_extra {array.vx_extra * 1e15:.2f} fF, vl_extra {array.vl_extra * 1e15:.2f} fF, "
          f"off trim plate {array.trim_off * 1e15:.2f} fF")
    for code in model.TRIM_CODES:
        print(f"trim {code}: first rollover step {measure.rollover_steps(array.weights(code))[0]:.4f} LSB, "
              f"worst {measure.rollover_error(array.weights(code)):+.4f} LSB (nominal array)")

    # mismatch draws, each trimmed by the search
    dnl, inl, chosen = {}, {}, {}
    for index in range(1, DRAWS + 1):
        name = draw_name(index)
        try:
            _, search, levels = trimmed_draw(array.drawn(name), vref, thresholds[name], first_shifts)
            dnl[name] = measure.dnl_from_transitions(levels)
            inl[name] = measure.inl_from_transitions(levels)
        except (model.ModelError, trim.SearchError, measure.MeasurementError) as error:
            raise SystemExit(f"model: draw {name}: {error}")
        chosen[name] = search.trim
        print(f"{name}: trim {search.trim}, widths {search.widths}, dnl {measure.worst(dnl[name]):+.4f} LSB, "
              f"inl {measure.worst(inl[name]):+.4f} LSB, threshold {thresholds[name] * 1e3:+.3f} mV")
    worst = model.worst_draw(dnl)

    # noise at the worst draw's trim code
    drawn = array.drawn(worst)
    code = chosen[worst]
    lsb_vx = drawn.lsb_vx(vref, code)
    kt_c = model.ktc_noise(drawn, code, env["temp"])
    comparator_noise = preamp["preamp_input_noise_uv"] * 1e-6
    noise = math.hypot(kt_c, comparator_noise)

    comparator = model.Comparator(threshold=thresholds[worst], noise=comparator_noise, first_shifts=first_shifts)
    converter = model.Converter(drawn, vref, comparator, sample_noise=kt_c)
    rng = numpy.random.default_rng(model.CONVERSION_NOISE_SEED)
    try:
        codes = model.sine_record(converter, code, SINE_SAMPLES, SINE_CYCLES, SINE_DBFS, rng, path)
        sndr = measure.sndr(codes, SINE_CYCLES)
        bins = measure.spectrum(codes, SINE_CYCLES)
        sampling = sampling_path(array, vref, path)
    except (measure.MeasurementError, tracking.TrackingError) as error:
        raise SystemExit(f"model: {error}")

    offsets = numpy.array([thresholds[draw_name(index)] for index in range(1, DRAWS + 1)]) / lsb_vx
    print(f"worst draw: {worst} at trim {code}")
    print(f"trim codes chosen: {[chosen[draw_name(index)] for index in range(1, DRAWS + 1)]}")
    print(f"dnl_max_lsb = {max(abs(value) for value in dnl[worst])}")
    print(f"inl_max_lsb = {max(abs(value) for value in inl[worst])}")
    print(f"sndr_db = {sndr}")
    print(f"lsb_vx_mv = {lsb_vx * 1e3}")
    print(f"kt_c_uv = {kt_c * 1e6}")
    print(f"comparator_noise_uv = {comparator_noise * 1e6}")
    print(f"noise_lsb = {noise / lsb_vx}")
    print(f"preamp_gain = {preamp['preamp_gain']}")
    print(f"preamp_bandwidth_mhz = {preamp['preamp_bandwidth_mhz']}")
    print(f"offset_nominal_lsb = {preamp['preamp_offset_uv'] * 1e-6 / lsb_vx}")
    print(f"offset_mean_lsb = {float(numpy.mean(offsets))}")
    sigma = float(numpy.std(offsets, ddof=1))
    low, high = measure.sigma_interval(sigma, DRAWS)
    print(f"offset_sigma_lsb = {sigma}")
    print(f"offset_sigma_low_lsb = {low}")
    print(f"offset_sigma_high_lsb = {high}")
    print(f"offset_sigma_mv = {sigma * lsb_vx * 1e3}")
    print(f"rppd_noise_ratio = {preamp['rppd_noise_ratio']}")
    print(f"weight_misfit_lsb = {misfit}")
    for name, value in sampling.items():
        print(f"{name} = {value}")

    codes_axis = list(range(measure.CODES))
    curves = {
        "codes": codes_axis,
        "dnl_lsb": [None] + list(dnl[worst]) + [None],
        "inl_lsb": [None] + list(inl[worst]),
        "draw": worst,
        "spectrum_bins": list(range(len(bins))),
        "spectrum_dbfs": bins,
        "sndr_db": sndr,
        "corner": env["corner"],
    }
    with open(os.path.join(env["folder"], "curves.json"), "w") as handle:
        json.dump(curves, handle)


if __name__ == "__main__":
    main()
