#----------------------------------------------------------------------
# test_offsets.py  Range, long-ramp terms and deck assembly
#----------------------------------------------------------------------

import numpy
import pytest

from measure import decks, ramp_long, range_bench, records

#--- Input range --------------------------------------------------------


def test_half_range_of_a_known_core():
    # gain 0.86, 1.70 Vpp full scale, 2 mV held offset at the top plates
    full = 1.70 * 0.86 * 1023 / 1024
    scale, offset, margin = range_bench.half_range(0.86, 0.002, -full / 2, full / 2, 0.0)
    assert scale == pytest.approx(1.70, rel=1e-9)
    assert offset == pytest.approx(-0.002 / 0.86, rel=1e-9)
    assert margin == pytest.approx(0.85 - 0.002 / 0.86, rel=1e-9)


def test_offsets_that_cancel_leave_the_whole_half_range():
    full = 1.6 * 0.9 * 1023 / 1024
    _, offset, margin = range_bench.half_range(0.9, 0.005, full / 2, -full / 2, 0.005)
    assert offset == pytest.approx(0.0, abs=1e-12)
    assert margin == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("held, comparator", [(0.004, -0.010), (-0.010, 0.004)])
def test_the_offset_takes_range_whichever_its_sign(held, comparator):
    _, offset, margin = range_bench.half_range(1.0, held, -0.8, 0.8, comparator)
    assert abs(offset) == pytest.approx(0.014)
    assert margin == pytest.approx(0.8 * 1024 / 1023 - 0.014)


def test_a_dead_core_fails():
    with pytest.raises(records.RecordError):
        range_bench.half_range(0.0, 0.0, -0.7, 0.7, 0.0)

#--- Long ramp ------------------------------------------------------------


def slices(tmp_path, inputs, codes, count=2):
    paths = []
    for index in range(count):
        lines = [f"conversion {k}: input {vin * 1e3:8.2f} mV  code {code:4d}  mod 64  0  mod 8 0  error +0.00 LSB"
                 for k, (vin, code) in enumerate(zip(inputs[index::count], codes[index::count]))]
        path = tmp_path / f"slice{index}.log"
        path.write_text("\n".join(["ramp at ss_cold"] + lines) + "\n")
        paths.append(path)
    return paths


def ideal(inputs, step=0.0, bow=0.0):
    lsb = 1.6 / 1024
    span = inputs / 0.72
    codes = 511.5 + inputs / lsb + step * (inputs >= 0) + bow * span ** 2
    return numpy.floor(codes + 0.5).astype(int)


def test_slices_are_joined_in_input_order(tmp_path):
    inputs = numpy.linspace(-0.72, 0.72, 64)
    found_inputs, found_codes = ramp_long.read_slices(slices(tmp_path, inputs, ideal(inputs), count=8))
    assert found_inputs == pytest.approx(numpy.round(inputs, 5), abs=1e-5)
    assert list(found_codes) == list(ideal(inputs))


@pytest.mark.parametrize("step, bow", [(3.0, 0.0), (0.0, 4.0), (-3.0, 4.0), (0.0, -4.0)])
def test_a_step_and_a_bow_are_told_apart(step, bow):
    inputs = numpy.linspace(-0.72, 0.72, 64) + 0.0003
    _, found_bow, found_step, residue, _ = ramp_long.terms(inputs, ideal(inputs, step, bow))
    assert found_step == pytest.approx(step, abs=0.4)
    assert found_bow == pytest.approx(bow, abs=0.5)
    assert residue < 1.0


def test_a_missing_slice_fails(tmp_path):
    with pytest.raises(records.RecordError):
        ramp_long.read_slices([tmp_path / "none.log"])


def test_a_slice_without_codes_fails(tmp_path):
    path = tmp_path / "garbled.log"
    path.write_text("ramp at ss_cold\nconversion 0: input garbled\n")
    with pytest.raises(records.RecordError):
        ramp_long.read_slices([path])


def test_codes_on_one_side_of_mid_scale_fail():
    inputs = numpy.linspace(0.1, 0.7, 16)
    with pytest.raises(records.RecordError):
        ramp_long.terms(inputs, ideal(inputs))

#--- Deck assembly ----------------------------------------------------------


def test_a_deck_gets_the_header_after_its_title(tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "board.spice").write_text("vdd vdd 0 1.2\n")
    (folder / "bench.sp").write_text("bench title\n.include board.spice\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = decks.assemble(folder / "bench.sp", tmp_path).read_text().splitlines()
    assert lines == ["bench title", ".include /run/header.spice", ".include /run/cells.spice",
                     "vdd vdd 0 1.2", ".end"]


def test_a_missing_include_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text("bench title\n.include nowhere.spice\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(records.RecordError):
        decks.assemble(tmp_path / "bench.sp", tmp_path / "out")
