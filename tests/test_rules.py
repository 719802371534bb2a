import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOP_METAL2 = (134, 0)


def rules(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("case")

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def check(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.gds"
            self.layout.write(str(path))
            return rules(path)


def violations(output):
    return [line for line in output.splitlines() if " at (" in line]


def place(line):
    found = re.search(r"at \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\) um", line)
    return tuple(float(value) for value in found.groups())


def measured(line, name):
    return float(re.search(rf"{name} ([-\d.]+) um", line).group(1))


def n_plus_and_tie(gap, width=1.0, order=(0, 1), far_tie=None):
    drawing = Drawing()
    shapes = [lambda: drawing.box(ACTIV, 0, 0, width, 1),
              lambda: (drawing.box(ACTIV, -gap - 1, -5, -gap, 6), drawing.box(PSD, -gap - 1.1, -5.1, -gap + 0.1, 6.1))]
    if far_tie is not None:
        shapes.append(lambda: (drawing.box(ACTIV, width + far_tie, -5, width + far_tie + 1, 6),
                               drawing.box(PSD, width + far_tie - 0.1, -5.1, width + far_tie + 1.1, 6.1)))
    for index in order:
        shapes[index]()
    for index in range(2, len(shapes)):
        shapes[index]()
    return drawing


class SubstrateTie(unittest.TestCase):
    def test_tie_within_reach(self):
        code, output, _ = n_plus_and_tie(18.5).check()
        self.assertEqual(code, 0, output)
        self.assertEqual(violations(output), [])

    def test_tie_beyond_reach(self):
        code, output, _ = n_plus_and_tie(20.5).check()
        self.assertEqual(code, 1)
        [line] = violations(output)
        self.assertIn("LU.b", line)
        self.assertEqual(place(line), (0.0, 0.0, 1.0, 1.0))
        self.assertAlmostEqual(float(re.search(r"([\d.]+) um from the nearest", line).group(1)), 21.5, delta=0.002)

    def test_every_part_of_an_area(self):
        code, output, _ = n_plus_and_tie(19.5, width=2.0).check()
        self.assertEqual(code, 1)
        [line] = violations(output)
        left, bottom, right, top = place(line)
        self.assertAlmostEqual(left, 0.5, delta=0.002)
        self.assertEqual((bottom, right, top), (0.0, 2.0, 1.0))
        self.assertAlmostEqual(float(re.search(r"([\d.]+) um from the nearest", line).group(1)), 21.5, delta=0.002)

    def test_nearest_tie_in_both_orders(self):
        for order in ((0, 1), (1, 0)):
            code, output, _ = n_plus_and_tie(20.5, far_tie=30.0, order=order).check()
            self.assertEqual(code, 1)
            [line] = violations(output)
            self.assertAlmostEqual(float(re.search(r"([\d.]+) um from the nearest", line).group(1)), 21.5, delta=0.002)
            code, output, _ = n_plus_and_tie(30.0, far_tie=18.5, order=order).check()
            self.assertEqual(code, 0, output)

    def test_tie_in_a_well_does_not_count(self):
        drawing = n_plus_and_tie(5.0)
        drawing.box(NWELL, -7, -6, -4, 7)
        code, output, _ = drawing.check()
        self.assertEqual(code, 1)
        self.assertIn("no substrate tie", violations(output)[0])

    def test_n_tap_in_a_well_is_no_n_plus_area(self):
        drawing = Drawing()
        drawing.box(ACTIV, 0, 0, 1, 1)
        drawing.box(NWELL, -0.5, -0.5, 1.5, 1.5)
        code, output, _ = drawing.check()
        self.assertEqual(code, 0, output)


def wide_and_neighbour(layer, width, space, run, neighbour_first=False, neighbour_left=False):
    drawing = Drawing()
    length = run + 4.0
    if neighbour_left:
        neighbour = (-space - 0.2, 2.0, -space, 2.0 + run)
    else:
        neighbour = (width + space, 2.0, width + space + 0.2, 2.0 + run)
    shapes = [lambda: drawing.box(layer, 0, 0, width, length), lambda: drawing.box(layer, *neighbour)]
    for draw in (reversed(shapes) if neighbour_first else shapes):
        draw()
    return drawing


class WideLineSpace(unittest.TestCase):
    def assert_passes(self, drawing):
        code, output, _ = drawing.check()
        self.assertEqual(code, 0, output)
        self.assertEqual(violations(output), [])

    def assert_fails(self, drawing, rule, space, run):
        code, output, _ = drawing.check()
        self.assertEqual(code, 1, output)
        [line] = violations(output)
        self.assertIn(f" {rule} ", line)
        self.assertAlmostEqual(measured(line, "space"), space, delta=0.0015)
        self.assertAlmostEqual(measured(line, "a"), run, delta=0.0015)
        return line

    def test_metal1_space(self):
        line = self.assert_fails(wide_and_neighbour(METAL[1], 0.5, 0.21, 1.2), "M1.e", 0.21, 1.2)
        self.assertEqual(place(line), (0.5, 2.0, 0.71, 3.2))
        self.assert_passes(wide_and_neighbour(METAL[1], 0.5, 0.23, 1.2))

    def test_metal1_run(self):
        self.assert_passes(wide_and_neighbour(METAL[1], 0.5, 0.21, 0.9))
        self.assert_fails(wide_and_neighbour(METAL[1], 0.5, 0.21, 1.1), "M1.e", 0.21, 1.1)

    def test_metal1_width(self):
        self.assert_passes(wide_and_neighbour(METAL[1], 0.29, 0.21, 1.2))
        self.assert_fails(wide_and_neighbour(METAL[1], 0.31, 0.21, 1.2), "M1.e", 0.21, 1.2)

    def test_metals_2_to_5(self):
        for number in (2, 3, 4, 5):
            with self.subTest(metal=number):
                self.assert_fails(wide_and_neighbour(METAL[number], 0.5, 0.23, 1.2), f"M{number}.e", 0.23, 1.2)
                self.assert_passes(wide_and_neighbour(METAL[number], 0.5, 0.25, 1.2))
                self.assert_passes(wide_and_neighbour(METAL[number], 0.5, 0.23, 0.9))
                self.assert_passes(wide_and_neighbour(METAL[number], 0.38, 0.23, 1.2))

    def test_very_wide_lines(self):
        for number in (1, 3, 5):
            with self.subTest(metal=number):
                line = self.assert_fails(wide_and_neighbour(METAL[number], 12.0, 0.55, 11.0), f"M{number}.f", 0.55, 11.0)
                self.assertEqual(place(line), (12.0, 2.0, 12.55, 13.0))
                self.assert_passes(wide_and_neighbour(METAL[number], 12.0, 0.65, 11.0))
                self.assert_passes(wide_and_neighbour(METAL[number], 12.0, 0.55, 9.0))
                self.assert_passes(wide_and_neighbour(METAL[number], 9.9, 0.55, 11.0))

    def test_top_metal2(self):
        self.assert_fails(wide_and_neighbour(TOP_METAL2, 6.0, 4.9, 51.0), "TM2.bR", 4.9, 51.0)
        self.assert_passes(wide_and_neighbour(TOP_METAL2, 6.0, 5.1, 51.0))
        self.assert_passes(wide_and_neighbour(TOP_METAL2, 6.0, 4.9, 49.0))
        self.assert_passes(wide_and_neighbour(TOP_METAL2, 4.9, 4.9, 51.0))

    def test_both_sides_and_orders(self):
        for neighbour_first in (False, True):
            for neighbour_left in (False, True):
                with self.subTest(first=neighbour_first, left=neighbour_left):
                    line = self.assert_fails(wide_and_neighbour(METAL[2], 0.5, 0.23, 1.2, neighbour_first, neighbour_left),
                                             "M2.e", 0.23, 1.2)
                    expected = (-0.23, 2.0, 0.0, 3.2) if neighbour_left else (0.5, 2.0, 0.73, 3.2)
                    self.assertEqual(place(line), expected)

    def test_notch_in_one_polygon(self):
        drawing = Drawing()
        drawing.box(METAL[2], 0, 0, 0.5, 5)
        drawing.box(METAL[2], 0.5, 0, 1.23, 0.5)
        drawing.box(METAL[2], 0.73, 0.5, 1.23, 2.0)
        code, output, _ = drawing.check()
        self.assertEqual(code, 1, output)
        self.assertAlmostEqual(measured(violations(output)[0], "space"), 0.23, delta=0.0015)


class BrokenInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code, output, error = rules(Path(folder) / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", error)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
            code, output, error = rules(path)
        self.assertNotEqual(code, 0)
        self.assertNotIn("0 violations", output)

    def test_empty_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "empty.gds"
            db.Layout().write(str(path))
            code, output, error = rules(path)
        self.assertNotEqual(code, 0)

    def test_no_file_given(self):
        code, output, error = rules()
        self.assertNotEqual(code, 0)

    def test_one_bad_file_among_good(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.gds"
            n_plus_and_tie(18.5).layout.write(str(good))
            code, output, error = rules(good, Path(folder) / "absent.gds")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
