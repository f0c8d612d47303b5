# ============================================================================
# test_model_sndr.py    model bench, block parameters and agreement
# ============================================================================
import math
import os
import shutil
import subprocess
import sys
import zlib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))

import synthetic_adc  # noqa: E402
from calib import CalibrationError, engine  # noqa: E402
from meas import MeasurementError, convert, sndr  # noqa: E402
from model import agreement, blocks, model_sndr, run_model  # noqa: E402
from model.run_model import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.5

GAIN = 1.85
REFERENCE = 1.03
IDEAL = synthetic_adc.MODEL_IDEAL
IDEAL_WEIGHTS = np.array([1 / GAIN ** k for k in range(12)])

MODEL_SEED = 4242
SNDR_TOLERANCE_DB = 1.0

# stage figures as meas.gain gives them, arrays A and B unequal
STAGE = {"gain": [1.84, 1.86], "ref_step": [0.86, 0.88], "offset_a_mv": 1.0, "offset_b_mv": -2.0}
TRANSFER = {"gain": 0.999, "offset": 0.002}
TOTALS = {"track": 100e-6, "transfer": 150e-6, "amplify": 200e-6}

COMPARATOR = """\
.subckt comp INP INN CLK Q QB RDY VDD VSS
XM9 dn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM3 outn outp dn VSS sg13_lv_nmos w=3u l=1u
XM1 dn INP tail VSS sg13_lv_nmos w=8u
+ l=1.5u
XM2 dp INN tail VSS sg13_lv_nmos w=8u l=1.5u
XM11 tail CLK VSS VSS sg13_lv_nmos w=4u l=0.13u
XM12 setq outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
"""


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return run_model.compile_bench(str(tmp_path_factory.mktemp("model_image")))


def ramp(time, start, stop, low, high):
    """Level low before start, high after stop, a straight line between."""
    return np.interp(time, [start, stop], [low, high])


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------
def test_parameters_in_full_scale_units():
    parameters = blocks.loop_parameters(STAGE, TRANSFER, 5e-3, 250e-6, TOTALS)
    assert run_model.checked_parameters(parameters) == parameters
    assert parameters["gain_a"] == 1.84 and parameters["gain_b"] == 1.86
    assert parameters["ref_step_a"] == 0.86 and parameters["ref_step_b"] == 0.88
    # e = G times the input-referred offset, in full scales
    assert parameters["offset_a"] == pytest.approx(1e-3 / FULL_SCALE * 1.84)
    assert parameters["offset_b"] == pytest.approx(-2e-3 / FULL_SCALE * 1.86)
    assert parameters["transfer_gain"] == 0.999 and parameters["transfer_offset"] == 0.002
    assert parameters["transfer_noise"] == pytest.approx(math.hypot(100e-6, 150e-6) / FULL_SCALE)
    assert parameters["stage_noise"] == pytest.approx(200e-6 / FULL_SCALE)
    assert parameters["sample_noise"] == 0.0
    # a comparator that needs +5 mV to decide +1 is offset by -5 mV
    assert parameters["comp_offset"] == pytest.approx(-0.01)
    assert parameters["comp_noise"] == pytest.approx(5e-4)


def test_arrays_keep_their_names_in_both_orders():
    swapped = {"gain": [1.86, 1.84], "ref_step": [0.88, 0.86], "offset_a_mv": -2.0, "offset_b_mv": 1.0}
    parameters = blocks.loop_parameters(swapped, TRANSFER, 0.0, 0.0, TOTALS)
    assert parameters["gain_a"] == 1.86 and parameters["ref_step_a"] == 0.88
    assert parameters["offset_a"] == pytest.approx(-2e-3 / FULL_SCALE * 1.86)
    assert parameters["offset_b"] == pytest.approx(1e-3 / FULL_SCALE * 1.84)


def test_transfer_line_through_both_conversions():
    records = [{"input": value, "residues": np.array([0.998 * value + 0.003, 0.0])} for value in (0.74, -0.58)]
    assert blocks.transfer_line(records) == pytest.approx({"gain": 0.998, "offset": 0.003})
    assert blocks.transfer_line(records[::-1]) == pytest.approx({"gain": 0.998, "offset": 0.003})


def test_transfer_line_refuses_alike_inputs():
    records = [{"input": 0.5, "residues": np.array([0.5])}, {"input": 0.52, "residues": np.array([0.52])}]
    with pytest.raises(MeasurementError, match="0.1 FS apart"):
        blocks.transfer_line(records)


