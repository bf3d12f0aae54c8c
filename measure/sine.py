#----------------------------------------------------------------------
# sine.py  Transistor sine against the model, from ramp bench slices
#----------------------------------------------------------------------

import argparse
import math
import re
from pathlib import Path

import numpy

from measure import model, records, spectrum
from measure.ramp_bench import FRAME, POINTS, sine_value

HARMONICS = 6                  # the fundamental and its first five harmonics
SAMPLE = re.compile(r"^sine sample (\d+): track falls\s+([-+\d.eE]+) ns late\s+code\s+(\d+)\s*$")
TONE = re.compile(r"^sine tone (\d+) of (\d+)\s*$")
PARAMETER = re.compile(r"^parameter (\w+) (\S+) from ")
CPU = re.compile(r"^cpu_s = (\S+)\s*$")
QUIET = ["no_ktc", "no_comparator_noise"]

# Sampling-instant offsets tried against the transistors, s
OFFSETS = numpy.round(numpy.arange(-2.0, 2.0 + 1e-9, 0.01), 4) * 1e-9


class Record:
    """Codes, track instants and model parameters of one corner's slices."""

    def __init__(self, tone, codes, late, values, cpu_s):
        self.tone = tone
        self.codes = codes
        self.late = late
        self.values = values
        self.cpu_s = cpu_s


def read(paths):
    """Joins the slices' logs into one record of POINTS samples."""
    samples, values, tones, cpu_s = {}, {}, set(), 0.0
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise records.RecordError(f"{path}: no such slice log")
        for line in path.read_text(errors="replace").splitlines():
            if match := SAMPLE.match(line):
                index = int(match[1])
                if index in samples:
                    raise records.RecordError(f"{path}: sample {index} is converted twice")
                samples[index] = (float(match[2]) * 1e-9, int(match[3]))
            elif match := TONE.match(line):
                if int(match[2]) != POINTS:
                    raise records.RecordError(f"{path}: a {match[2]}-point record, not {POINTS}")
                tones.add(int(match[1]))
            elif match := PARAMETER.match(line):
                if match[1] in values:
                    raise records.RecordError(f"{path}: parameter {match[1]} is given twice")
                values[match[1]] = float(match[2])
            elif match := CPU.match(line):
                cpu_s += float(match[1])
    missing = sorted(set(range(POINTS)) - set(samples))
    if missing:
        raise records.RecordError(f"{len(missing)} samples are missing, the first {missing[0]}")
    if len(tones) != 1:
        raise records.RecordError(f"the slices name {len(tones)} tones, not one")
    if not values:
        raise records.RecordError("no slice printed the model's parameters")
    late = numpy.array([samples[index][0] for index in range(POINTS)])
    codes = numpy.array([samples[index][1] for index in range(POINTS)])
    return Record(tones.pop(), codes, late, values, cpu_s)


def figure_lines(name, codes, tone):
    found = spectrum.analyse(codes, tone, POINTS, HARMONICS)
    levels = "  ".join(f"h{order} {level:6.1f}" for order, _, level in found.harmonic_list)
    return [f"{name:<12} SNDR {found.sndr_db:5.2f} dB  SFDR {found.sfdr_dbc:5.1f} dBc  {levels} dBc"]


def best_offset(record, trials, offsets):
    """Index of the model's sampling offset that leaves the least code error.

    Offsets that tie take the middle one, since the codes do not move
    until an input crosses a code edge.
    """
    errors = numpy.array([numpy.sum((trial - record.codes) ** 2) for trial in trials])
    candidates = numpy.nonzero(errors == errors.min())[0]
    return candidates[len(candidates) // 2]


def compare(record, folder, offsets):
    """Model codes at each trial offset from the aperture, noise off."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, record.values)
    compiled = model.compile_model(folder)
    samples = numpy.arange(POINTS)
    delays = record.late + record.values["aperture_s"]
    inputs = numpy.concatenate([sine_value(record.tone, samples, delays + offset) for offset in offsets])

    # Noise off, every conversion stands alone, so one run takes every trial
    return model.convert(compiled, parameters, inputs, "sine", QUIET).reshape(len(offsets), POINTS)


def summary(record, folder, offsets=OFFSETS):
    offsets = numpy.asarray(offsets)
    if not numpy.any(offsets == 0):
        raise records.RecordError("the trial offsets leave out zero, the aperture itself")
    lines = [f"tone {record.tone} of {POINTS}, {record.tone / POINTS / FRAME / 1e6:.4f} MHz, "
             f"aperture {record.values['aperture_s'] * 1e9:.4f} ns"]
    lines += figure_lines("transistors", record.codes, record.tone)
    trials = compare(record, folder, offsets)
    plain = trials[numpy.nonzero(offsets == 0)[0][0]]
    lines += figure_lines("model", plain, record.tone)
    best = best_offset(record, trials, offsets)
    difference = trials[best] - record.codes
    lines.append(f"model less transistors at the aperture: worst {numpy.max(numpy.abs(plain - record.codes))} LSB")
    lines.append(f"fitted sampling offset {offsets[best] * 1e9:+.2f} ns")
    lines += [f"sample {index:2d}: transistors {code:4d}  model {guess:4d}  difference {guess - code:+d}"
              for index, (code, guess) in enumerate(zip(record.codes, trials[best]))]
    lines.append(f"after the fit: worst {numpy.max(numpy.abs(difference))} LSB, "
                 f"rms {math.sqrt(numpy.mean(difference ** 2)):.3f} LSB")
    lines.append(f"transistor CPU {record.cpu_s:.0f} s")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="folder for the model's run")
    parser.add_argument("logs", nargs="+", help="command.log of every slice of one corner")
    arguments = parser.parse_args()
    print("\n".join(summary(read(arguments.logs), arguments.out)))


if __name__ == "__main__":
    records.run(main, "sine")
