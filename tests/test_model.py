import math
from pathlib import Path

import numpy
import pytest

from parsa import measure, model, trim

CASES = Path(__file__).parent / "cases"
UNIT = model.mim_farads(6, 6)
KT = model.BOLTZMANN * 300.15


def array(case):
    mims, couplings = model.read_array((CASES / case).read_text())
    return model.Array(mims, couplings)


def test_unit_is_the_kit_value():
    assert UNIT == pytest.approx(54.96e-15, rel=1e-12)
    assert model.mim_farads(6, 6, area_density=1.1 * 1.5e-15) == pytest.approx(59.4e-15 + 0.96e-15, rel=1e-12)


def test_ideal_array_gives_binary_weights_and_zero_dnl():
    ideal = array("ideal_array.spice")
    assert ideal.weights(4) == pytest.approx([128, 64, 32, 16, 8, 4, 2, 1], abs=1e-9)
    converter = model.Converter(ideal, 1.0)
    levels = converter.transitions(4)
    assert levels == pytest.approx(numpy.arange(1, 256), abs=1e-6)
    assert max(abs(value) for value in measure.dnl_from_transitions(levels)) < 1e-6
    assert max(abs(value) for value in measure.inl_from_transitions(levels)) < 1e-6


def test_ideal_gain_at_vx():
    # 17 units on vx and 16 on vl with one unit between them: 16 x 16 / (17 x 16 - 1)
    assert array("ideal_array.spice").lsb_vx(1.0, 4) == pytest.approx(256 / 271 / 256, rel=1e-9)


@pytest.mark.parametrize("case, error", [("bridge_plus_0p6.spice", 0.6), ("bridge_minus_0p35.spice", -0.35)])
def test_bridge_error_found_with_size_and_sign(case, error):
    bridged = array(case)
    assert measure.rollover_error(bridged.weights(4)) == pytest.approx(error, abs=1e-4)
    converter = model.Converter(bridged, 1.0)
    levels = converter.transitions(4)
    widths = numpy.diff(levels)
    assert widths[14] == pytest.approx(1.0 + error, abs=1e-4)
    assert widths[46] == pytest.approx(1.0 + error, abs=1e-4)
    dnl = measure.dnl_from_transitions(levels)
    assert measure.worst(dnl) == pytest.approx(dnl[14])
    assert dnl[14] == pytest.approx(error, abs=0.05)


def test_first_shifts_move_only_the_msb_side_transitions():
    ideal = array("ideal_array.spice")
    expected = numpy.arange(1, 256, dtype=float)
    expected[127], expected[63], expected[191] = 127.7, 64.2, 191.9
    comparator = model.Comparator(first_shifts=(-0.3, 0.2, -0.1))
    levels = model.Converter(ideal, 1.0, comparator).transitions(4)
    assert levels == pytest.approx(expected, abs=1e-6)
    dnl = measure.dnl_from_transitions(levels)
    assert dnl[126] == pytest.approx(-0.3, abs=0.01)
    assert dnl[127] == pytest.approx(0.3, abs=0.01)


def test_threshold_moves_every_transition_down_by_its_size():
    ideal = array("ideal_array.spice")
    half = 0.5 * ideal.lsb_vx(1.0, 4)
    levels = model.Converter(ideal, 1.0, model.Comparator(threshold=half)).transitions(4)
    assert levels == pytest.approx(numpy.arange(1, 256) - 0.5, abs=1e-6)
    levels = model.Converter(ideal, 1.0, model.Comparator(threshold=-half)).transitions(4)
    assert levels == pytest.approx(numpy.arange(1, 256) + 0.5, abs=1e-6)


def test_vl_capacitance_lowers_the_lsb_half_and_trim_adds_to_it():
    plain = array("ideal_array.spice").with_(trim_off=0.0)
    loaded = plain.with_(vl_extra=UNIT)
    assert sum(loaded.weights(4)[4:]) == pytest.approx(15 * 16 * (1 / 17), rel=1e-9)
    assert sum(plain.weights(0)[4:]) == pytest.approx(15, rel=1e-9)


def test_trim_plates_raise_the_step_with_the_code():
    text = (CASES / "ideal_array.spice").read_text()
    trim_units = "".join(f"X{90 + index} vl {plate} cap_cmim l=2.2u w=2.2u\n"
                         for index, plate in enumerate(["tb2"] * 4 + ["tb1"] * 2 + ["tb0"]))
    mims, couplings = model.read_array(text.replace(".ends cap_array", trim_units + ".ends cap_array"))
    trimmed = model.Array(mims, couplings, trim_off=1e-15)
    steps = [measure.rollover_steps(trimmed.weights(code))[0] for code in model.TRIM_CODES]
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))
    # with the off plates at no capacitance, code k adds k trim units t to the 16 units on vl
    bare = model.Array(mims, couplings, trim_off=0.0)
    unit = model.mim_farads(2.2, 2.2) / UNIT
    for code in (0, 1, 5):
        expected = 16 - 240 / (16 + code * unit)
        assert measure.rollover_steps(bare.weights(code))[0] == pytest.approx(expected, abs=1e-9)


def test_mismatch_draws_are_named_repeatable_and_of_the_kit_size():
    ideal = array("ideal_array.spice")
    first, again, other = ideal.drawn("mismatch_01"), ideal.drawn("mismatch_01"), ideal.drawn("mismatch_02")
    assert numpy.array_equal(first.scale, again.scale)
    assert not numpy.array_equal(first.scale, other.scale)
    spread = numpy.concatenate([ideal.drawn(f"mismatch_{index:02d}").scale - 1 for index in range(40)])
    assert numpy.std(spread) == pytest.approx(0.01 / 6, rel=0.1)


