"""python3 -m skysizer.mc runs skysizer.benches.mc. The name stays because the Makefile gives it."""

import sys

from .benches.mc import main

if __name__ == "__main__":
    sys.exit(main())
