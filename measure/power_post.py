#----------------------------------------------------------------------
# power_post.py  Analog and logic power of the power bench
#----------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

from measure import conversion, power, records

FRAME_EDGES = 16
SKIP_EDGES = 18          # reset and the first frame
FRAMES = 4
REFERENCES = {"refp": 1.0, "refn": 0.2}

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "sar_logic.tcl"

POWER_COLUMNS = ["Group", "Internal", "Switching", "Leakage", "Total"]
POWER_TOTAL = re.compile(rf"^Total((?:\s+{records.NUMBER}){{4}})\s+100\.0%\s*$")


#--- Analog -------------------------------------------------------------

def analog_power(folder, vdd):
    """Supply and reference power in watts over whole frames, by source."""
    data = records.columns(Path(folder) / "power.txt", 5, least_rows=1000)
    time, clk, supply, refp, refn = data.T
    edges = conversion.crossings(time, clk, vdd / 2, rising=True)
    if len(edges) < SKIP_EDGES + FRAMES * FRAME_EDGES + 1:
        raise records.RecordError(f"{len(edges)} clock edges, too few for {FRAMES} whole frames")
    start, stop = edges[SKIP_EDGES], edges[SKIP_EDGES + FRAMES * FRAME_EDGES]
    return {
        "vdd": power.mean_power(time, supply, vdd, start, stop),
        "refp": power.mean_power(time, refp, REFERENCES["refp"], start, stop),
        "refn": power.mean_power(time, refn, REFERENCES["refn"], start, stop),
    }


#--- Logic --------------------------------------------------------------

def logic_power(path):
    """Total power in watts from the design table of OpenSTA's report_power."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path}: no power report")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.split() == POWER_COLUMNS for line in lines):
        raise records.RecordError(f"{path}: no power table header")
    if not any(line.split()[-1:] == ["(Watts)"] for line in lines):
        raise records.RecordError(f"{path}: the power table is not in watts")
    totals = [match[1].split() for match in map(POWER_TOTAL.match, lines) if match]
    if len(totals) != 1:
        raise records.RecordError(f"{path}: {len(totals)} total lines, not one")
    internal, switching, leakage, total = (float(word) for word in totals[0])
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise records.RecordError(f"{path}: the total line holds a negative or infinite power")
    # The report prints three digits, so the parts add up to the total
    # within rounding. A larger gap means the columns were misread.
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
        raise records.RecordError(f"{path}: the parts of the total do not add up to {total:g} W")
    return total


def run_flow(folder):
    """Run the logic flow into its own folder and return its power report."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder.parent / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(["tclsh", str(FLOW_SCRIPT), str(folder)], cwd=ROOT,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise records.RecordError(f"the logic flow exited with {done.returncode}, log in {log}")
    return folder / "power.rpt"


#--- Bench --------------------------------------------------------------

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    parts = analog_power(folder, vdd)
    for name, watts in parts.items():
        print(f"{name}_uw = {watts * 1e6:.4g}")
    analog = sum(parts.values())
    print(f"analog_uw = {analog * 1e6:.4g}")

    logic = logic_power(run_flow(folder / "flow"))
    print(f"logic_uw = {logic * 1e6:.4g}")
    print(f"total_uw = {(analog + logic) * 1e6:.4g}")


if __name__ == "__main__":
    records.run(main, "power_post")
