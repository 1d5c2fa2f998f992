#!/usr/bin/env python3
"""sine: the whole converter on a near-Nyquist sine through the 1 kohm source, at the trim code of its process.

The trim code comes from the search on the charge model, fitted to the DAC's weight runs at trim
codes 0 and 7 in the corner's process at 1.2 V and 27 C, where trim is chosen. Two records of 16
conversions, whose sines are half a phase step apart, run side by side in transients of their own,
and one three-parameter sine fit at the known frequency over all 32 codes leaves each code's
residue. The charge model, set up from the corner's weight runs and the sampling path's deck,
converts the same records at the same instants beside them. Both go to sine.json in the run folder.
"""

import json
import os
import sys
import time

import numpy

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import bench, measure, model, sine, tracking, trim  # noqa: E402
from parsa.ngspice import Session, SimulationError, spiceinit  # noqa: E402

TOP_RESET = "v(xparsa.top_rst)"
WEIGHT_CODES = (0, 7)

# the sampling instant is top_rst's fall in cycle 6, and the code loads in cycle 15
CODE_LOAD = 9 * bench.CLOCK_PERIOD
INSTANT_TOLERANCE = 5e-9

# At ss_cold a latch decision on 0.2 mV at vx stopped a record with "timestep too small", and any
# change of the time steps before it let the same decision through. A record that stops so is run
# again from the start with reltol tightened around each time at which it stopped, because reltol
# 1e-4 throughout would double the CPU of every conversion. ngspice's default reltol is 1e-3.
TIGHT_RELTOL = 1e-4
DEFAULT_RELTOL = 1e-3
TIGHT_MARGIN = 100e-9
RETRIES = 3


def at_trim_conditions(env):
    return env["vdd"] == trim.VDD and env["temp"] == trim.TEMP


def record(env, trim_code, index, stopped=()):
    """Sampling instants and codes of one record's conversions, from one transient.

    stopped holds the times at which earlier runs of the record stopped on too small a time step.
    A run that stops so again returns that time alone.
    """
    folder, vdd, vref = env["folder"], env["vdd"], env["vref"]
    name = f"sine_{index}" + (f"_{len(stopped)}" if stopped else "")
    session = Session(folder, open(os.path.join(folder, f"{name}.log"), "w", buffering=1))
    deck = bench.converter_deck(ROOT, bench.header_at(env["header"]), env["netlist"], vref, 0, trim_code,
                                source=sine.spice_source(vref, index), saves=["xparsa.top_rst"])
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    session.load(f"{name}.sp")

    nominal = sine.instants()
    end = nominal[-1] + CODE_LOAD + bench.SETTLED + 10e-9
    steps = []
    for moment in sorted(stopped):
        steps += [(moment - TIGHT_MARGIN, TIGHT_RELTOL), (moment + TIGHT_MARGIN, DEFAULT_RELTOL)]
    steps.append((end, None))
    first = True
    for until, reltol in steps:
        mark = len(session.lines)
        try:
            session.advance(until, first=first)
        except SimulationError:
            if not any("timestep too small" in line.lower() for line in session.lines[mark:]):
                raise
            return {"stopped_s": session.time()}
        first = False
        if reltol is not None:
            session.command(f"option reltol={reltol}")

    times = numpy.asarray(session.vectors("time"))
    instants = bench.falling_crossings(times, session.vectors(TOP_RESET), vdd / 2)
    if len(instants) < sine.SAMPLES:
        raise SimulationError(f"record {index}: {len(instants)} sampling instants, not {sine.SAMPLES}")
    instants = instants[:sine.SAMPLES]
    if any(abs(instant - expected) > INSTANT_TOLERANCE for instant, expected in zip(instants, nominal)):
        raise SimulationError(f"record {index}: sampling instants {instants} are off the clock's {nominal}")

    bits = [session.vectors(f"v({bit})") for bit in bench.CODE_BITS]
    ready = session.vectors("v(ready)")
    codes = []
    for instant in instants:
        read = instant + CODE_LOAD + bench.SETTLED
        if numpy.interp(read, times, ready) < 0.9 * vdd:
            raise SimulationError(f"record {index}: ready low at the code load {read:.4e} s")
        codes.append(bench.code_at(read, times, bits, vdd))
    return {"instants": instants, "codes": codes, "stopped_s": list(stopped)}


def trim_sequence(env, code):
    """The weight run at one trim code in the corner's process at the conditions of trim."""
    return bench.dac_weights(env["folder"], ROOT, env["header"], env["netlist"], [code], name=f"trim_weights_{code}",
                             vdd=trim.VDD, temp=trim.TEMP)


def block_runs(env):
    """The sampling path's deck and, away from the conditions of trim, the corner's own weight runs."""
    path = bench.batch(env["folder"], ROOT, "tracking", bench.header_at(env["header"]), env["netlist"],
                       "benches/tracking.sp")
    weights = None
    if not at_trim_conditions(env):
        weights = bench.dac_weights(env["folder"], ROOT, env["header"], env["netlist"], WEIGHT_CODES)
    return {"weights": weights, "tracking": path}


