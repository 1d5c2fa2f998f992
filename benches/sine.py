#!/usr/bin/env python3
"""sine: the whole converter on a near-Nyquist sine through the 1 kohm source, at trim code 4.

A three-parameter sine fit at the known frequency leaves each code's residue. The charge model,
set up from the corner's weight run and the sampling path's deck, converts the same sine at the same
instants beside it. The codes and their sampling instants go to sine.json in the run folder.
"""

import json
import os
import sys

import numpy

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import bench, measure, model, sine, tracking  # noqa: E402
from parsa.ngspice import Session, SimulationError, spiceinit  # noqa: E402

TOP_RESET = "v(xparsa.top_rst)"

# the sampling instant is top_rst's fall in cycle 6, and the code loads in cycle 15
CODE_LOAD = 9 * bench.CLOCK_PERIOD
INSTANT_TOLERANCE = 5e-9


def record(env):
    """Sampling instants and codes of the sine's conversions, from one transient."""
    folder, vdd, vref = env["folder"], env["vdd"], env["vref"]
    session = Session(folder, open(os.path.join(folder, "sine.log"), "w", buffering=1))
    deck = bench.converter_deck(ROOT, bench.header_at(env["header"]), env["netlist"], vref, 0, sine.TRIM,
                                source=sine.spice_source(vref), saves=["xparsa.top_rst"])
    with open(os.path.join(folder, "sine.sp"), "w") as handle:
        handle.write(deck)
    session.load("sine.sp")

    nominal = sine.instants()
    session.advance(nominal[-1] + CODE_LOAD + bench.SETTLED + 10e-9, first=True)
    times = numpy.asarray(session.vectors("time"))
    instants = bench.falling_crossings(times, session.vectors(TOP_RESET), vdd / 2)
    if len(instants) < sine.SAMPLES:
        raise SimulationError(f"{len(instants)} sampling instants, not {sine.SAMPLES}")
    instants = instants[:sine.SAMPLES]
    if any(abs(instant - expected) > INSTANT_TOLERANCE for instant, expected in zip(instants, nominal)):
        raise SimulationError(f"sampling instants {instants} are off the clock's {nominal}")

    bits = [session.vectors(f"v({name})") for name in bench.CODE_BITS]
    ready = session.vectors("v(ready)")
    codes = []
    for instant in instants:
        read = instant + CODE_LOAD + bench.SETTLED
        if numpy.interp(read, times, ready) < 0.9 * vdd:
            raise SimulationError(f"ready low at the code load {read:.4e} s")
        codes.append(bench.code_at(read, times, bits, vdd))
    return instants, codes


def block_runs(env):
    """The corner's weight run at the bench's trim code and the sampling path's deck, for the model."""
    weights = bench.dac_weights(env["folder"], ROOT, env["header"], env["netlist"], [sine.TRIM])
    path = bench.batch(env["folder"], ROOT, "tracking", bench.header_at(env["header"]), env["netlist"],
                       "benches/tracking.sp")
    return {"weights": weights, "tracking": path}


def model_codes(env, blocks, instants, codes):
    """The charge model's codes of the same sine at the same instants, through the corner's path."""
    path = tracking.read(blocks["tracking"])
    return model.sine_agreement(codes, instants, env["header"], env["netlist"], env["temp"], blocks["weights"],
                                path, env["vref"])


def main():
    env = bench.signoff_environment("sine")
    if len(sys.argv) > 1:
        if sys.argv[1] != "blocks":
            raise SystemExit(f"sine: unknown sequence {sys.argv[1]}")
        try:
            print(json.dumps(block_runs(env)))
        except SimulationError as error:
            raise SystemExit(f"sine: {error}")
        return

    # the model's block runs in a process of their own, beside the converter's transient
    spiceinit(env["folder"])
    process = bench.start_sequence(__file__, ["blocks"])
    try:
        instants, codes = record(env)
        fit = sine.fit(instants, codes)
    except (SimulationError, measure.MeasurementError) as error:
        process.kill()
        raise SystemExit(f"sine: {error}")
    blocks = bench.sequence_result("sine", process, ["blocks"])
    try:
        difference, modelled = model_codes(env, blocks, instants, codes)
    except (OSError, model.ModelError, tracking.TrackingError) as error:
        raise SystemExit(f"sine: the model's codes: {error}")

    lsb = env["vref"] / 256
    for instant, code, residue, modelled_code in zip(instants, codes, fit.residues, modelled):
        source = sine.voltage(instant, env["vref"]) / lsb
        print(f"instant {instant * 1e6:.6f} us: source {source:.3f} LSB, code {code}, residue {residue:+.3f} LSB, "
              f"model {modelled_code}")
    with open(os.path.join(env["folder"], "sine.json"), "w") as handle:
        json.dump({"corner": env["corner"], "vref": env["vref"], "trim": sine.TRIM, "frequency_hz": sine.FREQUENCY,
                   "instants_s": instants, "codes": codes, "residues_lsb": fit.residues,
                   "sinad_db": fit.sinad_db, "model_codes": [int(code) for code in modelled]}, handle, indent=1)
    print(f"fit: amplitude {fit.amplitude:.3f} LSB, offset {fit.offset:.3f} LSB")
    print(f"residue_rms_lsb = {fit.rms}")
    print(f"sinad_db = {fit.sinad_db}")
    print(f"residue_lsb = {abs(fit.worst)}")
    print(f"model_difference_lsb = {difference}")


if __name__ == "__main__":
    main()
