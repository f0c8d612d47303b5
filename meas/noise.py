#!/usr/bin/env python3
# ============================================================================
# noise.py    input-referred noise estimate of the MDAC
# ============================================================================
"""Input-referred noise of the converter, an estimate from .noise.

ngspice has no periodic noise analysis, so each clock configuration of the
MDAC is held static and its noise is integrated across the capacitors that
store the sample.  The integral includes the kT/C of every switch.  Each
sample is referred to the input by the gain in front of it.

In a static deck the summing nodes and VCMFB keep no charge, so at 85 C
their leakage would rail the OTA. Each gets a noiseless DC path of 100 Mohm
from a behavioural source that stands where the clocked circuit holds it,
and a configuration whose outputs or summing nodes sit more than 30 mV from
VCM gives no figure.
"""
import os
import re
import subprocess

NOMINAL_GAIN = 1.85
AMPLIFY_CYCLES = 11
MDAC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                    "netlist", "legato_mdac.spice")

ENABLES = ("rst", "atrk", "atop", "asmp", "afb", "asum", "arefp", "arefn",
           "btop", "bsmp", "bfb", "bsum", "brefp", "brefn")

SAMPLE_UNITS = 17
FEEDBACK_UNITS = 20

# switches closed, CMFB phase, and the sampling array
CONFIGURATIONS = {
    "track":    ({"rst", "atrk", "atop"}, "p1", "a"),
    "transfer": ({"asum", "asmp", "afb", "bsmp", "btop", "bfb"}, "p2", "b"),
    "amplify":  ({"bsum", "bfb", "brefp", "asmp", "afb", "atop"}, "p2", "a"),
}

TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$", re.M)
OPERATING = re.compile(r"^\s*op_(\w+)\s*=\s*(\S+)\s*$", re.M)
OPERATING_NODES = ("outp", "outn", "sump", "sumn", "vcm")
COMMON_WINDOW_V = 30e-3
DC_PATH = "100Meg"


