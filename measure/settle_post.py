#----------------------------------------------------------------------
# settle_post.py  Settling figures of the settle bench
#----------------------------------------------------------------------

import os
from pathlib import Path

import numpy

from measure import conversion, records, settling

PERIOD = 12.5e-9
MSB_STEP_LSB = 256        # clearing bit 9 and setting bit 8
BAND_LSB = 0.25


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = records.columns(folder / "settle.txt", 7, least_rows=500)
    time, clk, top, amp, refp, refn, top_cm = data.T
    measured = records.measures(folder / "run.log", ["strobe3", "plate_p9", "plate_n9"])
    strobe = measured["strobe3"] + PERIOD
    skew = measured["plate_p9"] - measured["plate_n9"]

    edges = conversion.crossings(time, clk, vdd / 2, rising=True)
    if len(edges) != 5:
        raise records.RecordError(f"{len(edges)} clock edges, not 5")
    launch = edges[4]
    toggle = launch + PERIOD

    # MSB transition, up to the edge that sets bit 0
    window = time < toggle
    start = numpy.interp(launch, time, top)
    final = numpy.interp(toggle, time, top)
    lsb = abs(final - start) / MSB_STEP_LSB
    msb = settling.settle_time(time[window], top[window], launch, BAND_LSB * lsb, final)

    # preamp gain from the one-LSB step that follows
    after = numpy.interp(toggle + PERIOD - 0.2e-9, time, top)
    gain = (numpy.interp(toggle + PERIOD - 0.2e-9, time, amp) - numpy.interp(toggle, time, amp)) / (after - final)
    if not gain > 1:
        raise records.RecordError(f"preamp gain {gain:.3g} from the LSB step is not above 1")
    preamp = settling.settle_time(time[window], amp[window], launch, BAND_LSB * lsb * gain,
                                  numpy.interp(toggle, time, amp))

    # reference error at the strobe, against the level before the transition
    refp_error = abs(numpy.interp(strobe, time, refp) - numpy.interp(launch, time, refp))
    refn_error = abs(numpy.interp(strobe, time, refn) - numpy.interp(launch, time, refn))
    cm_shift = abs(numpy.interp(strobe, time, top_cm) - numpy.interp(launch, time, top_cm))

    # common-mode spike of the top plates while the MSB transition moves them
    cm_spike = numpy.max(numpy.abs(top_cm[window & (time >= launch)] - numpy.interp(launch, time, top_cm)))

    print(f"lsb_top_mv = {lsb * 1e3:.5g}")
    print(f"msb_settle_ns = {msb * 1e9:.4g}")
    print(f"preamp_gain = {gain:.4g}")
    print(f"preamp_settle_ns = {preamp * 1e9:.4g}")
    print(f"residue_lsb = {final / lsb:.4g}")
    print(f"ref_error_mv = {max(refp_error, refn_error) * 1e3:.4g}")
    print(f"top_cm_error_mv = {cm_shift * 1e3:.4g}")
    print(f"top_cm_spike_mv = {cm_spike * 1e3:.4g}")
    print(f"msb_skew_ps = {skew * 1e12:.4g}")


if __name__ == "__main__":
    records.run(main, "settle_post")
