# ============================================================================
# test_sndr.py    in-band SNDR on tones with known answers
# ============================================================================
import os
import sys
import zlib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasurementError, sndr  # noqa: E402

SAMPLES = 4096
AMPLITUDE = 0.9
NOISE_SIGMA = 4e-4


def generator(name):
    return np.random.default_rng(zlib.crc32(name.encode()))


def sine(frequency, amplitude=AMPLITUDE, phase=0.4, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(samples) + phase)


def white(name, sigma=NOISE_SIGMA, samples=SAMPLES):
    return sigma * generator(name).standard_normal(samples)


def expected_db(amplitude, sigma, ratio):
    """Tone power over the white noise that falls in the band."""
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 * ratio))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# One 4096-sample record measures white noise with a scatter of 0.27 dB (one
# sigma over 40 seeds at f_N/f_s = 0.5), so the known answers use 16384
# samples, where it is 0.12 dB.
@pytest.mark.parametrize("ratio, frequency", [(0.5, 0.2363), (0.5, 0.0583), (0.9, 0.4271), (0.9, 0.1189)])
def test_sine_in_white_noise(ratio, frequency):
    samples = 4 * SAMPLES
    record = sine(frequency, samples=samples) + white(f"white noise at {ratio}, {frequency}", samples=samples)
    measured = sndr.sndr_db(record, ratio)
    expected = expected_db(AMPLITUDE, NOISE_SIGMA, ratio)
    print(f"\nf_N/f_s = {ratio}, tone {frequency} f_s: SNDR {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_amplitude_wrong_by_two_is_caught():
    noise = white("amplitude check")
    full = sndr.sndr_db(sine(0.2363) + noise, 0.5)
    half = sndr.sndr_db(sine(0.2363, AMPLITUDE / 2) + noise, 0.5)
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.1)
    assert half != pytest.approx(expected_db(AMPLITUDE, NOISE_SIGMA, 0.5), abs=0.5)


def test_noise_outside_the_band_does_not_count():
    # the same noise power held wholly above f_N/2 at 0.5
    noise = white("out of band noise")
    spectrum = np.fft.rfft(noise)
    spectrum[: int(0.27 * SAMPLES)] = 0
    high = np.fft.irfft(spectrum, SAMPLES)
    quiet = white("quiet floor", sigma=NOISE_SIGMA / 100)
    with_high = sndr.sndr_db(sine(0.2363) + high + quiet, 0.5)
    without = sndr.sndr_db(sine(0.2363) + quiet, 0.5)
    assert with_high == pytest.approx(without, abs=0.1)


def test_wide_band_counts_more_noise():
    record = sine(0.2363) + white("band ratio")
    narrow = sndr.sndr_db(record, 0.5)
    wide = sndr.sndr_db(record, 0.9)
    assert narrow - wide == pytest.approx(10 * np.log10(0.9 / 0.5), abs=0.3)


@pytest.mark.parametrize("ratio, base, inside", [(0.5, 0.0583, True), (0.5, 0.1013, False),
                                                  (0.9, 0.1189, True), (0.9, 0.1603, False)])
def test_third_harmonic_counts_only_inside_the_band(ratio, base, inside):
    harmonic = AMPLITUDE * 10 ** (-50 / 20)
    assert (3 * base <= ratio / 2) == inside and 3 * base < 0.5
    noise = white(f"harmonic at {ratio}, {base}")
    clean = sndr.sndr_db(sine(base) + noise, ratio)
    distorted = sndr.sndr_db(sine(base) + sine(3 * base, harmonic, 1.1) + noise, ratio)
    if inside:
        noise_power = (AMPLITUDE**2 / 2) / 10 ** (clean / 10)
        expected = 10 * np.log10((AMPLITUDE**2 / 2) / (noise_power + harmonic**2 / 2))
        assert distorted == pytest.approx(expected, abs=0.3)
        assert distorted < clean - 5
    else:
        assert distorted == pytest.approx(clean, abs=0.1)


def test_second_tone_just_inside_and_just_outside_the_band_edge():
    edge_bin = 0.25 * SAMPLES
    noise = white("band edge")
    clean = sndr.sndr_db(sine(0.1013) + noise, 0.5)
    inside = sndr.sndr_db(sine(0.1013) + sine((edge_bin - 20.4) / SAMPLES, 0.01) + noise, 0.5)
    outside = sndr.sndr_db(sine(0.1013) + sine((edge_bin + 20.4) / SAMPLES, 0.01) + noise, 0.5)
    assert inside < clean - 10
    assert outside == pytest.approx(clean, abs=0.1)


@pytest.mark.parametrize("frequency", [0.2363, 12.3 / SAMPLES])
def test_offset_is_left_out(frequency):
    record = sine(frequency) + white("offset")
    assert sndr.sndr_db(record + 0.3, 0.5) == pytest.approx(sndr.sndr_db(record, 0.5), abs=0.05)


def test_scale_does_not_matter():
    record = sine(0.2363) + white("scale")
    assert sndr.sndr_db(2.113 * record, 0.5) == pytest.approx(sndr.sndr_db(record, 0.5), abs=1e-9)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_nan_is_refused():
    record = sine(0.2363) + white("nan")
    record[1000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        sndr.sndr_db(record, 0.5)


def test_short_record_is_refused():
    record = sine(0.2363, samples=200) + white("short", samples=200)
    with pytest.raises(MeasurementError, match="200 samples"):
        sndr.sndr_db(record, 0.5)


def test_noise_alone_is_refused():
    with pytest.raises(MeasurementError, match="over the noise floor"):
        sndr.sndr_db(white("noise alone"), 0.5)


def test_tone_outside_the_band_is_refused():
    record = sine(0.31) + white("tone above the band")
    with pytest.raises(MeasurementError, match="over the noise floor"):
        sndr.sndr_db(record, 0.5)


@pytest.mark.parametrize("record, message", [
    (np.ones((2, SAMPLES)), "shape"),
    (np.array(["a"] * SAMPLES), "not numbers"),
    ([0.1, None] * (SAMPLES // 2), "not finite"),
])
def test_garbled_input_is_refused(record, message):
    with pytest.raises(MeasurementError, match=message):
        sndr.sndr_db(record, 0.5)


@pytest.mark.parametrize("ratio", [0.0, -0.5, 1.5, float("nan"), "0.5"])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(MeasurementError, match="f_N/f_s"):
        sndr.sndr_db(sine(0.2363) + white("bad ratio"), ratio)
