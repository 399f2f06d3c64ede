"""python3 -m skysizer.march_sensor runs skysizer.benches.march_sensor."""

import sys

from .benches.march_sensor import main

if __name__ == "__main__":
    sys.exit(main())
