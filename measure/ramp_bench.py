#----------------------------------------------------------------------
# ramp_bench.py  Runs the ramp or sine deck and scores its codes
#----------------------------------------------------------------------

import argparse
import math
import os
import resource
from pathlib import Path

import numpy

from measure import conversion, decks, linearity, model, records

RAMP_DECK = Path("benches/ramp.sp")
SINE_DECK = Path("benches/sine.sp")
FIRST = 255.8e-9          # sampling instant of the first scored frame, from the logic timing
FRAME = 200e-9
RESET = 21.2e-9           # reset release in the deck; the supply comes up before it
OPTIONS = "reltol=1e-4 method=gear"
COLUMNS = 14              # time, input, track, valid and ten data bits

# Sine record
POINTS = 64
PHASE = 0.3               # rad at the nominal instant of sample 0
AMPLITUDE = 0.8           # V peak differential, 1.6 Vpp

# The ramp and the histogram are slow, so the model takes the static
# transfer there, and none of the sampler's 2.408 MHz distortion.
QUIET = ["no_ktc", "no_comparator_noise"]
RAMP_SWITCHES = QUIET + ["no_sampler_distortion", "static_transfer"]


def stop_time(frames):
    return FIRST + (frames - 1) * FRAME + 160e-9      # last code read, next sample not yet taken


def common_words(frames):
    return {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(Path.cwd()), "OPTIONS": OPTIONS, "FIRST": f"{FIRST:.6g}",
        "STOP": f"{stop_time(frames):.6g}", "FRAMES": str(frames),
    }


def run_ramp(folder, frames, low, high):
    words = {**common_words(frames), "LOW": f"{low:.6g}", "HIGH": f"{high:.6g}"}
    decks.run_template(RAMP_DECK, folder, words)
    return folder / "ramp.txt"


def sine_frequency(tone):
    return tone / POINTS / FRAME


def sine_value(tone, sample, delay=0.0):
    """Differential input of the sine record at sample, delay seconds after its nominal instant."""
    return AMPLITUDE * numpy.sin(2 * math.pi * tone * (numpy.asarray(sample) + delay / FRAME) / POINTS + PHASE)


def run_sine(folder, frames, tone, start):
    # Sample start falls on the deck's first scored instant
    phase = PHASE + 2 * math.pi * tone * start / POINTS - 2 * math.pi * sine_frequency(tone) * FIRST
    words = {**common_words(frames), "AMPLITUDE": f"{AMPLITUDE:.6g}",
             "FREQUENCY": f"{sine_frequency(tone):.10g}", "PHASE": f"{math.degrees(phase) % 360:.8f}"}
    decks.run_template(SINE_DECK, folder, words)
    return folder / "sine.txt"


def scored(record, frames, vdd):
    """Track instants, inputs there and codes of the scored frames."""
    data = records.columns(record, COLUMNS, least_rows=1000)
    time, vin, trk, valid, bits = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4:].T
    instants, inputs = conversion.sampled_inputs(time, vin, trk, vdd)
    after_reset = instants > RESET
    instants, inputs = instants[after_reset], inputs[after_reset]
    code_times, code_values = conversion.codes(time, valid, bits, vdd)
    paired_instants, codes = conversion.paired(instants, instants, code_times, code_values, FRAME)
    if len(codes) != frames:
        raise records.RecordError(f"{len(codes)} scored conversions, not {frames}")
    return paired_instants, (time, vin), codes


def parameters(folder, noise=False):
    values, sources = model.block_parameters(folder, noise=noise)
    for name, value in values.items():
        print(f"parameter {name} {value:.9g} from {sources[name]}")
    path = folder / "parameters.txt"
    model.write_parameters(path, values)
    return values, path


#--- Ramp ---------------------------------------------------------------

def ramp(folder, frames, low, high, vdd):
    instants, (time, vin), codes = scored(run_ramp(folder, frames, low, high), frames, vdd)
    inputs = numpy.interp(instants, time, vin)
    worst, slope = linearity.worst_error(inputs, codes)
    errors, _ = linearity.endpoint_errors(inputs, codes)
    for index, (vin_d, code, error) in enumerate(zip(inputs, codes, errors)):
        print(f"conversion {index}: input {vin_d * 1e3:8.2f} mV  code {code:4d}  "
              f"mod 64 {code % 64:2d}  mod 8 {code % 8}  error {error:+.2f} LSB")
        print(f"code{index} = {code}")
    print(f"first_code = {codes[0]}")
    print(f"last_code = {codes[-1]}")
    print(f"lsb_mv = {1e3 / slope:.5g}")
    print(f"inl_max_lsb = {worst:.4g}")

    # Model on the same inputs, noise off, from block decks at this
    # corner, each input read the sampler's aperture after track falls
    values, path = parameters(folder)
    inputs = numpy.interp(instants + values["aperture_s"], time, vin)
    predicted = model.convert(model.compile_model(folder), path, inputs, "agreement", RAMP_SWITCHES)
    for index, (code, guess) in enumerate(zip(codes, predicted)):
        print(f"conversion {index}: transistors {code:4d}  model {guess:4d}  difference {guess - code:+d}")
        print(f"model_code{index} = {guess}")
    print(f"model_code_error_lsb = {max(abs(int(guess) - int(code)) for code, guess in zip(codes, predicted))}")


#--- Sine slice -----------------------------------------------------------

def sine(folder, frames, tone, start, vdd):
    """One slice of the coherent sine, or with no frames the model's parameters alone."""
    if frames == 0:
        parameters(folder)
        return
    if not (0 <= start and start + frames <= POINTS):
        raise records.RecordError(f"samples {start} to {start + frames - 1} are outside the {POINTS}-point record")
    instants, _, codes = scored(run_sine(folder, frames, tone, start), frames, vdd)
    for index, (instant, code) in enumerate(zip(instants, codes)):
        late = instant - (FIRST + index * FRAME)
        print(f"sine sample {start + index}: track falls {late * 1e9:+.4f} ns late  code {code}")
    print(f"sine tone {tone} of {POINTS}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frames", type=int, default=8)
    parser.add_argument("--low", type=float, default=-0.72, help="first input, V differential")
    parser.add_argument("--high", type=float, default=0.72, help="last input")
    parser.add_argument("--tone", type=int, default=0, help="sine bin of the 64-point record, 0 for the ramp")
    parser.add_argument("--start", type=int, default=0, help="first sine sample of this slice")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.tone:
        sine(folder, arguments.frames, arguments.tone, arguments.start, vdd)
    else:
        ramp(folder, arguments.frames, arguments.low, arguments.high, vdd)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    records.run(main, "ramp_bench")
