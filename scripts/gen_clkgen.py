#!/usr/bin/env python3
# ============================================================================
# gen_clkgen.py    writes the clkgen xschem leaf
# ============================================================================
"""Write cells/clkgen.sch, the clock generator and switch drivers as transistors.

The schematic is generated because its 220 transistors are a few gate kinds
repeated, each device with its own junction areas.  Run from the project root:
    python3 scripts/gen_clkgen.py > cells/clkgen.sch
"""
import sys
from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Ports, in the order of cells/clkgen.sym
# ----------------------------------------------------------------------------
INPUTS = ["CLK",
          "RST_P2", "ATRK_P2", "ATOP_P2", "ASMP_P2", "AFB_P2", "ASUM_P2", "AREF_P2",
          "BSMP_P2", "BFB_P2", "BSUM_P2", "BREF_P2",
          "RST_P1", "ATRK_P1", "ATOP_P1", "ASMP_P1", "AFB_P1", "ASUM_P1", "AREF_P1",
          "BFB_P1", "BSUM_P1", "BREF_P1", "ALAT_P1", "BLAT_P1", "Q", "RDY"]
OUTPUTS = [f"{prefix}_{switch}"
           for switch in ("RST", "ATRK", "ATOP", "ASMP", "AFB", "ASUM", "AREFP", "AREFN",
                          "BTOP", "BSMP", "BFB", "BSUM", "BREFP", "BREFN")
           for prefix in ("EN", "ENB")] + ["P1", "P1B", "P2", "P2B", "COMPCLK", "PH1", "PH2"]
SUPPLIES = ["VDD", "VSS"]

# ----------------------------------------------------------------------------
# Sizes in um: NMOS width, PMOS width, length, and a PMOS length where it differs
# ----------------------------------------------------------------------------
MINIMUM   = (0.15, 0.30, 0.13)
RC_INPUT  = (0.15, 0.30, 0.50)
RC_DRIVE  = (0.30, 1.00, 0.13)
PHASE     = (0.30, 0.60, 0.13)
CMP_CLOCK = (0.30, 0.80, 0.13)

DRIVER_SIZES = {
    "rst":   {"gate": (0.15, 0.30, 0.13), "inverter": (0.15, 0.30, 0.70, 0.50)},
    "track": {"gate": (0.30, 0.60, 0.13), "inverter": (0.24, 0.60, 0.50, 0.35)},
    "plate": {"gate": (0.20, 0.40, 0.13), "inverter": (0.15, 0.40, 0.50, 0.35)},
    "nand":  {"gate": (0.20, 0.20, 0.13), "inverter": (0.15, 0.40, 0.50, 0.35)},
}
REF_SELECT = (0.15, 0.30, 0.90, 0.20)
REF_LOCK   = (0.30, 0.30, 0.13)
REF_BAR    = (0.15, 0.30, 1.00, 0.60)

# w = 0.5 um with three bends, into 11.5 x 11.5 um cap_cmim (about 200 fF)
RC_GAP    = ("rppd", 11.0)
RC_EARLY  = ("rppd", 15.5)
RC_CMP    = ("rhigh", 16.0)
RC_CAP_UM = 11.5

# drawn as in the other leaves
DIFFUSION_UM = 0.34


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    size: tuple

    @property
    def width(self):
        return self.size[0] if self.kind == "n" else self.size[1]

    @property
    def length(self):
        return self.size[3] if self.kind == "p" and len(self.size) > 3 else self.size[2]


@dataclass
class Passive:
    name: str
    kind: str
    plus: str
    minus: str
    length_um: float


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
def inverter(name, a, y, size):
    return [Mos(f"{name}_p", "p", y, a, "VDD", size), Mos(f"{name}_n", "n", y, a, "VSS", size)]


def nand2(name, a, b, y, size):
    x = f"{name}_x"
    return [Mos(f"{name}_pa", "p", y, a, "VDD", size), Mos(f"{name}_pb", "p", y, b, "VDD", size),
            Mos(f"{name}_na", "n", y, a, x, size), Mos(f"{name}_nb", "n", x, b, "VSS", size)]


def nor2(name, a, b, y, size):
    x = f"{name}_x"
    return [Mos(f"{name}_pa", "p", y, a, x, size), Mos(f"{name}_pb", "p", x, b, "VDD", size),
            Mos(f"{name}_na", "n", y, a, "VSS", size), Mos(f"{name}_nb", "n", y, b, "VSS", size)]


def nand3(name, a, b, c, y, size):
    x1, x2 = f"{name}_x1", f"{name}_x2"
    return [Mos(f"{name}_pa", "p", y, a, "VDD", size), Mos(f"{name}_pb", "p", y, b, "VDD", size),
            Mos(f"{name}_pc", "p", y, c, "VDD", size),
            Mos(f"{name}_na", "n", y, a, x1, size), Mos(f"{name}_nb", "n", x1, b, x2, size),
            Mos(f"{name}_nc", "n", x2, c, "VSS", size)]


