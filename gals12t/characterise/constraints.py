# ============================================================================
# constraints.py: recovery, removal and pulse width by bisection
# ============================================================================

import contextlib
import dataclasses
import math
import re
from pathlib import Path

from gals12t.characterise import runs, tables
from gals12t.characterise.model import CharacteriseError, show
from gals12t.pipe import Pipe
from gals12t.sizing import ERROR, SPICEINIT

SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)    # s, index of every constraint table
RESOLUTION = 1e-12               # s, bracket width at which a bisection stops
RESOLUTION_SHARE = 0.01          # the same as a share of the gap, where larger
BISECTION = 10                   # most bisection steps of one search
WIDENINGS = 6                    # most moves of a bracket that holds no boundary
SPAN = 5e-9                      # s, no boundary is sought past this gap
FIRST_WIDTH = 0.512e-9           # s, half width of a chain's first bracket
NEAR_WIDTH = 8e-12               # s, half width of a bracket from neighbouring results
SLEW_SHARE = 0.25                # bracket growth per second of ramp change
SIBLING_SHARE = 0.05             # bracket growth per second of a sibling's width
MARGIN = 2e-12                   # s, least margin over a boundary
MARGIN_SHARE = 0.02              # margin as a share of the boundary
LEVEL = 0.1                      # share of the supply within which Q must end
GLITCH = 0.5                     # share of the supply that a standing Q never crosses
SHORTEST = 1e-12                 # s, narrowest pulse tried
FIRST_GUESS = {"recovery": 0.0, "removal": 0.0, "pulse": 0.3e-9}
MARKER = "@@ trial"


# ----------------------------------------------------------------------------
# Races
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Race:
    """Two input edges from one stable state whose order or spacing decides
    the outputs; the gap runs from the first edge's 50% point to the
    second's, and the cell passes when it ends as the first-then-second
    order says."""
    kind: str                    # recovery, removal or pulse
    pin: str                     # constrained pin of the Liberty group
    related: str
    edge: str                    # edge of pin that the table constrains
    first: tuple                 # (pin, edge)
    second: tuple
    inputs: tuple                # stable state before the first edge
    state: bool
    expected: tuple              # (output, level) after both edges
    stands: bool                 # outputs never move on the passing side
    before: tuple = ()           # (output, level) before the first edge
    history: tuple = None        # (inputs, state) held before one input edge reaches the race's state;
                                 # None: an endless clear

    def describe(self):
        text = (f"{self.kind} of {self.pin} {self.edge} to {self.related}: {self.first[0]} {self.first[1]} "
                f"then {self.second[0]} {self.second[1]} from {show(dict(self.inputs))} IQ={int(self.state)}")
        if self.history:
            text += f", reached from {show(dict(self.history[0]))} IQ={int(self.history[1])}"
        return text


def sequence(cell, inputs, state, edges):
    """Outputs at the start, after each edge in turn, and the final state."""
    shown = [cell.outputs_at(inputs, state)]
    for pin, edge in edges:
        if inputs[pin] == (edge == "rise"):
            raise CharacteriseError(f"{cell.name}: {pin} is already {int(inputs[pin])} before its {edge}")
        state = cell.after(inputs, pin, state)
        inputs = dict(inputs, **{pin: edge == "rise"})
        shown.append(cell.outputs_at(inputs, state))
    return shown, state


def race(cell, kind, pin, related, edge, first, second, inputs, state):
    shown, _ = sequence(cell, inputs, state, [first, second])
    # too short a pulse leaves the cell as it was
    other = [shown[0]] if kind == "pulse" else sequence(cell, inputs, state, [second, first])[0]
    if shown[-1] == other[-1]:
        return None
    stands = all(outputs == shown[0] for outputs in shown)
    return Race(kind, pin, related, edge, first, second, tuple(inputs.items()), state,
                tuple(shown[-1].items()), stands, tuple(shown[0].items()))


