import os
import subprocess
import sys
from pathlib import Path

import pytest

from parsa import bench, measure
from parsa.ngspice import SimulationError

HEADER = """* tt
.lib models.lib mos_tt
.temp -40
.param vdd=1.08
.param vref=1.0
"""


class FakeSession:
    def __init__(self, levels):
        self.levels = levels

    def vector(self, name):
        return self.levels[name]


def converter_with(bits, vdd=1.2):
    converter = bench.Converter.__new__(bench.Converter)
    converter.session = FakeSession({f"v(code{7 - index})": level for index, level in enumerate(bits)})
    converter.vdd = vdd
    return converter


def test_header_moves_supply_and_temperature_only(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = bench.header_at(path, vdd=1.2, temp=27)
    assert ".param vdd=1.2\n" in text and ".temp 27\n" in text
    assert ".param vref=1.0" in text and "mos_tt" in text
    assert ".param vdd=1.08" not in text and ".temp -40" not in text


def test_header_without_its_lines_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib models.lib mos_tt\n")
    with pytest.raises(SimulationError):
        bench.header_at(path, vdd=1.2)
    with pytest.raises(SimulationError):
        bench.header_at(path, temp=27)


@pytest.mark.parametrize("trim, levels", [(4, ("{1*vdd}", "{0*vdd}", "{0*vdd}")), (3, ("{0*vdd}", "{1*vdd}", "{1*vdd}"))])
def test_deck_sets_trim_pins_msb_first(tmp_path, trim, levels):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = bench.converter_deck(str(Path(__file__).parents[1]), HEADER, netlist, 1.0, 0.5, trim)
    for index, level in zip((2, 1, 0), levels):
        assert f"vtrim{index} trim{index} 0 dc {level}" in deck
    assert "$ROOT" not in deck
    assert "vin vin_source 0 dc 0.5" in deck


def test_code_reads_msb_first():
    high, low = 1.2, 0.0
    assert converter_with([high, low, low, low, low, low, low, high]).code() == 129
    assert converter_with([low, low, low, low, low, low, high, low]).code() == 2
    assert converter_with([high] * 8).code() == 255


def test_code_between_levels_fails():
    with pytest.raises(SimulationError):
        converter_with([1.2, 0.6, 0, 0, 0, 0, 0, 0]).code()


def test_levels_cover_both_ends_and_every_side_of_seven_rollovers():
    assert len(bench.LEVELS_LSB) == 16
    assert bench.LEVELS_LSB[:2] == [2.5, 252.5]
    for m in (1, 3, 5, 8, 11, 13, 15):
        assert 16 * m - 0.25 in bench.LEVELS_LSB and 16 * m + 0.25 in bench.LEVELS_LSB


def test_level_parts_take_every_level_once():
    parts = [bench.levels_part(part) for part in range(bench.LEVEL_PARTS)]
    assert sorted(level for part in parts for level in part) == sorted(bench.LEVELS_LSB)
    assert parts[1][0] == 252.5
    with pytest.raises(ValueError):
        bench.levels_part(bench.LEVEL_PARTS)


def part_result(part, error, shift=0):
    return {"error": error, "conversions": 4,
            "record": [[level, int(level) + shift] for level in bench.levels_part(part)]}


def test_levels_together_keep_the_levels_order_and_the_worst_error():
    parts = [part_result(0, 1), part_result(1, 2, shift=2)]
    together = bench.levels_together(parts)
    assert together["error"] == 2
    assert bench.levels_together(parts[::-1])["error"] == 2
    assert [level for level, _ in together["record"]] == bench.LEVELS_LSB
    assert dict(together["record"])[252.5] == 254
    assert dict(together["record"])[2.5] == 2
    assert together["conversions"] == 8
    assert bench.levels_together(parts[::-1])["record"] == together["record"]


def test_levels_together_refuse_a_missing_or_repeated_part():
    parts = [part_result(part, 0) for part in range(bench.LEVEL_PARTS)]
    with pytest.raises(measure.MeasurementError):
        bench.levels_together(parts[:-1])
    with pytest.raises(measure.MeasurementError):
        bench.levels_together(parts + parts[:1])


SIGNOFF_VARIABLES = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice",
                     "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_VREF": "1.0"}


