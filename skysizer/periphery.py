"""python3 -m skysizer.periphery runs skysizer.cells.library. The name stays because
data/periphery.toml, the periphery report and the Makefile give it."""

import sys

from .cells.library import main

if __name__ == "__main__":
    sys.exit(main())
