"""python3 -m skysizer.tables runs skysizer.sizing.tables. The name stays because the device tables in
data/tables and the Makefile give it."""

import sys

from .sizing.tables import main

if __name__ == "__main__":
    sys.exit(main())
