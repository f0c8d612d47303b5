# ============================================================================
# test_convert.py    adc_convert measurement on signals with known answers
# ============================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasurementError, convert, convert_bench, spice  # noqa: E402

PERIOD = 1 / 260e3
SUPPLY = 1.2
STEP = 10e-9
INPUTS = [-0.48, -0.36, -0.24, -0.12, 0.0, 0.12, 0.24, 0.36, 0.48, 0.5, 0.6, -0.5]
STAGES = {"A": (1.84, 0.86, 0.004), "B": (1.86, 0.89, -0.006)}


# ----------------------------------------------------------------------------
# Synthetic converter
# ----------------------------------------------------------------------------
def convert_ideal(value, stages=STAGES, flip=None):
    """Residues x0..x11 and decisions y1..y12 of a behavioural loop."""
    residues, decisions = [value], []
    for cycle in range(1, 13):
        decision = 1 if residues[-1] >= 0 else -1
        decisions.append(decision)
        if cycle == 12:
            break
        gain, step, offset = stages["B" if cycle % 2 else "A"]
        sign = -1 if flip == cycle else 1
        residues.append(gain * residues[-1] - sign * step * decision + offset)
    return np.array(residues), np.array(decisions)


def waveforms(inputs_v, settle=1, swap_track_edge=False, stages=STAGES):
    """Uniformly sampled residue, decision, input and tracking waveforms."""
    values = [inputs_v[0]] * settle + list(inputs_v)
    start0 = 2 * PERIOD
    total = start0 + (len(values) + 1) * 13 * PERIOD
    time = np.arange(0, total, STEP)
    residue = np.zeros_like(time)
    decision = np.zeros_like(time)
    track = np.zeros_like(time)
    source = np.zeros_like(time)
    for index, value in enumerate(values):
        start = start0 + index * 13 * PERIOD
        residues, decisions = convert_ideal(value / convert.FULL_SCALE_V, stages)
        # tracking from phi2 of cycle 12, open in the gap before phi1 of cycle 0
        tracking = (time > start - PERIOD) & (time <= start)
        gap = (time > start - PERIOD / 2 - 10e-9) & (time <= start - PERIOD / 2 + 10e-9)
        track[tracking & ~gap] = SUPPLY
        source[(time > start - 13 * PERIOD + PERIOD) & (time <= start + PERIOD)] = value
        # x_k slews from x_(k-1) in the phi2 of cycle k, is settled only in
        # its last 300 ns and is held through the phi1 that follows
        previous = 0.0
        for cycle in range(12):
            begin = start + cycle * PERIOD
            settled = begin + PERIOD / 2 - 300e-9
            slewing = (time > begin) & (time <= settled)
            share = (time[slewing] - begin) / (settled - begin)
            residue[slewing] = (previous + (residues[cycle] - previous) * share) * convert.FULL_SCALE_V
            residue[(time > settled) & (time <= begin + PERIOD)] = residues[cycle] * convert.FULL_SCALE_V
            previous = residues[cycle]
        # y_k is decided in the phi1 of cycle k and leaves the register just
        # after PH1 falls, then holds for one period
        for cycle in range(1, 13):
            begin = start + cycle * PERIOD + 2e-9
            decision[(time > begin) & (time <= begin + PERIOD)] = SUPPLY if decisions[cycle - 1] > 0 else 0.0
    # held in reset before the first conversion: the enable follows each phase
    idle = time < start0 - 13 * PERIOD - PERIOD
    track[idle & ((time % (PERIOD / 2)) > 10e-9)] = SUPPLY
    if swap_track_edge:
        track = SUPPLY - track
    return {"time": time, "residue": residue, "decision": decision, "input": source, "track": track}


