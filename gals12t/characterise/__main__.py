# ============================================================================
# __main__.py: characterise the drawn cells at every corner
# ============================================================================

import argparse
import json
import os
import sys
import time
from pathlib import Path

from gals12t import cells as generators
from gals12t.characterise import flow, liberty, model
from gals12t.characterise.model import CharacteriseError
from gals12t.characterise.tables import rounded

ROOT = Path(__file__).resolve().parent.parent.parent


def standard_load(path):
    """The sizing study's standard load, to the three figures that its
    document prints."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: sizing study results not found; run 'make sizing'")
    try:
        value = json.loads(path.read_text())["standard_load"]["mean"]
    except (ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: no standard load ({error})") from None
    if not isinstance(value, (int, float)) or not 1e-15 < value < 1e-12:
        raise CharacteriseError(f"{path}: standard load {value!r} is not a capacitance in farads")
    return rounded(value, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gals12t.characterise",
                                     description="Liberty views of the drawn gals12t cells.")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--lef", default="build/lef/gals12t.lef", help="library LEF, for the cells' areas")
    parser.add_argument("--sizing", default="build/sizing/study.json", help="sizing study results")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cells' sources")
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--runs", default="build/characterise", help="folder of the run folders")
    parser.add_argument("--corner", action="append", help="corner name (default: all four)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once, one thread each")
    parser.add_argument("--list", action="store_true", help="print the cells and stop")
    parser.add_argument("names", nargs="*", help="cells (default: every drawn cell)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    names = arguments.names or list(generators.GENERATORS)
    if arguments.list:
        print(" ".join(names))
        return 0
    try:
        corners = [corner for corner in flow.CORNERS if not arguments.corner or corner.name in arguments.corner]
        unknown = set(arguments.corner or ()) - {corner.name for corner in flow.CORNERS}
        if unknown:
            raise CharacteriseError(f"unknown corner {', '.join(sorted(unknown))}")
        if arguments.jobs < 1:
            raise CharacteriseError("--jobs must be at least 1")
        standard = standard_load(arguments.sizing)
        cells = [model.read(name, Path(arguments.extracted) / f"{name}.spice", arguments.lef,
                            Path(arguments.cells) / name / f"{name}.liberty.toml")
                 for name in names]
        results, count, seconds, _ = flow.characterise(cells, corners, arguments.extracted, arguments.runs,
                                                    standard, arguments.jobs)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        source = ("Written by python -m gals12t.characterise from ngspice runs on the netlists of "
                  "'signoff extract'. Do not edit: lib/ holds the committed copy.")
        for corner in corners:
            path = out / f"gals12t__{corner.name}.lib"
            path.write_text(liberty.library(corner, cells, results[corner.name], source))
            print(f"written {path}")
    except CharacteriseError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    print(f"characterise: {len(cells)} cells, {len(corners)} corners, {count} runs, "
          f"{arguments.jobs} workers, {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
