#!/usr/bin/env python3
# ============================================================================
# model_sndr.py    loop model SNDR after blind calibration
# ============================================================================
import os
import resource
import sys
import threading
import zlib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from calib import CalibrationError, engine  # noqa: E402
from meas import MeasurementError, sndr, spice  # noqa: E402
from model import blocks, run_model  # noqa: E402
from model.run_model import ModelError  # noqa: E402

SAMPLES = 4096
AMPLITUDE = 1.0
LANES = 2

# Full-scale tones in units of f_s, with their phases: one within 10% of
# the band edge and one below a third of it at each f_N/f_s. A tone that
# repeats within a few hundred samples visits few input values and leaves
# the stop band ill-conditioned (0.10606 f_s repeats every 66 samples, and
# its record at 0.9 gave a2/a1 = 0.43), so each one here repeats no sooner
# than 256 samples.
TONES = {
    0.5: {"edge": (0.23552, 0.3), "low": (0.05019, 1.1)},
    0.9: {"edge": (0.42471, 0.7), "low": (0.10506, 1.9)},
}
LONGEST_PERIOD = 256
PERIOD_TOLERANCE = 0.003
NAMES = {0.5: "sndr_{tone}_db", 0.9: "sndr_wide_{tone}_db"}
LOWEST = {0.5: "sndr_db", 0.9: "sndr_wide_db"}
WEIGHTS_FROM = (0.5, "edge")

# The weighted sum's reset weights, 2^15 / G^(i-1) rounded, stay in place
# when the calibration refuses a record.
RESET_GAIN = 1.85
WEIGHT_FRACTION_BITS = 15

NOISE_NOTE = ("note: the noise figures (transfer_noise, stage_noise, comp_noise) are estimates from .noise, "
              "and every SNDR and weight comes from the loop model")


class BenchError(ValueError):
    """A bench setting that cannot give a figure."""


# ----------------------------------------------------------------------------
# Tones and seeds
# ----------------------------------------------------------------------------
def tone(frequency, phase, samples=SAMPLES, amplitude=AMPLITUDE):
    """A sine in full-scale units, frequency in units of the sample rate."""
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(samples) + phase)


def off_bin(frequency, samples):
    cycles = frequency * samples
    return abs(cycles - round(cycles)) >= 0.25


def aperiodic(frequency, longest=LONGEST_PERIOD, tolerance=PERIOD_TOLERANCE):
    """No period up to longest samples repeats the tone within tolerance of a cycle."""
    cycles = np.arange(1, longest + 1) * frequency
    return bool(np.min(np.abs(cycles - np.round(cycles))) >= tolerance)


def tone_is_placed(frequency, ratio, samples=SAMPLES):
    """Within 10% of the band edge or below a third of it, off-bin and aperiodic."""
    edge = ratio / 2
    near_edge = 0.9 * edge <= frequency < edge
    low = 0 < frequency < edge / 3
    return (near_edge or low) and off_bin(frequency, samples) and aperiodic(frequency)


def record_name(ratio, name):
    return f"{name} tone, f_N/f_s = {ratio:g}"


def seed_base(text):
    """The corner's seed, or 0 where signoff gives none."""
    if not text.strip():
        return 0
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is {text!r}, not an integer") from None


def record_seed(base, name):
    """Seed of a named record, offset from the corner's seed."""
    return (base + zlib.crc32(name.encode())) % run_model.SEED_LIMIT


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def reset_weights(count=engine.DECISIONS, gain=RESET_GAIN, bits=WEIGHT_FRACTION_BITS):
    """The weighted sum's weights after reset, in units of a1."""
    scale = 2 ** bits
    return np.array([round(scale / gain ** index) / scale for index in range(count)])


def tone_weights(image, work, parameters, ratio, name, base, samples=SAMPLES):
    """Decisions of the model on a named tone, their weights, and why the calibration refused them."""
    frequency, phase = TONES[ratio][name]
    if not tone_is_placed(frequency, ratio, samples):
        raise BenchError(f"the {record_name(ratio, name)} at {frequency:g} f_s is not placed as required "
                         f"in {samples} samples")
    decisions, _ = run_model.run_bench(image, work, parameters, tone(frequency, phase, samples),
                                       record_seed(base, record_name(ratio, name)))
    try:
        return decisions, engine.calibrate(decisions, ratio), ""
    except CalibrationError as error:
        return decisions, reset_weights(decisions.shape[1]), str(error)