# ----------------------------------------------------------------------------
# Comparator search
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("printed, volts", [("1.25", 1.25e-3), ("-2.5", -2.5e-3)])
def test_threshold_from_the_search(printed, volts):
    log = f"q_low = 0\nq_high = 1\nthreshold_mv = {printed}\n"
    assert blocks.comparator_threshold(log) == pytest.approx(volts)


def test_swapped_comparator_gives_no_threshold():
    log = open(os.path.join(CASES, "model_comparator_swapped.log")).read()
    with pytest.raises(MeasurementError, match="inputs are swapped"):
        blocks.comparator_threshold(log)


@pytest.mark.parametrize("end", ["0", "1"])
def test_stuck_comparator_gives_no_threshold(end):
    with pytest.raises(MeasurementError, match="stuck"):
        blocks.comparator_threshold(f"q_low = {end}\nq_high = {end}\nthreshold_mv = 0.1\n")


@pytest.mark.parametrize("log, message", [
    ("q_low = 0\nq_high = 1\n", "expected one line threshold_mv"),
    ("q_low = 0\nq_high = 1\nthreshold_mv = \n", "is not a number"),
    ("q_low = 0\nq_high = 1\nthreshold_mv = 1.2e-0x5\n", "is not a number"),
    ("q_low = 0\nq_high = 1\nthreshold_mv = 1\nthreshold_mv = 2\n", "found 2"),
    ("q_high = 1\nthreshold_mv = 1\n", "expected one line q_low"),
    ("q_low = 0\nq_high = 2\nthreshold_mv = 1\n", "not 0 or 1"),
])
def test_garbled_search_log_is_refused(log, message):
    with pytest.raises(MeasurementError, match=message):
        blocks.comparator_threshold(log)


def test_search_runs_between_its_ends():
    control = "\n".join(blocks.search_control(60e-3, 10))
    assert "let low = -0.06" in control and "let high = 0.06" in control
    assert "while step < 10" in control
    # the bisection keeps the half whose ends decide opposite ways
    assert control.index("if decision") < control.index("let high = vin") < control.index("let low = vin")


def test_comparator_deck_needs_a_control_block(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "comp_offset.sp").write_text("comparator\nXdut inp inn clk q qb rdy vdd 0 comp\n.end\n")
    with pytest.raises(MeasurementError, match="no .control block"):
        blocks.comparator_deck(str(tmp_path), "h.spice", "n.spice")


# ----------------------------------------------------------------------------
# Integration time and comparator noise
# ----------------------------------------------------------------------------
def edge_vectors(clock_rises=True, drains_fall=True):
    time = np.linspace(0, 10e-9, 1001)
    clock = ramp(time, 1e-9, 3e-9, 0.0, 1.2) if clock_rises else ramp(time, 1e-9, 3e-9, 1.2, 0.0)
    drains = ramp(time, 2.5e-9, 3.5e-9, 1.2, 0.0) if drains_fall else ramp(time, 2.5e-9, 3.5e-9, 0.0, 1.2)
    return {"time": time, "clock": clock, "drains": drains}


def test_integration_time_from_the_clock_edge():
    # clock through 0.6 V at 2 ns, drains through 0.6 V at 3 ns
    assert blocks.integration_time(edge_vectors(), 1.2) == pytest.approx(1e-9, rel=1e-6)


@pytest.mark.parametrize("clock_rises, drains_fall, message", [
    (False, True, "one rise of the comparator clock, found 0"),
    (True, False, "never fall"),
])
def test_wrong_edges_give_no_integration_time(clock_rises, drains_fall, message):
    with pytest.raises(MeasurementError, match=message):
        blocks.integration_time(edge_vectors(clock_rises, drains_fall), 1.2)


def test_garbled_integration_file_is_refused():
    with pytest.raises(MeasurementError, match=":3:"):
        convert.read_wrdata(os.path.join(CASES, "model_integration_garbled.dat"), blocks.INTEGRATION_COLUMNS)


