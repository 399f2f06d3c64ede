"""python3 -m skysizer.address runs skysizer.benches.address."""

import sys

from .benches.address import main

if __name__ == "__main__":
    sys.exit(main())
