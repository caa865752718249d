# ============================================================================
# build.py: draw every cell and write the library LEF
# ============================================================================

import argparse
import sys
from pathlib import Path

from gals12t import cells, lef
from gals12t.pcells import LayoutError

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def lef_class(name):
    kind = name.split("__")[1].split("_")[0]
    return CLASSES.get(kind, "CORE")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gals12t.build")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("names", nargs="*", help="cells to draw (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.names or list(cells.GENERATORS)
    unknown = [name for name in names if name not in cells.GENERATORS]
    if unknown:
        print(f"build: no generator for {', '.join(unknown)}", file=sys.stderr)
        return 2

    # layouts
    (out / "gds").mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            drawing = cells.GENERATORS[name]()
            drawing.write(out / "gds" / f"{name}.gds")
            print(f"drawn  {name}")

        # library LEF over every cell, in the order of the generators
        entries = [(out / "gds" / f"{name}.gds", cells.ROOT / "cells" / name / f"{name}.v", lef_class(name))
                   for name in cells.GENERATORS]
        missing = [str(gds) for gds, _, _ in entries if not gds.is_file()]
        if missing:
            print(f"build: LEF needs every layout; missing {', '.join(missing)}", file=sys.stderr)
            return 1
        (out / "lef").mkdir(parents=True, exist_ok=True)
        (out / "lef" / "gals12t.lef").write_text(lef.library(entries))
        print(f"written {out / 'lef' / 'gals12t.lef'}")
    except LayoutError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
