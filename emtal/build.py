# ==============================================================================
# build.py : writes .mag files, then GDS and LEF through Magic
# ==============================================================================

import argparse
import sys
from pathlib import Path

from . import magic
from .cells import GENERATORS
from .mag import write_mag


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        sys.exit(f"unknown cells: {' '.join(unknown)}")

    build = Path(args.build)
    for name in names:
        write_mag(GENERATORS[name].build(), build / "mag")
    magic.run(names, build / "mag", build / "gds", build / "lef", build / "magic")
    print(f"built {len(names)} cells in {build}")


if __name__ == "__main__":
    main()
