import subprocess
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))

import crossings

CASES = Path(__file__).resolve().parent / "cases"
THD_MISSED = (CASES / "crossing_thd.txt").read_text()
TRIM_MET = (CASES / "crossing_trim.txt").read_text()


def fake_runner(outputs):
    def run(arguments, **options):
        bench, corner = arguments[3], arguments[5]
        stdout, status = outputs.get((corner, bench), ("", 2))
        return subprocess.CompletedProcess(arguments, status, stdout, "")

    return run


class ParseRun(unittest.TestCase):
    def test_missed_row(self):
        rows, failures = crossings.parse_run(THD_MISSED, "fast_hot_low")
        self.assertEqual(failures, [])
        self.assertEqual(len(rows), 1)
        self.assertEqual(rows[0]["name"], "thd")
        self.assertEqual(rows[0]["status"], "missed")
        self.assertEqual(rows[0]["value"], "-34.38121")
        self.assertEqual(rows[0]["unit"], "dB")
        self.assertEqual(rows[0]["limit"], "at most -40")
        self.assertEqual(rows[0]["where"], "")

    def test_swept_rows(self):
        rows, failures = crossings.parse_run(TRIM_MET, "fast_hot_low")
        self.assertEqual(failures, [])
        names = [row["name"] for row in rows]
        self.assertEqual(names, ["cutoff", "cutoff_0v4", "untrimmed_cutoff"])
        self.assertEqual(rows[0]["where"], "temp=70 vdd=0.55")
        self.assertEqual(rows[0]["spread"], "9 values from -1.382 to 4.996")
        self.assertEqual(rows[2]["status"], "measured")
        self.assertEqual(rows[2]["limit"], "no limit")

    def test_row_without_unit(self):
        rows, failures = crossings.parse_run("row x, met on the schematic: 1 (at most 2) at typical\n",
                                             "typical")
        self.assertEqual(failures, [])
        self.assertEqual((rows[0]["value"], rows[0]["unit"]), ("1", ""))

    def test_not_measured(self):
        rows, failures = crossings.parse_run(
            "row thd, not measured: 1 of 1 runs gave no value: at slow, ngspice failed\n", "slow")
        self.assertEqual(rows[0]["status"], "not measured")
        self.assertEqual(len(failures), 1)

    def test_garbled_row(self):
        rows, failures = crossings.parse_run("row thd, met on the schematic -34 dB\n", "slow")
        self.assertEqual(rows, [])
        self.assertIn("unread line", failures[0])

    def test_empty_output(self):
        rows, failures = crossings.parse_run("", "slow")
        self.assertEqual(rows, [])
        self.assertEqual(failures, ["no row printed"])

    def test_error_without_rows(self):
        rows, failures = crossings.parse_run("error: no bench named thx\n", "slow")
        self.assertIn("no bench named thx", failures[0])

    def test_trim_codes(self):
        self.assertEqual(crossings.trim_codes(TRIM_MET), [23])
        self.assertEqual(crossings.trim_codes(THD_MISSED), [])


class CutoffPoints(unittest.TestCase):
    def test_points_by_supply_then_temperature(self):
        points = crossings.cutoff_points(TRIM_MET)
        self.assertEqual([(point["vdd"], point["temp"]) for point in points], [(0.5, 27), (0.55, 70)])
        self.assertEqual(points[1]["code"], 23)
        self.assertAlmostEqual(points[1]["error"], 4.996)
        self.assertAlmostEqual(points[1]["drift"], 5.23)
        self.assertEqual(points[0]["drift"], 0.0)

    def test_order_of_output_does_not_matter(self):
        lines = TRIM_MET.splitlines()
        swapped = "\n".join([lines[1], lines[0], *lines[2:]])
        self.assertEqual(crossings.cutoff_points(swapped), crossings.cutoff_points(TRIM_MET))

    def test_failed_point_left_out(self):
        output = ("trim slow temp=0 vdd=0.45: the command of bench trim exited with 1: trim: picked code 31\n"
                  + TRIM_MET)
        self.assertEqual(len(crossings.cutoff_points(output)), 2)

    def test_missing_cutoff(self):
        with self.assertRaises(ValueError):
            crossings.cutoff_points(TRIM_MET.replace(", fc_error_pct=4.996", ""))

    def test_missing_drift(self):
        with self.assertRaises(ValueError):
            crossings.cutoff_points(TRIM_MET.replace(", fc_drift_pct=5.23", ""))

    def test_garbled_drift(self):
        with self.assertRaises(ValueError):
            crossings.cutoff_points(TRIM_MET.replace("fc_drift_pct=5.23", "fc_drift_pct=5.2x"))

    def test_garbled_drift_is_a_failed_run(self):
        output = TRIM_MET.replace("fc_drift_pct=5.23", "fc_drift_pct=nan%")
        results = crossings.run_all(fake_runner({("slow", "trim"): (output, 0)}), [("slow", "Slow and cold")],
                                    ["trim"])
        self.assertIn("unreadable trim line", results[("slow", "trim")]["failures"][-1])


