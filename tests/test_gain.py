# ============================================================================
# test_gain.py    mdac_gain measurement on a behavioural MDAC
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasurementError, convert, gain  # noqa: E402

PERIOD = gain.PERIOD
SUPPLY = 1.2
BIAS = 1.0e-6
STEP = 10e-9
GAP = 13e-9
SETTLE = 1e-6
DECIDE = 50e-9
INPUTS = [0.37, -0.29]
STAGES = {"A": (1.83, 0.86, 0.004), "B": (1.87, 0.88, -0.011)}
TRANSFER = 0.002


# ----------------------------------------------------------------------------
# Behavioural bench
# ----------------------------------------------------------------------------
def loop(value, stages, forced):
    """Residues x0..xn and decisions y1..yn of the first amplify cycles."""
    residues, decisions = [value + TRANSFER], []
    for cycle in range(1, gain.AMPLIFY_CYCLES + 1):
        array = "B" if cycle % 2 else "A"
        decision = forced.get(array, 1 if residues[-1] >= 0 else -1)
        gain_value, step, offset = stages[array]
        decisions.append(decision)
        residues.append(gain_value * residues[-1] - step * decision + offset)
    return residues, decisions


def waveforms(inputs_v=INPUTS, stages=STAGES, forced=None, warm=8):
    """Waveforms of the deck, each valid only where the circuit's are.

    A residue settles a microsecond into its amplify phase and holds through
    the next phi1. A decision is taken 50 ns into its phi1 and holds for one
    period. The amplifying array's reference follows its decision from phi2
    through the hold in the next phi1.
    """
    length = gain.AMPLIFY_CYCLES + 2
    start0 = warm * PERIOD
    time = np.arange(0, start0 + (len(inputs_v) * length + 1) * PERIOD, STEP)
    track = np.where(time < start0, SUPPLY, 0.0)
    residue = np.zeros_like(time)
    decision = np.zeros_like(time)
    reference = np.zeros_like(time)
    source = np.full_like(time, inputs_v[0])

    def span(begin, end):
        return (time >= begin) & (time < end)

    for index, value in enumerate(inputs_v):
        cycle0 = start0 + index * length * PERIOD
        if index:
            source[time >= cycle0 - 3.5 * PERIOD] = value
        residues, decisions = loop(value / convert.FULL_SCALE_V, stages, forced or {})
        track[span(cycle0 + GAP, cycle0 + PERIOD / 2)] = SUPPLY
        track[span(cycle0 + (length - 0.5) * PERIOD + GAP, cycle0 + length * PERIOD)] = SUPPLY
        for cycle, level in enumerate(residues):
            begin = cycle0 + cycle * PERIOD + PERIOD / 2
            residue[span(begin + SETTLE, begin + PERIOD)] = level * convert.FULL_SCALE_V
            if cycle:
                residue[span(begin, begin + SETTLE)] = residues[cycle - 1] * convert.FULL_SCALE_V
        for cycle, level in enumerate(decisions, 1):
            begin = cycle0 + cycle * PERIOD
            decision[span(begin + DECIDE, begin + PERIOD + DECIDE)] = SUPPLY if level > 0 else 0.0
            reference[span(begin + PERIOD / 2 + GAP, begin + PERIOD)] = level * SUPPLY
            if cycle > 1:
                reference[span(begin + GAP, begin + PERIOD / 2)] = decisions[cycle - 2] * SUPPLY
    return {
        "time": time, "residue": residue, "decision": decision, "input": source,
        "track": track, "reference": reference,
        "out_cm": np.full_like(time, 5e-3), "sum_cm": np.full_like(time, -3e-3),
        "sum_diff": np.full_like(time, 1e-5),
    }


