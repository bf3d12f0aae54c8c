#----------------------------------------------------------------------
# weights_post.py  Gain, steps and bridge errors of the weights bench
#----------------------------------------------------------------------

import os
from pathlib import Path

from measure import records, weights

SINGLE = 7      # bits read by their own step, as in weights.tcl
CODES = {9: 512, 8: 768, 7: 640}
NULLS = 6       # null frames, as in weights.tcl

NAMES = (["top_cap_ff"] + [f"{edge}{bit}" for bit in range(SINGLE) for edge in ("before", "after")]
         + [f"{edge}_boundary{bit}" for bit in CODES for edge in ("before", "after")]
         + [f"null_{name}{index}" for index in range(NULLS) for name in ("code", "input", "residue")])


def figures(log):
    """Gain, bit steps, bridge errors and top-plate capacitance from a weights log."""
    found = records.measures(log, NAMES)
    if not found["top_cap_ff"] > 0:
        raise records.RecordError(f"top-plate capacitance {found['top_cap_ff']} fF is not positive")
    # Setting a bit from mid code pulls the top plates down, so a step
    # that rises is a swapped bit and is rejected, not folded over.
    single = [found[f"before{bit}"] - found[f"after{bit}"] for bit in range(SINGLE)]
    boundaries = {bit: found[f"after_boundary{bit}"] - found[f"before_boundary{bit}"] for bit in CODES}
    steps = weights.boundary_steps(single, boundaries)
    nulls = [(found[f"null_input{index}"], int(found[f"null_code{index}"]), found[f"null_residue{index}"])
             for index in range(NULLS)]
    offset, gain, curvature, residual = weights.transfer(nulls, steps)
    result = {"gain": gain, "offset_mv": offset * 1e3, "transfer2": curvature[0], "transfer3": curvature[1],
              "transfer_fit_mv": residual * 1e3}
    result.update({f"step{bit}_v": step for bit, step in enumerate(steps)})
    result["lsb_mv"] = weights.lsb(steps) / gain * 1e3
    result["full_scale_vpp"] = weights.full_scale(steps, gain)
    result.update({f"{name}_error_lsb": error for name, error in weights.boundary_errors(steps).items()})
    result["bridge_error_lsb"] = weights.worst_boundary_error(steps)
    for bit, code in CODES.items():
        result[f"code{code}_error_lsb"] = weights.code_boundary_error(boundaries[bit], steps)
    result["top_cap_ff"] = found["top_cap_ff"]
    return result


def main():
    for name, value in figures(Path(os.environ["SIGNOFF_DIR"]) / "run.log").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    records.run(main, "weights_post")
