#!/usr/bin/env python3
"""Logic bench of the trim register in Icarus, on its RTL and on its gate netlist: the self-checking bench around the cutoff model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim

RTL = ROOT / "rtl" / "trim_reg.sv"
GATES = "build/trim_reg.v"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
MODEL = "build/logic/cutoff_model.sv"
BENCH = ROOT / "benches" / "logic" / "trim_reg_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "trim_reg_reset_tb.sv"


class LogicError(RuntimeError):
    pass


def parse_summary(output, tag, markers):
    """Counts on a bench's one summary line, each checked against the lines that the bench printed for it."""
    lines = re.findall(rf"^{tag} (.*)$", output, re.M)
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} summary lines from {tag}, expected one")
    names = ["checks", *markers]
    match = re.fullmatch(" ".join(rf"{name}=(\d+)" for name in names), lines[0].strip())
    if not match:
        raise LogicError(f"{tag} summary is not '{' '.join(name + '=N' for name in names)}': {lines[0]}")
    counts = dict(zip(names, map(int, match.groups())))
    if counts["checks"] == 0:
        raise LogicError(f"{tag} made no check")
    for name, marker in markers.items():
        printed = len(re.findall(rf"^{marker} ", output, re.M))
        if printed != counts[name]:
            raise LogicError(f"{tag} counts {counts[name]} {name} but printed {printed} {marker} lines")
    return counts


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{output.strip()}")
    return output


def simulate(sources, folder, name, defines=()):
    """Compile and run one bench; the first source gives the time scale, since the RTL has none of its own."""
    image = Path(folder) / f"{name}.vvp"
    flags = [f"-D{define}" for define in defines]
    run(["iverilog", "-g2012", *flags, "-o", str(image), *map(str, sources)], folder)
    output = run(["vvp", "-n", str(image)], folder)
    (Path(folder) / f"{name}.log").write_text(output)
    return output


def reset_define(rtl=RTL):
    try:
        return f"RESET_CODE=5'd{trim.read_reset_code(rtl)}"
    except trim.MeasurementError as error:
        raise LogicError(str(error)) from error


def reset_test(folder, design=(RTL,), name="reset", bench=RESET_BENCH):
    output = simulate([bench, *design], folder, name, [reset_define()])
    return parse_summary(output, "RESET_TEST", {"unknowns": "UNKNOWN", "failures": "FAIL"})


def bench_test(folder, model, design=(RTL,), name="bench", bench=BENCH):
    output = simulate([model, *design, bench], folder, name, [reset_define()])
    return parse_summary(output, "LOGIC_BENCH", {"failures": "FAIL"})


def build(target):
    run(["make", "--no-print-directory", target], ROOT)
    return ROOT / target


def gate_design(cells=KIT_CELLS):
    return (build(GATES), cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v")


def main(environ=os.environ):
    folder = Path(environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        gates = gate_design()
        model = build(MODEL)
        results = [
            reset_test(folder, name="reset_rtl"),
            reset_test(folder, gates, name="reset_gates"),
            bench_test(folder, model, name="bench_rtl"),
            bench_test(folder, model, gates, name="bench_gates"),
        ]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"checks = {sum(result['checks'] for result in results)}")
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"reset_unknowns = {sum(result.get('unknowns', 0) for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
