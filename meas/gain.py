#!/usr/bin/env python3
# ============================================================================
# gain.py    interstage gain, reference step and offset
# ============================================================================
"""Stage figures of mdac_gain from the residues of two conversions.

The deck writes gain.dat with ngspice's wrdata, one (time, value) pair for
each name in COLUMNS on a uniform grid, and supply.txt with the mean VDD
current in uA.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasurementError, convert  # noqa: E402

COLUMNS = ("residue", "decision", "input", "track", "reference", "out_cm", "sum_cm", "sum_diff")
PERIOD = 1 / 260e3
AMPLIFY_CYCLES = 6
CONVERSIONS = 2

# operating point limits
COMMON_MODE_V = 30e-3
SUM_DIFFERENCE_V = 10e-3
CURRENT_RATIO = (9.0, 17.0)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------
def records(vectors, supply, period=PERIOD, cycles=AMPLIFY_CYCLES,
            residue_lead=20e-9, decision_lag=200e-9):
    """Input, residues x0..xn and decisions y1..yn of every conversion.

    Residues are read just before the end of their amplify phase, and each
    decision early in the phi2 that it steers, where the reference that the
    amplifying array took must agree with the comparator.
    """
    time = vectors["time"]
    starts = convert.tracking_ends(time, vectors["track"], supply / 2, period)
    found = []
    for start in starts:
        residue_times = start + np.arange(cycles + 1) * period + period / 2 - residue_lead
        decision_times = start + np.arange(1, cycles + 1) * period + decision_lag
        if residue_times[-1] > time[-1] or decision_times[-1] > time[-1]:
            continue
        number = len(found) + 1
        decisions = np.where(convert.sample(time, vectors["decision"], decision_times) > supply / 2, 1, -1)
        references = convert.sample(time, vectors["reference"], decision_times) / supply
        for cycle, (decision, reference) in enumerate(zip(decisions, references), 1):
            if abs(reference) < 0.5:
                raise MeasurementError(f"conversion {number}: no reference selected in cycle {cycle}")
            if np.sign(reference) != decision:
                raise MeasurementError(
                    f"conversion {number}: the reference of cycle {cycle} ({reference:+.2f} VDD) "
                    f"disagrees with the comparator's decision ({decision:+d})")
        after = start + (cycles + 1) * period + decision_lag
        if after <= time[-1] and abs(convert.sample(time, vectors["reference"], [after])[0]) > supply / 2:
            raise MeasurementError(
                f"conversion {number}: a reference is selected in cycle {cycles + 1}, "
                f"but {cycles} amplify cycles are expected")
        check_alive(vectors, residue_times, number)
        found.append({
            "start": start,
            "input": float(convert.sample(time, vectors["input"], [start])[0]) / convert.FULL_SCALE_V,
            "residues": convert.sample(time, vectors["residue"], residue_times) / convert.FULL_SCALE_V,
            "decisions": decisions,
        })
    if len(found) != CONVERSIONS:
        raise MeasurementError(f"{len(found)} whole conversions, expected {CONVERSIONS}")
    if np.sign(found[0]["input"]) == np.sign(found[1]["input"]):
        raise MeasurementError("the two inputs do not have opposite signs")
    return found


def check_alive(vectors, instants, number):
    """Refuse a record whose OTA is railed or whose loop is open."""
    time = vectors["time"]
    limits = {"out_cm": COMMON_MODE_V, "sum_cm": COMMON_MODE_V, "sum_diff": SUM_DIFFERENCE_V}
    for name, limit in limits.items():
        worst = float(np.max(np.abs(convert.sample(time, vectors[name], instants))))
        if worst > limit:
            raise MeasurementError(
                f"conversion {number}: {name} reaches {worst * 1e3:.1f} mV against {limit * 1e3:.0f} mV, "
                f"so the OTA is not at its operating point")


def check_current(supply_ua, bias_a):
    """Refuse a VDD current that is far from the bias mirror's design."""
    ratio = supply_ua * 1e-6 / bias_a
    low, high = CURRENT_RATIO
    if not low <= ratio <= high:
        raise MeasurementError(
            f"the MDAC draws {ratio:.2f} times IBIAS from VDD, outside {low:g} to {high:g}")


# ----------------------------------------------------------------------------
# Stage fit
# ----------------------------------------------------------------------------
def stage_rows(found):
    """Rows (x_(k-1), y_k, x_k) of array B (odd k) and array A (even k)."""
    rows = {"A": ([], [], []), "B": ([], [], [])}
    for record in found:
        residues, decisions = record["residues"], record["decisions"]
        for cycle in range(1, len(residues)):
            array = "B" if cycle % 2 else "A"
            rows[array][0].append(residues[cycle - 1])
            rows[array][1].append(decisions[cycle - 1])
            rows[array][2].append(residues[cycle])
    return rows


def stage_figures(found):
    """Gain, reference step and input-referred offset of each array."""
    fits = {}
    for array, columns in stage_rows(found).items():
        signs = set(int(value) for value in columns[1])
        if len(signs) < 2:
            raise MeasurementError(
                f"every decision before an amplify of array {array} is {signs.pop():+d}, "
                f"so its reference step and offset cannot be told apart")
        fits[array] = convert.fit_stage(*columns)
        if fits[array]["step"] <= 0:
            raise MeasurementError(f"array {array} has a reference step of {fits[array]['step']:+.4f}, "
                                   f"so its reference sign is inverted")
    offsets_mv = {array: fit["offset"] / fit["gain"] * convert.FULL_SCALE_V * 1e3
                  for array, fit in fits.items()}
    transfer = np.array([record["residues"][0] - record["input"] for record in found])
    return {
        "gain": [fits["A"]["gain"], fits["B"]["gain"]],
        "ref_step": [fits["A"]["step"], fits["B"]["step"]],
        "offset_mv": max(abs(value) for value in offsets_mv.values()),
        "offset_a_mv": offsets_mv["A"],
        "offset_b_mv": offsets_mv["B"],
        "transfer_offset_mv": float(np.mean(transfer)) * convert.FULL_SCALE_V * 1e3,
    }


def read_current(path):
    """Mean VDD current in uA, as the deck wrote it."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read().split()
    try:
        (value,) = text
        return float(value)
    except ValueError:
        raise MeasurementError(f"{path}: expected one number, found {text!r}") from None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) > 1:
        raise SystemExit("usage: gain.py")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_IBIAS") if name not in os.environ]
    if missing:
        raise SystemExit(f"gain.py: {', '.join(missing)} not set")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        bias = float(os.environ["SIGNOFF_IBIAS"])
        check_current(read_current(os.path.join(folder, "supply.txt")), bias)
        vectors = convert.read_wrdata(os.path.join(folder, "gain.dat"), COLUMNS)
        results = stage_figures(records(vectors, supply))
    except (MeasurementError, ValueError) as error:
        raise SystemExit(f"gain.py: {error}") from None
    for name, value in results.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")


if __name__ == "__main__":
    main(sys.argv)
