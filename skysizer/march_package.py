"""python3 -m skysizer.march_package runs skysizer.benches.march_package, as the Makefile gives it."""

import sys

from .benches.march_package import main

if __name__ == "__main__":
    sys.exit(main())
