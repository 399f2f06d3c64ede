"""python3 -m skysizer.march_full runs skysizer.benches.march_full, as the Makefile gives it."""

import sys

from .benches.march_full import main

if __name__ == "__main__":
    sys.exit(main())
