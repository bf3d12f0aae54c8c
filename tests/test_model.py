#----------------------------------------------------------------------
# test_model.py  Model parameters, transfer fit and model runs
#----------------------------------------------------------------------

import math

import numpy
import pytest

from measure import harmonics, model, records, spectrum, weights

RATE = 5e6
TONE = 1973 / 4096 * RATE
AMPLITUDE = 0.8
LSB = 1.5625e-3

#--- Sampler terms ------------------------------------------------------


def fitted(terms, gain=0.99, count=256):
    times = 100e-9 + numpy.arange(count) / RATE
    source = AMPLITUDE * numpy.cos(2 * math.pi * TONE * times + 0.4)
    held = gain * (source + sum(terms[f"a{order}"] * source ** order for order in model.ORDERS))
    return harmonics.fit(times, held, TONE), harmonics.fit(times, source, TONE)


@pytest.mark.parametrize("terms", [
    {"a2": 2e-4, "a3": -3e-3, "a4": 0.0, "a5": 1.5e-3},
    {"a2": -2e-4, "a3": 3e-3, "a4": 5e-4, "a5": -1.5e-3},
])
def test_sampler_terms_are_recovered_with_their_signs(terms):
    found = model.distortion_terms(*fitted(terms))
    for name, value in terms.items():
        assert found[name] == pytest.approx(value, rel=0.02, abs=2e-6)


def test_fifth_order_term_feeds_the_third_harmonic():
    levels = model.harmonic_amplitudes({"a2": 0.0, "a3": 0.0, "a4": 0.0, "a5": 1.0}, 1.0)
    assert levels[3] == pytest.approx(5 / 16)
    assert levels[5] == pytest.approx(1 / 16)


def test_a_record_without_a_fundamental_is_rejected():
    times = numpy.arange(64) / RATE
    flat = harmonics.fit(times, numpy.zeros(64), TONE)
    with pytest.raises(records.RecordError):
        model.distortion_terms(flat, flat)

#--- Transfer at the null -------------------------------------------------


def steps_of(lsb=1.44e-3):
    return [lsb * 2 ** bit for bit in range(10)]


def nulls_of(gain, offset, third, steps, inputs=(-0.7, -0.45, -0.2, 0.2, 0.45, 0.7)):
    lsb = weights.lsb(steps)
    rows = []
    for vin in inputs:
        held = offset + gain * (vin + third * vin ** 3)
        code = 512 + round((held - offset) / lsb)
        taken = sum((((code >> bit) & 1) - ((512 >> bit) & 1)) * step for bit, step in enumerate(steps))
        rows.append((vin, code, held - taken))
    return rows


@pytest.mark.parametrize("third", [0.004, -0.004])
def test_transfer_fit_recovers_gain_offset_and_curvature(third):
    steps = steps_of()
    offset, gain, curvature, residual = weights.transfer(nulls_of(0.87, -0.3e-3, third, steps), steps)
    assert gain == pytest.approx(0.87, rel=1e-6)
    assert offset == pytest.approx(-0.3e-3, abs=1e-9)
    assert curvature[1] == pytest.approx(third, rel=1e-4)
    assert abs(curvature[0]) < 1e-9
    assert residual < 1e-9


def test_transfer_reads_a_residue_of_tens_of_lsb():
    steps = steps_of()
    lsb = weights.lsb(steps)
    rows = []
    for vin in (-0.7, -0.45, -0.2, 0.2, 0.45, 0.7):
        code = 512 + round(0.866 * vin / lsb)
        taken = sum((((code >> bit) & 1) - ((512 >> bit) & 1)) * step for bit, step in enumerate(steps))
        rows.append((vin, code, vin - taken))
    assert weights.transfer(rows, steps)[1] == pytest.approx(1.0, rel=1e-9)


def test_transfer_rejects_a_code_that_is_not_the_null():
    steps = steps_of()
    rows = nulls_of(0.87, 0.0, 0.0, steps)
    vin, code, residue = rows[2]
    rows[2] = (vin, code, residue + 200 * weights.lsb(steps))
    with pytest.raises(records.RecordError, match="not its null"):
        weights.transfer(rows, steps)


def test_transfer_needs_five_distinct_inputs():
    steps = steps_of()
    with pytest.raises(records.RecordError, match="too few"):
        weights.transfer(nulls_of(0.87, 0.0, 0.0, steps, inputs=(-0.5, 0.0, 0.5, 0.5)), steps)

#--- Boundary steps ---------------------------------------------------------


