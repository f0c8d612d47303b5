# ============================================================================
# test_logic_mutants.py    planted logic faults fail the Icarus benches
# ============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.logic_bench import read_figures  # noqa: E402

FAULTS = os.path.join(ROOT, "tests", "faults")
COPIED = ("rtl", "model", "mk", "flow", os.path.join("tests", "rtl"))
CTRL_BENCH = "legato_ctrl_tb.vvp"
LOGIC_BENCH = "legato_logic_tb.vvp"
STIMULUS_SEED = 20251

# design review R19: phi2 qualifiers moving in a gap, and a decision on the wrong edge
R19_MUTANTS = ("phi2_modes_on_ph2_fall.patch", "decision_on_ph1_fall.patch")


def copy_project(destination):
    for folder in COPIED:
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder))
    return destination


def apply_patch(copy, name):
    result = subprocess.run(["patch", "-p1", "-i", os.path.join(FAULTS, name)], cwd=copy,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, f"{name} does not apply:\n{result.stdout}{result.stderr}"


def bench_figures(copy, image):
    """Build one RTL bench in the copy and give its failures and unknown outputs."""
    build = os.path.join(copy, "build")
    result = subprocess.run(["make", "--no-print-directory", "-f", os.path.join("mk", "logic.mk"),
                             f"LOGIC_DIR={build}", os.path.join(build, image)],
                            cwd=copy, capture_output=True, text=True, check=False)
    assert result.returncode == 0, f"{image} did not build:\n{result.stdout}{result.stderr}"
    result = subprocess.run(["vvp", "-n", os.path.join(build, image), f"+seed={STIMULUS_SEED}"],
                            cwd=copy, capture_output=True, text=True, check=False)
    return read_figures(result.stdout, image)


@pytest.mark.parametrize("image", [CTRL_BENCH, LOGIC_BENCH])
def test_clean_copy_passes(tmp_path, image):
    copy = copy_project(str(tmp_path))
    assert bench_figures(copy, image) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("image", [CTRL_BENCH, LOGIC_BENCH])
@pytest.mark.parametrize("mutant", R19_MUTANTS)
def test_r19_mutant_fails(tmp_path, mutant, image):
    copy = copy_project(str(tmp_path))
    apply_patch(copy, mutant)
    assert bench_figures(copy, image)["failures"] > 0


def test_weight_address_fault_fails_the_logic_bench(tmp_path):
    copy = copy_project(str(tmp_path))
    apply_patch(copy, "weight_address.patch")
    assert bench_figures(copy, LOGIC_BENCH)["failures"] > 0


@pytest.mark.parametrize("name", R19_MUTANTS + ("weight_address.patch",))
def test_fault_says_it_is_deliberate(name):
    with open(os.path.join(FAULTS, name)) as stream:
        assert stream.readline().lower().startswith("deliberate test bug")
