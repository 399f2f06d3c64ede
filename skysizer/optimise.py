"""python3 -m skysizer.optimise runs skysizer.cells.optimise. The name stays because data/sizes.toml
and the Makefile give it."""

import sys

from .cells.optimise import main

if __name__ == "__main__":
    sys.exit(main())
