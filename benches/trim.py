#!/usr/bin/env python3
"""Trim code picked on the model at 27 C and 0.5 V, then the cutoff on transistors with that code at the run's supply and temperature."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))

import filter_model
import trim_array
from filter_model import (FIXTURES, LEVELS, PICK_TEMP, PICK_VDD, TARGET_HZ, MeasurementError, deck,
                          error_pct, parse_cutoff, pick_header, simulate)

FIXED_UNITS = trim_array.FIXED_UNITS
LAST_CODE = 2**trim_array.BITS - 1
RESET_FILE = ROOT / "rtl" / "trim_reg.sv"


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


def run(header, netlists, folder, levels=LEVELS, reset_file=RESET_FILE, build=filter_model.build_model):
    folder = Path(folder)
    reset_code = read_reset_code(reset_file)
    text = Path(header).read_text()
    moved = pick_header(text)
    pick_path = folder / "pick_header.spice"
    pick_path.write_text(moved)

    # production pick: the model characterised at the pick point, mismatch-free
    model_folder = folder / "model"
    model_netlists, _ = build(pick_path, netlists, model_folder)

    def measure(code):
        return simulate(deck(pick_path, model_netlists, code, levels), model_folder, f"pick_code_{code}")

    code, cutoffs = pick(measure, reset_code)

    cutoff = simulate(deck(header, netlists, code, levels), folder, f"code_{code}")
    result = {
        "code": code,
        "reset_code": reset_code,
        "pick_runs": len(cutoffs),
        "fc_model_untrimmed_error_pct": error_pct(cutoffs[reset_code]),
        "fc_pick_error_pct": error_pct(cutoffs[code]),
        "pick_law_error_pct": 100.0 * (cutoffs[code] / law_cutoff(cutoffs[reset_code], reset_code, code) - 1.0),
        "fc_khz": cutoff / 1000,
        "fc_error_pct": error_pct(cutoff),
    }

    # the spread before trim, on transistors, where the run is the pick point
    if moved == text:
        untrimmed = cutoff if code == reset_code else simulate(
            deck(header, netlists, reset_code, levels), folder, f"code_{reset_code}")
        result["fc_untrimmed_khz"] = untrimmed / 1000
        result["fc_untrimmed_error_pct"] = error_pct(untrimmed)
    return result


FORMATS = {"code": "d", "reset_code": "d", "pick_runs": "d", "fc_khz": ".5g", "fc_untrimmed_khz": ".5g"}


def main(environ=os.environ, levels=LEVELS, reset_file=RESET_FILE, build=filter_model.build_model):
    try:
        result = run(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"].split(),
                     environ["SIGNOFF_DIR"], levels, reset_file, build)
    except (MeasurementError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"note: the code is picked on the Verilog-A model at {PICK_TEMP} C and {PICK_VDD:g} V without "
          "mismatch, and the cutoff is measured on transistors")
    for name, value in result.items():
        print(f"{name} = {value:{FORMATS.get(name, '.4g')}}")

    try:
        check_range(result["code"])
    except RangeError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
