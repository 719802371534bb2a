import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim

CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "trimmed_lowpass.spice"

# the cases are worked for the stand-in's bank of 34 fixed units and reset code 12
STAND_IN_BANK = CASES / "stand_in_bank.spice"
STAND_IN_UNITS = 34


def cutoff_of(netlist, params="", code=None):
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text(f".param vdd=0.5 vddd=1.2 {params}\n")
        text = trim.deck(header, [netlist], trim.read_reset_code() if code is None else code, levels=[])
        return trim.simulate(text, folder, "case")


def cutoff_of_ideal_lowpass(f0_hz):
    return cutoff_of(CASES / "ideal_lowpass.spice", f"f0={f0_hz}")


def bank_law(untrimmed_hz, reset_code=12, extra_units=0):
    """Cutoff against code for a bank with extra_units of fixed capacitance that the law leaves out."""
    calls = []

    def measure(code):
        calls.append(code)
        units = STAND_IN_UNITS + extra_units
        return untrimmed_hz * (units + reset_code) / (units + code)

    return measure, calls


def stand_in_model(ratio=1.0, headers=None):
    """A model builder for the stand-in: the same filter with every capacitor divided by ratio."""

    def build(header, netlists, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if headers is not None:
            headers.append(Path(header).read_text())
        path = folder / "model.spice"
        path.write_text(Path(netlists[0]).read_text().replace("*f46*", f"*f46*{ratio}*"))
        return [path], {}

    return build


def stand_in_environ(folder, section="tt", vdd=0.5, temp=27, extra=""):
    """The sign-off environment of a stand-in run in folder: its header at the section, supply and temperature."""
    header = Path(folder) / "header.spice"
    header.write_text(
        f"* stand-in {section}\n"
        f".lib {CASES / 'stand_in_corners.lib'} {section}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        ".param vddd=1.2\n"
        ".param f46={f46_nominal*vdd/0.5}\n"
        f"{extra}")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(STAND_IN), "SIGNOFF_DIR": str(folder)}


def whole_run(section, vdd=0.5, temp=27, extra="", build=None, reset_code=12):
    """Run the trim script on the trimmed stand-in and return its exit status, output and folder listing."""
    build = build or stand_in_model()
    with tempfile.TemporaryDirectory() as folder:
        environ = stand_in_environ(folder, section, vdd, temp, extra)
        reset_file = Path(folder) / "trim_reg.sv"
        reset_file.write_text((CASES / "trim_reg_reset_12.sv").read_text().replace("5'd12", f"5'd{reset_code}"))
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = trim.main(environ, levels=[], reset_file=reset_file, bank=STAND_IN_BANK, build=build)
        files = sorted(path.name for path in Path(folder).iterdir())
        return status, output.getvalue(), errors.getvalue(), files


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


class CutoffOfKnownFilter(unittest.TestCase):
    def test_butterworth_at_target(self):
        self.assertAlmostEqual(trim.error_pct(cutoff_of_ideal_lowpass(4000)), 0.0, delta=0.3)

    def test_double_frequency(self):
        self.assertAlmostEqual(trim.error_pct(cutoff_of_ideal_lowpass(8000)), 100.0, delta=0.6)

    def test_low_cutoff_is_negative(self):
        self.assertAlmostEqual(trim.error_pct(cutoff_of_ideal_lowpass(3600)), -10.0, delta=0.3)


class CodeReachesBank(unittest.TestCase):
    def test_each_bit_follows_law(self):
        for code in (0, 1, 2, 4, 8, 16, 31):
            with self.subTest(code=code):
                expected = 4000 * 46 / (STAND_IN_UNITS + code)
                self.assertAlmostEqual(cutoff_of(STAND_IN, "f46=4000", code) / expected, 1.0, delta=0.002)


