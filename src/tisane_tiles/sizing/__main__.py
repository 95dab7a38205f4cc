# Sizing run from the command line

import argparse
import sys

from .kitdata import StudyError
from .mismatch import MismatchError
from .study import run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisane_tiles.sizing")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--build", default="build")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--resweep", action="store_true", help="sweep the unit fingers again")
    parser.add_argument("--point", help="check L,WU,W2,I1_MA,I2_LOW_MA,I2_HIGH_MA,VCM,DROP instead of searching")
    args = parser.parse_args(argv)
    try:
        run(args.kit, args.build, args.samples, args.resweep, point=args.point)
    except (StudyError, MismatchError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
