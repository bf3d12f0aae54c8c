#----------------------------------------------------------------------
# test_model.py  Model parameters, transfer fit and model runs
#----------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy
import pytest

from measure import decks, harmonics, model, model_bench, ramp_bench, records, spectrum, weights, weights_post

RATE = 5e6
TONE = 1973 / 4096 * RATE
AMPLITUDE = 0.8
LSB = 1.5625e-3
BOLTZMANN = 1.380649e-23
CASES = Path(__file__).resolve().parent / "cases" / "model"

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


@pytest.mark.parametrize("gain", [0.99, 0.5, -0.87])
def test_model_harmonics_stand_to_its_fundamental_as_the_held_ones(gain):
    # Whatever the gain from the input to the held plates, the model's
    # harmonics over its own fundamental are the held record's
    terms = {"a2": 2e-4, "a3": -3e-3, "a4": 5e-4, "a5": 1.5e-3}
    held, source = fitted(terms, gain)
    found = model.distortion_terms(held, source)
    ratios = model.harmonic_ratios(held)
    fundamental = model.fundamental_amplitude(found, AMPLITUDE)
    for order, level in model.harmonic_amplitudes(found, AMPLITUDE).items():
        assert level / fundamental == pytest.approx(ratios[order], rel=1e-6, abs=1e-12)
        assert abs(ratios[order]) == pytest.approx(held.amplitude(order) / held.amplitude(1), rel=1e-12)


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


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_ktc_noise_is_that_of_two_plates(compiled, temperature):
    # Steps of 10 uV put about nine LSB under the noise, so the codes read
    # it with a quantisation error near 0.1 % of its power
    unit = 10e-6
    path = parameters(compiled.parent, top_cap_f=1e-12, temperature_c=temperature,
                      **{f"step{bit}_v": unit * 2 ** bit for bit in range(10)})
    spread = []
    for seed in range(1, 6):
        codes = model.convert(compiled, path, numpy.zeros(400), f"ktc{seed}",
                              ["no_comparator_noise", "no_distortion", "ideal_steps"], seed=seed)
        spread.append(codes - codes.mean())
    found = numpy.sqrt(numpy.mean(numpy.concatenate(spread) ** 2)) * unit
    expected = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / 1e-12)
    assert found == pytest.approx(expected, rel=0.1)


def test_static_transfer_adds_its_curvature(compiled):
    # +-0.4003 V plus 0.01 v^2 and 0.05 v^3, in LSB of 1.5625 mV: 259.27 and -257.22
    inputs = numpy.array([-0.4003, 0.4003])
    path = parameters(compiled.parent, transfer2=0.01, transfer3=0.05)
    static = model.convert(compiled, path, inputs, "static", QUIET + ["no_sampler_distortion", "static_transfer"])
    assert list(static) == [512 - 258, 512 + 259]


def test_sampler_distortion_is_counted_once(compiled):
    # a3 alone gives +-258.24 LSB, the plain input +-256.19
    inputs = numpy.array([-0.4003, 0.4003])
    path = parameters(compiled.parent, a3=0.05, transfer2=0.01, transfer3=0.05)
    sine = model.convert(compiled, path, inputs, "dynamic", QUIET)
    assert list(sine) == [512 - 259, 512 + 258]
    plain = model.convert(compiled, path, inputs, "plain", QUIET + ["no_sampler_distortion"])
    assert list(plain) == [512 - 257, 512 + 256]
    with pytest.raises(records.RecordError, match="failed"):
        model.convert(compiled, path, inputs, "both", QUIET + ["static_transfer"])


def test_ramp_and_histogram_leave_the_sampler_distortion_off(compiled):
    inputs = numpy.array([-0.4003, 0.4003])
    path = parameters(compiled.parent, a3=0.05)
    for switches in (ramp_bench.RAMP_SWITCHES, model_bench.STATIC):
        assert list(model.convert(compiled, path, inputs, "slow", switches)) == [512 - 257, 512 + 256]

#--- Canned block decks --------------------------------------------------------

CANNED = {"weights.sp": "weights.log", "sampler.sp": "sampler.log", "comparator.sp": "comparator.log",
          "comparator_noise.sp": "comparator_noise.log"}


def canned_parameters(tmp_path, monkeypatch, clock=True):

    def run(deck, folder):
        name = Path(deck).name
        target = Path(folder) / name.replace(".sp", ".log")
        shutil.copy(CASES / CANNED[name], target)
        if name == "sampler.sp":
            shutil.copy(CASES / "sampler_held.txt", Path(folder) / "sampler_held.txt")
            if clock:
                shutil.copy(CASES / "sampler_clock.txt", Path(folder) / "sampler_clock.txt")
        return target

    monkeypatch.setattr(decks, "run", run)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    return model.block_parameters(tmp_path)


