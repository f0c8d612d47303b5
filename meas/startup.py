#!/usr/bin/env python3
# ============================================================================
# startup.py    output common-mode settling after power-up
# ============================================================================
"""settle_us of the startup bench.

The output common mode is read at the end of every clock phase, where the
switches are quiet.  The settling time runs from the supply reaching 90 %
of its final value to the first phase end after which every reading stays
within 10 mV of VCM.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasurementError  # noqa: E402
from meas.convert import read_wrdata, sample  # noqa: E402

COLUMNS = ("supply", "common", "vcm")
WINDOW_V = 10e-3
SUPPLY_SHARE = 0.9


def settling_time(vectors, period, clock_delay, lead=20e-9):
    """Seconds from 90 % supply to the common mode staying within the window."""
    time = vectors["time"]
    final = vectors["supply"][-1]
    reached = np.nonzero(vectors["supply"] >= SUPPLY_SHARE * final)[0]
    if reached.size == 0:
        raise MeasurementError("the supply never reaches 90 % of its final value")
    start = time[reached[0]]
    first = int(np.ceil((start + lead - clock_delay) / (period / 2)))
    edges = clock_delay + np.arange(first, int((time[-1] - clock_delay) / (period / 2)) + 1) * period / 2
    instants = edges - lead
    instants = instants[(instants >= start) & (instants <= time[-1])]
    if instants.size < 4:
        raise MeasurementError("fewer than four phase ends after the supply is up")
    error = sample(time, vectors["common"], instants) - sample(time, vectors["vcm"], instants)
    outside = np.nonzero(np.abs(error) > WINDOW_V)[0]
    if outside.size and outside[-1] >= instants.size - 3:
        raise MeasurementError(
            f"the common mode is still {error[-1] * 1e3:+.1f} mV off VCM at the end of the record")
    settled = instants[outside[-1] + 1] if outside.size else instants[0]
    return settled - start


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: startup.py CLOCK_DELAY_S")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        clock_delay = float(argv[1])
        vectors = read_wrdata(os.path.join(folder, "startup.dat"), COLUMNS)
        seconds = settling_time(vectors, 1 / 260e3, clock_delay)
    except (MeasurementError, ValueError) as error:
        raise SystemExit(f"startup.py: {error}") from None
    print(f"settle_us = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv)
