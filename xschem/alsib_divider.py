#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# alsib_divider.py    Writes the generated divider schematic
# ----------------------------------------------------------------------------
"""Types out xschem/alsib_divider.sch, the 32-tap res_high_po string.

The schematic is a generated file: change the sizes here and rerun.
alsib_tapsel.py draws its replica string with the same functions.
"""

import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# At tt and 27 C one res_high_po of w = 1 um measures 324.82 Ohm/um of drawn
# length plus 379.8 Ohm of head and end. The tap step is 1/512 of the string,
# and VBB to tap 16 is exactly 1.0/2.2 of it.

WIDTH        = 1.0
STEP_LENGTH  = 7.60      # 2.848 kOhm, 1/512 of 1.458 MOhm
LOWER_UNITS  = 8
LOWER_LENGTH = 236.40    # 77.17 kOhm each, VBB to T[0]
UPPER_UNITS  = 8
UPPER_LENGTH = 288.52    # 94.10 kOhm each, T[31] to VREF
TAPS         = 32
MIDDLE_TAP   = 16

# speed-up capacitors on T[16], equal squares of 0.397 pF, and one smaller
# square on the VBB side that cancels the selector's load on the taps
CAP_SIDE     = 13.95
UPPER_COPIES = 15        # VREF to T[16]
LOWER_COPIES = 19        # VBB to T[16]
TRIM_SIDE    = 5.70      # VBB to T[16], 69 fF
TAP_WIRE     = "1f"

# Every node of the long units gets a MIM to VBB that carries the charge its
# body capacitance takes from a VBB step, c_body (1 - x) / x at a node x of
# the string above VBB. The string then divides by the same ratio at every
# node from the first ns on, and its body no longer draws charge from T[16].
OHM_PER_UM    = 324.82
HEAD_OHM      = 379.8
BODY_CAP      = 0.106e-15     # F/um2 of poly over field oxide
BODY_EXTRA    = 2.08          # um added to the drawn length
MIM_CAP       = 2.0e-15       # F/um2
MIM_GROW      = 0.15          # um added to each drawn side
MIM_SIDE_MIN  = 1.0           # um, smallest side drawn

# The resistor bodies sit on an n-well tied to VREF, so the string's body
# capacitance returns to one of the string's own ends and a step on both ends
# together charges nothing. A ramp of VREF then reaches T[16] as 5/11 of it,
# the complement of the 6/11 that the capacitors set for VBB. With the bodies
# on VSS it arrived as 15/34, and the 30 mV of level this left took 4.9 us to
# decay after power-up.
BODY          = "VREF"
WELL_AREA     = 12000     # um2, n-well under the string
WELL_JUNCTION = f"{WELL_AREA * 120e-6:.2f}p"   # 120 aF/um2 to the substrate