def races(cell):
    """Races of a cell with an active-high clear: recovery and removal of
    the clear's fall against the clock's rise (an ff) or against every
    input edge whose order with it decides the state (a statetable), and
    the pulse widths of the clock high and low and of the clear high."""
    if not cell.flip_flop:
        return clear_races(cell) if cell.state and cell.clear else []
    clock, clear, found = cell.clock, cell.clear, []
    for inputs, state in cell.stable_states():
        if clear and inputs[clear] and not inputs[clock]:
            for kind, order in (("recovery", [(clear, "fall"), (clock, "rise")]),
                                ("removal", [(clock, "rise"), (clear, "fall")])):
                found.append(race(cell, kind, clear, clock, "fall", *order, inputs, state))
        if clear and inputs[clear]:
            continue
        edge = "fall" if inputs[clock] else "rise"
        found.append(race(cell, "pulse", clock, clock, edge, (clock, edge), (clock, "rise" if edge == "fall" else "fall"),
                          inputs, state))
        if clear:
            found.append(race(cell, "pulse", clear, clear, "rise", (clear, "rise"), (clear, "fall"), inputs, state))
    return [entry for entry in found if entry is not None]


def clear_races(cell):
    """Races of a statetable's clear: its fall against each input edge
    from every cleared state, and its pulse from every state it moves."""
    clear, found = cell.clear, []
    for inputs, state in cell.stable_states():
        if not inputs[clear]:
            found.append(race(cell, "pulse", clear, clear, "rise", (clear, "rise"), (clear, "fall"), inputs, state))
            continue
        for pin in cell.inputs:
            if pin == clear:
                continue
            edge = "fall" if inputs[pin] else "rise"
            for kind, order in (("recovery", [(clear, "fall"), (pin, edge)]),
                                ("removal", [(pin, edge), (clear, "fall")])):
                found.append(race(cell, kind, clear, pin, "fall", *order, inputs, state))
    return [entry for entry in found if entry is not None]


def histories(cell, entry):
    """The races of a recovery or removal after the cell has reached the
    race's stable state by one input edge from each state that it holds:
    the clear's rise first, then every other input's edge under the clear."""
    if entry.kind == "pulse" or entry.history:
        return []
    start, found = dict(entry.inputs), []
    for pin in [entry.pin] + [pin for pin in cell.inputs if pin != entry.pin]:
        held = dict(start, **{pin: not start[pin]})
        found += [dataclasses.replace(entry, history=(tuple(held.items()), state))
                  for inputs, state in cell.stable_states()
                  if inputs == held and cell.after(inputs, pin, state) == entry.state]
    return found


def history_pin(entry):
    """The input whose edge takes a history's state to the race's."""
    start = dict(entry.inputs)
    moved = [pin for pin, level in entry.history[0] if start[pin] != level]
    if len(moved) != 1:
        raise CharacteriseError(f"{entry.describe()}: the history differs from the race's state in "
                                f"{len(moved)} inputs, not one")
    return moved[0]


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Trial:
    """One transient of a race at one gap and pair of slews."""
    race: Race
    path: list                   # input vectors to the stable state
    gap: float                   # s, between the two 50% points
    slews: tuple                 # s, 20% to 80% of the first and second edge
    settle: float                # s, time given to each step of the path
    window: float                # s, from the end of the last ramp to the reading
    hold: float = 0.0            # s, from the history edge's 50% point to the anchor
    load: float = None           # F on the loaded output; None: the least load

    @property
    def ramps(self):
        return tuple(slew / runs.SLEW_SPAN for slew in self.slews)

    @property
    def settled(self):
        """End of the path's last step."""
        return runs.START + (len(self.path) - 1) * self.settle

    @property
    def history_ramp(self):
        """The history's edge, with its pin's slew where that pin races,
        else a set-up edge."""
        pin = history_pin(self.race)
        for (name, _), ramp in zip((self.race.first, self.race.second), self.ramps):
            if name == pin:
                return ramp
        return runs.EDGE

    @property
    def anchor(self):
        if self.race.history is None:
            return self.settled
        return self.settled + self.history_ramp / 2 + self.hold

    def centres(self):
        first, second = self.ramps
        centre = self.anchor + max(first / 2, second / 2 - self.gap)
        return centre, centre + self.gap

    @property
    def reading(self):
        (first, second), ramps = self.centres(), self.ramps
        return max(first + ramps[0] / 2, second + ramps[1] / 2) + self.window

    def edges(self, pin):
        """(start, length, +1 or -1) of every ramp of one input."""
        found = []
        for step, vector in enumerate(self.path[1:], 1):
            if vector[pin] != self.path[step - 1][pin]:
                found.append((runs.START + (step - 1) * self.settle, runs.EDGE, 1 if vector[pin] else -1))
        if self.race.history and pin == history_pin(self.race):
            found.append((self.settled, self.history_ramp, 1 if dict(self.race.inputs)[pin] else -1))
        for (name, edge), centre, ramp in zip((self.race.first, self.race.second), self.centres(), self.ramps):
            if name == pin:
                found.append((centre - ramp / 2, ramp, 1 if edge == "rise" else -1))
        return found

    def waveform(self, pin):
        """(time, share of the supply) of one input: the ramps are added and
        clipped to the rails, so a pulse narrower than its ramps is a
        triangle, as a real driver gives."""
        level = 1.0 if self.path[0][pin] else 0.0
        edges = self.edges(pin)
        moments = sorted({0.0} | {start for start, _, _ in edges} | {start + length for start, length, _ in edges})
        points = []
        for moment in moments:
            share = level + sum(sign * min(max((moment - start) / length, 0.0), 1.0) for start, length, sign in edges)
            points.append((moment, min(max(share, 0.0), 1.0)))
        return points


