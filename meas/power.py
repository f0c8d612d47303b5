# ============================================================================
# power.py    charge and power from sampled supply currents
# ============================================================================
"""Energy of one conversion from the bench currents of a transient.

Currents are taken at every time point that ngspice kept, which crowd at
the clock edges, so they are integrated over time and never averaged over
points.  A window holds a whole number of clock periods and starts where
input tracking ends.
"""
import numpy as np

from meas import MeasurementError
from meas.convert import falling_edges, rising_edges, tracking_ends

CYCLES = 13
SAMPLE_RATE = 20e3


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
def checked_record(time, *signals):
    """Arrays of a record, refused when short, unequal, not finite or unordered."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("the record has fewer than two time points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasurementError(f"a signal has {array.size} points against {time.size} time points")
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasurementError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase through the record")
    return (time, *arrays)


def window(start, period, time, cycles=CYCLES):
    """Start and end of cycles whole periods from start, inside the record."""
    time = np.asarray(time, dtype=float)
    if not (np.isfinite(start) and period > 0 and cycles > 0):
        raise MeasurementError(f"no window from start {start} with period {period}")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"the window from {start * 1e6:.3f} to {stop * 1e6:.3f} us runs past the record, "
            f"which holds {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    return start, stop


def first_tracking_end(time, track, threshold, period):
    """End of the first whole tracking phase: the start of the first conversion."""
    time, track = checked_record(time, track)
    ends = tracking_ends(time, track, threshold, period)
    if ends.size == 0:
        raise MeasurementError("input tracking never ends in the record")
    return float(ends[0])


def phase_end_before(time, phase, threshold, instant):
    """Last fall of a clock phase at or before instant."""
    time, phase = checked_record(time, phase)
    falls = falling_edges(time, phase, threshold)
    falls = falls[falls <= instant]
    if falls.size == 0:
        raise MeasurementError(f"the phase never falls before {instant * 1e6:.3f} us")
    return float(falls[-1])


def edge_count(time, signal, threshold, start, stop):
    """Rises and falls of a logic signal inside a window."""
    time, signal = checked_record(time, signal)
    edges = np.concatenate([rising_edges(time, signal, threshold), falling_edges(time, signal, threshold)])
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def level_at(time, signal, instant):
    """A signal at one instant inside the record."""
    time, signal = checked_record(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant * 1e6:.3f} us lies outside the record")
    return float(np.interp(instant, time, signal))


# ----------------------------------------------------------------------------
# Charge and power
# ----------------------------------------------------------------------------
def charge(time, current, start, stop):
    """Integral of a current from start to stop, with the ends interpolated."""
    time, current = checked_record(time, current)
    if not start < stop:
        raise MeasurementError(f"the window ends at {stop} s, not after its start at {start} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the integration window runs past the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]])
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def moved_charge(time, current, start, stop):
    """Charge carried in either direction from start to stop."""
    time, current = checked_record(time, current)
    return charge(time, np.abs(current), start, stop)


def mean(time, signal, start, stop):
    """Time average of a signal over a window."""
    return charge(time, signal, start, stop) / (stop - start)


def drawn_charge(name, value):
    """A supply charge, which must flow into the circuit."""
    if not value > 0:
        raise MeasurementError(f"{name} delivers {value:.4g} C, so it draws no current from its source")
    return value


def analog_parts(charges, supply, rate=SAMPLE_RATE):
    """Power parts in uW of the analog run from its charges over one conversion.

    vdd and ibias are net charges drawn.  The bias current reaches IBIAS from
    VDD through the bias mirror, so its share is moved from the VDD part to
    its own.  refp, refn and vcm are charges moved in either direction, all
    costed at VDD, because a buffer on the supplying chip spends its own
    supply current to source or to sink them.
    """
    for name in ("vdd", "refp", "refn", "vcm", "ibias"):
        if name not in charges or not np.isfinite(charges[name]):
            raise MeasurementError(f"no charge for {name}")
    for name in ("refp", "refn", "vcm"):
        if charges[name] < 0:
            raise MeasurementError(f"the charge moved through {name} is negative ({charges[name]:.4g} C)")
    if not (supply > 0 and rate > 0):
        raise MeasurementError("supply and conversion rate must be positive")
    total = drawn_charge("VDD", charges["vdd"])
    bias = drawn_charge("IBIAS", charges["ibias"])
    if bias > total:
        raise MeasurementError("IBIAS carries more charge than VDD delivers")
    scale = 1e6 * supply * rate
    return {
        "vdd_uw": (total - bias) * scale,
        "ref_uw": (charges["refp"] + charges["refn"]) * scale,
        "vcm_uw": charges["vcm"] * scale,
        "ibias_uw": bias * scale,
    }
