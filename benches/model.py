#!/usr/bin/env python3
"""Verilog-A model against transistors: the cutoff of both filters at the code that the model picks."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import filter_model
import trim
from filter_model import MeasurementError


def run(header, netlists, folder, reset_file=None, levels=filter_model.LEVELS,
        build=filter_model.build_model, bank=trim.BANK_NETLIST):
    folder = Path(folder)
    model_folder = folder / "model"
    model_netlists, parameters = build(header, netlists, model_folder)

    def model_cutoff(code):
        text = filter_model.deck(header, model_netlists, code, levels)
        return filter_model.simulate(text, model_folder, f"model_code_{code}")

    reset_code = trim.read_reset_code() if reset_file is None else trim.read_reset_code(reset_file)
    code, cutoffs = trim.pick(model_cutoff, reset_code, trim.read_bank(bank))
    transistors = filter_model.simulate(filter_model.deck(header, netlists, code, levels), folder,
                                        f"transistors_code_{code}")
    return {
        "code": code,
        "fc_model_khz": cutoffs[code] / 1000,
        "fc_transistors_khz": transistors / 1000,
        "fc_error_pct": 100.0 * (cutoffs[code] / transistors - 1.0),
    }, parameters


def main(environ=os.environ, reset_file=None, levels=filter_model.LEVELS,
         build=filter_model.build_model, bank=trim.BANK_NETLIST):
    try:
        result, parameters = run(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"].split(),
                                 environ["SIGNOFF_DIR"], reset_file, levels, build, bank)
    except (MeasurementError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for cell, values in parameters.items():
        for name, value in sorted(values.items()):
            print(f"{cell}_{name} = {value:.6g}")
    print(f"code = {result['code']}")
    print(f"fc_model_khz = {result['fc_model_khz']:.6g}")
    print(f"fc_transistors_khz = {result['fc_transistors_khz']:.6g}")
    print(f"fc_error_pct = {result['fc_error_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