def write_bench(folder, vectors, current_ua="12.9"):
    columns = []
    for name in gain.COLUMNS:
        columns += [vectors["time"], vectors[name]]
    np.savetxt(os.path.join(folder, "gain.dat"), np.column_stack(columns), fmt="%.9e")
    with open(os.path.join(folder, "supply.txt"), "w") as handle:
        handle.write(current_ua + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_gain_step_and_offset_of_both_arrays():
    results = gain.stage_figures(gain.records(waveforms(), SUPPLY))
    assert results["gain"] == pytest.approx([1.83, 1.87], abs=1e-4)
    assert results["ref_step"] == pytest.approx([0.86, 0.88], abs=1e-4)
    # input-referred: 0.004 FS over 1.83 is +1.09 mV, -0.011 FS over 1.87 is -2.94 mV
    assert results["offset_a_mv"] == pytest.approx(0.004 / 1.83 * 500, abs=0.01)
    assert results["offset_b_mv"] == pytest.approx(-0.011 / 1.87 * 500, abs=0.01)
    assert results["offset_mv"] == pytest.approx(0.011 / 1.87 * 500, abs=0.01)
    assert results["transfer_offset_mv"] == pytest.approx(TRANSFER * 500, abs=0.01)


def test_worst_offset_in_either_order():
    first = {"A": (1.85, 0.875, 0.010), "B": (1.85, 0.875, 0.002)}
    second = {"A": (1.85, 0.875, 0.002), "B": (1.85, 0.875, -0.010)}
    for stages in (first, second):
        results = gain.stage_figures(gain.records(waveforms(stages=stages), SUPPLY))
        assert results["offset_mv"] == pytest.approx(0.010 / 1.85 * 500, abs=0.01)


def test_both_decisions_precede_each_array():
    rows = gain.stage_rows(gain.records(waveforms(), SUPPLY))
    for array in "AB":
        assert set(rows[array][1]) == {-1, 1}
        assert len(rows[array][0]) == gain.AMPLIFY_CYCLES


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_one_sign_before_an_array_fails():
    found = gain.records(waveforms(forced={"A": 1}), SUPPLY)
    with pytest.raises(MeasurementError, match="array A is [+]1"):
        gain.stage_figures(found)


def test_inputs_of_one_sign_fail():
    with pytest.raises(MeasurementError, match="opposite signs"):
        gain.records(waveforms(inputs_v=[0.37, 0.29]), SUPPLY)


def test_residues_read_early_in_the_amplify_phase_fail():
    vectors = waveforms()
    try:
        results = gain.stage_figures(gain.records(vectors, SUPPLY, residue_lead=PERIOD / 2 - 30e-9))
    except MeasurementError:
        return
    assert abs(results["gain"][0] - 1.83) > 0.05


def test_decisions_read_half_a_period_early_fail():
    with pytest.raises(MeasurementError, match="reference"):
        gain.records(waveforms(), SUPPLY, decision_lag=200e-9 - PERIOD / 2)


def test_reference_against_the_decision_fails():
    vectors = waveforms()
    vectors["decision"] = SUPPLY - vectors["decision"]
    with pytest.raises(MeasurementError, match="disagrees"):
        gain.records(vectors, SUPPLY)


def test_inverted_reference_fails():
    vectors = waveforms()
    vectors["decision"] = SUPPLY - vectors["decision"]
    vectors["reference"] = -vectors["reference"]
    with pytest.raises(MeasurementError, match="inverted"):
        gain.stage_figures(gain.records(vectors, SUPPLY))


def test_missing_reference_fails():
    vectors = waveforms()
    begin = 8 * PERIOD + 3 * PERIOD + PERIOD / 2
    vectors["reference"][(vectors["time"] > begin) & (vectors["time"] < begin + PERIOD / 2)] = 0.0
    with pytest.raises(MeasurementError, match="no reference selected in cycle 3"):
        gain.records(vectors, SUPPLY)


def test_extra_amplify_cycle_fails():
    vectors = waveforms()
    begin = 8 * PERIOD + (gain.AMPLIFY_CYCLES + 1.5) * PERIOD
    vectors["reference"][(vectors["time"] > begin) & (vectors["time"] < begin + PERIOD / 2)] = SUPPLY
    with pytest.raises(MeasurementError, match="amplify cycles"):
        gain.records(vectors, SUPPLY)


@pytest.mark.parametrize("name, level", [("out_cm", -0.2), ("sum_cm", 0.05), ("sum_diff", 0.3)])
def test_operating_point_away_from_vcm_fails(name, level):
    vectors = waveforms()
    vectors[name] = np.full_like(vectors["time"], level)
    with pytest.raises(MeasurementError, match=name):
        gain.records(vectors, SUPPLY)


def test_supply_current_window():
    gain.check_current(12.9, BIAS)
    for current in (0.5, 8.5, 17.5, 20.0):
        with pytest.raises(MeasurementError, match="times IBIAS"):
            gain.check_current(current, BIAS)


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------
def run_script(folder, **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY),
                       SIGNOFF_IBIAS=str(BIAS), **extra)
    command = [sys.executable, os.path.join(ROOT, "meas", "gain.py")]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


def test_script_prints_each_array(tmp_path):
    write_bench(str(tmp_path), waveforms())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    gains = [float(value) for name, value in lines if name == "gain"]
    assert gains == pytest.approx([1.83, 1.87], abs=1e-4)
    assert [name for name, _ in lines].count("ref_step") == 2


def test_script_fails_on_missing_or_garbled_input(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr

    write_bench(str(tmp_path), waveforms(), current_ua="8.8 uA")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "expected one number" in result.stderr

    write_bench(str(tmp_path), waveforms())
    with open(tmp_path / "gain.dat", "a") as handle:
        handle.write("1.0 2.0 3.0\n")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "columns" in result.stderr

    write_bench(str(tmp_path), waveforms())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_IBIAS"}
    command = [sys.executable, os.path.join(ROOT, "meas", "gain.py")]
    result = subprocess.run(command, capture_output=True, text=True,
                            env=dict(environment, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(SUPPLY)))
    assert result.returncode != 0 and "SIGNOFF_IBIAS not set" in result.stderr
