#----------------------------------------------------------------------
# logic_bench.py  Logic bench and reset test of the SAR logic
#----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
from pathlib import Path

from measure import model, records

BENCH_SOURCES = ["model/espsar_model.sv", "rtl/sar_logic.sv", "rtl/sar_logic_bench.sv"]
RESET_SOURCES = ["rtl/sar_logic.sv", "rtl/sar_logic_reset.sv"]
NOISE_FREE = ["no_ktc", "no_comparator_noise", "no_distortion"]
SHOWN = 5                    # failure lines relayed from each log

# Top-plate steps of the tt array, V, bit 0 first
TT_STEPS = [0.00145551, 0.00289113, 0.00577324, 0.0114983, 0.0230547,
            0.046109, 0.0922028, 0.184569, 0.368713, 0.737948]
IDEAL_LSB = 1.5625e-3        # V, 1.6 Vpp

COMMON = {"a2": 0.0, "a3": 0.0, "a4": 0.0, "a5": 0.0, "transfer2": 0.0, "transfer3": 0.0, "comparator_noise_v": 0.0,
          "top_cap_f": 1e-12, "temperature_c": 27.0}

PARAMETER_SETS = {
    "ideal": {"gain": 1.0, "offset_v": 0.0, "comparator_offset_v": 0.0, **COMMON,
              **{f"step{bit}_v": IDEAL_LSB * 2 ** bit for bit in range(10)}},
    "tt": {"gain": 0.866451, "offset_v": 0.1e-3, "comparator_offset_v": -0.5e-3, **COMMON,
           **{f"step{bit}_v": step for bit, step in enumerate(TT_STEPS)}},
}

LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^\d+$")


#--- Logs -----------------------------------------------------------------

def counts(path, names):
    """The named counts of a simulation log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise records.RecordError(f"{path}: {match[1]} is printed twice")
        if not COUNT.match(match[2]):
            raise records.RecordError(f"{path}: {match[1]} is not a count: {match[2]}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise records.RecordError(f"{path}: no value for {', '.join(missing)}")
    return found


def first_lines(path, prefix):
    return [line for line in Path(path).read_text(errors="replace").splitlines()
            if line.startswith(prefix)][:SHOWN]


#--- Icarus runs ----------------------------------------------------------

def compile_sources(folder, sources, name):
    target = Path(folder) / f"{name}.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(Path(source).resolve()) for source in sources],
                          capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise records.RecordError(f"iverilog failed on {name}: {done.stderr.strip()[:400]}")
    return target


def simulate(compiled, name, arguments=()):
    """Run a compiled bench into NAME.log and return the log's path."""
    folder = Path(compiled).parent
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", str(compiled)] + list(arguments), cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode or "FATAL" in log.read_text(errors="replace"):
        raise records.RecordError(f"{name}: the simulation failed; see {log}")
    return log


#--- Bench ----------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--random", type=int, help="random frames of each parameter set, 4000 by default")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # Logic against the model
    bench = compile_sources(folder, BENCH_SOURCES, "logic_bench")
    switches = [f"+{switch}" for switch in NOISE_FREE]
    if arguments.random is not None:
        switches.append(f"+random={arguments.random}")
    total = {"frames": 0, "failures": 0}
    for name, values in PARAMETER_SETS.items():
        parameters = folder / f"parameters_{name}.txt"
        model.write_parameters(parameters, values)
        log = simulate(bench, f"logic_bench_{name}", [f"+parameters={parameters}"] + switches)
        found = counts(log, ["frames", "failures"])
        if found["frames"] == 0:
            raise records.RecordError(f"{log}: no frame was converted")
        for line in first_lines(log, "failure:"):
            print(f"{name} {line}")
        print(f"frames_{name} = {found['frames']}")
        print(f"failures_{name} = {found['failures']}")
        for key in total:
            total[key] += found[key]
    print(f"frames = {total['frames']}")
    print(f"failures = {total['failures']}")

    # Reset from unknown flops
    log = simulate(compile_sources(folder, RESET_SOURCES, "logic_reset"), "logic_reset")
    found = counts(log, ["edges", "unknown_outputs"])
    if found["edges"] == 0:
        raise records.RecordError(f"{log}: no clock edge was checked")
    for line in first_lines(log, "unknown:"):
        print(f"reset {line}")
    print(f"reset_edges = {found['edges']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")


if __name__ == "__main__":
    records.run(main, "logic_bench")
