"""python3 -m skysizer.iddt runs skysizer.benches.iddt."""

import sys

from .benches.iddt import main

if __name__ == "__main__":
    sys.exit(main())
