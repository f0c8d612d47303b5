# ============================================================================
# blocks.py    block simulations behind the loop model's parameters
# ============================================================================
"""Parameters of the loop model at one corner, in full-scale units, from
simulations of the blocks at that corner.

Each total of the noise decks is the noise of a stored sample with the kT/C
of the array that stores it. The input's own kT/C and the transfer both land
on x0 before any decision, so they join in transfer_noise, and sample_noise
stays zero because every resampling is already inside a total.

The noise decks run at 85 C, the temperature of the noise row, whatever the
corner's own. Below it the track deck finds no operating point of its own
(ngspice falls back to a transient one, with the OTA outputs 0.2 to 0.4 V
above VCM), and 85 C gives the most kT.

The comparator's noise is an estimate from its input pair. The pair alone,
as the comparator cell draws it, is biased as in evaluation (clock high,
inputs at VCM, drains held at three quarters of VDD), and .noise gives its
input-referred density S(f). The pair integrates for the time T that its
drains take to fall from VDD to VDD/2 in a transient of the whole
comparator, so the estimate is sqrt(S(f) f) at f = 1/(2T), the noise
bandwidth of an integration over T.
"""
import math
import os
import re
import threading
from dataclasses import dataclass

import numpy as np

from meas import MeasurementError, convert, gain, noise, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULL_SCALE_V = convert.FULL_SCALE_V

GAIN_DECK = os.path.join("benches", "mdac_gain.sp")
COMPARATOR_DECK = os.path.join("benches", "comp_offset.sp")

# comparator search
SEARCH_LIMIT_V = 60e-3
SEARCH_STEPS = 10
SEARCH_FIGURES = ("q_low", "q_high", "threshold_mv")
INTEGRATION_FILE = "integration.dat"
INTEGRATION_COLUMNS = ("clock", "drains")

# MDAC noise
NOISE_TEMPERATURE = 85
NOISE_HEADER = "noise_header.spice"
TEMPERATURE = re.compile(r"^\.temp\b.*$", re.M | re.I)

# input pair
PAIR_CELL = "comp"
PAIR_GATES = ("INP", "INN")
PAIR_CLOCK = "CLK"
PAIR_DRAIN_SHARE = 0.75
PAIR_FILE = "pair_noise.dat"
DEVICE = re.compile(r"^\s*[XM]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_lanes(lanes, folder):
    """Run each lane's decks in turn and the lanes side by side; give folders and CPU seconds."""
    places, cpu, errors = {}, {}, []

    def work(lane):
        try:
            for name, text in lane:
                found, seconds = spice.run_decks({name: text}, folder)
                places.update(found)
                cpu.update(seconds)
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=work, args=(lane,)) for lane in lanes]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return places, cpu


def read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# MDAC stage and transfer
# ----------------------------------------------------------------------------
def gain_deck(root, header, netlist):
    return spice.bench_deck(os.path.join(root, GAIN_DECK), root, header, netlist)


def transfer_line(found):
    """Gain and offset of x0 = g0 vin + e0 through the inputs of the conversions."""
    inputs = np.array([record["input"] for record in found], dtype=float)
    first = np.array([record["residues"][0] for record in found], dtype=float)
    if len(inputs) < 2 or np.ptp(inputs) < 0.1:
        raise MeasurementError("the transfer needs two conversions with inputs at least 0.1 FS apart")
    slope, intercept = np.polyfit(inputs, first, 1)
    return {"gain": float(slope), "offset": float(intercept)}


def stage_parameters(place, supply):
    """Stage figures and transfer line of the gain deck's run in place."""
    vectors = convert.read_wrdata(os.path.join(place, "gain.dat"), gain.COLUMNS)
    found = gain.records(vectors, supply)
    return gain.stage_figures(found), transfer_line(found)


# ----------------------------------------------------------------------------
# Comparator offset and integration time
# ----------------------------------------------------------------------------
def set_input(variable):
    return [f"let half = {variable} / 2",
            "let halfn = -half",
            "alter Vinp dc = $&half",
            "alter Vinn dc = $&halfn"]


