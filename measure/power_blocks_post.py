#----------------------------------------------------------------------
# power_blocks_post.py  Analog power of the power bench, block by block
#----------------------------------------------------------------------

import os
from pathlib import Path

from measure import conversion, power, records
from measure.power_post import FRAME_EDGES, FRAMES, REFERENCES, SKIP_EDGES

BLOCKS = ["sampler", "driver", "comparator", "buffers"]


def block_power(folder, vdd):
    """Power in watts over whole frames: each block's supply, and the references."""
    data = records.columns(Path(folder) / "power_blocks.txt", 5 + len(BLOCKS), least_rows=1000)
    time, clk, supply, refp, refn = data.T[:5]
    edges = conversion.crossings(time, clk, vdd / 2, rising=True)
    if len(edges) < SKIP_EDGES + FRAMES * FRAME_EDGES + 1:
        raise records.RecordError(f"{len(edges)} clock edges, too few for {FRAMES} whole frames")
    start, stop = edges[SKIP_EDGES], edges[SKIP_EDGES + FRAMES * FRAME_EDGES]
    parts = {name: power.mean_power(time, current, vdd, start, stop)
             for name, current in zip(BLOCKS, data.T[5:])}
    parts["references"] = (power.mean_power(time, refp, REFERENCES["refp"], start, stop)
                           + power.mean_power(time, refn, REFERENCES["refn"], start, stop))
    whole = power.mean_power(time, supply, vdd, start, stop)
    # The block sources carry all of the supply pin's current, so their
    # sum must give the pin's power back.
    if abs(sum(parts[name] for name in BLOCKS) - whole) > 1e-3 * abs(whole) + 1e-9:
        raise records.RecordError(f"the blocks draw {sum(parts[name] for name in BLOCKS):g} W, "
                                  f"the supply pin {whole:g} W")
    return parts


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    parts = block_power(Path(os.environ["SIGNOFF_DIR"]), vdd)
    for name, watts in parts.items():
        print(f"{name}_uw = {watts * 1e6:.4g}")
    print(f"analog_uw = {sum(parts.values()) * 1e6:.4g}")


if __name__ == "__main__":
    records.run(main, "power_blocks_post")