def test_white_noise_over_the_integration_bandwidth():
    frequency = np.logspace(6, 11, 51)
    flat = np.full_like(frequency, 5e-9)
    # 1/(2T) = 1 GHz, so sqrt(25e-18 V^2/Hz * 1e9 Hz)
    assert blocks.integrated_noise(frequency, flat, 0.5e-9) == pytest.approx(5e-9 * math.sqrt(1e9), rel=1e-9)
    assert blocks.integrated_noise(frequency, flat, 1e-9) == pytest.approx(5e-9 * math.sqrt(0.5e9), rel=1e-9)
    # the density is read at 1/(2T), not at an end of the sweep
    sloped = 1e-8 * np.sqrt(1e6 / frequency)
    assert blocks.integrated_noise(frequency, sloped, 0.5e-9) == pytest.approx(1e-5, rel=1e-6)


def test_bandwidth_outside_the_sweep_is_refused():
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(MeasurementError, match="outside the noise sweep"):
        blocks.integrated_noise(frequency, np.full_like(frequency, 5e-9), 0.1e-9)


def test_negative_density_is_refused(tmp_path):
    path = tmp_path / "pair_noise.dat"
    path.write_text(" 1e6 5e-9\n 1e7 -5e-9\n")
    with pytest.raises(MeasurementError, match="not positive"):
        blocks.read_density(str(path))
    with pytest.raises(MeasurementError, match="no such file"):
        blocks.read_density(str(tmp_path / "missing.dat"))


def test_input_pair_taken_from_the_comparator():
    lines, drains = blocks.input_pair(COMPARATOR)
    assert drains == ("dn", "dp")
    assert [line.split()[0] for line in lines] == ["XM1", "XM2", "XM11"]
    assert "l=1.5u" in lines[0]


@pytest.mark.parametrize("text, message", [
    (COMPARATOR.replace(".subckt comp ", ".subckt comparator "), "no subcircuit comp"),
    (COMPARATOR.replace("XM2 dp INN", "XM2 dp INP"), "gate on INP, found 2"),
    (COMPARATOR.replace("XM2 dp INN tail", "XM2 dp INN tail2"), "not one common tail"),
    (COMPARATOR.replace("XM11 tail CLK", "XM11 tail VDD"), "clocked device on the tail"),
])
def test_comparator_without_a_clear_pair_is_refused(text, message):
    with pytest.raises(MeasurementError, match=message):
        blocks.input_pair(text)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_pair_deck_senses_the_noise_of_a_known_pair(tmp_path):
    # A stand-in pair of ideal transconductors behind 10 kohm gate resistors:
    # both resistors reach the differential input, so S = 2 * 4kTR.
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        ".temp 27", ".param vdd=1.2",
        ".subckt stand_in d g s b w=1u l=1u",
        "Rg g gi 10k",
        "Gm d s gi s 1m",
        ".ends stand_in", ""]))
    netlist = COMPARATOR.replace("sg13_lv_nmos", "stand_in").replace("sg13_lv_pmos", "stand_in")
    places, cpu = blocks.run_lanes([[("pair", blocks.pair_deck(str(header), netlist))]], str(tmp_path))
    frequency, density = blocks.read_density(os.path.join(places["pair"], blocks.PAIR_FILE))
    expected = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * 10e3)
    assert density == pytest.approx(np.full_like(density, expected), rel=0.01)
    assert cpu["pair"] < 10


def test_header_copied_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.temp -40\n.param vdd=1.08\n")
    copy = blocks.header_at(str(header), 85, str(tmp_path / "hot.spice"))
    assert open(copy).read() == ".lib models.lib mos_tt\n.temp 85\n.param vdd=1.08\n"
    assert header.read_text().count(".temp -40") == 1
    header.write_text(".param vdd=1.08\n")
    with pytest.raises(MeasurementError, match="one .temp line, found 0"):
        blocks.header_at(str(header), 85, str(tmp_path / "hot.spice"))


def test_noise_totals_refuse_a_railed_ota(tmp_path):
    good = "op_outp = 0.601\nop_outn = 0.601\nop_sump = 0.6\nop_sumn = 0.6\nop_vcm = 0.6\nonoise_total = 1.5e-4\n"
    places = {}
    for name in ("track", "transfer", "amplify"):
        place = tmp_path / name
        place.mkdir()
        (place / "run.log").write_text(good)
        places[f"noise_{name}"] = str(place)
    assert blocks.noise_totals(places) == pytest.approx({"track": 1.5e-4, "transfer": 1.5e-4, "amplify": 1.5e-4})
    (tmp_path / "amplify" / "run.log").write_text(good.replace("op_outp = 0.601", "op_outp = 0.0"))
    with pytest.raises(MeasurementError, match="outp sits -600.0 mV from VCM"):
        blocks.noise_totals(places)


