"""python3 -m skysizer.retention runs skysizer.benches.retention. The name stays because the design
note of the tile gives it."""

import sys

from .benches.retention import main

if __name__ == "__main__":
    sys.exit(main())
