import csv
import io
import json
import math
import shutil
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "records"))

import model_records
import records
from filter_model import MeasurementError

FREQUENCY = 1000.0


def tone(harmonics, points=20000, jitter=False):
    """Four periods after 4 ms of a tone with the given {order: amplitude}, on a grid that may be uneven."""
    start = 4e-3
    stop = start + 4 / FREQUENCY
    time_s = numpy.linspace(start, stop, points)
    if jitter:
        steps = numpy.random.default_rng(1).uniform(0.5, 1.5, points - 1)
        time_s = start + numpy.concatenate([[0], numpy.cumsum(steps)]) * (stop - start) / numpy.sum(steps)
    signal = 0.29 + sum(amplitude * numpy.sin(2 * math.pi * order * FREQUENCY * time_s + 0.3 * order)
                        for order, amplitude in harmonics.items())
    return time_s, signal


def thd(harmonics, **options):
    return model_records.thd_db(model_records.harmonic_amplitudes(*tone(harmonics, **options), FREQUENCY))


class Distortion(unittest.TestCase):
    def test_one_percent_third(self):
        self.assertAlmostEqual(thd({1: 0.075, 3: 0.00075}), -40.0, delta=0.05)

    def test_ten_percent_second(self):
        self.assertAlmostEqual(thd({1: 0.075, 2: 0.0075}), -20.0, delta=0.05)

    def test_harmonics_add_in_power(self):
        self.assertAlmostEqual(thd({1: 0.1, 2: 0.003, 5: 0.004}), 20 * math.log10(0.05), delta=0.05)

    def test_uneven_steps(self):
        self.assertAlmostEqual(thd({1: 0.075, 3: 0.00075}, jitter=True), -40.0, delta=0.1)

    def test_fundamental_amplitude(self):
        amplitudes = model_records.harmonic_amplitudes(*tone({1: 0.075}), FREQUENCY)
        self.assertAlmostEqual(amplitudes[1], 0.075, delta=1e-5)
        self.assertLess(amplitudes[2], 1e-6)

    def test_tenth_harmonic_left_out(self):
        self.assertLess(thd({1: 0.075, 10: 0.0075}), -80)

    def test_no_fundamental(self):
        with self.assertRaises(MeasurementError):
            thd({2: 0.01})

    def test_short_waveform(self):
        time_s, signal = tone({1: 0.075})
        with self.assertRaises(MeasurementError):
            model_records.harmonic_amplitudes(time_s[:len(time_s) // 2], signal[:len(signal) // 2], FREQUENCY)

    def test_time_going_back(self):
        time_s, signal = tone({1: 0.075})
        time_s[100] = time_s[99]
        with self.assertRaises(MeasurementError):
            model_records.harmonic_amplitudes(time_s, signal, FREQUENCY)

    def test_not_finite(self):
        time_s, signal = tone({1: 0.075})
        signal[5] = numpy.nan
        with self.assertRaises(MeasurementError):
            model_records.harmonic_amplitudes(time_s, signal, FREQUENCY)


RECORD = {"corner": "slow", "process": "ss", "vdd": 0.45, "temp": 0.0}


class Files(unittest.TestCase):
    def test_cutoff_csv(self):
        text = records.cutoff_csv([dict(RECORD, cutoff_hz={"1": 4100.0, "0": 4200.0, "10": 3500.0})])
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("# Verilog-A model"))
        self.assertIn("slow ss 0.45 V 0 C", lines[0])
        rows = list(csv.DictReader(io.StringIO("\n".join(lines[1:]))))
        self.assertEqual([row["code"] for row in rows], ["0", "1", "10"])
        self.assertEqual(list(rows[0]), ["corner", "code", "fc_hz"])
        self.assertEqual(float(rows[2]["fc_hz"]), 3500.0)

    def test_thd_csv(self):
        record = dict(RECORD, code=5, thd=[{"amplitude_mvpp": 150, "frequency_hz": 1000, "thd_db": -46.79}])
        lines = records.thd_csv([record]).splitlines()
        self.assertIn("model", lines[0])
        self.assertIn("code 5", lines[0])
        self.assertEqual(lines[1], "corner,amplitude_mvpp,frequency_hz,thd_db")
        self.assertEqual(lines[2], "slow,150,1000,-46.79")

    def test_read_result(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        result = folder / "spec" / "records_cutoff" / "slow" / model_records.RESULT_FILE
        result.parent.mkdir(parents=True)
        result.write_text(json.dumps(RECORD))
        self.assertEqual(records.read_result(folder), RECORD)

    def test_missing_result(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        with self.assertRaises(ValueError):
            records.read_result(folder)

    def test_unknown_record(self):
        errors = io.StringIO()
        with unittest.mock.patch("sys.stderr", errors):
            self.assertEqual(model_records.main(["model_records.py", "noise"], {}), 2)

    def test_missing_environment(self):
        errors = io.StringIO()
        with unittest.mock.patch("sys.stderr", errors):
            self.assertEqual(model_records.main(["model_records.py", "cutoff"], {}), 1)


if __name__ == "__main__":
    unittest.main()