class Sheet:
    """Lines of one xschem schematic, with every pin reached by a label."""

    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.text(title, -400, -620, 0.4)

    def text(self, body, x, y, size=0.25):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, symbol, name, net, x, y):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} lab={net}}}")

    def label(self, net, x, y, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def resistor(self, name, top, bottom, length, x, y, body="VSS"):
        """res_high_po standing at (x, y): P above, M below, body on the left."""
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={WIDTH} L={length:.2f} model=res_high_po spiceprefix=X mult=1}}")
        self.label(top, x, y - 30, 1)
        self.label(bottom, x, y + 30, 1)
        self.label(body, x - 20, y)

    def mim(self, name, top, bottom, side, copies, x, y):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={side:.2f} L={side:.2f} MF={copies} model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(top, x, y - 30, 1)
        self.label(bottom, x, y + 30, 1)

    def capacitor(self, name, top, bottom, value, x, y):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(top, x, y - 30, 1)
        self.label(bottom, x, y + 30, 1)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def string(sheet, prefix, top, bottom, tap, inner, x, y, body="VSS"):
    """The 32-tap string from top to bottom, its taps named tap(k), bodies on
    body; nets between units are inner + k."""
    count = 0

    # upper units
    nodes = [top] + [f"{inner}U{k}" for k in range(1, UPPER_UNITS)] + [tap(TAPS - 1)]
    for k in range(UPPER_UNITS):
        count += 1
        sheet.resistor(f"{prefix}{count}", nodes[k], nodes[k + 1], UPPER_LENGTH, x, y + 80 * k, body)

    # tap steps
    for step in range(TAPS - 1, 0, -1):
        count += 1
        row = TAPS - 1 - step
        sheet.resistor(f"{prefix}{count}", tap(step), tap(step - 1), STEP_LENGTH,
                       x + 120 + 120 * (row // 8), y + 80 * (row % 8), body)

    # lower units
    nodes = [tap(0)] + [f"{inner}L{k}" for k in range(1, LOWER_UNITS)] + [bottom]
    for k in range(LOWER_UNITS):
        count += 1
        sheet.resistor(f"{prefix}{count}", nodes[k], nodes[k + 1], LOWER_LENGTH, x + 720, y + 80 * k, body)


def unit_ohm(length):
    return OHM_PER_UM * length + HEAD_OHM


def compensation(sheet, prefix, inner, target, x, y):
    """MIM from each node of the long units to target, sized so that the node
    follows a step of target at once; nodes are named as in string()."""
    lower = unit_ohm(LOWER_LENGTH)
    upper = unit_ohm(UPPER_LENGTH)
    total = LOWER_UNITS * lower + (TAPS - 1) * unit_ohm(STEP_LENGTH) + UPPER_UNITS * upper
    nodes = [(f"{inner}L{k}", (LOWER_UNITS - k) * lower, LOWER_LENGTH) for k in range(1, LOWER_UNITS)]
    nodes += [(f"{inner}U{k}", total - k * upper, UPPER_LENGTH) for k in range(1, UPPER_UNITS)]
    for count, (node, ohm, length) in enumerate(nodes):
        fraction = ohm / total
        body = BODY_CAP * WIDTH * (length + BODY_EXTRA)
        side = max((body * (1 - fraction) / fraction / MIM_CAP) ** 0.5 - MIM_GROW, MIM_SIDE_MIN)
        sheet.mim(f"{prefix}{count + 1}", node, target, round(side, 2), 1, x + 100 * (count % 8), y + 100 * (count // 8))


def divider():
    sheet = Sheet("alsib_divider.sch    ALSIB tap divider (generated by alsib_divider.py)")

    sheet.pin("iopin.sym", "p1", "VSS", -380, -560)
    sheet.pin("iopin.sym", "p2", "VREF", -380, -540)
    sheet.pin("iopin.sym", "p3", "VBB", -380, -520)
    sheet.pin("opin.sym", "p4", "T[31:0]", -300, -560)

    sheet.text("res_high_po w = 1 um, bodies on an n-well tied to VREF; 1.458 MOhm at tt keeps the current "
               "under 1.95 uA at res low and -40 C", -400, -480)
    sheet.text("upper units T[31] to VREF, 31 tap steps of 1/512 (7.0 to 8.8 mV of level), "
               "lower units VBB to T[0]", -400, -440)
    string(sheet, "R", "VREF", "VBB", lambda k: f"T[{k}]", "N", -360, -360, BODY)

    sheet.text("speed-up MIM, top plates on T[16]. The VBB side carries more than 6/5 of the VREF side, "
               "for the selector and wires on the taps, so T[16] moves by 6/11 of a VBB step", -400, 300)
    sheet.mim("C1", f"T[{MIDDLE_TAP}]", "VREF", CAP_SIDE, UPPER_COPIES, -360, 400)
    sheet.mim("C2", f"T[{MIDDLE_TAP}]", "VBB", CAP_SIDE, LOWER_COPIES, -160, 400)
    sheet.mim("C3", f"T[{MIDDLE_TAP}]", "VBB", TRIM_SIDE, 1, -60, 400)

    sheet.text("body compensation: MIM from each node of the long units to VBB", -400, 800)
    compensation(sheet, "CK", "N", "VBB", -360, 900)

    sheet.text("estimated wire load of each tap line to the selector beside the string", 0, 300)
    for k in range(TAPS):
        sheet.capacitor(f"CW{k}", f"T[{k}]", "VSS", TAP_WIRE, 40 + 60 * (k % 16), 400 + 100 * (k // 16))

    sheet.text(f"estimated junction of the string's n-well to the substrate, {WELL_AREA} um2", 0, 600)
    sheet.capacitor("CNW", "VREF", "VSS", WELL_JUNCTION, 40, 700)

    return sheet


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    divider().write(folder / "alsib_divider.sch")