def padded(points, count, vdd):
    if len(points) > count:
        raise CharacteriseError(f"a waveform of {len(points)} points does not fit {count}")
    last_time, last_share = points[-1]
    points = points + [(last_time + runs.PAD * (index + 1), last_share) for index in range(count - len(points))]
    return " ".join(f"{moment:.9g} {share * vdd:.6g}" for moment, share in points)


def control(trial, cell, vdd, count, step):
    """Lines of one trial and the names that it prints."""
    lines = [f"alter @v{pin}_0[pwl] = [ {padded(trial.waveform(pin), count, vdd)} ]" for pin in cell.inputs]
    lines += [f"alter c{pin}_0 = {trial.load if trial.load and pin == cell.loaded else tables.LEAST_LOAD:.6g}"
              for pin in cell.outputs]
    reading = trial.reading
    lines.append(f"tran {step:.3g} {reading + step:.6g} 0 {step:.3g}")
    names = []
    for output in cell.outputs:
        node, key = f"{output}_0", output.lower()
        lines.append(f"meas tran a_{key} find v({node}) at={trial.anchor:.6g}")
        lines.append(f"meas tran f_{key} find v({node}) at={reading:.6g}")
        lines.append(f"meas tran hi_{key} max v({node}) from={trial.anchor:.6g} to={reading:.6g}")
        lines.append(f"meas tran lo_{key} min v({node}) from={trial.anchor:.6g} to={reading:.6g}")
        names += [f"a_{key}", f"f_{key}", f"hi_{key}", f"lo_{key}"]
    lines += ["print " + " ".join(names), "destroy all"]
    return lines, names


def verdict(trial, values, vdd):
    """Whether the outputs end within LEVEL of the supply of their expected
    rails at the reading, and, where they should stand still, never cross
    half the supply. An output that has not settled when the race begins
    is an error."""
    for output, level in trial.race.before:
        value = values[f"a_{output.lower()}"]
        if abs(value - (vdd if level else 0.0)) > LEVEL * vdd:
            raise CharacteriseError(f"{trial.race.describe()}: {output} is {value:.3f} V when the race "
                                    f"begins, not settled at {int(level)}")
    passed = True
    for output, level in trial.race.expected:
        key = output.lower()
        rail = vdd if level else 0.0
        passed &= abs(values[f"f_{key}"] - rail) <= LEVEL * vdd
        if trial.race.stands:
            worst = values[f"lo_{key}"] if level else values[f"hi_{key}"]
            passed &= abs(worst - rail) < GLITCH * vdd
    return passed


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

