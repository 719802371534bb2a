import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import characteristics
import plots

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/datasheet_config.toml"
RUN = CASES / "datasheet_run"
RECORDS = CASES / "datasheet_records"


def butterworth_db(frequency, cutoff):
    return -10 * math.log10(1 + (frequency / cutoff) ** 4)


def fake_drawers(calls):
    def drawer(kind):
        def draw(data, corners, path):
            calls[kind] = data
            Path(path).write_bytes(b"stand-in")
        return draw
    return {kind: drawer(kind) for kind in plots.DRAWERS}


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


class RunOutput(Scratch):
    def test_response(self):
        frequencies, gains = plots.read_response(RUN, "typical")
        self.assertEqual(len(frequencies), 14)
        index = frequencies.index(4000.0)
        self.assertAlmostEqual(gains[index], -3.0103, places=4)
        self.assertAlmostEqual(gains[-1], -55.9176, places=4)
        slow = dict(zip(*plots.read_response(RUN, "slow")))
        self.assertAlmostEqual(slow[4000.0], butterworth_db(4000, 3900), places=6)

    def test_untrimmed_response(self):
        slow = dict(zip(*plots.read_untrimmed(RUN, "slow")))
        fast = dict(zip(*plots.read_untrimmed(RUN, "fast")))
        self.assertEqual(len(slow), 14)
        self.assertAlmostEqual(slow[4000.0], butterworth_db(4000, 3200), places=6)
        self.assertAlmostEqual(fast[4000.0], butterworth_db(4000, 5200), places=6)

    def test_missing_untrimmed_response(self):
        with self.assertRaises(plots.InputError) as caught:
            plots.read_untrimmed(RUN, "cold")
        self.assertIn("trim/cold_temp_27_vdd_0.5/untrimmed_response.dat", str(caught.exception))

    def test_codes_of_each_bench(self):
        self.assertEqual([plots.read_code(RUN, "ac", name) for name in ("typical", "slow", "fast")], [14, 5, 29])
        self.assertEqual([plots.read_code(RUN, "noise", name) for name in ("typical", "slow", "fast")], [13, 6, 28])
        self.assertEqual(plots.read_reset_code(RUN, ["typical", "slow", "fast"]), 14)

    def test_thd_of_transistors(self):
        self.assertEqual(plots.read_thd(RUN, "fast"),
                         {"code": 27, "points": [(1000.0, -41.3), (2000.0, -33.2), (4000.0, -25.2)]})
        self.assertEqual(plots.read_thd(RUN, "slow"),
                         {"code": 7, "points": [(1000.0, -46.3), (2000.0, -41.0), (4000.0, -35.7)]})

    def test_noise_in_microvolts(self):
        frequencies, densities = plots.read_noise(RUN, "slow")
        self.assertEqual(frequencies, [10.0, 100.0, 1000.0, 4000.0])
        self.assertAlmostEqual(densities[1], 5.0, places=9)
        self.assertAlmostEqual(densities[0], 13.6491106, places=6)

    def test_missing_file(self):
        with self.assertRaises(plots.InputError) as caught:
            plots.read_response(RUN, "cold")
        self.assertIn("ac_response.dat", str(caught.exception))

    def test_garbled_line(self):
        path = self.write("bad.dat", " 1.0e+02 -1.0e-03\n 2.0e+02 -1.0e-0x\n")
        with self.assertRaises(plots.InputError):
            plots.read_columns(path, 2)

    def test_wrong_column_count(self):
        path = self.write("short.dat", " 1.0e+02 -1.0e-03\n 2.0e+02\n")
        with self.assertRaises(plots.InputError):
            plots.read_columns(path, 2)

    def test_empty(self):
        with self.assertRaises(plots.InputError):
            plots.read_columns(self.write("empty.dat", "\n"), 2)

    def test_frequencies_must_rise(self):
        path = self.write("falling.dat", " 2.0e+02 -1.0\n 1.0e+02 -0.5\n")
        with self.assertRaises(plots.InputError):
            plots.read_columns(path, 2)

    def test_noise_scales_differ(self):
        folder = self.folder / "spec" / "noise" / "typical"
        folder.mkdir(parents=True)
        (folder / "noise_density.dat").write_text(" 10 1e-6 10 1e-6\n 100 1e-6 101 1e-6\n")
        with self.assertRaises(plots.InputError):
            plots.read_noise(self.folder, "typical")

    def copy_run(self):
        shutil.copytree(RUN, self.folder / "run")
        return self.folder / "run"

    def garbled_log(self, bench, corner, old, new):
        """A copy of the run with old replaced by new in one bench's command log, and that log's path."""
        run = self.copy_run()
        path = run / "spec" / bench / corner / "command.log"
        path.write_text(path.read_text().replace(old, new))
        return run, path

    def test_thd_missing_corner(self):
        with self.assertRaises(plots.InputError) as caught:
            plots.read_thd(RUN, "cold")
        self.assertIn("thd/cold/command.log", str(caught.exception))

    def test_thd_missing_figure(self):
        run, path = self.garbled_log("thd", "slow", "thd_4k_db", "thd_5k_db")
        with self.assertRaises(plots.InputError) as caught:
            plots.read_thd(run, "slow")
        self.assertIn(f"{path} has no 'thd_4k_db =' line", str(caught.exception))

    def test_thd_garbled_figure(self):
        run, path = self.garbled_log("thd", "typical", "thd_2k_db = -4.4", "thd_2k_db = -4,4")
        with self.assertRaises(plots.InputError) as caught:
            plots.read_thd(run, "typical")
        self.assertIn(f"{path}: thd_2k_db '-4,4", str(caught.exception))

    def test_log_with_no_code(self):
        run, path = self.garbled_log("ac", "fast", "code = 29\n", "")
        with self.assertRaises(plots.InputError) as caught:
            plots.read_code(run, "ac", "fast")
        self.assertIn(f"{path} has no 'code =' line", str(caught.exception))

    def test_reset_codes_differ(self):
        for corner in ("typical", "fast"):
            with self.subTest(corner=corner):
                run, _ = self.garbled_log("trim", f"{corner}_temp_27_vdd_0.5", "reset_code = 14", "reset_code = 12")
                with self.assertRaises(plots.InputError) as caught:
                    plots.read_reset_code(run, ["typical", "slow", "fast"])
                self.assertIn("different reset codes", str(caught.exception))
                self.assertIn(f"{corner} 12", str(caught.exception))
                shutil.rmtree(run)

    def test_bench_folder(self):
        self.assertEqual(plots.bench_folder([self.folder, RUN], "ac"), RUN)
        with self.assertRaises(plots.InputError):
            plots.bench_folder([self.folder], "ac")
        with self.assertRaises(plots.InputError):
            plots.bench_folder([RUN, RUN], "ac")


