"""python3 -m skysizer.datasheet runs skysizer.benches.datasheet."""

import sys

from .benches.datasheet import main

if __name__ == "__main__":
    sys.exit(main())
