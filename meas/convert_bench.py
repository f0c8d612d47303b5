#!/usr/bin/env python3
# ============================================================================
# convert_bench.py    adc_convert parts run side by side
# ============================================================================
"""The whole-converter bench, run as ngspice processes side by side.

Every part starts from its own supply ramp and converts its inputs in turn.
The typical corner takes five DC inputs from -0.5 V to +0.5 V and the
over-range pair (+0.6 V, then -0.5 V) in three parts; the other corners take
-0.5 V, near 0 and +0.5 V in one part and the over-range pair in another.
Words are rebuilt from stage fits over every part, the control margin comes
from the first part, and settle_us is the slowest power-up of the parts that
start inside full scale.
"""
import os
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from calib import CalibrationError  # noqa: E402
from meas import MeasurementError, convert, margin, spice, startup  # noqa: E402
from model import agreement, blocks, model_sndr  # noqa: E402
from model.run_model import ModelError  # noqa: E402

DECK = os.path.join("benches", "adc_convert.sp")
PARTS = {
    "typ": ((-0.5, -0.25, 0.002), (0.25, 0.5), (0.6, -0.5)),
    "other": ((-0.5, 0.002, 0.5), (0.6, -0.5)),
}
PERIOD = 1 / 260e3
CLOCK_DELAY = 0.2e-6
HOLD_BEFORE_SAMPLE = 30e-6


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def input_sources(values):
    """Vinp and Vinn for one part: value k is held from 30 us before sample k."""
    lines = []
    for name, sign in (("Vinp vinp_src", "+"), ("Vinn vinn_src", "-")):
        points = [f"0 0 {{tramp}} {{vdd/2 {sign} ({values[0]})/2}}"]
        for index in range(1, len(values)):
            move = f"tsample0 + {index}*tconv - {HOLD_BEFORE_SAMPLE:g}"
            points.append(f"{{{move}}} {{vdd/2 {sign} ({values[index - 1]})/2}}"
                          f" {{{move} + 1u}} {{vdd/2 {sign} ({values[index]})/2}}")
        lines.append(f"{name} 0 pwl(" + "\n+ ".join(points) + ")")
    return lines


def part_deck(values, header, netlist, root, edges=False):
    """The bench deck for one part, converting values in turn; edges writes the control edges."""
    return spice.bench_deck(os.path.join(root, DECK), root, header, netlist,
                            [f".param nconv={len(values)} edges={int(edges)}", *input_sources(values)])


def run_parts(folder, parts, header, netlist, root):
    """Run every part at once, the first one writing the control edges; return folders and CPU seconds."""
    texts = {f"part{index}": part_deck(values, header, netlist, root, edges=index == 0)
             for index, values in enumerate(parts)}
    places, cpu = spice.run_decks(texts, folder)
    return [places[name] for name in texts], [cpu[name] for name in texts]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def combine(parts_records, parts):
    """Records of every part in order, and their nominal inputs."""
    records, nominal = [], []
    for values, found in zip(parts, parts_records, strict=True):
        if len(found) < len(values):
            raise MeasurementError(f"a part gave {len(found)} conversions, expected {len(values)}")
        records += found[:len(values)]
        nominal += list(values)
    return records, nominal


def over_range(values):
    """Indices of the inputs beyond full scale."""
    return [index for index, value in enumerate(values) if abs(value) > convert.FULL_SCALE_V + 1e-9]


def power_up(vectors, values, records, period=PERIOD, clock_delay=CLOCK_DELAY):
    """settle_us of one part, read up to its first over-range conversion.

    The output common mode may leave the 10 mV window while an over-range
    input drives the OTA into its rails, so the record is cut there.
    """
    over = over_range(values)
    if over == [0]:
        raise MeasurementError("the part starts with an over-range input, so it gives no power-up figure")
    if over:
        end = records[over[0]]["start"]
        keep = vectors["time"] <= end
        vectors = {name: vector[keep] for name, vector in vectors.items()}
    return startup.settling_time(vectors, period, clock_delay) * 1e6


