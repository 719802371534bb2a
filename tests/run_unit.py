#!/usr/bin/env python3
"""Run the unit tests and fail when none ran, because a run that finds no test proves nothing."""

import sys
import unittest
from pathlib import Path

suite = unittest.defaultTestLoader.discover(str(Path(__file__).resolve().parent))
if suite.countTestCases() == 0:
    print("no unit test found", file=sys.stderr)
    sys.exit(1)
result = unittest.TextTestRunner(verbosity=1).run(suite)
sys.exit(0 if result.wasSuccessful() else 1)
