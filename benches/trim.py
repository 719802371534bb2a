#!/usr/bin/env python3
"""Trim code pick at 27 C and 0.5 V, then the cutoff with that code at the run's supply and temperature."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import trim_array

TARGET_HZ = 4000.0
PICK_TEMP = 27
PICK_VDD = 0.5
FIXED_UNITS = trim_array.FIXED_UNITS
LAST_CODE = 2**trim_array.BITS - 1
RESET_FILE = ROOT / "rtl" / "trim_reg.sv"
LEVELS = [ROOT / "spice" / "lpf_core.spice", ROOT / "spice" / "ledgelowpass.spice"]
FIXTURES = [ROOT / "benches" / "trim_drive.inc", ROOT / "benches" / "fixture.inc"]


class MeasurementError(RuntimeError):
    pass


class RangeError(RuntimeError):
    pass


def read_reset_code(path=RESET_FILE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the reset code: {error}") from error
    found = re.findall(r"^\s*localparam\b[^=;]*\bRESET_CODE\s*=\s*([^;]*);", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"no single RESET_CODE in {path}")
    literal = re.fullmatch(r"\s*(?:5'[dD])?(\d+)\s*", found[0])
    if not literal:
        raise MeasurementError(f"RESET_CODE in {path} is not a plain decimal: {found[0].strip()}")
    code = int(literal.group(1))
    if code > LAST_CODE:
        raise MeasurementError(f"reset code {code} is beyond the last code {LAST_CODE}")
    return code


def pick_header(text):
    """The run's header moved to the pick point, with every mismatch section swapped for its mismatch-free twin."""
    lines = []
    temps = supplies = libraries = 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3:
                raise MeasurementError(f"unexpected library line in the header: {line}")
            libraries += 1
            section = words[2]
            if section.endswith("_mismatch"):
                section = section[: -len("_mismatch")]
            line = f"{words[0]} {words[1]} {section}"
        elif keyword == ".temp":
            temps += 1
            line = f".temp {PICK_TEMP:g}"
        elif keyword == ".param":
            line, count = re.subn(r"(?<![\w])vdd\s*=\s*\S+", f"vdd={PICK_VDD:g}", line)
            supplies += count
        lines.append(line)
    if libraries == 0 or temps != 1 or supplies != 1:
        raise MeasurementError(
            f"the header has {libraries} library lines, {temps} .temp lines and "
            f"{supplies} vdd parameters; expected libraries, one .temp and one vdd")
    return "\n".join(lines) + "\n"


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


def law_cutoff(cutoff_hz, code, new_code):
    return cutoff_hz * (FIXED_UNITS + code) / (FIXED_UNITS + new_code)


def law_code(cutoff_hz, code, target_hz=TARGET_HZ):
    return min(range(LAST_CODE + 1),
               key=lambda new: abs(error_pct(law_cutoff(cutoff_hz, code, new), target_hz)))


def pick(measure, reset_code, target_hz=TARGET_HZ):
    """Code nearest the target, and the cutoff of every code that was simulated.

    The bank's law gives the first guess. The search then steps until the cutoff
    crosses the target and keeps the closer of the two codes around it.
    """
    cutoffs = {reset_code: measure(reset_code)}

    def cutoff(code):
        if code not in cutoffs:
            cutoffs[code] = measure(code)
        return cutoffs[code]

    code = law_code(cutoffs[reset_code], reset_code, target_hz)
    step = 1 if cutoff(code) > target_hz else -1
    while 0 <= code + step <= LAST_CODE:
        neighbour = code + step
        if (cutoff(neighbour) - cutoff(code)) * step >= 0:
            raise MeasurementError(
                f"the cutoff does not fall as the code rises: {cutoff(code):.6g} Hz at code "
                f"{code}, {cutoff(neighbour):.6g} Hz at code {neighbour}")
        if (cutoff(neighbour) > target_hz) != (cutoff(code) > target_hz):
            if abs(error_pct(cutoff(neighbour), target_hz)) < abs(error_pct(cutoff(code), target_hz)):
                code = neighbour
            break
        code = neighbour
    return code, cutoffs


def check_range(code):
    if code in (0, LAST_CODE):
        raise RangeError(f"picked code {code} is at the end of the trim range, "
                         "so the untrimmed cutoff may lie outside it")


def run(header, netlists, folder, levels=LEVELS, reset_file=RESET_FILE):
    folder = Path(folder)
    reset_code = read_reset_code(reset_file)
    text = Path(header).read_text()
    moved = pick_header(text)
    pick_path = folder / "pick_header.spice"
    pick_path.write_text(moved)

    def measure(code):
        return simulate(deck(pick_path, netlists, code, levels), folder, f"pick_code_{code}")

    code, cutoffs = pick(measure, reset_code)

    # the pick point without mismatch needs no run of its own
    if moved == text:
        cutoff = cutoffs[code]
    else:
        cutoff = simulate(deck(header, netlists, code, levels), folder, f"code_{code}")

    untrimmed = cutoffs[reset_code]
    return {
        "code": code,
        "reset_code": reset_code,
        "pick_runs": len(cutoffs),
        "fc_untrimmed_khz": untrimmed / 1000,
        "fc_untrimmed_error_pct": error_pct(untrimmed),
        "fc_pick_error_pct": error_pct(cutoffs[code]),
        "pick_law_error_pct": 100.0 * (cutoffs[code] / law_cutoff(untrimmed, reset_code, code) - 1.0),
        "fc_khz": cutoff / 1000,
        "fc_error_pct": error_pct(cutoff),
    }


def main(environ=os.environ, levels=LEVELS, reset_file=RESET_FILE):
    try:
        result = run(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"].split(),
                     environ["SIGNOFF_DIR"], levels, reset_file)
    except (MeasurementError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"note: the code is picked on transistors at {PICK_TEMP} C and {PICK_VDD:g} V without "
          "mismatch, because the Verilog-A model does not exist yet")
    print(f"code = {result['code']}")
    print(f"reset_code = {result['reset_code']}")
    print(f"pick_runs = {result['pick_runs']}")
    print(f"fc_untrimmed_khz = {result['fc_untrimmed_khz']:.5g}")
    print(f"fc_untrimmed_error_pct = {result['fc_untrimmed_error_pct']:.4g}")
    print(f"fc_pick_error_pct = {result['fc_pick_error_pct']:.4g}")
    print(f"pick_law_error_pct = {result['pick_law_error_pct']:.4g}")
    print(f"fc_khz = {result['fc_khz']:.5g}")
    print(f"fc_error_pct = {result['fc_error_pct']:.4g}")

    try:
        check_range(result["code"])
    except RangeError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
