"""Trim search: the width of code 15, read from conversions either side of the first rollover.

The same search runs against the model and against the transistors. `convert(vin_lsb, trim)` gives
the output code for a DC input in LSB of vref / 256 at a trim code, one conversion a call.
"""

from dataclasses import dataclass, field

ROLLOVER = 16
TRIM_CODES = tuple(range(8))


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


def transition(convert, code, trim, steps=7, window=1.0, widen=2):
    """Input in LSB at which the output first reaches `code`, by bisection.

    The window's edges are read only when the bisection never left one of them.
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


def search(convert, codes=TRIM_CODES, steps=7, start=(2, 5)):
    """Pick the trim code whose rollover step lies nearest 1 LSB.

    The step moves almost linearly with the trim code, in a direction that depends on the array.
    Two codes set the line, the code it predicts is read, and then its neighbour towards 1 LSB,
    so no more than four widths are read.
    """
    codes = sorted(codes)
    if len(codes) < 2 or any(code not in TRIM_CODES for code in codes):
        raise SearchError(f"bad trim codes {codes}")
    result = Search(trim=codes[0])

    def read(code):
        if code not in result.widths:
            width, calls = rollover_width(convert, code, steps)
            result.widths[code] = width
            result.conversions += calls
        return result.widths[code]

    first, second = start
    slope = (read(second) - read(first)) / (second - first)
    if slope == 0:
        guess = first
    else:
        guess = first + (1.0 - result.widths[first]) / slope
    guess = min(codes, key=lambda code: (abs(code - guess), code))
    error = read(guess) - 1.0
    if slope != 0 and error != 0:
        toward = guess - 1 if (error > 0) == (slope > 0) else guess + 1
        if toward in codes:
            read(toward)
    result.trim = min(result.widths, key=lambda code: (abs(result.widths[code] - 1.0), code))
    return result
