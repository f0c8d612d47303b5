# ============================================================================
# test_calib.py    blind calibration on synthetic decision records
# ============================================================================
import hashlib
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))

import synthetic_adc  # noqa: E402
from calib import CalibrationError, engine, record  # noqa: E402
from meas import sndr  # noqa: E402

SAMPLES = 4096
CASES = os.path.join(ROOT, "tests", "cases")

# Every found weight lies within the absolute tolerance of the true one, in
# units of a1, and within 25% of it. One LSB of the 10-bit word is about
# 4e-3 and a12 is about 1e-3, so a weight off by a factor of 2 fails.
WEIGHT_TOLERANCE = {0.5: 6e-4, 0.9: 1.2e-3}
WEIGHT_RELATIVE = 0.25
SNDR_LOSS_DB = 1.0

# tones within 10% of the band edge and below a third of it
EDGE_HALF = 0.23886
LOW_HALF = 0.0597
EDGE_WIDE = 0.43076
LOW_WIDE = 0.10769


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run(adc, vin, seed, flip=None):
    return synthetic_adc.convert(adc, vin, synthetic_adc.generator(seed), flip)


def drawn_record(seed, frequency, samples=SAMPLES, **fixed):
    """Decisions, residues and converter of a drawn converter on a full-scale tone."""
    rng = synthetic_adc.generator(seed)
    adc = synthetic_adc.drawn(rng, **fixed)
    vin = synthetic_adc.tone(samples, frequency, 1.0, phase=rng.uniform(0, 2 * np.pi))
    decisions, residues = synthetic_adc.convert(adc, vin, rng)
    return decisions, residues, adc


def off_bin(frequency, samples):
    cycles = frequency * samples
    return abs(cycles - round(cycles)) >= 0.25


def aperiodic(frequency, longest=64):
    """True when no period up to 64 samples repeats the tone within 1% of a cycle.

    A tone near p/q with a small q visits few phases, so its record holds
    few independent conversions however long it is.
    """
    cycles = np.arange(1, longest + 1) * frequency
    return np.min(np.abs(cycles - np.round(cycles))) >= 0.01


def assert_weights(found, true, ratio):
    assert found == pytest.approx(true, abs=WEIGHT_TOLERANCE[ratio])
    assert found == pytest.approx(true, rel=WEIGHT_RELATIVE)


