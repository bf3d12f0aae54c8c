#----------------------------------------------------------------------
# weights_post.py  Gain, steps and bridge errors of the weights bench
#----------------------------------------------------------------------

import os
from pathlib import Path

from measure import records, weights

VDIFF = 0.4     # differential input of the two gain frames, as in weights.tcl
CODES = {9: 512, 8: 768, 7: 640}


def main():
    names = ["held_pos", "held_neg"] + [f"{edge}{bit}" for bit in range(10) for edge in ("before", "after")]
    names += [f"{edge}_boundary{bit}" for bit in CODES for edge in ("before", "after")]
    found = records.measures(Path(os.environ["SIGNOFF_DIR"]) / "run.log", names)
    if abs(found["held_pos"] + found["held_neg"]) > 0.05 * abs(found["held_pos"] - found["held_neg"]):
        raise records.RecordError("the two gain frames differ by more than 5 %, so a frame did not track")
    gain = (found["held_pos"] - found["held_neg"]) / (2 * VDIFF)
    steps = [abs(found[f"after{bit}"] - found[f"before{bit}"]) for bit in range(10)]
    errors = weights.boundary_errors(steps)
    print(f"gain = {gain:.6g}")
    for bit, step in enumerate(steps):
        print(f"step{bit}_v = {step:.6g}")
    print(f"lsb_mv = {weights.lsb(steps) / gain * 1e3:.6g}")
    print(f"full_scale_vpp = {weights.full_scale(steps, gain):.6g}")
    for name, error in errors.items():
        print(f"{name}_error_lsb = {error:.4g}")
    print(f"bridge_error_lsb = {weights.worst_boundary_error(steps):.4g}")
    for bit, code in CODES.items():
        step = found[f"after_boundary{bit}"] - found[f"before_boundary{bit}"]
        print(f"code{code}_error_lsb = {weights.code_boundary_error(step, steps):.4g}")


if __name__ == "__main__":
    records.run(main, "weights_post")