class WholeDocument(unittest.TestCase):
    def setUp(self):
        self.corners, self.rows = crossings.read_config(crossings.CONFIG)
        self.crossings = [("fast_hot_low", "Fast and hot at low supply"), ("slow", "Slow and cold")]
        outputs = {
            ("fast_hot_low", "thd"): (THD_MISSED, 1),
            ("fast_hot_low", "trim"): (TRIM_MET, 0),
            ("slow", "thd"): (THD_MISSED.replace("fast_hot_low", "slow").replace("missed", "met"), 0),
        }
        self.results = crossings.run_all(fake_runner(outputs), self.crossings, ["thd", "trim"])
        self.text = crossings.document(self.results, self.corners, self.rows, "abc1234",
                                       self.crossings, ["thd", "trim"])

    def test_config_has_crossings(self):
        for corner, title in crossings.CROSSINGS:
            self.assertIn(corner, self.corners)
        self.assertEqual(self.corners["fast_hot_low"]["vdd"], 0.45)
        self.assertEqual(self.corners["slow_bcs"]["res"], "bcs")
        self.assertTrue(self.rows["cutoff_0v4"]["stretch"])

    def test_miss_is_marked(self):
        self.assertIn("**missed**", self.text)
        self.assertIn("Missed here: thd at -34.38 dB.", self.text)
        self.assertIn("     - -34.38 dB\n", self.text)

    def test_failed_run_is_listed(self):
        self.assertIn("Runs that failed: trim: no row printed", self.text)
        self.assertEqual(self.results[("slow", "trim")]["failures"][-1], "signoff sim exited with 2")

    def test_command_and_generator(self):
        self.assertIn("crossings/crossings.py", self.text)
        self.assertIn("signoff sim crossings/ledgelowpass.toml BENCH --corner CROSSING", self.text)
        self.assertIn("abc1234", self.text)

    def test_cutoff_table(self):
        self.assertIn("   * - 0.55 V\n     - 70 C\n     - 23\n     - +5.00 %\n     - +5.23 %\n", self.text)
        self.assertEqual(self.text.count("Drift from 27 C and 0.5 V"), 1)

    def test_stretch_and_code(self):
        self.assertIn("met (stretch)", self.text)
        self.assertIn("Codes picked at 27 C and 0.5 V for this process and passives: 23 (trim).", self.text)

    def test_codes_of_each_picking_bench(self):
        thd = ("thd slow: code=5, reset_code=14, thd_db=-46.3\n"
               "row thd, met on the schematic: -46.3 dB (at most -40) at slow\n")
        trim = TRIM_MET.replace("fast_hot_low", "slow").replace("code=23", "code=6")
        results = crossings.run_all(fake_runner({("slow", "thd"): (thd, 0), ("slow", "trim"): (trim, 0)}),
                                    [("slow", "Slow and cold")], ["thd", "trim"])
        self.assertEqual(results[("slow", "thd")]["codes"], [5])
        self.assertIn("passives: 5 (thd), 6 (trim).", crossings.summary(results, "slow", self.rows, ["thd", "trim"]))

    def test_top_codes_not_read(self):
        output = "top slow: code=14, rejection_db=20\nrow function, met on the schematic: 20 dB (at least 18) at slow\n"
        results = crossings.run_all(fake_runner({("slow", "top"): (output, 0)}), [("slow", "Slow and cold")], ["top"])
        self.assertEqual(results[("slow", "top")]["codes"], [])

    def test_typical_row_not_counted(self):
        output = "row function_typical, missed on the schematic: 20.5 dB (at least 22.9) at slow\n"
        results = {("slow", "top"): {"rows": crossings.parse_run(output, "slow")[0], "failures": [],
                                     "codes": []}}
        self.assertIn("No row that holds at every corner is missed",
                      crossings.summary(results, "slow", self.rows, ["top"]))
        table = "\n".join(crossings.table(results, "slow", self.rows, ["top"]))
        self.assertIn("**missed** (typical row only)", table)

    def test_withdrawn_figure(self):
        output = ("row pm_ccii1, met on the schematic: 95.86 deg (at least 55) at slow\n"
                  "row pm_buffer, met on the schematic: 62.64 deg (at least 55) at slow\n")
        results = {("slow", "loop"): {"rows": crossings.parse_run(output, "slow")[0], "failures": [], "codes": []}}
        table = "\n".join(crossings.table(results, "slow", self.rows, ["loop"]))
        self.assertNotIn("95.86", table)
        self.assertIn("   * - loop\n     - pm_ccii1\n     - withdrawn\n", table)
        self.assertIn("met by signoff, but the figure is withdrawn: read between XD and X", table)
        self.assertIn("     - 62.64 deg\n", table)


if __name__ == "__main__":
    unittest.main()