def decide(result):
    """A fresh run, read 1.3 us after the clock's first rise, whose decision goes into result."""
    return ["tran 2n 1.5u 0 10n",
            f"let {result} = v(q)[length(v(q)) - 1] gt v(mid)[0]",
            "destroy all"]


def search_control(limit=SEARCH_LIMIT_V, steps=SEARCH_STEPS):
    """Ends of the search, a bisection between them, and a run at the threshold."""
    return [
        ".control",
        "set num_threads=1",
        "option noinit",
        "",
        "* Every vector is made before the first analysis, because destroy all",
        "* removes those that a let makes while a transient plot is current.",
        *[f"let {name} = 0" for name in ("vin", "half", "halfn", "decision", "q_low", "q_high", "step",
                                         "threshold", "threshold_mv", "apart")],
        f"let low = {-limit:g}",
        f"let high = {limit:g}",
        "",
        "* ends of the search",
        "let vin = low",
        *set_input("vin"),
        *decide("q_low"),
        "let vin = high",
        *set_input("vin"),
        *decide("q_high"),
        'echo "q_low = $&q_low"',
        'echo "q_high = $&q_high"',
        "",
        "* bisection, only between ends that decide opposite ways",
        "let apart = q_high and not(q_low)",
        "if apart",
        f"  while step < {steps}",
        "    let vin = (low + high) / 2",
        *["    " + line for line in set_input("vin")],
        *["    " + line for line in decide("decision")],
        "    if decision",
        "      let high = vin",
        "    else",
        "      let low = vin",
        "    end",
        "    let step = step + 1",
        "  end",
        "  let threshold = (low + high) / 2",
        "  let threshold_mv = threshold * 1e3",
        '  echo "threshold_mv = $&threshold_mv"',
        "",
        "  * drains of the input pair through the second evaluation",
        *["  " + line for line in set_input("threshold")],
        "  tran 1n 4.2u 3.9u 10n",
        "  let drains = (v(xdut.dn) + v(xdut.dp)) / 2",
        f"  wrdata {INTEGRATION_FILE} v(clk) drains",
        "end",
        ".endc",
        ".end",
    ]


def comparator_deck(root, header, netlist, limit=SEARCH_LIMIT_V, steps=SEARCH_STEPS):
    """The comparator bench's circuit with a search of its own."""
    text = spice.bench_deck(os.path.join(root, COMPARATOR_DECK), root, header, netlist)
    circuit, found, _ = text.partition("\n.control")
    if not found:
        raise MeasurementError(f"{COMPARATOR_DECK} has no .control block to replace")
    return "\n".join([circuit, *search_control(limit, steps), ""])


