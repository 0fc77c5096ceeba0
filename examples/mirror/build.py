"""Build the example's cells"""

import pathlib
import sys

from geode.build import main

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from cells import cells  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(cells, __doc__))
