#!/usr/bin/env python3
"""Cutoff of the whole circuit at one trim code, against 4 kHz.

The trim search runs on the Verilog-A model, which is not built yet, so this
bench applies the reset code and reports its cutoff as both the trimmed and the
untrimmed figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4000.0
RESET_CODE = 12
LEVELS = [ROOT / "spice" / "lpf_core.spice", ROOT / "spice" / "ledgelowpass.spice"]
FIXTURES = [ROOT / "benches" / "trim_drive.inc", ROOT / "benches" / "fixture.inc"]


class MeasurementError(RuntimeError):
    pass


def deck(header, netlists, code, levels=LEVELS, fixtures=FIXTURES):
    includes = [header, *netlists, *levels, *fixtures]
    lines = ["ledgelowpass cutoff at one trim code"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".param code={code}",
        "vdd vdd 0 dc {vdd}",
        "vddd vddd 0 dc {vddd}",
        "iref vdd ibias dc 10n",
        "vsig sig 0 dc 0 ac 1",
        "",
        ".ac dec 200 100 100k",
        "",
        ".control",
        "set num_threads=1",
        "save out",
        "run",
        "let relative = vdb(out) - vdb(out)[0]",
        "meas ac fc_hz when relative=-3.0103 cross=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_cutoff(log):
    found = re.findall(r"^fc_hz\s+=\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasurementError("no single fc_hz in the ngspice output")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"fc_hz is not a number: {found[0]}") from error
    if not value > 0:
        raise MeasurementError(f"fc_hz is not positive: {value}")
    return value


def error_pct(cutoff_hz, target_hz=TARGET_HZ):
    return 100.0 * (cutoff_hz / target_hz - 1.0)


def simulate(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {path}")
    return parse_cutoff(result.stdout)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlists = os.environ["SIGNOFF_NETLIST"].split()
    folder = os.environ["SIGNOFF_DIR"]

    untrimmed = simulate(deck(header, netlists, RESET_CODE), folder, "reset_code")

    error = error_pct(untrimmed)

    print("note: the model is not built, so the reset code stands in for the trimmed code")
    print(f"code = {RESET_CODE}")
    print(f"fc_khz = {untrimmed / 1000:.5g}")
    print(f"fc_untrimmed_error_pct = {error:.4g}")
    print(f"fc_error_pct = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