def test_boundary_steps_build_the_top_bits():
    low = steps_of(1.0)[:7]
    found = weights.boundary_steps(low, {9: 0.8, 8: 1.0, 7: 1.2})
    assert found[7] == pytest.approx(127 + 1.2)
    assert found[8] == pytest.approx(found[7] + 127 + 1.0)
    assert found[9] == pytest.approx(sum(found[:9]) + 0.8)
    assert found[:7] == low
    assert weights.code_boundary_error(0.8, found) == pytest.approx(0.8 / weights.lsb(found) - 1)


@pytest.mark.parametrize("boundaries", [{9: -0.5, 8: 1.0, 7: 1.0}, {9: 1.0, 8: 1.0}])
def test_boundary_steps_reject_a_negative_or_missing_step(boundaries):
    with pytest.raises(records.RecordError):
        weights.boundary_steps(steps_of(1.0)[:7], boundaries)

#--- Model runs ---------------------------------------------------------------


IDEAL = {"gain": 1.0, "offset_v": 0.0, "a2": 0.0, "a3": 0.0, "a4": 0.0, "a5": 0.0,
         "comparator_offset_v": 0.0, "comparator_noise_v": 0.0, "top_cap_f": 1e-12,
         "temperature_c": 27.0, "transfer2": 0.0, "transfer3": 0.0,
         **{f"step{bit}_v": LSB * 2 ** bit for bit in range(10)}}
QUIET = ["no_ktc", "no_comparator_noise"]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def parameters(folder, **changes):
    path = folder / "parameters.txt"
    model.write_parameters(path, {**IDEAL, **changes})
    return path


def test_ideal_model_is_an_ideal_quantiser(compiled):
    inputs = numpy.array([-0.9, -0.8, -0.1234, -LSB / 2, LSB / 2, 0.3001, 0.79, 0.9])
    codes = model.convert(compiled, parameters(compiled.parent), inputs, "ideal", QUIET)
    expected = numpy.clip(numpy.floor(inputs / LSB) + 512, 0, 1023)
    assert list(codes) == list(expected.astype(int))


@pytest.mark.parametrize("offset, shift", [(10 * LSB, 10), (-10 * LSB, -10)])
def test_offsets_shift_the_codes_their_own_way(compiled, offset, shift):
    inputs = numpy.array([-0.3, 0.0 + LSB / 2, 0.3])
    base = model.convert(compiled, parameters(compiled.parent), inputs, "base", QUIET)
    moved = model.convert(compiled, parameters(compiled.parent, offset_v=offset), inputs, "held", QUIET)
    assert list(moved - base) == [shift] * 3
    moved = model.convert(compiled, parameters(compiled.parent, comparator_offset_v=offset), inputs, "cmp", QUIET)
    assert list(moved - base) == [-shift] * 3


def test_gain_scales_the_codes(compiled):
    inputs = numpy.array([0.4 + LSB / 2])
    code = model.convert(compiled, parameters(compiled.parent, gain=0.5), inputs, "gain", QUIET)
    assert code[0] == 512 + 128


def test_ideal_model_spectrum_matches_the_python_quantiser(compiled):
    sine = model.sine_inputs(AMPLITUDE, 1973, 4096)
    codes = model.convert(compiled, parameters(compiled.parent), sine, "sine", QUIET)
    reference = numpy.clip(numpy.floor(sine / LSB) + 512, 0, 1023)
    assert list(codes) == list(reference.astype(int))
    assert spectrum.analyse(codes, 1973, 4096).sndr_db == pytest.approx(
        spectrum.analyse(reference, 1973, 4096).sndr_db, abs=1e-9)


def test_noise_of_known_rms_lowers_the_sndr(compiled):
    sine = model.sine_inputs(AMPLITUDE, 1973, 4096)
    noise = LSB / 2
    codes = model.convert(compiled, parameters(compiled.parent, comparator_noise_v=noise), sine, "noisy",
                          ["no_ktc"], seed=3)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (noise ** 2 + LSB ** 2 / 12))
    assert spectrum.analyse(codes, 1973, 4096).sndr_db == pytest.approx(expected, abs=0.5)


def test_a_missing_parameter_fails(compiled):
    path = compiled.parent / "short.txt"
    model.write_parameters(path, {name: value for name, value in IDEAL.items() if name != "gain"})
    with pytest.raises(records.RecordError, match="failed"):
        model.convert(compiled, path, [0.1], "short")


def test_a_garbled_parameter_file_fails(compiled):
    path = compiled.parent / "garbled.txt"
    path.write_text("gain one\n")
    with pytest.raises(records.RecordError, match="failed"):
        model.convert(compiled, path, [0.1], "garbled")