def sha256(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def calibrate_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "calib", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Weights recovered
# ----------------------------------------------------------------------------
# At f_N/f_s = 0.9 the stop band holds a tenth of the bins, and 4096 samples
# leave the found weights about 1 dB short of the true ones on average
# (test_wide_band_short_records). Those cases run on 16384 samples.
RECOVERY = [
    # seed name,                ratio, tone,       samples
    ("edge tone, half band",    0.5,   EDGE_HALF,  SAMPLES),
    ("low tone, half band",     0.5,   LOW_HALF,   SAMPLES),
    ("edge tone, wide band",    0.9,   EDGE_WIDE,  4 * SAMPLES),
    ("low tone, wide band",     0.9,   LOW_WIDE,   4 * SAMPLES),
]


@pytest.mark.parametrize("seed, ratio, frequency, samples", RECOVERY)
def test_weights_and_sndr_recovered(seed, ratio, frequency, samples):
    edge = ratio / 2
    assert off_bin(frequency, samples) and aperiodic(frequency)
    assert frequency >= 0.9 * edge or frequency < edge / 3

    decisions, residues, adc = drawn_record(seed, frequency, samples)
    true = synthetic_adc.true_weights(adc, decisions, residues)
    found = engine.calibrate(decisions, ratio)
    assert_weights(found, true, ratio)

    sndr_true = sndr.sndr_db(engine.reconstruct(decisions, true), ratio)
    sndr_found = sndr.sndr_db(engine.reconstruct(decisions, found), ratio)
    print(f"\n{seed}: f_N/f_s = {ratio}, tone {frequency} f_s, {samples} samples, "
          f"SNDR {sndr_true:.2f} dB with true weights, {sndr_found:.2f} dB with found weights")
    assert sndr_found >= sndr_true - SNDR_LOSS_DB


def test_wide_band_short_records():
    losses, found_db = [], []
    for draw in range(16):
        rng = synthetic_adc.generator(f"wide band, short record {draw}")
        adc = synthetic_adc.drawn(rng)
        frequency = 0.45 * rng.uniform(0.9, 0.995)
        while not (off_bin(frequency, SAMPLES) and aperiodic(frequency)):
            frequency = 0.45 * rng.uniform(0.9, 0.995)
        vin = synthetic_adc.tone(SAMPLES, frequency, 1.0, rng.uniform(0, 2 * np.pi))
        decisions, residues = synthetic_adc.convert(adc, vin, rng)
        true = synthetic_adc.true_weights(adc, decisions, residues)
        found = engine.calibrate(decisions, 0.9)
        found_db.append(sndr.sndr_db(engine.reconstruct(decisions, found), 0.9))
        losses.append(sndr.sndr_db(engine.reconstruct(decisions, true), 0.9) - found_db[-1])
    print(f"\nf_N/f_s = 0.9, 4096 samples, 16 drawn converters with edge tones: found weights lose "
          f"{np.mean(losses):.2f} dB on average against the true ones, at most {np.max(losses):.2f} dB, "
          f"lowest SNDR {np.min(found_db):.2f} dB")
    assert np.mean(losses) <= 1.5


@pytest.mark.parametrize("gain_a, gain_b, comparator", [(1.80, 1.90, 0.03), (1.90, 1.80, -0.03)])
def test_weights_at_the_ends_of_the_ranges(gain_a, gain_b, comparator):
    decisions, residues, adc = drawn_record(f"ends {gain_a} {gain_b}", EDGE_HALF,
                                            gain_a=gain_a, gain_b=gain_b, comparator=comparator)
    true = synthetic_adc.true_weights(adc, decisions, residues)
    assert_weights(engine.calibrate(decisions, 0.5), true, 0.5)


def test_weights_with_two_tones():
    rng = synthetic_adc.generator("two tones, half band")
    adc = synthetic_adc.drawn(rng)
    vin = synthetic_adc.tone(SAMPLES, EDGE_HALF, 0.5, 0.4) + synthetic_adc.tone(SAMPLES, LOW_HALF, 0.5, 1.3)
    decisions, residues = synthetic_adc.convert(adc, vin, rng)
    true = synthetic_adc.true_weights(adc, decisions, residues)
    assert_weights(engine.calibrate(decisions, 0.5), true, 0.5)


def test_ideal_quantisation_at_nominal_gain():
    adc = synthetic_adc.converter(noisy=False)
    decisions, residues = run(adc, synthetic_adc.tone(SAMPLES, EDGE_HALF, 1.0, 0.3), "ideal quantisation")
    true = synthetic_adc.true_weights(adc, decisions, residues)
    assert true[1] == pytest.approx(1 / 1.85, rel=1e-12)

    # error against x0 after a straight-line fit, white across the band
    words = engine.reconstruct(decisions, true)
    slope, offset = np.polyfit(residues[:, 0], words, 1)
    error = words - slope * residues[:, 0] - offset
    expected = 10 * np.log10(0.5 * slope**2 / (0.5 * np.var(error)))
    sndr_true = sndr.sndr_db(words, 0.5)
    sndr_found = sndr.sndr_db(engine.reconstruct(decisions, engine.calibrate(decisions, 0.5)), 0.5)
    print(f"\nideal quantisation, G = 1.85, f_N/f_s = 0.5: SNDR {sndr_true:.2f} dB with true weights "
          f"({expected:.2f} dB from the error's variance), {sndr_found:.2f} dB with found weights")
    assert sndr_true == pytest.approx(expected, abs=1.0)
    assert sndr_found >= sndr_true - SNDR_LOSS_DB


# ----------------------------------------------------------------------------
# Flipped reference sign
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [0.5, 0.9])
@pytest.mark.parametrize("gain", [1.80, 1.85, 1.90])
@pytest.mark.parametrize("stage", range(1, 12))
def test_flipped_reference_sign_is_refused(stage, gain, ratio):
    adc = synthetic_adc.converter(gain_a=gain, gain_b=gain)
    edge = EDGE_HALF if ratio == 0.5 else EDGE_WIDE
    decisions, _ = run(adc, synthetic_adc.tone(SAMPLES, edge, 0.95, 0.7), f"flip in stage {stage}", flip=stage)
    with pytest.raises(CalibrationError, match=f"y{stage} and y{stage + 1} are equal"):
        engine.calibrate(decisions, ratio)

    # later residues rail, so more than one stream may follow y(stage)
    with pytest.raises(CalibrationError, match="rank ([0-9]|1[01]) of 12"):
        engine.check_rank(engine.stop_band_projection(decisions, ratio))


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, line, value", [("calib_bit_zero.dat", 20, "0"), ("calib_bit_two.dat", 43, "2")])
def test_garbled_bit_in_a_record_file_is_refused(name, line, value):
    with pytest.raises(CalibrationError, match=f":{line}: decision y\\d+ is '{value}', expected \\+1 or -1"):
        record.read_record(os.path.join(CASES, name))


