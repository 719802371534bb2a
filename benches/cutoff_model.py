#!/usr/bin/env python3
"""Write the model's cutoff against trim code, from its CSV record, as a SystemVerilog package."""

import csv
import math
import sys
from pathlib import Path

CODES = 32
HEADER = ["corner", "code", "fc_hz"]


class RecordError(RuntimeError):
    pass


def read_record(text):
    """Cutoff in Hz for each corner and code, in the record's corner order."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise RecordError("the record does not start with its comment line")
    rows = list(csv.reader(lines[1:]))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise RecordError(f"the record's header is not {','.join(HEADER)}")

    table = {}
    for number, row in enumerate(rows[1:], 3):
        if not row:
            continue
        if len(row) != 3:
            raise RecordError(f"line {number} has {len(row)} fields, not 3")
        corner, code, cutoff = (cell.strip() for cell in row)
        if not corner.isidentifier():
            raise RecordError(f"line {number}: corner {corner!r} is not a plain name")
        if not code.isdigit() or int(code) >= CODES:
            raise RecordError(f"line {number}: code {code!r} is not 0 to {CODES - 1}")
        try:
            value = float(cutoff)
        except ValueError as error:
            raise RecordError(f"line {number}: cutoff {cutoff!r} is not a number") from error
        if not math.isfinite(value) or value <= 0:
            raise RecordError(f"line {number}: cutoff {value} is not positive")
        codes = table.setdefault(corner, {})
        if int(code) in codes:
            raise RecordError(f"line {number}: code {code} of {corner} is given twice")
        codes[int(code)] = value

    if not table:
        raise RecordError("the record has no rows")
    for corner, codes in table.items():
        missing = sorted(set(range(CODES)) - set(codes))
        if missing:
            raise RecordError(f"corner {corner} lacks codes {missing}")
    return table


def package(table, source):
    corners = list(table)
    lines = [
        f"// cutoff against trim code, written by benches/cutoff_model.py from {source}",
        "`timescale 1ns / 1ps",
        "",
        "package ledgelowpass_cutoff;",
        "",
        f"  localparam int CORNERS = {len(corners)};",
        "",
        "  function automatic string corner_name(input int corner);",
        "    case (corner)",
    ]
    lines += [f'      {index}: return "{name}";' for index, name in enumerate(corners)]
    lines += [
        '      default: return "none";',
        "    endcase",
        "  endfunction",
        "",
        "  // an unknown code has no cutoff, so every comparison with it fails",
        "  function automatic real cutoff_hz(input int corner, input logic [4:0] code);",
        "    case (corner)",
    ]
    for index, name in enumerate(corners):
        lines.append(f"      {index}: case (code)")
        for code in range(CODES):
            lines.append(f"          5'd{code}: return {table[name][code]!r};")
        lines += ["          default: return 0.0;", "        endcase"]
    lines += [
        "      default: return 0.0;",
        "    endcase",
        "  endfunction",
        "",
        "endpackage",
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print("usage: cutoff_model.py RECORD.csv", file=sys.stderr)
        return 2
    try:
        table = read_record(Path(arguments[0]).read_text())
    except (OSError, RecordError) as error:
        print(f"cutoff_model: {error}", file=sys.stderr)
        return 1
    print(package(table, arguments[0]), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
