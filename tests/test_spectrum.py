#----------------------------------------------------------------------
# test_spectrum.py  Coherent FFT figures of synthetic records
#----------------------------------------------------------------------

import math

import numpy
import pytest

from measure import spectrum
from measure.records import RecordError

POINTS = 4096
SIGNAL_BIN = 1973
MIDSCALE = 511.5
AMPLITUDE = 500.0
PHASE = 0.3
NOISE_RMS = 2.0
SEED = 7

#--- Synthetic records ---------------------------------------------------


def phase():
    return 2 * math.pi * SIGNAL_BIN * numpy.arange(POINTS) / POINTS + PHASE


def sine(amplitude=AMPLITUDE):
    return MIDSCALE + amplitude * numpy.sin(phase())


def quantise(values):
    return numpy.clip(numpy.round(values), 0, 1023)


def noise(rms=NOISE_RMS):
    return numpy.random.default_rng(SEED).normal(0, rms, POINTS)


def decibels(ratio):
    return 10 * math.log10(ratio)

#--- Known answers -------------------------------------------------------


def test_ideal_quantiser_reads_its_own_error():
    # The reference is the input's power over the mean square of the
    # quantiser's error in time. The error's small share that lands in the
    # signal bin moves this by under 0.01 dB at this amplitude.
    analog = sine()
    codes = quantise(analog)
    expected = decibels(AMPLITUDE ** 2 / 2 / numpy.mean((codes - analog) ** 2))
    found = spectrum.analyse(codes, SIGNAL_BIN, POINTS)
    assert found.sndr_db == pytest.approx(expected, abs=0.1)
    assert found.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.02)
    assert found.signal_rms == pytest.approx(AMPLITUDE / math.sqrt(2), rel=1e-3)
    assert found.noise_rms == pytest.approx(numpy.sqrt(numpy.mean((codes - analog) ** 2)), rel=0.01)


def test_added_noise_of_known_rms():
    # Noise of 2 LSB ahead of the quantiser dithers it, so its own error
    # is uniform with a mean square of 1/12 LSB squared.
    added = noise()
    realised = numpy.mean(added ** 2)
    found = spectrum.analyse(quantise(sine() + added), SIGNAL_BIN, POINTS)
    expected = decibels(AMPLITUDE ** 2 / 2 / (realised + 1 / 12))
    assert found.sndr_db == pytest.approx(expected, abs=0.1)
    assert found.snr_db == pytest.approx(expected, abs=0.1)
    assert found.noise_rms == pytest.approx(math.sqrt(realised + 1 / 12), rel=0.01)


def test_halved_amplitude_costs_six_decibels():
    full = spectrum.analyse(quantise(sine() + noise()), SIGNAL_BIN, POINTS)
    half = spectrum.analyse(quantise(sine(AMPLITUDE / 2) + noise()), SIGNAL_BIN, POINTS)
    assert full.snr_db - half.snr_db == pytest.approx(20 * math.log10(2), abs=0.1)
    assert full.signal_rms / half.signal_rms == pytest.approx(2, rel=1e-3)


def test_harmonics_read_at_their_folded_bins():
    # 2 x 1973 = 3946 folds to 4096 - 3946 = 150, and 3 x 1973 = 5919
    # aliases to 5919 - 4096 = 1823
    values = sine()
    values += AMPLITUDE * 10 ** (-70 / 20) * numpy.sin(2 * phase() + 1.0)
    values += AMPLITUDE * 10 ** (-60 / 20) * numpy.sin(3 * phase() - 0.5)
    found = spectrum.analyse(values, SIGNAL_BIN, POINTS)
    orders = {order: (place, dbc) for order, place, dbc in found.harmonic_list}
    assert sorted(orders) == [2, 3, 4, 5]
    assert orders[2][0] == 150
    assert orders[3][0] == 1823
    assert orders[2][1] == pytest.approx(-70, abs=0.01)
    assert orders[3][1] == pytest.approx(-60, abs=0.01)
    assert found.thd_dbc == pytest.approx(decibels(1e-6 + 1e-7), abs=0.01)
    assert found.sfdr_dbc == pytest.approx(60, abs=0.01)
    assert found.spur_bin == 1823


def test_snr_leaves_out_the_harmonics():
    # The -40 dBc harmonic holds three times the noise power, so SNR and
    # SNDR lie about 6 dB apart
    added = noise()
    realised = numpy.mean(added ** 2)
    harmonic = AMPLITUDE * 10 ** (-40 / 20)
    values = sine() + harmonic * numpy.sin(3 * phase()) + added
    found = spectrum.analyse(values, SIGNAL_BIN, POINTS)
    assert found.snr_db == pytest.approx(decibels(AMPLITUDE ** 2 / realised / 2), abs=0.1)
    assert found.sndr_db == pytest.approx(decibels(AMPLITUDE ** 2 / (2 * realised + harmonic ** 2)), abs=0.1)
    assert found.thd_dbc == pytest.approx(-40, abs=0.2)


