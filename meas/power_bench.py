#!/usr/bin/env python3
# ============================================================================
# power_bench.py    adc_power, analog and logic runs side by side
# ============================================================================
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasurementError, power, spice  # noqa: E402
from meas.convert import FULL_SCALE_V, read_wrdata  # noqa: E402
from meas.spice import run_decks  # noqa: E402

PERIOD = 1 / 260e3
INPUT_V = 0.17
GAIN = 1.85
REFERENCE = 1.03
COMMON_WINDOW_V = 30e-3
BIAS_TOLERANCE = 0.1

DECKS = {
    "analog": os.path.join("benches", "adc_power_analog.sp"),
    "logic": os.path.join("benches", "adc_power_logic.sp"),
}
LOGIC_NETLIST = os.path.join("build", "logic", "legato_ctrl.spice")
ANALOG_COLUMNS = ("isup", "irefp", "irefn", "icm", "iibias", "track", "common", "vcm", "decision")
WORD_BITS = tuple(f"d{bit}" for bit in range(11, -1, -1))
LOGIC_COLUMNS = ("isup", "ph1", "atrk_p1", "dvalid") + WORD_BITS


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def ideal_decisions(value_v, count=12, gain=GAIN, reference=REFERENCE):
    """Decisions y1 to y12 of an ideal stage for a DC input, 1 for +1."""
    residue = value_v / FULL_SCALE_V
    decisions = []
    for _ in range(count):
        decision = 1 if residue >= 0 else -1
        decisions.append(1 if decision > 0 else 0)
        residue = gain * residue - (gain - 1) * reference * decision
    return decisions


def deck(name, header, netlist, root, parameters):
    """One bench deck with the corner's header, the cells and its parameters."""
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    return spice.bench_deck(os.path.join(root, DECKS[name]), root, header, netlist, [f".param {values}"])


def missing_cells(logic_text, cells_text):
    """Kit cells that the synthesised logic instantiates and the netlist lacks."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", cells_text, re.M | re.I)}
    used = set()
    for line in logic_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 1:
            used.add(fields[-1].lower())
    return sorted(used - defined)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def analog_figures(path, supply, bias):
    """Power parts of the analog run over its first whole conversion."""
    record = read_wrdata(path, ANALOG_COLUMNS)
    time = record["time"]
    start = power.first_tracking_end(time, record["track"], supply / 2, PERIOD)
    start, stop = power.window(start, PERIOD, time)

    # operating point over the window
    common = power.mean(time, record["common"] - record["vcm"], start, stop)
    if abs(common) > COMMON_WINDOW_V:
        raise MeasurementError(f"the OTA output common mode lies {common * 1e3:+.1f} mV from VCM over "
                               f"the window, so the OTA is not at its working point")
    vcm = power.mean(time, record["vcm"], start, stop)
    if abs(vcm - supply / 2) > COMMON_WINDOW_V:
        raise MeasurementError(f"VCM is {vcm:.4f} V over the window, not near half the supply")
    bias_current = power.mean(time, record["iibias"], start, stop)
    if abs(bias_current / bias - 1) > BIAS_TOLERANCE:
        raise MeasurementError(f"IBIAS carries {bias_current * 1e6:.3f} uA against {bias * 1e6:.3f} uA "
                               f"from the bench, so the bias mirror is not working")
    if power.edge_count(time, record["decision"], supply / 2, start, stop) == 0:
        raise MeasurementError("the decision never changes in the window, so the comparator is not deciding")

    charges = {"vdd": power.charge(time, record["isup"], start, stop),
               "ibias": power.charge(time, record["iibias"], start, stop)}
    for name, column in (("refp", "irefp"), ("refn", "irefn"), ("vcm", "icm")):
        charges[name] = power.moved_charge(time, record[column], start, stop)
    parts = power.analog_parts(charges, supply)
    return parts, {"start": start, "common_mv": common * 1e3, "bias_ua": bias_current * 1e6}


def logic_figures(path, supply, decisions):
    """Power of the logic run over its first conversion after reset."""
    record = read_wrdata(path, LOGIC_COLUMNS)
    time = record["time"]
    tracked = power.first_tracking_end(time, record["atrk_p1"], supply / 2, PERIOD)
    start = power.phase_end_before(time, record["ph1"], supply / 2, tracked)
    start, stop = power.window(start, PERIOD, time)

    # the word of that conversion, shown until the next one ends
    instant = stop - 0.1e-6
    word = [int(power.level_at(time, record[bit], instant) > supply / 2) for bit in WORD_BITS]
    if word != list(decisions):
        raise MeasurementError(f"D is {''.join(map(str, word))} at the end of the window, "
                               f"not the decisions {''.join(map(str, decisions))}")
    if power.level_at(time, record["dvalid"], instant) < supply / 2:
        raise MeasurementError("DVALID is low at the end of the window")

    drawn = power.drawn_charge("the logic supply", power.charge(time, record["isup"], start, stop))
    return drawn * supply * power.SAMPLE_RATE * 1e6, {"start": start}


def main():
    corner = spice.command_environment("power_bench.py", numbers=("VDD", "IBIAS"))
    folder, header, netlist = corner["folder"], corner["header"], corner["netlist"]
    supply, bias = corner["vdd"], corner["ibias"]
    root = os.getcwd()
    decisions = ideal_decisions(INPUT_V)
    try:
        missing = missing_cells(open(os.path.join(root, LOGIC_NETLIST)).read(), open(netlist).read())
        if missing:
            raise MeasurementError(f"the bench's cell list lacks {', '.join(missing)}, which the logic uses")
        texts = {
            "analog": deck("analog", header, netlist, root, {"vin": INPUT_V}),
            "logic": deck("logic", header, netlist, root,
                          {f"y{index}": value for index, value in enumerate(decisions, 1)}),
        }
        places, cpu = run_decks(texts, folder)
        parts, analog = analog_figures(os.path.join(places["analog"], "power_analog.dat"), supply, bias)
        logic_uw, logic = logic_figures(os.path.join(places["logic"], "power_logic.dat"), supply, decisions)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"power_bench.py: {error}") from None

    analog_uw = sum(parts.values())
    print(f"note: analog window from {analog['start'] * 1e6:.3f} us, output common mode "
          f"{analog['common_mv']:+.1f} mV from VCM, IBIAS {analog['bias_ua']:.3f} uA")
    print(f"note: logic window from {logic['start'] * 1e6:.3f} us, D = {''.join(map(str, decisions))}")
    print(f"note: CPU time {cpu['analog']:.0f} s for the analog run, {cpu['logic']:.0f} s for the logic run")
    print("note: logic_uw is the control logic alone, until the weighted sum is built")
    print("note: reference and VCM charge moved either way is costed at VDD, and the IBIAS current is taken out of vdd_uw")
    for name, value in parts.items():
        print(f"{name} = {value:.6g}")
    print(f"analog_uw = {analog_uw:.6g}")
    print(f"logic_uw = {logic_uw:.6g}")
    print(f"power_uw = {analog_uw + logic_uw:.6g}")


if __name__ == "__main__":
    main()
