"""python3 -m skysizer.snm runs skysizer.sizing.snm. The name stays because the sign-off configuration
gives it."""

import sys

from .sizing.snm import main

if __name__ == "__main__":
    sys.exit(main())
