#!/usr/bin/env python3
"""Draw the datasheet's curves from signoff run folders and the model records, and write doc/figures.rst."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches"))

import characteristics
from trim import LAST_CODE, TARGET_HZ, UNTRIMMED_RESPONSE

DOC = ROOT / "doc"
RECORDS = DOC / "records"
THD_RECORD = "thd_model.csv"
THD_COLUMNS = ["corner", "amplitude_mvpp", "frequency_hz", "thd_db"]
CUTOFF_RECORD = "cutoff_codes_model.csv"
CUTOFF_COLUMNS = ["corner", "code", "fc_hz"]
RESPONSE_FILE = "ac_response.dat"
NOISE_FILE = "noise_density.dat"
LOG = characteristics.LOG
THD_FIGURES = {1000.0: "thd_db", 2000.0: "thd_2k_db", 4000.0: "thd_4k_db"}
CUTOFF_TOLERANCE = 0.07
THD_LIMIT_DB = -40.0
FULL_SCALE_MVPP = 150.0
SIZE_INCHES = (5.0, 3.2)
DPI = 100


InputError = characteristics.InputError


def shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


# run output

def read_columns(path, count):
    """Rows of a wrdata file, each with exactly count numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise InputError(f"{path} line {number} has {len(words)} columns, expected {count}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise InputError(f"{path} line {number} is not numbers: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path} holds fewer than two points")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise InputError(f"{path}: frequencies do not rise")
    return rows


def bench_folder(runs, bench):
    """The one run folder that holds a bench."""
    found = [Path(run) for run in runs if (Path(run) / "spec" / bench).is_dir()]
    if len(found) != 1:
        names = ", ".join(str(run) for run in runs)
        raise InputError(f"the {bench} bench is in {len(found)} of the run folders ({names}), expected one")
    return found[0]


