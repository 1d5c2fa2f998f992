#!/usr/bin/env python3
"""trimmed: trim search on the transistors, then 16 DC inputs and the rollover steps at the corner.

The search runs at the corner's process with 1.2 V and 27 C, because trim is chosen there once and
then held. Each sequence is one transient in a process of its own, since the logic's co-simulation
library keeps its state in statics. The widths of one search round, and the sequences after the
search, run side by side.

The rollover figure is the worst step from the DAC's bit weights, widened by the largest departure
of codes 15 and 47 read from conversions. Those two codes follow residues of opposite sign, so any
memory of the last decision in the comparator moves them apart.
"""

import json
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import bench, measure, model, trim  # noqa: E402
from parsa.ngspice import Session, SimulationError  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
MID_TRIM = 4


def converter_at(env, name, header_text, vdd, vin, code):
    """A whole-converter transient in a session of its own, stopped after its first code."""
    session = Session(env["folder"], open(os.path.join(env["folder"], f"{name}.log"), "w", buffering=1))
    deck = bench.converter_deck(ROOT, header_text, env["netlist"], env["vref"], vin, code)
    return bench.Converter(session, deck, f"{name}.sp", vdd, env["vref"], vin, code)


def levels_sequence(env, code, part):
    levels = bench.levels_part(part)
    converter = converter_at(env, f"levels_{part}", bench.header_at(env["header"]), env["vdd"],
                             levels[0] * env["vref"] / 256, code)
    error, record = bench.levels_error(converter, code, env["vref"], levels)
    return {"error": error, "record": record, "conversions": converter.conversions}


# At the default reltol of 1e-3 a transition moved with the time steps by up to 0.05 LSB, about
# 0.1 mV at vx. The tolerance is tightened once the converter is awake, which reads the same
# transitions as gear integration at 1e-4 throughout, for half the CPU.
TRANSITION_OPTIONS = "reltol=1e-4"

# At the chosen trim code every rollover transition has fallen within 0.08 LSB of its code
# (14.92 to 16.05 LSB on the extracted array), so four steps in +-0.125 LSB resolve 1/64 LSB.
# The search starts either side of the nominal, where the transitions lie within about 0.15 LSB
# of their codes, so five steps in +-0.25 LSB resolve 1/64 LSB there. A transition outside its
# window widens it.
SEARCH_BISECTION = {"steps": 5, "window": 0.25}

# At 1.2 V and 27 C the worst step crosses 1 LSB near trim code 3.5 at tt, 4.2 in the slow process
# and 2.9 in the fast one, so the search starts at the two codes either side of its process's
# crossing and a second round is read only where that guess was wrong.
SEARCH_START = {"tt": (3, 4), "ss": (4, 5), "ff": (2, 3)}
ROLLOVER_BISECTION = {"steps": 4, "window": 0.125}


def width_sequence(env, trim_code, rollover, search=False, upper=True):
    """Transitions either side of the code below a rollover, read in one transient, and its width.

    The search reads at 1.2 V and 27 C, the rollovers at the corner, both with the tolerance
    tightened once the converter is awake. Without upper only the lower transition is read.
    """
    vref = env["vref"]
    if search:
        header, vdd, name = bench.header_at(env["header"], vdd=TRIM_VDD, temp=TRIM_TEMP), TRIM_VDD, "search"
    else:
        header, vdd, name = bench.header_at(env["header"]), env["vdd"], "rollover"
    converter = converter_at(env, f"{name}_{trim_code}_{rollover}", header, vdd, (rollover - 0.5) * vref / 256,
                             trim_code)
    converter.session.command(f"option {TRANSITION_OPTIONS}")

    def convert(level, code):
        return converter.convert(level * vref / 256, code)

    bisection = SEARCH_BISECTION if search else ROLLOVER_BISECTION
    lower, _ = trim.transition(convert, rollover - 1, trim_code, **bisection)
    result = {"trim": trim_code, "code": rollover - 1, "lower": lower, "conversions": converter.conversions}
    if upper:
        result["upper"], _ = trim.transition(convert, rollover, trim_code, **bisection)
        result["width"] = result["upper"] - lower
    result["conversions"] = converter.conversions
    result["record"] = converter.record
    return result


def weights_sequence(env, codes):
    """Bit weights of the DAC at the corner, MSB first, from the small-signal weight deck at each trim code."""
    return bench.dac_weights(env["folder"], ROOT, env["header"], env["netlist"], codes)


