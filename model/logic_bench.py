#!/usr/bin/env python3
# ============================================================================
# logic_bench.py    logic bench on the RTL and the netlist
# ============================================================================
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURES = ("failures", "reset_unknowns")
IMAGES = {"rtl": "legato_logic_tb.vvp", "gates": "legato_logic_tb_gl.vvp"}
STIMULUS_SEED = 20251

MAKE = "make"
VVP = "vvp"

# Both runs together take a few CPU-seconds, so these bounds only catch a
# tool that hangs.
BUILD_SECONDS = 600
RUN_SECONDS = 300


class BenchError(Exception):
    """The logic bench could not be built or run, or printed no verdict."""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_figures(text, source):
    """failures and reset_unknowns, each printed exactly once as 'name = N'."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{source}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{source}: {name} = {value} is not a count")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{source}: no line '{missing[0]} = N'")
    return figures


def combined(runs):
    """Failures summed over the runs, and the most unknown outputs of any run."""
    if not runs:
        raise BenchError("no run to combine")
    return {
        "failures": sum(figures["failures"] for figures in runs.values()),
        "reset_unknowns": max(figures["reset_unknowns"] for figures in runs.values()),
    }


def verdict(status, text, source):
    """Figures of one run. The bench stops with an error status after its
    summary when it fails, so only a status with clean figures is a crash."""
    figures = read_figures(text, source)
    if status != 0 and not any(figures.values()):
        raise BenchError(f"{source}: exit status {status} with no failure counted")
    return figures


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def build(work):
    """Compile the bench on the RTL, synthesise, and compile it on the netlist."""
    command = [MAKE, "--no-print-directory", "-f", os.path.join("mk", "logic.mk"),
               f"LOGIC_DIR={work}", "logic-bench-images"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False,
                                timeout=BUILD_SECONDS)
    except OSError as error:
        raise BenchError(f"cannot start {MAKE}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"the build did not finish in {BUILD_SECONDS} s") from None
    if result.returncode != 0:
        raise BenchError(f"the build failed:\n{tail(result.stdout + result.stderr)}")
    for image in IMAGES.values():
        if not os.path.isfile(os.path.join(work, image)):
            raise BenchError(f"the build left no {image}")


def run_image(work, name):
    image = os.path.join(work, IMAGES[name])
    log = os.path.join(work, IMAGES[name].replace(".vvp", ".log"))
    try:
        result = subprocess.run([VVP, "-n", image, f"+seed={STIMULUS_SEED}"], cwd=ROOT,
                                capture_output=True, text=True, check=False, timeout=RUN_SECONDS)
    except OSError as error:
        raise BenchError(f"cannot start {VVP}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"the {name} run did not finish in {RUN_SECONDS} s") from None
    with open(log, "w") as stream:
        stream.write(result.stdout + result.stderr)
    try:
        return verdict(result.returncode, result.stdout, f"{name} run")
    except BenchError as error:
        raise BenchError(f"{error}\n{tail(result.stdout + result.stderr)}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench on the RTL and on the netlist.")
    parser.add_argument("--work", help="build and run folder (default: $SIGNOFF_DIR/logic)")
    arguments = parser.parse_args(argv)
    work = arguments.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("logic_bench: give --work or run under signoff", file=sys.stderr)
            return 1
        work = os.path.join(os.environ["SIGNOFF_DIR"], "logic")
    work = os.path.abspath(work)

    try:
        build(work)
        runs = {name: run_image(work, name) for name in IMAGES}
        figures = combined(runs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, run in runs.items():
        print(f"note: {name} run: failures {run['failures']}, reset_unknowns {run['reset_unknowns']}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
