#----------------------------------------------------------------------
# logic_bench.py  Logic bench and reset test of the SAR logic
#----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
from pathlib import Path

from measure import records

BENCH_SOURCES = ["model/espsar_model.sv", "rtl/sar_logic.sv", "rtl/sar_logic_bench.sv"]
RESET_SOURCES = ["rtl/sar_logic.sv", "rtl/sar_logic_reset.sv"]
NOISE_FREE = ["no_ktc", "no_comparator_noise", "no_distortion"]
SHOWN = 5                    # failure lines relayed from each log

ROOT = Path(__file__).resolve().parents[1]
PARAMETER_SETS = {name: ROOT / "tests" / "cases" / "logic" / f"{name}.txt" for name in ("ideal", "tt")}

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
    for name, parameters in PARAMETER_SETS.items():
        if not parameters.is_file():
            raise records.RecordError(f"{parameters}: no such parameter set")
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