def nor3(name, a, b, c, y, size, size_bc):
    """The NMOS of b and c take their own size."""
    x1, x2 = f"{name}_x1", f"{name}_x2"
    return [Mos(f"{name}_pa", "p", y, a, x1, size), Mos(f"{name}_pb", "p", x1, b, x2, size),
            Mos(f"{name}_pc", "p", x2, c, "VDD", size),
            Mos(f"{name}_na", "n", y, a, "VSS", size), Mos(f"{name}_nb", "n", y, b, "VSS", size_bc),
            Mos(f"{name}_nc", "n", y, c, "VSS", size_bc)]


def aoi22(name, a1, a2, b1, b2, y, size):
    """y = not (a1 a2 + b1 b2), with a1 and b1 beside the output."""
    xa, xb, xp = f"{name}_xa", f"{name}_xb", f"{name}_xp"
    return [Mos(f"{name}_pa1", "p", xp, a1, "VDD", size), Mos(f"{name}_pa2", "p", xp, a2, "VDD", size),
            Mos(f"{name}_pb1", "p", y, b1, xp, size), Mos(f"{name}_pb2", "p", y, b2, xp, size),
            Mos(f"{name}_na1", "n", y, a1, xa, size), Mos(f"{name}_na2", "n", xa, a2, "VSS", size),
            Mos(f"{name}_nb1", "n", y, b1, xb, size), Mos(f"{name}_nb2", "n", xb, b2, "VSS", size)]


def clocked_inverter(name, a, y, clock, clock_bar, size):
    """y = not a while clock is high, floating otherwise."""
    xp, xn = f"{name}_xp", f"{name}_xn"
    return [Mos(f"{name}_pa", "p", xp, a, "VDD", size), Mos(f"{name}_pc", "p", y, clock_bar, xp, size),
            Mos(f"{name}_nc", "n", y, clock, xn, size), Mos(f"{name}_na", "n", xn, a, "VSS", size)]


# ----------------------------------------------------------------------------
# Blocks, each a list of (title, transistors, passives, note)
# ----------------------------------------------------------------------------
def phase_generator():
    groups = [("clock input", inverter("clk_inv", "CLK", "clkb", MINIMUM), [],
               "minimum inverter on the clock pin")]
    for number, start in ((1, "clkb"), (2, "CLK")):
        phase, other = f"phi{number}", f"P{3 - number}"
        plain, bar, logic = f"P{number}", f"P{number}B", f"PH{number}"
        go, rc1, tap_bar, rc2, slow = (f"{phase}_go", f"{phase}_rc1", f"{phase}_tap_b",
                                       f"{phase}_rc2", f"{phase}_slow")
        groups.append((
            f"{phase} start",
            nor2(f"{phase}_start", start, other, go, RC_DRIVE),
            [Passive(f"R_{phase}_gap", RC_GAP[0], go, rc1, RC_GAP[1]),
             Passive(f"C_{phase}_gap", "cap_cmim", rc1, "VSS", RC_CAP_UM)],
            f"{phase} waits for {other} to fall. rppd 4 x {RC_GAP[1]:g}u into 200 fF sets most of the gap, "
            "1u PMOS keeps the NOR's own resistance small beside it"))
        groups.append((
            f"{phase} tap",
            inverter(f"{phase}_tap", rc1, tap_bar, RC_DRIVE),
            [Passive(f"R_{phase}_early", RC_EARLY[0], tap_bar, rc2, RC_EARLY[1]),
             Passive(f"C_{phase}_early", "cap_cmim", rc2, "VSS", RC_CAP_UM)],
            f"rppd 4 x {RC_EARLY[1]:g}u into 200 fF sets the early edge, 5.3 ns at typical"))
        groups.append((
            f"{phase} restore",
            inverter(f"{phase}_slow", rc2, slow, RC_INPUT)
            + inverter(f"{phase}_bar", slow, bar, PHASE)
            + inverter(f"{phase}_buf", bar, plain, PHASE),
            [], f"L = 0.5u limits the crowbar current on the slow RC edge, two inverters square it up. "
                f"{plain} is also the phase inside the cell"))
        groups.append((
            f"{phase} early",
            nor2(f"{phase}e_gate", tap_bar, bar, f"{phase}e", MINIMUM),
            [], "rises with the phase, falls with the tap"))
        groups.append((
            f"{logic} output",
            inverter(f"{logic.lower()}_buf", bar, logic, MINIMUM),
            [], "logic clock on its own inverter"))
    return groups


