#----------------------------------------------------------------------
# test_histogram.py  DNL and INL of synthetic ramp histograms
#----------------------------------------------------------------------

import numpy
import pytest

from measure import histogram
from measure.records import RecordError

BITS = 10
SIZE = 2 ** BITS
INNER = SIZE - 2
HITS = 100
END_HITS = 40

#--- Synthetic histograms ------------------------------------------------


def uniform(hits=HITS):
    counts = numpy.full(SIZE, hits)
    counts[[0, -1]] = END_HITS
    return counts


def ramp(counts):
    """Codes of a rising ramp with the given hits per code."""
    return numpy.repeat(numpy.arange(SIZE), counts)


def at(result, code):
    return result.codes.tolist().index(code)

#--- Known answers -------------------------------------------------------


def test_uniform_histogram_is_ideal():
    found = histogram.linearity(ramp(uniform()))
    assert found.codes[0] == 1 and found.codes[-1] == SIZE - 2
    assert len(found.dnl) == len(found.inl) == INNER
    assert numpy.max(numpy.abs(found.dnl)) == pytest.approx(0, abs=1e-12)
    assert numpy.max(numpy.abs(found.inl)) == pytest.approx(0, abs=1e-12)
    assert found.missing == 0


def test_doubled_code_is_one_lsb_wide():
    # A code of twice the width lifts every transition above it by 1 LSB,
    # and the endpoint line takes back (k - 1)/(INNER - 1) of that at code k.
    wide = 256
    counts = uniform()
    counts[wide] *= 2
    found = histogram.from_counts(counts)
    assert found.dnl[at(found, wide)] == pytest.approx(1, abs=0.01)
    assert found.dnl[at(found, wide - 1)] == pytest.approx(0, abs=0.01)
    assert found.dnl[at(found, wide + 1)] == pytest.approx(0, abs=0.01)
    assert found.dnl_worst == pytest.approx(1, abs=0.01)
    assert found.inl[at(found, wide - 1)] == pytest.approx(-(wide - 2) / (INNER - 1), abs=0.01)
    assert found.inl[at(found, wide)] == pytest.approx(1 - (wide - 1) / (INNER - 1), abs=0.01)
    assert found.inl_worst == pytest.approx(1 - (wide - 1) / (INNER - 1), abs=0.01)
    assert found.inl[0] == pytest.approx(0, abs=1e-12)
    assert found.inl[-1] == pytest.approx(0, abs=1e-12)


def test_missing_code_reads_minus_one():
    # Every other code reads 1/1021 LSB wide, so the INL climbs to meet
    # the 1 LSB drop at the missing code
    counts = uniform()
    counts[700] = 0
    found = histogram.linearity(ramp(counts))
    assert found.missing == 1
    assert found.dnl[at(found, 700)] == pytest.approx(-1, abs=1e-12)
    assert found.dnl_worst == pytest.approx(-1, abs=1e-12)
    assert found.inl[at(found, 700)] == pytest.approx(-(INNER - 700) / (INNER - 1), abs=0.01)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_worst_errors_keep_their_sign_in_either_order(wide, narrow):
    # The two codes leave the rest 0.2 LSB short between them, so the INL
    # climbs 0.2/1021 LSB a code from code 1, jumps by +0.6 and -0.8 at
    # the two codes, and is worst at or just below the narrow one.
    counts = uniform()
    counts[wide] = 160
    counts[narrow] = 20
    found = histogram.from_counts(counts)
    assert found.dnl[at(found, wide)] == pytest.approx(0.6, abs=0.01)
    assert found.dnl[at(found, narrow)] == pytest.approx(-0.8, abs=0.01)
    assert found.dnl_worst == pytest.approx(-0.8, abs=0.01)
    climb = 0.2 * narrow / (INNER - 1)
    if wide < narrow:
        assert found.inl_worst == pytest.approx(0.6 + climb, abs=0.01)
    else:
        assert found.inl_worst == pytest.approx(-0.8 + climb, abs=0.01)
    assert found.missing == 0

#--- Rejected histograms -------------------------------------------------


def test_truncated_histogram_is_rejected():
    with pytest.raises(RecordError, match="1023 bins"):
        histogram.from_counts(uniform()[:-1])


def test_ramp_short_of_either_end_is_rejected():
    codes = ramp(uniform())
    with pytest.raises(RecordError, match="top"):
        histogram.linearity(codes[codes < 1000])
    with pytest.raises(RecordError, match="bottom"):
        histogram.linearity(codes[codes > 20])


def test_sparse_histogram_is_rejected():
    # The threshold is a mean of 4 hits per inner code
    assert histogram.from_counts(uniform(4)).missing == 0
    with pytest.raises(RecordError, match="fewer than 4"):
        histogram.from_counts(uniform(3))


@pytest.mark.parametrize("bad", [-1, SIZE, 511.5, float("nan")])
def test_bad_code_is_rejected(bad):
    codes = ramp(uniform()).astype(float)
    codes[5000] = bad
    with pytest.raises(RecordError):
        histogram.linearity(codes)
