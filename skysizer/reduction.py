"""python3 -m skysizer.reduction runs skysizer.benches.reduction. The name stays because
benches/tile_reduction.sp, the reduction report and the Makefile give it."""

import sys

from .benches.reduction import main

if __name__ == "__main__":
    sys.exit(main())
