#----------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from a sign-off run
#----------------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from measure import histogram, model_bench, records, spectrum

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RATE = 5e6
PAIR = re.compile(r"^conversion (\d+): transistors\s+(\d+)\s+model\s+(\d+)")
INPUT = re.compile(r"^conversion (\d+): input\s+(\S+) mV")


def codes(path):
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path}: no such record")
    return numpy.array([int(word) for word in path.read_text().split()])


def worst_corner(run):
    with open(Path(run) / "spec" / "values.csv") as table:
        found = {row["where"]: float(row["value"]) for row in csv.DictReader(table) if row["row"] == "sndr"}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise records.RecordError(f"no sndr figure at {', '.join(missing)}")
    return min(found, key=found.get), found


def plot_spectrum(run, corner, output):
    record = codes(Path(run) / "spec" / "model" / corner / "model_sine_codes.txt")
    result = spectrum.analyse(record, model_bench.SIGNAL_BIN, model_bench.POINTS)
    powers = spectrum.bin_powers(record)
    full_scale = (2 ** 10 / 2) ** 2 / 2
    level = 10 * numpy.log10(numpy.maximum(powers[1:], 1e-20) / full_scale)
    frequency = numpy.arange(1, len(powers)) * RATE / model_bench.POINTS / 1e6
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency, level, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model at {corner}, 2.408 MHz, 1.6 Vpp, 4096 points: "
                   f"SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_dbc:.1f} dBc", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def plot_linearity(run, corner, output):
    folder = Path(run) / "spec" / "model" / corner
    found = histogram.linearity(codes(folder / "model_ramp_codes.txt"))
    perfect = histogram.linearity(codes(folder / "model_perfect_codes.txt"))
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.4))
    axes[0].plot(found.codes, found.dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(found.codes, found.inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Model at {corner}, noise off, ramp histogram: DNL {found.dnl_worst:+.2f}, "
                      f"INL {found.inl_worst:+.2f} LSB (perfect converter {perfect.dnl_worst:+.2f}, "
                      f"{perfect.inl_worst:+.2f})", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def ramp_pairs(log):
    text = Path(log).read_text(errors="replace").splitlines()
    inputs = {int(match[1]): float(match[2]) for match in map(INPUT.match, text) if match}
    pairs = {int(match[1]): (int(match[2]), int(match[3])) for match in map(PAIR.match, text) if match}
    if not pairs or sorted(pairs) != sorted(inputs):
        raise records.RecordError(f"{log}: the ramp's codes and model codes do not pair up")
    return [(inputs[index], *pairs[index]) for index in sorted(pairs)]


def plot_ramp(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        rows = numpy.array(ramp_pairs(Path(run) / "spec" / "ramp" / corner / "command.log"))
        axes[0].plot(rows[:, 0], rows[:, 1], "o", markersize=4, label=f"{corner} transistors")
        axes[0].plot(rows[:, 0], rows[:, 2], "x", markersize=5, label=f"{corner} model")
        axes[1].plot(rows[:, 0], rows[:, 2] - rows[:, 1], "o-", markersize=3, label=corner)
    axes[0].set_xlabel("sampled input (mV)")
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("sampled input (mV)")
    axes[1].set_ylabel("model less transistors (LSB)")
    axes[1].set_ylim(-2.5, 2.5)
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(run, folder):
    folder = Path(folder)
    corner, found = worst_corner(run)
    plot_spectrum(run, corner, folder / "spectrum.png")
    plot_linearity(run, corner, folder / "linearity.png")
    plot_ramp(run, folder / "ramp_model.png")
    print(f"worst corner {corner}: " + ", ".join(f"{name} {value:.2f} dB" for name, value in found.items()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m measure.plot_datasheet SIGNOFF_RUN DOC_FOLDER")
    records.run(lambda: main(sys.argv[1], sys.argv[2]), "plot_datasheet")
