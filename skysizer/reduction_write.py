"""python3 -m skysizer.reduction_write runs skysizer.benches.reduction_write, as the Makefile gives it."""

import sys

from .benches.reduction_write import main

if __name__ == "__main__":
    sys.exit(main())