class Session(Pipe):
    """One ngspice process in pipe mode: the models are read once, and each
    trial alters the sources and runs its transient."""

    def __init__(self, corner, cell, netlist, folder, count, step=runs.MAX_STEP, held=None):
        self.corner, self.cell, self.count, self.step = corner, cell, count, step
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        lines = [f"* constraint searches of {cell.name} at {corner.name}, written by python -m gals12t.characterise",
                 *runs.header(corner, [netlist]), *runs.circuit([cell], corner.vdd, count)]
        # Without uic, ngspice solves each operating point with these nets
        # held and then lets them go, which is where a long hold leaves them.
        if held:
            nets = set(Path(netlist).read_text().split())
            missing = sorted(net for net in held if net not in nets)
            if missing:
                raise CharacteriseError(f"{netlist}: no net {', '.join(missing)} to hold {cell.name} at")
            lines.append(".ic " + " ".join(f"v(x0.{net})={corner.vdd if level else 0:g}"
                                           for net, level in held.items()))
        lines.append(".end")
        (self.folder / "deck.sp").write_text("\n".join(lines) + "\n")
        super().__init__(self.folder, "deck.sp", "ngspice.log", MARKER, CharacteriseError,
                         {"SPICE_USERINIT_DIR": str(self.folder.resolve())})
        self.exchange([], "loaded")

    def run(self, trial):
        lines, names = control(trial, self.cell, self.corner.vdd, self.count, self.step)
        where = f"{self.folder / 'ngspice.log'}: {trial.race.describe()}, gap {trial.gap * 1e12:.4g} ps"
        values, failed = {}, set()
        for line in self.exchange(lines, where):
            text = re.sub(r"^ngspice \d+ -> ", "", line.strip())
            match = runs.FAILED.match(text)
            if match:
                failed.add((match.group(1) or match.group(2)).lower())
                continue
            if ERROR.search(text):
                raise CharacteriseError(f"{where}: ngspice error: {text[:160]}")
            match = runs.VALUE.match(text)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CharacteriseError(f"{where}: measurement {match.group(1)} is garbled: "
                                            f"{text[:80]!r}") from None
        for name in names:
            if name in failed or name not in values or not math.isfinite(values[name]):
                raise CharacteriseError(f"{where}: measurement {name} is missing or failed")
        return verdict(trial, values, self.corner.vdd)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def boundary(passes, guess, width, floor=-SPAN, ceiling=SPAN, what="search"):
    """Least passing gap, as (passing gap, failing gap, trials): the
    bracket about the guess is checked at both ends and moved outwards,
    doubling, until one end fails and the other passes, then halved."""
    low, high = max(guess - width, floor), min(guess + width, ceiling)
    if not low < high:
        raise CharacteriseError(f"{what}: bracket {low * 1e12:.4g} to {high * 1e12:.4g} ps is empty")
    low_passes, high_passes = passes(low), passes(high)
    count = 2
    if low_passes and not high_passes:
        raise CharacteriseError(f"{what}: passes at {low * 1e12:.4g} ps and fails at {high * 1e12:.4g} ps, "
                                f"so the bracket is the wrong way round")
    moves = 0
    while low_passes or not high_passes:
        moves += 1
        if moves > WIDENINGS or (low_passes and low <= floor) or (not high_passes and high >= ceiling):
            side = "passes" if low_passes else "fails"
            raise CharacteriseError(f"{what}: no boundary found, every gap {side} from {low * 1e12:.4g} to "
                                    f"{high * 1e12:.4g} ps")
        width *= 2
        if low_passes:
            high, low = low, max(low - width, floor)
            low_passes = passes(low)
        else:
            low, high = high, min(high + width, ceiling)
            high_passes = passes(high)
        count += 1
    for _ in range(BISECTION):
        if high - low <= max(RESOLUTION, RESOLUTION_SHARE * abs(high)):
            break
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
        count += 1
    return high, low, count


def margined(gap):
    return gap + max(MARGIN, MARGIN_SHARE * abs(gap))


def guess_of(found, point, ramps, kind):
    """A guess and half width for one grid point from the points already
    found at the same load: a plane through three neighbours, else the
    nearest one, else the same slews at the load before, else the first
    guess."""
    i, k = point[:2]
    rest = tuple(point[2:])
    near = NEAR_WIDTH
    plane = [(i - 1, k) + rest, (i, k - 1) + rest, (i - 1, k - 1) + rest]
    if all(other in found for other in plane):
        return found[plane[0]] + found[plane[1]] - found[plane[2]], near
    for other in plane[:2]:
        if other in found:
            change = sum(abs(a - b) for a, b in zip(ramps(point), ramps(other)))
            return found[other], near + SLEW_SHARE * change
    if rest and (i, k, rest[0] - 1) in found:
        return found[(i, k, rest[0] - 1)], FIRST_WIDTH
    return FIRST_GUESS[kind], FIRST_WIDTH


