#!/usr/bin/env python3
"""Run each short bench once at every crossing and write doc/crossings.rst."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

# the status of a row whose bench figure does not measure what the row names
from characteristics import withdrawn_status
CONFIG = "crossings/ledgelowpass.toml"
DOC = ROOT / "doc" / "crossings.rst"
OUT = "build/crossings"

CROSSINGS = [
    ("slow", "Slow and cold"),
    ("fast_hot_low", "Fast and hot at low supply"),
    ("slow_hot_low", "Slow and hot at low supply"),
    ("slow_cold_high", "Slow and cold at high supply"),
    ("fast_cold_high", "Fast and cold at high supply"),
    ("slow_bcs", "Slow transistors with best-case passives"),
    ("fast_wcs", "Fast transistors with worst-case passives"),
]
BENCHES = ["ac", "thd", "swing", "loop", "bias", "trim", "top", "noise"]

# the longest benches start first, so that the runs at once finish together
LONGEST_FIRST = ["top", "trim", "thd", "swing", "bias", "loop", "ac", "noise"]
AT_ONCE = 3

# benches that run the production pick and print the code that they used
PICKING = ["trim", "ac", "noise", "thd"]

ROW = re.compile(r"^row (\w+), (met|missed|measured) on the ([\w ]+?): (\S+)(?: ([^(]*?))? "
                 r"\(([^)]*)\) at (.+?)(?:; (.+))?$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")


def command(corner, bench, config=CONFIG, out=OUT):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", f"{out}/{corner}/{bench}"]


def read_config(path, root=ROOT):
    """Corners and rows of a configuration with everything that it includes."""
    corners, rows = {}, {}
    pending = [Path(path)]
    while pending:
        data = tomllib.loads((root / pending.pop()).read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return corners, rows


def parse_run(output, corner):
    """Rows that a signoff sim run printed, and the failures found in its output."""
    rows, failures = [], []
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if match:
            name, status, netlist, value, unit, limit, where, spread = match.groups()
            where = where.removeprefix(corner).strip()
            rows.append({"name": name, "status": status, "value": value, "unit": (unit or "").strip(),
                         "limit": limit, "where": where, "spread": spread or ""})
            continue
        match = UNMEASURED.match(line)
        if match:
            failures.append(f"row {match.group(1)} not measured: {match.group(2)}")
            rows.append({"name": match.group(1), "status": "not measured", "value": "", "unit": "",
                         "limit": "", "where": "", "spread": ""})
            continue
        failures.append(f"unread line: {line}")
    if not rows and not failures:
        lines = [line for line in output.splitlines() if line.strip()]
        failures.append("no row printed" + (f": {lines[-1]}" if lines else ""))
    return rows, failures


POINT = re.compile(r"^trim \S+ temp=(\S+) vdd=(\S+): (.*)$")


def cutoff_points(output):
    """Cutoff error and drift of every supply and temperature that the trim bench ran, by supply, then temperature."""
    points = []
    for line in output.splitlines():
        found = POINT.match(line)
        if not found:
            continue
        figures = dict(item.split("=", 1) for item in found.group(3).split(", ") if "=" in item)
        # a run that failed prints its error on this line, and its row reports it
        if not figures:
            continue
        try:
            points.append({"temp": float(found.group(1)), "vdd": float(found.group(2)),
                           "code": int(figures["code"]), "error": float(figures["fc_error_pct"]),
                           "drift": float(figures["fc_drift_pct"])})
        except (KeyError, ValueError):
            raise ValueError(f"unreadable trim line: {line}")
    return sorted(points, key=lambda point: (point["vdd"], point["temp"]))


def cutoff_table(points):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Supply", "     - Temperature", "     - Code",
             "     - Cutoff against 4 kHz", "     - Drift from 27 C and 0.5 V"]
    for point in points:
        lines += [f"   * - {point['vdd']:g} V", f"     - {point['temp']:g} C", f"     - {point['code']}",
                  f"     - {point['error']:+.2f} %", f"     - {point['drift']:+.2f} %"]
    return lines


def trim_codes(output, bench="trim"):
    return sorted({int(code) for code in re.findall(rf"^{bench} .*?: .*?\bcode=(\d+)\b", output, re.M)})


def run_one(corner, bench, runner=subprocess.run):
    result = runner(command(corner, bench), cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    rows, failures = parse_run(output, corner)
    if result.returncode not in (0, 1):
        failures.append(f"signoff sim exited with {result.returncode}")
    run = {"rows": rows, "failures": failures, "codes": trim_codes(output, bench) if bench in PICKING else []}
    if bench == "trim":
        try:
            run["points"] = cutoff_points(output)
        except ValueError as error:
            failures.append(str(error))
    return run


def run_all(runner=subprocess.run, crossings=CROSSINGS, benches=BENCHES):
    jobs = [(corner, bench) for bench in LONGEST_FIRST if bench in benches for corner, _ in crossings]
    with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        futures = {job: pool.submit(run_one, *job, runner) for job in jobs}
    return {job: future.result() for job, future in futures.items()}


def corner_text(corner):
    return (f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, "
            f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}")


def figure_text(row):
    try:
        value = f"{float(row['value']):.4g}"
    except ValueError:
        value = row["value"]
    return f"{value} {row['unit']}".strip()


def result_text(row, config_rows):
    status = row["status"]
    spec = config_rows.get(row["name"], {})
    if status == "missed":
        status = "**missed**"
    if spec.get("stretch"):
        status += " (stretch)"
    if "corners" in spec:
        status += f" ({', '.join(spec['corners'])} row only)"
    return status


def table(results, corner, config_rows, benches=BENCHES):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 8 18 16 22 18 18", "",
             "   * - Bench", "     - Row", "     - Figure", "     - Where", "     - Limit", "     - Result"]
    for bench in benches:
        run = results[(corner, bench)]
        for row in run["rows"]:
            where = row["where"] or "at the crossing"
            if row["spread"]:
                where += f" ({row['spread']})"
            figure, result = figure_text(row), result_text(row, config_rows)
            withdrawn = withdrawn_status(row["name"], result)
            if withdrawn:
                figure, result = "withdrawn", withdrawn
            lines += [f"   * - {bench}", f"     - {row['name']}", f"     - {figure}", f"     - {where}",
                      f"     - {row['limit']}", f"     - {result}"]
        if not run["rows"]:
            lines += [f"   * - {bench}", "     - none", "     -", "     -", "     -", "     - **failed**"]
    return lines


def summary(results, corner, config_rows, benches=BENCHES):
    misses, failures = [], []
    for bench in benches:
        run = results[(corner, bench)]
        failures += [f"{bench}: {failure}" for failure in run["failures"]]
        for row in run["rows"]:
            spec = config_rows.get(row["name"], {})
            if row["status"] == "missed" and "corners" not in spec:
                misses.append(f"{row['name']} at {figure_text(row)}"
                              + (" (stretch)" if spec.get("stretch") else ""))
    sentences = []
    if misses:
        sentences.append("Missed here: " + ", ".join(misses) + ".")
    else:
        sentences.append("No row that holds at every corner is missed here.")
    if failures:
        sentences.append("Runs that failed: " + "; ".join(failures) + ".")
    picked = [(bench, results[(corner, bench)]["codes"]) for bench in benches
              if results.get((corner, bench), {}).get("codes")]
    if picked:
        sentences.append("Codes picked at 27 C and 0.5 V for this process and passives: "
                         + ", ".join(f"{', '.join(map(str, codes))} ({bench})" for bench, codes in picked) + ".")
    return " ".join(sentences)


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True)
    return result.stdout.strip() or "unknown"


def document(results, corners, config_rows, revision_text, crossings=CROSSINGS, benches=BENCHES):
    lines = [
        "Crossings",
        "=========",
        "",
        ".. This file is written by crossings/crossings.py (make crossings). Edit the script, not this file.",
        "",
        "The sign-off corners move process, passives, supply and temperature together. The",
        "crossings below take them apart to the ends of the specification's ranges, and each",
        "short bench of the project runs once at each of them, outside CI. The benches and rows",
        "are those of signoff/ledgelowpass.toml, which the crossings configuration includes,",
        "so the filter conveyors and the bank are simulated from their extracted layouts and",
        "the buffer and the bias cell from their schematics.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 40 40",
        "",
        "   * - Crossing",
        "     - Corner",
        "     - Case",
    ]
    for corner, title in crossings:
        lines += [f"   * - {corner}", f"     - {corner_text(corners[corner])}", f"     - {title}"]
    lines += [
        "",
        "Each bench runs at the crossing's own supply and temperature, except where its rows",
        "sweep them: the trim bench sweeps the cutoff rows and the bias bench sweeps the VCM row.",
        "The trim, ac, noise and thd benches pick their code on the model at 27 C and 0.5 V for",
        "the crossing's process and passives, as production would, and run at it. The top bench",
        "keeps the reset code.",
        "Mismatch rows are left out. Rows that the sign-off holds at typical only are judged",
        "here too, and are marked so. A miss is in bold.",
        "",
        f"The figures were made on revision {revision_text} by ``make crossings``, which runs",
        "",
        "::",
        "",
        "    " + " ".join(command("CROSSING", "BENCH")),
        "",
        f"for each crossing and each of the benches {', '.join(benches)}, {AT_ONCE} at a time.",
    ]
    for corner, title in crossings:
        heading = f"{title} ({corner})"
        lines += ["", heading, "-" * len(heading), ""]
        lines += table(results, corner, config_rows, benches)
        lines += ["", summary(results, corner, config_rows, benches)]
        points = results.get((corner, "trim"), {}).get("points")
        if points:
            lines += ["", "The trim bench's cutoff at every supply and temperature, with the code picked for the",
                      "crossing's process and passives:", ""]
            lines += cutoff_table(points)
    return "\n".join(lines) + "\n"


def main():
    corners, config_rows = read_config(CONFIG)
    missing = [corner for corner, _ in CROSSINGS if corner not in corners]
    if missing:
        print(f"crossings: {CONFIG} has no corner {', '.join(missing)}", file=sys.stderr)
        return 1

    results = run_all()
    DOC.write_text(document(results, corners, config_rows, revision()))

    failed = [f"{corner} {bench}: {failure}" for (corner, bench), run in results.items()
              for failure in run["failures"]]
    for line in failed:
        print(f"crossings: {line}", file=sys.stderr)
    print(f"crossings: wrote {DOC.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
