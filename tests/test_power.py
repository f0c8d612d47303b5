# ============================================================================
# test_power.py    supply charge and power on known currents
# ============================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasurementError, power, power_bench  # noqa: E402

PERIOD = 1 / 260e3
SUPPLY = 1.2
DELAY = 1e-6
START = DELAY + 3.5 * PERIOD
PULSE = 2e-9


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------
def grid(length=DELAY + 20 * PERIOD):
    """A coarse grid crowded near every clock edge, as ngspice keeps it."""
    coarse = np.arange(0, length, 20e-9)
    edges = DELAY + np.arange(0, length / (PERIOD / 2)) * PERIOD / 2
    fine = (edges[:, None] + np.linspace(-1e-9, 5e-9, 61)[None, :]).ravel()
    time = np.unique(np.concatenate([coarse, fine[(fine > 0) & (fine < length)]]))
    return time


def pulses(time, charges, at):
    """Triangular current pulses of PULSE seconds centred on each instant."""
    current = np.zeros_like(time)
    for charge, instant in zip(charges, at):
        shape = np.clip(1 - np.abs(time - instant) / (PULSE / 2), 0, None)
        current += charge / (PULSE / 2) * shape
    return current


def tracking(time, start=START):
    """Enable that pulses in every phi1 before start, then stays low for a conversion."""
    phase = ((time - DELAY) % PERIOD) < PERIOD / 2
    before = (time >= DELAY) & (time < start) & phase
    after = (time >= start + 12.5 * PERIOD) & phase
    return np.where(before | after, SUPPLY, 0.0)


def write_record(path, time, columns):
    rows = [value for name in columns for value in (time, columns[name])]
    np.savetxt(path, np.column_stack(rows))


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------
def test_constant_current_gives_current_times_window():
    time = grid()
    start, stop = power.window(START, PERIOD, time)
    assert stop - start == pytest.approx(50e-6, rel=1e-9)
    measured = power.charge(time, np.full_like(time, 2e-6), start, stop)
    assert measured == pytest.approx(100e-12, rel=1e-9)


def test_pulse_train_counts_each_period_once():
    # every period's pulse carries its own charge, so a window one period
    # early or late gives another sum
    time = grid()
    count = 19
    charges = 1e-12 * (1 + np.arange(count))
    instants = DELAY + np.arange(count) * PERIOD + PERIOD / 2 + 2e-9
    current = pulses(time, charges, instants)
    start, stop = power.window(START - 1e-9, PERIOD, time)
    expected = charges[(instants >= start) & (instants < stop)].sum()
    assert expected == pytest.approx(1e-12 * sum(range(4, 17)))
    assert power.charge(time, current, start, stop) == pytest.approx(expected, rel=1e-6)
    late = power.charge(time, current, start + PERIOD, stop + PERIOD)
    assert late == pytest.approx(expected + 13e-12, rel=1e-6)


def test_interpolated_ends_of_a_ramp():
    time = np.linspace(0, 10e-6, 11)
    current = time * 1e-6 / 10e-6
    assert power.charge(time, current, 2.5e-6, 7.5e-6) == pytest.approx(2.5e-12, rel=1e-9)


def test_window_past_the_record_fails():
    time = grid(DELAY + 16 * PERIOD)
    with pytest.raises(MeasurementError, match="runs past the record"):
        power.window(START, PERIOD, time)
    with pytest.raises(MeasurementError, match="runs past the record"):
        power.window(-1e-9, PERIOD, time)
    with pytest.raises(MeasurementError, match="runs past"):
        power.charge(time, np.ones_like(time), START, time[-1] + 1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "single"])
def test_garbled_record_fails(garble):
    time = np.linspace(0, 1e-6, 101)
    current = np.ones_like(time)
    if garble == "nan":
        current[50] = np.nan
    elif garble == "short":
        current = current[:-1]
    elif garble == "backwards":
        time[50] = time[49]
    else:
        time, current = time[:1], current[:1]
    with pytest.raises(MeasurementError):
        power.charge(time, current, 0.2e-6, 0.8e-6)


# ----------------------------------------------------------------------------
# Window edges
# ----------------------------------------------------------------------------
def test_first_tracking_end_skips_the_reset_phases():
    time = grid()
    found = power.first_tracking_end(time, tracking(time), SUPPLY / 2, PERIOD)
    assert found == pytest.approx(START, abs=2e-9)