# ----------------------------------------------------------------------------
# Tones, seeds and the lowest figure
# ----------------------------------------------------------------------------
def test_bench_tones_are_placed():
    for ratio, tones in model_sndr.TONES.items():
        edge = ratio / 2
        assert 0.9 * edge <= tones["edge"][0] < edge
        assert tones["low"][0] < edge / 3
        for frequency, _ in tones.values():
            assert model_sndr.tone_is_placed(frequency, ratio)


@pytest.mark.parametrize("frequency, ratio", [
    (965 / 4096, 0.5),    # on a bin
    (0.2, 0.5),           # neither near the edge nor low
    (0.10606, 0.9),       # 7 cycles in 66 samples
    (0.05019, 0.15),      # not below a third of a narrow band
])
def test_misplaced_tones_are_refused(frequency, ratio):
    assert not model_sndr.tone_is_placed(frequency, ratio)


@pytest.mark.parametrize("figures", [
    {"sndr_edge_db": 61.2, "sndr_low_db": 64.0},
    {"sndr_low_db": 64.0, "sndr_edge_db": 61.2},
])
def test_lowest_sndr_in_both_orders(figures):
    assert model_sndr.lowest(figures) == (61.2, "sndr_edge_db")


def test_seeds_offset_from_the_corner():
    assert model_sndr.seed_base("") == 0
    assert model_sndr.seed_base("17") == 17
    with pytest.raises(model_sndr.BenchError, match="not an integer"):
        model_sndr.seed_base("seventeen")
    name = model_sndr.record_name(0.5, "edge")
    named = zlib.crc32(b"edge tone, f_N/f_s = 0.5")
    assert model_sndr.record_seed(0, name) == named % 2**31
    assert model_sndr.record_seed(17, name) == (named + 17) % 2**31
    assert model_sndr.record_seed(0, name) != model_sndr.record_seed(0, model_sndr.record_name(0.5, "low"))


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
def ideal_quantisation_db(frequency, phase):
    """SNDR of the noiseless stage equations with their true weights, as the calibration tests take it."""
    adc = synthetic_adc.converter(noisy=False)
    vin = model_sndr.tone(frequency, phase)
    decisions, residues = synthetic_adc.convert(adc, vin, synthetic_adc.generator("ideal quantisation"))
    return sndr.sndr_db(engine.reconstruct(decisions, synthetic_adc.true_weights(adc, decisions, residues)), 0.5)


def test_ideal_model_reaches_ideal_quantisation(image, tmp_path):
    weights, found, refusal = model_sndr.tone_sndr(image, str(tmp_path), IDEAL, 0.5, "edge", MODEL_SEED)
    assert refusal == ""
    expected = ideal_quantisation_db(*model_sndr.TONES[0.5]["edge"])
    print(f"\nideal model, f_N/f_s = 0.5: {found:.2f} dB, stage equations with true weights {expected:.2f} dB")
    assert 70.0 < expected < 72.5
    assert found == pytest.approx(expected, abs=SNDR_TOLERANCE_DB)
    # within the calibration tests' 6e-4 of a1; the last weight depends on the record and is left out
    assert weights[:11] == pytest.approx(IDEAL_WEIGHTS[:11], abs=6e-4)


def test_transfer_noise_sets_the_sndr(image, tmp_path):
    # White noise of sigma on x0 puts sigma^2 f_N/f_s in band against 1/2 of
    # signal, so 2e-3 of full scale gives 54.0 dB, and twice as much 48.0 dB.
    sigma = 2e-3
    parameters = dict(IDEAL, transfer_noise=sigma)
    _, found, _ = model_sndr.tone_sndr(image, str(tmp_path), parameters, 0.5, "edge", MODEL_SEED)
    expected = 10 * math.log10(0.5 / (sigma ** 2 * 0.5))
    assert found == pytest.approx(expected, abs=0.8)


def test_reset_weights_match_the_weighted_sum():
    # legato_sum resets a1 to 16'h8000, a2 to 16'h4530 and a12 to 16'h0026
    weights = model_sndr.reset_weights() * 2 ** 15
    assert weights[0] == 0x8000 and weights[1] == 0x4530 and weights[11] == 0x0026
    assert len(weights) == 12


