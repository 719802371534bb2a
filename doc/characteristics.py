#!/usr/bin/env python3
"""Write the datasheet's electrical characteristics from the spec tables of signoff run folders."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

# the trim bench's last code and pick point, which name the folders and codes read here
from trim import LAST_CODE, PICK_TEMP, PICK_VDD

CONFIG = "signoff/ledgelowpass.toml"
OUTPUT = ROOT / "doc" / "characteristics.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCHES = {"model"}
# benches with no analog corner, which signoff marks as configured
COMMAND_SOURCES = {"logic": "RTL and gate netlist", "flow": "routed layout"}
NOT_RUN = "not run"
LOG = "command.log"

# figures taken at the code that the model picks for the corner, and at the reset code
PICKED = {"ac.gain_db", "noise.in_uvrms", "thd.thd_db", "thd.thd_4k_db", "thd.thd_cm_low_db", "thd.thd_cm_high_db",
          "trim.fc_error_pct"}
RESET = {"top.rejection_db", "trim.fc_untrimmed_error_pct"}
PICK_POINT = f"temp={PICK_TEMP:g} vdd={PICK_VDD:g}"

# rows whose bench figure does not measure what the row names: the table gives these words in its place
BYPASSED_BREAK = ("read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the "
                  "follower loop's phase margin")
WITHDRAWN = {"pm_ccii1": BYPASSED_BREAK, "pm_ccii2": BYPASSED_BREAK}


def withdrawn_status(name, status):
    """The status cell of a row whose figure is withdrawn, or None for a row whose figure stands."""
    words = WITHDRAWN.get(name)
    return None if words is None else f"{status} by signoff, but the figure is withdrawn: {words}"


# the run folder, not this word, tells which cells were extracted
STATUS = re.compile(r"^(met|missed|measured)(?: on the [\w ]+?)?( \(stretch\))?$")


class InputError(RuntimeError):
    pass


def read_config(path, root=ROOT):
    """Corners and rows of a configuration, locked rows first, each row marked with the file that holds it."""
    corners, rows = {}, []
    files = []
    pending = Path(path)
    while pending is not None:
        try:
            data = tomllib.loads((root / pending).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"cannot read {pending}: {error}") from error
        files.insert(0, (pending, data))
        pending = Path(data["include"]) if "include" in data else None

    own = Path(path)
    for name, data in files:
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows.append({**row, "own": name == own})
    if not corners or not rows:
        raise InputError(f"{path} and its includes hold no corner or no row")
    return corners, rows


def parse_where(where, corners):
    words = where.split()
    # a statistic over the samples of a corner reads "typical, sigma of 16 samples"
    if words and words[0].endswith(",") and words[0][:-1] in corners:
        if len(words) != 5 or words[1:3] != ["sigma", "of"] or words[4] != "samples" or not words[3].isdigit():
            raise InputError(f"unread sigma in '{where}'")
        return words[0][:-1], {"sigma_of": float(words[3])}
    if not words or words[0] not in corners:
        raise InputError(f"unknown corner in '{where}'")
    point = {}
    rest = words[1:]
    if len(rest) >= 2 and rest[0] == "sample":
        if not rest[1].isdigit():
            raise InputError(f"unread sample number in '{where}'")
        point["sample"] = float(rest[1])
        rest = rest[2:]
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise InputError(f"unread condition '{word}' in '{where}'")
        try:
            point[key] = float(value)
        except ValueError as error:
            raise InputError(f"condition '{word}' in '{where}' is not a number") from error
    return words[0], point


def point_folder(run, bench, where):
    """Folder of one point of a bench, named as signoff names it from the point's words."""
    return Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def read_log(path, names):
    """Figures printed as 'name = value' lines in a bench's log. Every name must be there, with one value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    figures = {}
    for name in names:
        words = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text)
        if not words:
            raise InputError(f"{path} has no '{name} =' line")
        values = set()
        for word in words:
            try:
                value = float(word)
            except ValueError as error:
                raise InputError(f"{path}: {name} '{word}' is not a number") from error
            if not math.isfinite(value):
                raise InputError(f"{path}: {name} {word} is not finite")
            values.add(value)
        if len(values) > 1:
            raise InputError(f"{path} gives {name} more than once, as {', '.join(sorted(set(words)))}")
        figures[name] = values.pop()
    return figures


def read_code(path, name="code"):
    """A trim code from a bench's log."""
    value = read_log(path, [name])[name]
    if value != int(value) or not 0 <= value <= LAST_CODE:
        raise InputError(f"{path}: {name} {value:g} is not a code from 0 to {LAST_CODE}")
    return int(value)


