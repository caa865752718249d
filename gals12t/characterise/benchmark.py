# ============================================================================
# benchmark.py: characterisation time and its first-release projection
# ============================================================================

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from gals12t import cells as generators
from gals12t.characterise import flow, model, runs, tables
from gals12t.characterise.__main__ import ROOT, standard_load
from gals12t.characterise.model import CharacteriseError

BUDGET = 25 * 60                 # s, the characterisation stage on two cores
BISECTION = 10                   # steps of one constraint search, before bracketing
CONSTRAINT_POINTS = 9            # a 3 by 3 constraint table
SEARCH_TRIALS = 8                # transients of one bracketed search, as measured on tff_1

# Cells of the first release that are not drawn yet, with the moving events
# and the constraint tables that their Liberty models will need at each
# corner (architecture.md section 7.2). A cell whose searches are built
# gives their count instead of its tables.
PLANNED = {
    "gals12t__tff_1": {
        "events": 4,             # T rising from either state, CLR rising with T low and high
        "searches": 36,          # recovery and removal 3 by 3, then pulse widths of T high,
                                 # T low and CLR high, 3 points from each of two states
    },
    "gals12t__transfer_1": {
        "events": 6,             # INIT to RUN both ways, DONE to COMPLETE both ways, CLR to each
        "constraints": 5,        # recovery and removal of CLR to INIT and DONE, CLR pulse width
    },
    "gals12t__dffdet_1": {
        "events": 4,             # CLK rising and falling, Q rising and falling
        "constraints": 4,        # setup and hold on each edge
    },
    "gals12t__dff2_1": {
        "events": 2,             # CLK to Q0 and Q1, each way
        "constraints": 4,        # setup and hold of D0 and D1
    },
}


def devices_of(name):
    path = ROOT / "cells" / name / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path}: schematic not found")
    return sum(1 for line in path.read_text().splitlines() if line[:1] in "Xx" and "sky130_fd_pr__" in line)


def model_load(corner, folder):
    """Seconds that ngspice takes to read the models of one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runs.SPICEINIT)
    (folder / "deck.sp").write_text("\n".join([f"* model load at {corner.name}", *runs.header(corner, []),
                                                ".control", "quit", ".endc", ".end"]) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exit code {done.returncode}")
    return time.monotonic() - started


def projection(records, loads, corners):
    """Seconds per run and transistor from the table decks, and the runs and
    seconds of the cells that are not drawn yet."""
    load = sum(loads) / len(loads)
    tables_only = [record for record in records if record["deck"] != "probe"]
    work = sum(max(record["seconds"] - load, 0.0) for record in tables_only)
    weight = sum(record["runs"] * record["devices"] for record in tables_only)
    if weight <= 0:
        raise CharacteriseError("no table deck to fit")
    per_device = work / weight
    rows = []
    for name, plan in PLANNED.items():
        devices = devices_of(name)
        delay_runs = plan["events"] * tables.POINTS * tables.POINTS
        if "searches" in plan:
            search_runs = plan["searches"] * SEARCH_TRIALS
        else:
            search_runs = plan["constraints"] * CONSTRAINT_POINTS * BISECTION
        per_corner = delay_runs + search_runs
        seconds = corners * (per_corner * devices * per_device + load)
        rows.append((name, devices, delay_runs, search_runs, per_corner * corners, seconds))
    return load, per_device, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gals12t.characterise.benchmark",
                                     description="Time the characterisation on a given number of cores "
                                                 "and project it to the first release.")
    parser.add_argument("--cores", type=int, default=2, help="cores to pin the run to, and workers")
    parser.add_argument("--out", default="build/benchmark", help="folder of the run folders")
    arguments = parser.parse_args(argv)
    try:
        allowed = sorted(os.sched_getaffinity(0))
        if arguments.cores < 1 or arguments.cores > len(allowed):
            raise CharacteriseError(f"--cores must lie between 1 and {len(allowed)}")
        os.sched_setaffinity(0, allowed[:arguments.cores])
        names = list(generators.GENERATORS)
        cells = [model.read(name, ROOT / "build" / "extracted" / f"{name}.spice", ROOT / "build" / "lef" / "gals12t.lef",
                            ROOT / "cells" / name / f"{name}.liberty.toml") for name in names]
        standard = standard_load(ROOT / "build" / "sizing" / "study.json")
        out = Path(arguments.out)
        loads = [model_load(corner, out / "load" / corner.name) for corner in flow.CORNERS]
        _, count, seconds, records = flow.characterise(cells, flow.CORNERS, ROOT / "build" / "extracted",
                                                        out / "runs", standard, arguments.cores)
        load, per_device, rows = projection(records, loads, len(flow.CORNERS))
    except CharacteriseError as error:
        print(f"benchmark: error: {error}", file=sys.stderr)
        return 2
    cpu = sum(record["seconds"] for record in records)
    planned = sum(row[-1] for row in rows)
    release = seconds + planned / arguments.cores
    print(f"benchmark cores                     = {arguments.cores}")
    print(f"benchmark drawn cells               = {len(cells)}")
    print(f"benchmark drawn runs                = {count}")
    print(f"benchmark drawn wall s              = {seconds:.1f}")
    print(f"benchmark drawn deck s              = {cpu:.1f}")
    print(f"benchmark model load s              = {load:.2f}")
    print(f"benchmark run ms per transistor     = {per_device * 1e3:.3f}")
    for name, devices, delay_runs, search_runs, total, cell_seconds in rows:
        print(f"benchmark {name:22} transistors {devices:4}, runs per corner {delay_runs:5} delay "
              f"+ {search_runs:5} search, {total:6} runs, {cell_seconds:7.1f} s of decks")
    print(f"benchmark release projected wall s  = {release:.1f}")
    print(f"benchmark budget s                  = {BUDGET}")
    print(f"benchmark verdict                   = {'within' if release <= BUDGET else 'over'} the budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