def search_grid(run, kind, points, ramps, floor, what, hint=None):
    """Boundaries over a grid of points, each bracketed from its
    neighbours or from a hint(point) of (guess, half width); run(point,
    gap) is one trial."""
    found, count = {}, 0
    for point in points:
        guess, width = hint(point) if hint else guess_of(found, point, ramps, kind)
        gap, _, trials = boundary(lambda gap: run(point, gap), guess, width, floor=floor,
                                  what=f"{what} at slews {point}")
        found[point] = gap
        count += trials
    return found, count


# ----------------------------------------------------------------------------
# Tables of one cell at one corner
# ----------------------------------------------------------------------------

def count_of(cell, every):
    longest = max(len(cell.path_to(dict(entry.inputs), entry.state)) for entry in every)
    return 2 * longest + 8


def hold_of(cell, history, widths, settle, index):
    """How long the race's state holds after a history's edge. After the
    clear's rise it is the clear's least pulse width at the point's slew
    (and load, for a tuple index), or the settle time where that rise moves
    an output, so that the race starts settled; after another input's edge
    it is the settle time."""
    if history_pin(history) != history.pin:
        return settle
    if widths is None:
        raise CharacteriseError(f"{cell.name}: no min_pulse_width of {history.pin} for the hold of "
                                f"{history.describe()}")
    width = widths
    for position in index if isinstance(index, tuple) else (index,):
        width = width[position]
    moved = cell.outputs_at(dict(history.history[0]), history.history[1]) != dict(history.before)
    return max(width, settle) if moved else width


def worst_history(run, extra, holds, found, what):
    """Boundaries of a race taken as the worst of its endless clear and its
    histories: each history is tried at the latest boundary so far and
    searched above it only where it fails there."""
    worst, count = dict(found), 0
    for point in worst:
        for history in extra:
            tried = {}

            def passes(gap, history=history, point=point, tried=tried):
                if gap not in tried:
                    tried[gap] = run(history, point, gap, holds[(history, point)])
                return tried[gap]

            if passes(worst[point]):
                count += len(tried)
                continue
            gap, _, _ = boundary(passes, worst[point] + NEAR_WIDTH, NEAR_WIDTH, floor=worst[point],
                                 what=f"{what}, {history.describe()} at slews {point}")
            worst[point] = gap
            count += len(tried)
    return worst, count