def read_values(folder, corners):
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != COLUMNS:
        raise InputError(f"{path} has columns {reader.fieldnames}, expected {COLUMNS}")
    values = []
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[column] is None for column in COLUMNS):
            raise InputError(f"{path} line {number} does not have {len(COLUMNS)} fields")
        try:
            value = float(record["value"])
        except ValueError as error:
            raise InputError(f"{path} line {number}: value '{record['value']}' is not a number") from error
        if not math.isfinite(value):
            raise InputError(f"{path} line {number}: value {record['value']} is not finite")
        corner, point = parse_where(record["where"], corners)
        values.append({"row": record["row"], "where": record["where"], "corner": corner, "point": point,
                       "value": value, "unit": record["unit"], "netlist": record["netlist"]})
    if not values:
        raise InputError(f"{path} holds no value")
    return values


def read_statuses(folder):
    """Status of each row in a run's table, keyed by the row's words, without the netlist that signoff names."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or not set(cells[1]) <= {"---", ":---", "---:", ""}:
        raise InputError(f"{path} is not a table")
    header = cells[0]
    for column in ("Row", "Status"):
        if column not in header:
            raise InputError(f"{path} has no column {column}")
    statuses = {}
    for line in cells[2:]:
        if len(line) != len(header):
            raise InputError(f"{path}: a line has {len(line)} cells, the header {len(header)}")
        entry = dict(zip(header, line))
        status = STATUS.match(entry["Status"])
        if not status:
            raise InputError(f"{path}: unread status '{entry['Status']}' for '{entry['Row']}'")
        statuses[entry["Row"]] = status.group(1) + (status.group(2) or "")
    return statuses


def describe_run(folder, corners, root=ROOT):
    """Name, command and netlists of a run folder, as far as the folder shows them."""
    folder = Path(folder)
    spec = folder / "spec"
    benches = sorted(path.name for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    ran = set()
    for bench in benches:
        for path in (spec / bench).iterdir():
            ran |= {name for name in corners if path.name == name or path.name.startswith(name + "_")}
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise InputError(f"{netlists} is missing, so the run's netlists are unknown")
    extracted, schematic = [], []
    for path in sorted(netlists.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
        else:
            extracted.append(path.name.removesuffix(".spice"))
    if not extracted and not schematic:
        raise InputError(f"{netlists} holds no netlist")

    try:
        shown = folder.resolve().relative_to(root.resolve())
    except ValueError:
        shown = folder
    if (folder / "report.json").is_file():
        command = f"signoff run {CONFIG}"
    else:
        command = f"signoff sim {CONFIG} {' '.join(benches)}"
    return {"name": folder.name, "path": folder, "folder": str(shown), "command": command, "benches": benches,
            "corners": [name for name in corners if name in ran], "extracted": extracted, "schematic": schematic}


def source(row, run, netlist):
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return "model"
    if netlist == "layout":
        return "extracted"
    if netlist == "configured":
        bench = row["figure"].split(".")[0]
        if bench not in COMMAND_SOURCES:
            raise InputError(f"row {row['name']}: bench {bench} has no analog corner and no known source")
        return COMMAND_SOURCES[bench]
    if netlist == "schematic":
        return "extracted" if run["extracted"] else "schematic"
    raise InputError(f"row {row['name']}: unknown netlist '{netlist}'")


def describe_point(entry):
    words = [entry["corner"]]
    point = dict(entry["point"])
    if "sigma_of" in point:
        words.append(f"sigma of {point.pop('sigma_of'):g} samples")
    if "temp" in point:
        words.append(f"{point.pop('temp'):g} C")
    if "vdd" in point:
        words.append(f"{point.pop('vdd'):g} V")
    words += [f"{key} {value:g}" for key, value in sorted(point.items())]
    return ", ".join(words)


def typical(entries, corners):
    """Figure at the typical corner's own supply and temperature, or the mean of its samples."""
    names = [name for name, corner in corners.items() if corner.get("process") == "tt"]
    if len(names) != 1:
        raise InputError(f"expected one tt corner, found {names}")
    corner = corners[names[0]]
    at_corner = [entry for entry in entries if entry["corner"] == names[0]]
    if not at_corner:
        return None
    nominal = [entry for entry in at_corner
               if not set(entry["point"]) - {"temp", "vdd"}
               and math.isclose(entry["point"].get("temp", corner["temp"]), corner["temp"])
               and math.isclose(entry["point"].get("vdd", corner["vdd"]), corner["vdd"])]
    if len(nominal) == 1:
        return {"value": nominal[0]["value"], "note": ""}
    if len(at_corner) == 1:
        return {"value": at_corner[0]["value"], "note": describe_point(at_corner[0]).partition(", ")[2]}
    if all(set(entry["point"]) == {"sample"} for entry in at_corner):
        mean = sum(entry["value"] for entry in at_corner) / len(at_corner)
        return {"value": mean, "note": f"mean of {len(at_corner)} samples"}
    raise InputError(f"row {entries[0]['row']}: no single figure at the typical corner's own point")


