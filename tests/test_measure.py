#----------------------------------------------------------------------
# test_measure.py  Known answers for the converter measurements
#----------------------------------------------------------------------

import numpy
import pytest

from measure import linearity, power, records, settling, weights

#--- Endpoint fit ------------------------------------------------------


def test_endpoint_fit_finds_a_bowed_code():
    inputs = numpy.linspace(-0.72, 0.72, 8)
    codes = 511.5 + inputs / 1.6e-3
    codes[3] += 3
    worst, slope = linearity.worst_error(inputs, codes)
    assert worst == pytest.approx(3, abs=1e-9)
    assert slope == pytest.approx(1 / 1.6e-3, rel=0.01)


@pytest.mark.parametrize("high, low", [(3, 1), (1, 3)])
def test_endpoint_fit_takes_the_larger_error_of_either_sign(high, low):
    inputs = numpy.linspace(-0.72, 0.72, 8)
    codes = 511.5 + inputs / 1.6e-3
    codes[2] += high
    codes[5] -= low
    assert linearity.worst_error(inputs, codes)[0] == pytest.approx(max(high, low), abs=1e-9)


def test_endpoint_fit_of_a_straight_ramp_is_within_rounding():
    inputs = numpy.linspace(-0.72, 0.72, 8)
    codes = 511.5 + inputs / 1.6e-3
    assert linearity.worst_error(inputs, codes)[0] == pytest.approx(0, abs=1e-9)


def test_endpoint_fit_rejects_an_inverted_code():
    inputs = numpy.linspace(-0.72, 0.72, 8)
    with pytest.raises(records.RecordError, match="fall"):
        linearity.worst_error(inputs, 1023 - (511.5 + inputs / 1.6e-3))


@pytest.mark.parametrize("inputs, codes", [
    ([0.0, 0.1], [10, 20]),
    ([0.0, 0.1, 0.2], [10, 20]),
    ([0.0, 0.1, 0.1], [10, 20, 30]),
    ([0.0, float("nan"), 0.2], [10, 20, 30]),
])
def test_endpoint_fit_rejects_short_or_garbled_records(inputs, codes):
    with pytest.raises(records.RecordError):
        linearity.worst_error(inputs, codes)

#--- Bridge boundaries ---------------------------------------------------


def ideal_steps(unit=1.0):
    return [unit * 2 ** bit for bit in range(10)]


def test_ideal_weights_have_no_boundary_error():
    errors = weights.boundary_errors(ideal_steps())
    assert errors["bridge1"] == pytest.approx(0, abs=1e-12)
    assert errors["bridge2"] == pytest.approx(0, abs=1e-12)
    assert weights.full_scale(ideal_steps(1.6e-3), 1.0) == pytest.approx(1024 * 1.6e-3, rel=1e-3)


def test_heavy_lower_sections_lower_the_boundary_step():
    steps = ideal_steps()
    for bit in range(6):
        steps[bit] *= 1.02
    errors = weights.boundary_errors(steps)
    # 63 LSB grow by 2 %, so the step at code 64 falls by about 1.26 LSB
    assert errors["bridge1"] == pytest.approx(-1.26, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.05, 1.0), (1.0, 1.05)])
def test_worst_boundary_is_picked_in_either_order(first, second):
    steps = ideal_steps()
    steps[6] *= first
    steps[3] *= second
    errors = weights.boundary_errors(steps)
    worst = weights.worst_boundary_error(steps)
    assert worst == pytest.approx(max(abs(errors["bridge1"]), abs(errors["bridge2"])))
    assert worst > 2.5 if first > 1 else worst > 0.35


def test_code_boundary_error_is_the_step_less_one_lsb():
    steps = ideal_steps(1.5e-3)
    assert weights.code_boundary_error(1.5e-3, steps) == pytest.approx(0, abs=1e-9)
    assert weights.code_boundary_error(0.75e-3, steps) == pytest.approx(-0.5, abs=1e-9)


def test_full_scale_divides_by_the_gain():
    assert weights.full_scale(ideal_steps(1.6e-3), 0.5) == pytest.approx(2 * 1024 * 1.6e-3, rel=1e-3)


@pytest.mark.parametrize("steps", [ideal_steps()[:9], [0.0] + ideal_steps()[1:], [-1.0] + ideal_steps()[1:]])
def test_bad_steps_are_rejected(steps):
    with pytest.raises(records.RecordError):
        weights.boundary_errors(steps)

#--- Settling ------------------------------------------------------------------


def test_settling_of_a_first_order_step():
    time = numpy.linspace(0, 20e-9, 20001)
    tau, start = 0.5e-9, 2e-9
    value = numpy.where(time < start, 0.0, 0.4 * (1 - numpy.exp(-(time - start) / tau)))
    found = settling.settle_time(time, value, start, 0.4e-3, final=0.4)
    assert found == pytest.approx(tau * numpy.log(1000), rel=0.01)


def test_settling_of_a_falling_step_matches_the_rising_one():
    time = numpy.linspace(0, 20e-9, 20001)
    value = numpy.where(time < 2e-9, 0.4, 0.4 * numpy.exp(-(time - 2e-9) / 0.5e-9))
    found = settling.settle_time(time, value, 2e-9, 0.4e-3, final=0.0)
    assert found == pytest.approx(0.5e-9 * numpy.log(1000), rel=0.01)


def test_settling_rejects_a_flat_or_unsettled_record():
    time = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(records.RecordError, match="no step"):
        settling.settle_time(time, numpy.zeros_like(time), 1e-9, 1e-3)
    with pytest.raises(records.RecordError, match="never settles"):
        settling.settle_time(time, numpy.sin(time * 3e9), 1e-9, 1e-3, final=1.0)
    with pytest.raises(records.RecordError, match="outside"):
        settling.settle_time(time, time, 20e-9, 1e-3)

#--- Power ------------------------------------------------------------------------


def test_power_of_a_pulsed_current():
    time = numpy.array([0, 1, 1, 2, 2, 4]) * 1e-9
    current = numpy.array([1, 1, 3, 3, 0, 0]) * 1e-3
    assert power.mean_power(time, current, 1.2, 0, 4e-9) == pytest.approx(1.2 * 1e-3, rel=1e-9)
    assert power.mean_power(time, current, 1.2, 1e-9, 2e-9) == pytest.approx(1.2 * 3e-3, rel=1e-3)


def test_power_rejects_a_window_outside_the_record():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(records.RecordError):
        power.mean_power(time, time, 1.2, 0, 2e-9)

#--- Records ------------------------------------------------------------------------


def test_records_reject_missing_and_garbled_files(tmp_path):
    with pytest.raises(records.RecordError, match="no such"):
        records.columns(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 2\n")
    with pytest.raises(records.RecordError, match="columns"):
        records.columns(short, 2)


def test_measures_are_read_once_each(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain                =  8.812e-01 targ= 1e-07\nstep9 = 4.1e-01\n")
    assert records.measures(log, ["gain", "step9"]) == {"gain": 0.8812, "step9": 0.41}
    with pytest.raises(records.RecordError, match="no value"):
        records.measures(log, ["gain", "step8"])
    log.write_text("gain = 1\ngain = 1\n")
    assert records.measures(log, ["gain"]) == {"gain": 1.0}
    log.write_text("gain = 1\ngain = 2\n")
    with pytest.raises(records.RecordError, match="two values"):
        records.measures(log, ["gain"])
