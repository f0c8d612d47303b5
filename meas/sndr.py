# ============================================================================
# sndr.py    in-band SNDR of a one-tone record
# ============================================================================
"""Signal to noise and distortion ratio of a reconstructed record.

Frequencies are in units of the sample rate, and the band runs from just
above DC to f_N/2 = ratio/2. DC and its window leakage are left out because
the converter's offset is not corrected.
"""
import numpy as np
from scipy.signal import windows

from meas import MeasurementError

# Kaiser beta 16 puts every bin 8 or more bins from a tone 135 dB below it.
KAISER_BETA = 16.0
SPREAD_BINS = 8
MINIMUM_SAMPLES = 256
TONE_OVER_FLOOR_DB = 30.0


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def power_spectrum(record):
    """Windowed one-sided power of each FFT bin."""
    window = windows.kaiser(len(record), KAISER_BETA, sym=False)
    return np.abs(np.fft.rfft(window * record)) ** 2


def band_bins(length, ratio):
    """Bins from just above DC to f_N/2."""
    bins = np.arange(length // 2 + 1)
    return bins[(bins > SPREAD_BINS) & (bins <= ratio / 2 * length)]


def tone_bins(power, band):
    """Bins of the largest tone in the band, its main lobe and skirts, clear of DC."""
    peak = band[np.argmax(power[band])]
    return np.arange(max(peak - SPREAD_BINS, SPREAD_BINS + 1), min(peak + SPREAD_BINS, len(power) - 1) + 1)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def sndr_db(record, ratio):
    """In-band SNDR in dB of a record holding one tone."""
    record = check_record(record, ratio)
    power = power_spectrum(record)
    band = band_bins(len(record), ratio)
    tone = tone_bins(power, band)
    noise = np.setdiff1d(band, tone)

    floor = np.median(power[band])
    over_floor = 10 * np.log10(power[tone].max() / floor) if floor > 0 else np.inf
    if not over_floor >= TONE_OVER_FLOOR_DB:
        raise MeasurementError(
            f"the largest tone in the band stands {over_floor:.1f} dB over the noise floor, "
            f"at least {TONE_OVER_FLOOR_DB:g} dB are needed")

    # fill the tone's bins at the mean noise level
    noise_power = np.mean(power[noise]) * len(band)
    if noise_power <= 0:
        raise MeasurementError("the band holds no noise or distortion at all")
    return float(10 * np.log10(np.sum(power[tone]) / noise_power))


def check_record(record, ratio):
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record holds values that are not numbers") from None
    if record.ndim != 1:
        raise MeasurementError(f"expected one record, got an array of shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError(f"the record holds {np.sum(~np.isfinite(record))} values that are not finite")
    if len(record) < MINIMUM_SAMPLES:
        raise MeasurementError(f"the record holds {len(record)} samples, at least {MINIMUM_SAMPLES} are needed")
    if not isinstance(ratio, (int, float)) or not 0 < ratio <= 1:
        raise MeasurementError(f"f_N/f_s = {ratio!r} must lie above 0 and at most 1")
    if len(band_bins(len(record), ratio)) < 4 * SPREAD_BINS:
        raise MeasurementError(
            f"f_N/f_s = {ratio:g} leaves fewer than {4 * SPREAD_BINS} bins in the band of {len(record)} samples")
    return record
