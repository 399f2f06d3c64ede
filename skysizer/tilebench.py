"""python3 -m skysizer.tilebench runs skysizer.benches.tilebench. The name stays because the sign-off
configuration gives it."""

import sys

from .benches.tilebench import main

if __name__ == "__main__":
    sys.exit(main())