def test_flipped_reference_sign_keeps_the_reset_weights(image, tmp_path):
    parameters = dict(IDEAL, ref_step_b=-IDEAL["ref_step_b"])
    weights, found, refusal = model_sndr.tone_sndr(image, str(tmp_path), parameters, 0.5, "edge", MODEL_SEED,
                                                   samples=2048)
    assert refusal != ""
    assert weights == pytest.approx(model_sndr.reset_weights())
    assert found < 20.0


def test_gain_above_two_keeps_the_reset_weights(image, tmp_path):
    # an interstage gain of 2.06 leaves no redundancy, as one feedback row typed as sampling units does
    parameters = dict(IDEAL, gain_a=2.06, gain_b=2.06, ref_step_a=1.06 * 1.03, ref_step_b=1.06 * 1.03)
    _, found, refusal = model_sndr.tone_sndr(image, str(tmp_path), parameters, 0.5, "edge", MODEL_SEED)
    assert refusal != ""
    assert found < 56.0


def test_garbled_parameter_is_refused_before_the_run(image, tmp_path):
    with pytest.raises(ModelError, match="gain_a"):
        model_sndr.tone_sndr(image, str(tmp_path), dict(IDEAL, gain_a=float("nan")), 0.5, "edge", MODEL_SEED)
    assert not os.path.exists(tmp_path / run_model.RECORD)


# ----------------------------------------------------------------------------
# Bench output and failures
# ----------------------------------------------------------------------------
def fake_results(refusal=""):
    weights = np.array(IDEAL_WEIGHTS)
    return {(0.5, "edge"): (weights, 61.0, ""), (0.5, "low"): (weights * 0.9, 63.0, ""),
            (0.9, "edge"): (weights, 59.5, ""), (0.9, "low"): (weights, 58.5, refusal)}


def printed_figures(lines):
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("note"))
    return {name.strip(): float(value) for name, value in figures.items()}


def test_report_prints_every_figure(capsys):
    run = blocks.Blocks(dict(IDEAL), {"comp_integration_ns": 0.3}, {"gain": 65.0})
    model_sndr.report(run, fake_results(), {"cpu_blocks_s": 90.0, "cpu_model_s": 70.0, "cpu_s": 160.0})
    lines = capsys.readouterr().out.splitlines()
    figures = printed_figures(lines)
    assert figures["sndr_db"] == 61.0 and figures["sndr_wide_db"] == 58.5
    assert figures["calibration_refused"] == 0
    assert not any("refused" in line for line in lines if line.startswith("note"))
    assert [figures[f"weight_{index}"] for index in range(1, 13)] == pytest.approx(IDEAL_WEIGHTS, rel=1e-7)
    assert all(name in figures for name in run_model.PARAMETERS)
    assert figures["cpu_s"] == 160.0
    assert any(line.startswith("note:") and "estimates from .noise" in line and "loop model" in line
               for line in lines)


def test_report_names_a_refused_record(capsys):
    run = blocks.Blocks(dict(IDEAL), {}, {})
    model_sndr.report(run, fake_results("weight ratio a12/a11 is 0.7800, outside 0.30 to 0.65"), {"cpu_s": 1.0})
    lines = capsys.readouterr().out.splitlines()
    assert printed_figures(lines)["calibration_refused"] == 1
    notes = [line for line in lines if line.startswith("note") and "refused" in line]
    assert len(notes) == 1 and "f_N/f_s = 0.9" in notes[0] and "a12/a11" in notes[0]


def test_bench_needs_the_signoff_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_sndr.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "run it as a signoff command bench" in result.stderr


