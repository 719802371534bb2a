#!/usr/bin/env python3
"""Run the model records at each corner and write them under doc/records."""

import csv
import io
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_records import RESULT_FILE

CONFIG = "records/ledgelowpass.toml"
OUT = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
CORNERS = ["typical", "slow", "fast"]


def command(bench, corner, out=OUT):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(out / f"{bench}_{corner}")]


def read_result(folder):
    found = sorted(Path(folder).glob(f"spec/*/*/{RESULT_FILE}"))
    if len(found) != 1:
        raise ValueError(f"expected one {RESULT_FILE} under {folder}, found {len(found)}")
    return json.loads(found[0].read_text())


def point(record):
    return f"{record['corner']} {record['process']} {record['vdd']:g} V {record['temp']:g} C"


def cutoff_csv(records):
    text = io.StringIO()
    points = ", ".join(point(record) for record in records)
    text.write(f"# Verilog-A model filter from make records, conveyors fitted at each corner's own point ({points})\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "code", "fc_hz"])
    for record in records:
        for code, cutoff in sorted(record["cutoff_hz"].items(), key=lambda item: int(item[0])):
            writer.writerow([record["corner"], int(code), f"{cutoff:.6g}"])
    return text.getvalue()


def thd_csv(records):
    text = io.StringIO()
    points = ", ".join(f"{point(record)} code {record['code']}" for record in records)
    text.write("# Verilog-A model filter from make records, conveyors fitted at each corner's own point, "
               f"at the code picked on the model at 27 C and 0.5 V ({points})\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "amplitude_mvpp", "frequency_hz", "thd_db"])
    for record in records:
        for entry in record["thd"]:
            writer.writerow([record["corner"], entry["amplitude_mvpp"], entry["frequency_hz"],
                             f"{entry['thd_db']:.4g}"])
    return text.getvalue()


def main():
    RECORDS.mkdir(parents=True, exist_ok=True)
    failures = []
    outputs = {"records_cutoff": ("cutoff_codes_model.csv", cutoff_csv),
               "records_thd": ("thd_model.csv", thd_csv)}
    for bench, (name, writer) in outputs.items():
        records = []
        for corner in CORNERS:
            result = subprocess.run(command(bench, corner), cwd=ROOT, capture_output=True, text=True)
            print(result.stdout, end="")
            try:
                if result.returncode != 0:
                    raise ValueError(f"signoff sim exited with {result.returncode}")
                records.append(read_result(OUT / f"{bench}_{corner}"))
            except (ValueError, KeyError, json.JSONDecodeError) as error:
                failures.append(f"{bench} at {corner}: {error}")
        (RECORDS / name).write_text(writer(records))
    (RECORDS / "failures.txt").write_text("# runs of make records that left no record\n"
                                          + ("".join(f"{line}\n" for line in failures) or "none\n"))
    for line in failures:
        print(f"records: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