def test_inverted_tracking_enable_fails():
    time = grid()
    with pytest.raises(MeasurementError, match="never ends"):
        power.first_tracking_end(time, SUPPLY - tracking(time), SUPPLY / 2, PERIOD)


def test_tracking_that_never_ends_fails():
    time = grid()
    phase = ((time - DELAY) % PERIOD) < PERIOD / 2
    with pytest.raises(MeasurementError, match="never ends"):
        power.first_tracking_end(time, np.where(phase, SUPPLY, 0.0), SUPPLY / 2, PERIOD)


def test_phase_end_before_takes_the_last_fall():
    time = grid()
    phase = np.where(((time - DELAY) % PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    found = power.phase_end_before(time, phase, SUPPLY / 2, START + 10e-9)
    assert found == pytest.approx(START, abs=2e-9)
    with pytest.raises(MeasurementError, match="never falls"):
        power.phase_end_before(time, phase, SUPPLY / 2, DELAY)


# ----------------------------------------------------------------------------
# Power parts
# ----------------------------------------------------------------------------
CHARGES = {"vdd": 600e-12, "refp": 8e-12, "refn": 6e-12, "vcm": 1e-12, "ibias": 50e-12}


def test_analog_parts_known_answer():
    parts = power.analog_parts(CHARGES, SUPPLY)
    assert parts["vdd_uw"] == pytest.approx(550e-12 * SUPPLY * 20e3 * 1e6)
    assert parts["ref_uw"] == pytest.approx(14e-12 * SUPPLY * 20e3 * 1e6)
    assert parts["vcm_uw"] == pytest.approx(1e-12 * SUPPLY * 20e3 * 1e6)
    assert parts["ibias_uw"] == pytest.approx(1.2)
    assert sum(parts.values()) == pytest.approx(615e-12 * SUPPLY * 20e3 * 1e6)


@pytest.mark.parametrize("name", ["vdd", "ibias"])
def test_supply_charge_of_the_wrong_sign_fails(name):
    with pytest.raises(MeasurementError, match="draws no current"):
        power.analog_parts({**CHARGES, name: -CHARGES[name]}, SUPPLY)


def test_negative_moved_charge_fails():
    with pytest.raises(MeasurementError, match="negative"):
        power.analog_parts({**CHARGES, "refn": -6e-12}, SUPPLY)


def test_missing_or_excess_charge_fails():
    with pytest.raises(MeasurementError, match="no charge for vcm"):
        power.analog_parts({key: value for key, value in CHARGES.items() if key != "vcm"}, SUPPLY)
    with pytest.raises(MeasurementError, match="more charge"):
        power.analog_parts({**CHARGES, "ibias": 700e-12}, SUPPLY)


def test_moved_charge_counts_both_directions():
    # a charge sourced and returned in each period nets to zero but moves twice
    time = grid()
    instants = DELAY + np.arange(19) * PERIOD + 2e-9
    current = pulses(time, np.full(19, 1e-12), instants) - pulses(time, np.full(19, 1e-12), instants + PERIOD / 2)
    start, stop = power.window(START - 1e-9, PERIOD, time)
    assert power.charge(time, current, start, stop) == pytest.approx(0, abs=1e-18)
    assert power.moved_charge(time, current, start, stop) == pytest.approx(26e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# Bench records
# ----------------------------------------------------------------------------
def analog_record(common_offset=0.0, decision_edges=True):
    time = grid()
    phase = ((time - DELAY) % PERIOD) < PERIOD / 2
    decision = np.where(phase, SUPPLY, 0.0) if decision_edges else np.zeros_like(time)
    return time, {
        "isup": np.full_like(time, 11e-6),
        "irefp": pulses(time, np.full(20, 0.5e-12), DELAY + np.arange(20) * PERIOD + 2e-9),
        "irefn": -pulses(time, np.full(20, 0.5e-12), DELAY + np.arange(20) * PERIOD + 2e-9),
        "icm": pulses(time, np.full(20, 0.25e-12), DELAY + np.arange(20) * PERIOD + 2e-9)
        - pulses(time, np.full(20, 0.25e-12), DELAY + np.arange(20) * PERIOD + PERIOD / 2 + 2e-9),
        "iibias": np.full_like(time, 1e-6),
        "track": tracking(time),
        "common": np.full_like(time, SUPPLY / 2 + common_offset),
        "vcm": np.full_like(time, SUPPLY / 2),
        "decision": decision,
    }


def test_analog_record_known_answer(tmp_path):
    time, columns = analog_record()
    write_record(tmp_path / "power_analog.dat", time, columns)
    parts, seen = power_bench.analog_figures(str(tmp_path / "power_analog.dat"), SUPPLY, 1e-6)
    assert seen["start"] == pytest.approx(START, abs=2e-9)
    assert parts["vdd_uw"] == pytest.approx(10 * SUPPLY, rel=1e-6)
    assert parts["ibias_uw"] == pytest.approx(SUPPLY, rel=1e-6)
    assert parts["ref_uw"] == pytest.approx(2 * 13 * 0.5e-12 * SUPPLY * 20e3 * 1e6, rel=1e-6)
    assert parts["vcm_uw"] == pytest.approx(2 * 13 * 0.25e-12 * SUPPLY * 20e3 * 1e6, rel=1e-6)


@pytest.mark.parametrize("dead", ["common", "decision", "bias"])
def test_dead_analog_run_gives_no_figure(tmp_path, dead):
    time, columns = analog_record(common_offset=0.1 if dead == "common" else 0.0,
                                  decision_edges=dead != "decision")
    if dead == "bias":
        columns["iibias"] = columns["iibias"] * 0.3
    write_record(tmp_path / "power_analog.dat", time, columns)
    with pytest.raises(MeasurementError):
        power_bench.analog_figures(str(tmp_path / "power_analog.dat"), SUPPLY, 1e-6)


def logic_record(word):
    time = grid()
    ph1 = np.where(((time - DELAY) % PERIOD) < PERIOD / 2 - 10e-9, SUPPLY, 0.0)
    tracked = START + PERIOD / 2 + 10e-9
    atrk = np.where((time < tracked) | (time >= tracked + 12 * PERIOD), SUPPLY, 0.0)
    shown = time >= START + 12 * PERIOD
    columns = {"isup": np.full_like(time, 0.5e-6), "ph1": ph1, "atrk_p1": atrk,
               "dvalid": np.where(shown, SUPPLY, 0.0)}
    for bit, level in zip(power_bench.WORD_BITS, word):
        columns[bit] = np.where(shown, SUPPLY * level, 0.0)
    return time, columns


def test_logic_record_known_answer(tmp_path):
    decisions = power_bench.ideal_decisions(0.17)
    time, columns = logic_record(decisions)
    write_record(tmp_path / "power_logic.dat", time, columns)
    logic_uw, seen = power_bench.logic_figures(str(tmp_path / "power_logic.dat"), SUPPLY, decisions)
    assert seen["start"] == pytest.approx(START - 10e-9, abs=2e-9)
    assert logic_uw == pytest.approx(0.5 * SUPPLY, rel=1e-6)


def test_logic_with_another_word_gives_no_figure(tmp_path):
    decisions = power_bench.ideal_decisions(0.17)
    time, columns = logic_record([1 - bit for bit in decisions])
    write_record(tmp_path / "power_logic.dat", time, columns)
    with pytest.raises(MeasurementError, match="not the decisions"):
        power_bench.logic_figures(str(tmp_path / "power_logic.dat"), SUPPLY, decisions)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        power_bench.logic_figures(str(tmp_path / "power_logic.dat"), SUPPLY, [0] * 12)
    (tmp_path / "power_analog.dat").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError, match="columns"):
        power_bench.analog_figures(str(tmp_path / "power_analog.dat"), SUPPLY, 1e-6)


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------
def test_ideal_decisions_of_the_bench_input():
    assert "".join(map(str, power_bench.ideal_decisions(0.17))) == "101011011010"
    assert "".join(map(str, power_bench.ideal_decisions(-0.17))) == "010100100101"


def test_missing_kit_cell_is_named():
    logic = "X0 a b VDD VSS sg13g2_inv_1\nX1 c d e VDD VSS sg13g2_nand2_1\n"
    cells = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    assert power_bench.missing_cells(logic, cells) == ["sg13g2_nand2_1"]
