#----------------------------------------------------------------------
# ramp_bench.py  Runs the ramp deck and scores its codes
#----------------------------------------------------------------------

import argparse
import os
import resource
from pathlib import Path

from measure import conversion, decks, linearity, model, records

DECK = Path("benches/ramp.sp")
FIRST = 255.8e-9          # sampling instant of the first scored frame, from the logic timing
FRAME = 200e-9
RESET = 21.2e-9           # reset release in the deck; the supply comes up before it
OPTIONS = "reltol=1e-4 method=gear"
COLUMNS = 14              # time, input, track, valid and ten data bits


def run_deck(folder, frames, low, high):
    stop = FIRST + (frames - 1) * FRAME + 160e-9      # last code read, next sample not yet taken
    words = {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(Path.cwd()), "OPTIONS": OPTIONS, "FIRST": f"{FIRST:.6g}", "STOP": f"{stop:.6g}",
        "FRAMES": str(frames), "LOW": f"{low:.6g}", "HIGH": f"{high:.6g}",
    }
    decks.run_template(DECK, folder, words)
    return folder / "ramp.txt"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frames", type=int, default=8)
    parser.add_argument("--low", type=float, default=-0.72, help="first input, V differential")
    parser.add_argument("--high", type=float, default=0.72, help="last input")
    arguments = parser.parse_args()
    frames = arguments.frames
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = records.columns(run_deck(folder, frames, arguments.low, arguments.high), COLUMNS, least_rows=1000)
    time, vin, trk, valid, bits = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4:].T
    instants, inputs = conversion.sampled_inputs(time, vin, trk, vdd)
    after_reset = instants > RESET
    instants, inputs = instants[after_reset], inputs[after_reset]
    code_times, code_values = conversion.codes(time, valid, bits, vdd)
    inputs, codes = conversion.paired(instants, inputs, code_times, code_values, FRAME)
    if len(codes) != frames:
        raise records.RecordError(f"{len(codes)} scored conversions, not {frames}")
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

    # Model on the same sampled inputs, noise off, from block decks at this corner
    values, sources = model.block_parameters(folder, noise=False)
    for name, value in values.items():
        print(f"parameter {name} {value:.6g} from {sources[name]}")
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, values)
    predicted = model.convert(model.compile_model(folder), parameters, inputs, "agreement",
                              ["no_ktc", "no_comparator_noise"])
    for index, (code, guess) in enumerate(zip(codes, predicted)):
        print(f"conversion {index}: transistors {code:4d}  model {guess:4d}  difference {guess - code:+d}")
        print(f"model_code{index} = {guess}")
    print(f"model_code_error_lsb = {max(abs(int(guess) - int(code)) for code, guess in zip(codes, predicted))}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    records.run(main, "ramp_bench")
