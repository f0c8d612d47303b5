#!/usr/bin/env python3
# ============================================================================
# settle.py    stored residue against its long-phase final value
# ============================================================================
"""error_pct of mdac_settle from the stored residues in stored.txt.

Each line is 'CASE normal|long VOLTS'.  The error of a case is the
difference between the residue stored after a normal phase and after a
long one, as a share of the long one.  error_pct is the worse case.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasurementError  # noqa: E402

CASES = ("transfer", "amplify")
SMALLEST_FINAL_V = 0.1


def read_stored(path):
    stored = {}
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 or fields[0] not in CASES or fields[1] not in ("normal", "long"):
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                stored[(fields[0], fields[1])] = float(fields[2])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: '{fields[2]}' is not a voltage") from None
    for case in CASES:
        for phase in ("normal", "long"):
            if (case, phase) not in stored:
                raise MeasurementError(f"{path}: no {phase} value for {case}")
    return stored


def errors_pct(stored):
    """Settling error of each case in percent of its final value."""
    result = {}
    for case in CASES:
        final = stored[(case, "long")]
        if abs(final) < SMALLEST_FINAL_V:
            raise MeasurementError(f"{case}: final value {final:.4g} V is not a full-scale step")
        result[case] = abs(stored[(case, "normal")] - final) / abs(final) * 100
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors = errors_pct(read_stored(os.path.join(folder, "stored.txt")))
    except MeasurementError as error:
        raise SystemExit(f"settle.py: {error}") from None
    for case, value in errors.items():
        print(f"error_{case}_pct = {value:.4g}")
    print(f"error_pct = {max(errors.values()):.4g}")


if __name__ == "__main__":
    main()