class BrokenInput(unittest.TestCase):
    def test_missing_value(self):
        with self.assertRaises(trim.MeasurementError):
            trim.parse_cutoff("meas ac fc_hz when relative=-3.0103 cross=1 failed!\n")

    def test_two_values(self):
        with self.assertRaises(trim.MeasurementError):
            trim.parse_cutoff("fc_hz               =  4.0e+03\nfc_hz               =  4.1e+03\n")

    def test_garbled_value(self):
        with self.assertRaises(trim.MeasurementError):
            trim.parse_cutoff("fc_hz               =  4.0e+0x3\n")

    def test_negative_value(self):
        with self.assertRaises(trim.MeasurementError):
            trim.parse_cutoff("fc_hz               =  -4.0e+03\n")

    def test_simulator_error(self):
        with self.assertRaises(trim.MeasurementError):
            cutoff_of(CASES / "missing.spice")


class ResetCode(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim_reg.sv"
            path.write_text(text)
            return trim.read_reset_code(path)

    def test_project_rtl(self):
        self.assertIn(trim.read_reset_code(), range(1, trim.LAST_CODE))

    def test_stand_in(self):
        self.assertEqual(trim.read_reset_code(CASES / "trim_reg_reset_12.sv"), 12)

    def test_sized_literal(self):
        self.assertEqual(self.read("  localparam logic [4:0] RESET_CODE = 5'd9;\n"), 9)

    def test_plain_integer(self):
        self.assertEqual(self.read("localparam int RESET_CODE = 21;\n"), 21)

    def test_missing_file(self):
        with self.assertRaises(trim.MeasurementError):
            trim.read_reset_code(CASES / "missing.sv")

    def test_no_code(self):
        with self.assertRaises(trim.MeasurementError):
            self.read("localparam logic [4:0] RESET = 5'd9;\n")

    def test_binary_literal(self):
        # a binary 01001 read as decimal would give a wrong code, so it is refused
        with self.assertRaises(trim.MeasurementError):
            self.read("localparam logic [4:0] RESET_CODE = 5'b01001;\n")

    def test_garbled(self):
        with self.assertRaises(trim.MeasurementError):
            self.read("localparam logic [4:0] RESET_CODE = 5'd1x2;\n")

    def test_twice(self):
        with self.assertRaises(trim.MeasurementError):
            self.read("localparam logic [4:0] RESET_CODE = 5'd12;\nlocalparam logic [4:0] RESET_CODE = 5'd13;\n")

    def test_beyond_range(self):
        with self.assertRaises(trim.MeasurementError):
            self.read("localparam logic [4:0] RESET_CODE = 5'd32;\n")


class BankCount(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim_array.spice"
            path.write_text(text)
            return trim.read_bank(path)

    def bank(self, lines, pins="A B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS"):
        return self.read(f".subckt trim_array {pins}\n" + "".join(f"{line}\n" for line in lines) + ".ends\n")

    def test_stand_in(self):
        self.assertEqual(trim.read_bank(STAND_IN_BANK), 34)

    def test_copies_and_instances_alike(self):
        unit = "A VSS cap_cmim w=8.87u l=8.87u"
        copied = self.bank([f"XCF {unit} m=30"])
        separate = self.bank([f"XCF[{n}] {unit} m=1" for n in range(30)])
        self.assertEqual((copied, separate), (30, 30))

    def test_switched_and_b_units_left_out(self):
        self.assertEqual(self.bank(["XCF A VSS cap_cmim w=8.87u l=8.87u m=2",
                                    "XC0 A BP0 cap_cmim w=8.87u l=8.87u m=16",
                                    "XCB B VSS cap_cmim w=8.87u l=8.87u m=60"]), 2)

    def test_extracted_names(self):
        self.assertEqual(self.bank(["X7 A VSS cap_cmim l=8.87u w=8.87u", "X8 VSS VSS cap_cmim l=8.87u w=8.87u",
                                    "X9 VSS A cap_cmim l=8.87u w=8.87u"]), 2)

    def test_missing_file(self):
        with self.assertRaises(trim.MeasurementError):
            trim.read_bank(CASES / "missing.spice")

    def test_no_bank(self):
        with self.assertRaises(trim.MeasurementError):
            self.read(".subckt other A VSS\nXCF A VSS cap_cmim w=8.87u l=8.87u m=30\n.ends\n")

    def test_four_bits(self):
        with self.assertRaises(trim.MeasurementError):
            self.bank(["XCF A VSS cap_cmim w=8.87u l=8.87u m=30"], pins="A B TRIM3 TRIM2 TRIM1 TRIM0 VSS")

    def test_no_fixed_units(self):
        with self.assertRaises(trim.MeasurementError):
            self.bank(["XC0 A BP0 cap_cmim w=8.87u l=8.87u m=16"])

    def test_garbled_copies(self):
        with self.assertRaises(trim.MeasurementError):
            self.bank(["XCF A VSS cap_cmim w=8.87u l=8.87u m=3o"])


class PickByLaw(unittest.TestCase):
    def test_cutoff_high_takes_more_units(self):
        # code 16 gives +1.2 %, code 17 gives -0.78 %
        measure, calls = bank_law(4400)
        code, cutoffs = trim.pick(measure, 12, STAND_IN_UNITS)
        self.assertEqual(code, 17)
        self.assertLessEqual(len(calls), 4)

    def test_cutoff_low_takes_fewer_units(self):
        # code 7 gives +0.98 %, code 8 gives -1.43 %
        measure, calls = bank_law(3600)
        code, cutoffs = trim.pick(measure, 12, STAND_IN_UNITS)
        self.assertEqual(code, 7)
        self.assertLessEqual(len(calls), 4)

    def test_centred_stays(self):
        measure, calls = bank_law(4000)
        self.assertEqual(trim.pick(measure, 12, STAND_IN_UNITS)[0], 12)

    def test_law_off_high(self):
        # the law guesses 17, the bank with 20 more fixed units needs 19 (-0.55 %, code 18 +0.83 %)
        measure, calls = bank_law(4400, extra_units=20)
        code, cutoffs = trim.pick(measure, 12, STAND_IN_UNITS)
        self.assertEqual(code, 19)
        self.assertIn(17, calls)

    def test_law_off_low(self):
        # the law guesses 7, the bank with 20 more fixed units needs 5 (+0.68 %, code 6 -1.0 %)
        measure, calls = bank_law(3600, extra_units=20)
        code, cutoffs = trim.pick(measure, 12, STAND_IN_UNITS)
        self.assertEqual(code, 5)

    def test_cutoffs_are_measured(self):
        measure, calls = bank_law(4400)
        code, cutoffs = trim.pick(measure, 12, STAND_IN_UNITS)
        self.assertEqual(sorted(cutoffs), sorted(set(calls)))
        self.assertAlmostEqual(cutoffs[code], 4400 * 46 / 51)

    def test_from_other_reset_code(self):
        measure, calls = bank_law(4400 * 46 / 39, reset_code=5)
        self.assertEqual(trim.pick(measure, 5, STAND_IN_UNITS)[0], 17)

    def test_top_end(self):
        measure, calls = bank_law(6000)
        code = trim.pick(measure, 12, STAND_IN_UNITS)[0]
        self.assertEqual(code, 31)
        with self.assertRaises(trim.RangeError):
            trim.check_range(code)

    def test_bottom_end(self):
        measure, calls = bank_law(2800)
        code = trim.pick(measure, 12, STAND_IN_UNITS)[0]
        self.assertEqual(code, 0)
        with self.assertRaises(trim.RangeError):
            trim.check_range(code)

    def test_inner_codes_pass(self):
        trim.check_range(1)
        trim.check_range(30)

    def test_cutoff_rising_with_code(self):
        def measure(code):
            return 4400 * (34 + code) / 46

        with self.assertRaises(trim.MeasurementError):
            trim.pick(measure, 12, STAND_IN_UNITS)

    def test_failed_run(self):
        def measure(code):
            if code != 12:
                raise trim.MeasurementError("no single fc_hz in the ngspice output")
            return 4400.0

        with self.assertRaises(trim.MeasurementError):
            trim.pick(measure, 12, STAND_IN_UNITS)


class PickHeader(unittest.TestCase):
    def test_sample_loses_mismatch(self):
        moved = trim.pick_header((CASES / "sample_header.spice").read_text())
        self.assertNotIn("_mismatch", moved)
        self.assertIn("cornerMOSlv.lib mos_tt\n", moved)
        self.assertIn("cornerRES.lib res_typ\n", moved)
        self.assertIn("cornerDIO.lib dio_tt\n", moved)
        self.assertIn(".option seed=2 method=gear reltol=1e-4\n", moved)

    def test_point_moves_to_pick(self):
        moved = trim.pick_header((CASES / "fast_point_header.spice").read_text())
        self.assertIn("\n.temp 27\n", moved)
        self.assertIn("\n.param vdd=0.5\n", moved)
        self.assertIn("\n.param vddd=1.32\n", moved)
        self.assertIn("cornerRES.lib res_bcs\n", moved)
        self.assertNotIn(".temp 0", moved)

    def test_pick_point_unchanged(self):
        text = (CASES / "typical_header.spice").read_text()
        self.assertEqual(trim.pick_header(text), text)

    def test_sample_keeps_mismatch_when_asked(self):
        text = (CASES / "sample_header.spice").read_text().replace(".temp 27", ".temp 70")
        moved = trim.pick_header(text.replace("vdd=0.5", "vdd=0.45"), mismatch_free=False)
        self.assertIn("cornerMOSlv.lib mos_tt_mismatch\n", moved)
        self.assertIn("cornerRES.lib res_typ_mismatch\n", moved)
        self.assertIn("\n.temp 27\n", moved)
        self.assertIn("\n.param vdd=0.5\n", moved)

    def test_shared_param_line(self):
        moved = trim.pick_header(".lib models.lib tt\n.temp 70\n.param vddd=1.2 vdd=0.45\n")
        self.assertIn(".param vddd=1.2 vdd=0.5", moved)

    def test_missing_temp(self):
        text = (CASES / "fast_point_header.spice").read_text().replace(".temp 0\n", "")
        with self.assertRaises(trim.MeasurementError):
            trim.pick_header(text)

    def test_missing_supply(self):
        with self.assertRaises(trim.MeasurementError):
            trim.pick_header(".lib models.lib tt\n.temp 27\n.param vddd=1.2\n")

    def test_two_supplies(self):
        with self.assertRaises(trim.MeasurementError):
            trim.pick_header(".lib models.lib tt\n.temp 27\n.param vdd=0.5\n.param vdd=0.45\n")

    def test_no_library(self):
        with self.assertRaises(trim.MeasurementError):
            trim.pick_header(".temp 27\n.param vdd=0.5\n")

    def test_empty(self):
        with self.assertRaises(trim.MeasurementError):
            trim.pick_header("")


class WholeRun(unittest.TestCase):
    def test_pick_point(self):
        status, output, errors, files = whole_run("tt")
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual(values["code"], 17)
        self.assertAlmostEqual(values["fc_untrimmed_error_pct"], 10.0, delta=0.1)
        self.assertAlmostEqual(values["fc_error_pct"], 100 * (4400 * 46 / 51 / 4000 - 1), delta=0.1)
        self.assertAlmostEqual(values["fc_error_pct"], values["fc_pick_error_pct"], delta=0.01)
        self.assertIn("model", output)
        self.assertIn("transistors", output)
        self.assertIn("code_17.sp", files)
        self.assertIn("untrimmed_code_12.sp", files)
        self.assertIn("untrimmed_response.dat", files)
        self.assertEqual(values["fc_drift_pct"], 0.0)
        self.assertNotIn("pick_point_code_17.sp", files)

    def test_pick_keeps_the_reset_code(self):
        # with reset code 17 the stand-in at tt reads 3969 Hz there and 4048 Hz at 16, so the pick keeps 17
        # and the one run at it gives the trimmed and the untrimmed cutoff and writes the response
        status, output, errors, files = whole_run("tt", reset_code=17)
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual(values["code"], 17)
        self.assertEqual(values["reset_code"], 17)
        self.assertAlmostEqual(values["fc_error_pct"], 100 * (4400 * 46 / 51 / 4000 - 1), delta=0.1)
        self.assertEqual(values["fc_untrimmed_error_pct"], values["fc_error_pct"])
        self.assertIn("code_17.sp", files)
        self.assertNotIn("untrimmed_code_17.sp", files)
        self.assertIn("untrimmed_response.dat", files)

    def test_pick_at_half_volt_applied_at_low_supply(self):
        status, output, errors, files = whole_run("tt", vdd=0.45, temp=70)
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual(values["code"], 17)
        self.assertAlmostEqual(values["fc_khz"], 3.96 * 46 / 51, delta=0.005)
        self.assertAlmostEqual(values["fc_model_untrimmed_error_pct"], 10.0, delta=0.1)
        self.assertNotIn("fc_untrimmed_error_pct", values)
        self.assertIn("code_17.sp", files)
        self.assertNotIn("untrimmed_response.dat", files)
        # the stand-in's cutoff scales with the supply, so 0.45 V drifts 10 % under 0.5 V
        self.assertAlmostEqual(values["fc_drift_pct"], -10.0, delta=0.1)
        self.assertIn("pick_point_code_17.sp", files)

    def test_drift_rises_with_supply(self):
        status, output, errors, files = whole_run("tt", vdd=0.55)
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(figures(output)["fc_drift_pct"], 10.0, delta=0.1)

    def test_drift_keeps_the_mismatch_draw(self):
        # without its draw the pick point would read 4400 Hz at 46 units and the drift -5.9 %
        status, output, errors, files = whole_run("tt_mismatch", vdd=0.45)
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(figures(output)["fc_drift_pct"], -10.0, delta=0.1)

    def test_model_high_picks_more_units(self):
        # the model reads 4620 Hz at code 12 and picks 19 (+0.25 %, code 20 -1.6 %); the transistors
        # at 0.45 V read 3960*46/53 Hz with it
        headers = []
        status, output, errors, files = whole_run("tt", vdd=0.45, temp=70,
                                                  build=stand_in_model(1.05, headers))
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual(values["code"], 19)
        self.assertAlmostEqual(values["fc_pick_error_pct"], 100 * (4620 * 46 / 53 / 4000 - 1), delta=0.1)
        self.assertAlmostEqual(values["fc_khz"], 3.96 * 46 / 53, delta=0.005)
        self.assertEqual(len(headers), 1)
        self.assertIn("\n.temp 27\n", headers[0])
        self.assertIn("\n.param vdd=0.5\n", headers[0])

    def test_model_low_picks_fewer_units(self):
        # the model reads 4180 Hz at code 12 and picks 14 (+0.15 %); the transistors read +5.4 %
        status, output, errors, files = whole_run("tt", build=stand_in_model(0.95))
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual(values["code"], 14)
        self.assertAlmostEqual(values["fc_error_pct"], 100 * (4400 * 46 / 48 / 4000 - 1), delta=0.1)
        self.assertAlmostEqual(values["fc_pick_error_pct"], 100 * (4180 * 46 / 48 / 4000 - 1), delta=0.1)

    def test_model_of_mismatch_sample_is_mismatch_free(self):
        headers = []
        status, output, errors, files = whole_run("tt_mismatch", build=stand_in_model(1.0, headers))
        self.assertEqual(status, 0, errors)
        self.assertIn("stand_in_corners.lib tt\n", headers[0])

    def test_netlist_without_conveyors_fails(self):
        status, output, errors, files = whole_run("tt", build=trim.filter_model.build_model)
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")
        self.assertIn("trim:", errors)

    def test_mismatch_sample_picks_without_mismatch(self):
        status, output, errors, files = whole_run("tt_mismatch")
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual(values["code"], 17)
        self.assertAlmostEqual(values["fc_khz"], 4.6 * 46 / 51, delta=0.005)
        self.assertAlmostEqual(values["fc_pick_error_pct"], 100 * (4400 * 46 / 51 / 4000 - 1), delta=0.1)

    def test_top_end_fails(self):
        status, output, errors, files = whole_run("fast")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures(output)["code"], 31)
        self.assertIn("end of the trim range", errors)

    def test_bottom_end_fails(self):
        status, output, errors, files = whole_run("slow")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures(output)["code"], 0)

    def test_missing_environment(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertNotEqual(trim.main({}, levels=[]), 0)
        self.assertIn("SIGNOFF_HEADER", errors.getvalue())

    def test_garbled_header(self):
        status, output, errors, files = whole_run("tt", extra=".temp 0\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
