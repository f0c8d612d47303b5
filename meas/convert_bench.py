#!/usr/bin/env python3
# ============================================================================
# convert_bench.py    adc_convert in two parts run side by side
# ============================================================================
"""The whole-converter bench, run as two ngspice processes at once.

Each part converts one conversion to settle and then six DC inputs, so the
two parts together take the nine inputs from -0.48 V to +0.48 V, +0.5 V and
the over-range pair (+0.6 V, then -0.5 V).  Words are rebuilt from stage
fits over both parts, and the control margin is taken from the first part.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasurementError, convert, margin  # noqa: E402

DECK = os.path.join("benches", "adc_convert.sp")
PARTS = (
    (-0.48, -0.48, -0.36, -0.24, -0.12, 0.0, 0.12),
    (0.24, 0.24, 0.36, 0.48, 0.5, 0.6, -0.5),
)
FAILED = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", re.M)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def inline(path, root):
    """Text of a deck or netlist with its $ROOT includes written in place."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    out = []
    for line in lines:
        found = INCLUDE.match(line)
        if found:
            out.append(inline(os.path.join(root, found.group(1)), root))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def part_deck(values, header, netlist, root):
    """The bench deck for one part, with its inputs v0 to v6."""
    body = inline(os.path.join(root, DECK), root).split("\n", 1)
    parameters = " ".join(f"v{index}={value}" for index, value in enumerate(values))
    return "\n".join([body[0], f".include {header}", f".include {netlist}",
                      f".param {parameters}", body[1], ""])


def run_parts(folder, header, netlist, root):
    """Run every part at once and return their folders; any failure is fatal."""
    jobs = []
    for index, values in enumerate(PARTS):
        place = os.path.join(folder, f"part{index}")
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, "run.sp"), "w") as handle:
            handle.write(part_deck(values, header, netlist, root))
        log = open(os.path.join(place, "run.log"), "w")
        jobs.append((place, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place,
                                                  stdout=log, stderr=subprocess.STDOUT)))
    for place, log, process in jobs:
        process.wait()
        log.close()
    for place, _, process in jobs:
        text = open(os.path.join(place, "run.log")).read()
        if process.returncode != 0 or FAILED.search(text):
            line = FAILED.search(text)
            raise MeasurementError(f"{place}: ngspice failed"
                                   + (f" ({line.group(0).strip()})" if line else f" (exit {process.returncode})"))
    return [place for place, _, _ in jobs]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def combine(parts_records, parts=PARTS):
    """Records after each part's settling conversion, and their nominal inputs."""
    records, nominal = [], []
    for values, found in zip(parts, parts_records, strict=True):
        wanted = len(values) - 1
        if len(found) < len(values):
            raise MeasurementError(f"a part gave {len(found)} conversions, expected {len(values)}")
        records += found[1:1 + wanted]
        nominal += list(values[1:])
    return records, nominal


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"convert_bench.py: {error} is not set; run it as a signoff command bench")
    period = 1 / 260e3
    try:
        places = run_parts(folder, header, netlist, os.getcwd())
        found = [convert.conversions(convert.read_wrdata(os.path.join(place, "convert.dat")), period, supply)
                 for place in places]
        records, nominal = combine(found)
        results, records, words, errors = convert.figures(records, nominal, settle=0)
        worst, signal = margin.smallest_margin(*margin.read_edges(os.path.join(places[0], "edges.txt")))
    except MeasurementError as error:
        raise SystemExit(f"convert_bench.py: {error}") from None
    for index, record in enumerate(records):
        bits = "".join("1" if decision > 0 else "0" for decision in record["decisions"])
        print(f"conversion {index + 1}  input_v {record['input'] * convert.FULL_SCALE_V:+.5f}  D {bits}"
              f"  word_lsb {words[index]:+9.2f}  error_lsb {errors[index]:+6.2f}")
    print(f"note: the smallest control margin is on {signal}")
    results["ctrl_margin_ns"] = worst * 1e9
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
