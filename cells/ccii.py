#!/usr/bin/env python3
"""Write the conveyor schematics: python3 cells/ccii.py ccii|ccii_buffer > cells/NAME.sch"""

import sys

from schematic import PITCH, Sheet

# name: (W, L) or (W, L, count) of each device, then the two capacitors
SIZES = {
    "ccii": {
        "pair": ("10u", "10u"),
        "mirror": ("1u", "10u", 4),
        "class_a": ("10u", "10u"),
        "sink": ("3u", "10u", 8),
        "replica": ("1u", "4u"),
        "replica_sink": ("0.8u", "41u", 4),
        "hold": ("26u", "26u"),
        "miller": ("14u", "14u"),
    },
    "ccii_buffer": {
        "pair": ("12u", "8u"),
        "mirror": ("1.5u", "20u", 2),
        "class_a": ("6u", "10u"),
        "sink": ("1.7u", "10u", 8),
        "replica": ("1u", "4.8u"),
        "replica_sink": ("0.8u", "41u", 4),
        "hold": ("26u", "26u"),
        "miller": ("31u", "31u"),
    },
}

NOTES = {
    "ccii": {
        "pair": "100 um2 against flicker noise, W/L of 1\nkeeps 16 nA in weak inversion",
        "mirror": "four in series hold the M6 diode\nabove 150 mV at ff and 70 C",
        "class_a": "W/L of 1 keeps N1 above 100 mV at ss and 0 C,\nthe well edge sets the leakage into X",
        "sink": "28 nA at every corner, so M3 keeps\n20 % of its current at the peak X current",
        "replica": "a quarter of M1's W/L at 4.9 nA, well on Y,\nso the pair holds 17 nA as the input moves",
        "replica_sink": "four long devices keep 4.9 nA with\nVBP at 130 mV (ss, 0 C)",
        "hold": "1 pF holds VBP against the X swing\nthrough the pair's gate-to-well capacitance",
        "miller": "0.3 pF, bottom plate on X",
    },
    "ccii_buffer": {
        "pair": "29 nA a side for noise, narrower than the filter pair\nbecause its Y well leaks into B",
        "mirror": "60 um2 a side against flicker noise, a short stack\nand the filter mirror's W/L keep headroom at ss and 0 C",
        "class_a": "Z joins XD above, so M3 and M4\ntogether drive the 2 pF load",
        "sink": "14 nA each",
        "replica": "a seventh of M1's W/L at 4.9 nA, well on Y",
        "replica_sink": "as in the filter conveyor",
        "hold": "1 pF holds VBP",
        "miller": "1.4 pF for 60 deg into 2 pF",
    },
}

TITLES = {"ccii": "bulk-driven ccii+, filter cell", "ccii_buffer": "bulk-driven ccii+, output buffer into 2 pF"}

VDD_RAIL = -240


