# ============================================================================
# __main__.py: command line of the hazard study
# ============================================================================

import argparse
import sys

from .prove import KINDS, RLIMIT, Undecided, level, study
from .spec import PYTHON, SpecError, evaluate, load, show


def show_point(named):
    return " ".join(f"{name}={bit}" for name, bit in named.items())


def witness(element, start, end):
    moved = [f"{name}={bit}" for name, bit, old in zip(element.variables, end, start) if bit != old]
    return f"{show_point(element.named(start))} -> {' '.join(moved)}"


def lines(result):
    element = result.element
    states = f"{len(element.table[element.targets[0]])} states"
    yield (f"{element.name} ({element.environment}): {states} reachable, "
           f"{len(element.stable)} stable, {len(element.transitions)} transitions")
    yield ""

    # equations
    yield f"{'equation':10} {'target':7} text"
    for target in element.targets:
        left = f"{target}'" if target in element.variables else target
        source = "file or --cover" if element.cover else "derived"
        yield f"{'derived':10} {target:7} {left} = {show(result.derived[target])}"
        yield f"{'report':10} {target:7} {element.report[target][0]}"
        yield f"{'checked':10} {target:7} {left} = {show(result.checked[target])} ({source})"
    yield ""

    # verdicts
    yield f"{'check':10} {'target':7} {'cases':12} {'verdict':8} witness"
    for target in element.targets:
        report, graph = result.report[target], result.graph[target]
        if report:
            named = element.named(report)
            yield (f"{'report':10} {target:7} {states:12} {'fail':8} {show_point(named)}: derived "
                   f"{level(result.derived[target], named)}, report "
                   f"{int(evaluate(element.report[target][1], named, PYTHON))}")
        else:
            yield f"{'report':10} {target:7} {states:12} pass"
        if graph:
            named = element.named(graph)
            yield (f"{'graph':10} {target:7} {states:12} {'fail':8} {show_point(named)}: cover "
                   f"{level(result.checked[target], named)}, graph {element.table[target][graph]}")
        else:
            yield f"{'graph':10} {target:7} {states:12} pass"
        for kind in KINDS:
            found = result.hazards[target, kind]
            verdict = "fail" if found else "pass"
            cases = str(result.counts[target, kind])
            first = witness(element, *found[0]) if found else ""
            yield f"{kind:10} {target:7} {cases:12} {verdict:8} {first}".rstrip()
            for start, end in found[1:]:
                yield f"{'':41}{witness(element, start, end)}"
    yield ""
    yield f"result: {'pass' if result.passed else 'fail'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gals12t.hazards",
                                     description="Derive next-state equations and prove them hazard-free.")
    parser.add_argument("spec", help="hazard specification (TOML)")
    parser.add_argument("--cover", action="append", default=[], metavar="EQUATION",
                        help="check this sum of products instead of the derived one (once per target)")
    parser.add_argument("--rlimit", type=int, default=RLIMIT,
                        help=f"z3 resource limit per query (default {RLIMIT})")
    arguments = parser.parse_args(argv)
    if arguments.rlimit < 1:
        parser.error("--rlimit must be at least 1, because z3 reads 0 as no limit")
    try:
        result = study(load(arguments.spec, arguments.cover), arguments.rlimit)
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Undecided as error:
        print(f"error: {arguments.spec}: {error}", file=sys.stderr)
        return 2
    for line in lines(result):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
