#!/usr/bin/env python3
"""Write cells/bias.sch: the reference diode and the VCM divider."""

import sys

from schematic import PITCH, Sheet

VDD_RAIL = -240


def bias():
    sheet = Sheet("bias reference and vcm divider")
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IBIAS"), ("opin", "VCM")])

    # reference diode
    sheet.text("reference diode", -40, -60, 0.3)
    drain, source, gate = sheet.stack("M1", 0, 60, 8, "1.6u", "16u")
    sheet.text("eight of 1.6 um by 16 um, so the sinks of 3 um\n"
               "and the replica sinks copy it alike from 0 to 70 C", 60, 60 + 8 * PITCH)
    sheet.wire((20, -20), drain)
    sheet.wire(gate, (-20, -20), (20, -20))
    sheet.label(20, -20, "IBIAS")

    # vcm divider, the upper diode sixteen times the W/L of the lower
    sheet.text("vcm divider", 360, -330, 0.3)
    upper = sheet.mos("sg13_lv_pmos", "M2", 400, -120, "16u", "8u")
    lower = sheet.mos("sg13_lv_pmos", "M3", 400, 100, "1u", "8u")
    sheet.text("W/L 16 times M3, so VCM sits near 45 mV above VDD/2,\n"
               "which takes the well forward bias down by as much", 460, -300)
    sheet.wire(upper["B"], (440, -120), (440, -180), (420, -180))
    sheet.wire(upper["D"], (420, -40), (420, 20), lower["S"])
    sheet.wire(upper["G"], (380, -40), (420, -40))
    sheet.wire(lower["G"], (380, 160), (420, 160))
    sheet.wire(lower["B"], (440, 100), (440, 20), (420, 20))
    sheet.wire((420, 20), (560, 20))
    sheet.label(560, 20, "VCM")
    filter_cap = sheet.cap("C1", 560, 100, "60u", "60u")
    sheet.wire((560, 20), filter_cap["top"])
    sheet.text("5 pF keeps the divider's noise\nbelow 30 uVrms in band", 600, 140)

    # estimated wire loads
    sheet.text("estimated wire load", 760, -60, 0.3)
    loads = [("C2", "VDD", "30f"), ("C3", "VCM", "30f"), ("C4", "IBIAS", "5f")]
    for number, (name, net, value) in enumerate(loads):
        pins = sheet.load(name, 800 + 120 * number, 60, value)
        sheet.label(*pins["top"], net)
        sheet.label(*pins["bottom"], "VSS")

    # supplies
    sheet.wire(upper["S"], (420, -180), (420, VDD_RAIL))
    sheet.wire((-60, VDD_RAIL), (420, VDD_RAIL))
    sheet.label(-60, VDD_RAIL, "VDD", right=False)
    bottom = source[1] + 40
    sheet.wire(source, (20, bottom))
    sheet.wire(lower["D"], (420, 160), (420, bottom))
    sheet.wire(filter_cap["bottom"], (560, bottom))
    sheet.wire((-60, bottom), (20, bottom), (420, bottom), (560, bottom))
    sheet.label(-60, bottom, "VSS", right=False)
    return sheet.write()


if __name__ == "__main__":
    sys.stdout.write(bias())
