# ============================================================================
# test_settle.py    settling error on stored values with known answers
# ============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasurementError, settle  # noqa: E402


def write(tmp_path, lines):
    path = tmp_path / "stored.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_error_is_a_share_of_the_final_value(tmp_path):
    stored = settle.read_stored(write(tmp_path, [
        "transfer normal 0.4996", "transfer long 0.5000",
        "amplify normal -0.4350", "amplify long -0.4352"]))
    errors = settle.errors_pct(stored)
    assert errors["transfer"] == pytest.approx(0.08)
    assert errors["amplify"] == pytest.approx(0.2 / 435.2 * 100)


@pytest.mark.parametrize("worse", ["transfer", "amplify"])
def test_worst_case_whichever_is_worse(tmp_path, worse):
    large = {"transfer": ["transfer normal 0.49", "transfer long 0.50"],
             "amplify": ["amplify normal -0.49", "amplify long -0.50"]}
    small = {"transfer": ["transfer normal 0.4999", "transfer long 0.50"],
             "amplify": ["amplify normal -0.4999", "amplify long -0.50"]}
    other = "amplify" if worse == "transfer" else "transfer"
    write(tmp_path, large[worse] + small[other])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "settle.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error_pct = 2\n" in result.stdout
    assert f"error_{other}_pct = 0.02\n" in result.stdout


def test_missing_case_and_garbled_lines_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no long value for amplify"):
        settle.read_stored(write(tmp_path, ["transfer normal 0.5", "transfer long 0.5",
                                            "amplify normal 0.4"]))
    with pytest.raises(MeasurementError, match="not a voltage"):
        settle.read_stored(write(tmp_path, ["transfer normal 0.5V"]))
    with pytest.raises(MeasurementError):
        settle.read_stored(str(tmp_path / "absent.txt"))


def test_a_step_that_never_happened_fails(tmp_path):
    stored = settle.read_stored(write(tmp_path, [
        "transfer normal 0.0001", "transfer long 0.0002",
        "amplify normal -0.4350", "amplify long -0.4352"]))
    with pytest.raises(MeasurementError, match="not a full-scale step"):
        settle.errors_pct(stored)
