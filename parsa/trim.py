"""Trim search: the width of code 15, read from conversions either side of the first rollover.

The same search runs against the model and against the transistors. `convert(vin_lsb, trim)` gives
the output code for a DC input in LSB of vref / 256 at a trim code, one conversion a call.
"""

from dataclasses import dataclass, field

from parsa import model

ROLLOVER = 16
TRIM_CODES = tuple(range(8))
# the nominal sits between codes 3 and 4, so the first round usually brackets the crossing
START_CODES = (3, 4)

# trim is chosen once at 1.2 V and 27 C, in the corner's process, and then held
VDD = 1.2
TEMP = 27.0

# The model's transition to code 16 lies within a few thousandths of an LSB of 16 LSB, on an edge
# of the search's 1/64 LSB grid, so at that grid a shift far below the comparator's offset turns
# the model's pick. The model's search bisects to 1/8192 LSB instead.
MODEL_STEPS = 14


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    trim: int
    widths: dict = field(default_factory=dict)
    conversions: int = 0

    @property
    def step_lsb(self):
        return self.widths[self.trim]


def transition(convert, code, trim, steps=7, window=1.0, widen=4):
    """Input in LSB at which the output first reaches `code`, by bisection.

    The window's edges are read only when the bisection never left one of them. A transition
    outside the window moves it by its own width, up to `widen` times, so that an array whose
    bridge is far off (code 15 five LSB wide) is still read and judged rather than left unread.
    """
    low, high = code - window, code + window
    calls = 0
    for _ in range(widen + 1):
        lower, upper = low, high
        for _ in range(steps):
            middle = 0.5 * (lower + upper)
            calls += 1
            if convert(middle, trim) >= code:
                upper = middle
            else:
                lower = middle
        if upper == high:
            calls += 1
            if convert(high, trim) < code:
                low, high = high, high + 2 * window
                continue
        if lower == low:
            calls += 1
            if convert(low, trim) >= code:
                low, high = low - 2 * window, low
                continue
        return 0.5 * (lower + upper), calls
    raise SearchError(f"no transition to code {code} near {code} LSB at trim {trim}")


def rollover_width(convert, trim, steps=7):
    """Width in LSB of the code below the first rollover (code 15, whose MSB side is one unit)."""
    lower, calls_lower = transition(convert, ROLLOVER - 1, trim, steps)
    upper, calls_upper = transition(convert, ROLLOVER, trim, steps)
    return upper - lower, calls_lower + calls_upper


def next_codes(widths, codes=TRIM_CODES, start=START_CODES):
    """Trim codes whose code-15 widths the search reads next, given the widths read so far.

    The step moves almost linearly with the trim code, in a direction that depends on the array.
    The two start codes set the line, and then the two codes either side of its crossing of 1 LSB
    are read. The codes of one round can be read side by side, and no more than four widths are
    read in two rounds. An empty list means the search is done.
    """
    codes = sorted(codes)
    if len(codes) < 2 or any(code not in TRIM_CODES for code in codes) or any(code not in codes for code in start):
        raise SearchError(f"bad trim codes {codes} or start {start}")
    missing = [code for code in start if code not in widths]
    if missing:
        return missing
    first, second = start
    slope = (widths[second] - widths[first]) / (second - first)
    crossing = first if slope == 0 else first + (1.0 - widths[first]) / slope
    crossing = min(max(crossing, codes[0]), codes[-1])
    index = max(index for index, code in enumerate(codes) if code <= crossing)
    pair = codes[index:index + 2] if index + 1 < len(codes) else codes[index - 1:]
    return [code for code in pair if code not in widths]


def search_rounds(read, codes=TRIM_CODES, start=START_CODES, rounds=3):
    """Pick the trim code whose rollover step lies nearest 1 LSB.

    read(codes) gives {code: (width, conversions)} for one round of codes.
    """
    next_codes({}, codes, start)
    result = Search(trim=min(codes))
    for _ in range(rounds):
        wanted = next_codes(result.widths, codes, start)
        if not wanted:
            result.trim = min(result.widths, key=lambda code: (abs(result.widths[code] - 1.0), code))
            return result
        found = read(wanted)
        if sorted(found) != sorted(wanted):
            raise SearchError(f"asked for the widths at trim codes {wanted}, got {sorted(found)}")
        for code, (width, conversions) in found.items():
            result.widths[code] = width
            result.conversions += conversions
    raise SearchError(f"no trim code settled in {rounds} rounds: {result.widths}")


def search(convert, codes=TRIM_CODES, steps=7, start=START_CODES):
    """The trim search, reading one width after another from convert."""
    return search_rounds(lambda wanted: {code: rollover_width(convert, code, steps) for code in wanted}, codes, start)


def model_search(header_path, netlist_path, weight_runs, vref):
    """The search on the charge model of the extracted array, without mismatch or offset.

    The model is fitted to the DAC's weight runs at two trim codes or more, as bench.dac_weights
    gives them, read in the corner's process at the conditions of trim.
    """
    if len(weight_runs.get("weights", {})) < 2:
        raise SearchError(f"weight runs at trim codes {sorted(weight_runs.get('weights', {}))}, not two or more")
    try:
        array = model.at_corner(header_path, netlist_path, TEMP, weight_runs["weights"], weight_runs["lsb_vx_mv"], vref)
    except (KeyError, OSError, model.ModelError) as error:
        raise SearchError(f"the model could not be set up from the weight runs: {error}") from None
    return search(model.Converter(array, vref).convert, steps=MODEL_STEPS)
