"""python3 -m skysizer.variants runs skysizer.benches.variants. The name stays because the Makefile
and the variants' sizes files give it."""

import sys

from .benches.variants import main

if __name__ == "__main__":
    sys.exit(main())