def test_fit_recovers_the_devices_capacitance():
    ideal = array("ideal_array.spice")
    truth = ideal.with_(vl_extra=3e-15, trim_off=1.5e-15, vx_extra=20e-15)
    runs = {code: truth.weights(code) for code in (0, 7)}
    lsb = {code: truth.lsb_vx(1.0, code) * 1e3 for code in (0, 7)}
    fitted = model.fit(ideal, runs, lsb, 1.0)
    assert fitted.vl_extra == pytest.approx(3e-15, rel=1e-3)
    assert fitted.vx_extra == pytest.approx(20e-15, rel=1e-3)
    single = model.fit(ideal, {4: truth.weights(4)}, {4: lsb[0]}, 1.0)
    assert sum(single.weights(4)[4:]) == pytest.approx(sum(truth.weights(4)[4:]), abs=1e-6)


def test_ktc_noise_of_the_ideal_array():
    # vx: 17 units reset, seen through 16/271 of a unit; vl's share is 16/271^2; vn: 17 units
    ideal = array("ideal_array.spice")
    expected = math.sqrt(KT / UNIT * (17 * 16 ** 2 / 271 ** 2 + 16 / 271 ** 2 + 1 / 17))
    assert model.ktc_noise(ideal, 4, 27.0) == pytest.approx(expected, rel=1e-6)


def test_trim_search_on_the_model_gives_the_same_code_in_both_orders():
    drawn = array("bridge_plus_0p6.spice")
    converter = model.Converter(drawn, 1.0)

    def read(order):
        def reader(wanted):
            found = {}
            for code in order(wanted):
                width, calls = trim.rollover_width(converter.convert, code)
                found[code] = (width, calls)
            return found
        return reader

    forwards = trim.search_rounds(read(list))
    backwards = trim.search_rounds(read(lambda codes: list(reversed(codes))))
    assert forwards.trim == backwards.trim
    assert forwards.widths == backwards.widths


def test_sine_of_the_ideal_array_gives_the_quantization_limit():
    ideal = array("ideal_array.spice")
    codes = model.sine_record(model.Converter(ideal, 1.0), 4)
    assert measure.sndr(codes, 2039) == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)


def test_sample_noise_lowers_sndr_as_input_noise_does():
    # half an LSB rms of input noise on top of 1/12 LSB^2 of quantization
    ideal = array("ideal_array.spice")
    converter = model.Converter(ideal, 1.0, sample_noise=0.5 * ideal.lsb_vx(1.0, 4))
    codes = model.sine_record(converter, 4, rng=numpy.random.default_rng(model.CONVERSION_NOISE_SEED))
    signal = (128 * 10 ** (-0.5 / 20)) ** 2 / 2
    assert measure.sndr(codes, 2039) == pytest.approx(10 * math.log10(signal / (1 / 12 + 0.25)), abs=0.4)


def test_worst_draw_is_picked_in_both_orders():
    draws = {"mismatch_01": [0.1, -0.3], "mismatch_02": [0.25, 0.2]}
    assert model.worst_draw(draws) == "mismatch_01"
    assert model.worst_draw(dict(reversed(list(draws.items())))) == "mismatch_01"
    draws = {"mismatch_01": [0.1, 0.3], "mismatch_02": [-0.35, 0.2]}
    assert model.worst_draw(draws) == "mismatch_02"
    assert model.worst_draw(dict(reversed(list(draws.items())))) == "mismatch_02"


@pytest.mark.parametrize("text", [
    "",
    ".subckt cap_array vx vl\nX0 vx bm3 cap_cmim l=6u\n.ends",
    ".subckt cap_array vx vl\nX0 vx bm3 cap_cmim l=6u w=6u\nC1 vx 0 lots\n.ends",
    (CASES / "ideal_array.spice").read_text().replace(".ends cap_array", ""),
])
def test_garbled_array_netlists_fail(text):
    with pytest.raises(model.ModelError):
        mims, couplings = model.read_array(text)
        model.Array(mims, couplings)


def test_array_missing_a_plate_fails():
    text = "\n".join(line for line in (CASES / "ideal_array.spice").read_text().splitlines() if not (line.startswith("X") and " bl0 " in line))
    mims, couplings = model.read_array(text)
    with pytest.raises(model.ModelError):
        model.Array(mims, couplings)


def test_corner_density_read_from_the_kit_section(tmp_path):
    kit = tmp_path / "cornerCAP.lib"
    kit.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                   ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    assert model.corner_area_density(f".lib {kit} cap_wcs\n") == pytest.approx(1.65e-15, rel=1e-12)
    assert model.corner_area_density(f".lib {kit} cap_typ\n") == pytest.approx(1.5e-15, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.corner_area_density(f".lib {kit} cap_bcs\n")
    with pytest.raises(model.ModelError):
        model.corner_area_density(".lib models.lib mos_tt\n")


def test_fit_refuses_missing_or_garbled_weight_runs():
    ideal = array("ideal_array.spice")
    with pytest.raises(model.ModelError):
        model.fit(ideal, {}, {}, 1.0)
    with pytest.raises(measure.MeasurementError):
        model.fit(ideal, {4: [128, 64, 32, 16, 8, 4, 2]}, {4: 1.9}, 1.0)
    with pytest.raises(model.ModelError):
        model.fit(ideal, {4: [128, 64, 32, 16, 80, 40, 20, 10]}, {4: 1.9}, 1.0)
    with pytest.raises(model.ModelError):
        model.fit(ideal, {4: ideal.weights(4)}, {3: 1.9}, 1.0)
