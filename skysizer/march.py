"""python3 -m skysizer.march runs skysizer.benches.march, as benches/march.sp and the Makefile give it."""

import sys

from .benches.march import main

if __name__ == "__main__":
    sys.exit(main())