@pytest.mark.parametrize("large_bin, small_bin", [(700, 1500), (1500, 700)])
def test_sfdr_takes_the_larger_spur_in_either_place(large_bin, small_bin):
    turns = 2 * math.pi * numpy.arange(POINTS) / POINTS
    values = sine()
    values += AMPLITUDE * 10 ** (-72 / 20) * numpy.cos(large_bin * turns)
    values += AMPLITUDE * 10 ** (-80 / 20) * numpy.cos(small_bin * turns)
    found = spectrum.analyse(values, SIGNAL_BIN, POINTS)
    assert found.sfdr_dbc == pytest.approx(72, abs=0.01)
    assert found.spur_bin == large_bin
    assert found.sndr_db == pytest.approx(-decibels(10 ** -7.2 + 10 ** -8), abs=0.01)


def test_nyquist_bin_is_counted_once():
    # A tone at Nyquist is (-1)^n, whose mean square is its amplitude squared
    spur = 1.0
    values = sine() + spur * (-1.0) ** numpy.arange(POINTS)
    found = spectrum.analyse(values, SIGNAL_BIN, POINTS)
    assert found.spur_bin == POINTS // 2
    assert found.sfdr_dbc == pytest.approx(decibels(AMPLITUDE ** 2 / 2 / spur ** 2), abs=0.01)
    assert found.noise_rms == pytest.approx(spur, rel=1e-6)

#--- Rejected records ----------------------------------------------------


def test_truncated_record_is_rejected():
    with pytest.raises(RecordError, match="4095 samples"):
        spectrum.analyse(quantise(sine())[:4095], SIGNAL_BIN, POINTS)


def test_wrong_signal_bin_is_rejected():
    # An even bin fails the plan check, and the odd bin beside the tone
    # holds nothing but quantisation noise.
    codes = quantise(sine())
    with pytest.raises(RecordError, match="shares a factor"):
        spectrum.analyse(codes, SIGNAL_BIN - 1, POINTS)
    with pytest.raises(RecordError, match="no signal at bin 1971"):
        spectrum.analyse(codes, SIGNAL_BIN - 2, POINTS)


@pytest.mark.parametrize("signal_bin, points, count", [
    (1973, 4000, 4000),
    (0, POINTS, POINTS),
    (2049, POINTS, POINTS),
    (2047.0, POINTS, POINTS),
])
def test_bad_plan_is_rejected(signal_bin, points, count):
    with pytest.raises(RecordError):
        spectrum.analyse(numpy.sin(numpy.arange(count)), signal_bin, points)


def test_garbled_or_flat_record_is_rejected():
    codes = quantise(sine())
    codes[100] = math.nan
    with pytest.raises(RecordError, match="not finite"):
        spectrum.analyse(codes, SIGNAL_BIN, POINTS)
    with pytest.raises(RecordError, match="constant"):
        spectrum.analyse(numpy.full(POINTS, 512.0), SIGNAL_BIN, POINTS)


def test_harmonics_that_cannot_be_told_apart_are_rejected():
    # With 4 points, 3 x 1 = 3 folds back onto bin 1. With 16 points, the
    # 7th and 9th harmonics of bin 3 alias to 5 and 11, mirror images
    # about Nyquist at 8, so both fold onto bin 5.
    short = numpy.sin(2 * math.pi * numpy.arange(4) / 4 + PHASE)
    assert spectrum.analyse(short, 1, 4, harmonics=2).sndr_db > 100
    with pytest.raises(RecordError, match="folds onto bin 1"):
        spectrum.analyse(short, 1, 4, harmonics=3)
    values = numpy.sin(2 * math.pi * 3 * numpy.arange(16) / 16 + PHASE)
    assert spectrum.analyse(values, 3, 16, harmonics=8).sndr_db > 100
    with pytest.raises(RecordError, match="7 and 9 .* bin 5"):
        spectrum.analyse(values, 3, 16, harmonics=9)

#--- 64-point record ----------------------------------------------------------

SHORT = 64
SHORT_BIN = 31


def test_short_record_harmonics_fold_apart():
    # 2 x 31 = 62 folds to 2, 3 x 31 = 93 aliases to 29, 4 x 31 = 124 to
    # 60 and so 4, 5 x 31 = 155 to 27, 6 x 31 = 186 to 58 and so 6
    assert spectrum.harmonic_bins(SHORT_BIN, SHORT, 6) == {2: 2, 3: 29, 4: 4, 5: 27, 6: 6}


def test_short_record_reads_a_known_harmonic_and_quantiser():
    turns = 2 * math.pi * SHORT_BIN * numpy.arange(SHORT) / SHORT + PHASE
    values = MIDSCALE + AMPLITUDE * numpy.sin(turns) + AMPLITUDE * 10 ** (-60 / 20) * numpy.sin(3 * turns)
    found = spectrum.analyse(values, SHORT_BIN, SHORT, harmonics=6)
    levels = {order: dbc for order, _, dbc in found.harmonic_list}
    assert levels[3] == pytest.approx(-60, abs=1e-6)
    assert found.sfdr_dbc == pytest.approx(60, abs=1e-6)
    assert found.spur_bin == 29
    analog = MIDSCALE + AMPLITUDE * numpy.sin(turns)
    codes = quantise(analog)
    expected = decibels(AMPLITUDE ** 2 / 2 / numpy.mean((codes - analog) ** 2))
    assert spectrum.analyse(codes, SHORT_BIN, SHORT, harmonics=6).sndr_db == pytest.approx(expected, abs=0.3)
