#!/usr/bin/env python3
"""Long records on the model filter at one corner: the cutoff at every code, or THD against amplitude and frequency."""

import json
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import filter_model
import trim
from filter_model import MeasurementError

AMPLITUDES_MVPP = [50, 100, 150, 200, 250, 300]
FREQUENCIES_HZ = [100, 200, 500, 1000, 2000, 3000, 4000]
THD_AMPLITUDE_MVPP = 150
THD_FREQUENCY_HZ = 1000
HARMONICS = range(2, 10)
SETTLE_S = 4e-3
PERIODS = 4
SAMPLES_PER_PERIOD = 1000
RESULT_FILE = "records.json"


def tran_deck(header, netlists, code, amplitude_v, frequency_hz, output, levels=filter_model.LEVELS,
              fixtures=filter_model.FIXTURES):
    step = 1.0 / (frequency_hz * SAMPLES_PER_PERIOD)
    stop = SETTLE_S + PERIODS / frequency_hz
    lines = ["ledgelowpass model filter, one tone"]
    lines += [f".include {path}" for path in [header, *netlists, *levels, *fixtures]]
    lines += [
        f".param code={code}",
        "vdd vdd 0 dc {vdd}",
        "vddd vddd 0 dc {vddd}",
        "iref vdd ibias dc 10n",
        f"vsig sig 0 sin(0 {amplitude_v:g} {frequency_hz:g})",
        f".tran {step:g} {stop:g} {SETTLE_S:g} {step:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save out",
        "run",
        f"wrdata {output} out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def harmonic_amplitudes(time_s, signal, frequency_hz, periods=PERIODS, orders=range(1, 10)):
    """Amplitude of each harmonic over the last whole periods, by quadrature on a uniform grid."""
    time_s = numpy.asarray(time_s, float)
    signal = numpy.asarray(signal, float)
    if len(time_s) < 10 or len(time_s) != len(signal) or not numpy.all(numpy.isfinite(signal)):
        raise MeasurementError("the waveform is too short or not finite")
    if numpy.any(numpy.diff(time_s) <= 0):
        raise MeasurementError("the waveform's time does not rise")
    window = periods / frequency_hz
    if time_s[-1] - time_s[0] < window * (1 - 1e-3):
        raise MeasurementError(f"the waveform spans {time_s[-1] - time_s[0]:.4g} s, under {periods} periods")
    count = SAMPLES_PER_PERIOD * periods
    grid = time_s[-1] - window + window * numpy.arange(count) / count
    uniform = numpy.interp(grid, time_s, signal)
    phase = 2 * math.pi * frequency_hz * grid
    return {order: 2 * abs(numpy.mean(uniform * numpy.exp(-1j * order * phase))) for order in orders}


def thd_db(amplitudes):
    if not amplitudes.get(1, 0) > 1e-6:
        raise MeasurementError("no fundamental above 1 uV at the output")
    distortion = math.sqrt(sum(amplitudes[order] ** 2 for order in HARMONICS))
    return 20 * math.log10(distortion / amplitudes[1]) if distortion > 0 else -math.inf


def tone_thd(header, netlists, folder, code, amplitude_mvpp, frequency_hz):
    name = f"tone_{amplitude_mvpp}mvpp_{frequency_hz}hz"
    output = f"{name}.txt"
    filter_model.run_deck(tran_deck(header, netlists, code, amplitude_mvpp / 2000, frequency_hz, output),
                          folder, name)
    time_s, (signal,) = filter_model.read_table(Path(folder) / output, 1, False)
    return thd_db(harmonic_amplitudes(time_s, signal, frequency_hz))


def corner_of(environ):
    return {"corner": environ["SIGNOFF_CORNER"], "process": environ["SIGNOFF_PROCESS"],
            "vdd": float(environ["SIGNOFF_VDD"]), "temp": float(environ["SIGNOFF_TEMP"])}


def cutoff_record(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    header = environ["SIGNOFF_HEADER"]
    netlists, _ = filter_model.build_model(header, environ["SIGNOFF_NETLIST"].split(), folder / "model")
    cutoffs = {}
    for code in range(trim.LAST_CODE + 1):
        text = filter_model.deck(header, netlists, code)
        cutoffs[code] = filter_model.simulate(text, folder / "model", f"code_{code}")
    return {**corner_of(environ), "cutoff_hz": cutoffs}


def thd_record(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    header = environ["SIGNOFF_HEADER"]
    cells = environ["SIGNOFF_NETLIST"].split()

    code, *_ = trim.production_pick(header, cells, folder / "pick")

    netlists, _ = filter_model.build_model(header, cells, folder / "model")
    points = [(amplitude, THD_FREQUENCY_HZ) for amplitude in AMPLITUDES_MVPP]
    points += [(THD_AMPLITUDE_MVPP, frequency) for frequency in FREQUENCIES_HZ if frequency != THD_FREQUENCY_HZ]
    thd = [{"amplitude_mvpp": amplitude, "frequency_hz": frequency,
            "thd_db": tone_thd(header, netlists, folder / "model", code, amplitude, frequency)}
           for amplitude, frequency in points]
    return {**corner_of(environ), "code": code, "thd": thd}


def main(argv=sys.argv, environ=os.environ):
    records = {"cutoff": cutoff_record, "thd": thd_record}
    if len(argv) != 2 or argv[1] not in records:
        print(f"usage: {argv[0]} cutoff|thd", file=sys.stderr)
        return 2
    try:
        record = records[argv[1]](environ)
    except (MeasurementError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (Path(environ["SIGNOFF_DIR"]) / RESULT_FILE).write_text(json.dumps(record, indent=1))
    if argv[1] == "cutoff":
        print(f"fc_code_0_khz = {record['cutoff_hz'][0] / 1000:.5g}")
        print(f"fc_code_31_khz = {record['cutoff_hz'][trim.LAST_CODE] / 1000:.5g}")
    else:
        print(f"code = {record['code']}")
        print(f"thd_worst_db = {max(point['thd_db'] for point in record['thd']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
