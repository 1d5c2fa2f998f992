"""The logic benches' steps and the readers of their logs: failed checks and unknown outputs."""

import re
import subprocess
import sys


class ReportError(ValueError):
    pass


def run_logged(command, log_path, bench, step):
    """Run one step of a logic bench, keep its output in log_path, and stop the bench if it fails."""
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"{bench}: {step} stopped with exit status {result.returncode}")
    return result.stdout


CHECK = re.compile(r"check (.+): (pass|FAIL)(?: (.*))?$")
BENCH_DONE = re.compile(r"bench done: (\d+) checks, (\d+) failures$")

# Verilator's own closing lines
SIMULATOR_LINE = re.compile(r"- (\S+:\d+: Verilog \$finish|S i m u l a t i o n|Verilator: )")


def failed_checks(text):
    """The failing check lines of the self-checking bench's log.

    Every line must be a check, the closing tally or Verilator's own report, and
    the tally must agree with the lines, so a log cut short or garbled fails.
    """
    passed, failed, tally = 0, [], None
    for line in text.splitlines():
        line = line.rstrip()
        if not line or SIMULATOR_LINE.match(line):
            continue
        match = CHECK.match(line)
        if match:
            if tally is not None:
                raise ReportError(f"check after the tally: {line!r}")
            if match.group(2) == "pass":
                passed += 1
            else:
                failed.append(line)
            continue
        match = BENCH_DONE.match(line)
        if match and tally is None:
            tally = (int(match.group(1)), int(match.group(2)))
            continue
        raise ReportError(f"unread line in the bench log: {line!r}")
    if tally is None:
        raise ReportError("the bench log has no tally, so the bench did not finish")
    if tally != (passed + len(failed), len(failed)):
        raise ReportError(f"tally {tally} against {passed + len(failed)} checks read, {len(failed)} failed")
    if passed + len(failed) == 0:
        raise ReportError("the bench made no check")
    return failed


OUTPUTS = ("sample", "top_rst", "comp_clk", "pd_a", "dac", "code", "ready", "new_code")
WIDTHS = {"dac": 8, "code": 8}
OUTPUT_LINE = re.compile(r"output (\w+) ([01xzXZ]+)$")
PHASE_LINE = re.compile(r"outputs (.+)$")
RESET_DONE = "reset test done"


def unknown_outputs(text, outputs=OUTPUTS, widths=WIDTHS):
    """Names of the outputs that read X or Z at any instant of the reset test.

    Each instant must list every output once at its width, so an output that the
    test dropped or a line it garbled fails rather than counting as known.
    """
    unknown, instants, current, done = set(), 0, None, False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD info") or re.match(r"\S+:\d+: \$finish called", line):
            continue
        if done:
            raise ReportError(f"line after the end of the reset test: {line!r}")
        if line == RESET_DONE:
            done = True
            continue
        match = PHASE_LINE.match(line)
        if match:
            if current is not None and current != set(outputs):
                raise ReportError(f"outputs missing before {line!r}: {sorted(set(outputs) - current)}")
            current, instants = set(), instants + 1
            continue
        match = OUTPUT_LINE.match(line)
        if not match or current is None:
            raise ReportError(f"unread line in the reset log: {line!r}")
        name, bits = match.groups()
        if name not in outputs or name in current:
            raise ReportError(f"unexpected or repeated output {name!r}")
        if len(bits) != widths.get(name, 1):
            raise ReportError(f"{name} read {bits!r}, not {widths.get(name, 1)} bits")
        current.add(name)
        if re.search(r"[xzXZ]", bits):
            unknown.add(name)
    if not done:
        raise ReportError("the reset test did not finish")
    if instants == 0:
        raise ReportError("the reset test printed no outputs")
    if current != set(outputs):
        raise ReportError(f"outputs missing at the last instant: {sorted(set(outputs) - current)}")
    return sorted(unknown)
