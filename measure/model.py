#----------------------------------------------------------------------
# model.py  Parameters from block decks, and model runs
#----------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

import numpy

from measure import decks, harmonics, records, sampler_post, weights_post

SOURCES = ["model/espsar_model.sv", "model/model_bench.sv"]
BITS = 10
RATE = 5e6

# Share of A^n that a term a_n x^n puts into harmonic k of A cos, for
# the fundamental and the harmonics 2 to 5 that the model carries
HARMONIC_SHARE = {
    (3, 1): 3 / 4, (5, 1): 5 / 8,
    (2, 2): 1 / 2, (4, 2): 1 / 2,
    (3, 3): 1 / 4, (5, 3): 5 / 16,
    (4, 4): 1 / 8,
    (5, 5): 1 / 16,
}
ORDERS = (2, 3, 4, 5)


def harmonic_amplitudes(terms, amplitude):
    """Signed amplitude of harmonics 2 to 5 that the polynomial puts on a sine."""
    return {order: sum(share * terms[f"a{power}"] * amplitude ** power
                       for (power, harmonic), share in HARMONIC_SHARE.items() if harmonic == order)
            for order in ORDERS}


def fundamental_amplitude(terms, amplitude):
    """Fundamental of the polynomial x + a2 x^2 + ... + a5 x^5 on a sine."""
    return amplitude + sum(share * terms[f"a{power}"] * amplitude ** power
                           for (power, harmonic), share in HARMONIC_SHARE.items() if harmonic == 1)


#--- Parameters ---------------------------------------------------------

def harmonic_ratios(held):
    """Each harmonic of the held record over its fundamental, signed.

    The sign is that of the harmonic's part in phase with the
    fundamental, since a memoryless polynomial puts every harmonic in
    phase.
    """
    if not held.amplitude(1) > 0:
        raise records.RecordError("the sampler record holds no fundamental")
    if len(held.phasors) < max(ORDERS):
        raise records.RecordError(f"the sampler fit has {len(held.phasors)} harmonics, not {max(ORDERS)}")
    fundamental = held.phasors[0] / abs(held.phasors[0])
    ratios = {}
    for order in ORDERS:
        phasor = held.phasors[order - 1]
        sign = math.copysign(1.0, (phasor * fundamental.conjugate() ** order).real)
        ratios[order] = sign * abs(phasor) / held.amplitude(1)
    return ratios


def distortion_terms(held, source):
    """Input polynomial a2..a5 from the sampler's harmonic fits.

    The polynomial is solved so that, on the source's sine, each of its
    harmonics stands to its own fundamental as the held harmonic stands
    to the held fundamental. The gain from the input to the held plates,
    the tracking group's share included, then drops out. The terms are
    solved from the top order down, because a5 also feeds the third
    harmonic and a4 the second, and again as the odd terms move the
    fundamental.
    """
    amplitude = source.amplitude(1)
    if not amplitude > 0:
        raise records.RecordError("the sampler record holds no source fundamental")
    ratios = harmonic_ratios(held)
    terms = {f"a{order}": 0.0 for order in ORDERS}
    for _ in range(4):
        fundamental = fundamental_amplitude(terms, amplitude)
        for order in reversed(ORDERS):
            own = HARMONIC_SHARE[(order, order)] * amplitude ** order
            rest = harmonic_amplitudes(terms, amplitude)[order] - terms[f"a{order}"] * own
            terms[f"a{order}"] = (ratios[order] * fundamental - rest) / own
    return terms


