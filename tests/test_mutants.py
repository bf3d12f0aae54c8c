#----------------------------------------------------------------------
# test_mutants.py  Each planted model bug is caught by its own test
#----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "mutants"

# Patch and the test that must fail on it
KILLERS = {
    "ktc_in_celsius": "tests/test_model.py::test_ktc_noise_is_that_of_two_plates",
    "lsb_doubled": "tests/test_model.py::test_lsb_volts_is_the_mean_step_at_the_input",
    "null_curvature_subtracted": "tests/test_model.py::test_static_transfer_adds_its_curvature",
    "null_taken_subtracted": "tests/test_model.py::test_weights_figures_of_a_canned_log",
    "single_steps_halved": "tests/test_model.py::test_weights_figures_of_a_canned_log",
    "swapped_bit_folded": "tests/test_model.py::test_a_swapped_bit_is_not_folded_over",
}


def run_copy(folder, test, patch=None):
    for part in ["measure", "model", "tests"]:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=folder, capture_output=True, text=True)


def test_every_mutant_has_a_killer():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(KILLERS)


@pytest.mark.parametrize("name", sorted(KILLERS))
def test_mutant_is_caught(tmp_path, name):
    clean = run_copy(tmp_path / "clean", KILLERS[name])
    assert clean.returncode == 0, clean.stdout[-2000:]
    planted = run_copy(tmp_path / "planted", KILLERS[name], MUTANTS / f"{name}.patch")
    assert planted.returncode == 1, planted.stdout[-2000:]
    assert " failed" in planted.stdout
