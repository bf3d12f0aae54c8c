#----------------------------------------------------------------------
# spectrum.py  Coherent FFT figures of a converter record
#----------------------------------------------------------------------

import math
import operator
from dataclasses import dataclass

import numpy

from measure.records import RecordError

HARMONICS = 5


@dataclass
class Spectrum:
    """Figures of one coherent record, powers taken from a one-sided spectrum."""

    sndr_db:       float
    snr_db:        float
    thd_dbc:       float
    sfdr_dbc:      float
    enob:          float
    signal_rms:    float
    noise_rms:     float
    spur_bin:      int
    harmonic_list: list


def decibels(power, reference):
    """Ten times the log of a power ratio, plus or minus infinity when a side is zero."""
    if reference == 0:
        return math.inf
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / reference)


def whole_number(value, name):
    try:
        return operator.index(value)
    except TypeError:
        raise RecordError(f"{name} {value!r} is not an integer") from None


def folded_bin(order, signal_bin, points):
    """Bin in 0..points/2 that a harmonic lands in after aliasing."""
    place = order * signal_bin % points
    return min(place, points - place)


def bin_powers(values):
    """Mean-square power of each bin 0..points/2 of a real record."""
    points = len(values)
    powers = numpy.abs(numpy.fft.rfft(values)) ** 2 / points ** 2
    # DC and Nyquist have no mirror image, so only the bins between are doubled
    powers[1:-1] *= 2
    return powers


def check_plan(signal_bin, points, harmonics):
    if points < 4 or points & (points - 1):
        raise RecordError(f"{points} points is not a power of two")
    if not 1 <= signal_bin < points // 2:
        raise RecordError(f"signal bin {signal_bin} is outside 1 to {points // 2 - 1}")
    if math.gcd(signal_bin, points) != 1:
        raise RecordError(f"signal bin {signal_bin} shares a factor with {points} points, "
                          "so the record repeats its samples")
    if harmonics < 2:
        raise RecordError(f"{harmonics} harmonics, fewer than 2")


def harmonic_bins(signal_bin, points, harmonics):
    bins = {}
    for order in range(2, harmonics + 1):
        place = folded_bin(order, signal_bin, points)
        if place in (0, signal_bin):
            raise RecordError(f"harmonic {order} of bin {signal_bin} folds onto bin {place}, "
                              "so it cannot be told apart")
        if place in bins.values():
            other = next(key for key, value in bins.items() if value == place)
            raise RecordError(f"harmonics {other} and {order} of bin {signal_bin} both fold onto bin {place}")
        bins[order] = place
    return bins


def analyse(codes, signal_bin, points, harmonics=HARMONICS):
    """SNDR, SNR, THD, SFDR and ENOB of a coherent, unwindowed record.

    The signal is the power of its own bin alone. Noise and distortion
    are every other bin from 1 to points/2. SNR leaves the harmonic bins
    out, and SFDR is taken against the largest bin other than the signal.
    """
    signal_bin = whole_number(signal_bin, "signal bin")
    points = whole_number(points, "points")
    harmonics = whole_number(harmonics, "harmonics")
    check_plan(signal_bin, points, harmonics)
    bins = harmonic_bins(signal_bin, points, harmonics)

    try:
        values = numpy.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the record holds a value that is not a number") from None
    if values.ndim != 1:
        raise RecordError("the record is not one-dimensional")
    if len(values) != points:
        raise RecordError(f"{len(values)} samples, not {points}")
    if not numpy.all(numpy.isfinite(values)):
        raise RecordError("record holds a value that is not finite")
    if numpy.ptp(values) == 0:
        raise RecordError("record is constant")

    # Bin powers
    powers = bin_powers(values)
    signal_power = float(powers[signal_bin])
    others = powers.copy()
    others[0] = 0
    others[signal_bin] = 0
    rest_power = float(numpy.sum(others))

    # A tone weaker than all the other bins together means the signal bin
    # is wrong or the converter did not follow its input.
    if not signal_power > rest_power:
        raise RecordError(f"no signal at bin {signal_bin}: it holds "
                          f"{decibels(signal_power, rest_power):.1f} dB of the power in all other bins")

    # Harmonics
    places = list(bins.values())
    harmonic_power = float(numpy.sum(powers[places]))
    harmonic_list = [(order, place, decibels(powers[place], signal_power)) for order, place in bins.items()]
    noise = others.copy()
    noise[places] = 0

    # Figures
    sndr_db = decibels(signal_power, rest_power)
    spur_bin = int(numpy.argmax(others))
    return Spectrum(
        sndr_db=sndr_db,
        snr_db=decibels(signal_power, float(numpy.sum(noise))),
        thd_dbc=decibels(harmonic_power, signal_power),
        sfdr_dbc=decibels(signal_power, float(others[spur_bin])),
        enob=(sndr_db - 1.76) / 6.02,
        signal_rms=math.sqrt(signal_power),
        noise_rms=math.sqrt(rest_power),
        spur_bin=spur_bin,
        harmonic_list=harmonic_list,
    )
