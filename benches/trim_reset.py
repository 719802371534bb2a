#!/usr/bin/env python3
"""Write the reset code of the trim register's RTL as a SPICE parameter for the benches."""

import sys

import trim


def main(arguments):
    try:
        code = trim.read_reset_code(*arguments[:1])
    except trim.MeasurementError as error:
        print(f"trim_reset: {error}", file=sys.stderr)
        return 1
    source = arguments[0] if arguments else "rtl/trim_reg.sv"
    print(f"* reset code of the trim register, written by benches/trim_reset.py from {source}")
    print(f".param reset_code={code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