def comparator_clock():
    mos = inverter("cmp_delay", "cmp_rc", "cmp_rc_b", RC_INPUT)
    mos += nor2("cmp_clock", "cmp_rc_b", "P1B", "COMPCLK", CMP_CLOCK)
    passives = [Passive("R_cmp", RC_CMP[0], "P1", "cmp_rc", RC_CMP[1]),
                Passive("C_cmp", "cap_cmim", "cmp_rc", "VSS", RC_CAP_UM)]
    return [("comparator clock", mos, passives,
             f"rhigh 4 x {RC_CMP[1]:g}u into 200 fF: 27 ns after P1 at typical, 48 ns at cold. "
             "The NOR with P1B ends the evaluation with phi1")]


# switch, phase-2 qualifier, phase-1 qualifier, phase nets, size class, note
LATE    = ("P2", "P1")
EARLY   = ("phi2e", "phi1e")
RELEASE = ("P2", "phi1e")
DRIVERS = [
    ("RST",  "RST_P2",  "RST_P1",  LATE,    "rst",
     "3 sw_rst, 6/12 um of gate. Minimum AOI, L = 0.7u in the EN inverter"),
    ("ATRK", "ATRK_P2", "ATRK_P1", LATE,    "track",
     "4 sw_track, 16/32 um of gate. AOI and inverter 1.5 times the plate size, "
     "edges 0.9 ns at typical, 1.4 ns at slow"),
    ("ATOP", "ATOP_P2", "ATOP_P1", EARLY,   "plate",
     "2 sw_top, 10/20 um of gate, on the early phases"),
    ("ASMP", "ASMP_P2", "ASMP_P1", LATE,    "plate",
     "2 sw_fb, 10/20 um of gate. The AOI drives ENB straight, the long inverter gives EN. "
     "Edges 0.6 to 0.7 ns at typical, 1.2 ns at slow"),
    ("AFB",  "AFB_P2",  "AFB_P1",  LATE,    "plate", "2 sw_fb, 10/20 um of gate"),
    ("ASUM", "ASUM_P2", "ASUM_P1", RELEASE, "plate",
     "2 sw_fb, 10/20 um of gate. At the end of a hold SUM opens on phi1e, before FB and REF, "
     "because charge they inject while SUM is closed stays on the summing node and the other "
     "array amplifies it. At the end of phi2 it opens on P2, after the sampling top plates"),
    ("BFB",  "BFB_P2",  "BFB_P1",  LATE,    "plate", "2 sw_fb, 10/20 um of gate"),
    ("BSUM", "BSUM_P2", "BSUM_P1", RELEASE, "plate", "2 sw_fb, 10/20 um of gate, phases as ASUM"),
]


def switch_drivers():
    groups = []
    for switch, qualifier2, qualifier1, (phase2, phase1), size_class, note in DRIVERS:
        sizes = DRIVER_SIZES[size_class]
        name = switch.lower()
        mos = aoi22(f"{name}_sel", phase2, qualifier2, phase1, qualifier1, f"ENB_{switch}", sizes["gate"])
        mos += inverter(f"{name}_en", f"ENB_{switch}", f"EN_{switch}", sizes["inverter"])
        groups.append((f"{switch} driver", mos, [], note))

    # array B samples only in phi2
    for switch, phase in (("BTOP", "phi2e"), ("BSMP", "P2")):
        sizes = DRIVER_SIZES["nand"]
        name = switch.lower()
        mos = nand2(f"{name}_sel", phase, "BSMP_P2", f"ENB_{switch}", sizes["gate"])
        mos += inverter(f"{name}_en", f"ENB_{switch}", f"EN_{switch}", sizes["inverter"])
        groups.append((f"{switch} driver", mos, [],
                       "2 sw_top or sw_fb, 10/20 um of gate. One 0.2u PMOS matches the AOI's stacked pair"))
    return groups


