#----------------------------------------------------------------------
# test_logic.py  Log reading and a planted bug of the logic bench
#----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import logic_bench
from measure.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "last_decision_dropped.patch"
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)

KNOWN = """\
failure: frame 3 cycle 13: code 1, the model decides 0 on -0.738434 V held from input 3 (-0.852366 V)
edge_frames = 2053
random_frames = 40
frames = 2092
failures = 1
sar_logic_bench.sv:236: $finish called at 419726000 (1ps)
"""

#--- Logs -----------------------------------------------------------------


def write_log(folder, text):
    path = folder / "bench.log"
    path.write_text(text)
    return path


def test_known_log_reads_right(tmp_path):
    found = logic_bench.counts(write_log(tmp_path, KNOWN), ["frames", "failures"])
    assert found == {"frames": 2092, "failures": 1}
    assert logic_bench.first_lines(tmp_path / "bench.log", "failure:")[0].startswith("failure: frame 3 cycle 13")


@pytest.mark.parametrize("text, message", [
    (KNOWN.replace("failures = 1\n", ""), "no value for failures"),
    (KNOWN.replace("failures = 1", "failures = 1x"), "not a count"),
    (KNOWN.replace("failures = 1", "failures = -1"), "not a count"),
    (KNOWN.replace("failures = 1", "failures ="), "not a count"),
    (KNOWN + "failures = 0\n", "printed twice"),
    ("", "no value for frames, failures"),
])
def test_missing_or_garbled_count_fails(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        logic_bench.counts(write_log(tmp_path, text), ["frames", "failures"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="no such log"):
        logic_bench.counts(tmp_path / "absent.log", ["failures"])


def test_failed_run_fails(tmp_path):
    with pytest.raises(RecordError, match="simulation failed"):
        logic_bench.simulate(tmp_path / "absent.vvp", "absent")

#--- Planted bug ----------------------------------------------------------


def run_copy(folder, patch=None):
    for part in ["rtl", "model", "measure", "tests/cases/logic"]:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "measure.logic_bench", "--random", "100"], cwd=folder,
                          env={**os.environ, "SIGNOFF_DIR": str(folder / "run")}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: int(value) for name, value in FIGURE.findall(done.stdout)}


def test_clean_copy_passes(tmp_path):
    found = run_copy(tmp_path)
    assert found["failures"] == 0 and found["unknown_outputs"] == 0
    assert found["frames"] > 0 and found["reset_edges"] > 0


def test_planted_bug_is_caught(tmp_path):
    found = run_copy(tmp_path, FAULT)
    assert found["failures"] > 0