def test_signoff_environment_read(monkeypatch):
    for name, value in SIGNOFF_VARIABLES.items():
        monkeypatch.setenv(name, value)
    env = bench.signoff_environment("model")
    assert env["corner"] == "ss_cold" and env["process"] == "ss" and env["vdd"] == 1.08 and env["temp"] == -40.0


@pytest.mark.parametrize("name, value", [("SIGNOFF_NETLIST", None), ("SIGNOFF_PROCESS", None), ("SIGNOFF_VDD", "1.08V")])
def test_incomplete_signoff_environment_fails(monkeypatch, name, value):
    for variable, setting in SIGNOFF_VARIABLES.items():
        monkeypatch.setenv(variable, setting)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit, match="model: signoff environment incomplete"):
        bench.signoff_environment("model")


def sequence_script(tmp_path, body):
    script = tmp_path / "sequence.py"
    script.write_text("import sys\n" + body)
    return str(script)


def test_sequence_result_is_its_last_json_line(tmp_path):
    script = sequence_script(tmp_path, "print('reading')\nprint('{\"width\": %s}' % sys.argv[2])\n")
    process = bench.start_sequence(script, ["search", 3])
    assert bench.sequence_result("trimmed", process, ["search", 3]) == {"width": 3}


@pytest.mark.parametrize("body, message", [
    ("sys.exit(4)\n", "the search 3 sequence failed \\(exit 4\\)"),
    ("print('{\"width\": 1')\n", "the search 3 sequence printed no result"),
    ("pass\n", "the search 3 sequence printed no result"),
])
def test_failed_or_silent_sequence_stops_the_bench(tmp_path, body, message):
    process = bench.start_sequence(sequence_script(tmp_path, body), ["search", 3])
    with pytest.raises(SystemExit, match=f"trimmed: {message}"):
        bench.sequence_result("trimmed", process, ["search", 3])


CASES = Path(__file__).parent / "cases"


def test_trim_weights_read_every_code_msb_first():
    weights = bench.trim_weights((CASES / "array_weights.log").read_text())
    assert sorted(weights) == list(range(8))
    assert weights[0][:4] == [128.0, 64.0, 32.0, 16.0]
    assert weights[0][4] == pytest.approx(8 * (1 + 0.35 / 15), abs=1e-8)
    assert weights[7][7] == pytest.approx(1 - 0.35 / 15, abs=1e-8)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("w_bl0_t5 = ", "w_bl0_t5 : "),
    lambda text: text.replace("w_bm2_t3 = 6.400000000e+01", "w_bm2_t3 = 6.4000.0e+01"),
    lambda text: text + "w_bm3_t2 = 1.28e+02\n",
    lambda text: text + "w_bm3_t8 = 1.28e+02\n",
    lambda text: "",
])
def test_trim_weights_refuse_a_missing_garbled_or_doubled_line(change):
    with pytest.raises(measure.MeasurementError):
        bench.trim_weights(change((CASES / "array_weights.log").read_text()))


def run_array_centre(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    script = Path(__file__).parents[1] / "benches" / "array_centre.py"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(script)], cwd=Path(__file__).parents[1], env=environment,
                          capture_output=True, text=True)


def test_array_centre_prints_centre_and_spread(tmp_path):
    run = run_array_centre(tmp_path, (CASES / "array_weights.log").read_text())
    assert run.returncode == 0, run.stderr
    assert "trim_centre = 3.5000" in run.stdout.splitlines()
    assert "rollover_spread_lsb = 0.00000" in run.stdout.splitlines()


def test_array_centre_out_of_range_prints_no_centre(tmp_path):
    # the MSB half 3.75% heavy puts every step 0.6 LSB higher, from 1.25 LSB up
    text = (CASES / "array_weights.log").read_text()
    for old, new in (("1.280", "1.328"), ("6.400", "6.640"), ("3.200", "3.320"), ("1.600", "1.660")):
        text = text.replace(f"= {old}000000e", f"= {new}000000e")
    run = run_array_centre(tmp_path, text)
    assert run.returncode == 0, run.stderr
    assert not any(line.startswith("trim_centre =") for line in run.stdout.splitlines())
    assert "array_centre: no trim centre" in run.stdout
    assert "rollover_spread_lsb = 0.00000" in run.stdout.splitlines()


