"""python3 -m skysizer.costprobe runs skysizer.benches.costprobe. The name stays because
benches/tile_cost.sp, the cost report and the Makefile give it."""

import sys

from .benches.costprobe import main

if __name__ == "__main__":
    sys.exit(main())
