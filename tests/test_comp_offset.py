# ============================================================================
# test_comp_offset.py    offset search refuses a swapped comparator
# ============================================================================
import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
INVERTER = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
COMPARATOR = os.path.join(ROOT, "build", "cells", "comp.spice")
DUT = re.compile(r"^Xdut\s+inp\s+inn\s", re.M)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")


def subcircuit(path, name):
    text = open(path).read()
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    assert found, f"{path} has no subcircuit {name}"
    return found.group(0)


def run_search(tmp_path, swapped):
    """The comparator offset deck at the typical corner, inputs as drawn or swapped."""
    if not os.path.isfile(COMPARATOR):
        pytest.fail(f"{COMPARATOR} is missing; run make cells first")
    title, body = open(os.path.join(ROOT, "benches", "comp_offset.sp")).read().split("\n", 1)
    assert DUT.search(body), "the deck's comparator instance has moved"
    if swapped:
        body = DUT.sub("Xdut    inn inp ", body)
    header = [f".lib {MODELS}/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2",
              subcircuit(COMPARATOR, "comp"), subcircuit(INVERTER, "sg13g2_inv_1")]
    (tmp_path / "run.sp").write_text("\n".join([title, *header, body]))
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted(glob.glob(os.path.join(KIT, "libs.tech", "ngspice", "osdi", "*.osdi")))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def test_comparator_as_drawn_gives_a_small_offset(tmp_path):
    status, log = run_search(tmp_path, swapped=False)
    found = re.findall(r"^offset_mv = (\S+)", log, re.M)
    assert status == 0 and len(found) == 1, log[-2000:]
    assert abs(float(found[0])) < 20


def test_swapped_inputs_give_no_figure(tmp_path):
    status, log = run_search(tmp_path, swapped=True)
    assert status != 0
    assert "does not decide low at -60 mV and high at +60 mV" in log
    assert not re.search(r"^offset_mv =", log, re.M)
