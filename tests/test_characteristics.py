import contextlib
import io
import shutil
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import characteristics

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/datasheet_config.toml"
RUN = CASES / "datasheet_run"


def load(folder, corners):
    run = characteristics.describe_run(folder, corners)
    run["values"] = characteristics.read_values(folder, corners)
    run["statuses"] = characteristics.read_statuses(folder)
    return run


def table_rows(text):
    """Cells of every list-table line, keyed by the row name in the first cell."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[len("   * - "):]]
            name = current[0].rpartition("``")[0].rpartition("``")[2]
            rows[name or current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[len("     - "):])
    return rows


class StandInRun(unittest.TestCase):
    def setUp(self):
        self.corners, self.rows = characteristics.read_config(CONFIG)
        stand_in = load(RUN, self.corners)
        self.text = characteristics.document(self.rows, self.corners, [stand_in], "test")
        self.table = table_rows(self.text)

    def cells(self, name):
        header = self.table["Parameter"]
        return dict(zip(header, self.table[name]))

    def test_locked_rows_first(self):
        names = [row["name"] for row in self.rows]
        self.assertEqual(names, ["cutoff", "cutoff_mismatch", "passband", "supply_current", "noise", "thd",
                                 "model_agreement", "function", "untrimmed_cutoff", "vcm", "headroom", "spread"])
        self.assertEqual([row["own"] for row in self.rows], [False] * 9 + [True] * 3)

    def test_swept_row(self):
        cells = self.cells("cutoff")
        self.assertEqual(cells["Typical"], "1.000")
        self.assertEqual(cells["Minimum"], "-3.000 (typical, 0 C, 0.45 V)")
        self.assertEqual(cells["Maximum"], "4.500 (slow, 70 C, 0.55 V)")
        self.assertEqual(cells["Limit"], "-7 to 7")
        self.assertEqual(cells["Conditions"], "every corner at 0.45, 0.5, 0.55 V and 0, 27, 70 C, "
                                              "picked code (typical 14, slow 5, fast 29)")
        self.assertEqual((cells["Status"], cells["Run"], cells["Source"]), ("met", "datasheet_run", "extracted"))

    def test_corners_in_both_orders(self):
        passband = self.cells("passband")
        self.assertEqual(passband["Typical"], "-0.2500")
        self.assertEqual(passband["Minimum"], "-0.3750 (fast)")
        self.assertEqual(passband["Maximum"], "-0.1250 (slow)")
        vcm = self.cells("vcm")
        self.assertEqual(vcm["Typical"], "-2.000")
        self.assertEqual(vcm["Minimum"], "-4.000 (fast)")
        self.assertEqual(vcm["Maximum"], "6.000 (slow)")

    def test_samples_at_every_corner(self):
        cells = self.cells("cutoff_mismatch")
        self.assertEqual(cells["Typical"], "1.333 (mean of 3 samples)")
        self.assertEqual(cells["Minimum"], "-6.500 (slow, sample 2)")
        self.assertEqual(cells["Maximum"], "5.500 (fast, sample 3)")
        self.assertEqual(cells["Conditions"], "every corner, 3 mismatch samples at each, "
                                              "picked code (typical 14, slow 5, fast 29)")
        self.assertEqual(cells["Status"], "met")

    def test_sigma_of_the_samples(self):
        cells = self.cells("spread")
        self.assertEqual(cells["Typical"], "1.700 (sigma of 3 samples)")
        self.assertEqual(cells["Minimum"], "1.500 (fast, sigma of 3 samples)")
        self.assertEqual(cells["Maximum"], "2.500 (slow, sigma of 3 samples)")
        self.assertEqual(cells["Conditions"], "every corner, 3 mismatch samples at each, "
                                              "picked code (typical 14, slow 5, fast 29)")
        self.assertEqual(cells["Status"], "missed")

    def test_samples_at_typical_only(self):
        rows = [dict(row) for row in self.rows]
        mismatch = next(row for row in rows if row["name"] == "cutoff_mismatch")
        del mismatch["corners"]
        run = load(RUN, self.corners)
        run["values"] = [entry for entry in run["values"]
                         if entry["row"] != "cutoff_mismatch" or entry["corner"] == "typical"]
        cells = dict(zip(*[table_rows(characteristics.document(rows, self.corners, [run], "test"))[name]
                           for name in ("Parameter", "cutoff_mismatch")]))
        self.assertEqual(cells["Minimum"], "-1.000 (typical, sample 2)")
        self.assertEqual(cells["Maximum"], "3.000 (typical, sample 3)")
        self.assertEqual(cells["Conditions"], "typical corner, 3 mismatch samples, picked code (typical 14)")

    def test_picked_code_of_each_bench(self):
        self.assertEqual(self.cells("passband")["Conditions"], "every corner, picked code (typical 14, slow 5, fast 29)")
        self.assertEqual(self.cells("noise")["Conditions"], "every corner, picked code (typical 13, slow 6, fast 28)")
        self.assertEqual(self.cells("thd")["Conditions"], "every corner, picked code (typical 12, slow 7, fast 27)")
        self.assertEqual(self.cells("thd")["Minimum"], "-53.90 (typical)")
        self.assertEqual(self.cells("thd")["Maximum"], "-41.30 (fast)")

    def test_reset_code_rows(self):
        self.assertEqual(self.cells("function")["Conditions"], "every corner, reset code 14")
        untrimmed = self.cells("untrimmed_cutoff")
        self.assertEqual(untrimmed["Conditions"], "every corner at 0.5 V and 27 C, reset code 14")
        self.assertEqual(untrimmed["Minimum"], "-19.50 (slow, 27 C, 0.5 V)")
        self.assertEqual(untrimmed["Status"], "measured (stretch)")

    def test_rows_with_no_code(self):
        self.assertEqual(self.cells("supply_current")["Conditions"], "typical corner")
        self.assertEqual(self.cells("vcm")["Conditions"], "every corner")
        self.assertEqual(self.cells("model_agreement")["Conditions"], "every corner")
        self.assertIn("The part ships trimmed.", self.text)

    def test_single_corner_row(self):
        cells = self.cells("supply_current")
        self.assertEqual([cells[column] for column in ("Typical", "Minimum", "Maximum")], ["280.0"] * 3)
        self.assertEqual(cells["Limit"], "at most 300")
        self.assertEqual(cells["Conditions"], "typical corner")
        self.assertEqual(cells["Status"], "met")

    def test_row_not_run(self):
        cells = self.cells("model_agreement")
        for column in ("Typical", "Minimum", "Maximum", "Status", "Run", "Source"):
            self.assertEqual(cells[column], "not run")
        self.assertEqual(cells["Unit"], "%")

    def test_stretch_row(self):
        cells = self.cells("headroom")
        self.assertEqual(cells["Status"], "met (stretch), not run at typical, slow")
        self.assertEqual(cells["Limit"], "at least 20 (stretch)")
        self.assertEqual(cells["Typical"], "not run at typical")

    def test_withdrawn_figure(self):
        with unittest.mock.patch.dict(characteristics.WITHDRAWN, {"vcm": "read where the test says"}):
            table = table_rows(characteristics.document(self.rows, self.corners, [load(RUN, self.corners)], "test"))
        cells = dict(zip(table["Parameter"], table["vcm"]))
        self.assertEqual([cells[column] for column in ("Typical", "Minimum", "Maximum")], ["withdrawn"] * 3)
        self.assertEqual(cells["Status"], "met by signoff, but the figure is withdrawn: read where the test says")
        self.assertEqual((cells["Unit"], cells["Run"]), ("mV", "datasheet_run"))
        self.assertEqual(self.cells("passband")["Typical"], "-0.2500")

    def test_filter_margins_withdrawn(self):
        for name in ("pm_ccii1", "pm_ccii2"):
            self.assertIn("a break that the Miller capacitor bypasses", characteristics.WITHDRAWN[name])
        self.assertNotIn("pm_buffer", characteristics.WITHDRAWN)

    def test_run_named(self):
        self.assertIn("datasheet_run", self.text)
        self.assertIn("``signoff sim signoff/ledgelowpass.toml ac bias noise swing thd top trim``\n"
                      "     - typical, slow, fast", self.text)
        self.assertIn("the cells ccii are simulated from their extracted layouts and bias from schematics",
                      self.text)
        self.assertIn("generated by doc/characteristics.py", self.text.splitlines()[0])


class Spread(unittest.TestCase):
    def test_both_orders(self):
        low = {"value": -2.0}
        high = {"value": 5.0}
        self.assertEqual(characteristics.spread([low, high]), (low, high))
        self.assertEqual(characteristics.spread([high, low]), (low, high))


class Logs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, text):
        path = self.folder / "command.log"
        path.write_text(text)
        return path

    def test_figures_among_other_lines(self):
        path = self.write("note: thd_db = -1 is not read here\nDoing analysis at TEMP = 27.000000\n"
                          "  thd_db = -5.390830352e+01\nthd_2k_db=-44\ncode = 14\n")
        self.assertEqual(characteristics.read_log(path, ["thd_db", "thd_2k_db"]),
                         {"thd_db": -53.90830352, "thd_2k_db": -44.0})
        self.assertEqual(characteristics.read_code(path), 14)

    def test_name_is_whole(self):
        path = self.write("reset_code = 14\n")
        with self.assertRaises(characteristics.InputError) as caught:
            characteristics.read_code(path)
        self.assertIn(f"{path} has no 'code =' line", str(caught.exception))
        self.assertEqual(characteristics.read_code(path, "reset_code"), 14)

    def test_not_finite(self):
        path = self.write("thd_4k_db = nan\n")
        with self.assertRaises(characteristics.InputError) as caught:
            characteristics.read_log(path, ["thd_4k_db"])
        self.assertIn("not finite", str(caught.exception))

    def test_empty_value(self):
        path = self.write("code =\n")
        with self.assertRaises(characteristics.InputError) as caught:
            characteristics.read_code(path)
        self.assertIn("is not a number", str(caught.exception))

    def test_point_folder(self):
        self.assertEqual(characteristics.point_folder(Path("run"), "trim", "slow temp=27 vdd=0.5"),
                         Path("run/spec/trim/slow_temp_27_vdd_0.5"))
        self.assertEqual(characteristics.point_folder(Path("run"), "trim", "slow sample 4"),
                         Path("run/spec/trim/slow_sample_4"))
        self.assertEqual(characteristics.point_folder(Path("run"), "thd", "fast"), Path("run/spec/thd/fast"))


class Sources(unittest.TestCase):
    mix = {"extracted": ["ccii"], "schematic": ["bias"]}

    def test_model_bench(self):
        row = {"name": "model_agreement", "figure": "model.fc_error_pct"}
        self.assertEqual(characteristics.source(row, self.mix, "schematic"), "model")

    def test_netlists(self):
        row = {"name": "passband", "figure": "ac.gain_db"}
        self.assertEqual(characteristics.source(row, self.mix, "layout"), "extracted")
        self.assertEqual(characteristics.source(row, self.mix, "schematic"), "extracted")
        self.assertEqual(characteristics.source(row, {"extracted": [], "schematic": ["bias"]}, "schematic"),
                         "schematic")
        with self.assertRaises(characteristics.InputError):
            characteristics.source(row, self.mix, "rc")

    def test_benches_with_no_corner(self):
        logic = {"name": "logic_bench", "figure": "logic.failures"}
        flow = {"name": "flow_slack_slow", "figure": "flow.slack_slow_ns"}
        self.assertEqual(characteristics.source(logic, self.mix, "configured"), "RTL and gate netlist")
        self.assertEqual(characteristics.source(flow, self.mix, "configured"), "routed layout")
        with self.assertRaises(characteristics.InputError):
            characteristics.source({"name": "passband", "figure": "ac.gain_db"}, self.mix, "configured")


class BadInputs(unittest.TestCase):
    def setUp(self):
        self.corners, self.rows = characteristics.read_config(CONFIG)
        self.folder = Path(tempfile.mkdtemp()) / "run"
        shutil.copytree(RUN, self.folder)
        self.addCleanup(shutil.rmtree, self.folder.parent)

    def edit(self, name, old, new):
        path = self.folder / "spec" / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def document(self):
        return characteristics.document(self.rows, self.corners, [load(self.folder, self.corners)], "test")

    def assertFails(self, words):
        with self.assertRaises(characteristics.InputError) as caught:
            self.document()
        self.assertIn(words, str(caught.exception))

    def test_missing_values(self):
        (self.folder / "spec" / "values.csv").unlink()
        self.assertFails("values.csv")

    def test_missing_table(self):
        (self.folder / "spec" / "table.md").unlink()
        self.assertFails("table.md")

    def test_missing_netlists(self):
        shutil.rmtree(self.folder / "netlists")
        self.assertFails("netlists")

    def test_garbled_value(self):
        self.edit("values.csv", "passband,slow,-0.125", "passband,slow,-0.12x5")
        self.assertFails("not a number")

    def test_nan_value(self):
        self.edit("values.csv", "passband,slow,-0.125", "passband,slow,nan")
        self.assertFails("not finite")

    def test_missing_column(self):
        self.edit("values.csv", "row,where,value,unit,netlist", "row,where,value,unit")
        self.assertFails("columns")

    def test_short_line(self):
        self.edit("values.csv", "passband,slow,-0.125,dB,schematic", "passband,slow,-0.125")
        self.assertFails("fields")

    def test_unknown_corner(self):
        self.edit("values.csv", "passband,slow,", "passband,cold,")
        self.assertFails("unknown corner")

    def test_unread_sample(self):
        self.edit("values.csv", "typical sample 2", "typical sample two")
        self.assertFails("unread sample")

    def test_unread_sigma(self):
        self.edit("values.csv", "typical, sigma of 3 samples", "typical, sigma of three samples")
        self.assertFails("unread sigma")
        self.edit("values.csv", "typical, sigma of three samples", "typical, spread of 3 samples")
        self.assertFails("unread sigma")

    def test_sigma_over_a_sample_with_no_log(self):
        self.edit("values.csv", "slow, sigma of 3 samples", "slow, sigma of 4 samples")
        self.assertFails("slow_sample_4")

    def test_unread_condition(self):
        self.edit("values.csv", "typical temp=0 vdd=0.45", "typical temp=0 vdd")
        self.assertFails("unread condition")

    def test_row_left_out_of_its_bench(self):
        path = self.folder / "spec" / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith("passband,")))
        self.assertFails("bench ac ran")

    def test_row_missing_from_table(self):
        self.edit("table.md", "| gain at 100 Hz with the picked code |", "| gain at 1 kHz |")
        self.assertFails("not in the table")

    def test_status_with_no_netlist(self):
        self.edit("table.md", "| met on the schematic |\n| current", "| met |\n| current")
        statuses = characteristics.read_statuses(self.folder)
        self.assertEqual(statuses["gain at 100 Hz with the picked code"], "met")
        self.assertEqual(statuses["current from VDD"], "met")
        self.edit("table.md", "| 280 | 280 | met on the schematic |", "| 280 | 280 | missed |")
        self.assertEqual(characteristics.read_statuses(self.folder)["current from VDD"], "missed")

    def test_unread_status(self):
        self.edit("table.md", "| met on the schematic |\n| current", "| passed |\n| current")
        self.assertFails("unread status")

    def test_wrong_unit(self):
        self.edit("values.csv", "supply_current,typical,280.0,nA", "supply_current,typical,280.0,uA")
        self.assertFails("units")

    def test_row_not_in_the_configuration(self):
        path = self.folder / "spec" / "values.csv"
        path.write_text(path.read_text() + "gain_1k,typical,-0.3,dB,schematic\n")
        self.assertFails("gain_1k")

    def test_row_in_two_runs(self):
        other = self.folder.parent / "other"
        shutil.copytree(self.folder, other)
        runs = [load(self.folder, self.corners), load(other, self.corners)]
        with self.assertRaises(characteristics.InputError) as caught:
            characteristics.document(self.rows, self.corners, runs, "test")
        self.assertIn("more than one run", str(caught.exception))

    def log(self, where, bench="trim"):
        return characteristics.point_folder(self.folder, bench, where) / "command.log"

    def edit_log(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_missing_log(self):
        self.log("slow", "thd").unlink()
        self.assertFails("thd/slow/command.log")

    def test_log_with_no_code(self):
        self.edit_log(self.log("fast", "noise"), "code = 28\n", "")
        self.assertFails("noise/fast/command.log has no 'code =' line")

    def test_garbled_code(self):
        self.edit_log(self.log("typical", "ac"), "code = 14", "code = 1x4")
        self.assertFails("ac/typical/command.log: code '1x4' is not a number")

    def test_code_out_of_range(self):
        for word in ("5.5", "32", "-1"):
            with self.subTest(code=word):
                path = self.log("slow", "ac")
                path.write_text(f"code = {word}\n")
                self.assertFails("is not a code from 0 to 31")

    def test_two_codes_in_one_log(self):
        self.edit_log(self.log("typical", "thd"), "code = 12\n", "code = 12\ncode = 13\n")
        self.assertFails("thd/typical/command.log gives code more than once, as 12, 13")

    def test_same_code_twice_in_one_log(self):
        self.edit_log(self.log("typical", "thd"), "code = 12\n", "code = 12\ncode = 12\n")
        self.assertIn("picked code (typical 12, slow 7, fast 27)", self.document())

    def test_points_of_one_corner_disagree(self):
        for where in ("slow sample 1", "slow sample 3"):
            with self.subTest(first_or_last=where):
                path = self.log(where)
                self.edit_log(path, "code = 5", "code = 6")
                with self.assertRaises(characteristics.InputError) as caught:
                    self.document()
                self.assertIn("more than one code at slow: 5 in", str(caught.exception))
                self.assertIn(f"6 in {path}", str(caught.exception))
                self.edit_log(path, "code = 6", "code = 5")

    def test_reset_codes_disagree(self):
        for corner in ("typical", "fast"):
            with self.subTest(corner=corner):
                path = self.log(f"{corner} temp=27 vdd=0.5")
                self.edit_log(path, "reset_code = 14", "reset_code = 15")
                with self.assertRaises(characteristics.InputError) as caught:
                    self.document()
                self.assertIn("more than one reset code: 14 in", str(caught.exception))
                self.assertIn(f"15 in {path}", str(caught.exception))
                self.edit_log(path, "reset_code = 15", "reset_code = 14")

    def test_picked_bench_not_run(self):
        shutil.rmtree(self.folder / "spec" / "noise")
        path = self.folder / "spec" / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith("noise,")))
        cells = dict(zip(*[table_rows(self.document())[name] for name in ("Parameter", "noise")]))
        self.assertEqual(cells["Conditions"], "every corner, picked code")
        self.assertEqual(cells["Typical"], "not run")

    def test_reset_code_without_the_trim_bench(self):
        shutil.rmtree(self.folder / "spec" / "trim")
        path = self.folder / "spec" / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith(("cutoff", "untrimmed_cutoff", "spread"))))
        cells = dict(zip(*[table_rows(self.document())[name] for name in ("Parameter", "function")]))
        self.assertEqual(cells["Conditions"], "every corner, reset code")

    def test_main_fails_and_writes_nothing(self):
        output = self.folder.parent / "characteristics.rst"
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            status = characteristics.main([str(self.folder.parent / "absent"), "--config", CONFIG,
                                           "--output", str(output)])
        self.assertEqual(status, 1)
        self.assertIn("absent", errors.getvalue())
        self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