def tone_sndr(image, work, parameters, ratio, name, base, samples=SAMPLES):
    """Weights, in-band SNDR and refusal of one tone record.

    A record that the calibration refuses is rebuilt with the reset weights,
    which is what the converter keeps when no weights are written.
    """
    decisions, weights, refusal = tone_weights(image, work, parameters, ratio, name, base, samples)
    return weights, sndr.sndr_db(engine.reconstruct(decisions, weights), ratio), refusal


def side_by_side(jobs, lanes=LANES):
    """Run named jobs, each a function of its lane number, in lanes side by side."""
    results, errors = {}, []
    names = list(jobs)

    def work(lane):
        try:
            for name in names[lane::lanes]:
                results[name] = jobs[name](lane)
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=work, args=(lane,)) for lane in range(lanes)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def model_records(parameters, work, base):
    """Weights and SNDR of every tone at every f_N/f_s."""
    image = run_model.compile_bench(os.path.join(work, "image"))
    folders = [os.path.join(work, f"lane{lane}") for lane in range(LANES)]
    jobs = {(ratio, name): (lambda lane, ratio=ratio, name=name:
                            tone_sndr(image, folders[lane], parameters, ratio, name, base))
            for ratio in TONES for name in TONES[ratio]}
    for folder in folders:
        os.makedirs(folder, exist_ok=True)
    return side_by_side(jobs)


def lowest(figures):
    """The lowest figure and its name."""
    if not figures:
        raise BenchError("no SNDR to choose from")
    name = min(figures, key=figures.get)
    return figures[name], name


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def report(run, results, cpu):
    print("note: the block figures come from the mdac_gain deck, a search and a transient on the comparator, "
          "and .noise decks at this corner's process and supply, the MDAC noise decks at 85 C "
          "and the rest at the corner's temperature")
    print("note: the comparator noise is its input pair's input-referred density from .noise "
          "over the bandwidth 1/(2T) of the pair's integration time T in a transient")
    print(NOISE_NOTE)
    for name, value in run.parameters.items():
        print(f"{name:<22s} = {value:.6g}")
    for name, value in run.figures.items():
        print(f"{name:<22s} = {value:.6g}")

    refused = {key: result[2] for key, result in results.items() if result[2]}
    for (ratio, name), refusal in refused.items():
        print(f"note: the calibration refused the {record_name(ratio, name)} ({refusal}), "
              f"so its SNDR is taken with the reset weights")
    print(f"{'calibration_refused':<22s} = {len(refused)}")

    weights = results[WEIGHTS_FROM][0]
    for index, weight in enumerate(weights, 1):
        print(f"weight_{index:<15d} = {weight:.9g}")

    for ratio in TONES:
        figures = {NAMES[ratio].format(tone=name): results[(ratio, name)][1] for name in TONES[ratio]}
        for name, value in figures.items():
            print(f"{name:<22s} = {value:.4f}")
        value, _ = lowest(figures)
        print(f"{LOWEST[ratio]:<22s} = {value:.4f}")

    print("note: CPU of each block deck: " + ", ".join(f"{name} {value:.1f} s" for name, value in run.cpu.items()))
    for name, value in cpu.items():
        print(f"{name:<22s} = {value:.1f}")


def main():
    corner = spice.command_environment("model_sndr.py", words=("SEED",))
    folder = corner["folder"]
    try:
        base = seed_base(corner["seed"])
        start = cpu_seconds()
        run = blocks.simulate(corner["header"], corner["netlist"], os.path.join(folder, "blocks"),
                              corner["vdd"], ROOT)
        middle = cpu_seconds()
        results = model_records(run.parameters, os.path.join(folder, "model"), base)
        end = cpu_seconds()
    except (CalibrationError, MeasurementError, ModelError, BenchError, OSError) as error:
        raise SystemExit(f"model_sndr.py: {error}") from None
    report(run, results, {"cpu_blocks_s": middle - start, "cpu_model_s": end - middle, "cpu_s": end - start})


if __name__ == "__main__":
    main()
