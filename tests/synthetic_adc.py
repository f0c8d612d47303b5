#!/usr/bin/env python3
# ============================================================================
# synthetic_adc.py    behavioural decisions of the cyclic converter
# ============================================================================
"""Decision records from the stage equations of the loop, normalised to the
0.5 V full scale. Array A transfers x0 = g0 vin + e0 and amplifies the even
cycles, array B the odd ones:

    y_k = sgn(x_(k-1) + c),    x_k = G_k x_(k-1) - R_k y_k + e_k,    k = 1..11
    y_12 = sgn(x_11 + c)

Seeds are named, and a name maps to its generator through CRC-32.
"""
import argparse
import shlex
import sys
import zlib

import numpy as np

DECISIONS = 12
SWING = 1.1

# loop model parameters of an ideal converter, full-scale units
MODEL_GAIN = 1.85
MODEL_REFERENCE = 1.03
MODEL_IDEAL = {
    "gain_a": MODEL_GAIN, "gain_b": MODEL_GAIN,
    "ref_step_a": (MODEL_GAIN - 1) * MODEL_REFERENCE, "ref_step_b": (MODEL_GAIN - 1) * MODEL_REFERENCE,
    "offset_a": 0.0, "offset_b": 0.0,
    "transfer_gain": 1.0, "transfer_offset": 0.0, "transfer_noise": 0.0,
    "stage_noise": 0.0, "sample_noise": 0.0, "comp_offset": 0.0, "comp_noise": 0.0,
}

# noise sigmas, of full scale
SAMPLE_NOISE = 3.5e-4
RESIDUE_NOISE = 3.6e-4
COMPARATOR_NOISE = 1.0e-3


# ----------------------------------------------------------------------------
# Converters
# ----------------------------------------------------------------------------
def generator(name):
    return np.random.default_rng(zlib.crc32(name.encode()))


def converter(gain_a=1.85, gain_b=1.85, r_a=1.03, r_b=1.03, offset_a=0.0, offset_b=0.0,
              comparator=0.0, transfer_gain=1.0, transfer_offset=0.0, noisy=True):
    """Stage parameters, with reference steps R = (G-1) r."""
    return {
        "A": (gain_a, (gain_a - 1) * r_a, offset_a),
        "B": (gain_b, (gain_b - 1) * r_b, offset_b),
        "comparator": comparator,
        "transfer": (transfer_gain, transfer_offset),
        "noise": (SAMPLE_NOISE, RESIDUE_NOISE, COMPARATOR_NOISE) if noisy else (0.0, 0.0, 0.0),
    }


def drawn(rng, gain_a=None, gain_b=None, comparator=None):
    """Gains of 1.80 to 1.90, stage offsets up to 7.5 mV and a comparator offset up to 15 mV."""
    return converter(
        gain_a=rng.uniform(1.80, 1.90) if gain_a is None else gain_a,
        gain_b=rng.uniform(1.80, 1.90) if gain_b is None else gain_b,
        r_a=1.03 + rng.uniform(-0.005, 0.005),
        r_b=1.03 + rng.uniform(-0.005, 0.005),
        offset_a=rng.uniform(-0.015, 0.015),
        offset_b=rng.uniform(-0.015, 0.015),
        comparator=rng.uniform(-0.03, 0.03) if comparator is None else comparator,
        transfer_gain=1 + rng.uniform(-0.002, 0.002),
        transfer_offset=rng.uniform(-0.015, 0.015),
    )


def stages(adc):
    """Gain, reference step and offset of cycles 1..11."""
    return [adc["B" if cycle % 2 else "A"] for cycle in range(1, DECISIONS)]


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
def sgn(value):
    return np.where(value >= 0, 1, -1).astype(np.int8)