class Records(Scratch):
    corners = {"typical": {}, "slow": {}, "fast": {}}

    def test_thd_series_sorted_by_amplitude(self):
        comment, entries = plots.read_record(RECORDS / "thd_model.csv", plots.THD_COLUMNS, self.corners)
        self.assertEqual(comment, "stand-in for the model's THD record")
        series = plots.thd_series(entries)
        self.assertEqual(series[("typical", 1000.0)], [(50.0, -70.0), (100.0, -60.0), (150.0, -54.0)])
        self.assertEqual(series[("slow", 1000.0)], [(50.0, -60.0), (100.0, -52.0), (150.0, -47.0)])
        self.assertEqual(series[("typical", 3000.0)], [(150.0, -50.0)])
        self.assertEqual(len(series), 4)

    def test_thd_split(self):
        series = {("typical", 1000.0): [(50.0, -70.0), (150.0, -54.0)], ("typical", 3000.0): [(150.0, -50.0)],
                  ("typical", 100.0): [(150.0, -58.0)], ("fast", 1000.0): [(50.0, -55.0), (150.0, -41.5)]}
        against_amplitude, against_frequency = plots.thd_split(series)
        self.assertEqual(sorted(against_amplitude), [("fast", 1000.0), ("typical", 1000.0)])
        self.assertEqual(against_frequency["typical"], [(100.0, -58.0), (1000.0, -54.0), (3000.0, -50.0)])
        self.assertEqual(against_frequency["fast"], [(1000.0, -41.5)])
        self.assertEqual(plots.thd_split(series, full_scale=50.0)[1]["typical"], [(1000.0, -70.0)])

    def test_cutoff_series_sorted_by_code(self):
        _, entries = plots.read_record(RECORDS / "cutoff_codes_model.csv", plots.CUTOFF_COLUMNS, self.corners)
        series = plots.cutoff_series(entries)
        self.assertEqual(series["typical"], [(0, 5866.7), (14, 4000.0), (31, 2885.2)])
        self.assertEqual(series["slow"], [(5, 4050.0), (31, 2300.0)])

    def test_missing_record_named(self):
        with self.assertRaises(plots.InputError) as caught:
            plots.read_record(self.folder / "thd_model.csv", plots.THD_COLUMNS, self.corners)
        self.assertIn("thd_model.csv is missing", str(caught.exception))

    def test_no_comment_line(self):
        path = self.write("thd.csv", "corner,amplitude_mvpp,frequency_hz,thd_db\ntypical,150,1000,-50\n")
        with self.assertRaises(plots.InputError):
            plots.read_record(path, plots.THD_COLUMNS, self.corners)

    def test_swapped_columns(self):
        path = self.write("thd.csv", "# x\ncorner,frequency_hz,amplitude_mvpp,thd_db\ntypical,1000,150,-50\n")
        with self.assertRaises(plots.InputError):
            plots.read_record(path, plots.THD_COLUMNS, self.corners)

    def test_garbled_number(self):
        path = self.write("thd.csv", "# x\ncorner,amplitude_mvpp,frequency_hz,thd_db\ntypical,150,1000,-5o\n")
        with self.assertRaises(plots.InputError):
            plots.read_record(path, plots.THD_COLUMNS, self.corners)

    def test_short_line(self):
        path = self.write("thd.csv", "# x\ncorner,amplitude_mvpp,frequency_hz,thd_db\ntypical,150,1000\n")
        with self.assertRaises(plots.InputError):
            plots.read_record(path, plots.THD_COLUMNS, self.corners)

    def test_unknown_corner(self):
        path = self.write("cut.csv", "# x\ncorner,code,fc_hz\ncold,3,4000\n")
        with self.assertRaises(plots.InputError):
            plots.read_record(path, plots.CUTOFF_COLUMNS, self.corners)

    def test_no_lines(self):
        path = self.write("cut.csv", "# x\ncorner,code,fc_hz\n")
        with self.assertRaises(plots.InputError):
            plots.read_record(path, plots.CUTOFF_COLUMNS, self.corners)

    def test_bad_codes(self):
        for code in ("3.5", "32", "-1"):
            entries = [{"corner": "typical", "code": float(code), "fc_hz": 4000.0}]
            with self.assertRaises(plots.InputError, msg=code):
                plots.cutoff_series(entries)
        twice = [{"corner": "slow", "code": 3.0, "fc_hz": 4000.0}, {"corner": "slow", "code": 3.0, "fc_hz": 4100.0}]
        with self.assertRaises(plots.InputError):
            plots.cutoff_series(twice)

    def test_repeated_amplitude(self):
        twice = [{"corner": "fast", "amplitude_mvpp": 150.0, "frequency_hz": 1000.0, "thd_db": -41.0}] * 2
        with self.assertRaises(plots.InputError):
            plots.thd_series(twice)


