#!/usr/bin/env python3
"""Trim code picked on the model at 27 C and 0.5 V, then the cutoff on transistors with that code at the run's supply and temperature."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import filter_model
from filter_model import (FIXTURES, LEVELS, PICK_TEMP, PICK_VDD, TARGET_HZ, MeasurementError, deck,
                          error_pct, parse_cutoff, pick_header, simulate)

# width of TRIM[4:0], checked against the bank's pins
BITS = 5
LAST_CODE = 2**BITS - 1
RESET_FILE = ROOT / "rtl" / "trim_reg.sv"
BANK_NETLIST = ROOT / "build" / "trim_array.spice"
UNTRIMMED_RESPONSE = "untrimmed_response.dat"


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


def read_bank(path=BANK_NETLIST):
    """Units of the fixed part of the sub-bank on A, counted in the bank's netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the bank netlist: {error}") from error
    found = re.search(r"^\.subckt\s+trim_array\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasurementError(f"no trim_array subcircuit in {path}")
    pins = found.group(1).split()
    bits = sum(1 for pin in pins if re.fullmatch(r"TRIM\d+", pin, re.I))
    if bits != BITS:
        raise MeasurementError(f"the bank in {path} has {bits} trim pins, the trim word {BITS} bits")

    units = 0
    for line in found.group(2).splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        if {words[1].upper(), words[2].upper()} != {"A", "VSS"}:
            continue
        copies = [word for word in words[4:] if word.lower().startswith("m=")]
        try:
            units += int(copies[-1][2:]) if copies else 1
        except ValueError as error:
            raise MeasurementError(f"unreadable copy count in {path}: {line}") from error
    if units == 0:
        raise MeasurementError(f"no fixed cap_cmim units between A and VSS in {path}")
    return units


def law_cutoff(cutoff_hz, code, new_code, fixed_units):
    return cutoff_hz * (fixed_units + code) / (fixed_units + new_code)


def law_code(cutoff_hz, code, fixed_units, target_hz=TARGET_HZ):
    return min(range(LAST_CODE + 1),
               key=lambda new: abs(error_pct(law_cutoff(cutoff_hz, code, new, fixed_units), target_hz)))


def pick(measure, reset_code, fixed_units, target_hz=TARGET_HZ):
    """Code nearest the target, and the cutoff of every code that was simulated.

    The bank's law gives the first guess. The search then steps until the cutoff
    crosses the target and keeps the closer of the two codes around it.
    """
    cutoffs = {reset_code: measure(reset_code)}

    def cutoff(code):
        if code not in cutoffs:
            cutoffs[code] = measure(code)
        return cutoffs[code]

    code = law_code(cutoffs[reset_code], reset_code, fixed_units, target_hz)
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


def production_pick(header, netlists, folder, levels=LEVELS, reset_file=RESET_FILE, bank=BANK_NETLIST,
                    build=filter_model.build_model):
    """Code that production would load: the model characterised at 27 C and 0.5 V for the run's
    process and passives, mismatch-free, and searched from the reset code.

    Returns the code, the reset code and the model's cutoff at every code that was simulated.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reset_code = read_reset_code(reset_file)
    fixed_units = read_bank(bank)
    pick_path = folder / "pick_header.spice"
    pick_path.write_text(pick_header(Path(header).read_text()))

    model_folder = folder / "model"
    model_netlists, _ = build(pick_path, netlists, model_folder)

    def measure(code):
        return simulate(deck(pick_path, model_netlists, code, levels), model_folder, f"pick_code_{code}")

    code, cutoffs = pick(measure, reset_code, fixed_units)
    return code, reset_code, cutoffs, fixed_units


def run(header, netlists, folder, levels=LEVELS, reset_file=RESET_FILE, bank=BANK_NETLIST,
        build=filter_model.build_model):
    folder = Path(folder)
    code, reset_code, cutoffs, fixed_units = production_pick(header, netlists, folder, levels, reset_file,
                                                             bank, build)

    # at the pick point the untrimmed spread is taken too, with its response written for the datasheet;
    # where the pick keeps the reset code, the one run serves both
    text = Path(header).read_text()
    at_pick_point = pick_header(text) == text
    response = UNTRIMMED_RESPONSE if at_pick_point and code == reset_code else None
    cutoff = simulate(deck(header, netlists, code, levels, response=response), folder, f"code_{code}")
    law = law_cutoff(cutoffs[reset_code], reset_code, code, fixed_units)

    # drift from the pick point at the same code, on the same mismatch draw
    if at_pick_point:
        reference = cutoff
    else:
        point_path = folder / "pick_point_header.spice"
        point_path.write_text(pick_header(text, mismatch_free=False))
        reference = simulate(deck(point_path, netlists, code, levels), folder, f"pick_point_code_{code}")

    result = {
        "code": code,
        "reset_code": reset_code,
        "pick_runs": len(cutoffs),
        "fc_model_untrimmed_error_pct": error_pct(cutoffs[reset_code]),
        "fc_pick_error_pct": error_pct(cutoffs[code]),
        "pick_law_error_pct": 100.0 * (cutoffs[code] / law - 1.0),
        "fc_khz": cutoff / 1000,
        "fc_error_pct": error_pct(cutoff),
        "fc_drift_pct": 100.0 * (cutoff / reference - 1.0),
    }

    # the spread before trim, on transistors, where the run is the pick point
    if at_pick_point:
        untrimmed = cutoff if response else simulate(
            deck(header, netlists, reset_code, levels, response=UNTRIMMED_RESPONSE), folder,
            f"untrimmed_code_{reset_code}")
        result["fc_untrimmed_khz"] = untrimmed / 1000
        result["fc_untrimmed_error_pct"] = error_pct(untrimmed)
    return result


FORMATS = {"code": "d", "reset_code": "d", "pick_runs": "d", "fc_khz": ".5g", "fc_untrimmed_khz": ".5g"}


def main(environ=os.environ, levels=LEVELS, reset_file=RESET_FILE, bank=BANK_NETLIST,
         build=filter_model.build_model):
    try:
        result = run(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"].split(),
                     environ["SIGNOFF_DIR"], levels, reset_file, bank, build)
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
