import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_array.sp"
CASES = Path(__file__).resolve().parent / "cases"


def run_bench(netlist):
    title, body = DECK.read_text().split("\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "bank.sp"
        body = body.replace("$ROOT", str(ROOT))
        deck.write_text(f"{title}\n.param vdd=0.5 vddd=1.2\n.include {netlist}\n{body}")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    return done.returncode, dict((name, float(value)) for name, value in
                                 re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", done.stdout, re.M))


class BankOfKnownCapacitors(unittest.TestCase):
    def test_five_and_ten_picofarad(self):
        code, figures = run_bench(CASES / "bank_known.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["cap_a_pf"], 5.0, delta=0.005)
        self.assertAlmostEqual(figures["cap_b_pf"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["ratio"], 2.0, delta=0.002)

    def test_plates_not_swapped(self):
        code, figures = run_bench(CASES / "bank_swapped.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["cap_a_pf"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["cap_b_pf"], 3.0, delta=0.003)
        self.assertAlmostEqual(figures["ratio"], 0.3, delta=0.0005)


class BrokenBank(unittest.TestCase):
    def test_missing_cell_gives_no_figure(self):
        code, figures = run_bench(CASES / "absent.spice")
        self.assertNotIn("ratio", figures)
        self.assertNotIn("cap_a_pf", figures)


if __name__ == "__main__":
    unittest.main()