def read_response(run, corner):
    """Frequency and output gain in dB at one corner of an ac run, at the picked code."""
    rows = read_columns(Path(run) / "spec" / "ac" / corner / RESPONSE_FILE, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def pick_folder(run, corner):
    return characteristics.point_folder(run, "trim", f"{corner} {characteristics.PICK_POINT}")


def read_untrimmed(run, corner):
    """Frequency and output gain in dB at the reset code, from the trim bench at one corner's pick point."""
    rows = read_columns(pick_folder(run, corner) / UNTRIMMED_RESPONSE, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def read_code(run, bench, corner):
    """The code that a trimmed bench used at one corner."""
    return characteristics.read_code(Path(run) / "spec" / bench / corner / LOG)


def read_reset_code(run, corners):
    """The reset code that the trim bench printed at the pick point of every corner, which must agree."""
    codes = {name: characteristics.read_code(pick_folder(run, name) / LOG, "reset_code") for name in corners}
    if len(set(codes.values())) != 1:
        listed = ", ".join(f"{name} {code}" for name, code in codes.items())
        raise InputError(f"the trim bench of {run} printed different reset codes ({listed})")
    return next(iter(codes.values()))


def read_thd(run, corner):
    """Code and THD at 1, 2 and 4 kHz from the log of the thd bench at one corner."""
    path = Path(run) / "spec" / "thd" / corner / LOG
    figures = characteristics.read_log(path, list(THD_FIGURES.values()))
    points = [(frequency, figures[name]) for frequency, name in sorted(THD_FIGURES.items())]
    return {"code": characteristics.read_code(path), "points": points}


def read_noise(run, corner):
    """Frequency and input-referred noise density in uV per root hertz at one corner of a noise run."""
    path = Path(run) / "spec" / "noise" / corner / NOISE_FILE
    rows = read_columns(path, 4)
    if any(not math.isclose(row[0], row[2], rel_tol=1e-9) for row in rows):
        raise InputError(f"{path}: the two frequency columns differ")
    if any(row[1] < 0 for row in rows):
        raise InputError(f"{path}: a negative noise density")
    return [row[0] for row in rows], [1e6 * row[1] for row in rows]


# model records

def read_record(path, columns, corners):
    """Lines of a model record: a comment line, a header of exactly these columns, then numbers."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"the model record {shown(path)} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise InputError(f"{path} does not begin with a comment line")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != columns:
        raise InputError(f"{path} has columns {reader.fieldnames}, expected {columns}")
    records = []
    for number, line in enumerate(reader, start=3):
        if None in line or any(line[column] is None for column in columns):
            raise InputError(f"{path} line {number} does not have {len(columns)} fields")
        if line["corner"] not in corners:
            raise InputError(f"{path} line {number}: unknown corner '{line['corner']}'")
        entry = {"corner": line["corner"]}
        for column in columns[1:]:
            try:
                entry[column] = float(line[column])
            except ValueError as error:
                raise InputError(f"{path} line {number}: {column} '{line[column]}' is not a number") from error
            if not math.isfinite(entry[column]):
                raise InputError(f"{path} line {number}: {column} is not finite")
        records.append(entry)
    if not records:
        raise InputError(f"{path} holds no line")
    return lines[0].lstrip("#").strip(), records


def thd_series(records):
    """THD against amplitude, one curve for each corner and frequency."""
    series = {}
    for entry in records:
        key = (entry["corner"], entry["frequency_hz"])
        if entry["amplitude_mvpp"] <= 0:
            raise InputError(f"amplitude {entry['amplitude_mvpp']} mVpp is not positive")
        series.setdefault(key, []).append((entry["amplitude_mvpp"], entry["thd_db"]))
    for key, points in series.items():
        amplitudes = [amplitude for amplitude, _ in points]
        if len(set(amplitudes)) != len(amplitudes):
            raise InputError(f"{key[0]} at {key[1]:g} Hz repeats an amplitude")
        points.sort()
    return series


def thd_split(series, full_scale=FULL_SCALE_MVPP):
    """Curves against amplitude (series with more than one amplitude) and, for each corner, against frequency at full scale."""
    against_amplitude = {key: points for key, points in series.items() if len(points) > 1}
    against_frequency = {}
    for (corner, frequency), points in series.items():
        for amplitude, thd in points:
            if math.isclose(amplitude, full_scale):
                against_frequency.setdefault(corner, []).append((frequency, thd))
    for points in against_frequency.values():
        points.sort()
    return against_amplitude, against_frequency


def cutoff_series(records):
    """Cutoff against code, one curve for each corner."""
    series = {}
    for entry in records:
        code = entry["code"]
        if code != int(code) or not 0 <= code <= LAST_CODE:
            raise InputError(f"code {code:g} at {entry['corner']} is not a code from 0 to {LAST_CODE}")
        if entry["fc_hz"] <= 0:
            raise InputError(f"cutoff {entry['fc_hz']:g} Hz at {entry['corner']} is not positive")
        series.setdefault(entry["corner"], []).append((int(code), entry["fc_hz"]))
    for corner, points in series.items():
        codes = [code for code, _ in points]
        if len(set(codes)) != len(codes):
            raise InputError(f"{corner} repeats a code")
        points.sort()
    return series


# drawing

def corner_label(name, corner):
    return f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"


def pick_label(name, corner):
    return f"{name} ({corner['process']}, {characteristics.PICK_VDD:g} V, {characteristics.PICK_TEMP:g} C)"


def process_label(name, corner):
    """A model record sets its own supply and temperature, so its curves name only the process and passives."""
    passives = f", passives {corner['res']}" if "res" in corner else ""
    return f"{name} ({corner['process']}{passives})"


def colour(name, corners):
    return f"C{list(corners).index(name)}"


def axes(xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8})
    figure, plot = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    plot.set_xlabel(xlabel)
    plot.set_ylabel(ylabel)
    plot.grid(True, which="both", linewidth=0.3)
    return figure, plot


def save(figure, plot, path):
    from matplotlib import pyplot
    plot.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_response(curves, corners, path):
    figure, plot = axes("frequency (Hz)", "gain, IN to OUT (dB)")
    for name, curve in curves.items():
        plot.semilogx(*curve["trimmed"], color=colour(name, corners),
                      label=f"{corner_label(name, corners[name])}, code {curve['code']}")
    for name, curve in curves.items():
        plot.semilogx(*curve["untrimmed"], color=colour(name, corners), linestyle="--", linewidth=0.8, alpha=0.6,
                      label=f"{pick_label(name, corners[name])}, reset code {curve['reset_code']}")
    plot.axvline(TARGET_HZ, color="grey", linestyle=":", linewidth=0.8)
    save(figure, plot, path)


def draw_noise(curves, corners, path):
    figure, plot = axes("frequency (Hz)", "input noise (uV/sqrt(Hz))")
    for name, curve in curves.items():
        plot.loglog(*curve["density"], color=colour(name, corners),
                    label=f"{corner_label(name, corners[name])}, code {curve['code']}")
    from matplotlib.ticker import FormatStrFormatter
    plot.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    plot.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    save(figure, plot, path)


def draw_thd(data, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8})
    against_amplitude, against_frequency = thd_split(data["model"])
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(SIZE_INCHES[0] * 1.6, SIZE_INCHES[1]), dpi=DPI,
                                            sharey=True)
    order = list(corners)
    for (name, frequency), points in sorted(against_amplitude.items(), key=lambda item: order.index(item[0][0])):
        left.plot([amplitude for amplitude, _ in points], [thd for _, thd in points], marker=".",
                  color=colour(name, corners), label=f"{process_label(name, corners[name])}, {frequency:g} Hz")
    for name, points in sorted(against_frequency.items(), key=lambda item: order.index(item[0])):
        right.semilogx([frequency for frequency, _ in points], [thd for _, thd in points], marker=".",
                       color=colour(name, corners), label=f"{process_label(name, corners[name])}, model")
    for name, measured in data["transistors"].items():
        right.semilogx([frequency for frequency, _ in measured["points"]], [thd for _, thd in measured["points"]],
                       linestyle="none", marker="o", markerfacecolor="none", color=colour(name, corners),
                       label=f"{corner_label(name, corners[name])}, transistors, code {measured['code']}")
    left.set_xlabel("input amplitude (mVpp)")
    left.set_ylabel("THD, harmonics 2 to 9 (dB)")
    left.axvline(FULL_SCALE_MVPP, color="grey", linestyle=":", linewidth=0.8)
    right.set_xlabel(f"input frequency at {FULL_SCALE_MVPP:g} mVpp (Hz)")
    for plot in (left, right):
        plot.axhline(THD_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
        plot.grid(True, which="both", linewidth=0.3)
        plot.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_cutoff(series, corners, path):
    figure, plot = axes("trim code", "cutoff (kHz)")
    for name, points in sorted(series.items(), key=lambda item: list(corners).index(item[0])):
        plot.plot([code for code, _ in points], [fc / 1000 for _, fc in points], marker=".",
                  color=colour(name, corners), label=process_label(name, corners[name]))
    plot.axhspan(TARGET_HZ * (1 - CUTOFF_TOLERANCE) / 1000, TARGET_HZ * (1 + CUTOFF_TOLERANCE) / 1000,
                 color="grey", alpha=0.2, linewidth=0)
    save(figure, plot, path)


DRAWERS = {"response": draw_response, "noise": draw_noise, "thd": draw_thd, "cutoff": draw_cutoff}


# figures and captions

def run_words(run):
    return (f"run {run['name']} (``{run['command']}``), with {', '.join(run['extracted'])} extracted and "
            f"{', '.join(run['schematic'])} from schematics")


def sources(benches, corners, words=""):
    """The benches and the runs that hold them, each run described once."""
    by_run = {}
    for bench, run in benches:
        by_run.setdefault(Path(run), []).append(bench)
    parts = []
    for run, names in by_run.items():
        kind = "bench" if len(names) == 1 else "benches"
        parts.append(f"{' and '.join(names)} {kind}{words} of {run_words(characteristics.describe_run(run, corners))}")
    return " and ".join(parts)


def code_words(codes):
    return ", ".join(f"{name} {code}" for name, code in codes.items())


def figures(runs, records, output, corners, drawers=DRAWERS):
    """Draw every figure that its inputs allow. Returns the rst lines and the problems met."""
    lines, problems = [], []

    def figure(name, title, caption, draw):
        try:
            caption = caption()
            draw(output / f"{name}.png")
        except InputError as error:
            problems.append(str(error))
            lines.extend([f"{title} is not drawn: {error}.", ""])
            return
        lines.extend([f".. figure:: {name}.png", "", f"   {title}. {caption}", ""])

    order = [name for name in corners]
    captured = {}
    pick = f"{characteristics.PICK_TEMP:g} C and {characteristics.PICK_VDD:g} V"

    def response():
        run = bench_folder(runs, "ac")
        trim = bench_folder(runs, "trim")
        reset = read_reset_code(trim, order)
        captured["response"] = {name: {"code": read_code(run, "ac", name), "trimmed": read_response(run, name),
                                       "reset_code": reset, "untrimmed": read_untrimmed(trim, name)}
                                for name in order}
        codes = {name: curve["code"] for name, curve in captured["response"].items()}
        return (f"The solid curves are taken at the code picked for each corner ({code_words(codes)}), and the "
                f"dashed ones at the reset code {reset} at {pick} for each corner's process. "
                f"Source: {sources([('ac', run), ('trim', trim)], corners)}.")

    def noise():
        run = bench_folder(runs, "noise")
        captured["noise"] = {name: {"code": read_code(run, "noise", name), "density": read_noise(run, name)}
                             for name in order}
        codes = {name: curve["code"] for name, curve in captured["noise"].items()}
        return (f"The curves are taken at the code picked for each corner ({code_words(codes)}). "
                f"Source: {sources([('noise', run)], corners, ' (.noise)')}.")

    def thd():
        comment, entries = read_record(records / THD_RECORD, THD_COLUMNS, corners)
        run = bench_folder(runs, "thd")
        transistors = {name: read_thd(run, name) for name in order}
        captured["thd"] = {"model": thd_series(entries), "transistors": transistors}
        codes = {name: measured["code"] for name, measured in transistors.items()}
        return (f"The curves come from the Verilog-A model. The open markers at 1, 2 and 4 kHz are taken on "
                f"transistors at the code picked for each corner ({code_words(codes)}). Source: record "
                f"{THD_RECORD} ({comment}), and {sources([('thd', run)], corners)}.")

    def cutoff():
        comment, entries = read_record(records / CUTOFF_RECORD, CUTOFF_COLUMNS, corners)
        captured["cutoff"] = cutoff_series(entries)
        return f"Source: Verilog-A model, record {CUTOFF_RECORD} ({comment})."

    figure("frequency_response", "Output response at the three corners, trimmed and at the reset code", response,
           lambda path: drawers["response"](captured["response"], corners, path))
    figure("noise_density", "Input-referred noise density at the three corners with the picked code", noise,
           lambda path: drawers["noise"](captured["noise"], corners, path))
    figure("thd_amplitude", "THD against input amplitude at 1 kHz and against frequency at 150 mVpp", thd,
           lambda path: drawers["thd"](captured["thd"], corners, path))
    figure("cutoff_codes", "Cutoff against trim code", cutoff,
           lambda path: drawers["cutoff"](captured["cutoff"], corners, path))
    return lines, problems


def main(arguments=None, drawers=DRAWERS):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders that hold the ac, noise, thd and trim benches")
    parser.add_argument("--config", default=characteristics.CONFIG)
    parser.add_argument("--records", default=str(RECORDS))
    parser.add_argument("--output", default=str(DOC))
    options = parser.parse_args(arguments)
    output = Path(options.output)
    try:
        corners, _ = characteristics.read_config(options.config)
    except characteristics.InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    lines, problems = figures(options.runs, Path(options.records), output, corners, drawers)
    head = [".. This file is generated by doc/plots.py (make datasheet). Edit the script, not this file.", ""]
    (output / "figures.rst").write_text("\n".join(head + lines).rstrip("\n") + "\n")
    for problem in problems:
        print(f"plots: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
