#!/usr/bin/env python3
# ============================================================================
# run_model.py    loop model and logic on a list of inputs
# ============================================================================
import argparse
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARAMETERS = ("gain_a", "gain_b", "ref_step_a", "ref_step_b", "offset_a", "offset_b",
              "transfer_gain", "transfer_offset", "transfer_noise", "stage_noise",
              "sample_noise", "comp_offset", "comp_noise")
NOISES = ("transfer_noise", "stage_noise", "sample_noise", "comp_noise")
DECISIONS = 12
FRACTION_BITS = 15
SEED_LIMIT = 2**31

BENCH_TOP = "legato_record_tb"
SOURCES = ("rtl/legato_ctrl.sv", "rtl/legato_sum.sv", "rtl/legato_top.sv",
           "model/legato_phases.sv", "model/legato_loop.sv", "model/legato_record_tb.sv")
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")

IMAGE = "legato_record_tb.vvp"
INPUTS = "record_inputs.txt"
RECORD = "decisions.txt"
WORDS = "words.txt"

IVERILOG = "iverilog"
VVP = "vvp"

# The bench runs about 300 conversions a second, so this bound only catches
# a simulator that hangs.
SECONDS_PER_CONVERSION = 0.05
SECONDS_MINIMUM = 60


class ModelError(Exception):
    """The model could not run, or gave a record that cannot be used."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def checked_parameters(parameters):
    """Every parameter of the loop as a finite float, noise figures not negative."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters must be a dict of name and value")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameter {', '.join(missing)} missing")
    values = {}
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        if name in NOISES and value < 0:
            raise ModelError(f"parameter {name} is {value}, a noise figure cannot be negative")
        values[name] = float(value)
    return values


def checked_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < SEED_LIMIT:
        raise ModelError(f"seed {seed!r} is not an integer from 0 to {SEED_LIMIT - 1}")
    return seed


def checked_inputs(inputs):
    """Inputs in full-scale units, one a conversion."""
    try:
        values = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the inputs are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"the inputs must be a non-empty list of numbers, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"input {int(np.argmin(np.isfinite(values))) + 1} is not finite")
    return values


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def cell_models():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                          "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in CELL_MODELS]
    for path in paths:
        if not os.path.isfile(path):
            raise ModelError(f"kit cell model {path} not found")
    return paths


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def compile_bench(work, root=ROOT):
    """Compile the record bench into the work folder and give the image's path."""
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, IMAGE)
    sources = [os.path.join(root, path) for path in SOURCES]
    libraries = [argument for path in cell_models() for argument in ("-l", path)]
    command = [IVERILOG, "-g2012", "-s", BENCH_TOP, "-o", image] + sources + libraries
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise ModelError(f"cannot start {IVERILOG}: {error}") from None
    if result.returncode != 0 or not os.path.isfile(image):
        raise ModelError(f"the record bench did not compile:\n{tail(result.stderr + result.stdout)}")
    return image


def write_inputs(path, inputs):
    # repr gives every digit of the double, so the bench reads the same value
    with open(path, "w", encoding="ascii") as stream:
        stream.write("".join(f"{value!r}\n" for value in inputs.tolist()))


def run_bench(image, work, parameters, inputs, seed):
    """Run the compiled bench and give its decisions and words."""
    values = checked_parameters(parameters)
    inputs = checked_inputs(inputs)
    seed = checked_seed(seed)
    paths = {name: os.path.join(work, name) for name in (INPUTS, RECORD, WORDS)}
    for path in paths.values():
        if os.path.exists(path):
            os.remove(path)
    write_inputs(paths[INPUTS], inputs)

    plusargs = [f"+{name}={value!r}" for name, value in values.items()]
    plusargs += [f"+seed={seed}", f"+inputs={paths[INPUTS]}", f"+decisions={paths[RECORD]}",
                 f"+words={paths[WORDS]}"]
    limit = max(SECONDS_MINIMUM, SECONDS_PER_CONVERSION * inputs.size)
    try:
        result = subprocess.run([VVP, "-n", image] + plusargs, capture_output=True, text=True,
                                check=False, timeout=limit)
    except OSError as error:
        raise ModelError(f"cannot start {VVP}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the record bench did not finish in {limit:.0f} s") from None
    if result.returncode != 0:
        raise ModelError(f"the record bench failed:\n{tail(result.stdout + result.stderr)}")
    decisions = read_decisions(paths[RECORD], inputs.size)
    words = read_words(paths[WORDS], inputs.size)
    return decisions, words


def run(parameters, inputs, seed, work):
    """Decisions (one row of +1 and -1 a conversion, y1 first) and calibrated words Y."""
    checked_parameters(parameters)
    checked_inputs(inputs)
    checked_seed(seed)
    image = compile_bench(work)
    return run_bench(image, work, parameters, inputs, seed)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def record_lines(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: the bench wrote no record")
    with open(path, encoding="ascii", errors="replace") as stream:
        return stream.read().splitlines()


def read_decisions(path, count):
    """count conversions of +1 and -1, y1 first."""
    rows = []
    for number, line in enumerate(record_lines(path), 1):
        fields = line.split()
        if len(fields) != DECISIONS or any(field not in ("+1", "-1") for field in fields):
            raise ModelError(f"{path}:{number}: expected {DECISIONS} decisions of +1 or -1, got {line!r}")
        rows.append([1 if field == "+1" else -1 for field in fields])
    if len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} conversions, expected {count}")
    return np.array(rows, dtype=np.int8).reshape(count, DECISIONS)


def read_words(path, count):
    """count words Y, two's complement with 15 fractional bits, as numbers."""
    words = []
    for number, line in enumerate(record_lines(path), 1):
        try:
            words.append(int(line))
        except ValueError:
            raise ModelError(f"{path}:{number}: {line!r} is not a word") from None
    if len(words) != count:
        raise ModelError(f"{path}: {len(words)} words, expected {count}")
    return np.array(words, dtype=float) / 2**FRACTION_BITS


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def read_parameter_file(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None


def read_input_file(path):
    try:
        return np.loadtxt(path, dtype=float, ndmin=1)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the loop model and logic on a list of inputs.")
    parser.add_argument("--parameters", required=True, help="TOML file, one name = value a line")
    parser.add_argument("--inputs", required=True, help="one input a line, in full-scale units")
    parser.add_argument("--seed", required=True, type=int, help="seed of the model's noise")
    parser.add_argument("--work", required=True, help="folder for the image and the records")
    arguments = parser.parse_args(argv)
    try:
        written = {os.path.realpath(os.path.join(arguments.work, name)) for name in (INPUTS, RECORD, WORDS)}
        for given in (arguments.parameters, arguments.inputs):
            if os.path.realpath(given) in written:
                raise ModelError(f"{given} would be overwritten by the run, choose another work folder")
        parameters = read_parameter_file(arguments.parameters)
        if "seed" in parameters:
            raise ModelError(f"{arguments.parameters}: give the seed with --seed, not in the file")
        decisions, _ = run(parameters, read_input_file(arguments.inputs), arguments.seed, arguments.work)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    print(f"conversions = {len(decisions)}")
    print(f"record: {os.path.join(arguments.work, RECORD)}")
    print(f"words: {os.path.join(arguments.work, WORDS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