class NoiseError(RuntimeError):
    """A noise run that gave no usable figure."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def stored_charge(array, side):
    """The sample as the top plate holds it: charge over the whole array."""
    top = f"xmdac.t{array}{side}"
    return (f"({SAMPLE_UNITS}*(v(xmdac.bs{array}{side})-v({top}))"
            f" + {FEEDBACK_UNITS}*(v(xmdac.bf{array}{side})-v({top})))/{SAMPLE_UNITS + FEEDBACK_UNITS}")


def deck(name, header, netlist, closed, phase, array, mdac=MDAC):
    """A static .noise deck of the MDAC in one clock configuration."""
    ports = []
    sources = []
    for enable in ENABLES:
        on = enable in closed
        ports += [f"en_{enable}", f"enb_{enable}"]
        sources.append(f"Ven_{enable} en_{enable} 0 {{{'vdd' if on else '0'}}}")
        sources.append(f"Venb_{enable} enb_{enable} 0 {{{'0' if on else 'vdd'}}}")
    for clock in ("p1", "p2"):
        on = clock == phase
        ports += [clock, f"{clock}b"]
        sources.append(f"V{clock} {clock} 0 {{{'vdd' if on else '0'}}}")
        sources.append(f"V{clock}b {clock}b 0 {{{'0' if on else 'vdd'}}}")
    return "\n".join([
        f"noise_{name}: MDAC noise held in the {name} configuration",
        f".include {header}",
        f".include {netlist}",
        f".include {mdac}",
        "Xmdac vinp vinn vrefp vrefn vcm outp outn " + " ".join(ports) + " ibias vdd 0 legato_mdac",
        "Vdd vdd 0 {vdd}",
        "Vcm vcm_source 0 {vdd/2}",
        "Rcm vcm_source vcm 200",
        "Vinp vinp_source 0 dc {vdd/2} ac 1",
        "Rinp vinp_source vinp 1k",
        "Vinn vinn_source 0 {vdd/2}",
        "Rinn vinn_source vinn 1k",
        "Vrefp vrefp 0 {vdd/2 + vref/2}",
        "Vrefn vrefn 0 {vdd/2 - vref/2}",
        "Iibias ibias 0 {ibias}",
        *sources,
        f"Bstored_p stored_p 0 v = {stored_charge(array, 'p')}",
        f"Bstored_n stored_n 0 v = {stored_charge(array, 'n')}",
        "* noiseless DC paths: summing nodes follow the output, VCMFB the SC loop",
        "Bdc_p dc_p 0 v = v(vcm) + (v(outp)-v(outn))/2",
        "Bdc_n dc_n 0 v = v(vcm) - (v(outp)-v(outn))/2",
        "Bdc_cm dc_cm 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(xmdac.vcmref)",
        f"Rdc_p dc_p xmdac.sump {DC_PATH} noisy=0",
        f"Rdc_n dc_n xmdac.sumn {DC_PATH} noisy=0",
        f"Rdc_cm dc_cm xmdac.vcmfb {DC_PATH} noisy=0",
        ".control",
        "set num_threads=1",
        "op",
        "let op_outp = v(outp)",
        "let op_outn = v(outn)",
        "let op_sump = v(xmdac.sump)",
        "let op_sumn = v(xmdac.sumn)",
        "let op_vcm = v(vcm)",
        *[f'echo "op_{node} = $&op_{node}"' for node in OPERATING_NODES],
        "noise v(stored_p,stored_n) Vinp dec 20 100 1e11",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
        "",
    ])


def run(text, folder, name):
    """Run one deck in folder and return its log; any error is fatal."""
    path = os.path.join(folder, f"noise_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"noise_{name}.log"), "w") as handle:
        handle.write(log)
    check_log(log, name, result.returncode)
    return log


def check_log(log, name, returncode=0):
    """Refuse a run that failed or whose operating point is not its own."""
    if returncode != 0 or re.search(r"^\s*(Error|Fatal)\b", log, re.M | re.I):
        raise NoiseError(f"ngspice failed on the {name} configuration, see noise_{name}.log")
    if "Transient op started" in log:
        raise NoiseError(f"the {name} configuration has no operating point of its own (ngspice fell back "
                         f"to a transient one), see noise_{name}.log")


def operating_point(log, name, window=COMMON_WINDOW_V):
    """Refuse a configuration whose outputs or summing nodes are far from VCM."""
    found = {}
    for node, value in OPERATING.findall(log):
        if node in found:
            raise NoiseError(f"{name}: the operating point prints op_{node} twice")
        try:
            found[node] = float(value)
        except ValueError:
            raise NoiseError(f"{name}: op_{node} '{value}' is not a number") from None
    missing = [node for node in OPERATING_NODES if node not in found]
    if missing:
        raise NoiseError(f"{name}: the log gives no operating point for {', '.join(missing)}")
    for node in OPERATING_NODES[:-1]:
        offset = found[node] - found["vcm"]
        if abs(offset) > window:
            raise NoiseError(f"{name}: {node} sits {offset * 1e3:+.1f} mV from VCM at the operating point, "
                             f"more than {window * 1e3:.0f} mV, so the OTA is not at its working point")
    return found


def total(log, name):
    """The integrated output noise that a log prints, in V rms."""
    found = TOTAL.findall(log)
    if len(found) != 1:
        raise NoiseError(f"{name}: expected one onoise_total, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"{name}: onoise_total '{found[0]}' is not a number") from None
    if not value > 0:
        raise NoiseError(f"{name}: onoise_total {value} is not positive")
    return value


# ----------------------------------------------------------------------------
# Referral to the input
# ----------------------------------------------------------------------------
def input_referred(track, transfer, amplify, gain=NOMINAL_GAIN, cycles=AMPLIFY_CYCLES):
    """Root sum of squares of every stored sample divided by the gain before it."""
    if gain <= 1:
        raise ValueError("the stage gain must exceed one")
    amplified = sum(amplify ** 2 / gain ** (2 * cycle) for cycle in range(1, cycles + 1))
    return (track ** 2 + transfer ** 2 + amplified) ** 0.5


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"noise.py: {missing} is not set; run it as a signoff command bench")
    totals = {}
    try:
        for name, (closed, phase, array) in CONFIGURATIONS.items():
            log = run(deck(name, header, netlist, closed, phase, array), folder, name)
            operating_point(log, name)
            totals[name] = total(log, name)
    except NoiseError as error:
        raise SystemExit(f"noise.py: {error}")
    result = input_referred(totals["track"], totals["transfer"], totals["amplify"])
    print("note: an estimate from .noise of static configurations, kT/C included")
    for name, value in totals.items():
        print(f"{name}_uv = {value * 1e6:.4g}")
    print(f"input_uv = {result * 1e6:.4g}")


if __name__ == "__main__":
    main()
