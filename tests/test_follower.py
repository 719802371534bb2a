import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_follower(params, stand_ins=CASES / "follower_stand_ins.spice"):
    title, body = (ROOT / "benches" / "follower.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT/build/bias.spice", str(stand_ins))
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "follower.sp"
        deck.write_text(f"{title}\n.param vdd=0.5 {params}\n{body}")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class FollowerGain(unittest.TestCase):
    def test_known_gain(self):
        figures = run_follower("follow=0.9")
        self.assertAlmostEqual(figures["gain"], 0.9, delta=1e-3)
        self.assertAlmostEqual(figures["z_gain"], 1.0, delta=1e-3)

    def test_gain_above_one(self):
        self.assertAlmostEqual(run_follower("follow=1.05")["gain"], 1.05, delta=1e-3)

    def test_offset_sign(self):
        figures = run_follower("follow=0.9")
        self.assertAlmostEqual(figures["vcm_mv"], 250, delta=0.5)
        self.assertAlmostEqual(figures["offset_mv"], -25, delta=0.5)


class BrokenFollower(unittest.TestCase):
    def test_missing_conveyor(self):
        self.assertNotIn("gain", run_follower("follow=0.9", CASES / "ideal_lowpass.spice"))

    def test_missing_stand_ins(self):
        self.assertNotIn("gain", run_follower("follow=0.9", CASES / "missing.spice"))


if __name__ == "__main__":
    unittest.main()