def characterise(corner, cell, netlist, folder, settle, window, step=runs.MAX_STEP, loads=None, settle_of=None):
    """Constraint tables of a cell with races: {pin: [(timing_type,
    related pin, {edge: values})]}, with the searched boundaries and the
    trial count. A cell whose output is its state node is searched at each
    of loads (F) on that output, with settle_of(load) as the settle time
    and window of its trials, and each table gains a load axis. Pulses
    are searched first, because the clear's least pulse width is the hold
    of the recovery and removal histories."""
    every = sorted(races(cell), key=lambda entry: entry.kind != "pulse")
    if not every:
        return {}, {}, 0
    if cell.loaded and not (loads and settle_of):
        raise CharacteriseError(f"{cell.name}: its constraints need the loads of {cell.loaded}")
    axis = list(loads) if cell.loaded else [None]
    timing = [settle_of(load) if load else settle for load in axis]
    slews = list(SLEWS)
    ramps = [slew / runs.SLEW_SPAN for slew in slews]
    found, boundaries, count = {}, {}, 0
    searched = {}
    with contextlib.ExitStack() as stack:
        session = stack.enter_context(Session(corner, cell, netlist, folder, count_of(cell, every), step))
        held_sessions = {}

        def held_session(history):
            """A session whose operating points hold the history's state."""
            if history not in held_sessions:
                inputs, state = dict(history[0]), history[1]
                where = Path(folder) / ("held_" + "_".join(f"{pin}{int(level)}" for pin, level in inputs.items())
                                        + f"_{cell.state}{int(state)}")
                held_sessions[history] = stack.enter_context(
                    Session(corner, cell, netlist, where, count_of(cell, every), step, cell.held_levels(inputs, state)))
            return held_sessions[history]

        def grid(point):
            """Settle time, window and load of a point whose last entry is its load's."""
            if not cell.loaded:
                return settle, window, None
            return timing[point[-1]], timing[point[-1]], axis[point[-1]]

        def shaped(result, depth):
            """A table of margined boundaries by slew, slew and load."""
            if depth == 1:
                return [[margined(result[(i, 0, m)]) for m in range(len(axis))] if cell.loaded
                        else margined(result[(i, 0)]) for i in range(len(slews))]
            return [[[margined(result[(i, k, m)]) for m in range(len(axis))] if cell.loaded
                     else margined(result[(i, k)]) for k in range(len(slews))] for i in range(len(slews))]

        def points_of(pairs):
            return [pair + (m,) for m in range(len(axis)) for pair in pairs] if cell.loaded else pairs

        for entry in every:
            path = cell.path_to(dict(entry.inputs), entry.state)
            what = f"{cell.name} at {corner.name}: {entry.describe()}"
            hint = None
            # The removal's passing side is the recovery's failing side, so
            # its boundary lies at the opposite gap; a pulse from another
            # state is bracketed from the first state's widths.
            mirror = searched.get((entry.second, entry.first, entry.inputs, entry.state))
            sibling = searched.get((entry.kind, entry.first, entry.second))
            if mirror:
                hint = lambda point, mirror=mirror: (-mirror[point], NEAR_WIDTH)
            elif sibling and entry.kind == "pulse":
                hint = lambda point, sibling=sibling: (sibling[point], NEAR_WIDTH + SIBLING_SHARE * sibling[point])
            if entry.kind == "pulse":
                points = points_of([(i, 0) for i in range(len(slews))])

                def run(point, gap, entry=entry, path=path):
                    slew = slews[point[0]]
                    wait, after, load = grid(point)
                    return session.run(Trial(entry, path, gap, (slew, slew), wait, after, load=load))

                result, trials = search_grid(run, "pulse", points, lambda point: (ramps[point[0]],),
                                             SHORTEST, what, hint)
                worst = result
                values = shaped(result, 1)
            else:
                points = points_of([(i, k) for i in range(len(slews)) for k in range(len(slews))])

                def run(race, point, gap, hold=0.0):
                    related, constrained = slews[point[0]], slews[point[1]]
                    pair = (constrained, related) if race.first[0] == race.pin else (related, constrained)
                    wait, after, load = grid(point)
                    if race.history is None:
                        return session.run(Trial(race, path, gap, pair, wait, after, load=load))
                    return held_session(race.history).run(Trial(race, [dict(race.history[0])], gap, pair, wait,
                                                                after, hold, load))

                result, trials = search_grid(lambda point, gap, entry=entry: run(entry, point, gap), entry.kind,
                                             points, lambda point: (ramps[point[0]], ramps[point[1]]), -SPAN,
                                             what, hint)
                extra = histories(cell, entry)
                widths = found.get((entry.pin, "min_pulse_width", entry.pin), {}).get("rise")
                holds = {(history, point): hold_of(cell, history, widths, grid(point)[0],
                                                   point[1:] if cell.loaded else point[1])
                         for history in extra for point in points}
                worst, more = worst_history(run, extra, holds, result, what)
                trials += more
                values = shaped(worst, 2)
            count += trials
            searched[(entry.first, entry.second, entry.inputs, entry.state)] = result
            searched.setdefault((entry.kind, entry.first, entry.second), result)
            boundaries.setdefault((entry.kind, entry.pin, entry.edge), []).append((entry, worst))
            key = (entry.pin, timing_type(entry), entry.related)
            tables_of = found.setdefault(key, {})
            tables_of[entry.edge] = greatest(tables_of.get(entry.edge), values)
    constraints = {}
    for (pin, kind, related), tables_of in found.items():
        constraints.setdefault(pin, []).append((kind, related, tables_of))
    return constraints, boundaries, count


def timing_type(entry):
    if entry.kind == "pulse":
        return "min_pulse_width"
    edge = next(edge for pin, edge in (entry.first, entry.second) if pin == entry.related)
    return f"{entry.kind}_{'rising' if edge == 'rise' else 'falling'}"


def greatest(first, second):
    """Entry by entry the larger of two tables, of one or two dimensions."""
    if first is None:
        return second
    if len(first) != len(second):
        raise CharacteriseError("constraint tables of one group differ in size")
    if isinstance(first[0], list):
        return [greatest(row, other) for row, other in zip(first, second)]
    return [max(a, b) for a, b in zip(first, second)]
