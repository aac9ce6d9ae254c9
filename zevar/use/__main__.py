# ---------------------------------------------------------------------------
#  use/__main__.py         python -m zevar.use
# ---------------------------------------------------------------------------

import argparse
import sys

from zevar.kit import KitError
from zevar.use import BUILD, DESIGN, LIBERTY, PENDING, TOP, UseError, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zevar.use",
                                     description="map and time the register design")
    parser.add_argument("--liberty", default=str(LIBERTY), help="folder of Zevar's Liberty")
    parser.add_argument("--design",  default=str(DESIGN))
    parser.add_argument("--top",     default=TOP)
    parser.add_argument("--out",     default=str(BUILD))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        return run(args.liberty, args.design, args.top, args.out, pending=args.pending)
    except (UseError, KitError) as error:
        print(f"use: {error}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
