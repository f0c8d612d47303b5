# ============================================================================
# spice.py    bench decks written and run side by side
# ============================================================================
import os
import re
import subprocess

from meas import MeasurementError

FAILED = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open input file|"
                    r"mismatched XSPICE/co-simulator", re.M | re.I)
FALLBACK = "Transient op started"
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def command_environment(script, numbers=("VDD",), words=()):
    """The run folder, header and netlist that signoff gives a command bench, with corner values."""
    try:
        found = {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
                 "netlist": os.environ["SIGNOFF_NETLIST"]}
        found.update({name.lower(): float(os.environ[f"SIGNOFF_{name}"]) for name in numbers})
        found.update({name.lower(): os.environ[f"SIGNOFF_{name}"] for name in words})
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{script}: {error} is not set; run it as a signoff command bench") from None
    return found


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


def bench_deck(path, root, header, netlist, lines=()):
    """A deck with the corner's header, the cells and the given lines after its title."""
    title, body = inline(path, root).split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines, body, ""])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_decks(texts, folder):
    """Run every deck at once; return each one's folder and CPU seconds.

    A run fails on an ngspice error, a timestep too small, a non-zero exit
    or an operating point that fell back to a transient one.
    """
    jobs = {}
    for name, text in texts.items():
        place = os.path.join(folder, name)
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, "run.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(place, "run.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place,
                                   stdout=log, stderr=subprocess.STDOUT)
        jobs[name] = (place, log, process)

    # wait4 gives each run its own CPU time
    cpu = {}
    for name, (place, log, process) in jobs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime

    for name, (place, log, process) in jobs.items():
        text = open(os.path.join(place, "run.log")).read()
        found = FAILED.search(text)
        if process.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit {process.returncode}"
            raise MeasurementError(f"the {name} run failed ({reason}), see {place}/run.log")
        if FALLBACK in text:
            raise MeasurementError(f"the {name} run found no operating point of its own, see {place}/run.log")
    return {name: job[0] for name, job in jobs.items()}, cpu