class Figures(Scratch):
    def setUp(self):
        super().setUp()
        self.corners, _ = characteristics.read_config(CONFIG)

    def test_every_figure(self):
        calls = {}
        lines, problems = plots.figures([RUN], RECORDS, self.folder, self.corners, fake_drawers(calls))
        self.assertEqual(problems, [])
        self.assertEqual(sorted(calls), ["cutoff", "noise", "response", "thd"])
        self.assertEqual(list(calls["response"]), ["typical", "slow", "fast"])
        slow = calls["response"]["slow"]
        self.assertEqual((slow["code"], slow["reset_code"]), (5, 14))
        self.assertAlmostEqual(dict(zip(*slow["trimmed"]))[4000.0], butterworth_db(4000, 3900), places=6)
        self.assertAlmostEqual(dict(zip(*slow["untrimmed"]))[4000.0], butterworth_db(4000, 3200), places=6)
        self.assertEqual([calls["noise"][name]["code"] for name in ("typical", "slow", "fast")], [13, 6, 28])
        self.assertEqual(calls["thd"]["transistors"]["typical"],
                         {"code": 12, "points": [(1000.0, -53.9), (2000.0, -44.0), (4000.0, -30.4)]})
        self.assertEqual(calls["thd"]["model"][("slow", 1000.0)], [(50.0, -60.0), (100.0, -52.0), (150.0, -47.0)])
        for name in ("frequency_response", "noise_density", "thd_amplitude", "cutoff_codes"):
            self.assertTrue((self.folder / f"{name}.png").is_file(), name)
            self.assertIn(f".. figure:: {name}.png", lines)
        text = "\n".join(lines)
        self.assertIn("with ccii extracted and bias from schematics", text)
        response, noise, thd = (next(line for line in lines if line.startswith(f"   {words}"))
                                for words in ("Output response", "Input-referred noise", "THD against"))
        self.assertIn("code picked for each corner (typical 14, slow 5, fast 29)", response)
        self.assertIn("dashed ones at the reset code 14 at 27 C and 0.5 V", response)
        self.assertIn("Source: ac and trim benches of run datasheet_run", response)
        self.assertIn("code picked for each corner (typical 13, slow 6, fast 28)", noise)
        self.assertIn("Source: noise bench (.noise) of run datasheet_run", noise)
        self.assertNotIn("reset code", noise)
        self.assertIn("code picked for each corner (typical 12, slow 7, fast 27)", thd)
        self.assertIn("record thd_model.csv (stand-in for the model's THD record), and thd bench of run "
                      "datasheet_run", thd)

    def test_benches_in_two_runs(self):
        first, second = self.folder / "first", self.folder / "second"
        shutil.copytree(RUN, first)
        shutil.copytree(RUN, second)
        shutil.rmtree(first / "spec" / "trim")
        for bench in ("ac", "noise", "thd"):
            shutil.rmtree(second / "spec" / bench)
        calls = {}
        lines, problems = plots.figures([first, second], RECORDS, self.folder, self.corners, fake_drawers(calls))
        self.assertEqual(problems, [])
        response = next(line for line in lines if line.startswith("   Output response"))
        self.assertIn("Source: ac bench of run first (", response)
        self.assertIn("and trim bench of run second (", response)

    def draw(self, run, records):
        """Run the plots script with stand-in drawers; its status, error text, drawers called and output folder."""
        output = self.folder / "doc"
        output.mkdir()
        calls = {}
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            status = plots.main([str(run), "--config", CONFIG, "--records", str(records),
                                 "--output", str(output)], fake_drawers(calls))
        return status, errors.getvalue(), calls, output

    def test_missing_thd_corner_fails_plainly(self):
        run = self.folder / "run"
        shutil.copytree(RUN, run)
        (run / "spec" / "thd" / "fast" / "command.log").unlink()
        status, errors, calls, output = self.draw(run, RECORDS)
        self.assertEqual(status, 1)
        self.assertIn("thd/fast/command.log", errors)
        self.assertNotIn("thd", calls)
        self.assertEqual(sorted(calls), ["cutoff", "noise", "response"])
        self.assertIn("THD against input amplitude at 1 kHz and against frequency at 150 mVpp is not drawn",
                      (output / "figures.rst").read_text())

    def test_missing_record_fails_plainly(self):
        records = self.folder / "records"
        records.mkdir()
        shutil.copy(RECORDS / "cutoff_codes_model.csv", records)
        status, errors, calls, output = self.draw(RUN, records)
        self.assertEqual(status, 1)
        self.assertIn("thd_model.csv is missing", errors)
        self.assertNotIn("thd", calls)
        self.assertFalse((output / "thd_amplitude.png").exists())
        self.assertTrue((output / "cutoff_codes.png").is_file())
        text = (output / "figures.rst").read_text()
        self.assertIn("THD against input amplitude at 1 kHz and against frequency at 150 mVpp is not drawn", text)
        self.assertIn("generated by doc/plots.py", text.splitlines()[0])

    def test_all_present_passes(self):
        status, _, _, output = self.draw(RUN, RECORDS)
        self.assertEqual(status, 0)

    def test_missing_run_fails(self):
        calls = {}
        lines, problems = plots.figures([self.folder], RECORDS, self.folder, self.corners, fake_drawers(calls))
        self.assertEqual(len(problems), 3)
        self.assertEqual(sorted(calls), ["cutoff"])


if __name__ == "__main__":
    unittest.main()
