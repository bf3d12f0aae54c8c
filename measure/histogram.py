#----------------------------------------------------------------------
# histogram.py  DNL, INL and missing codes from a ramp histogram
#----------------------------------------------------------------------

import operator
from dataclasses import dataclass

import numpy

from measure.records import RecordError

BITS = 10
LEAST_MEAN_HITS = 4


@dataclass
class Linearity:
    """Per-code DNL and INL in LSB over the inner codes 1 to 2^bits-2."""

    codes:     numpy.ndarray
    dnl:       numpy.ndarray
    inl:       numpy.ndarray
    dnl_worst: float
    inl_worst: float
    missing:   int


def signed_worst(errors):
    """Largest error by size, with its sign."""
    return float(errors[numpy.argmax(numpy.abs(errors))])


def whole_numbers(values, what):
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{what} hold a value that is not a number") from None
    if values.ndim != 1:
        raise RecordError(f"{what} are not one-dimensional")
    if not numpy.all(numpy.isfinite(values)):
        raise RecordError(f"{what} hold a value that is not finite")
    if numpy.any(values != numpy.round(values)):
        raise RecordError(f"{what} hold a value that is not an integer")
    return values


def code_count(bits):
    try:
        bits = operator.index(bits)
    except TypeError:
        raise RecordError(f"{bits!r} bits is not an integer") from None
    if bits < 2:
        raise RecordError(f"{bits} bits leaves no inner code")
    return 2 ** bits


def from_counts(counts, bits=BITS):
    """Linearity of a ready ramp histogram, one count per code 0 to 2^bits-1.

    Codes 0 and 2^bits-1 take the overdrive at the two ends of the ramp,
    so they must be hit but are not measured.
    """
    counts = whole_numbers(counts, "counts")
    size = code_count(bits)
    if len(counts) != size:
        raise RecordError(f"{len(counts)} bins, not {size}")
    if numpy.any(counts < 0):
        raise RecordError("a count is negative")
    counts = counts.astype(numpy.int64)
    if counts[0] == 0:
        raise RecordError("code 0 is never hit, so the ramp did not reach the bottom")
    if counts[-1] == 0:
        raise RecordError(f"code {size - 1} is never hit, so the ramp did not reach the top")

    inner = counts[1:-1]
    mean = inner.mean()
    if mean < LEAST_MEAN_HITS:
        raise RecordError(f"{mean:.2f} hits per code, fewer than {LEAST_MEAN_HITS}")

    dnl = inner / mean - 1

    # INL of a code is the error of its upper transition (the running sum
    # of DNL), less the line through the first and last inner codes.
    running = numpy.cumsum(dnl)
    steps = numpy.arange(len(running))
    inl = running - running[0] - (running[-1] - running[0]) * steps / steps[-1]

    return Linearity(
        codes=numpy.arange(1, size - 1),
        dnl=dnl,
        inl=inl,
        dnl_worst=signed_worst(dnl),
        inl_worst=signed_worst(inl),
        missing=int(numpy.count_nonzero(inner == 0)),
    )


def linearity(codes, bits=BITS):
    """Linearity of the codes of a linear ramp that overdrives both ends."""
    codes = whole_numbers(codes, "codes")
    size = code_count(bits)
    outside = codes[(codes < 0) | (codes >= size)]
    if len(outside):
        raise RecordError(f"code {outside[0]:.0f} is outside 0 to {size - 1}")
    return from_counts(numpy.bincount(codes.astype(numpy.int64), minlength=size), bits)
