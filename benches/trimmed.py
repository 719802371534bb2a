#!/usr/bin/env python3
"""Run a bench deck at the code that the production pick gives for the run's process and passives."""

import os
import re
import sys
from pathlib import Path

import trim
from trim import ROOT, MeasurementError

import filter_model  # importing trim puts model/ on the path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*error\b", re.I)
VARIANT = re.compile(r"^(\w+):(\w+=[^,\s]+(?:,\w+=[^,\s]+)*)$")


def parse_variant(text):
    match = VARIANT.match(text)
    if not match:
        raise MeasurementError(f"a variant is SUFFIX:NAME=VALUE[,NAME=VALUE], not {text}")
    return match.group(1), match.group(2).split(",")


def suffixed(name, suffix):
    """thd_db with 2k gives thd_2k_db; a name without a unit part takes the suffix at its end."""
    if not suffix:
        return name
    stem, underscore, unit = name.rpartition("_")
    return f"{stem}_{suffix}_{unit}" if underscore else f"{name}_{suffix}"


def trimmed_deck(text, header, netlists, code, params=()):
    """The deck with the run's header and netlists after its title, and the code and params before its control block."""
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasurementError("the deck has no title line")
    body = lines[1:]
    controls = [n for n, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise MeasurementError(f"the deck has {len(controls)} control blocks, expected one")
    settings = [f".param code={code}"] + [f".param {param}" for param in params]
    at = controls[0]
    return "\n".join([lines[0], f".include {header}", *(f".include {path}" for path in netlists),
                      *body[:at], *settings, *body[at:]]) + "\n"


def figures(output):
    """name = value lines of ngspice's output, in order; a value that is not a number fails."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{match.group(1)} is not a number: {match.group(2)}") from error
        found.append((match.group(1), value))
    return found


def run_deck(text, folder, name):
    """Figures of one ngspice run, which fails on an error line in its log (stdout and stderr) or no figure."""
    output = filter_model.run_deck(text, folder, name)
    path = Path(folder) / f"{name}.sp"
    errors = [line for line in (Path(folder) / f"{name}.log").read_text().splitlines() if ERROR.match(line)]
    if errors:
        raise MeasurementError(f"ngspice reported an error on {path}: {errors[0].strip()}")
    found = figures(output)
    if not found:
        raise MeasurementError(f"{path} printed no figure")
    return found


def main(arguments=sys.argv[1:], environ=os.environ, pick=trim.production_pick):
    # each SUFFIX:NAME=VALUE runs the deck once more with those parameters, its figures suffixed
    try:
        if not arguments:
            raise MeasurementError("usage: trimmed.py DECK [SUFFIX:NAME=VALUE[,NAME=VALUE ...] ...]")
        deck_path = Path(arguments[0])
        try:
            text = (ROOT / deck_path).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read the deck: {error}") from error
        variants = [("", [])] + [parse_variant(argument) for argument in arguments[1:]]

        header, netlists, folder = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"].split(), environ["SIGNOFF_DIR"]
        code, reset_code, *_ = pick(header, netlists, folder)

        results = []
        for suffix, params in variants:
            name = f"{deck_path.stem}_code_{code}" + (f"_{suffix}" if suffix else "")
            found = run_deck(trimmed_deck(text, header, netlists, code, params), folder, name)
            results += [(suffixed(figure, suffix), value) for figure, value in found]
    except (MeasurementError, KeyError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1

    print(f"note: {deck_path.stem} runs at the code picked on the Verilog-A model at {trim.PICK_TEMP} C and "
          f"{trim.PICK_VDD:g} V for the run's process and passives, without mismatch")
    print(f"code = {code}")
    print(f"reset_code = {reset_code}")
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
