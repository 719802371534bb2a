#!/usr/bin/env python3
"""Write the reset code of rtl/trim_reg.sv as a SPICE parameter for the benches."""

import sys

import trim

try:
    code = trim.read_reset_code()
except trim.MeasurementError as error:
    print(f"trim_reset: {error}", file=sys.stderr)
    sys.exit(1)
print("* reset code of the trim register, written by benches/trim_reset.py from rtl/trim_reg.sv")
print(f".param reset_code={code}")