@pytest.mark.parametrize("value", [0, 2, -2])
def test_garbled_decision_is_refused(value):
    decisions, _, _ = drawn_record("garbled decision", EDGE_HALF)
    decisions = decisions.astype(int)
    decisions[100, 6] = value
    with pytest.raises(CalibrationError, match=f"y7 of conversion 101 is {value}"):
        engine.calibrate(decisions, 0.5)


@pytest.mark.parametrize("ratio, bound", [(0.5, 22), (0.9, 110), (0.7, 37)])
def test_record_length_bound(ratio, bound):
    decisions, _, _ = drawn_record("length bound", EDGE_HALF)
    with pytest.raises(CalibrationError, match="fewer than \\(n-1\\)/\\(1-f_N/f_s\\)"):
        engine.calibrate(decisions[:bound - 1], ratio)

    # At the bound the 8-bin guard leaves too few stop-band bins, so the
    # record passes the length check and meets the rank refusal.
    with pytest.raises(CalibrationError, match="rank") as refusal:
        engine.calibrate(decisions[:bound], ratio)
    assert "fewer than" not in str(refusal.value)


def test_stuck_decision_is_refused_by_rank():
    decisions, _, _ = drawn_record("stuck decision", EDGE_HALF)
    decisions[:, 11] = 1
    with pytest.raises(CalibrationError, match="rank 11 of 12"):
        engine.calibrate(decisions, 0.5)


def test_opposite_streams_are_refused_by_rank():
    decisions, _, _ = drawn_record("opposite streams", EDGE_HALF)
    decisions[:, 3] = -decisions[:, 2]
    with pytest.raises(CalibrationError, match="rank 11 of 12"):
        engine.calibrate(decisions, 0.5)


def test_inverted_decision_gives_a_negative_weight():
    decisions, _, _ = drawn_record("inverted decision", EDGE_HALF)
    decisions[:, 4] = -decisions[:, 4]
    with pytest.raises(CalibrationError, match="a5 is not positive"):
        engine.calibrate(decisions, 0.5)


def test_swapped_decisions_give_a_ratio_out_of_range():
    decisions, _, _ = drawn_record("swapped decisions", EDGE_HALF)
    decisions[:, [3, 4]] = decisions[:, [4, 3]]
    with pytest.raises(CalibrationError, match="ratio a4/a3 is 0\\.2[0-9]+, outside"):
        engine.calibrate(decisions, 0.5)


def nominal_weights():
    return 0.54 ** np.arange(12)


@pytest.mark.parametrize("index, ratio", [(1, 0.44), (1, 0.66), (10, 0.44), (10, 0.66), (11, 0.29), (11, 0.66)])
def test_ratio_limits_refused_at_either_end(index, ratio):
    weights = nominal_weights()
    weights[index:] = weights[index - 1] * ratio * 0.54 ** np.arange(12 - index)
    with pytest.raises(CalibrationError, match=f"a{index + 1}/a{index} is {ratio:.4f}"):
        engine.check_weights(weights)


def test_first_bad_ratio_is_reported_in_either_order():
    low_first = nominal_weights()
    low_first[3:] *= 0.44 / 0.54
    low_first[8:] *= 0.70 / 0.54
    high_first = nominal_weights()
    high_first[3:] *= 0.70 / 0.54
    high_first[8:] *= 0.44 / 0.54
    with pytest.raises(CalibrationError, match="a4/a3 is 0.4400"):
        engine.check_weights(low_first)
    with pytest.raises(CalibrationError, match="a4/a3 is 0.7000"):
        engine.check_weights(high_first)


@pytest.mark.parametrize("ratio", [0.4501, 0.6499])
def test_ratios_just_inside_the_limits_pass(ratio):
    engine.check_weights(ratio ** np.arange(12))
    engine.check_weights(np.append(ratio ** np.arange(11), 0.3001 * ratio**10))


@pytest.mark.parametrize("ratio, guard, message", [
    (0.0, 8, "no stop band"), (1.0, 8, "no stop band"), (0.5, 5, "main lobe")])
def test_band_arguments_are_refused(ratio, guard, message):
    decisions, _, _ = drawn_record("band arguments", EDGE_HALF)
    with pytest.raises(CalibrationError, match=message):
        engine.calibrate(decisions, ratio, guard)


# ----------------------------------------------------------------------------
# Stop-band filter
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [0.5, 0.9])
@pytest.mark.parametrize("guard", [engine.GUARD_BINS, engine.MINIMUM_GUARD_BINS])
def test_signal_band_rejected_by_100_db(ratio, guard):
    rng = synthetic_adc.generator("rejection sweep")
    frequencies = np.append(np.linspace(0, ratio / 2, 401), rng.uniform(0, ratio / 2, 200))
    phases = rng.uniform(0, 2 * np.pi, len(frequencies))
    tones = np.column_stack([synthetic_adc.tone(SAMPLES, f, 1.0, p) for f, p in zip(frequencies, phases)])

    filtered = engine.stop_band_projection(tones, ratio, guard)
    windowed = np.abs(np.fft.rfft(engine.window(SAMPLES)[:, None] * tones, axis=0)) ** 2
    rejection = 10 * np.log10(np.sum(windowed, axis=0) / np.sum(filtered**2, axis=0))
    print(f"\nf_N/f_s = {ratio}, guard {guard:g} bins: worst rejection {rejection.min():.1f} dB")
    assert rejection.min() >= 100.0


