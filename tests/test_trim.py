import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim

CASES = Path(__file__).resolve().parent / "cases"


def cutoff_of(netlist, params=""):
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text(f".param vdd=0.5 vddd=1.2 {params}\n")
        text = trim.deck(header, [netlist], trim.RESET_CODE, levels=[])
        return trim.simulate(text, folder, "case")


def cutoff_of_ideal_lowpass(f0_hz):
    return cutoff_of(CASES / "ideal_lowpass.spice", f"f0={f0_hz}")


class CutoffOfKnownFilter(unittest.TestCase):
    def test_butterworth_at_target(self):
        self.assertAlmostEqual(trim.error_pct(cutoff_of_ideal_lowpass(4000)), 0.0, delta=0.3)

    def test_double_frequency(self):
        self.assertAlmostEqual(trim.error_pct(cutoff_of_ideal_lowpass(8000)), 100.0, delta=0.6)

    def test_low_cutoff_is_negative(self):
        self.assertAlmostEqual(trim.error_pct(cutoff_of_ideal_lowpass(3600)), -10.0, delta=0.3)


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


if __name__ == "__main__":
    unittest.main()
