#----------------------------------------------------------------------
# sampler_post.py  Gain, offset and THD of the held samples
#----------------------------------------------------------------------

import cmath
import math
import os
from pathlib import Path

from measure import harmonics, records

RECORD = "sampler_held.txt"
CLOCK = "sampler_clock.txt"


def fits(record):
    """Harmonic fits of the held and source differentials of a sampler record."""
    rows = records.columns(record, 5, harmonics.LEAST_SAMPLES)
    times, held_diff, held_cm, input_diff, tone = rows.T
    if tone.min() != tone.max():
        raise records.RecordError(f"{record}: tone column is not constant")
    return harmonics.fit(times, held_diff, tone[0]), harmonics.fit(times, input_diff, tone[0]), held_cm


def aperture(held, source, record, tone):
    """Seconds from trk at mid-rail to the instant the source, scaled by the gain, equals the held sample.

    The held fundamental leads the source's, sampled at the source edge,
    by the phase that the sampling delay adds.
    """
    rows = records.columns(record, 2, harmonics.LEAST_SAMPLES)
    delay = rows[:, 1]
    if delay.min() != delay.max():
        raise records.RecordError(f"{record}: clock delay column is not constant")
    lag = cmath.phase(held.phasors[0] / source.phasors[0]) / (2 * math.pi * tone)
    return lag - delay[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    held, source, held_cm = fits(folder / RECORD)
    gain = harmonics.signed_gain(held, source)
    tone = records.columns(folder / RECORD, 5, harmonics.LEAST_SAMPLES)[0, 4]

    print(f"gain = {gain:.6g}")
    print(f"offset_mv = {(held.dc - source.dc) * 1e3:.4g}")
    print(f"thd_dbc = {held.thd_dbc():.4g}")
    for order in range(2, len(held.phasors) + 1):
        print(f"hd{order}_dbc = {20 * math.log10(held.amplitude(order) / held.amplitude(1)):.4g}")
    print(f"held_cm_v = {held_cm.mean():.5g}")
    print(f"aperture_ns = {aperture(held, source, folder / CLOCK, tone) * 1e9:.4g}")


if __name__ == "__main__":
    records.run(main, "sampler_post")