def test_weights_figures_of_a_canned_log():
    found = weights_post.figures(CASES / "weights.log")
    assert found["gain"] == pytest.approx(0.85, rel=1e-9)
    assert found["offset_mv"] == pytest.approx(-0.2, rel=1e-7)
    assert found["transfer2"] == pytest.approx(0.001, rel=1e-6)
    assert found["transfer3"] == pytest.approx(0.003, rel=1e-6)
    assert found["top_cap_ff"] == pytest.approx(780.0, rel=1e-12)
    for bit in range(7):
        assert found[f"step{bit}_v"] == pytest.approx(1.5e-3 * 2 ** bit, rel=1e-12)
    # Each top bit is the sum below it plus its boundary step
    assert found["step7_v"] == pytest.approx(0.1921, rel=1e-12)
    assert found["step8_v"] == pytest.approx(0.3840, rel=1e-12)
    assert found["step9_v"] == pytest.approx(0.7681, rel=1e-12)
    lsb = 1.5347 / 1023
    assert found["lsb_mv"] == pytest.approx(lsb / 0.85 * 1e3, rel=1e-9)
    assert found["full_scale_vpp"] == pytest.approx(1024 * lsb / 0.85, rel=1e-9)
    assert found["code512_error_lsb"] == pytest.approx(1.5e-3 / lsb - 1, rel=1e-9)
    assert found["code768_error_lsb"] == pytest.approx(1.4e-3 / lsb - 1, rel=1e-9)
    assert found["bridge1_error_lsb"] == pytest.approx(1.5e-3 / lsb - 1, rel=1e-9)
    assert found["code640_error_lsb"] == pytest.approx(1.6e-3 / lsb - 1, rel=1e-9)


def test_a_swapped_bit_is_not_folded_over():
    with pytest.raises(records.RecordError, match="bit 3"):
        weights_post.figures(CASES / "weights_swapped.log")


def test_block_parameters_of_canned_decks_in_their_units(tmp_path, monkeypatch):
    values, sources = canned_parameters(tmp_path, monkeypatch)
    assert values["gain"] == pytest.approx(0.85, rel=1e-9)
    assert values["offset_v"] == pytest.approx(-0.2e-3, rel=1e-7)
    assert values["transfer3"] == pytest.approx(0.003, rel=1e-6)
    assert values["step0_v"] == pytest.approx(1.5e-3, rel=1e-12)
    assert values["step9_v"] == pytest.approx(0.7681, rel=1e-12)
    assert values["top_cap_f"] == pytest.approx(780e-15, rel=1e-12)
    assert values["comparator_offset_v"] == pytest.approx(0.45e-3, rel=1e-12)
    assert values["comparator_noise_v"] == pytest.approx(0.25e-3, rel=1e-12)
    assert values["aperture_s"] == pytest.approx(0.312e-9, rel=1e-6)
    assert values["temperature_c"] == 85.0
    for name, value in {"a2": 2e-4, "a3": -3e-3, "a4": 5e-4, "a5": 1.5e-3}.items():
        assert values[name] == pytest.approx(value, rel=1e-3)
    assert sources["a3"] == sources["aperture_s"] == "sampler"
    assert sources["step9_v"] == "weights"
    assert sources["comparator_noise_v"] == "comparator_noise"


def test_block_parameters_need_the_aperture(tmp_path, monkeypatch):
    with pytest.raises(records.RecordError, match="sampler_clock.txt"):
        canned_parameters(tmp_path, monkeypatch, clock=False)


def test_the_aperture_stays_out_of_the_model_file(tmp_path, monkeypatch, compiled):
    values, _ = canned_parameters(tmp_path, monkeypatch)
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, values)
    assert "aperture" not in path.read_text()
    assert model.convert(compiled, path, [0.0], "canned", QUIET)[0] in range(500, 525)

#--- Input LSB and distortion budget -----------------------------------------------


def test_lsb_volts_is_the_mean_step_at_the_input():
    values = {"gain": 0.8, **{f"step{bit}_v": LSB * 2 ** bit for bit in range(10)}}
    assert model.lsb_volts(values) == pytest.approx(LSB / 0.8, rel=1e-12)
    values["step9_v"] += 1023 * LSB
    assert model.lsb_volts(values) == pytest.approx(2 * LSB / 0.8, rel=1e-12)


def test_distortion_rms_is_the_sampler_harmonics_alone():
    values = {"a2": 0.0, "a3": -0.004, "a4": 0.0, "a5": 0.0, "transfer2": 0.5, "transfer3": 0.5}
    third = 0.004 * AMPLITUDE ** 3 / 4
    assert model_bench.distortion_rms(values, AMPLITUDE) == pytest.approx(third / math.sqrt(2), rel=1e-12)
    values.update(a2=0.002, a5=0.001)
    second = 0.002 * AMPLITUDE ** 2 / 2
    third = -0.004 * AMPLITUDE ** 3 / 4 + 0.001 * 5 / 16 * AMPLITUDE ** 5
    fifth = 0.001 * AMPLITUDE ** 5 / 16
    expected = math.sqrt((second ** 2 + third ** 2 + fifth ** 2) / 2)
    assert model_bench.distortion_rms(values, AMPLITUDE) == pytest.approx(expected, rel=1e-12)
