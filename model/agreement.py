# ============================================================================
# agreement.py    model words on DC inputs, difference to transistors
# ============================================================================
"""Words in LSB of 2 FS / 1024, with a word of 1 read as one full scale.

Scale and offset are left as they are, so words from the model and from the
transistors compare only when both are rebuilt with the same weights.
"""
import os
from dataclasses import dataclass

import numpy as np

from calib import CalibrationError, engine
from meas import convert
from model import model_sndr, run_model
from model.run_model import ModelError

RATIO = 0.5
TONE = "edge"
DC_RECORD = "DC test inputs"
LSB_PER_FULL_SCALE = convert.FULL_SCALE_V / convert.LSB_V


@dataclass
class ModelWords:
    weights: np.ndarray
    decisions: np.ndarray
    words_lsb: np.ndarray


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def checked_decisions(decisions, what):
    """A table of conversions by 12 decisions of +1 or -1."""
    try:
        table = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the {what} decisions are not numbers") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != run_model.DECISIONS:
        raise ModelError(f"the {what} decisions must be conversions by {run_model.DECISIONS} decisions, "
                         f"got shape {table.shape}")
    bad = np.argwhere((table != 1) & (table != -1))
    if len(bad):
        row, column = bad[0]
        raise ModelError(f"{what} decision y{column + 1} of conversion {row + 1} is {table[row, column]:g}, "
                         f"expected +1 or -1")
    return table


def checked_weights(weights):
    try:
        values = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the weights are not numbers") from None
    if values.shape != (run_model.DECISIONS,):
        raise ModelError(f"expected {run_model.DECISIONS} weights, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ModelError("every weight must be a positive finite number")
    return values


def checked_inputs_v(inputs_v):
    try:
        values = np.asarray(inputs_v, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the DC inputs are not numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("the DC inputs must be a non-empty list of finite voltages")
    return values


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------
def words_lsb(decisions, weights, what="model"):
    """Calibrated words sum a_i y_i in LSB, one per conversion."""
    return engine.reconstruct(checked_decisions(decisions, what), checked_weights(weights)) * LSB_PER_FULL_SCALE


def largest_difference(model_decisions, transistor_decisions, weights):
    """Largest |model word - transistor word| in LSB over the same inputs, same weights."""
    model = words_lsb(model_decisions, weights, "model")
    transistors = words_lsb(transistor_decisions, weights, "transistor")
    if model.shape != transistors.shape:
        raise ModelError(f"{model.size} model conversions against {transistors.size} transistor conversions")
    return float(np.max(np.abs(model - transistors)))


def model_words(parameters, inputs_v, seed, work):
    """Weights from the model's own tone record at 0.5, and its words on DC inputs in V.

    seed is the corner's, so the tone record and its weights are those that
    model_sndr finds at that corner with the same parameters.
    """
    inputs = checked_inputs_v(inputs_v)
    image = run_model.compile_bench(os.path.join(work, "image"))
    record = os.path.join(work, "record")
    os.makedirs(record, exist_ok=True)
    _, weights, refusal = model_sndr.tone_weights(image, record, parameters, RATIO, TONE, seed)
    if refusal:
        raise CalibrationError(refusal)
    decisions, _ = run_model.run_bench(image, record, parameters, inputs / convert.FULL_SCALE_V,
                                       model_sndr.record_seed(seed, DC_RECORD))
    return ModelWords(weights, decisions, words_lsb(decisions, weights))

