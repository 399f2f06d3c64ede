"""python3 -m skysizer.screen runs skysizer.benches.screen."""

import sys

from .benches.screen import main

if __name__ == "__main__":
    sys.exit(main())
