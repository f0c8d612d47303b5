# ============================================================================
# engine.py    stop-band least-squares bit weights
# ============================================================================
"""Blind weights y = sum a_i y_i with a_1 = 1, after "Blind On-Line Digital
Calibration of Multi-Stage Nyquist-Rate and Oversampled A/D Converters",
sections 2.2 and 3.

Frequencies are in units of the sample rate f_s, so the signal band ends at
ratio / 2 with ratio = f_N / f_s. The guard is counted in FFT bins of the
record, because the window's main lobe is fixed in bins whatever the length.
"""
import numpy as np
from scipy import linalg
from scipy.signal import windows

from calib import CalibrationError

DECISIONS = 12

# Kaiser beta 16 keeps every bin 6 or more bins from a tone at least 129 dB
# below it, and the default guard of 8 bins leaves 2 bins of margin.
KAISER_BETA = 16.0
GUARD_BINS = 8.0
MINIMUM_GUARD_BINS = 6.0

# Twin, opposite or stuck streams leave a singular value near 1e-15 of the
# largest, while the quantisation error keeps it above 1e-4 in a good record.
RANK_TOLERANCE = 1e-9

# The last decision has no reference step behind it. Its weight is
# E[x11 y12] / P11, so a12/a11 lies near 0.45 to 0.48 with the true weights
# and takes a lower limit of its own.
RATIO_LIMITS = (0.45, 0.65)
LAST_RATIO_LIMITS = (0.30, 0.65)


# ----------------------------------------------------------------------------
# Stop band
# ----------------------------------------------------------------------------
def window(length):
    return windows.kaiser(length, KAISER_BETA, sym=False)


def minimum_length(ratio, decisions=DECISIONS):
    """Shortest record (n-1)/(1-f_N/f_s) that can hold n-1 free weights."""
    return (decisions - 1) / (1 - ratio)


def stop_band_bins(length, ratio, guard=GUARD_BINS):
    """FFT bins from f_N/2 plus the guard up to f_s/2."""
    bins = np.arange(length // 2 + 1)
    return bins[bins >= ratio / 2 * length + guard]


def stop_band_projection(streams, ratio, guard=GUARD_BINS):
    """Windowed stop-band spectrum of each column, real rows over imaginary.

    Each column loses its mean first, so a stuck decision gives a zero column.
    """
    streams = np.asarray(streams, dtype=float)
    length = streams.shape[0]
    centred = streams - streams.mean(axis=0)
    spectra = np.fft.rfft(window(length)[:, None] * centred, axis=0)
    selected = spectra[stop_band_bins(length, ratio, guard)]
    return np.vstack([selected.real, selected.imag])


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------
def least_squares(filtered):
    """Weights with a_1 = 1 that minimise the filtered error |H sum a_i y_i|^2."""
    rest, _, _, _ = linalg.lstsq(filtered[:, 1:], -filtered[:, 0])
    return np.concatenate([[1.0], rest])


def reconstruct(decisions, weights):
    """Calibrated words sum a_i y_i, one per conversion."""
    return np.asarray(decisions, dtype=float) @ np.asarray(weights, dtype=float)


def calibrate(decisions, ratio, guard=GUARD_BINS):
    """Weights a_1..a_n of a record of +/-1 decisions, one conversion a row."""
    decisions = check_decisions(decisions)
    check_band(ratio, guard)
    check_length(len(decisions), ratio, decisions.shape[1])
    check_distinct(decisions)
    filtered = stop_band_projection(decisions, ratio, guard)
    check_rank(filtered)
    weights = least_squares(filtered)
    check_weights(weights)
    return weights


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def check_decisions(decisions):
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] < 2:
        raise CalibrationError(
            f"decisions must be a table of conversions by at least 2 decisions, got shape {decisions.shape}")
    bad = np.argwhere((decisions != 1) & (decisions != -1))
    if len(bad):
        row, column = bad[0]
        raise CalibrationError(
            f"decision y{column + 1} of conversion {row + 1} is {decisions[row, column]}, expected +1 or -1")
    return decisions.astype(np.int8)


def check_band(ratio, guard):
    if not 0 < ratio < 1:
        raise CalibrationError(f"f_N/f_s = {ratio!r} leaves no stop band, it must lie between 0 and 1")
    if not guard >= MINIMUM_GUARD_BINS:
        raise CalibrationError(
            f"a guard of {guard!r} bins is inside the window's main lobe, "
            f"at least {MINIMUM_GUARD_BINS:g} bins keep the signal band 100 dB down")


def check_length(length, ratio, decisions=DECISIONS):
    bound = minimum_length(ratio, decisions)
    # 11 / (1 - 0.9) is 110.00000000000001 in floating point
    if length < bound * (1 - 1e-9):
        raise CalibrationError(
            f"the record holds {length} conversions, fewer than (n-1)/(1-f_N/f_s) = {bound:.6g} "
            f"for n = {decisions} at f_N/f_s = {ratio:g}")


def check_distinct(decisions):
    for first in range(decisions.shape[1]):
        for second in range(first + 1, decisions.shape[1]):
            if np.array_equal(decisions[:, first], decisions[:, second]):
                raise CalibrationError(
                    f"decision streams y{first + 1} and y{second + 1} are equal on every conversion, "
                    f"as when a flipped reference sign in stage i makes y(i+1) follow y(i)")


def check_rank(filtered):
    columns = filtered.shape[1]
    singular = linalg.svdvals(filtered) if filtered.size else np.zeros(0)
    rank = int(np.sum(singular > RANK_TOLERANCE * singular.max())) if singular.any() else 0
    if rank < columns:
        raise CalibrationError(
            f"the filtered decision matrix has rank {rank} of {columns} "
            f"({filtered.shape[0] // 2} stop-band bins), so the weights are not unique")


def check_weights(weights):
    for index, value in enumerate(weights):
        if not value > 0:
            raise CalibrationError(f"weight a{index + 1} is not positive ({value:.6g})")
    for index in range(1, len(weights)):
        ratio = weights[index] / weights[index - 1]
        low, high = LAST_RATIO_LIMITS if index == len(weights) - 1 else RATIO_LIMITS
        if not low <= ratio <= high:
            raise CalibrationError(
                f"weight ratio a{index + 1}/a{index} is {ratio:.4f}, outside {low:g} to {high:g}")
