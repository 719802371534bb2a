#!/usr/bin/env python3
"""Write spice/lpf_core.spice: the two filter conveyors, the rppd chains and the bank."""

import sys

R1_UNITS = 15
R2_UNITS = 14
UNIT = "rppd w=0.5u l=663u b=0 m=1"
Y_WELL = "50f"
X_WELL = "75f"


def chain(name, start, end, units):
    nodes = [start] + [f"{name}_{n}" for n in range(1, units)] + [end]
    return [f"x{name}_{n + 1} {nodes[n]} {nodes[n + 1]} VSS {UNIT}" for n in range(units)]


def wells(number, y, x):
    return [f"cwelly{number} {y} VSS {Y_WELL}", f"cwellx{number} {x} VSS {X_WELL}"]


def netlist():
    lines = [
        "* lpf_core, typed out by spice/lpf_core.py",
        "* Y1, X1, XD1, X2 and XD2 are pins so that the loop bench can open each follower",
        "",
        ".subckt lpf_core IN A B Y1 X1 XD1 X2 XD2 VCM VBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS",
        "",
        "* conveyors",
        "xccii1 Y1 X1 XD1 A VBN VDD VSS ccii",
        "xccii2 VCM X2 XD2 B VBN VDD VSS ccii",
        "",
        "* n-well to substrate of each conveyor's y and x wells, which the kit's extraction leaves out",
        *wells("1", "Y1", "X1"),
        *wells("2", "VCM", "X2"),
        "",
        f"* r1, {R1_UNITS} units of 341 kohm",
        *chain("r1", "IN", "X1", R1_UNITS),
        "",
        f"* r2, {R2_UNITS} units",
        *chain("r2", "A", "X2", R2_UNITS),
        "",
        "* c1 on A, c2 = 2 c1 on B",
        "xbank A B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_array",
        "",
        ".ends lpf_core",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
