# ============================================================================
# record.py    decision records in, weight files out
# ============================================================================
"""A record holds one conversion a line, y1 first, as +1 or -1 separated by
spaces. Lines starting with # are comments. A weight file holds one line a
weight: index, weight and its unsigned Q1.15 register code (a1 = 32768).
"""
import os

import numpy as np

from calib import CalibrationError
from calib.engine import DECISIONS

Q15_ONE = 1 << 15
Q15_MAX = (1 << 16) - 1
TOKENS = {"+1": 1, "1": 1, "-1": -1}


def read_record(path, decisions=DECISIONS):
    """Decisions of a record file, one conversion a row."""
    if not os.path.isfile(path):
        raise CalibrationError(f"{path}: no such file")
    rows = []
    try:
        with open(path, encoding="ascii") as handle:
            for number, line in enumerate(handle, 1):
                if line.startswith("#"):
                    continue
                fields = line.split()
                if not fields:
                    raise CalibrationError(f"{path}:{number}: empty line, expected {decisions} decisions")
                if len(fields) != decisions:
                    raise CalibrationError(f"{path}:{number}: {len(fields)} decisions, expected {decisions}")
                for index, field in enumerate(fields, 1):
                    if field not in TOKENS:
                        raise CalibrationError(
                            f"{path}:{number}: decision y{index} is {field!r}, expected +1 or -1")
                rows.append([TOKENS[field] for field in fields])
    except UnicodeDecodeError:
        raise CalibrationError(f"{path}: not a text record") from None
    if not rows:
        raise CalibrationError(f"{path}: no conversions")
    return np.array(rows, dtype=np.int8)


def q15(weight):
    """Unsigned Q1.15 code of a weight register."""
    code = int(round(weight * Q15_ONE))
    if not 0 <= code <= Q15_MAX:
        raise CalibrationError(f"weight {weight:.6g} does not fit the 16-bit unsigned Q1.15 register")
    return code


def write_weights(path, weights, header=()):
    """Write the weights once every code is known, so a refusal leaves no file."""
    codes = [q15(weight) for weight in weights]
    lines = [f"# {text}" for text in header]
    lines += [f"{index:2d}  {weight:.12f}  {code:5d}" for index, (weight, code) in enumerate(zip(weights, codes), 1)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