def spread(entries):
    least = min(entries, key=lambda entry: entry["value"])
    greatest = max(entries, key=lambda entry: entry["value"])
    return least, greatest


def held_at(row, corners):
    """Corners at which a row is held: its own list, the typical corner for mismatch, or every corner."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [name for name, corner in corners.items() if corner.get("process") == "tt"]
    return list(corners)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none, reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def conditions_text(row, corners, code=""):
    names = held_at(row, corners)
    words = ["every corner" if names == list(corners) else f"{', '.join(names)} corner"]
    sweep = row.get("at", {})
    if "vdd" in sweep:
        supplies = sweep["vdd"] if isinstance(sweep["vdd"], list) else [sweep["vdd"]]
        words.append(", ".join(f"{value:g}" for value in supplies) + " V")
    if "temp" in sweep:
        temperatures = sweep["temp"] if isinstance(sweep["temp"], list) else [sweep["temp"]]
        words.append(", ".join(f"{value:g}" for value in temperatures) + " C")
    text = words[0] + (" at " + " and ".join(words[1:]) if len(words) > 1 else "")
    if row.get("samples"):
        text += f", {row['samples']} mismatch samples" + (" at each" if len(names) > 1 else "")
    if code:
        text += f", {code}"
    return text


def picked_codes(row, run, entries, corners):
    """Code of each corner at which a trimmed row was taken, from the log of every point. A corner has one code."""
    bench = row["figure"].split(".")[0]
    found = {}
    for entry in entries:
        if "sigma_of" in entry["point"]:
            # a sigma is taken over the corner's samples, so each sample's log holds the code
            wheres = [f"{entry['corner']} sample {k}" for k in range(1, int(entry["point"]["sigma_of"]) + 1)]
        else:
            wheres = [entry["where"]]
        for where in wheres:
            path = point_folder(run["path"], bench, where) / LOG
            found.setdefault(entry["corner"], {}).setdefault(read_code(path), path)
    for name, codes in found.items():
        if len(codes) > 1:
            listed = ", ".join(f"{code} in {path}" for code, path in sorted(codes.items()))
            raise InputError(f"row {row['name']} was taken at more than one code at {name}: {listed}")
    return {name: next(iter(found[name])) for name in corners if name in found}


def reset_code(runs, corners):
    """The reset code that the trim bench printed at each corner's pick point, or None where no run holds one."""
    found = {}
    for run in runs:
        for name in corners:
            folder = point_folder(run["path"], "trim", f"{name} {PICK_POINT}")
            if folder.is_dir():
                found.setdefault(read_code(folder / LOG, "reset_code"), folder / LOG)
    if len(found) > 1:
        listed = ", ".join(f"{code} in {path}" for code, path in sorted(found.items()))
        raise InputError(f"the trim bench printed more than one reset code: {listed}")
    return next(iter(found), None)