def test_stop_band_tone_passes():
    ratio = 0.5
    tone = synthetic_adc.tone(SAMPLES, 0.3712, 1.0, 0.2)[:, None]
    filtered = engine.stop_band_projection(tone, ratio)
    windowed = np.abs(np.fft.rfft(engine.window(SAMPLES) * tone[:, 0])) ** 2
    assert np.sum(filtered**2) == pytest.approx(np.sum(windowed), rel=1e-6)


def test_reconstruct_is_the_weighted_sum():
    decisions = np.array([[1, -1, 1], [-1, -1, 1]])
    assert engine.reconstruct(decisions, [1.0, 0.5, 0.25]) == pytest.approx([0.75, -1.25])


# ----------------------------------------------------------------------------
# Weight register codes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("weight, code", [(1.0, 32768), (0.5, 16384), (0.54, 17695), (65535 / 32768, 65535), (0.0, 0)])
def test_q15_codes(weight, code):
    assert record.q15(weight) == code


@pytest.mark.parametrize("weight", [2.0, -0.001])
def test_q15_refuses_a_weight_outside_16_bits(weight):
    with pytest.raises(CalibrationError, match="does not fit"):
        record.q15(weight)


def test_weight_file_not_written_when_a_code_does_not_fit(tmp_path):
    output = tmp_path / "weights.txt"
    with pytest.raises(CalibrationError, match="2 does not fit"):
        record.write_weights(str(output), [1.0, 0.54, 2.0])
    assert not output.exists()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def read_weights(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if not line.startswith("#")]
    return [int(row[0]) for row in rows], np.array([float(row[1]) for row in rows]), [int(row[2]) for row in rows]


def test_cli_writes_the_weights(tmp_path):
    decisions, _, _ = drawn_record("command line", EDGE_HALF)
    source = tmp_path / "record.dat"
    synthetic_adc.write_record(source, decisions, ["command line test"])
    before = sha256(source)

    result = calibrate_cli(str(source), "--ratio", "0.5", "--output", str(tmp_path / "weights.txt"))
    assert result.returncode == 0, result.stderr
    indices, weights, codes = read_weights(tmp_path / "weights.txt")
    assert indices == list(range(1, 13))
    assert weights == pytest.approx(engine.calibrate(decisions, 0.5), abs=1e-11)
    assert codes[0] == 32768
    assert codes == [round(weight * 32768) for weight in weights]
    assert sha256(source) == before


def test_cli_refuses_a_garbled_record(tmp_path):
    source = os.path.join(CASES, "calib_bit_two.dat")
    before = sha256(source)
    output = tmp_path / "weights.txt"
    result = calibrate_cli(source, "--ratio", "0.5", "--output", str(output))
    assert result.returncode != 0
    assert "calib_bit_two.dat:43: decision y11 is '2', expected +1 or -1" in result.stderr
    assert not output.exists()
    assert sha256(source) == before


def test_cli_never_overwrites_its_record(tmp_path):
    decisions, _, _ = drawn_record("command line", EDGE_HALF)
    source = tmp_path / "record.dat"
    synthetic_adc.write_record(source, decisions)
    before = sha256(source)
    result = calibrate_cli(str(source), "--ratio", "0.5", "--output", str(source))
    assert result.returncode != 0
    assert "not overwritten" in result.stderr
    assert sha256(source) == before


def test_cli_refuses_a_missing_record(tmp_path):
    result = calibrate_cli(str(tmp_path / "absent.dat"), "--ratio", "0.5", "--output", str(tmp_path / "w.txt"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("line, message", [
    ("+1 -1 +1\n", "3 decisions, expected 12"),
    ("\n", "empty line"),
    ("+1 -1 +1 -1 +1 -1 +1 -1 +1 -1 +1 x\n", "decision y12 is 'x'"),
])
def test_malformed_lines_are_refused(tmp_path, line, message):
    source = tmp_path / "record.dat"
    source.write_text("# header\n" + "+1 -1 +1 -1 +1 -1 +1 -1 +1 -1 +1 -1\n" + line)
    with pytest.raises(CalibrationError, match=f":3: {message}"):
        record.read_record(str(source))
