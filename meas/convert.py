# ============================================================================
# convert.py    words, residues and stage fits of adc_convert
# ============================================================================
"""Figures of the whole-converter bench from its sampled waveforms.

The deck writes convert.dat with ngspice's wrdata: pairs of columns
(time, value) for the differential OTA output, the comparator decision,
the differential input and the input-tracking enable, on a uniform grid.
"""
import os

import numpy as np

from meas import MeasurementError

FULL_SCALE_V = 0.5
LSB_V = 2 * FULL_SCALE_V / 1024
DECISIONS = 12
COLUMNS = ("residue", "decision", "input", "track")
INPUT_TOLERANCE_V = 2e-3
SLOPE_TOLERANCE = 0.05


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_wrdata(path, names=COLUMNS):
    """Vectors of a wrdata file with one (time, value) pair per name."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    vectors = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    vectors["time"] = time
    return vectors


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    """Signal at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated."""
    return falling_edges(time, -signal, -threshold)


def tracking_ends(time, track, threshold, period):
    """Ends of input tracking: falls of the enable that stays low for two cycles.

    The tracking enable also opens in every non-overlap gap while it tracks,
    and toggles each phase while the logic is held in reset, so only a fall
    followed by a long low time ends a tracking period.
    """
    falls = falling_edges(time, track, threshold)
    rises = rising_edges(time, track, threshold)
    ends = []
    for fall in falls:
        later = rises[rises > fall]
        low_until = later[0] if later.size else time[-1]
        if low_until - fall > 2 * period:
            ends.append(fall)
    return np.array(ends)


def conversions(vectors, period, supply, residue_lead=20e-9, decision_lag=200e-9):
    """Input, residues x0..x11 and decisions y1..y12 of every whole conversion.

    A conversion starts where input tracking ends (end of phi1 of cycle 0).
    Cycle k then ends k periods later, its phi2 ending half a period after
    its phi1.  Residues are read just before the end of their amplify phase,
    decisions early in the phi2 that follows their phi1.
    """
    time = vectors["time"]
    starts = tracking_ends(time, vectors["track"], supply / 2, period)
    records = []
    for start in starts:
        if start + DECISIONS * period + decision_lag > time[-1]:
            continue
        residue_times = start + np.arange(DECISIONS) * period + period / 2 - residue_lead
        decision_times = start + np.arange(1, DECISIONS + 1) * period + decision_lag
        decision_levels = sample(time, vectors["decision"], decision_times)
        records.append({
            "start": start,
            "input": float(sample(time, vectors["input"], [start])[0]) / FULL_SCALE_V,
            "residues": sample(time, vectors["residue"], residue_times) / FULL_SCALE_V,
            "decisions": np.where(decision_levels > supply / 2, 1, -1),
        })
    if not records:
        raise MeasurementError("no whole conversion in the record")
    return records


# ----------------------------------------------------------------------------
# Stage fit and reconstruction
# ----------------------------------------------------------------------------
def fit_stage(previous, decisions, following):
    """Least-squares gain, reference step and offset of x' = G x - R y + e."""
    previous = np.asarray(previous, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    following = np.asarray(following, dtype=float)
    matrix = np.column_stack([previous, -decisions, np.ones_like(previous)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasurementError("the stage fit is rank deficient (too few or too alike residues)")
    solution, *_ = np.linalg.lstsq(matrix, following, rcond=None)
    gain, step, offset = solution
    return {"gain": float(gain), "step": float(step), "offset": float(offset)}


def stage_fits(records):
    """Fits of array B (odd amplify cycles) and array A (even ones)."""
    rows = {"A": ([], [], []), "B": ([], [], [])}
    for record in records:
        residues, decisions = record["residues"], record["decisions"]
        for cycle in range(1, DECISIONS):
            array = "B" if cycle % 2 else "A"
            rows[array][0].append(residues[cycle - 1])
            rows[array][1].append(decisions[cycle - 1])
            rows[array][2].append(residues[cycle])
    return {array: fit_stage(*columns) for array, columns in rows.items()}


def reconstruct(decisions, fits):
    """Input estimate from the decisions alone, last residue taken as zero."""
    estimate = 0.0
    for cycle in range(DECISIONS, 0, -1):
        stage = fits["B" if cycle % 2 else "A"]
        estimate = (estimate + stage["step"] * decisions[cycle - 1] - stage["offset"]) / stage["gain"]
    return estimate


def line_errors(inputs, words, fitted):
    """Errors of words about the straight line fitted on the chosen inputs, and its slope."""
    inputs = np.asarray(inputs, dtype=float)
    words = np.asarray(words, dtype=float)
    fitted = np.asarray(fitted, dtype=bool)
    if fitted.sum() < 3:
        raise MeasurementError("fewer than three inputs for the straight-line fit")
    slope, intercept = np.polyfit(inputs[fitted], words[fitted], 1)
    return words - (slope * inputs + intercept), float(slope)


def residue_peak(records, excluded):
    """Largest |x1..x11| over the conversions not excluded, in full scales."""
    peaks = [np.max(np.abs(record["residues"][1:]))
             for index, record in enumerate(records) if index not in excluded]
    if not peaks:
        raise MeasurementError("no conversion left for the residue peak")
    return float(max(peaks))


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
def figures(records, nominal_inputs_v, settle=1):
    """Figures of adc_convert from its conversions and their nominal inputs.

    nominal_inputs_v lists the DC input of each conversion after the
    settling ones.  Inputs beyond full scale are the over-range case: they
    are left out of the residue peak, and each one with the conversion after
    it is left out of the line fit and the stage fits; that conversion is
    still judged, so memory shows as a word error.  An inverted converter,
    with a negative reference step or a slope off one, gives no figures.
    """
    records = records[settle:]
    if len(records) < len(nominal_inputs_v):
        raise MeasurementError(
            f"{len(records)} conversions after settling, expected {len(nominal_inputs_v)}")
    records = records[:len(nominal_inputs_v)]
    nominal = np.asarray(nominal_inputs_v, dtype=float)
    for index, record in enumerate(records):
        sampled = record["input"] * FULL_SCALE_V
        if abs(sampled - nominal[index]) > INPUT_TOLERANCE_V:
            raise MeasurementError(
                f"conversion {index + settle} sampled {sampled:+.4f} V where {nominal[index]:+.4f} V "
                f"was expected: the input schedule and the conversions are out of step")
    over_range = {index for index, value in enumerate(nominal) if abs(value) > FULL_SCALE_V + 1e-9}
    pairs = over_range | {index + 1 for index in over_range}
    inside = [record for index, record in enumerate(records) if index not in pairs]
    fits = stage_fits(inside)
    for array, fit in fits.items():
        if fit["step"] <= 0:
            raise MeasurementError(f"array {array} has a reference step of {fit['step']:+.4f}: "
                                   f"the reference sign is inverted")
    words = np.array([reconstruct(record["decisions"], fits) for record in records]) / (LSB_V / FULL_SCALE_V)
    inputs = np.array([record["input"] for record in records]) * FULL_SCALE_V
    fitted = [index not in pairs for index in range(len(records))]
    errors, slope = line_errors(inputs, words, fitted)
    if abs(slope * LSB_V - 1) > SLOPE_TOLERANCE:
        raise MeasurementError(f"the words follow the input with a slope of {slope * LSB_V:+.3f}, "
                               f"not within {SLOPE_TOLERANCE:.0%} of one")
    judged = [index for index in range(len(records)) if index not in over_range]
    return {
        "word_error_lsb": float(np.max(np.abs(errors[judged]))),
        "slope": slope * LSB_V,
        "residue_peak": residue_peak(records, over_range),
        "gain_a": fits["A"]["gain"],
        "gain_b": fits["B"]["gain"],
        "ref_step_a": fits["A"]["step"],
        "ref_step_b": fits["B"]["step"],
        "offset_a_mv": fits["A"]["offset"] * FULL_SCALE_V * 1e3,
        "offset_b_mv": fits["B"]["offset"] * FULL_SCALE_V * 1e3,
    }, records, words, errors
