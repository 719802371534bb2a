import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_include(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim_reset.py"), *map(str, arguments)],
                          capture_output=True, text=True)


class ResetInclude(unittest.TestCase):
    def test_stand_in(self):
        result = write_include(CASES / "trim_reg_reset_12.sv")
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.splitlines()[-1], ".param reset_code=12")
        self.assertTrue(result.stdout.startswith("*"))

    def test_project_rtl(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import trim
        result = write_include()
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.splitlines()[-1], f".param reset_code={trim.read_reset_code()}")

    def test_missing_rtl(self):
        result = write_include(CASES / "missing.sv")
        self.assertEqual((result.returncode, result.stdout), (1, ""))

    def test_rtl_without_code(self):
        result = write_include(CASES / "logic_fatal.sv")
        self.assertEqual((result.returncode, result.stdout), (1, ""))


if __name__ == "__main__":
    unittest.main()
