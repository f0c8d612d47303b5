# ============================================================================
# startup.py    output common-mode settling after power-up
# ============================================================================
"""settle_us, the output common mode after power-up.

The output common mode is read at the end of every clock phase, where the
switches are quiet.  The settling time runs from the supply reaching 90 %
of its final value to the first phase end after which every reading stays
within 10 mV of VCM.
"""
import numpy as np

from meas import MeasurementError
from meas.convert import sample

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