def model_difference(env, weights, code, record):
    """Worst |model code - transistor code| on the levels, the model fitted to this corner's weight runs."""
    try:
        array = model.at_corner(env["header"], env["netlist"], env["temp"], {code: weights["weights"][str(code)]},
                                {code: weights["lsb_vx_mv"][str(code)]}, env["vref"])
    except (OSError, model.ModelError) as error:
        raise SystemExit(f"trimmed: the model could not be set up: {error}")
    converter = model.Converter(array, env["vref"])
    levels = [level for level, _ in record]
    transistors = [code_read for _, code_read in record]
    if len(levels) != len(bench.LEVELS_LSB):
        raise SystemExit(f"trimmed: {len(levels)} levels converted, not {len(bench.LEVELS_LSB)}")
    codes = converter.codes(levels, code)
    for level, model_code, transistor_code in zip(levels, codes, transistors):
        print(f"level {level} LSB: model {model_code}, transistors {transistor_code}")
    return int(max(abs(int(model_code) - transistor_code) for model_code, transistor_code in zip(codes, transistors)))


def children(*sequences):
    """Run sequences, each in its own process and all at once, and return what each found."""
    processes = [bench.start_sequence(__file__, sequence) for sequence in sequences]
    results = []
    for sequence, process in zip(sequences, processes):
        result = bench.sequence_result("trimmed", process, sequence)
        print(f"{' '.join(map(str, sequence))} sequence: {result}")
        results.append(result)
    return results


def main():
    env = bench.signoff_environment("trimmed")
    if len(sys.argv) > 1:
        try:
            if sys.argv[1] == "search":
                result = width_sequence(env, int(sys.argv[2]), trim.ROLLOVER, search=True,
                                        upper=sys.argv[3:] == ["upper"])
            elif sys.argv[1] == "levels":
                result = levels_sequence(env, int(sys.argv[2]), int(sys.argv[3]))
            elif sys.argv[1] == "rollover":
                result = width_sequence(env, int(sys.argv[2]), int(sys.argv[3]))
            elif sys.argv[1] == "weights":
                result = weights_sequence(env, [int(code) for code in sys.argv[2:]])
            else:
                raise SystemExit(f"trimmed: unknown sequence {sys.argv[1]}")
        except (SimulationError, trim.SearchError, measure.MeasurementError) as error:
            raise SystemExit(f"trimmed: {error}")
        print(json.dumps(result))
        return

    # Code 16 has no LSB plate on, so trim cannot move the transition to it, and the search reads
    # that transition once, in its first sequence.
    upper = []

    def read(wanted):
        found = children(*(["search", code, *([] if upper or index else ["upper"])]
                           for index, code in enumerate(wanted)))
        if not upper:
            upper.append(found[0]["upper"])
        return {result["trim"]: (upper[0] - result["lower"], result["conversions"]) for result in found}

    try:
        search = trim.search_rounds(read, start=SEARCH_START.get(env["process"], trim.START_CODES))
    except trim.SearchError as error:
        raise SystemExit(f"trimmed: {error}")
    code = search.trim

    # Where the corner is the search's own 1.2 V and 27 C, the search has read code 15 at the
    # chosen trim code already, at the same tolerance and resolution.
    widths = {}
    if env["vdd"] == TRIM_VDD and env["temp"] == TRIM_TEMP:
        widths[trim.ROLLOVER - 1] = search.widths[code]
    rollovers = [rollover for rollover in (16, 48) if rollover - 1 not in widths]

    # the 16 levels take two sequences of eight conversions, as many as a rollover width reads
    weights, *found = children(
        ["weights", *sorted({code, MID_TRIM})],
        *(["rollover", code, rollover] for rollover in rollovers),
        *(["levels", code, part] for part in range(bench.LEVEL_PARTS)))
    try:
        levels = bench.levels_together(found[len(rollovers):])
    except measure.MeasurementError as error:
        raise SystemExit(f"trimmed: {error}")
    rollovers = found[:len(rollovers)]
    widths.update((result["code"], result["width"]) for result in rollovers)
    trimmed = weights["weights"][str(code)]
    departures = measure.rollover_departures(trimmed, widths)
    print(f"trim_code = {code}")
    print(f"code_error_lsb = {levels['error']}")
    print(f"rollover_error_lsb = {measure.converter_rollover_error(trimmed, widths)}")
    print(f"rollover_static_lsb = {measure.rollover_error(trimmed)}")
    for width_code in sorted(departures):
        print(f"departure_{width_code}_lsb = {departures[width_code]}")
    untrimmed = weights["weights"][str(MID_TRIM)]
    print(f"rollover_untrimmed_lsb = {abs(measure.rollover_error(untrimmed))}")
    print(f"lsb_vx_mv = {weights['lsb_vx_mv'][str(code)]}")
    print(f"model_diff_lsb = {model_difference(env, weights, code, levels['record'])}")
    conversions = search.conversions + levels["conversions"] + sum(result["conversions"] for result in rollovers)
    print(f"conversions = {conversions}")


if __name__ == "__main__":
    main()
