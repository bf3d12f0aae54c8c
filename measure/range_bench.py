#----------------------------------------------------------------------
# range_bench.py  Input range left after the offsets, one sample
#----------------------------------------------------------------------

import os
from pathlib import Path

from measure import decks, records

VDIFF = 0.4          # differential input of the two gain frames, as in range.sp
CODES = 1023         # code 0 to code 1023 is all but one LSB of the full scale


def half_range(gain, held_zero, code_low, code_high, comparator_offset):
    """Half the full scale less the input-referred offset, in volts.

    All but gain are top-plate differentials in volts. The converter's
    threshold lies where the held input meets the comparator offset.
    """
    if not gain > 0:
        raise records.RecordError(f"input gain {gain} is not positive")
    full_scale = abs(code_high - code_low) * (CODES + 1) / CODES / gain
    offset = (comparator_offset - held_zero) / gain
    return full_scale, offset, full_scale / 2 - abs(offset)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    core = records.measures(decks.run("benches/range.sp", folder),
                            ["held_pos", "held_neg", "held_zero", "code_low", "code_high"])
    comparator = records.measures(decks.run("benches/comparator.sp", folder),
                                  ["delay_ns", "offset_mv", "overdrive_max_mv", "gain"])
    gain = (core["held_pos"] - core["held_neg"]) / (2 * VDIFF)
    full_scale, offset, margin = half_range(gain, core["held_zero"], core["code_low"], core["code_high"],
                                            comparator["offset_mv"] / 1e3)
    print(f"input_gain = {gain:.6g}")
    print(f"full_scale_vpp = {full_scale:.6g}")
    print(f"sampler_offset_mv = {core['held_zero'] / gain * 1e3:.4g}")
    print(f"comparator_offset_mv = {comparator['offset_mv']:.4g}")
    print(f"comparator_delay_ns = {comparator['delay_ns']:.4g}")
    print(f"comparator_overdrive_mv = {comparator['overdrive_max_mv']:.4g}")
    print(f"preamp_gain = {comparator['gain']:.4g}")
    print(f"input_offset_mv = {offset * 1e3:.4g}")
    print(f"half_range_v = {margin:.5g}")


if __name__ == "__main__":
    records.run(main, "range_bench")
