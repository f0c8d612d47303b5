# ============================================================================
# margin.py    control edge to phase edge timing margin
# ============================================================================
"""Smallest margin between a logic control edge and the phase it qualifies.

The deck writes edges.txt with lines 'phase NAME rise|fall TIME' for every
edge of p1 and p2 in a window, and 'edge SIGNAL rise|fall TIME' for control
edges.  A signal ending in _p2 qualifies p2, one ending in _p1 qualifies p1.
Each control edge must fall while its phase is low; its margin is the
shorter of the time since the phase last fell and the time until it next
rises.  An edge while the phase is high has a negative margin.
"""
import bisect

from meas import MeasurementError

# the deck presets each edge to 1 s, which a failed meas leaves in place
UNMEASURED_S = 0.5


def read_edges(path):
    """Phase edges by (phase, direction) and control edges as (signal, time)."""
    phases = {}
    controls = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4 or fields[0] not in ("phase", "edge") or fields[2] not in ("rise", "fall"):
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                time = float(fields[3])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: '{fields[3]}' is not a time") from None
            if time >= UNMEASURED_S:
                raise MeasurementError(f"{path}:{number}: a measurement did not run ({fields[1]} {fields[2]})")
            if fields[0] == "phase":
                phases.setdefault((fields[1], fields[2]), []).append(time)
            else:
                controls.append((fields[1], time))
    if not controls:
        raise MeasurementError(f"{path}: no control edge")
    return {key: sorted(times) for key, times in phases.items()}, controls


def qualified_phase(signal):
    if signal.endswith("_p2"):
        return "p2"
    if signal.endswith("_p1"):
        return "p1"
    raise MeasurementError(f"{signal}: not a phase qualifier (_p1 or _p2)")


def margin(time, rises, falls):
    """Margin of one control edge against the rises and falls of its phase."""
    before_rise = bisect.bisect_left(rises, time)
    before_fall = bisect.bisect_left(falls, time)
    if before_fall == 0 or before_rise == len(rises):
        raise MeasurementError(f"control edge at {time:.4e} s is not inside the phase edges written")
    last_fall = falls[before_fall - 1]
    last_rise = rises[before_rise - 1] if before_rise else None
    if last_rise is not None and last_rise > last_fall:
        return -(time - last_rise)
    return min(time - last_fall, rises[before_rise] - time)


def smallest_margin(phases, controls):
    """(margin in seconds, signal) of the worst control edge."""
    worst = None
    for signal, time in controls:
        phase = qualified_phase(signal)
        rises, falls = phases.get((phase, "rise")), phases.get((phase, "fall"))
        if not rises or not falls:
            raise MeasurementError(f"no {phase} edges written")
        value = margin(time, rises, falls)
        if worst is None or value < worst[0]:
            worst = (value, signal)
    return worst
