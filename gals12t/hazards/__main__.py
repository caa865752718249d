# ============================================================================
# __main__.py: command line of the hazard study
# ============================================================================

import argparse
import sys

from .essential import Unsettled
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

    # gate level
    gates = element.gates
    if gates is None:
        yield "gate level: no stage list"
    else:
        yield (f"gate level: {len(gates.stages)} stages, cut at {' '.join(gates.cut)}, "
               f"outputs {' '.join(gates.leaves) or 'none'}")
        yield f"{'check':10} {'cases':12} {'verdict':8} witness"
        states = f"{len(element.table[element.targets[0]])} states"
        if result.structure:
            point, target, bit = result.structure
            yield (f"{'function':10} {states:12} {'fail':8} {show_point(element.named(point))}: "
                   f"stage {target} gives {bit}, graph {element.table[target][point]}")
        else:
            yield f"{'function':10} {states:12} pass"
            cases = f"{len(element.transitions)} moves"
            verdict = "fail" if result.gate_hazards else "pass"
            yield f"{'hazard':10} {cases:12} {verdict}"
            for start, end, nets in result.gate_hazards:
                where = ", ".join(f"{net} from {origin}" for net, origin in nets)
                yield f"{'':32}{witness(element, start, end)}: {where}"
            for start, end, nets in result.masked:
                yield f"{'masked':10} {'':12} {'note':8} {witness(element, start, end)}: {' '.join(nets)}"
        for entry, problems in result.schematics:
            yield f"{'schematic':10} {entry.path}: {'fail' if problems else 'pass'}"
            for problem in problems:
                yield f"{'':11}{problem}"
    yield ""

    # essential hazards
    yield f"{'ternary':10} {'level':10} {'changes':8} unknown after algorithm B"
    for level_name, cases in result.ternary.items():
        flagged = [case for case in cases if case.unknown(element.targets)]
        yield f"{'':10} {level_name:10} {len(cases):<8} {len(flagged)}"
        for case in flagged:
            yield (f"{'':30}{witness(element, case.start, case.end)}: "
                   f"{' '.join(case.unknown(element.targets))} = X")
    for start, name, once, thrice in result.flow:
        yield (f"{'flow':10} {show_point(element.named(start))}: one change of {name} ends in "
               f"{show_point(element.named(once))}, three in {show_point(element.named(thrice))}")
    if result.essential:
        state = "stated" if element.assumption else "missing"
        yield f"essential hazard: flagged, bounded-delay assumption {state}"
        for line in element.assumption.splitlines():
            yield f"  {line}"
    elif element.assumption:
        yield "essential hazard: none found, but the specification states an assumption"
    else:
        yield "essential hazard: none"
    yield ""
    yield f"result: {'pass' if result.passed else 'fail'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gals12t.hazards",
                                     description="Derive next-state equations and prove them hazard-free.")
    parser.add_argument("specs", nargs="+", metavar="spec", help="hazard specification (TOML)")
    parser.add_argument("--cover", action="append", default=[], metavar="EQUATION",
                        help="check this sum of products instead of the derived one (once per target)")
    parser.add_argument("--rlimit", type=int, default=RLIMIT,
                        help=f"z3 resource limit per query (default {RLIMIT})")
    arguments = parser.parse_args(argv)
    if arguments.rlimit < 1:
        parser.error("--rlimit must be at least 1, because z3 reads 0 as no limit")
    status = 0
    for index, path in enumerate(arguments.specs):
        if index:
            print()
        try:
            result = study(load(path, arguments.cover), arguments.rlimit)
        except SpecError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        except (Undecided, Unsettled) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 2
        for line in lines(result):
            print(line)
        status = status or (0 if result.passed else 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
