import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed
import trim
from test_trim import CASES, STAND_IN, STAND_IN_BANK, figures, stand_in_environ, stand_in_model

DECK = Path("tests/cases/trimmed_ac.sp")


def stand_in_pick(header, netlists, folder):
    return trim.production_pick(header, netlists, folder, levels=[], reset_file=CASES / "trim_reg_reset_12.sv",
                                bank=STAND_IN_BANK, build=stand_in_model())


def fixed_pick(code):
    def pick(header, netlists, folder):
        return code, 12, {}, 34
    return pick


def wrapped(arguments, pick=stand_in_pick, section="tt", netlist=STAND_IN):
    with tempfile.TemporaryDirectory() as folder:
        environ = stand_in_environ(folder, section)
        environ["SIGNOFF_NETLIST"] = str(netlist)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = trimmed.main(arguments, environ, pick)
        return status, output.getvalue(), errors.getvalue()


class Names(unittest.TestCase):
    def test_suffix_before_unit(self):
        self.assertEqual(trimmed.suffixed("thd_db", "2k"), "thd_2k_db")
        self.assertEqual(trimmed.suffixed("h2_dbc", "4k"), "h2_4k_dbc")

    def test_no_unit(self):
        self.assertEqual(trimmed.suffixed("code", "4k"), "code_4k")

    def test_base_run_keeps_names(self):
        self.assertEqual(trimmed.suffixed("thd_db", ""), "thd_db")

    def test_variant(self):
        self.assertEqual(trimmed.parse_variant("cm_low:cm=-20m,freq=1k"), ("cm_low", ["cm=-20m", "freq=1k"]))

    def test_garbled_variant(self):
        for text in ("freq=2k", "2k:", "2k:freq", "2k:freq=2k,"):
            with self.subTest(text=text), self.assertRaises(trim.MeasurementError):
                trimmed.parse_variant(text)


class Deck(unittest.TestCase):
    TEXT = "title\n.include $ROOT/x.inc\nv1 a 0 1\n.control\nrun\n.endc\n.end\n"

    def test_order(self):
        lines = trimmed.trimmed_deck(self.TEXT, "h.spice", ["n.spice"], 7, ["freq=2k"]).splitlines()
        self.assertEqual(lines[:3], ["title", ".include h.spice", ".include n.spice"])
        self.assertEqual(lines[3], f".include {trim.ROOT}/x.inc")
        self.assertLess(lines.index("v1 a 0 1"), lines.index(".param code=7"))
        self.assertEqual(lines.index(".param freq=2k") + 1, lines.index(".control"))

    def test_no_title(self):
        with self.assertRaises(trim.MeasurementError):
            trimmed.trimmed_deck(".include x.inc\n.control\n.endc\n", "h", [], 1)

    def test_no_control(self):
        with self.assertRaises(trim.MeasurementError):
            trimmed.trimmed_deck("title\nv1 a 0 1\n.end\n", "h", [], 1)

    def test_figures(self):
        found = trimmed.figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                "thd_db = -5.39e+01\npeaking_db          =  1.0e-02 at=  3.5e+03\n")
        self.assertEqual(found, [("thd_db", -53.9), ("peaking_db", 0.01)])

    def test_garbled_figure(self):
        with self.assertRaises(trim.MeasurementError):
            trimmed.figures("thd_db = -5.3x9e+01\n")


class WholeRun(unittest.TestCase):
    def test_picked_code_reaches_the_deck(self):
        # the stand-in reads 4400 Hz at reset code 12 and the pick gives 17
        status, output, errors = wrapped([str(DECK)])
        self.assertEqual(status, 0, errors)
        found = figures(output)
        self.assertEqual((found["code"], found["reset_code"], found["deck_code"]), (17, 12, 17))
        self.assertAlmostEqual(found["fc_hz"], 4400 * 46 / 51, delta=10)

    def test_other_code(self):
        status, output, errors = wrapped([str(DECK)], pick=fixed_pick(3))
        self.assertEqual(status, 0, errors)
        found = figures(output)
        self.assertEqual(found["deck_code"], 3)
        self.assertAlmostEqual(found["fc_hz"], 4400 * 46 / 37, delta=10)

    def test_variants(self):
        status, output, errors = wrapped([str(DECK), "2k:tone=2k", "4k:tone=4k"], pick=fixed_pick(12))
        self.assertEqual(status, 0, errors)
        found = figures(output)
        self.assertEqual((found["tone_hz"], found["tone_2k_hz"], found["tone_4k_hz"]), (1000, 2000, 4000))
        self.assertEqual(found["deck_2k_code"], 12)

    def test_no_deck(self):
        status, output, errors = wrapped([], pick=fixed_pick(12))
        self.assertNotEqual(status, 0)
        self.assertIn("usage", errors)

    def test_missing_deck(self):
        status, output, errors = wrapped(["tests/cases/missing.sp"], pick=fixed_pick(12))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_missing_environment(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertNotEqual(trimmed.main([str(DECK)], {}, fixed_pick(12)), 0)
        self.assertIn("SIGNOFF_HEADER", errors.getvalue())

    def test_failed_pick(self):
        def pick(header, netlists, folder):
            raise trim.MeasurementError("no single fc_hz in the ngspice output")

        status, output, errors = wrapped([str(DECK)], pick=pick)
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_simulator_error(self):
        status, output, errors = wrapped([str(DECK)], pick=fixed_pick(12), netlist=CASES / "missing.spice")
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
