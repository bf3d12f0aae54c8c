#----------------------------------------------------------------------
# array_bench.py  Runs the array deck and scores its bit steps
#----------------------------------------------------------------------

import os
import re
from pathlib import Path

from measure import array_caps, decks, records, weights

DECK = Path("benches/array.sp")
OPTIONS = "reltol=1e-4 method=gear"
FIRST = 2e-9            # the toggle
SETTLE = 10e-9          # toggle to the second reading
STEP9 = 0.74            # V, rough differential step of bit 9, for the start of each run
BITS = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
LINES = {9: ["9", "9g"]}
BOUNDARY_BITS = sorted(weights.BOUNDARIES.values(), reverse=True)


def drivers():
    """One source and one rppd resistor for each bottom-plate line. At mid
    code side p holds bit 9 low and the rest high, side n the complement.
    A run toggles the line of its bit, and for a boundary run the lines
    of the bits below start toggled and return."""
    text = []
    for bit in BITS:
        for side in ("p", "n"):
            rest, other = ("low", "high") if (bit == 9) == (side == "p") else ("high", "low")
            start = f"{{below>{bit} ? {other} : {rest}}}"
            for line in LINES.get(bit, [str(bit)]):
                net = side + line
                text.append(f"v{net} s_{net} 0 pwl(0 {start} {{first}} {start}"
                            f" {{first+edge}} {{bit=={bit} ? {other} : {rest}}})")
                text.append(f"xr{net} s_{net} {net} 0 rppd w=2u l=2.3u b=0")
    return "\n".join(text)


def runs():
    """ngspice commands that rerun the deck once for each bit, then once
    across each bridge boundary."""
    plan = [(f"{bit}", bit, 0, STEP9 * 2.0 ** (bit - 9) * (-0.5 if bit == 9 else 0.5)) for bit in BITS]
    plan += [(f"_boundary{bit}", bit, bit, 0.5 * STEP9 / 512) for bit in BOUNDARY_BITS]
    text = []
    for suffix, bit, below, start in plan:
        text += [
            f"alterparam bit = {bit}",
            f"alterparam below = {below}",
            f"alterparam bias = {start:.5g}",
            "reset",
            "run",
            "let diff = v(top_p) - v(top_n)",
            f"meas tran before{suffix} find diff at={FIRST - 0.5e-9:.4g}",
            f"meas tran after{suffix} find diff at={FIRST + SETTLE:.4g}",
            "destroy all",
        ]
    return "\n".join(text)


def steps_from(found):
    """Top-plate step of each bit, indexed by bit.

    Bit 9 raises the differential top-plate voltage and every other bit
    lowers it, so a step of the wrong sign is a swapped line. The steps
    of the lowest bit above each bridge are taken from the boundary runs
    as the bits below plus the boundary step, because there the top
    plates move by about one LSB about zero and the voltage dependence of
    the preamplifier input drops out, as it does in a conversion."""
    steps = []
    for bit in range(10):
        step = found[f"after{bit}"] - found[f"before{bit}"]
        if (step > 0) != (bit == 9):
            raise records.RecordError(f"bit {bit} steps by {step:.4g} V, the wrong way")
        steps.append(abs(step))
    for bit in BOUNDARY_BITS:
        boundary = found[f"before_boundary{bit}"] - found[f"after_boundary{bit}"]
        steps[bit] = sum(steps[:bit]) + boundary
    return steps


def names():
    suffixes = [str(bit) for bit in range(10)] + [f"_boundary{bit}" for bit in BOUNDARY_BITS]
    return [f"{edge}{suffix}" for suffix in suffixes for edge in ("before", "after")]


# A singular matrix that gmin stepping then clears is only a warning
FAILURE = re.compile(r"(?im)^.*(?:error|cannot open|timestep too small|aborted|failed|iteration limit).*$")


def run_deck(folder):
    words = {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(Path.cwd()), "OPTIONS": OPTIONS, "FIRST": f"{FIRST:.4g}",
        "STOP": f"{FIRST + SETTLE + 0.5e-9:.4g}", "DRIVERS": drivers(), "RUNS": runs(),
    }
    return decks.run_template(DECK, folder, words, FAILURE)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    steps = steps_from(records.measures(run_deck(folder), names()))
    for bit, step in enumerate(steps):
        print(f"step{bit}_v = {step:.6g}")
    for name, error in weights.boundary_errors(steps).items():
        print(f"{name}_error_lsb = {error:.4g}")
    print(f"bridge_error_lsb = {weights.worst_boundary_error(steps):.4g}")
    netlist = os.environ["SIGNOFF_NETLIST"]
    for name, value in array_caps.read(netlist).items():
        print(f"{name} = {value:.4g}")

    # Couplings of 1 fF and more, for the drivers' settling
    pairs, _ = array_caps.parse(Path(netlist).read_text(errors="replace"))
    for side in ("p", "n"):
        for (first, second), value in sorted(array_caps.line_couplings(pairs, side).items(),
                                             key=lambda item: -item[1]):
            if value >= 1.0:
                print(f"coupling_{first}_{second}_ff = {value:.4g}")


if __name__ == "__main__":
    records.run(main, "array_bench")
