"""python3 -m skysizer.benchdecks runs skysizer.benches.benchdecks. The name stays because every
generated deck, the Makefile and the sign-off configuration give it."""

import sys

from .benches.benchdecks import main

if __name__ == "__main__":
    sys.exit(main())
