import math
from pathlib import Path

import pytest

from parsa import model, trim


def converter(step_at_trim, offset=0.0):
    """An ideal quantizer whose code 15 is step_at_trim(trim) LSB wide, as a bridge error makes it."""
    calls = []

    def convert(vin, code):
        calls.append((vin, code))
        level = vin - offset
        if level < 15:
            return max(0, math.floor(level))
        return 15 + max(0, math.floor(level - 15 - step_at_trim(code) + 1))

    return convert, calls


def linear(at_zero, per_code):
    return lambda code: at_zero + per_code * code


def test_transition_found_within_resolution():
    convert, calls = converter(linear(1.0, 0.0), offset=0.3)
    level, used = trim.transition(convert, 15, 0, steps=7)
    assert level == pytest.approx(15.3, abs=1 / 128)
    assert used == len(calls) == 7


def test_transition_window_widens_once_when_offset():
    convert, _ = converter(linear(1.0, 0.0), offset=-1.7)
    level, _ = trim.transition(convert, 16, 0, steps=7)
    assert level == pytest.approx(14.3, abs=1 / 128)
    convert, _ = converter(linear(1.0, 0.0), offset=1.6)
    level, _ = trim.transition(convert, 15, 0, steps=7)
    assert level == pytest.approx(16.6, abs=1 / 128)


@pytest.mark.parametrize("offset, expected", [(-5.4, 9.6), (4.2, 19.2)])
def test_transition_far_from_its_code_is_still_found(offset, expected):
    convert, _ = converter(linear(1.0, 0.0), offset=offset)
    level, _ = trim.transition(convert, 15, 0, steps=7)
    assert level == pytest.approx(expected, abs=1 / 128)


def test_transition_missing_fails():
    with pytest.raises(trim.SearchError):
        trim.transition(lambda vin, code: 0, 15, 0)


@pytest.mark.parametrize("at_zero, per_code, expected", [
    (1.45, -0.12, 4),   # step falls with trim code
    (0.55, 0.12, 4),    # the same array with the opposite trim sense
    (1.28, -0.12, 2),
    (0.74, 0.12, 2),
    (1.95, -0.12, 7),   # out of range: the nearest end
    (0.05, 0.12, 7),
])
def test_search_picks_step_nearest_one_lsb_in_both_orders(at_zero, per_code, expected):
    convert, calls = converter(linear(at_zero, per_code))
    result = trim.search(convert)
    assert result.trim == expected
    assert result.step_lsb == pytest.approx(at_zero + per_code * expected, abs=1 / 64)
    assert len(result.widths) <= 4
    assert result.conversions == len(calls) <= 4 * 2 * 7


def test_search_picks_the_nearer_of_two_neighbours_in_both_orders():
    up, _ = converter(linear(0.52, 0.2))      # 0.92 at code 2, 1.12 at code 3
    down, _ = converter(linear(1.48, -0.2))   # 1.08 at code 2, 0.88 at code 3
    assert trim.search(up).trim == trim.search(down).trim == 2
    up, _ = converter(linear(0.48, 0.2))      # 0.88 at code 2, 1.08 at code 3
    down, _ = converter(linear(1.52, -0.2))   # 1.12 at code 2, 0.92 at code 3
    assert trim.search(up).trim == trim.search(down).trim == 3


def test_search_refuses_bad_codes():
    convert, _ = converter(linear(1.0, 0.1))
    with pytest.raises(trim.SearchError):
        trim.search(convert, codes=[3])
    with pytest.raises(trim.SearchError):
        trim.search(convert, codes=[0, 9])



def test_next_codes_start_then_bracket_the_crossing():
    start = (2, 5)
    assert trim.next_codes({}, start=start) == [2, 5]
    assert trim.next_codes({5: 0.9}, start=start) == [2]
    assert trim.next_codes({2: 1.21, 5: 0.85}, start=start) == [3, 4]
    assert trim.next_codes({2: 1.21, 5: 0.85, 3: 1.09, 4: 0.97}, start=start) == []
    assert trim.next_codes({2: 1.71, 5: 1.35}, start=start) == [6, 7]
    assert trim.next_codes({2: 0.29, 5: 0.65}, start=start) == [6, 7]
    assert trim.next_codes({2: 1.2, 5: 1.2}, start=start) == [3]


