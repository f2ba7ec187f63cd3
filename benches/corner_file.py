"""The package's committed fit of one corner, from a model bench run's fit.json."""

import argparse
import sys
from pathlib import Path

from model.parameters import CORNERS_FOLDER, FitError, LoopFit

GENERATOR = "benches/corner_file.py, from the fit that benches/fit.py makes in the model bench"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.corner_file")
    parser.add_argument("fit", help="fit.json of a model bench run")
    parser.add_argument("--run", required=True, help="the run that made it, as it will be cited")
    arguments = parser.parse_args(argv)
    try:
        fit = LoopFit.load(arguments.fit)
    except FitError as error:
        print(f"corner file: {error}", file=sys.stderr)
        return 1
    fit.source = {**fit.source, "generator": GENERATOR, "run": arguments.run}
    path = CORNERS_FOLDER / f"{fit.corner}.json"
    fit.save(path)
    print(f"{path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path}: {fit.corner}, {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
