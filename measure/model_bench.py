#----------------------------------------------------------------------
# model_bench.py  Spectrum, budget and histogram of the model
#----------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy

from measure import histogram, model, records, spectrum

POINTS = 4096
SIGNAL_BIN = 1973            # 2.408 MHz at 5 MS/s
AMPLITUDE = 0.8              # V peak differential, 1.6 Vpp
HITS = 64                    # mean ramp hits a code
OVERRANGE = 1.03             # ramp span over the full scale

# Each budget run adds one error to the quantiser of ideal steps. The
# sampler's harmonics lie below what the difference of two quantised
# records resolves, so their share comes from the sampler's own figure.
QUANTISER = ["no_ktc", "no_comparator_noise", "no_distortion", "ideal_steps"]
CONTRIBUTIONS = {
    "ktc": "no_ktc",
    "comparator_noise": "no_comparator_noise",
    "weights": "ideal_steps",
}

# The histogram's ramp is static, so it takes the static transfer and no
# noise. With noise, 64 hits a code read their own counting noise, about
# 0.19 LSB of DNL on a perfect converter.
STATIC = ["no_ktc", "no_comparator_noise", "no_sampler_distortion", "static_transfer"]
PERFECT = ["no_ktc", "no_comparator_noise", "no_distortion", "ideal_steps"]


def distortion_rms(values, amplitude):
    """Rms at the input of the harmonics that the sampler's polynomial puts on a sine."""
    terms = {f"a{order}": values[f"a{order}"] for order in model.ORDERS}
    return math.sqrt(sum(level ** 2 / 2 for level in model.harmonic_amplitudes(terms, amplitude).values()))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    values, sources = model.block_parameters(folder)
    for name, value in values.items():
        print(f"parameter {name} {value:.6g} from {sources[name]}")
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, values)
    compiled = model.compile_model(folder)
    lsb = model.lsb_volts(values)

    # Spectrum
    sine = model.sine_inputs(AMPLITUDE, SIGNAL_BIN, POINTS, delay=values["aperture_s"])
    result = spectrum.analyse(model.convert(compiled, parameters, sine, "sine", seed=seed), SIGNAL_BIN, POINTS)
    print(f"sndr_db = {result.sndr_db:.4g}")
    print(f"snr_db = {result.snr_db:.4g}")
    print(f"thd_dbc = {result.thd_dbc:.4g}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.4g}")
    print(f"enob = {result.enob:.4g}")
    for order, frequency_bin, level in result.harmonic_list:
        if not math.isfinite(level):
            raise records.RecordError(f"harmonic {order} reads {level} dBc, so the record has no noise at all")
        print(f"h{order}_dbc = {level:.4g}")
        print(f"h{order}_bin = {frequency_bin}")

    # Noise and distortion budget, rms at the input
    quantiser = spectrum.analyse(model.convert(compiled, parameters, sine, "quantiser", QUANTISER, seed),
                                 SIGNAL_BIN, POINTS)
    floor = quantiser.noise_rms * lsb
    print(f"budget_quantisation_mv = {floor * 1e3:.4g}")
    parts = [floor]
    for name, switch in CONTRIBUTIONS.items():
        switches = [other for other in QUANTISER if other != switch]
        alone = spectrum.analyse(model.convert(compiled, parameters, sine, name, switches, seed), SIGNAL_BIN, POINTS)
        # A part below what two quantised records resolve can read less
        # than the quantiser alone. It is printed negative, not as zero.
        excess = (alone.noise_rms * lsb) ** 2 - floor ** 2
        share = math.copysign(math.sqrt(abs(excess)), excess)
        parts.append(share)
        print(f"budget_{name}_mv = {share * 1e3:.4g}")
    parts.append(distortion_rms(values, AMPLITUDE))
    print(f"budget_distortion_mv = {parts[-1] * 1e3:.4g}")
    print(f"budget_sum_mv = {math.sqrt(max(sum(math.copysign(part ** 2, part) for part in parts), 0.0)) * 1e3:.4g}")
    print(f"budget_total_mv = {result.noise_rms * lsb * 1e3:.4g}")

    # Static linearity from the ramp histogram, beside a perfect converter's
    span = OVERRANGE * lsb * 2 ** model.BITS
    frames = int(HITS * OVERRANGE * 2 ** model.BITS)
    ramp = numpy.linspace(-span / 2, span / 2, frames)
    found = histogram.linearity(model.convert(compiled, parameters, ramp, "ramp", STATIC), model.BITS)
    perfect = histogram.linearity(model.convert(compiled, parameters, ramp, "perfect", PERFECT), model.BITS)
    print(f"dnl_worst_lsb = {found.dnl_worst:.4g}")
    print(f"inl_worst_lsb = {found.inl_worst:.4g}")
    print(f"missing_codes = {found.missing}")
    print(f"dnl_perfect_lsb = {perfect.dnl_worst:.4g}")
    print(f"inl_perfect_lsb = {perfect.inl_worst:.4g}")


if __name__ == "__main__":
    records.run(main, "model_bench")