def block_parameters(folder, noise=True):
    """Model parameters from the block decks at this run's corner.

    Returns the parameters and, for each, the bench that gave it. The
    comparator noise is read only with noise, since a noise-free run
    does not use it.
    """
    folder = Path(folder)
    values, sources = {}, {}

    found = weights_post.figures(decks.run("benches/weights.sp", folder))
    values["gain"] = found["gain"]
    values["offset_v"] = found["offset_mv"] * 1e-3
    values["transfer2"] = found["transfer2"]
    values["transfer3"] = found["transfer3"]
    for bit in range(BITS):
        values[f"step{bit}_v"] = found[f"step{bit}_v"]
    values["top_cap_f"] = found["top_cap_ff"] * 1e-15
    sources.update({name: "weights" for name in values})

    decks.run("benches/sampler.sp", folder)
    record = folder / sampler_post.RECORD
    held, source, _ = sampler_post.fits(record)
    values.update(distortion_terms(held, source))
    tone = records.columns(record, 5, harmonics.LEAST_SAMPLES)[0, 4]
    values["aperture_s"] = sampler_post.aperture(held, source, folder / sampler_post.CLOCK, tone)
    sources.update({name: "sampler" for name in ["a2", "a3", "a4", "a5", "aperture_s"]})

    found = records.measures(decks.run("benches/comparator.sp", folder), ["offset_mv"])
    values["comparator_offset_v"] = found["offset_mv"] * 1e-3
    sources["comparator_offset_v"] = "comparator"

    if noise:
        found = records.measures(decks.run("benches/comparator_noise.sp", folder), ["noise_mv"])
        values["comparator_noise_v"] = found["noise_mv"] * 1e-3
        sources["comparator_noise_v"] = "comparator_noise"
    else:
        values["comparator_noise_v"] = 0.0
        sources["comparator_noise_v"] = "none, noise off"

    values["temperature_c"] = float(os.environ["SIGNOFF_TEMP"])
    sources["temperature_c"] = "corner"
    return values, sources


# The aperture sets where the inputs are read, so it is applied to the
# input list and never reaches the model file.
INPUT_TIMING = ("aperture_s",)


def write_parameters(path, values):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()
                                  if name not in INPUT_TIMING))


def lsb_volts(values):
    """Mean input LSB of the model, in volts."""
    steps = [values[f"step{bit}_v"] for bit in range(BITS)]
    return sum(steps) / (2 ** BITS - 1) / values["gain"]


#--- Model runs -----------------------------------------------------------

# Icarus runs the model: it has real ports and four-state values, needs
# no C++ build, and the logic's reset test runs in it too.
def compile_model(folder):
    target = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(Path(source).resolve()) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise records.RecordError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target


def convert(model, parameters, inputs, name, switches=(), seed=1):
    """Codes of the model for one differential input a frame."""
    model = Path(model).resolve()
    folder = model.parent
    name = f"model_{name}"      # apart from the block decks' own files
    inputs = numpy.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not len(inputs) or not numpy.all(numpy.isfinite(inputs)):
        raise records.RecordError(f"{name}: the inputs are not a list of finite numbers")
    input_file = folder / f"{name}_inputs.txt"
    code_file = folder / f"{name}_codes.txt"
    input_file.write_text("".join(f"{value:.12e}\n" for value in inputs))
    code_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(model), f"+parameters={Path(parameters).resolve()}", f"+inputs={input_file}",
               f"+codes={code_file}", f"+seed={seed}"] + [f"+{switch}" for switch in switches]
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or "FATAL" in text or f"frames = {len(inputs)}" not in text:
        raise records.RecordError(f"{name}: the model run failed; see {folder / (name + '.log')}")
    codes = numpy.array([int(line) for line in code_file.read_text().split()], dtype=int)
    if len(codes) != len(inputs):
        raise records.RecordError(f"{name}: {len(codes)} codes for {len(inputs)} inputs")
    return codes


def sine_inputs(amplitude, signal_bin, points, phase=0.3, delay=0.0):
    """Differential sine sampled once a frame, coherent over the record.

    Sample k is read delay seconds after frame k starts.
    """
    instants = numpy.arange(points) + delay * RATE
    return amplitude * numpy.sin(2 * math.pi * signal_bin * instants / points + phase)
