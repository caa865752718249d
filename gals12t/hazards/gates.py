# ============================================================================
# gates.py: gate-level structure and its hazard check
# ============================================================================

import dataclasses
import itertools

from .spec import NAME, PYTHON, Parser, SpecError, evaluate, lookup

LIMIT = 12                  # inputs of one stage, so 4,096 points at most


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Schematic:
    path: str
    nets: dict              # net of the stage list -> net of the schematic
    absent: list            # stage outputs that this schematic does not hold
    reason: str
    part: bool              # the stages are one part of a larger schematic


@dataclasses.dataclass
class Gates:
    stages: dict            # output net -> (text, node), node = ("not", inner)
    order: list             # stage outputs, each after the stages it reads
    inputs: list            # element inputs
    cut: list               # graph signals driven by a stage (the state)
    leaves: list            # stage outputs that no stage reads and no graph signal is
    schematics: list


def variables(node):
    kind, argument = node
    if kind == "var":
        return {argument}
    if kind == "const":
        return set()
    if kind == "not":
        return variables(argument)
    return set().union(*(variables(child) for child in argument))


def static_cmos(node):
    """One inverting stage: NOT over AND and OR of plain nets."""
    def positive(inner):
        kind, argument = inner
        if kind == "var":
            return True
        return kind in ("and", "or") and all(positive(child) for child in argument)
    return node[0] == "not" and positive(node[1])


def read_gates(data, element):
    if not isinstance(data, dict):
        raise SpecError("gates must be a table")
    texts = lookup({"gates": data}, "gates.stages", list)
    if not texts or not all(isinstance(text, str) for text in texts):
        raise SpecError("gates.stages must be a list of strings")

    # outputs first, so stages may read nets defined further down
    heads = []
    for text in texts:
        left, equals, _ = text.partition("=")
        if not equals or not NAME.match(left.strip()):
            raise SpecError(f'stage "{text}" is not of the form net = expression')
        heads.append(left.strip())
    known = set(element.variables) | set(heads)
    stages = {}
    for text, net in zip(texts, heads):
        if net in stages:
            raise SpecError(f"net {net} is driven by two stages")
        if net in element.inputs:
            raise SpecError(f"stage \"{text}\" drives the element input {net}")
        node = Parser(text.partition("=")[2], sorted(known)).expression()
        if not static_cmos(node):
            raise SpecError(f'stage "{text}" is not one static CMOS stage (NOT over AND and OR of nets)')
        if len(variables(node)) > LIMIT:
            raise SpecError(f'stage "{text}" reads {len(variables(node))} nets, over {LIMIT}')
        stages[net] = (text, node)

    targets = [target for target in element.targets]
    for target in targets:
        if target not in stages:
            raise SpecError(f"no stage drives the graph signal {target}")

    # order with the loops cut at the graph signals
    order, done, visiting = [], set(element.inputs) | set(targets), []

    def visit(net):
        if net in done:
            return
        if net in visiting:
            loop = visiting[visiting.index(net):] + [net]
            raise SpecError(f"loop {' -> '.join(loop)} is not cut by a graph signal")
        visiting.append(net)
        for source in variables(stages[net][1]):
            visit(source)
        visiting.pop()
        done.add(net)
        order.append(net)

    for net in stages:
        if net not in targets:
            visit(net)
    for target in targets:
        for source in variables(stages[target][1]):
            visit(source)
    order += targets

    read = set().union(*(variables(node) for _, node in stages.values()))
    leaves = [net for net in stages if net not in read and net not in targets]
    schematics = [read_schematic(entry, stages, element) for entry in data.get("schematic", [])]
    unknown = set(data) - {"stages", "schematic"}
    if unknown:
        raise SpecError(f"gates has unknown key {min(unknown)}")
    return Gates(stages, order, list(element.inputs), targets, leaves, schematics)


