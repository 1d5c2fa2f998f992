"""Whole-converter runs in one transient: conversions of DC inputs that stop, alter vin and trim, and resume."""

import json
import os
import re
import subprocess
import sys

import numpy

from parsa import measure
from parsa.ngspice import Session, SimulationError

CLOCK_PERIOD = 62.5e-9
CONVERSION = 16 * CLOCK_PERIOD
SETTLED = 20e-9          # after a code load, past the bridges' delay and edges
TRIM_CHANGE = 150e-9     # after a code load, inside the next top_rst pulse (62.5 to 437.5 ns)
WAKE_EXPECTED = 3.8e-6   # reset release at 0.2 us, synchroniser, 40 wake cycles, one conversion
EARLY = 100e-9           # after a code load, vin can still move for the next sampling instant
WAKE_LIMIT = 8e-6
HIERARCHY = ("spice/dac.spice", "spice/comparator.spice", "spice/parsa_analog.spice", "spice/parsa.spice")
CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]
TOP_PLATES = ("vx", "vn", "vl")


def signoff_environment(bench):
    """The run folder, header, netlist and corner that signoff hands a command bench."""
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
        }
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{bench}: signoff environment incomplete: {error}")


def start_sequence(script, sequence):
    """Start one sequence of a command bench, the same script run with the sequence's arguments."""
    return subprocess.Popen([sys.executable, os.path.abspath(script), *map(str, sequence)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def sequence_result(bench, process, sequence):
    """Wait for a sequence and return what it found, the JSON on its last line of output."""
    stdout, stderr = process.communicate()
    sys.stderr.write(stderr)
    name = " ".join(map(str, sequence))
    if process.returncode != 0:
        raise SystemExit(f"{bench}: the {name} sequence failed (exit {process.returncode})")
    lines = stdout.strip().splitlines()
    try:
        return json.loads(lines[-1])
    except (IndexError, json.JSONDecodeError):
        raise SystemExit(f"{bench}: the {name} sequence printed no result") from None


def header_at(header, vdd=None, temp=None):
    """The corner's header text, with supply or temperature replaced (trim is chosen at 1.2 V and 27 C)."""
    text = open(header).read()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("header has no single .param vdd line")
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    return text


def converter_deck(root, header_text, netlist, vref, vin, trim, source=None, saves=()):
    """The deck of the whole converter on its bench sources, with vin and trim as alterable DC sources.

    source replaces vin's DC value with a waveform of its own (an ngspice source specification),
    and saves adds nodes to those saved.
    """
    lines = ["parsa converter for stop-alter-resume runs", header_text.rstrip(), f".include {netlist}"]
    # signoff replaces $ROOT in the decks it runs; this deck runs outside it
    for path in HIERARCHY:
        with open(os.path.join(root, path)) as handle:
            lines.append(handle.read().replace("$ROOT", root))
    bits = [(trim >> bit) & 1 for bit in (2, 1, 0)]
    lines += [
        f".param vrefv={vref}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vref vref_source 0 {vrefv}",
        "rref vref_source vref 10",
        f"vin vin_source 0 {source}" if source else f"vin vin_source 0 dc {vin}",
        "rin vin_source vin 1k",
        "vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 31.05n 62.5n)",
        "rclk clk_source clk 50",
        "vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})",
        "rrst rst_source rst_n 1k",
        "vpd pd_source 0 0",
        "rpd pd_source pd 1k",
    ]
    for index, bit in zip((2, 1, 0), bits):
        lines.append(f"vtrim{index} trim{index} 0 dc {{{bit}*vdd}}")
    lines += [
        "xparsa vin vref vdda 0 vddd 0 clk rst_n pd trim2 trim1 trim0 "
        + " ".join(CODE_BITS) + " ready new_code parsa",
        # The logic's outputs are all low at the operating point, before its reset acts, so the
        # top plates float there on leakage alone. At ss with 1.2 V and 27 C that operating point
        # did not converge. They start where power-down holds them, at vssa.
        ".ic " + " ".join(f"v(xparsa.xanalog.{node})=0" for node in TOP_PLATES),
        ".save " + " ".join(f"v({name})" for name in CODE_BITS + ["ready", *saves]),
        ".tran 1n 1m 0 5n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def falling_crossings(times, values, level):
    """Times at which a saved waveform falls through a level, interpolated between its points."""
    times, values = list(times), list(values)
    if len(times) != len(values) or len(times) < 2:
        raise SimulationError(f"a waveform of {len(values)} values at {len(times)} times")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before >= level > after:
            share = (before - level) / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def code_at(time, times, bits, vdd):
    """The code on saved code bits (MSB first) at a time, which must find every bit at a level."""
    levels = [float(numpy.interp(time, times, bit)) for bit in bits]
    if len(levels) != len(CODE_BITS) or time < times[0] or time > times[-1]:
        raise SimulationError(f"{len(levels)} code bits, or {time:.4e} s outside the run")
    if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
        raise SimulationError(f"code bits between levels at {time:.4e} s: {levels}")
    return sum(1 << (7 - index) for index, level in enumerate(levels) if level > 0.5 * vdd)


def first_read(rise, now):
    """Where a transient stopped at `now` after ready rose at `rise` first reads a code of its own input.

    Returns the time to run to before the input may move (None when it may move at once) and the
    time of the first code read. The input may move up to EARLY after a code load, as it does 20 ns
    after each load in conversion, since the next sampling instant is 437.5 ns after the load.
    """
    if not (rise > 0 and now >= rise):
        raise SimulationError(f"ready at {rise:.4e} s, after the stop at {now:.4e} s")
    last_load = rise + int((now - rise) / CONVERSION) * CONVERSION
    if now - last_load <= EARLY:
        return None, last_load + CONVERSION + SETTLED
    return last_load + CONVERSION + SETTLED, last_load + 2 * CONVERSION + SETTLED


class Converter:
    """One transient of the whole converter. Each call to convert() is exactly one conversion."""

    def __init__(self, session, deck_text, name, vdd, vref, vin, trim):
        self.session = session
        self.vref = vref
        self.vdd = vdd
        self.conversions = 0
        self.record = []
        path = os.path.join(session.folder, name)
        with open(path, "w") as handle:
            handle.write(deck_text)
        session.load(name)
        self.vin, self.trim = vin, trim
        rise = None
        for stop in (WAKE_EXPECTED, WAKE_LIMIT):
            session.advance(stop, first=stop == WAKE_EXPECTED)
            ready = session.vectors("v(ready)")
            times = session.vectors("time")
            rise = next((t for t, v in zip(times, ready) if v > 0.5 * vdd), None)
            if rise is not None:
                break
        if rise is None:
            raise SimulationError(f"no ready within {WAKE_LIMIT * 1e6:.1f} us of reset")
        self.wake_time = rise
        settle, self.next_read = first_read(rise, session.time())
        if settle is not None:
            session.advance(settle)

    def code(self):
        bits = [self.session.vector(f"v({name})") for name in CODE_BITS]
        if any(self.vdd * 0.1 < bit < self.vdd * 0.9 for bit in bits):
            raise SimulationError(f"code bits between levels: {bits}")
        return sum(1 << (7 - index) for index, bit in enumerate(bits) if bit > 0.5 * self.vdd)

    def convert(self, vin, trim):
        """Code for a DC input vin (volts) at a trim code: set both, then run one whole conversion.

        vin moves just after the last code load. Trim moves later, while top_rst holds vl at vssa,
        because an off trim capacitor keeps the charge that its floating plate had when it opened.
        """
        if vin != self.vin:
            self.session.command(f"alter vin dc={vin:.9g}")
            self.vin = vin
        if trim != self.trim:
            self.session.advance(self.next_read - CONVERSION - SETTLED + TRIM_CHANGE)
            for index in (2, 1, 0):
                self.session.command(f"alter vtrim{index} dc={((trim >> index) & 1) * self.vdd:.6g}")
            self.trim = trim
        self.session.advance(self.next_read)
        self.next_read += CONVERSION
        self.conversions += 1
        code = self.code()
        self.record.append((round(vin * 256 / self.vref, 6), trim, code))
        return code


LEVELS_LSB = [2.5, 252.5] + [16 * m + delta for m in (1, 3, 5, 8, 11, 13, 15) for delta in (-0.25, 0.25)]


LEVEL_PARTS = 2


def levels_part(part, parts=LEVEL_PARTS):
    """The levels that one of `parts` sequences converts: every parts-th level, from index `part`."""
    if not 0 <= part < parts:
        raise ValueError(f"no part {part} of {parts}")
    return LEVELS_LSB[part::parts]


def levels_together(parts):
    """One result for the 16 levels from the sequences that converted them, in the levels' own order."""
    codes = dict((level, code) for part in parts for level, code in part["record"])
    converted = sum(len(part["record"]) for part in parts)
    if converted != len(LEVELS_LSB) or sorted(codes) != sorted(LEVELS_LSB):
        raise measure.MeasurementError(f"the levels sequences converted {sorted(codes)} in {converted} conversions")
    return {"error": max(part["error"] for part in parts),
            "record": [(level, codes[level]) for level in LEVELS_LSB],
            "conversions": sum(part["conversions"] for part in parts)}


def levels_error(converter, trim, vref, levels=LEVELS_LSB):
    inputs = [level * vref / 256 for level in levels]
    codes = [converter.convert(vin, trim) for vin in inputs]
    return measure.code_error(inputs, codes, vref), list(zip(levels, codes))


WEIGHT_NAMES = ("w_bm3", "w_bm2", "w_bm1", "w_bm0", "w_bl3", "w_bl2", "w_bl1", "w_bl0")
TRIM_CODES = tuple(range(8))


def printed_numbers(lines):
    """{key: number} from (key, printed name, printed value) of a deck's figure lines, each printed once."""
    found = {}
    for key, name, value in lines:
        if key in found:
            raise measure.MeasurementError(f"{name} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise measure.MeasurementError(f"{name} is no number: {value}") from None
    return found


def trim_weights(text):
    """Bit weights at every trim code, MSB first, from the lines 'w_bm3_t4 = 1.279977e+02' of the array's weight deck."""
    found = printed_numbers(((int(code), name), f"{name}_t{code}", value) for name, code, value
                            in re.findall(r"^(w_b[ml][0-3])_t(\d+) = (\S+)\s*$", text, re.M))
    weights = {}
    for code in TRIM_CODES:
        missing = [name for name in WEIGHT_NAMES if (code, name) not in found]
        if missing:
            raise measure.MeasurementError(f"no {', '.join(missing)} at trim code {code}")
        weights[code] = [found[(code, name)] for name in WEIGHT_NAMES]
    strays = sorted({code for code, _ in found} - set(TRIM_CODES))
    if strays:
        raise measure.MeasurementError(f"weights at trim codes {strays}, which do not exist")
    return weights


def dac_weights(folder, root, header_path, netlist, codes, name="weights", vdd=None, temp=None):
    """Bit weights of the DAC at the corner, MSB first, and one LSB at vx, from the weight deck at each trim code.

    vdd and temp replace the corner's, and name is that of the log and the decks in the run folder.
    """
    log = open(os.path.join(folder, f"{name}.log"), "w", buffering=1)
    session = Session(folder, log)
    body = open(os.path.join(root, "benches", "dac_weights.sp")).read().split("\n", 1)[1]
    body = body.replace(".include spice/", f".include {root}/spice/")
    if body.count(".param trim=4") != 1:
        raise SimulationError("the weight deck has no single '.param trim=4' line to set")
    header = header_at(header_path, vdd, temp).rstrip()
    result = {"weights": {}, "lsb_vx_mv": {}}
    for code in codes:
        deck = "\n".join([
            f"dac weights at trim {code}",
            header,
            f".include {netlist}",
            body.replace(".param trim=4", f".param trim={code}"),
        ])
        deck_name = f"{name}_{code}.sp"
        with open(os.path.join(folder, deck_name), "w") as handle:
            handle.write(deck)
        lines = session.command_lines(f"source {deck_name}")
        printed = "\n".join(line.replace("stdout ", "") for line in lines)
        figures = dict(re.findall(r"^(w_b\w+|lsb_vx_mv) = (\S+)$", printed, re.M))
        if any(name not in figures for name in WEIGHT_NAMES + ("lsb_vx_mv",)):
            raise SimulationError(f"weight deck at trim {code} printed {sorted(figures)}")
        result["weights"][code] = [float(figures[weight]) for weight in WEIGHT_NAMES]
        result["lsb_vx_mv"][code] = float(figures["lsb_vx_mv"])
    return result


def batch(folder, root, name, header_text, netlist, body_path):
    """Run one deck in a batch ngspice of its own in the run folder and return what it printed.

    The deck's title line is replaced by its name, and its includes of the SPICE levels are
    taken from the project's root.
    """
    with open(os.path.join(root, body_path)) as handle:
        body = handle.read().split("\n", 1)[1]
    body = body.replace(".include spice/", f".include {root}/spice/")
    deck = "\n".join([name, header_text.rstrip(), f".include {netlist}", body])
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {run.returncode}")
    fatal = [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if fatal:
        raise SimulationError(f"{name}: {fatal[0].strip()}")
    return run.stdout


FIRST_SHIFTS = ("msb_shift_lsb", "bm2_low_shift_lsb", "bm2_high_shift_lsb")


def read_first_shifts(text):
    """Shifts of the MSB decision and of bm2's after an MSB of 0 and of 1, in LSB, from benches/first_decision.sp."""
    found = printed_numbers((name, name, value) for name, value
                            in re.findall(r"^(\w+_shift_lsb) = (\S+)\s*$", text, re.M))
    missing = [name for name in FIRST_SHIFTS if name not in found]
    if missing:
        raise measure.MeasurementError(f"the first decisions printed no {', '.join(missing)}")
    shifts = tuple(found[name] for name in FIRST_SHIFTS)
    if not all(abs(shift) < 8 for shift in shifts):
        raise measure.MeasurementError(f"first-decision shifts {shifts} LSB are not a comparator's")
    return shifts


def first_shifts(folder, root, header_text, netlist):
    """Run benches/first_decision.sp at the header's corner and read its three shifts."""
    return read_first_shifts(batch(folder, root, "first_decision", header_text, netlist, "benches/first_decision.sp"))