def code_text(row, codes=None, reset=None):
    if row["figure"] in PICKED:
        if not codes:
            return "picked code"
        return "picked code (" + ", ".join(f"{name} {code}" for name, code in codes.items()) + ")"
    if row["figure"] in RESET:
        return "reset code" if reset is None else f"reset code {reset}"
    return ""


def number(value):
    return f"{value:#.4g}".rstrip(".")


def characterise(rows, corners, runs):
    """One line of the table for each row, with the figures of the one run that holds the row."""
    known = {row["name"] for row in rows}
    for run in runs:
        unknown = sorted({entry["row"] for entry in run["values"]} - known)
        if unknown:
            raise InputError(f"run {run['name']} has rows that the configuration does not hold: {', '.join(unknown)}")

    reset = reset_code(runs, corners)
    lines = []
    for row in rows:
        found = [(run, [entry for entry in run["values"] if entry["row"] == row["name"]]) for run in runs]
        found = [(run, entries) for run, entries in found if entries]
        bench = row["figure"].split(".")[0]
        if len(found) > 1:
            names = ", ".join(run["name"] for run, _ in found)
            raise InputError(f"row {row['name']} has figures in more than one run ({names})")
        if not found:
            ran = [run["name"] for run in runs if bench in run["benches"]]
            if ran:
                raise InputError(f"row {row['name']}: bench {bench} ran in {', '.join(ran)} but left no figure")
            lines.append({"row": row, "missing": True, "code": code_text(row, reset=reset)})
            continue

        run, entries = found[0]
        units = {entry["unit"] for entry in entries}
        if units != {row.get("unit", "")}:
            raise InputError(f"row {row['name']}: units {sorted(units)} against {row.get('unit', '')!r}")
        sources = {source(row, run, entry["netlist"]) for entry in entries}
        if len(sources) != 1:
            raise InputError(f"row {row['name']} mixes sources {sorted(sources)}")
        status = run["statuses"].get(row.get("about", ""))
        if status is None:
            raise InputError(f"row {row['name']} is not in the table of run {run['name']}")
        least, greatest = spread(entries)
        absent = [name for name in held_at(row, corners) if name not in {entry["corner"] for entry in entries}]
        if absent:
            status += f", not run at {', '.join(absent)}"
        codes = picked_codes(row, run, entries, corners) if row["figure"] in PICKED else None
        lines.append({"row": row, "missing": False, "run": run["name"], "source": sources.pop(),
                      "least": least, "greatest": greatest, "typical": typical(entries, corners),
                      "count": len(entries), "status": status, "code": code_text(row, codes, reset)})
    return lines


def figure_cell(entry, spread_of):
    if spread_of == 1:
        return number(entry["value"])
    return f"{number(entry['value'])} ({describe_point(entry)})"


def cell(text):
    return f"     - {text}" if text else "     -"


