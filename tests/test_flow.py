import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow

CASES = Path(__file__).resolve().parent / "cases"

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 36.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

SLACKS = """[INFO ORD-0030] Using 2 thread(s).
slack slow setup 78.1536
slack slow hold {slow_hold}
slack fast setup {fast_setup}
slack fast hold 0.1597
"""


class RouteLog(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(last=0)), 0)

    def test_last_count_is_taken(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(last=3)), 3)

    def test_missing(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(ROUTE_LOG.format(last="many"))


class DrcReport(unittest.TestCase):
    def test_known_markers(self):
        rules = flow.drc_violations((CASES / "drc_two_markers.lyrdb").read_text())
        self.assertEqual(dict(rules), {"M1.b": 1, "M2.a": 1})

    def test_clean(self):
        self.assertEqual(sum(flow.drc_violations("<report-database><items/></report-database>").values()), 0)

    def test_no_items(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_violations("<report-database><categories/></report-database>")

    def test_garbled(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_violations("<report-database><items><item>")

    def test_not_a_report(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_violations("<layout><items/></layout>")


class Slack(unittest.TestCase):
    def test_worst_of_setup_and_hold(self):
        worst = flow.slacks(SLACKS.format(slow_hold="1.0604", fast_setup="78.9319"))
        self.assertEqual(worst, {"slow": 1.0604, "fast": 0.1597})

    def test_negative_setup_wins(self):
        worst = flow.slacks(SLACKS.format(slow_hold="1.0604", fast_setup="-0.25"))
        self.assertEqual(worst["fast"], -0.25)
        self.assertEqual(worst["slow"], 1.0604)

    def test_corners_not_swapped(self):
        worst = flow.slacks(SLACKS.format(slow_hold="-2.0", fast_setup="78.9319"))
        self.assertEqual((worst["slow"], worst["fast"]), (-2.0, 0.1597))

    def test_missing_corner(self):
        text = SLACKS.format(slow_hold="1.0", fast_setup="2.0").replace("slack fast hold 0.1597\n", "")
        with self.assertRaises(flow.FlowError):
            flow.slacks(text)

    def test_garbled(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks(SLACKS.format(slow_hold="nan-ish", fast_setup="2.0"))

    def test_twice(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks(SLACKS.format(slow_hold="1.0", fast_setup="2.0") + "slack slow hold 3.0\n")


class Flow(unittest.TestCase):
    def test_no_flow_home(self):
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                status = flow.main({"SIGNOFF_DIR": folder})
        self.assertEqual(status, 1)
        self.assertIn("FLOW_HOME", errors.getvalue())

    def test_make_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()) as output:
                status = flow.main({"SIGNOFF_DIR": folder, "FLOW_HOME": str(Path(folder) / "nokit"),
                                    "PATH": "/usr/bin:/bin:/usr/local/bin"})
        self.assertEqual(status, 1)
        self.assertEqual(output.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