def sequence(env, arguments):
    if arguments[0] == "blocks":
        return block_runs(env)
    if arguments[0] == "trim" and len(arguments) == 2:
        return trim_sequence(env, int(arguments[1]))
    if arguments[0] == "record" and len(arguments) >= 3:
        return record(env, int(arguments[2]), int(arguments[1]), [float(moment) for moment in arguments[3:]])
    raise SystemExit(f"sine: unknown sequence {' '.join(arguments)}")


def main():
    env = bench.signoff_environment("sine")
    if len(sys.argv) > 1:
        try:
            print(json.dumps(sequence(env, sys.argv[1:])))
        except (SimulationError, trim.SearchError) as error:
            raise SystemExit(f"sine: {error}")
        return

    # the model's block runs in a process of their own, beside the search and the records
    spiceinit(env["folder"])
    started = [bench.start_sequence(__file__, ["blocks"])]

    def result(process, arguments):
        try:
            return bench.sequence_result("sine", process, arguments)
        except SystemExit:
            for other in started:
                other.kill()
            raise

    def stop(message):
        for process in started:
            process.kill()
        raise SystemExit(f"sine: {message}")

    # the two weight runs of the model's trim search side by side, since the records wait for it
    trims = [["trim", trim_code] for trim_code in WEIGHT_CODES]
    processes = [bench.start_sequence(__file__, arguments) for arguments in trims]
    started.extend(processes)
    runs = {"weights": {}, "lsb_vx_mv": {}}
    for process, arguments in zip(processes, trims):
        found = result(process, arguments)
        runs["weights"].update(found["weights"])
        runs["lsb_vx_mv"].update(found["lsb_vx_mv"])
    try:
        search = trim.model_search(env["header"], env["netlist"], runs, env["vref"])
    except trim.SearchError as error:
        stop(error)
    chosen = {"trim": search.trim, "widths": search.widths, "weights": runs}
    code = chosen["trim"]
    print("trim search on the model: code 15 " + ", ".join(
        f"{float(width):.4f} LSB at trim {trim_code}" for trim_code, width in sorted(chosen["widths"].items())))

    # every record in a process of its own, run again where it stopped on too small a time step
    stopped = {index: [] for index in range(sine.RECORDS)}
    running, found = {}, {}

    def start(index):
        arguments = ["record", index, code, *(f"{moment:.9e}" for moment in stopped[index])]
        process = bench.start_sequence(__file__, arguments)
        started.append(process)
        running[index] = (process, arguments)

    for index in range(sine.RECORDS):
        start(index)
    while running:
        time.sleep(1)
        for index, (process, arguments) in list(running.items()):
            if process.poll() is None:
                continue
            del running[index]
            outcome = result(process, arguments)
            if "codes" in outcome:
                found[index] = outcome
                continue
            if len(stopped[index]) == RETRIES:
                stop(f"record {index} stopped on too small a time step at {stopped[index] + [outcome['stopped_s']]} s")
            print(f"record {index} stopped on too small a time step at {outcome['stopped_s'] * 1e6:.4f} us, run again")
            stopped[index].append(outcome["stopped_s"])
            start(index)
    records = [found[index] for index in range(sine.RECORDS)]
    pairs = [(record_found["instants"], record_found["codes"]) for record_found in records]
    try:
        fit = sine.fit(pairs)
    except measure.MeasurementError as error:
        stop(error)

    blocks = result(started[0], ["blocks"])
    weights = chosen["weights"] if blocks["weights"] is None else blocks["weights"]
    try:
        path = tracking.read(blocks["tracking"])
        difference, modelled = model.sine_agreement(pairs, env["header"], env["netlist"], env["temp"], weights, path,
                                                    env["vref"], code)
    except (OSError, model.ModelError, tracking.TrackingError) as error:
        raise SystemExit(f"sine: the model's codes: {error}")

    lsb = env["vref"] / 256
    residues = iter(fit.residues)
    results = []
    for index, ((instants, codes), modelled_codes) in enumerate(zip(pairs, modelled)):
        record_residues = [next(residues) for _ in codes]
        for instant, transistor_code, residue, modelled_code in zip(instants, codes, record_residues, modelled_codes):
            source = sine.voltage(instant, env["vref"], index) / lsb
            print(f"record {index}, instant {instant * 1e6:.6f} us: source {source:.3f} LSB, code {transistor_code}, "
                  f"residue {residue:+.3f} LSB, model {modelled_code}")
        results.append({"phase_rad": sine.phase(index), "instants_s": instants, "codes": codes,
                        "residues_lsb": record_residues, "model_codes": modelled_codes,
                        "stopped_s": records[index]["stopped_s"]})
    with open(os.path.join(env["folder"], "sine.json"), "w") as handle:
        json.dump({"corner": env["corner"], "vref": env["vref"], "trim": code,
                   "trim_widths_lsb": {str(key): value for key, value in chosen["widths"].items()},
                   "frequency_hz": sine.FREQUENCY, "records": results, "sinad_db": fit.sinad_db}, handle, indent=1)
    print(f"fit: amplitude {fit.amplitude:.3f} LSB, offset {fit.offset:.3f} LSB, over {len(fit.residues)} codes")
    print(f"trim_code = {code}")
    print(f"residue_rms_lsb = {fit.rms}")
    print(f"sinad_db = {fit.sinad_db}")
    print(f"residue_lsb = {abs(fit.worst)}")
    print(f"model_difference_lsb = {difference}")


if __name__ == "__main__":
    main()
