#!/usr/bin/env python3
"""Write cells/trim_array.sch: three equal sub-banks of cap_cmim units on one TRIM code."""

import sys

FIXED_UNITS = 30
BITS = 5
UNIT_UM = 8.87
SWITCH = "model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"


def text(lines, x, y, size=0.2):
    return f"T {{{lines}}} {x} {y} 0 0 {size} {size} {{}}"


def label(name, x, y, net, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}"


def cap(name, x, y, top, bottom, units, labels):
    return [
        f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
        f"w={UNIT_UM}u l={UNIT_UM}u m={units} spiceprefix=X}}",
        label(next(labels), x, y - 30, top, 1),
        label(next(labels), x, y + 30, bottom, 1),
    ]


def switch(name, x, y, drain, gate, labels):
    return [
        f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={name} {SWITCH} spiceprefix=X}}",
        label(next(labels), x - 20, y, gate),
        label(next(labels), x + 20, y - 30, drain, 1),
        label(next(labels), x + 20, y + 30, "VSS", 1),
        label(next(labels), x + 20, y, "VSS", 1),
    ]


def sub_bank(bank, top, y, labels):
    lines = [text(f"sub-bank {bank} on {top}", 0, y - 160, 0.3)]
    lines += cap(f"C{bank}_F", 0, y, top, "VSS", FIXED_UNITS, labels)
    for bit in range(BITS):
        x = 400 * (bit + 1)
        plate = f"BP{bank}_{bit}"
        lines += cap(f"C{bank}_{bit}", x, y, top, plate, 2**bit, labels)
        lines += switch(f"M{bank}_{bit}", x - 20, y + 140, plate, f"TRIM{bit}", labels)
    return lines


def schematic():
    labels = (f"l{n}" for n in range(1, 1000))
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             text("trim_array, typed out by cells/trim_array.py", -600, -700, 0.4)]
    pins = [("iopin", "A"), ("iopin", "B")] + [("ipin", f"TRIM{b}") for b in reversed(range(BITS))]
    pins.append(("iopin", "VSS"))
    for number, (kind, net) in enumerate(pins, 1):
        lines.append(f"C {{{kind}.sym}} -560 {-600 + 40 * number} 0 0 {{name=p{number} lab={net}}}")

    lines.append(text(f"unit {UNIT_UM} um square, fixed part {FIXED_UNITS} units,\n"
                      f"so codes 0 to 31 give {FIXED_UNITS} to {FIXED_UNITS + 2**BITS - 1} units a sub-bank,\n"
                      "a range that covers the measured spread of the cutoff before trim", -560, -100))
    lines.append(text("thick-oxide switches, because the lv device leaks\n"
                      "below 0.4 Gohm when off at ff and 70 C", -560, -20))
    lines.append(text("drawn by layout/trim_array.tcl, whose extraction gives the wire loads;\n"
                      "the dummy ring has both plates on VSS and is left out here", -560, 40))

    for bank, top in ((1, "A"), (2, "B"), (3, "B")):
        lines += sub_bank(bank, top, 600 * bank - 400, labels)

    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