# ----------------------------------------------------------------------------
# Model at the same corner
# ----------------------------------------------------------------------------
def model_blocks(header, netlist, folder, supply, found):
    """Block simulations for the model, run beside the parts; the result lands in found."""
    try:
        found["blocks"] = blocks.simulate(header, netlist, os.path.join(folder, "blocks"), supply)
    except Exception as error:  # handed to the main thread, which stops the bench with it
        found["error"] = MeasurementError(f"the model's block simulations failed: {error}")


def model_difference(parameters, records, nominal, seed, folder):
    """Largest model-transistor word difference in LSB over the DC inputs inside full scale.

    Both word sets are rebuilt with the weights that the calibration finds on
    the model's own tone record, and the model converts the inputs that the
    transistors sampled.
    """
    inside = [index for index, value in enumerate(nominal) if abs(value) <= convert.FULL_SCALE_V + 1e-9]
    inputs_v = [records[index]["input"] * convert.FULL_SCALE_V for index in inside]
    words = agreement.model_words(parameters, inputs_v, seed, os.path.join(folder, "model"))
    transistors = [records[index]["decisions"] for index in inside]
    return agreement.largest_difference(words.decisions, transistors, words.weights)


def main():
    corner = spice.command_environment("convert_bench.py", words=("CORNER",))
    folder, header, netlist, supply = corner["folder"], corner["header"], corner["netlist"], corner["vdd"]
    parts = PARTS["typ" if corner["corner"] == "typ" else "other"]
    model = {}
    beside = threading.Thread(target=model_blocks, args=(header, netlist, folder, supply, model))
    beside.start()
    try:
        places, cpu = run_parts(folder, parts, header, netlist, os.getcwd())
        found = [convert.conversions(convert.read_wrdata(os.path.join(place, "convert.dat")), PERIOD, supply)
                 for place in places]
        settle = [power_up(convert.read_wrdata(os.path.join(place, "startup.dat"), startup.COLUMNS),
                           values, part_records)
                  for place, values, part_records in zip(places, parts, found)
                  if 0 not in over_range(values)]
        records, nominal = combine(found, parts)
        results, records, words, errors = convert.figures(records, nominal, settle=0)
        worst, signal = margin.smallest_margin(*margin.read_edges(os.path.join(places[0], "edges.txt")))
        beside.join()
        if "error" in model:
            raise model["error"]
        seed = model_sndr.seed_base(os.environ.get("SIGNOFF_SEED", ""))
        difference = model_difference(model["blocks"].parameters, records, nominal, seed, folder)
    except (MeasurementError, ModelError, CalibrationError, model_sndr.BenchError) as error:
        beside.join()
        raise SystemExit(f"convert_bench.py: {error}") from None
    for index, record in enumerate(records):
        bits = "".join("1" if decision > 0 else "0" for decision in record["decisions"])
        print(f"conversion {index + 1}  input_v {record['input'] * convert.FULL_SCALE_V:+.5f}  D {bits}"
              f"  word_lsb {words[index]:+9.2f}  error_lsb {errors[index]:+6.2f}")
    print(f"note: the smallest control margin is on {signal}")
    print("note: settle_us of each part: " + ", ".join(f"{value:.3g}" for value in settle))
    print("note: CPU time of each part: " + ", ".join(f"{value:.0f} s" for value in cpu))
    results["ctrl_margin_ns"] = worst * 1e9
    results["settle_us"] = max(settle)
    results["model_diff_lsb"] = difference
    print("note: model_diff_lsb compares the model at this corner, with parameters from its own block "
          "simulations, against the transistors on the DC inputs inside full scale")
    print("note: CPU time of the model's block simulations: " +
          ", ".join(f"{name} {value:.0f} s" for name, value in model["blocks"].cpu.items()))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