def test_array_centre_without_weights_fails(tmp_path):
    run = run_array_centre(tmp_path, "array_weights: 3 measures did not fire\n")
    assert run.returncode != 0
    assert "array_centre: no w_bm3" in run.stderr


def test_falling_crossings_interpolated_and_rising_ones_left_out():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [1.2, 1.2, 0.0, 0.0, 1.2, 0.3]
    assert bench.falling_crossings(times, values, 0.6) == pytest.approx([1.5, 4 + 2 / 3])
    assert bench.falling_crossings(times, [0.0] * 6, 0.6) == []


@pytest.mark.parametrize("times, values", [([0.0, 1.0], [1.2]), ([0.0], [1.2])])
def test_falling_crossings_of_a_garbled_waveform_fail(times, values):
    with pytest.raises(SimulationError):
        bench.falling_crossings(times, values, 0.6)


def saved_bits(code, vdd=1.2):
    return [[0.0, vdd * ((code >> (7 - index)) & 1)] for index in range(8)]


def test_code_at_reads_saved_bits_msb_first():
    assert bench.code_at(1.0, [0.0, 1.0], saved_bits(129), 1.2) == 129
    assert bench.code_at(1.0, [0.0, 1.0], saved_bits(2), 1.2) == 2
    assert bench.code_at(0.0, [0.0, 1.0], saved_bits(255), 1.2) == 0


@pytest.mark.parametrize("time, bits", [(0.5, saved_bits(255)), (2.0, saved_bits(3)), (1.0, saved_bits(3)[:7])])
def test_code_at_mid_edge_outside_the_run_or_short_fails(time, bits):
    with pytest.raises(SimulationError):
        bench.code_at(time, [0.0, 1.0], bits, 1.2)


FIRST_DECISIONS = """decision near 128 LSB: 127.944 LSB at its instant, 127.975 LSB settled
msb_shift_lsb = -0.0316576
bm2_low_shift_lsb = -0.0122773
bm2_high_shift_lsb = -0.052016
"""


def test_first_shifts_read_in_their_order():
    assert bench.read_first_shifts(FIRST_DECISIONS) == pytest.approx((-0.0316576, -0.0122773, -0.052016))
    swapped = FIRST_DECISIONS.replace("msb_shift_lsb = -0.0316576", "msb_shift_lsb = 0.25")
    assert bench.read_first_shifts(swapped)[0] == pytest.approx(0.25)


@pytest.mark.parametrize("text", [
    "",
    "3 decisions not read: no shift figure\n",
    FIRST_DECISIONS.replace("bm2_high_shift_lsb = -0.052016\n", ""),
    FIRST_DECISIONS.replace("-0.0122773", "nan?"),
    FIRST_DECISIONS + "msb_shift_lsb = 0.1\n",
    FIRST_DECISIONS.replace("-0.052016", "40.0"),
])
def test_first_shifts_refuse_missing_or_garbled_figures(text):
    with pytest.raises(measure.MeasurementError):
        bench.read_first_shifts(text)


def test_first_read_moves_the_input_at_once_early_in_a_conversion():
    settle, first = bench.first_read(3.7504e-6, 3.8e-6)
    assert settle is None
    assert first == pytest.approx(3.7504e-6 + 1e-6 + 20e-9)


def test_first_read_waits_a_conversion_late_in_one():
    settle, first = bench.first_read(3.7504e-6, 4.0e-6)
    assert settle == pytest.approx(4.7704e-6)
    assert first == pytest.approx(5.7704e-6)
    settle, first = bench.first_read(3.7504e-6, 5.0e-6)
    assert settle == pytest.approx(5.7704e-6)
    assert first == pytest.approx(6.7704e-6)


@pytest.mark.parametrize("rise, now", [(3.8e-6, 3.7e-6), (0.0, 3.8e-6), (float("nan"), 3.8e-6)])
def test_first_read_refuses_a_ready_after_the_stop(rise, now):
    with pytest.raises(SimulationError):
        bench.first_read(rise, now)
