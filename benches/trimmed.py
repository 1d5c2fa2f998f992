#!/usr/bin/env python3
"""trimmed: trim search on the transistors, then 16 DC inputs and the rollover steps at the corner.

The search runs at the corner's process with 1.2 V and 27 C, because trim is chosen there once and
then held. Each sequence is one transient in a process of its own, since the logic's co-simulation
library keeps its state in statics. The widths of one search round, and the sequences after the
search, run side by side.

The rollover figure is the worst step from the DAC's bit weights, widened by the largest departure
of the codes read from conversions. Codes 15 and 47 follow residues of opposite sign, so any memory
of the last decision in the comparator moves them apart. Codes 63, 127 and 191 end at the transitions
that the first two decisions make, while every plate leaves vs.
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


# At the default reltol of 1e-3 a transition moved with the time steps by up to 0.05 LSB, about
# 0.1 mV at vx. The tolerance is tightened once the converter is awake, which reads the same
# transitions as gear integration at 1e-4 throughout, for half the CPU.
TRANSITION_OPTIONS = "reltol=1e-4"

# At the chosen trim code every rollover transition has fallen within 0.08 LSB of its code
# (14.92 to 16.05 LSB on the extracted array), so three steps in +-0.125 LSB resolve 1/32 LSB,
# about a tenth of the rollover row's 0.3 LSB and a third of the MSB-side row's 0.1 LSB.
# The search starts either side of the nominal, where the transitions lie within about 0.15 LSB
# of their codes, so five steps in +-0.25 LSB resolve 1/64 LSB there, because the trim code
# follows from the search's widths. A transition outside its window widens it.
SEARCH_BISECTION = {"steps": 5, "window": 0.25}

# At 1.2 V and 27 C the worst step crosses 1 LSB near trim code 3.5 at tt, 4.2 in the slow process
# and 2.9 in the fast one, so the search starts at the two codes either side of its process's
# crossing and a second round is read only where that guess was wrong.
SEARCH_START = {"tt": (3, 4), "ss": (4, 5), "ff": (2, 3)}
ROLLOVER_BISECTION = {"steps": 3, "window": 0.125}

# rollovers whose widths are read from conversions at the corner
CORNER_ROLLOVERS = (16, 48, 64, 128, 192)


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
    bisection = SEARCH_BISECTION if search else ROLLOVER_BISECTION
    return read_width(converter, trim_code, rollover, bisection, upper)


def read_width(converter, trim_code, rollover, bisection, upper=True):
    vref = converter.vref
    start = converter.conversions

    def convert(level, code):
        return converter.convert(level * vref / 256, code)

    lower, _ = trim.transition(convert, rollover - 1, trim_code, **bisection)
    result = {"trim": trim_code, "code": rollover - 1, "lower": lower}
    if upper:
        result["upper"], _ = trim.transition(convert, rollover, trim_code, **bisection)
        result["width"] = result["upper"] - lower
    result["conversions"] = converter.conversions - start
    result["record"] = converter.record[start:]
    return result


def corner_groups(rollovers, parts=bench.LEVEL_PARTS):
    """Levels parts and rollover widths read at the corner, two of about eight conversions to a transient.

    Each transient first spends about two conversions' CPU on its operating point and the wake, so
    each levels part shares one with an MSB-side width and the other widths go two together.
    """
    msb_side = [rollover for rollover in rollovers if rollover - 1 in measure.MSB_SIDE]
    others = [rollover for rollover in rollovers if rollover - 1 not in measure.MSB_SIDE]
    groups = []
    for part in range(parts):
        groups.append([f"levels{part}"] + ([f"rollover{msb_side.pop()}"] if msb_side else []))
    rest = others + msb_side
    groups += [[f"rollover{rollover}" for rollover in rest[index:index + 2]] for index in range(0, len(rest), 2)]
    return groups


def corner_sequence(env, code, items):
    """Levels parts, then rollover widths, in one transient at the corner, the tolerance tightened
    only for the widths."""
    parts = [int(item[len("levels"):]) for item in items if item.startswith("levels")]
    rollovers = [int(item[len("rollover"):]) for item in items if item.startswith("rollover")]
    if len(parts) + len(rollovers) != len(items) or not items:
        raise SystemExit(f"trimmed: unknown corner items {items}")
    vref = env["vref"]
    first = bench.levels_part(parts[0])[0] if parts else rollovers[0] - 0.5
    converter = converter_at(env, f"corner_{code}_{'_'.join(items)}", bench.header_at(env["header"]), env["vdd"],
                             first * vref / 256, code)
    result = {"levels": [], "rollovers": []}
    for part in parts:
        start = converter.conversions
        error, record = bench.levels_error(converter, code, vref, bench.levels_part(part))
        result["levels"].append({"error": error, "record": record, "conversions": converter.conversions - start})
    if rollovers:
        converter.session.command(f"option {TRANSITION_OPTIONS}")
    for rollover in rollovers:
        result["rollovers"].append(read_width(converter, code, rollover, ROLLOVER_BISECTION))
    return result


def weights_sequence(env, codes):
    """Bit weights of the DAC at the corner, MSB first, from the small-signal weight deck at each trim code."""
    return bench.dac_weights(env["folder"], ROOT, env["header"], env["netlist"], codes)


def model_converter(env, weights, code, first_shifts):
    """The charge model fitted to this corner's weight run at the trim code, with its first decisions."""
    try:
        array = model.at_corner(env["header"], env["netlist"], env["temp"], {code: weights["weights"][str(code)]},
                                {code: weights["lsb_vx_mv"][str(code)]}, env["vref"])
    except (OSError, model.ModelError) as error:
        raise SystemExit(f"trimmed: the model could not be set up: {error}")
    return model.Converter(array, env["vref"], model.Comparator(first_shifts=tuple(first_shifts)))


