#!/usr/bin/env python3
"""Drawing check of doc/plots.py on the stand-in run and records. It needs matplotlib, so make datasheet runs it, not make unit."""

import shutil
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/datasheet_config.toml"
NAMES = ["frequency_response", "noise_density", "thd_amplitude", "cutoff_codes"]
SIZES = {"thd_amplitude": (800, 320)}


def png_size(path):
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


class Drawing(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_stand_ins(self):
        status = plots.main([str(CASES / "datasheet_run"), "--config", CONFIG,
                             "--records", str(CASES / "datasheet_records"), "--output", str(self.folder)])
        self.assertEqual(status, 0)
        for name in NAMES:
            width, height = png_size(self.folder / f"{name}.png")
            self.assertEqual((width, height), SIZES.get(name, (500, 320)), name)
            self.assertLess((self.folder / f"{name}.png").stat().st_size, 100_000, name)

    def test_not_a_png(self):
        path = self.folder / "fake.png"
        path.write_bytes(b"stand-in")
        with self.assertRaises(ValueError):
            png_size(path)


if __name__ == "__main__":
    result = unittest.main(exit=False).result
    sys.exit(0 if result.wasSuccessful() and result.testsRun else 1)
