# ============================================================================
# test_gain.py    stage figures on a behavioural loop with known stages
# ============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))

from meas import convert, gain  # noqa: E402
from test_convert import PERIOD, SUPPLY, waveforms, write_wrdata  # noqa: E402

INPUTS = [0.37]


def test_gain_and_offset_of_both_arrays():
    stages = {"A": (1.83, 0.86, 0.004), "B": (1.87, 0.88, -0.011)}
    records = convert.conversions(waveforms(INPUTS, settle=0, stages=stages), PERIOD, SUPPLY)
    results = gain.stage_figures(records)
    assert results["gain"] == pytest.approx([1.83, 1.87], abs=1e-3)
    assert results["ref_step"] == pytest.approx([0.86, 0.88], abs=1e-3)
    # input-referred: 0.011 FS over 1.87 is 2.94 mV, the larger of the two
    assert results["offset_mv"] == pytest.approx(0.011 / 1.87 * 500, abs=0.02)
    assert results["offset_a_mv"] > 0 > results["offset_b_mv"]


def test_worst_offset_in_either_order():
    first = {"A": (1.85, 0.875, 0.010), "B": (1.85, 0.875, 0.002)}
    second = {"A": (1.85, 0.875, 0.002), "B": (1.85, 0.875, -0.010)}
    for stages in (first, second):
        records = convert.conversions(waveforms(INPUTS, settle=0, stages=stages), PERIOD, SUPPLY)
        assert gain.stage_figures(records)["offset_mv"] == pytest.approx(0.010 / 1.85 * 500, abs=0.02)


def test_script_fails_on_a_missing_record(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(SUPPLY))
    command = [sys.executable, os.path.join(ROOT, "meas", "gain.py")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
    write_wrdata(str(tmp_path / "convert.dat"), waveforms(INPUTS, settle=1))
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "expected one" in result.stderr
    write_wrdata(str(tmp_path / "convert.dat"), waveforms(INPUTS, settle=0))
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("gain = ") == 2
