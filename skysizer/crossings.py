"""python3 -m skysizer.crossings runs skysizer.benches.crossings_run, as the Makefile gives it."""

import sys

from .benches.crossings_run import main

if __name__ == "__main__":
    sys.exit(main())
