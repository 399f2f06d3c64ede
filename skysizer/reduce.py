"""python3 -m skysizer.reduce runs skysizer.benches.reduce. The name stays because the reduced tile
netlist and the Makefile give it."""

import sys

from .benches.reduce import main

if __name__ == "__main__":
    sys.exit(main())
