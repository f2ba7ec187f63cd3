"""The package's committed fits, one a corner, from the fit.json files of one model bench run."""

import argparse
import sys
from pathlib import Path

from model.parameters import CORNERS_FOLDER, FitError, LoopFit

GENERATOR = "benches/corner_file.py, from the fit that benches/fit.py makes in the model bench"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.corner_file")
    parser.add_argument("fits", nargs="+", help="fit.json of each corner of one model bench run")
    parser.add_argument("--run", required=True, help="the run that made them, as it will be cited")
    arguments = parser.parse_args(argv)

    # every fit loads before any corner file is written, so that the package never mixes runs
    fits = []
    for path in arguments.fits:
        try:
            fits.append(LoopFit.load(path))
        except FitError as error:
            print(f"corner file: {error}", file=sys.stderr)
            return 1
    corners = [fit.corner for fit in fits]
    if len(set(corners)) != len(corners):
        print(f"corner file: a corner appears twice in {corners}", file=sys.stderr)
        return 1

    for fit in fits:
        fit.source = {**fit.source, "generator": GENERATOR, "run": arguments.run}
        path = CORNERS_FOLDER / f"{fit.corner}.json"
        fit.save(path)
        shown = path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path
        print(f"{shown}: {fit.corner}, {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