def write_wrdata(path, vectors):
    columns = []
    for name in convert.COLUMNS:
        columns += [vectors["time"], vectors[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_stage_fit_recovers_both_arrays():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    results, *_ = convert.figures(records, INPUTS)
    assert results["gain_a"] == pytest.approx(1.84, abs=1e-3)
    assert results["gain_b"] == pytest.approx(1.86, abs=1e-3)
    assert results["ref_step_a"] == pytest.approx(0.86, abs=1e-3)
    assert results["ref_step_b"] == pytest.approx(0.89, abs=1e-3)
    assert results["offset_a_mv"] == pytest.approx(2.0, abs=0.05)
    assert results["offset_b_mv"] == pytest.approx(-3.0, abs=0.05)


def test_words_lie_on_a_line_within_quantisation():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    results, _, words, _ = convert.figures(records, INPUTS)
    assert results["word_error_lsb"] < 0.5
    # scale is one word LSB per LSB of input, so a factor of 2 shows here
    assert words[8] - words[0] == pytest.approx(0.96 / convert.LSB_V, rel=0.01)


def test_residue_peak_is_the_largest_in_full_scales():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    results, *_ = convert.figures(records, INPUTS)
    expected = max(np.max(np.abs(convert_ideal(value / 0.5)[0][1:]))
                   for value in INPUTS if abs(value) <= 0.5)
    assert results["residue_peak"] == pytest.approx(expected, abs=1e-6)
    assert 0.5 < results["residue_peak"] <= 1.0


def test_residue_peak_picks_the_worst_in_either_order():
    small = {"residues": np.array([0.0, 0.2, -0.3]), "decisions": np.ones(12)}
    large = {"residues": np.array([0.0, -0.9, 0.1]), "decisions": np.ones(12)}
    assert convert.residue_peak([small, large], set()) == pytest.approx(0.9)
    assert convert.residue_peak([large, small], set()) == pytest.approx(0.9)
    assert convert.residue_peak([large, small], {0}) == pytest.approx(0.3)


def test_over_range_conversion_is_left_out_but_memory_counts():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    records[1 + 11]["decisions"][4] *= -1
    results, *_ = convert.figures(records, INPUTS)
    assert results["word_error_lsb"] > 10


def test_flipped_reference_sign_gives_no_figure():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    for record in records:
        record["decisions"] = -record["decisions"]
    with pytest.raises(convert.MeasurementError, match="inverted"):
        convert.figures(records, INPUTS)


def test_inverted_converter_gives_no_figure():
    # P and N crossed at the input: every word follows minus the input
    vectors = waveforms(INPUTS)
    vectors["input"] = -vectors["input"]
    records = convert.conversions(vectors, PERIOD, SUPPLY)
    with pytest.raises(convert.MeasurementError, match="slope"):
        convert.figures(records, [-value for value in INPUTS])


def test_slope_is_one_for_a_true_converter():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    results, *_ = convert.figures(records, INPUTS)
    assert results["slope"] == pytest.approx(1.0, abs=2e-3)


def test_swapped_tracking_edge_is_not_a_pass():
    vectors = waveforms(INPUTS, swap_track_edge=True)
    try:
        records = convert.conversions(vectors, PERIOD, SUPPLY)
        results, *_ = convert.figures(records, INPUTS)
    except convert.MeasurementError:
        return
    assert results["word_error_lsb"] > 10


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def word_error_or_refusal(**instants):
    """The word error of the synthetic converter read at other instants, or None if refused."""
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY, **instants)
    try:
        results, *_ = convert.figures(records, INPUTS)
    except MeasurementError:
        return None
    return results["word_error_lsb"]


def test_residues_read_early_in_the_amplify_phase_are_not_a_pass():
    assert word_error_or_refusal() < 0.5
    error = word_error_or_refusal(residue_lead=PERIOD / 2 - 30e-9)
    assert error is None or error > 1.0


def test_decisions_read_half_a_period_early_are_not_a_pass():
    error = word_error_or_refusal(decision_lag=200e-9 - PERIOD / 2)
    assert error is None or error > 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(convert.MeasurementError, match="no such file"):
        convert.read_wrdata(str(tmp_path / "convert.dat"))


def test_garbled_file_fails():
    with pytest.raises(convert.MeasurementError, match="columns"):
        convert.read_wrdata(os.path.join(ROOT, "tests", "cases", "convert_garbled.dat"))


def test_too_few_conversions_fail():
    records = convert.conversions(waveforms(INPUTS[:3]), PERIOD, SUPPLY)
    with pytest.raises(convert.MeasurementError, match="conversions"):
        convert.figures(records, INPUTS)


def test_parts_combine_in_input_order():
    parts = (tuple(INPUTS[:6]), tuple(INPUTS[6:]))
    found = [convert.conversions(waveforms(list(part), settle=0), PERIOD, SUPPLY) for part in parts]
    records, nominal = convert_bench.combine(found, parts)
    assert nominal == INPUTS
    results, *_ = convert.figures(records, nominal, settle=0)
    assert results["word_error_lsb"] < 0.5
    assert results["gain_a"] == pytest.approx(1.84, abs=1e-3)


def test_a_short_part_fails():
    parts = ((0.1, 0.2), (0.3, 0.4))
    found = [convert.conversions(waveforms([0.1, 0.2], settle=0), PERIOD, SUPPLY),
             convert.conversions(waveforms([0.3], settle=0), PERIOD, SUPPLY)]
    with pytest.raises(convert.MeasurementError, match="expected 2"):
        convert_bench.combine(found, parts)


def test_includes_are_written_in_place(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text("R1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/benches/inner.spice\n.end\n")
    text = spice.inline(str(deck), str(tmp_path))
    assert "R1 a b 1k" in text and f"{tmp_path}/x.vvp" in text and "$ROOT" not in text
    with pytest.raises(convert.MeasurementError):
        spice.inline(str(tmp_path / "absent.sp"), str(tmp_path))


def test_input_schedule_out_of_step_fails():
    records = convert.conversions(waveforms(INPUTS), PERIOD, SUPPLY)
    shifted = [INPUTS[0]] + INPUTS[:-1]
    with pytest.raises(convert.MeasurementError, match="out of step"):
        convert.figures(records, shifted)


# ----------------------------------------------------------------------------
# Parts and power-up
# ----------------------------------------------------------------------------
def test_input_sources_hold_each_value_until_its_move():
    lines = convert_bench.input_sources((-0.5, 0.002, 0.6))
    positive, negative = lines
    assert positive.startswith("Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + (-0.5)/2}")
    assert negative.startswith("Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - (-0.5)/2}")
    # value k moves in 30 us before sample k, from value k-1
    assert "{tsample0 + 2*tconv - 3e-05} {vdd/2 + (0.002)/2}" in positive
    assert "{tsample0 + 2*tconv - 3e-05 + 1u} {vdd/2 + (0.6)/2}" in positive
    assert positive.count("tconv") == 4


def power_up_record(off_from=None, tau=4e-6, length=300e-6, supply=1.2, ramp=4e-6):
    time = np.arange(0, length, 10e-9)
    rail = np.clip(time / ramp, 0, 1) * supply
    error = 0.2 * np.exp(-np.maximum(time - 0.9 * ramp, 0) / tau)
    if off_from is not None:
        error = np.where(time > off_from, 0.05, error)
    return {"time": time, "supply": rail, "common": rail / 2 + error, "vcm": rail / 2}


def test_power_up_is_read_up_to_the_over_range_conversion():
    values = (0.5, 0.6, -0.5)
    records = [{"start": 20e-6 + index * 50e-6} for index in range(3)]
    vectors = power_up_record(off_from=75e-6)
    settle = convert_bench.power_up(vectors, values, records)
    expected = 4e-6 * np.log(0.2 / 0.01) * 1e6
    assert expected <= settle <= expected + 2.0
    # the same record judged to its end never settles
    with pytest.raises(convert.MeasurementError, match="still"):
        convert_bench.power_up(vectors, (0.5, 0.4, -0.5), records)


def test_power_up_twice_as_slow_shows():
    records = [{"start": 20e-6 + index * 50e-6} for index in range(3)]
    fast = convert_bench.power_up(power_up_record(tau=3e-6), (0.1, 0.2, 0.3), records)
    slow = convert_bench.power_up(power_up_record(tau=6e-6), (0.1, 0.2, 0.3), records)
    assert slow == pytest.approx(2 * fast, rel=0.2)


def test_a_part_that_starts_over_range_gives_no_power_up():
    records = [{"start": 20e-6 + index * 50e-6} for index in range(2)]
    with pytest.raises(convert.MeasurementError, match="starts with an over-range"):
        convert_bench.power_up(power_up_record(), (0.6, -0.5), records)


def test_every_corner_judges_the_over_range_pair():
    for parts in convert_bench.PARTS.values():
        values = [value for part in parts for value in part]
        assert values[values.index(0.6) + 1] == -0.5
        assert -0.5 in values[:values.index(0.6)] and 0.5 in values and 0.002 in values
        assert any(0 not in convert_bench.over_range(part) for part in parts)


@pytest.mark.parametrize("line", [
    "/build/logic/legato_ctrl.vvp: Unable to open input file.",
    "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator output counts: 36/0.",
    "doAnalyses: TRAN:  Timestep too small; time = 2.4e-05",
])
def test_a_run_without_its_logic_or_with_a_stop_is_failed(line):
    assert spice.FAILED.search(f"Circuit: adc_convert\n{line}\nNo. of Data Rows : 1\n")
    assert not spice.FAILED.search("Circuit: adc_convert\nNo. of Data Rows : 1\n")
