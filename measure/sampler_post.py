#----------------------------------------------------------------------
# sampler_post.py  Gain, offset and THD of the held samples
#----------------------------------------------------------------------

import os
from pathlib import Path

from measure import harmonics, records

RECORD = "sampler_held.txt"


def fits(record):
    """Harmonic fits of the held and source differentials of a sampler record."""
    rows = records.columns(record, 5, harmonics.LEAST_SAMPLES)
    times, held_diff, held_cm, input_diff, tone = rows.T
    if tone.min() != tone.max():
        raise records.RecordError(f"{record}: tone column is not constant")
    return harmonics.fit(times, held_diff, tone[0]), harmonics.fit(times, input_diff, tone[0]), held_cm


def main():
    held, source, held_cm = fits(Path(os.environ["SIGNOFF_DIR"]) / RECORD)
    gain = harmonics.signed_gain(held, source)

    print(f"gain = {gain:.6g}")
    print(f"offset_mv = {(held.dc - source.dc) * 1e3:.4g}")
    print(f"thd_dbc = {held.thd_dbc():.4g}")
    print(f"held_cm_v = {held_cm.mean():.5g}")


if __name__ == "__main__":
    records.run(main, "sampler_post")
