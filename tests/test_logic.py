import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cutoff_model
import logic

CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "cutoff_codes_stand_in.csv"


def write_model(folder, record=STAND_IN):
    path = Path(folder) / "cutoff_model.sv"
    path.write_text(cutoff_model.package(cutoff_model.read_record(Path(record).read_text()), record.name))
    return path


class Summary(unittest.TestCase):
    MARKERS = {"failures": "FAIL"}

    def test_pass(self):
        counts = logic.parse_summary("LOGIC_BENCH checks=12 failures=0\n", "LOGIC_BENCH", self.MARKERS)
        self.assertEqual(counts, {"checks": 12, "failures": 0})

    def test_known_count(self):
        output = "FAIL at 1 ns: a\nFAIL at 2 ns: b\nLOGIC_BENCH checks=12 failures=2\n"
        self.assertEqual(logic.parse_summary(output, "LOGIC_BENCH", self.MARKERS)["failures"], 2)

    def test_both_counts_in_order(self):
        output = "UNKNOWN x\nFAIL y\nUNKNOWN z\nRESET_TEST checks=9 unknowns=2 failures=1\n"
        counts = logic.parse_summary(output, "RESET_TEST", {"unknowns": "UNKNOWN", "failures": "FAIL"})
        self.assertEqual(counts, {"checks": 9, "unknowns": 2, "failures": 1})

    def test_swapped_fields(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_summary("RESET_TEST checks=9 failures=1 unknowns=2\n", "RESET_TEST",
                                {"unknowns": "UNKNOWN", "failures": "FAIL"})

    def test_count_disagrees_with_lines(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_summary("FAIL a\nFAIL b\nLOGIC_BENCH checks=12 failures=1\n", "LOGIC_BENCH", self.MARKERS)

    def test_missing(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_summary("FAIL a\n", "LOGIC_BENCH", self.MARKERS)

    def test_twice(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_summary("LOGIC_BENCH checks=1 failures=0\nLOGIC_BENCH checks=1 failures=0\n",
                                "LOGIC_BENCH", self.MARKERS)

    def test_garbled(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_summary("LOGIC_BENCH checks=12 failures=x\n", "LOGIC_BENCH", self.MARKERS)

    def test_no_checks(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_summary("LOGIC_BENCH checks=0 failures=0\n", "LOGIC_BENCH", self.MARKERS)


class Icarus(unittest.TestCase):
    def test_reset_of_the_rtl(self):
        with tempfile.TemporaryDirectory() as folder:
            counts = logic.reset_test(folder)
        self.assertEqual((counts["unknowns"], counts["failures"]), (0, 0))
        self.assertGreater(counts["checks"], 100)

    def test_floating_output_counted(self):
        # one floating bit at each of the 29 looks, and each of the 9 reset values wrong
        with tempfile.TemporaryDirectory() as folder:
            counts = logic.reset_test(folder, (CASES / "trim_reg_floating_trim0.sv",))
        self.assertEqual((counts["unknowns"], counts["failures"]), (29, 9))

    def test_bench_on_the_rtl(self):
        with tempfile.TemporaryDirectory() as folder:
            counts = logic.bench_test(folder, write_model(folder))
        self.assertEqual(counts["failures"], 0)
        self.assertGreater(counts["checks"], 300)

    def test_latch_edge_that_shifts(self):
        with tempfile.TemporaryDirectory() as folder:
            counts = logic.bench_test(folder, write_model(folder), (CASES / "trim_reg_latch_shifts.sv",))
        self.assertGreater(counts["failures"], 0)

    def test_cutoff_rising_with_code(self):
        # at least the twelve fixed loads that change the code fail at both corners
        with tempfile.TemporaryDirectory() as folder:
            counts = logic.bench_test(folder, write_model(folder, CASES / "cutoff_codes_rising.csv"))
        self.assertGreaterEqual(counts["failures"], 24)

    def test_missing_model(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.bench_test(folder, Path(folder) / "missing.sv")

    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.simulate([CASES / "logic_syntax_error.sv"], folder, "case")

    def test_simulator_exit_status(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.simulate([CASES / "logic_fatal.sv"], folder, "case")

    def test_make_target_missing(self):
        with self.assertRaises(logic.LogicError):
            logic.build("build/logic/no_such_model.sv")

    def test_gate_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            gates = logic.gate_design()
            reset = logic.reset_test(folder, gates)
            bench = logic.bench_test(folder, write_model(folder), gates)
        self.assertEqual((reset["unknowns"], reset["failures"], bench["failures"]), (0, 0, 0))

    def test_missing_cell_models(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.reset_test(folder, logic.gate_design(Path(folder) / "nokit"))

    def test_reset_define(self):
        self.assertEqual(logic.reset_define(CASES / "trim_reg_reset_12.sv"), "RESET_CODE=5'd12")
        with self.assertRaises(logic.LogicError):
            logic.reset_define(CASES / "missing.sv")


class Record(unittest.TestCase):
    def read(self, text):
        return cutoff_model.read_record(text)

    def rows(self, corner="typical", count=32):
        return "".join(f"{corner},{code},{4000 + code}\n" for code in range(count))

    def test_stand_in(self):
        table = self.read(STAND_IN.read_text())
        self.assertEqual(list(table), ["typical", "slow", "fast"])
        self.assertEqual(table["typical"][0], 5896.0)
        self.assertEqual(table["slow"][31], 2328.39)

    def test_missing_comment(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("corner,code,fc_hz\n" + self.rows())

    def test_wrong_header(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,fc_hz,code\n" + self.rows())

    def test_missing_code(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,code,fc_hz\n" + self.rows(count=31))

    def test_code_twice(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,code,fc_hz\n" + self.rows() + "typical,3,4000\n")

    def test_garbled_cutoff(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,code,fc_hz\n" + self.rows().replace("4003", "4k3"))

    def test_negative_cutoff(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,code,fc_hz\n" + self.rows().replace("4003", "-4003"))

    def test_code_beyond_range(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,code,fc_hz\n" + self.rows() + "typical,32,3000\n")

    def test_empty(self):
        with self.assertRaises(cutoff_model.RecordError):
            self.read("# record\ncorner,code,fc_hz\n")

    def test_missing_file(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(cutoff_model.main([str(CASES / "missing.csv")]), 1)

    def test_package_in_icarus(self):
        with tempfile.TemporaryDirectory() as folder:
            model = write_model(folder)
            output = logic.simulate([model, CASES / "cutoff_probe_tb.sv"], folder, "probe")
        self.assertIn("corners 3", output)
        self.assertIn("typical 0 5896.00", output)
        self.assertIn("slow 31 2328.39", output)
        self.assertIn("fast 5 6552.23", output)
        self.assertIn("unknown 0.00", output)
        self.assertIn("beyond 0.00", output)

    def test_corner_order_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            model = write_model(folder, CASES / "cutoff_codes_rising.csv")
            output = logic.simulate([model, CASES / "cutoff_probe_tb.sv"], folder, "probe")
        self.assertIn("corners 2", output)
        self.assertIn("fast 0 3409.09", output)
        self.assertIn("slow 31 4159.09", output)


if __name__ == "__main__":
    unittest.main()
