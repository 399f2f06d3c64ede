"""python3 -m skysizer.verilog_check runs skysizer.benches.verilog_bench, as the Makefile gives it."""

import sys

from .benches.verilog_bench import main

if __name__ == "__main__":
    sys.exit(main())