def model_difference(converter, code, record):
    """Worst |model code - transistor code| on the levels."""
    levels = [level for level, _ in record]
    transistors = [code_read for _, code_read in record]
    if len(levels) != len(bench.LEVELS_LSB):
        raise SystemExit(f"trimmed: {len(levels)} levels converted, not {len(bench.LEVELS_LSB)}")
    codes = converter.codes(levels, code)
    for level, model_code, transistor_code in zip(levels, codes, transistors):
        print(f"level {level} LSB: model {model_code}, transistors {transistor_code}")
    return int(max(abs(int(model_code) - transistor_code) for model_code, transistor_code in zip(codes, transistors)))


def transition_difference(converter, code, read):
    """Worst |model - transistors| in LSB over the transitions read from conversions, {code: input in LSB}."""
    levels = converter.transitions(code)
    for reached in sorted(read):
        print(f"transition to {reached}: model {levels[reached - 1]:.4f} LSB, transistors {read[reached]:.4f} LSB")
    try:
        return measure.transition_difference(levels, read)
    except measure.MeasurementError as error:
        raise SystemExit(f"trimmed: {error}")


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
            elif sys.argv[1] == "corner":
                result = corner_sequence(env, int(sys.argv[2]), sys.argv[3:])
            elif sys.argv[1] == "weights":
                result = weights_sequence(env, [int(code) for code in sys.argv[2:]])
            elif sys.argv[1] == "first":
                result = bench.first_shifts(env["folder"], ROOT, bench.header_at(env["header"]), env["netlist"])
            else:
                raise SystemExit(f"trimmed: unknown sequence {sys.argv[1]}")
        except (SimulationError, trim.SearchError, measure.MeasurementError) as error:
            raise SystemExit(f"trimmed: {error}")
        print(json.dumps(result))
        return

    # Code 16 has no LSB plate on, so trim cannot move the transition to it, and the search reads
    # that transition once, in its first sequence.
    upper = []
    lowers = {}

    def read(wanted):
        found = children(*(["search", code, *([] if upper or index else ["upper"])]
                           for index, code in enumerate(wanted)))
        if not upper:
            upper.append(found[0]["upper"])
        lowers.update((result["trim"], result["lower"]) for result in found)
        return {result["trim"]: (upper[0] - result["lower"], result["conversions"]) for result in found}

    try:
        search = trim.search_rounds(read, start=SEARCH_START.get(env["process"], trim.START_CODES))
    except trim.SearchError as error:
        raise SystemExit(f"trimmed: {error}")
    code = search.trim

    # Where the corner is the search's own 1.2 V and 27 C, the search has read code 15 at the
    # chosen trim code already, at the same tolerance and resolution.
    widths, transitions = {}, {}
    if env["vdd"] == TRIM_VDD and env["temp"] == TRIM_TEMP:
        widths[trim.ROLLOVER - 1] = search.widths[code]
        transitions.update({trim.ROLLOVER - 1: lowers[code], trim.ROLLOVER: upper[0]})
    wanted = [rollover for rollover in CORNER_ROLLOVERS if rollover - 1 not in widths]

    # the 16 levels take two sequences of eight conversions, each beside a width
    weights, first_shifts, *found = children(
        ["weights", *sorted({code, MID_TRIM})],
        ["first"],
        *(["corner", code, *group] for group in corner_groups(wanted)))
    try:
        levels = bench.levels_together([part for result in found for part in result["levels"]])
    except measure.MeasurementError as error:
        raise SystemExit(f"trimmed: {error}")
    rollovers = [width for result in found for width in result["rollovers"]]
    if sorted(width["code"] + 1 for width in rollovers) != sorted(wanted):
        raise SystemExit(f"trimmed: the corner's sequences read widths {[width['code'] for width in rollovers]}")
    widths.update((result["code"], result["width"]) for result in rollovers)
    for result in rollovers:
        transitions.update({result["code"]: result["lower"], result["code"] + 1: result["upper"]})
    trimmed = weights["weights"][str(code)]
    try:
        departures = measure.rollover_departures(trimmed, widths)
        msb_departure = measure.msb_departure(departures)
    except measure.MeasurementError as error:
        raise SystemExit(f"trimmed: {error}")
    print(f"trim_code = {code}")
    print(f"code_error_lsb = {levels['error']}")
    print(f"rollover_error_lsb = {measure.converter_rollover_error(trimmed, widths)}")
    print(f"rollover_static_lsb = {measure.rollover_error(trimmed)}")
    for width_code in sorted(departures):
        print(f"departure_{width_code}_lsb = {departures[width_code]}")
    untrimmed = weights["weights"][str(MID_TRIM)]
    print(f"rollover_untrimmed_lsb = {abs(measure.rollover_error(untrimmed))}")
    print(f"msb_departure_lsb = {msb_departure}")
    print(f"lsb_vx_mv = {weights['lsb_vx_mv'][str(code)]}")
    for name, shift in zip(bench.FIRST_SHIFTS, first_shifts):
        print(f"{name} = {shift}")
    converter = model_converter(env, weights, code, first_shifts)
    print(f"model_diff_lsb = {model_difference(converter, code, levels['record'])}")
    print(f"model_transition_diff_lsb = {transition_difference(converter, code, transitions)}")
    conversions = search.conversions + levels["conversions"] + sum(result["conversions"] for result in rollovers)
    print(f"conversions = {conversions}")


if __name__ == "__main__":
    main()