def read_schematic(entry, stages, element):
    if not isinstance(entry, dict):
        raise SpecError("each gates.schematic entry must be a table")
    path = lookup({"entry": entry}, "entry.path", str)
    nets = entry.get("nets", {})
    absent = entry.get("absent", [])
    if not isinstance(nets, dict) or not all(isinstance(value, str) for value in nets.values()):
        raise SpecError(f"gates.schematic {path}: nets must map names to schematic nets")
    if not isinstance(absent, list) or any(net not in stages for net in absent):
        raise SpecError(f"gates.schematic {path}: absent must list stage outputs")
    if absent and not str(entry.get("reason", "")).strip():
        raise SpecError(f"gates.schematic {path}: absent stages need a reason")
    known = set(stages) | set(element.variables)
    for name in nets:
        if name not in known:
            raise SpecError(f"gates.schematic {path}: {name} is not a net of the stages")
    part = entry.get("part", False)
    if not isinstance(part, bool):
        raise SpecError(f"gates.schematic {path}: part must be true or false")
    unknown = set(entry) - {"path", "nets", "absent", "reason", "part"}
    if unknown:
        raise SpecError(f"gates.schematic {path}: unknown key {min(unknown)}")
    return Schematic(path, nets, absent, str(entry.get("reason", "")).strip(), part)


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def walk(gates, values, stage_value):
    """Every stage in order from the inputs and cut nets.  The graph signals
    keep their present values and their drivers go to the second result."""
    values, following = dict(values), {}
    for net in gates.order:
        result = stage_value(net, gates.stages[net][1], values)
        (following if net in gates.cut else values)[net] = result
    return values, following


def settle(gates, values):
    return walk(gates, values, lambda net, node, known: int(evaluate(node, known, PYTHON)))


def function_mismatch(gates, element):
    """First reachable point where a stage's next value differs from the graph."""
    for point in sorted(element.table[element.targets[0]]):
        _, following = settle(gates, element.named(point))
        for target in element.targets:
            if following[target] != element.table[target][point]:
                return point, target, following[target]
    return None


# ----------------------------------------------------------------------------
# Hazards
# ----------------------------------------------------------------------------

# Each stage is atomic with any delay, and each branch of a net has its own
# delay.  A net that changes at most once is clean.  A stage whose clean
# inputs switch in any order is clean when its output is constant over the
# transition cube (static) or, once at its end value, stays there on every
# further switch (dynamic).  An input that may glitch spoils the output
# unless the stage ignores it over the whole cube.

@dataclasses.dataclass
class Signal:
    start: int
    end: int
    kind: str               # stable, clean or hazard
    origin: str = ""        # stage where the hazard arose


def stage_signal(node, inputs, status):
    moving = [net for net in inputs if status[net].kind != "stable"]
    glitchy = [net for net in moving if status[net].kind == "hazard"]
    clean = [net for net in moving if status[net].kind == "clean"]
    fixed = {net: status[net].start for net in inputs if status[net].kind == "stable"}

    def level(switched, noise=None):
        values = dict(fixed)
        for net in clean:
            values[net] = status[net].end if net in switched else status[net].start
        for net in glitchy:
            values[net] = noise[net] if noise else status[net].start
        return int(evaluate(node, values, PYTHON))

    start, end = level(()), level(clean)
    for subset in subsets(clean):
        for noise in itertools.product((0, 1), repeat=len(glitchy)):
            if level(subset, dict(zip(glitchy, noise))) != level(subset):
                return Signal(start, end, "hazard", "input")

    values = {subset: level(subset) for subset in subsets(clean)}
    if start == end:
        kind = "stable" if all(value == start for value in values.values()) else "hazard"
    else:
        kind = "clean"
        for subset, value in values.items():
            if value == end and any(values[tuple(sorted(set(subset) | {net}))] != end
                                    for net in clean if net not in subset):
                kind = "hazard"
                break
    return Signal(start, end, kind, "stage" if kind == "hazard" else "")


def subsets(items):
    items = sorted(items)
    return [tuple(chosen) for size in range(len(items) + 1)
            for chosen in itertools.combinations(items, size)]


def transition(gates, element, start, end):
    """Signal of every net over one transition of the graph."""
    first, second = element.named(start), element.named(end)
    status = {net: Signal(first[net], second[net], "stable" if first[net] == second[net] else "clean")
              for net in element.variables}

    def classify(net, node, known):
        signal = stage_signal(node, sorted(variables(node)), known)
        if signal.origin == "input":
            source = next(source for source in sorted(variables(node))
                          if known[source].kind == "hazard")
            signal.origin = known[source].origin
        elif signal.origin == "stage":
            signal.origin = net
        return signal

    return walk(gates, status, classify)


def hazards(gates, element):
    """Transitions with a hazard on a graph signal's driver or an output
    stage, and the masked ones on inner nets."""
    found, masked = [], []
    for start, end in element.transitions:
        status, following = transition(gates, element, start, end)
        seen = {net: following[net] for net in gates.cut}
        seen.update({net: status[net] for net in gates.leaves})
        bad = sorted(net for net, signal in seen.items() if signal.kind == "hazard")
        if bad:
            found.append((start, end, [(net, seen[net].origin) for net in bad]))
        inner = sorted(net for net in status if net in gates.stages and net not in gates.leaves
                       and status[net].kind == "hazard")
        if inner and not bad:
            masked.append((start, end, inner))
    return found, masked
