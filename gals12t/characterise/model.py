# ============================================================================
# model.py: cell functions, states and timing arcs for Liberty
# ============================================================================

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from gals12t.hazards.spec import PYTHON, Parser, SpecError, evaluate

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
EDGES = ("rise", "fall")


class CharacteriseError(Exception):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Cell:
    name: str
    ports: list                  # netlist order, supplies last
    inputs: list
    outputs: dict                # pin -> parsed function
    texts: dict                  # pin -> function as written
    area: float                  # um2
    state: str = None            # internal node of a statetable or ff cell
    next_state: tuple = None
    next_text: str = None
    clear: str = None            # input that forces the state to 0
    devices: int = 0
    clock: str = None            # input whose rising edge loads an ff
    complement: str = None       # second node of an ff group
    held: dict = dataclasses.field(default_factory=dict)    # inner net -> parsed level in a held state
    loaded: str = None           # output that is the state node, whose load indexes the constraints

    @property
    def flip_flop(self):
        return self.clock is not None

    @property
    def logic(self):
        return bool(self.outputs)

    def variables(self):
        return self.inputs + ([self.state] if self.state else [])

    def next_of(self, values):
        if not self.state:
            return None
        return evaluate(self.next_state, values, PYTHON)

    def settle(self, inputs, state=None):
        """State after the inputs have been held, from a starting state."""
        if not self.state:
            return None
        if self.flip_flop:
            return False if self.clear and inputs[self.clear] else state
        values = dict(inputs, **{self.state: state})
        for _ in range(4):
            following = self.next_of(values)
            if following == values[self.state]:
                return following
            values[self.state] = following
        raise CharacteriseError(f"{self.name}: the state does not settle at "
                                f"{show(inputs)} from {self.state}={int(state)}")

    def after(self, inputs, pin, state=None):
        """State after one input edge from a stable state."""
        following = dict(inputs, **{pin: not inputs[pin]})
        if not self.state:
            return None
        if not self.flip_flop:
            return self.settle(following, state)
        if self.clear and following[self.clear]:
            return False
        if pin == self.clock and following[pin]:
            return self.next_of(dict(inputs, **{self.state: state}))
        return state

    def held_levels(self, inputs, state):
        """Levels of the inner nets that hold a stable state, which an
        operating point is solved with."""
        if not self.held:
            raise CharacteriseError(f"{self.name}: no [held] nets in its function file, so its state "
                                    f"{show(inputs)} {self.state}={int(state)} cannot be held")
        values = dict(inputs, **{self.state: state})
        return {net: evaluate(level, values, PYTHON) for net, level in self.held.items()}

    def forced(self):
        """Input vectors that leave the state one choice."""
        found = []
        for start, _ in self.stable_states():
            if self.flip_flop:
                if self.clear and start[self.clear]:
                    found.append((start, False))
                continue
            low, high = self.settle(start, False), self.settle(start, True)
            if low == high and (start, low) not in found:
                found.append((start, low))
        return found

    def outputs_at(self, inputs, state=None):
        values = dict(inputs)
        if self.state:
            values[self.state] = state
        return {pin: evaluate(node, values, PYTHON) for pin, node in self.outputs.items()}

    def stable_states(self):
        """Every input vector with each state that it holds."""
        found = []
        for bits in itertools.product((False, True), repeat=len(self.inputs)):
            inputs = dict(zip(self.inputs, bits))
            if not self.state:
                found.append((inputs, None))
                continue
            if self.flip_flop:
                cleared = self.clear and inputs[self.clear]
                found += [(inputs, state) for state in ((False,) if cleared else (False, True))]
                continue
            for state in (False, True):
                if self.next_of(dict(inputs, **{self.state: state})) == state:
                    found.append((inputs, state))
        return found

    def path_to(self, inputs, state):
        """Input vectors that bring the cell from a forced state to this one,
        one input change at a time; the last vector is the target's."""
        if not self.state:
            return [inputs]
        forced = self.forced()
        if not forced:
            raise CharacteriseError(f"{self.name}: no input vector forces the state {self.state}")
        target = (key(inputs), state)
        queue = [(start, held, [start]) for start, held in forced]
        seen = {(key(start), held) for start, held, _ in queue}
        while queue:
            current, held, path = queue.pop(0)
            if (key(current), held) == target:
                return path
            for pin in self.inputs:
                following = dict(current, **{pin: not current[pin]})
                settled = self.after(current, pin, held)
                if (key(following), settled) not in seen:
                    seen.add((key(following), settled))
                    queue.append((following, settled, path + [following]))
        raise CharacteriseError(f"{self.name}: state {show(inputs)} {self.state}={int(state)} "
                                f"is not reachable")


def key(inputs):
    return tuple(sorted(inputs.items()))


