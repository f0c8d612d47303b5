#!/usr/bin/env python3
# ============================================================================
# flow_bench.py    routed slack and violations of the digital top
# ============================================================================
import os
import resource
import subprocess
import sys

from flow_reports import FlowReportError, antenna_violations, route_violations, worst_slack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
CORNERS = ("slow", "fast")
CLOCKS = ("PH1", "PH2")


def fail(message):
    print(f"flow_bench: {message}", file=sys.stderr)
    sys.exit(1)


def require(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report {path}")
    return path


def read(path):
    with open(require(path)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(home, "Makefile")):
        fail("FLOW_HOME does not point at the OpenROAD flow scripts")
    return home


def flow_settings(home, names):
    """Values of the flow's own variables for this design."""
    command = ["make", "-s", "--no-print-directory", "-C", home,
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"the flow cannot list its settings: {result.stderr.strip()[-400:]}")
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        fail(f"the flow leaves {', '.join(missing)} empty")
    return settings


def run_flow():
    log_path = os.path.join(WORK, "flow.log")
    os.makedirs(WORK, exist_ok=True)
    with open(log_path, "w") as log:
        result = subprocess.run([os.path.join(ROOT, "flow", "run_flow.sh")],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode}, see {log_path}")


# ----------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ----------------------------------------------------------------------------
def corner_timing(corner, liberty, database, spef):
    log_path = os.path.join(WORK, f"timing_{corner}.log")
    environment = dict(os.environ,
                       TIMING_LIBERTY=liberty, TIMING_DATABASE=database, TIMING_SPEF=spef,
                       TIMING_SDC=SDC, TIMING_PATHS=os.path.join(WORK, f"paths_{corner}.rpt"))
    command = ["openroad", "-no_init", "-threads", "1", "-exit", os.path.join(ROOT, "flow", "timing.tcl")]
    with open(log_path, "w") as log:
        result = subprocess.run(command,
                                stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        fail(f"timing at the {corner} corner stopped with exit code {result.returncode}, see {log_path}")
    text = read(log_path)
    return worst_slack(text, "setup", CLOCKS), worst_slack(text, "hold", CLOCKS)


def main():
    home = flow_home()
    run_flow()

    names = ["DESIGN_NAME", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + \
            [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = flow_settings(home, names)
    top = settings["DESIGN_NAME"][0]
    results = settings["RESULTS_DIR"][0]
    reports = settings["REPORTS_DIR"][0]
    logs = settings["LOG_DIR"][0]

    figures = []
    try:
        database = require(os.path.join(results, "6_final.odb"))
        spef = require(os.path.join(results, "6_final.spef"))
        for corner in CORNERS:
            libraries = settings[f"{corner.upper()}_LIB_FILES"]
            if len(libraries) != 1:
                raise FlowReportError(f"expected one {corner} Liberty file, got {libraries}")
            setup, hold = corner_timing(corner, libraries[0], database, spef)
            figures.append((f"setup_slack_{corner}_ns", f"{setup:.4f}"))
            figures.append((f"hold_slack_{corner}_ns", f"{hold:.4f}"))

        route_log = read(os.path.join(logs, "5_2_route.log"))
        drc = route_violations(route_log, read(os.path.join(reports, "5_route_drc.rpt")))
        require(os.path.join(reports, "drt_antennas.log"))
        antennas = antenna_violations(route_log)
    except FlowReportError as error:
        fail(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"top {top}, {drc} detailed-route and {antennas} antenna violations, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes in the flow and timing")
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    main()
