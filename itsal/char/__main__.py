"""Characteriser command line"""

import argparse
import sys
import time

from itsal.char.run import characterise
from itsal.char.setup import CharError, ROOT, corners, load_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char" / "runs"))
    args = parser.parse_args(argv)
    start = time.time()
    try:
        chosen = corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in chosen}
            if unknown:
                raise CharError(f"unknown corner {', '.join(sorted(unknown))}")
            chosen = [corner for corner in chosen if corner.name in args.corner]
        cells = [load_cell(name) for name in args.cells]
        characterise(cells, chosen, args.out, args.work)
    except CharError as error:
        print(f"itsal.char: error: {error}", file=sys.stderr)
        return 1
    print(f"characterisation took {time.time() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