def conveyor(name):
    size = SIZES[name]
    note = NOTES[name]
    sheet = Sheet(TITLES[name])
    sheet.ports([("ipin", "Y"), ("iopin", "X"), ("iopin", "XD"), ("iopin", "Z"), ("ipin", "VBN"),
                 ("iopin", "VDD"), ("iopin", "VSS")])
    pmos = "sg13_lv_pmos"

    # input pair
    sheet.text("input pair", -40, -330, 0.3)
    m1 = sheet.mos(pmos, "M1", 0, -120, *size["pair"])
    m2 = sheet.mos(pmos, "M2", 300, -120, *size["pair"])
    sheet.text(note["pair"], 60, -300)
    sheet.wire(m1["B"], (60, -120))
    sheet.label(60, -120, "Y")
    sheet.wire(m2["B"], (360, -120))
    sheet.label(360, -120, "X")

    # mirror load, diode on the X side
    sheet.text("mirror", -160, 40, 0.3)
    count = size["mirror"][2]
    m7_drain, m7_source, m7_gate = sheet.stack("M7", 0, 60, count, *size["mirror"][:2])
    m6_drain, m6_source, m6_gate = sheet.stack("M6", 300, 60, count, *size["mirror"][:2])
    sheet.text(note["mirror"], 60, 60 + PITCH * count)
    sheet.wire(m1["D"], (20, -40), m7_drain, net="N1")
    sheet.wire(m2["D"], (320, 0), m6_drain, net="N2")
    sheet.wire((320, 0), (280, 0), m6_gate)
    sheet.wire((280, 0), (-20, 0), m7_gate)

    # class-A stage and z copy, both in the x well
    sheet.text("class-a stage and z copy", 560, -330, 0.3)
    m3 = sheet.mos(pmos, "M3", 600, -120, *size["class_a"])
    m4 = sheet.mos(pmos, "M4", 900, -120, *size["class_a"])
    sheet.text(note["class_a"], 660, -300)
    sheet.wire(m3["B"], (660, -120))
    sheet.label(660, -120, "X")
    sheet.wire(m4["B"], (960, -120))
    sheet.label(960, -120, "X")
    sheet.wire((20, -40), (450, -40), (560, -40), (560, -120), m3["G"])
    sheet.wire((560, -40), (860, -40), (860, -120), m4["G"])

    # compensation
    miller = sheet.cap("C1", 450, 20, *size["miller"])
    sheet.wire((450, -40), miller["top"])
    sheet.label(*miller["bottom"], "X")
    sheet.text(note["miller"], 470, 60)

    # sinks
    count = size["sink"][2]
    m8_drain, m8_source, _ = sheet.stack("M8", 600, 60, count, *size["sink"][:2], gate_net="VBN")
    m9_drain, m9_source, _ = sheet.stack("M9", 900, 60, count, *size["sink"][:2], gate_net="VBN")
    sheet.text(note["sink"], 700, 60 + PITCH * count)
    sheet.wire(m3["D"], (620, -60), m8_drain)
    sheet.wire((620, -60), (700, -60))
    sheet.label(700, -60, "XD")
    sheet.wire(m4["D"], (920, -60), m9_drain)
    sheet.wire((920, -60), (1000, -60))
    sheet.label(1000, -60, "Z")

    # pair bias: replica of M1 with its well on y
    sheet.text("pair bias", -460, -330, 0.3)
    m5 = sheet.mos(pmos, "M5", -400, -120, *size["replica"])
    sheet.wire(m5["B"], (-340, -120))
    sheet.label(-340, -120, "Y")
    sheet.text(note["replica"], -700, -300)
    count = size["replica_sink"][2]
    m10_drain, m10_source, _ = sheet.stack("M10", -400, 60, count, *size["replica_sink"][:2], gate_net="VBN")
    sheet.text(note["replica_sink"], -700, 60 + PITCH * count)
    sheet.wire(m5["D"], (-380, -40), m10_drain, net="VBP")
    sheet.wire(m5["G"], (-420, -40), (-380, -40))
    hold = sheet.cap("C8", -250, -160, *size["hold"], upside_down=True)
    sheet.text(note["hold"], -230, -200)
    sheet.wire((-380, -40), (-250, -40), hold["top"])
    sheet.wire((-250, -40), (-60, -40), (-60, -120), m1["G"])
    sheet.wire((-60, -120), (-60, -200), (260, -200), (260, -120), m2["G"])

    # supplies
    drops = [m5["S"], hold["bottom"], m1["S"], m2["S"], m3["S"], m4["S"]]
    for point in drops:
        sheet.wire(point, (point[0], VDD_RAIL))
    sheet.wire((-460, VDD_RAIL), *[(point[0], VDD_RAIL) for point in drops])
    sheet.label(-460, VDD_RAIL, "VDD", right=False)
    bottom = max(source[1] for source in (m7_source, m6_source, m8_source, m9_source, m10_source)) + 40
    feet = [m10_source, m7_source, m6_source, m8_source, m9_source]
    for point in feet:
        sheet.wire(point, (point[0], bottom))
    sheet.wire((-460, bottom), *[(point[0], bottom) for point in feet])
    sheet.label(-460, bottom, "VSS", right=False)
    # estimated wire loads of the cell that stays schematic
    if name == "ccii_buffer":
        sheet.text("estimated wire load", 1100, -330, 0.3)
        for number, net in enumerate(["N1", "N2", "XD", "Z", "VBP"]):
            pins = sheet.load(f"C{number + 2}", 1140 + 120 * number, -200, "5f")
            sheet.label(*pins["top"], net)
            sheet.label(*pins["bottom"], "VSS")
    return sheet.write()


if __name__ == "__main__":
    sys.stdout.write(conveyor(sys.argv[1]))