def convert(adc, vin, rng, flip=None):
    """Decisions y1..y12 and residues x0..x11, one conversion a row.

    flip names a cycle whose reference step enters with the wrong sign.
    Residues clip at the OTA's linear swing of 0.55 V.
    """
    vin = np.asarray(vin, dtype=float)
    sample_noise, residue_noise, comparator_noise = adc["noise"]
    transfer_gain, transfer_offset = adc["transfer"]
    decisions = np.empty((len(vin), DECISIONS), dtype=np.int8)
    residues = np.empty((len(vin), DECISIONS))

    residue = transfer_gain * vin + transfer_offset + sample_noise * rng.standard_normal(len(vin))
    for cycle, (gain, step, offset) in enumerate(stages(adc), 1):
        residues[:, cycle - 1] = residue
        decision = sgn(residue + adc["comparator"] + comparator_noise * rng.standard_normal(len(vin)))
        decisions[:, cycle - 1] = decision
        sign = -1.0 if cycle == flip else 1.0
        residue = gain * residue - sign * step * decision + offset
        residue = np.clip(residue + residue_noise * rng.standard_normal(len(vin)), -SWING, SWING)

    residues[:, -1] = residue
    decisions[:, -1] = sgn(residue + adc["comparator"] + comparator_noise * rng.standard_normal(len(vin)))
    return decisions, residues


def true_weights(adc, decisions, residues):
    """Weights from the stage equations, scaled to a1 = 1.

    Inverting the loop gives x0 = sum R_k y_k / P_k + x11 / P11 less the
    offsets, with P_k = G_1 ... G_k. The last decision only estimates x11,
    and its least-squares weight is E[x11 y12] / P11.
    """
    gains = np.array([gain for gain, _, _ in stages(adc)])
    steps = np.array([step for _, step, _ in stages(adc)])
    products = np.cumprod(gains)
    last = np.mean(residues[:, -1] * decisions[:, -1]) / products[-1]
    weights = np.append(steps / products, last)
    return weights / weights[0]


def tone(length, frequency, amplitude=1.0, phase=0.0):
    """A sine at a frequency in units of the sample rate."""
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) + phase)


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------
def write_record(path, decisions, comments=()):
    with open(path, "x") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        for row in decisions:
            handle.write(" ".join(f"{value:+d}" if value in (1, -1) else f"{value:d}" for value in row) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(
        prog="synthetic_adc.py",
        description="Write a decision record of a drawn converter, optionally with one decision replaced.")
    parser.add_argument("output")
    parser.add_argument("--seed", required=True, help="seed name")
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--ratio", type=float, default=0.5, help="f_N/f_s, sets the tone near the band edge")
    parser.add_argument("--replace", metavar="CONVERSION,DECISION,VALUE",
                        help="set one decision, both counted from 1, to VALUE")
    args = parser.parse_args(argv)

    rng = generator(args.seed)
    adc = drawn(rng)
    decisions, _ = convert(adc, tone(args.samples, 0.47 * args.ratio + 1e-4, 0.99, 0.3), rng)
    decisions = decisions.astype(int).tolist()
    comments = [f"written by python3 tests/synthetic_adc.py {shlex.join(argv)}",
                f"a drawn converter, {args.samples} conversions of a tone near the band edge at f_N/f_s = {args.ratio:g}"]
    if args.replace:
        try:
            conversion, decision, value = (int(field) for field in args.replace.split(","))
        except ValueError:
            parser.error(f"--replace {args.replace!r}: expected three integers CONVERSION,DECISION,VALUE")
        if not (1 <= conversion <= args.samples and 1 <= decision <= DECISIONS):
            parser.error(f"--replace {args.replace!r}: no such decision in the record")
        decisions[conversion - 1][decision - 1] = value
        comments.append(f"decision y{decision} of conversion {conversion} replaced by {value}")
    try:
        write_record(args.output, decisions, comments)
    except FileExistsError:
        parser.error(f"{args.output} exists, it is not overwritten")


if __name__ == "__main__":
    main(sys.argv[1:])