def table(lines, corners):
    out = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 14 18 12 18 18 7 10 8 9",
        "",
        "   * - Parameter",
        "     - Limit",
        "     - Conditions",
        "     - Typical",
        "     - Minimum",
        "     - Maximum",
        "     - Unit",
        "     - Status",
        "     - Run",
        "     - Source",
    ]
    for line in lines:
        row = line["row"]
        words = row.get("about", row["name"])
        out.append(f"   * - {words[:1].upper()}{words[1:]} (``{row['name']}``)")
        out.append(f"     - {limit_text(row)}")
        out.append(f"     - {conditions_text(row, corners, line['code'])}")
        if line["missing"]:
            out += [f"     - {NOT_RUN}"] * 3
            out.append(cell(row.get("unit", "")))
            out += [f"     - {NOT_RUN}"] * 3
            continue
        withdrawn = withdrawn_status(row["name"], line["status"])
        if withdrawn:
            out += ["     - withdrawn"] * 3
            out.append(cell(row.get("unit", "")))
            out.append(f"     - {withdrawn}")
            out.append(f"     - {line['run']}")
            out.append(f"     - {line['source']}")
            continue
        middle = line["typical"]
        if middle is None:
            out.append(f"     - {NOT_RUN} at typical")
        else:
            out.append(f"     - {number(middle['value'])}" + (f" ({middle['note']})" if middle["note"] else ""))
        out.append(f"     - {figure_cell(line['least'], line['count'])}")
        out.append(f"     - {figure_cell(line['greatest'], line['count'])}")
        out.append(cell(row.get("unit", "")))
        out.append(f"     - {line['status']}")
        out.append(f"     - {line['run']}")
        out.append(f"     - {line['source']}")
    return out


def revision(root=ROOT):
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def document(rows, corners, runs, written_at):
    lines = characterise(rows, corners, runs)
    out = [
        ".. This file is generated by doc/characteristics.py (make characteristics) from the run folders",
        "   named below. Edit the script, not this file.",
        "",
        f"The figures below were read from the following signoff runs by ``make characteristics``, at",
        f"revision {written_at}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 24 44 20",
        "",
        "   * - Run",
        "     - Folder",
        "     - Command",
        "     - Corners",
    ]
    for run in runs:
        out += [f"   * - {run['name']}", f"     - ``{run['folder']}``", f"     - ``{run['command']}``",
                f"     - {', '.join(run['corners'])}"]
    out += ["", "The command is rebuilt from the folder. A folder with a report is a whole signoff run, and "
            "any other folder is a signoff sim of the benches that it holds. The corners are those that the "
            "folder holds runs of.", ""]
    for run in runs:
        if run["extracted"]:
            out += [f"In run {run['name']} the cells {', '.join(run['extracted'])} are simulated from their "
                    f"extracted layouts and {', '.join(run['schematic']) or 'no cell'} from schematics. A "
                    f"figure marked extracted comes from that mix.", ""]
    corner_words = ", ".join(
        f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
        + (f", passives {corner['res']}" if "res" in corner else "") + ")"
        for name, corner in corners.items())
    out += [f"The corners are {corner_words}. Typical is the figure at the typical corner's own supply and "
            "temperature, or the mean of its mismatch samples. Minimum and maximum run over every corner, supply, "
            "temperature and sample that the run holds for the row, and name where they fall. A row whose bench "
            "was not in the run is shown as not run. The status is the one that signoff printed for the run.", ""]
    out += ["The part ships trimmed. A row with the picked code is taken at the code that the model picks for "
            "the corner, as each point of the bench printed it in its log. A row with the reset code is taken "
            "before any load, at the reset code that the trim bench printed at the pick point "
            f"({PICK_TEMP:g} C and {PICK_VDD:g} V).",
            ""]

    specification = [line for line in lines if not line["row"]["own"]]
    project = [line for line in lines if line["row"]["own"]]
    out += ["Rows of the specification", "~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    out += table(specification, corners)
    out += ["", "Rows of the project", "~~~~~~~~~~~~~~~~~~~", ""]
    out += table(project, corners)
    return "\n".join(out) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders, such as build/signoff/ledgelowpass")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(arguments)
    try:
        corners, rows = read_config(options.config)
        runs = []
        for folder in options.runs:
            run = describe_run(folder, corners)
            run["values"] = read_values(folder, corners)
            run["statuses"] = read_statuses(folder)
            runs.append(run)
        names = [run["name"] for run in runs]
        if len(set(names)) != len(names):
            raise InputError(f"two run folders share a name: {names}")
        text = document(rows, corners, runs, revision())
    except InputError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
