#!/usr/bin/env python3
# ============================================================================
# gain.py    interstage gain, reference step and offset
# ============================================================================
"""Stage figures of mdac_gain from the residues of a few conversions."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import convert  # noqa: E402


def stage_figures(records):
    """Gain, reference step and input-referred offset of each array."""
    fits = convert.stage_fits(records)
    transfer = np.array([record["residues"][0] - record["input"] for record in records])
    offsets_mv = {array: fit["offset"] / fit["gain"] * convert.FULL_SCALE_V * 1e3
                  for array, fit in fits.items()}
    return {
        "gain": [fits["A"]["gain"], fits["B"]["gain"]],
        "ref_step": [fits["A"]["step"], fits["B"]["step"]],
        "offset_mv": max(abs(value) for value in offsets_mv.values()),
        "offset_a_mv": offsets_mv["A"],
        "offset_b_mv": offsets_mv["B"],
        "transfer_offset_mv": float(np.mean(transfer)) * convert.FULL_SCALE_V * 1e3,
    }


def main(argv):
    if len(argv) > 1:
        raise SystemExit("usage: gain.py")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        vectors = convert.read_wrdata(os.path.join(folder, "convert.dat"))
        records = convert.conversions(vectors, 1 / 260e3, supply)
        if len(records) != 1:
            raise convert.MeasurementError(f"{len(records)} whole conversions, expected one")
        results = stage_figures(records)
    except (convert.MeasurementError, KeyError, ValueError) as error:
        raise SystemExit(f"gain.py: {error}") from None
    for name, value in results.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")


if __name__ == "__main__":
    main(sys.argv)
