"""python3 -m skysizer.faults runs skysizer.benches.faults."""

import sys

from .benches.faults import main

if __name__ == "__main__":
    sys.exit(main())
