#----------------------------------------------------------------------
# test_sine.py  Transistor sine summary on synthetic slice logs
#----------------------------------------------------------------------

import math

import numpy
import pytest

from measure import decks, ramp_bench, records, sine

LSB = 1.5625e-3
TONE = 31
APERTURE = 0.25e-9
IDEAL = {"gain": 1.0, "offset_v": 0.0, "a2": 0.0, "a3": 0.0, "a4": 0.0, "a5": 0.0,
         "comparator_offset_v": 0.0, "comparator_noise_v": 0.0, "top_cap_f": 1e-12,
         "temperature_c": 27.0, "transfer2": 0.0, "transfer3": 0.0,
         **{f"step{bit}_v": LSB * 2 ** bit for bit in range(10)}, "aperture_s": APERTURE}
OFFSETS = numpy.round(numpy.arange(-0.5, 0.5 + 1e-9, 0.01), 4) * 1e-9

#--- Synthetic slices ----------------------------------------------------


def write_slices(folder, offset, slice_size=16, skip=()):
    """Slice logs of an ideal quantiser that samples offset after the aperture."""
    samples = numpy.arange(ramp_bench.POINTS)
    late = 0.4e-9 + 1e-12 * samples
    inputs = ramp_bench.sine_value(TONE, samples, late + APERTURE + offset)
    codes = numpy.clip(numpy.floor(inputs / LSB) + 512, 0, 1023).astype(int)
    paths = []
    for start in range(0, ramp_bench.POINTS, slice_size):
        lines = [f"sine sample {index}: track falls {late[index] * 1e9:+.4f} ns late  code {codes[index]}"
                 for index in range(start, start + slice_size) if index not in skip]
        lines += [f"sine tone {TONE} of {ramp_bench.POINTS}", "cpu_s = 100.0"]
        paths.append(folder / f"slice_{start}.log")
        paths[-1].write_text("\n".join(lines) + "\n")
    paths.append(folder / "parameters.log")
    paths[-1].write_text("".join(f"parameter {name} {value:.9g} from weights\n" for name, value in IDEAL.items())
                         + "cpu_s = 50.0\n")
    return paths, codes

#--- Known answers -------------------------------------------------------


def test_slices_join_into_one_record(tmp_path):
    paths, codes = write_slices(tmp_path, 0.0)
    record = sine.read(paths)
    assert list(record.codes) == list(codes)
    assert record.tone == TONE
    assert record.late[10] == pytest.approx(0.41e-9, abs=1e-15)
    assert record.values["aperture_s"] == APERTURE
    assert record.cpu_s == pytest.approx(450.0)


def test_summary_finds_the_sampling_offset(tmp_path):
    paths, _ = write_slices(tmp_path, 0.3e-9)
    lines = sine.summary(sine.read(paths), tmp_path / "model", OFFSETS)
    fitted = next(line for line in lines if line.startswith("fitted"))
    assert abs(float(fitted.split()[3]) - 0.30) <= 0.02
    worst = next(line for line in lines if line.startswith("after the fit"))
    assert worst.startswith("after the fit: worst 0 LSB")
    assert lines[1].startswith("transistors  SNDR 6")
    assert lines[2].startswith("model        SNDR 6")
    assert sum(line.startswith("sample ") for line in lines) == ramp_bench.POINTS

@pytest.mark.parametrize("start", [0, 8, 56])
def test_each_slice_continues_the_record(tmp_path, monkeypatch, start):
    words = {}
    monkeypatch.setattr(decks, "run_template", lambda template, folder, given: words.update(given))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "none")
    ramp_bench.run_sine(tmp_path, 8, TONE, start)
    frequency, phase = float(words["FREQUENCY"]), math.radians(float(words["PHASE"]))
    instants = ramp_bench.FIRST + numpy.arange(8) * ramp_bench.FRAME
    deck = float(words["AMPLITUDE"]) * numpy.sin(2 * math.pi * frequency * instants + phase)
    assert deck == pytest.approx(ramp_bench.sine_value(TONE, start + numpy.arange(8)), abs=1e-7)
    assert frequency == pytest.approx(2.421875e6, rel=1e-12)

#--- Rejected slices -----------------------------------------------------


def test_a_missing_or_doubled_sample_is_rejected(tmp_path):
    paths, _ = write_slices(tmp_path, 0.0, skip=(20,))
    with pytest.raises(records.RecordError, match="first 20"):
        sine.read(paths)
    paths, _ = write_slices(tmp_path, 0.0)
    with pytest.raises(records.RecordError, match="twice"):
        sine.read(paths + paths[:1])


def test_slices_without_parameters_are_rejected(tmp_path):
    paths, _ = write_slices(tmp_path, 0.0)
    with pytest.raises(records.RecordError, match="parameters"):
        sine.read(paths[:-1])