def show(values):
    return " ".join(f"{name}={int(value)}" for name, value in values.items())


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def netlist_ports(path, name):
    """Port list of a cell's extracted netlist, with its device count."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: extracted netlist not found; run "
                                f"'signoff extract signoff/gals12t.toml {name}'")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{path}: no '.subckt {name}' line")
    if not re.search(rf"^\.ends\b", text[match.end():], re.M | re.I):
        raise CharacteriseError(f"{path}: subcircuit {name} has no .ends line")
    ports = match.group(1).split()
    if ports[-4:] != list(SUPPLIES):
        raise CharacteriseError(f"{path}: ports of {name} must end with {' '.join(SUPPLIES)}")
    devices = len(re.findall(r"^X\S*\s.*\bsky130_fd_pr__\w+", text, re.M | re.I))
    return ports, devices


def lef_area(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: library LEF not found")
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.M | re.S)
    if not match:
        raise CharacteriseError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise CharacteriseError(f"{path}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def parse(text, names, what, cell):
    try:
        return Parser(text, set(names), kind="function", shown=text).expression()
    except SpecError as error:
        raise CharacteriseError(f"{cell}: {what}: {error}") from None


def read(name, netlist, lef, description=None):
    """A cell from its extracted netlist, its LEF size and its function file
    (cells/NAME/NAME.liberty.toml); a cell without one has no logic."""
    ports, devices = netlist_ports(netlist, name)
    area = lef_area(lef, name)
    signals = ports[:-4]
    data = {}
    if description is not None:
        description = Path(description)
        if description.is_file():
            try:
                data = tomllib.loads(description.read_text())
            except tomllib.TOMLDecodeError as error:
                raise CharacteriseError(f"{description}: {error}") from None
            unknown = set(data) - {"outputs", "state", "ff", "held"}
            if unknown:
                raise CharacteriseError(f"{description}: unknown table {', '.join(sorted(unknown))}")
            if "state" in data and "ff" in data:
                raise CharacteriseError(f"{description}: a cell has a [state] or an [ff], not both")
    texts = data.get("outputs", {})
    if not texts:
        if signals:
            raise CharacteriseError(f"{name}: pins {' '.join(signals)} but no outputs in "
                                    f"{description or 'a function file'}")
        return Cell(name, ports, [], {}, {}, area, devices=devices)
    for pin in texts:
        if pin not in signals:
            raise CharacteriseError(f"{name}: output {pin} is not a port of the netlist "
                                    f"({' '.join(signals)})")
    inputs = [pin for pin in signals if pin not in texts]
    cell = Cell(name, ports, inputs, {}, dict(texts), area, devices=devices)
    state = data.get("state", {})
    if state:
        unknown = set(state) - {"node", "next", "clear", "loaded"}
        if unknown or "node" not in state or "next" not in state:
            raise CharacteriseError(f"{description}: [state] takes node, next, clear and loaded")
        cell.state, cell.next_text = state["node"], state["next"]
        if cell.state in signals:
            raise CharacteriseError(f"{name}: state node {cell.state} is also a port")
        cell.next_state = parse(cell.next_text, cell.variables(), f"next state {cell.state}", name)
        cell.clear = state.get("clear")
        if cell.clear is not None and cell.clear not in inputs:
            raise CharacteriseError(f"{name}: clear pin {cell.clear} is not an input")
        cell.loaded = state.get("loaded")
        if cell.loaded is not None and cell.loaded not in texts:
            raise CharacteriseError(f"{name}: loaded pin {cell.loaded} is not an output")
        if cell.loaded is not None and texts[cell.loaded].strip() != cell.state:
            raise CharacteriseError(f"{name}: loaded pin {cell.loaded} is {texts[cell.loaded]!r}, "
                                    f"not the state node {cell.state}")
    flop = data.get("ff", {})
    if flop:
        keys = {"node", "complement", "clocked_on", "next_state", "clear"}
        unknown = set(flop) - keys
        if unknown or keys - {"clear"} - set(flop):
            raise CharacteriseError(f"{description}: [ff] takes node, complement, clocked_on, next_state "
                                    f"and clear")
        cell.state, cell.complement, cell.clock = flop["node"], flop["complement"], flop["clocked_on"]
        cell.next_text = flop["next_state"]
        for node in (cell.state, cell.complement):
            if node in signals:
                raise CharacteriseError(f"{name}: ff node {node} is also a port")
        if cell.clock not in inputs:
            raise CharacteriseError(f"{name}: clock pin {cell.clock} is not an input")
        cell.next_state = parse(cell.next_text, cell.variables(), f"next state {cell.state}", name)
        cell.clear = flop.get("clear")
        if cell.clear is not None and cell.clear not in inputs:
            raise CharacteriseError(f"{name}: clear pin {cell.clear} is not an input")
        if cell.clear == cell.clock:
            raise CharacteriseError(f"{name}: {cell.clock} is both the clock and the clear")
    for pin, text in texts.items():
        cell.outputs[pin] = parse(text, cell.variables(), f"output {pin}", name)
    held = data.get("held", {})
    if held and not cell.state:
        raise CharacteriseError(f"{description}: [held] needs a state, from [state] or [ff]")
    for net, text in held.items():
        if net in ports or not re.fullmatch(r"[A-Za-z_]\w*", net):
            raise CharacteriseError(f"{name}: held net {net!r} is a port or not a net name")
        cell.held[net] = parse(text, cell.variables(), f"held net {net}", name)
    if cell.clear:
        for inputs, state in cell.stable_states():
            if inputs[cell.clear] and state:
                raise CharacteriseError(f"{name}: {cell.clear}=1 does not clear {cell.state} "
                                        f"at {show(inputs)}")
    return cell


# ----------------------------------------------------------------------------
# Timing arcs
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Case:
    """One input edge from one stable state that moves one output."""
    pin: str
    edge: str
    output: str
    out_edge: str
    inputs: tuple                # (name, value) before the edge
    state: bool = None

    @property
    def sense(self):
        return "positive_unate" if self.edge == self.out_edge else "negative_unate"

    def before(self):
        return dict(self.inputs)

    def after(self):
        return dict(self.inputs, **{self.pin: self.edge == "rise"})

    def side(self, cell):
        values = {name: value for name, value in self.inputs if name != self.pin}
        if cell.state:
            values[cell.state] = self.state
        return values


@dataclasses.dataclass
class Group:
    """A Liberty timing group: one related pin, one sense, one type."""
    pin: str
    output: str
    sense: str
    kind: str                    # combinational, clear or rising_edge
    cases: list
    when: dict = None            # inputs that the group's when holds

    def edges(self):
        return [edge for edge in EDGES if any(case.out_edge == edge for case in self.cases)]

    def cases_for(self, out_edge):
        return [case for case in self.cases if case.out_edge == out_edge]


def cases(cell):
    """Every input edge from every stable state, with the outputs it moves."""
    found, quiet = [], []
    for inputs, state in cell.stable_states():
        before = cell.outputs_at(inputs, state)
        for pin in cell.inputs:
            edge = "fall" if inputs[pin] else "rise"
            following = dict(inputs, **{pin: not inputs[pin]})
            settled = cell.after(inputs, pin, state)
            after = cell.outputs_at(following, settled)
            moved = [output for output in cell.outputs if before[output] != after[output]]
            for output in moved:
                found.append(Case(pin, edge, output, "rise" if after[output] else "fall",
                                  tuple(inputs.items()), state))
            if not moved:
                quiet.append(Case(pin, edge, None, None, tuple(inputs.items()), state))
    return found, quiet


def by_clock(cell, cases):
    """The cases of a clear split by the level of an ff's clock: its side
    states tie in delay but not in transition, so each level has a group
    of its own, with a when."""
    if not cell.flip_flop:
        return [(None, cases)] if cases else []
    levels = sorted({dict(case.inputs)[cell.clock] for case in cases})
    return [({cell.clock: level}, [case for case in cases if dict(case.inputs)[cell.clock] == level])
            for level in levels]


def groups(cell):
    """Timing groups of each output: a clear, then one group for each sense
    of each related pin, as the kit writes an xor."""
    found, _ = cases(cell)
    result = []
    for output in cell.outputs:
        for pin in cell.inputs:
            mine = [case for case in found if case.output == output and case.pin == pin]
            if cell.clock == pin:
                loading = [case for case in mine if case.edge == "rise"]
                if len(loading) != len(mine):
                    raise CharacteriseError(f"{cell.name}: a falling {pin} moves {output}, which an ff "
                                            f"clocked on the rising edge does not")
                if loading:
                    result.append(Group(pin, output, "non_unate", "rising_edge", loading))
                continue
            if cell.clear == pin:
                clearing = [case for case in mine if case.edge == "rise" and case.out_edge == "fall"]
                for when, chosen in by_clock(cell, clearing):
                    result.append(Group(pin, output, "negative_unate", "clear", chosen, when))
                mine = [case for case in mine if case not in clearing]
            for sense in ("positive_unate", "negative_unate"):
                chosen = [case for case in mine if case.sense == sense]
                if chosen:
                    result.append(Group(pin, output, sense, "combinational", chosen))
    return result


def statetable(cell):
    """Rows of the Liberty statetable: inputs, present state, next state."""
    rows = []
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, bits))
        low = cell.next_of(dict(inputs, **{cell.state: False}))
        high = cell.next_of(dict(inputs, **{cell.state: True}))
        if (low, high) == (False, True):
            following = "N"
        elif low == high:
            following = "H" if low else "L"
        else:
            raise CharacteriseError(f"{cell.name}: {cell.state} toggles at {show(inputs)}, "
                                    f"which a statetable of this cell does not hold")
        rows.append(([("H" if value else "L") for value in bits], following))
    # rows that differ in one input become one row with '-', first input first
    merged = True
    while merged:
        merged = False
        for position in range(len(cell.inputs)):
            for first, second in itertools.combinations(rows, 2):
                same = all(a == b for index, (a, b) in enumerate(zip(first[0], second[0])) if index != position)
                if same and first[1] == second[1] and {first[0][position], second[0][position]} == {"H", "L"}:
                    joined = list(first[0])
                    joined[position] = "-"
                    rows = [row for row in rows if row is not first and row is not second] + [(joined, first[1])]
                    merged = True
                    break
            if merged:
                break
    return sorted(rows, key=lambda row: (row[1], row[0]))
