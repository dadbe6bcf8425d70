"""python3 -m lptv FOLDER"""

import argparse
import sys

from lptv import LptvInputError, estimate, read_folder, report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lptv",
        description="LPTV noise estimate from the 64 frozen LO phases in FOLDER")
    parser.add_argument("folder", help="folder with phase_00.csv to phase_63.csv and rf.csv")
    arguments = parser.parse_args(argv)

    try:
        phases, rf = read_folder(arguments.folder)
        result = estimate(phases, rf)
    except LptvInputError as error:
        print(f"lptv: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