def printed_figures(log, names, source):
    """The figures name = number that a log prints, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S*)\s*$", log, re.M)
        if len(values) != 1:
            raise MeasurementError(f"{source}: expected one line {name} = number, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasurementError(f"{source}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{source}: {name} is {values[0]}")
    return found


def comparator_threshold(log, source="comparator"):
    """Differential input in V above which the comparator decides +1."""
    ends = printed_figures(log, SEARCH_FIGURES[:2], source)
    if not set(ends.values()) <= {0.0, 1.0}:
        raise MeasurementError(f"{source}: the decisions at the ends of the search are {ends}, not 0 or 1")
    low, high = int(ends["q_low"]), int(ends["q_high"])
    if low == high:
        raise MeasurementError(f"{source}: the comparator decides {'+1' if high else '-1'} at both ends "
                               f"of the search (+/-{SEARCH_LIMIT_V * 1e3:g} mV), so it is stuck")
    if low > high:
        raise MeasurementError(f"{source}: the comparator decides +1 at {-SEARCH_LIMIT_V * 1e3:g} mV "
                               f"and -1 at +{SEARCH_LIMIT_V * 1e3:g} mV, so its inputs are swapped")
    return printed_figures(log, SEARCH_FIGURES[2:], source)["threshold_mv"] * 1e-3


def integration_time(vectors, supply):
    """Time from the clock's rise through VDD/2 to the drains' mean falling through VDD/2."""
    time, clock, drains = vectors["time"], vectors["clock"], vectors["drains"]
    rises = convert.rising_edges(time, clock, supply / 2)
    if rises.size != 1:
        raise MeasurementError(f"expected one rise of the comparator clock, found {rises.size}")
    falls = convert.falling_edges(time, drains, supply / 2)
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasurementError("the input pair's drains never fall through VDD/2 after the clock rises")
    return float(falls[0] - rises[0])


# ----------------------------------------------------------------------------
# Comparator input pair
# ----------------------------------------------------------------------------
def subcircuit_lines(text, name):
    """Body lines of subcircuit name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s[^\n]*\n(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return found.group(1).splitlines()


def input_pair(text, cell=PAIR_CELL):
    """Devices of the comparator's input pair and its clocked tail, and the pair's drains."""
    devices = [(line, DEVICE.match(line)) for line in subcircuit_lines(text, cell)]
    devices = [(line, match.groups()) for line, match in devices if match]
    pair = {gate: [(line, nodes) for line, nodes in devices if nodes[1].upper() == gate] for gate in PAIR_GATES}
    for gate, found in pair.items():
        if len(found) != 1:
            raise MeasurementError(f"{cell}: expected one device with its gate on {gate}, found {len(found)}")
    (line_p, nodes_p), = pair["INP"]
    (line_n, nodes_n), = pair["INN"]
    if nodes_p[2] != nodes_n[2]:
        raise MeasurementError(f"{cell}: the input devices have sources {nodes_p[2]} and {nodes_n[2]}, "
                               f"not one common tail")
    tails = [line for line, nodes in devices if nodes[0] == nodes_p[2] and nodes[1].upper() == PAIR_CLOCK]
    if len(tails) != 1:
        raise MeasurementError(f"{cell}: expected one clocked device on the tail {nodes_p[2]}, found {len(tails)}")
    return [line_p, line_n, tails[0]], (nodes_p[0], nodes_n[0])


def pair_deck(header, netlist_text, share=PAIR_DRAIN_SHARE):
    """A .noise deck of the input pair alone, its drain currents sensed as one voltage."""
    lines, (drain_p, drain_n) = input_pair(netlist_text)
    return "\n".join([
        "comparator_pair: input-referred noise of the comparator's input pair",
        f".include {header}",
        f".subckt comparator_pair {drain_p} {drain_n} INP INN CLK VDD VSS",
        *lines,
        ".ends comparator_pair",
        "Vclk clk 0 {vdd}",
        "Vcm cm 0 {vdd/2}",
        "Vinp inp cm dc 0 ac 1",
        "Vinn inn cm dc 0",
        f"Vdrain drain 0 {{{share:g}*vdd}}",
        "Vsense_p drain drain_p 0",
        "Vsense_n drain drain_n 0",
        "Vdd vdd 0 {vdd}",
        "Xpair drain_p drain_n inp inn clk vdd 0 comparator_pair",
        "Bsense sense 0 v = i(Vsense_p) - i(Vsense_n)",
        ".control",
        "set num_threads=1",
        "op",
        "noise v(sense) Vinp dec 10 1e6 1e11",
        "setplot noise1",
        f"wrdata {PAIR_FILE} inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def read_density(path):
    """Frequencies and input-referred density in V/sqrt(Hz) of a wrdata file."""
    vectors = convert.read_wrdata(path, ("density",))
    if np.any(vectors["time"] <= 0) or np.any(vectors["density"] <= 0):
        raise MeasurementError(f"{path}: a frequency or a noise density is not positive")
    return vectors["time"], vectors["density"]


def integrated_noise(frequency, density, integration):
    """sqrt(S(f) f) at f = 1/(2T), the noise of an integration over T."""
    bandwidth = 1 / (2 * integration)
    if not frequency[0] <= bandwidth <= frequency[-1]:
        raise MeasurementError(f"the bandwidth {bandwidth:.3g} Hz lies outside the noise sweep "
                               f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    at = np.exp(np.interp(np.log(bandwidth), np.log(frequency), np.log(density)))
    return float(at * math.sqrt(bandwidth))


# ----------------------------------------------------------------------------
# MDAC noise
# ----------------------------------------------------------------------------
def header_at(header, temperature, path):
    """A copy of the corner's header at another temperature."""
    text = read_text(header)
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{header}: expected one .temp line, found {len(found)}")
    with open(path, "w") as handle:
        handle.write(TEMPERATURE.sub(f".temp {temperature:g}", text))
    return path


def noise_decks(header, netlist):
    return {f"noise_{name}": noise.deck(name, header, netlist, closed, phase, array)
            for name, (closed, phase, array) in noise.CONFIGURATIONS.items()}


def noise_totals(places):
    """Stored-sample noise in V rms of each configuration, operating points checked."""
    totals = {}
    for name in noise.CONFIGURATIONS:
        log = read_text(os.path.join(places[f"noise_{name}"], "run.log"))
        try:
            noise.operating_point(log, name)
            totals[name] = noise.total(log, name)
        except noise.NoiseError as error:
            raise MeasurementError(str(error)) from None
    return totals


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def loop_parameters(stage, transfer, threshold, comparator_noise, totals):
    """The model's parameters in full-scale units from the block figures in volts."""
    gain_a, gain_b = stage["gain"]
    step_a, step_b = stage["ref_step"]
    return {
        "gain_a": gain_a,
        "gain_b": gain_b,
        "ref_step_a": step_a,
        "ref_step_b": step_b,
        "offset_a": stage["offset_a_mv"] * 1e-3 / FULL_SCALE_V * gain_a,
        "offset_b": stage["offset_b_mv"] * 1e-3 / FULL_SCALE_V * gain_b,
        "transfer_gain": transfer["gain"],
        "transfer_offset": transfer["offset"],
        "transfer_noise": math.hypot(totals["track"], totals["transfer"]) / FULL_SCALE_V,
        "stage_noise": totals["amplify"] / FULL_SCALE_V,
        "sample_noise": 0.0,
        "comp_offset": -threshold / FULL_SCALE_V,
        "comp_noise": comparator_noise / FULL_SCALE_V,
    }


@dataclass
class Blocks:
    parameters: dict
    figures: dict
    cpu: dict


def simulate(header, netlist, folder, supply, root=ROOT):
    """Run the block decks at one corner, two at a time, and give the model's parameters.

    The gain deck takes most of the time, so it has a lane of its own and the
    comparator and noise decks follow one another in the other.
    """
    netlist_text = read_text(netlist)
    os.makedirs(folder, exist_ok=True)
    noise_header = header_at(header, NOISE_TEMPERATURE, os.path.join(folder, NOISE_HEADER))
    lanes = [
        [("gain", gain_deck(root, header, netlist))],
        [("comparator", comparator_deck(root, header, netlist)),
         ("pair", pair_deck(header, netlist_text)),
         *noise_decks(noise_header, netlist).items()],
    ]
    places, cpu = run_lanes(lanes, folder)

    stage, transfer = stage_parameters(places["gain"], supply)
    threshold = comparator_threshold(read_text(os.path.join(places["comparator"], "run.log")))
    vectors = convert.read_wrdata(os.path.join(places["comparator"], INTEGRATION_FILE), INTEGRATION_COLUMNS)
    integration = integration_time(vectors, supply)
    comparator_noise = integrated_noise(*read_density(os.path.join(places["pair"], PAIR_FILE)), integration)
    totals = noise_totals(places)

    figures = {"comp_integration_ns": integration * 1e9,
               **{f"{name}_uv": value * 1e6 for name, value in totals.items()}}
    return Blocks(loop_parameters(stage, transfer, threshold, comparator_noise, totals), figures, cpu)


def corner_parameters(header, netlist, folder, supply, root=ROOT):
    """The loop model's parameters at the corner of header and netlist, supply in V."""
    return simulate(header, netlist, folder, supply, root).parameters