def signoff_environment(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("")
    for name, value in {"DIR": tmp_path, "HEADER": header, "NETLIST": netlist, "VDD": 1.2, "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_failed_simulation_stops_the_bench(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)

    def failed(*arguments):
        raise MeasurementError("the gain run failed (Timestep too small)")

    monkeypatch.setattr(blocks, "simulate", failed)
    with pytest.raises(SystemExit, match="the gain run failed"):
        model_sndr.main()
    assert "sndr_db" not in capsys.readouterr().out


def test_calibration_error_stops_the_bench(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)

    def refused(*arguments):
        raise CalibrationError("weight ratio a3/a2 is 0.2000, outside 0.45 to 0.65")

    monkeypatch.setattr(blocks, "simulate", lambda *arguments: blocks.Blocks(dict(IDEAL), {}, {}))
    monkeypatch.setattr(model_sndr, "model_records", refused)
    with pytest.raises(SystemExit, match="weight ratio a3/a2"):
        model_sndr.main()
    assert "sndr_db" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
def decision_rows(count, seed):
    rng = np.random.default_rng(seed)
    return np.where(rng.uniform(size=(count, 12)) < 0.5, -1, 1)


def test_identical_decisions_differ_by_nothing():
    rows = decision_rows(5, 11)
    assert agreement.largest_difference(rows, rows.copy(), IDEAL_WEIGHTS) == 0.0


@pytest.mark.parametrize("decision", [11, 12])
def test_flipped_late_decision_costs_twice_its_weight(decision):
    rows = decision_rows(5, 12)
    flipped = rows.copy()
    flipped[2, decision - 1] *= -1
    expected = 2 * IDEAL_WEIGHTS[decision - 1] * 512
    assert agreement.largest_difference(rows, flipped, IDEAL_WEIGHTS) == pytest.approx(expected)
    assert agreement.largest_difference(flipped, rows, IDEAL_WEIGHTS) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(0, 4), (4, 0)])
def test_largest_difference_in_both_orders(first, second):
    rows = decision_rows(5, 13)
    other = rows.copy()
    other[first, 9] *= -1     # 2 a10 = 0.0078, 4.0 LSB
    other[second, 11] *= -1   # 2 a12 = 0.0013, 0.7 LSB
    assert agreement.largest_difference(rows, other, IDEAL_WEIGHTS) == pytest.approx(2 * IDEAL_WEIGHTS[9] * 512)


def test_words_in_lsb_of_full_scale():
    rows = np.ones((1, 12))
    assert agreement.words_lsb(rows, IDEAL_WEIGHTS)[0] == pytest.approx(IDEAL_WEIGHTS.sum() * 512)


@pytest.mark.parametrize("change, message", [
    (lambda rows, weights: (np.where(rows == 1, 0, rows), weights), "is 0, expected"),
    (lambda rows, weights: (np.where(rows == 1, 2, rows), weights), "is 2, expected"),
    (lambda rows, weights: (rows[:, :11], weights), "by 12 decisions"),
    (lambda rows, weights: (rows[:4], weights), "5 model conversions against 4"),
    (lambda rows, weights: (rows, weights[:11]), "expected 12 weights"),
    (lambda rows, weights: (rows, -weights), "positive finite"),
    (lambda rows, weights: (rows, [float("nan")] * 12), "positive finite"),
])
def test_garbled_agreement_inputs_are_refused(change, message):
    rows = decision_rows(5, 14)
    transistors, weights = change(rows, IDEAL_WEIGHTS)
    with pytest.raises(ModelError, match=message):
        agreement.largest_difference(rows, transistors, weights)


def test_model_words_on_dc_inputs(tmp_path):
    inputs_v = [-0.5, -0.25, 0.002, 0.25, 0.5]
    found = agreement.model_words(IDEAL, inputs_v, MODEL_SEED, str(tmp_path))
    # With a1 = 1 a word is x0 over a1 = R1/G1 of full scale.
    first_weight = (GAIN - 1) * REFERENCE / GAIN
    expected = np.array(inputs_v) / FULL_SCALE / first_weight * 512
    assert found.weights[0] == 1.0 and found.decisions.shape == (5, 12)
    assert found.words_lsb == pytest.approx(expected, abs=1.0)
    assert agreement.largest_difference(found.decisions, found.decisions, found.weights) == 0.0


def test_agreement_needs_weights_from_the_calibration(monkeypatch, tmp_path):
    refusal = "weight ratio a12/a11 is 0.7800, outside 0.30 to 0.65"
    monkeypatch.setattr(model_sndr, "tone_weights",
                        lambda *arguments: (None, model_sndr.reset_weights(), refusal))
    with pytest.raises(CalibrationError, match="a12/a11"):
        agreement.model_words(IDEAL, [0.1, 0.2], MODEL_SEED, str(tmp_path))


@pytest.mark.parametrize("inputs_v", [[], [0.1, float("nan")], [[0.1, 0.2]], ["half"]])
def test_garbled_dc_inputs_are_refused(tmp_path, inputs_v):
    with pytest.raises(ModelError, match="DC inputs"):
        agreement.model_words(IDEAL, inputs_v, MODEL_SEED, str(tmp_path))