def test_next_codes_start_either_side_of_mid_trim():
    assert trim.next_codes({}) == [3, 4]
    assert trim.next_codes({3: 0.95, 4: 1.05}) == []
    assert trim.next_codes({4: 1.05, 3: 0.95}) == []
    assert trim.next_codes({3: 1.12, 4: 1.22}) == [1, 2]
    assert trim.next_codes({3: 0.78, 4: 0.88}) == [5, 6]


def test_search_from_mid_trim_reads_two_widths_when_they_bracket_one_lsb():
    convert, calls = converter(linear(0.62, 0.11))   # 0.95 at code 3, 1.06 at code 4
    result = trim.search(convert)
    assert sorted(result.widths) == [3, 4] and result.trim == 3
    convert, calls = converter(linear(1.38, -0.11))  # 1.05 at code 3, 0.94 at code 4
    assert trim.search(convert).trim == 4


def test_search_gives_the_same_code_whatever_order_a_round_is_read_in():
    widths = {0: 1.4, 1: 1.31, 2: 1.2, 3: 1.11, 4: 0.97, 5: 0.86, 6: 0.75, 7: 0.63}

    def forwards(wanted):
        return {code: (widths[code], 14) for code in wanted}

    def backwards(wanted):
        return {code: (widths[code], 14) for code in reversed(wanted)}

    first, second = trim.search_rounds(forwards, start=(2, 5)), trim.search_rounds(backwards, start=(2, 5))
    assert first.trim == second.trim == 4
    assert first.widths == second.widths and list(first.widths) != list(second.widths)
    assert first.conversions == second.conversions == 4 * 14


def test_search_rounds_refuse_a_round_that_misses_a_code():
    with pytest.raises(trim.SearchError):
        trim.search_rounds(lambda wanted: {wanted[0]: (1.0, 14)})


def trimmed_array(tmp_path):
    """The bridge_minus_0p35 array with 2.2 um trim units on vl, as a netlist and the model's array."""
    text = (Path(__file__).parent / "cases" / "bridge_minus_0p35.spice").read_text()
    units = "".join(f"X{90 + index} vl {plate} cap_cmim l=2.2u w=2.2u\n"
                    for index, plate in enumerate(["tb2"] * 4 + ["tb1"] * 2 + ["tb0"]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(".ends cap_array", units + ".ends cap_array"))
    kit = tmp_path / "cornerCAP.lib"
    kit.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit} cap_typ\n.temp -40\n")
    mims, couplings = model.read_array(netlist.read_text())
    return header, netlist, model.Array(mims, couplings)


def weight_runs(array, codes=(0, 7)):
    return {"weights": {str(code): array.weights(code) for code in codes},
            "lsb_vx_mv": {str(code): array.lsb_vx(1.0, code) * 1e3 for code in codes}}


@pytest.mark.parametrize("vl_extra, expected", [(3e-15, 2), (15e-15, 0)])
def test_model_search_from_the_weight_runs(tmp_path, vl_extra, expected):
    header, netlist, array = trimmed_array(tmp_path)
    truth = array.with_(vl_extra=vl_extra, trim_off=1.5e-15, vx_extra=20e-15)
    found = trim.model_search(header, netlist, weight_runs(truth), 1.0)
    assert found.trim == expected == trim.search(model.Converter(truth, 1.0).convert, steps=14).trim
    step = truth.weights(expected)[3] - sum(truth.weights(expected)[4:])
    assert found.widths[expected] == pytest.approx(step, abs=1e-3)


@pytest.mark.parametrize("runs", [
    lambda runs: {"weights": {"0": runs["weights"]["0"]}, "lsb_vx_mv": runs["lsb_vx_mv"]},
    lambda runs: {"weights": {}, "lsb_vx_mv": {}},
    lambda runs: {"weights": runs["weights"]},
    lambda runs: {"weights": runs["weights"], "lsb_vx_mv": {"7": runs["lsb_vx_mv"]["7"]}},
    lambda runs: {"weights": {**runs["weights"], "9": runs["weights"]["7"]}, "lsb_vx_mv": runs["lsb_vx_mv"]},
])
def test_model_search_without_two_weight_runs_fails(tmp_path, runs):
    header, netlist, array = trimmed_array(tmp_path)
    with pytest.raises(trim.SearchError):
        trim.model_search(header, netlist, runs(weight_runs(array.with_(vl_extra=3e-15))), 1.0)
