import sys

import pytest

from parsa import digital

VERILATOR_END = """- tb/sar_logic_tb.sv:265: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 1ms; walltime 0.053 s; speed 20.063 ms/s
- Verilator: cpu 0.053 s on 1 threads; allocated 6 MB
"""


def bench_log(results, tally=None):
    lines = []
    for name, ok in results:
        lines.append(f"check {name}: pass" if ok else f"check {name}: FAIL read 3 for 0.016113 V")
    failed = sum(1 for _, ok in results if not ok)
    checks, failures = tally if tally else (len(results), failed)
    lines.append(f"bench done: {checks} checks, {failures} failures")
    return "\n".join(lines) + "\n" + VERILATOR_END


def test_failures_counted():
    log = bench_log([("code 4", True), ("code 5", False), ("strobe one cycle wide", True), ("code 6", False)])
    failed = digital.failed_checks(log)
    assert len(failed) == 2
    assert failed[0].startswith("check code 5: FAIL")


def test_clean_log_has_no_failure():
    assert digital.failed_checks(bench_log([("code 0", True), ("reset: ready after release", True)])) == []


def test_missing_tally_fails():
    log = "check code 0: pass\ncheck code 1: FAIL read 0\n"
    with pytest.raises(digital.ReportError):
        digital.failed_checks(log)


def test_tally_against_lines_fails():
    with pytest.raises(digital.ReportError):
        digital.failed_checks(bench_log([("code 0", True), ("code 1", False)], tally=(2, 0)))
    with pytest.raises(digital.ReportError):
        digital.failed_checks(bench_log([("code 0", True)], tally=(3, 0)))


def test_garbled_line_fails():
    log = bench_log([("code 0", True)]).replace("check code 0: pass", "chek code 0: pass")
    with pytest.raises(digital.ReportError):
        digital.failed_checks(log)
    with pytest.raises(digital.ReportError):
        digital.failed_checks("")


def test_empty_bench_fails():
    with pytest.raises(digital.ReportError):
        digital.failed_checks(bench_log([]))


def reset_instant(phase, values):
    lines = [f"outputs {phase}"]
    lines += [f"output {name} {bits}" for name, bits in values.items()]
    return lines


KNOWN = {
    "sample": "0", "top_rst": "1", "comp_clk": "0", "pd_a": "1",
    "dac": "00000000", "code": "00000000", "ready": "0", "new_code": "0",
}


def reset_log(*instants):
    lines = []
    for phase, values in instants:
        lines += reset_instant(phase, values)
    lines += ["reset test done", "tb/sar_logic_reset_tb.sv:76: $finish called at 5188500 (1ps)"]
    return "\n".join(lines) + "\n"


def test_known_outputs_read_zero():
    assert digital.unknown_outputs(reset_log(("reset", KNOWN), ("after release", KNOWN))) == []


def test_unknown_bits_are_found():
    partly = dict(KNOWN, code="0000x000")
    floating = dict(KNOWN, new_code="z")
    log = reset_log(("reset", KNOWN), ("after release", partly), ("later", floating))
    assert digital.unknown_outputs(log) == ["code", "new_code"]
    log = reset_log(("reset", dict(KNOWN, dac="X0000000")), ("after release", KNOWN))
    assert digital.unknown_outputs(log) == ["dac"]


def test_dropped_output_fails():
    dropped = {name: bits for name, bits in KNOWN.items() if name != "ready"}
    with pytest.raises(digital.ReportError):
        digital.unknown_outputs(reset_log(("reset", dropped), ("after release", KNOWN)))
    with pytest.raises(digital.ReportError):
        digital.unknown_outputs(reset_log(("reset", KNOWN), ("after release", dropped)))


def test_wrong_width_or_garbled_fails():
    with pytest.raises(digital.ReportError):
        digital.unknown_outputs(reset_log(("reset", dict(KNOWN, dac="0000000"))))
    with pytest.raises(digital.ReportError):
        digital.unknown_outputs(reset_log(("reset", KNOWN)).replace("output pd_a 1", "output pd_a one"))


def test_unfinished_reset_test_fails():
    log = reset_log(("reset", KNOWN)).replace("reset test done\n", "")
    with pytest.raises(digital.ReportError):
        digital.unknown_outputs(log)
    with pytest.raises(digital.ReportError):
        digital.unknown_outputs("")


def test_step_output_is_logged(tmp_path):
    log = tmp_path / "step.log"
    output = digital.run_logged([sys.executable, "-c", "print('check codes: pass')"], str(log), "logic", "echo")
    assert output == "check codes: pass\n"
    assert log.read_text() == output


def test_failing_step_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="logic: the bench stopped with exit status 3"):
        digital.run_logged([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path / "step.log"),
                           "logic", "the bench")