def decision_latches():
    groups = []
    for array in ("a", "b"):
        upper = array.upper()
        gate, gate_bar = f"lat_{array}", f"lat_{array}_b"
        stored, held = f"d{array}_b", f"d{array}"
        mos = nand3(f"lat_{array}_gate", "P1", f"{upper}LAT_P1", "RDY", gate_bar, MINIMUM)
        mos += inverter(f"lat_{array}_inv", gate_bar, gate, MINIMUM)
        mos += clocked_inverter(f"lat_{array}_in", "Q", stored, gate, gate_bar, MINIMUM)
        mos += inverter(f"lat_{array}_out", stored, held, MINIMUM)
        mos += clocked_inverter(f"lat_{array}_hold", held, stored, gate_bar, gate, MINIMUM)
        groups.append((f"decision latch {upper}", mos, [],
                       f"transparent while P1, {upper}LAT_P1 and RDY are high. "
                       "Clocked feedback holds the decision without a ratioed fight"))

        off = f"ref_{array}_off"
        mos = aoi22(f"ref_{array}_sel", "P2", f"{upper}REF_P2", "P1", f"{upper}REF_P1", off, MINIMUM)
        mos += nor3(f"refp_{array}", off, stored, f"EN_{upper}REFN", f"EN_{upper}REFP", REF_SELECT, REF_LOCK)
        mos += inverter(f"refp_{array}_bar", f"EN_{upper}REFP", f"ENB_{upper}REFP", REF_BAR)
        mos += nor3(f"refn_{array}", off, held, f"EN_{upper}REFP", f"EN_{upper}REFN", REF_SELECT, REF_LOCK)
        mos += inverter(f"refn_{array}_bar", f"EN_{upper}REFN", f"ENB_{upper}REFN", REF_BAR)
        groups.append((f"reference select {upper}", mos, [],
                       "Each NOR waits for the partner EN to fall, so REFP and REFN break before make. "
                       "2 sw_ref, 2/4 um of gate. Short decision and interlock NMOS let EN fall fast "
                       "on a new decision, while the 0.9u phase NMOS keeps phase edges near 0.5 ns. "
                       "The ENB inverter rises faster than it falls, so the PMOS sides break first too"))
    return groups


# ----------------------------------------------------------------------------
# xschem output
# ----------------------------------------------------------------------------
HEADER = """v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}"""

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
PITCH_X      = 150
ROW_N        = 120
GROUP_HEIGHT = 380
COLUMN_WIDTH = 2200


class Sheet:
    def __init__(self):
        self.lines = [HEADER]
        self.labels = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, body, x, y, size, layer=None):
        extra = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{extra}}}")

    def pin(self, symbol, index, net, x, y):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def mos(self, device, x, y):
        width = device.width
        area = width * DIFFUSION_UM
        perimeter = 2 * (width + DIFFUSION_UM)
        model = f"sg13_lv_{device.kind}mos"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name=M{device.name} l={device.length:g}u w={width:g}u "
            f"ng=1 m=1 as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u "
            f"model={model} spiceprefix=X {MOS_FORMAT}}}")
        top, bottom = (device.drain, device.source) if device.kind == "n" else (device.source, device.drain)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x - 20, y, device.gate, False)
        self.label(x + 20, y, "VSS" if device.kind == "n" else "VDD", True)

    def passive(self, part, x, y):
        if part.kind == "cap_cmim":
            self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={part.name} model=cap_cmim "
                              f"w={part.length_um:g}u l={part.length_um:g}u m=1 spiceprefix=X}}")
        else:
            self.lines.append(f"C {{sg13g2_pr/{part.kind}.sym}} {x} {y} 0 0 {{name={part.name} w=0.5e-6 "
                              f"l={part.length_um:g}u model={part.kind} body=VSS spiceprefix=X b=3 m=1}}")
        self.label(x, y - 30, part.plus, False)
        self.label(x, y + 30, part.minus, False)

    def group(self, title, devices, passives, note, x, y):
        self.text(title, x, y - 60, 0.25)
        column = {"p": x + 40, "n": x + 40}
        for device in devices:
            self.mos(device, column[device.kind], y + (ROW_N if device.kind == "n" else 0))
            column[device.kind] += PITCH_X
        right = max(column.values())
        for part in passives:
            self.passive(part, right + 40, y + 60)
            right += PITCH_X
        self.text(note, x, y + 190, 0.2, layer=8)


def main():
    sheet = Sheet()
    sheet.text("============================================================\n"
               "clkgen.sch   non-overlapping phases, switch drivers, decision latches\n"
               "============================================================", -600, -760, 0.4)
    sheet.text("generated by scripts/gen_clkgen.py, do not edit by hand", -600, -620, 0.25)

    index = 0
    for offset, net in enumerate(INPUTS):
        index += 1
        sheet.pin("ipin.sym", index, net, -600, -500 + 30 * offset)
    for offset, net in enumerate(OUTPUTS):
        index += 1
        sheet.pin("opin.sym", index, net, -300, -500 + 30 * offset)
    for offset, net in enumerate(SUPPLIES):
        index += 1
        sheet.pin("iopin.sym", index, net, -600, -500 + 30 * (len(INPUTS) + 2 + offset))

    sections = [("phase generator", phase_generator()),
                ("comparator clock", comparator_clock()),
                ("switch drivers", switch_drivers()),
                ("decision latches and reference select", decision_latches())]
    for column, (title, groups) in enumerate(sections):
        x = column * COLUMN_WIDTH
        sheet.text(title, x, -620, 0.4)
        for row, (label, devices, passives, note) in enumerate(groups):
            sheet.group(label, devices, passives, note, x, -460 + row * GROUP_HEIGHT)

    sys.stdout.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
