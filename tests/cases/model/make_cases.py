#----------------------------------------------------------------------
# make_cases.py  Types out the model's canned block-deck logs
#----------------------------------------------------------------------

import math
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent

# Weights bench: binary single steps of 1.5 mV, boundary steps of 1.6,
# 1.4 and 1.5 mV above bits 7, 8 and 9, gain 0.85, offset -0.2 mV,
# curvature t2 = 0.001 and t3 = 0.003 per V and V^2, 780 fF a plate
STEP = 1.5e-3
BOUNDARY = {7: 1.6e-3, 8: 1.4e-3, 9: 1.5e-3}
GAIN, OFFSET, SECOND, THIRD = 0.85, -0.2e-3, 0.001, 0.003
NULL_INPUTS = (-0.7, -0.45, -0.2, 0.2, 0.45, 0.7)
TOP_CAP_FF = 780.0

# Sampler bench: held gain 0.5 and a2..a5 below on a 0.8 V sine, the
# held sample taken 0.412 ns after the nominal edge and trk at mid-rail
# 0.1 ns after it, so an aperture of 0.312 ns
SAMPLER_GAIN = 0.5
TERMS = {2: 2e-4, 3: -3e-3, 4: 5e-4, 5: 1.5e-3}
TONE = 1973 / 4096 * 5e6
LATE = 0.412e-9
CLOCK_DELAY = 0.1e-9


def line(name, value):
    return f"{name:<20} =  {value:.12e}\n"


def weights_log(swapped_bit=None):
    steps = [STEP * 2 ** bit for bit in range(7)]
    for bit in (7, 8, 9):
        steps.append(sum(steps) + BOUNDARY[bit])
    lsb = sum(steps) / 1023
    text = "Circuit: espsar weights bench\n\n"
    for bit in range(7):
        before, after = steps[bit] / 2, -steps[bit] / 2
        if bit == swapped_bit:
            before, after = after, before
        text += line(f"before{bit}", before) + line(f"after{bit}", after)
    for bit in (9, 8, 7):
        text += line(f"before_boundary{bit}", -BOUNDARY[bit] / 2) + line(f"after_boundary{bit}", BOUNDARY[bit] / 2)
    for index, vin in enumerate(NULL_INPUTS):
        held = OFFSET + GAIN * (vin + SECOND * vin ** 2 + THIRD * vin ** 3)
        code = 512 + round((held - OFFSET) / lsb)
        taken = sum((((code >> bit) & 1) - ((512 >> bit) & 1)) * step for bit, step in enumerate(steps))
        text += line(f"null_code{index}", code) + line(f"null_input{index}", vin)
        text += line(f"null_residue{index}", held - taken)
    text += line("before_charge", 0.0) + line("after_charge", 2 * 10e-15 / (TOP_CAP_FF * 1e-15))
    return text + line("top_cap_ff", TOP_CAP_FF)


def sampler_record():
    times = 100e-9 + (numpy.arange(64) + 1) * 3.2e-6 / 16
    source = 0.8 * numpy.sin(2 * math.pi * TONE * times + 0.4)
    sampled = 0.8 * numpy.sin(2 * math.pi * TONE * (times + LATE) + 0.4)
    held = SAMPLER_GAIN * (sampled + sum(term * sampled ** order for order, term in TERMS.items())) + 1e-3
    return "".join(f"{t:.12e} {h:.12e} {0.6:.12e} {s:.12e} {TONE:.12e}\n" for t, h, s in zip(times, held, source))


def sampler_clock():
    times = 100e-9 + (numpy.arange(64) + 1) * 3.2e-6 / 16
    return "".join(f"{t:.12e} {CLOCK_DELAY:.12e}\n" for t in times)


def main():
    (HERE / "weights.log").write_text(weights_log())
    (HERE / "weights_swapped.log").write_text(weights_log(swapped_bit=3))
    (HERE / "sampler_held.txt").write_text(sampler_record())
    (HERE / "sampler_clock.txt").write_text(sampler_clock())
    (HERE / "sampler.log").write_text(line("stress_v", 1.2))
    (HERE / "comparator.log").write_text(line("offset_mv", 0.45) + line("gain", 8.1))
    (HERE / "comparator_noise.log").write_text(line("noise_mv", 0.25) + line("load_noise_mv", 0.19))


if __name__ == "__main__":
    main()
