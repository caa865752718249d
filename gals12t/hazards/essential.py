# ============================================================================
# essential.py: Unger's ternary test and the flow-table test
# ============================================================================

import dataclasses

from .gates import settle
from .spec import SpecError

X = "X"


class Unsettled(Exception):
    pass


# ----------------------------------------------------------------------------
# Ternary logic
# ----------------------------------------------------------------------------

def ternary(node, values):
    kind, argument = node
    if kind == "var":
        return values[argument]
    if kind == "const":
        return int(argument)
    if kind == "not":
        inner = ternary(argument, values)
        return X if inner == X else 1 - inner
    if kind == "xor":
        levels = [ternary(child, values) for child in argument]
        return X if X in levels else sum(levels) % 2
    levels = [ternary(child, values) for child in argument]
    dominant = 0 if kind == "and" else 1
    if dominant in levels:
        return dominant
    return X if X in levels else 1 - dominant


def cover_node(products):
    """A sum of products as an expression tree."""
    terms = [("and", [("var", name) if polarity else ("not", ("var", name))
                      for name, polarity in product] or [("const", True)])
             for product in products]
    return ("or", terms) if terms else ("const", False)


def lub(first, second):
    return first if first == second else X


def iterate(functions, values, widen, limit):
    """Update every delayed signal until none changes.  A ternary network
    settles within one pass per signal, so the pass count bounds the run."""
    for _ in range(limit):
        changed = False
        for net, node in functions:
            level = ternary(node, values)
            level = lub(values[net], level) if widen else level
            if level != values[net]:
                values[net], changed = level, True
        if not changed:
            return values
    raise Unsettled(f"the ternary simulation did not settle in {limit} passes")


# ----------------------------------------------------------------------------
# Test of one input change
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    start: str
    end: str                # code after the input change
    expected: str           # stable code the graph settles in
    after_a: dict
    after_b: dict

    def unknown(self, signals):
        return [net for net in signals if self.after_b[net] == X]


def settled_states(element, code):
    """Stable codes reached from code by the element's own moves."""
    states = element.graph_states
    reached, queue, stable = {code}, [code], set()
    while queue:
        here = queue.pop()
        moves = [after for after in states[here]
                 if any(x != y and name not in element.inputs
                        for name, x, y in zip(element.variables, here, after))]
        if here in element.stable:
            stable.add(here)
        for after in moves:
            if after not in reached:
                reached.add(after)
                queue.append(after)
    return sorted(stable)


def input_changes(element):
    for start in element.stable:
        for end in element.graph_states[start]:
            if all(x == y or name in element.inputs
                   for name, x, y in zip(element.variables, start, end)):
                yield start, end


def network(element, level, gates):
    """Delayed signals and their functions: every stage at gate level, the
    graph signals alone at equation level."""
    if level == "gates":
        return [(net, gates.stages[net][1]) for net in gates.order]
    cover = {target: element.cover[target][1] if element.cover else element.derived[target]
             for target in element.targets}
    return [(target, cover_node(cover[target])) for target in element.targets]


def unger(element, level, gates=None):
    functions = network(element, level, gates)
    limit = 4 * (len(functions) + 1)
    cases = []
    for start, end in input_changes(element):
        ends = settled_states(element, end)
        if len(ends) != 1:
            raise SpecError(f"input change {start} -> {end} settles in {len(ends)} stable states, not one")
        values = element.named(start)
        for target in element.targets:
            values.setdefault(target, element.table[target][start])
        if level == "gates":
            values, _ = settle(gates, values)

        # algorithm A: the changing inputs are unknown
        moving = [name for name, x, y in zip(element.variables, start, end) if x != y]
        first = dict(values)
        for name in moving:
            first[name] = X
        first = iterate(functions, first, True, limit)

        # algorithm B: the inputs take their new values
        second = dict(first)
        for name in moving:
            second[name] = int(end[element.variables.index(name)])
        second = iterate(functions, second, False, limit)
        cases.append(Case(start, end, ends[0], first, second))
    return cases


# ----------------------------------------------------------------------------
# Flow-table test
# ----------------------------------------------------------------------------

def flow_table(element):
    """Stable states where one change of an input ends elsewhere than three
    changes of it (Unger), where the environment allows all three."""
    found = []
    for start, end in input_changes(element):
        moving = [name for name, x, y in zip(element.variables, start, end) if x != y]
        if len(moving) != 1:
            continue
        reached = []
        here = start
        for _ in range(3):
            flipped = flip(element, here, moving[0])
            if flipped not in element.graph_states[here]:
                break
            ends = settled_states(element, flipped)
            if len(ends) != 1:
                break
            here = ends[0]
            reached.append(here)
        if len(reached) == 3 and reached[2] != reached[0]:
            found.append((start, moving[0], reached[0], reached[2]))
    return found


def flip(element, code, name):
    index = element.variables.index(name)
    return code[:index] + "10"[int(code[index])] + code[index + 1:]
