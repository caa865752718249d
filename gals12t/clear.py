# ============================================================================
# clear.py: T flip-flop clear benches from held states
# ============================================================================

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from gals12t import liberty_reader
from gals12t.characterise.model import CharacteriseError
from gals12t.pipe import Pipe
from gals12t.toggle import ERROR, FAILED, VALUE

ROOT = Path(__file__).resolve().parent.parent
CELL = "gals12t__tff_1"
PORTS = ("T", "CLR", "Q", "VGND", "VNB", "VPB", "VPWR")
BENCHES = {"race": "tff_clear_race", "transition": "tff_clear_transition"}
FIGURE = "misses"

STEP       = 5e-12          # s, largest time step
START      = 0.2e-9         # s, start of CLR's rise
HOLD       = 5e-9           # s, from CLR's rise to T's rise, 50% points
WINDOW     = 3e-9           # s, from the end of the last ramp to a race's reading
SLEW_SPAN  = 0.6            # 20% to 80% of a straight ramp
HELD       = 0.02           # share of the supply within which a held level sits
LEVEL      = 0.1            # share of the supply within which Q must end
GLITCH     = 0.5            # share of the supply that a standing Q never crosses
TOLERANCE  = 0.05           # share of a figure that a table may miss it by
FLOOR      = 2e-12          # s, least tolerance
FIRST_STEP = 4e-12          # s, first step past a missed gap
SPAN       = 5e-9           # s, no boundary is sought further past a missed gap
RESOLUTION = 0.5e-12        # s, bracket width at which a search stops
PWL_POINTS = 8              # points of every altered source
MARKER     = "@@ clear"

RACE_CELLS = {"q0": 0, "q1": 1}            # held Q of each cell of the race deck
SIDE_STATES = {"qlow": 0, "qhigh": 1}      # level of T of each cell of the transition deck


class ClearError(ValueError):
    pass


def allowance(value):
    """How far a table may lie from a figure."""
    return max(FLOOR, TOLERANCE * abs(value))


def ramp(slew):
    return slew / SLEW_SPAN


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Clear:
    """One clear group of Q, with the level of T that its when allows."""
    levels: tuple            # of T
    delay: object            # Table, ns by ns and pF
    transition: object
    line: int


def cell_group(library, name):
    found = [cell for cell in library.children("cell") if cell.name() == name]
    if len(found) != 1:
        raise ClearError(f"{len(found)} cells named {name}, expected 1")
    return found[0]


def pin_group(cell, name):
    found = [pin for pin in cell.children("pin") if pin.name() == name]
    if len(found) != 1:
        raise ClearError(f"{len(found)} pins {name} in {cell.name()}, expected 1")
    return found[0]


def table_of(group, kind):
    found = group.children(kind)
    if len(found) != 1 or found[0].table is None:
        raise ClearError(f"line {group.line}: timing group needs one two-dimensional {kind} table")
    return found[0].table


def when_levels(timing):
    when = timing.attribute("when")
    if when is None:
        return (0, 1)
    choices = {"T": (1,), "!T": (0,)}
    if when.replace(" ", "") not in choices:
        raise ClearError(f"line {timing.line}: when {when!r} is not a level of T")
    return choices[when.replace(" ", "")]


def open_library(path):
    """The library group of a Liberty file in ns and pF."""
    path = Path(path)
    try:
        library = liberty_reader.parse(path.read_text())
    except OSError as error:
        raise ClearError(f"cannot read the Liberty file {path}: {error}") from None
    except (liberty_reader.LibertyError, CharacteriseError) as error:
        raise ClearError(f"{path}: {error}") from None
    units = (library.attribute("time_unit"), library.complex.get("capacitive_load_unit", [[None]])[0][0])
    if units != ("1ns", ["1", "pf"]):
        raise ClearError(f"{path}: time unit {units[0]!r} and load unit {units[1]!r}, expected 1ns and (1, pf)")
    return library


def read_library(path):
    """Recovery and removal of CLR against T, and the clear groups of Q."""
    path = Path(path)
    cell = cell_group(open_library(path), CELL)
    constraints = {}
    for timing in pin_group(cell, "CLR").children("timing"):
        kind = timing.attribute("timing_type")
        if kind in ("recovery_rising", "removal_rising") and timing.attribute("related_pin") == "T":
            name = kind.split("_")[0]
            if name in constraints:
                raise ClearError(f"{path}: line {timing.line}: a second {kind} group of CLR")
            constraints[name] = table_of(timing, "fall_constraint")
    for name in ("recovery", "removal"):
        if name not in constraints:
            raise ClearError(f"{path}: CLR of {CELL} has no {name}_rising group against T")
    clears = []
    for timing in pin_group(cell, "Q").children("timing"):
        if timing.attribute("related_pin") == "CLR" and timing.attribute("timing_type") == "clear":
            clears.append(Clear(when_levels(timing), table_of(timing, "cell_fall"),
                                table_of(timing, "fall_transition"), timing.line))
    if not clears:
        raise ClearError(f"{path}: Q of {CELL} has no clear group related to CLR")
    covered = sorted(level for clear in clears for level in clear.levels)
    if covered != [0, 1]:
        raise ClearError(f"{path}: the clear groups of Q cover T levels {covered}, expected 0 and 1 once each")
    grid = (clears[0].delay.index_1, clears[0].delay.index_2)
    for clear in clears:
        for table in (clear.delay, clear.transition):
            if (table.index_1, table.index_2) != grid:
                raise ClearError(f"{path}: line {clear.line}: the clear tables do not share one grid")
    return constraints, clears


# ----------------------------------------------------------------------------
# Deck and ngspice session
# ----------------------------------------------------------------------------

def check_ports(netlist, cell=CELL, expected=PORTS):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    heads = [line.split() for line in text.splitlines() if re.match(rf"\s*\.subckt\s+{cell}\b", line, re.I)]
    if len(heads) != 1:
        raise ClearError(f"{netlist}: {len(heads)} subcircuits {cell}, expected 1")
    ports = tuple(word.upper() for word in heads[0][2:] if "=" not in word)
    if ports != expected:
        raise ClearError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(expected)}")


def deck(bench, header, netlist, title):
    body = ROOT / "benches" / "clear" / f"{CELL}.{bench}.sp"
    if not body.is_file():
        raise ClearError(f"{body}: bench not found")
    check_ports(netlist)
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "",
                      body.read_text().rstrip(), "", ".end", ""])


def pwl(points, vdd):
    """PWL text of exactly PWL_POINTS points, held at the last level."""
    if len(points) > PWL_POINTS - 1:
        raise ClearError(f"a waveform of {len(points)} points does not fit {PWL_POINTS}")
    last = points[-1]
    points = points + [(last[0] + 1e-6 * (index + 1), last[1]) for index in range(PWL_POINTS - len(points))]
    return " ".join(f"{moment:.12g} {share * vdd:.6g}" for moment, share in points)


class Session(Pipe):
    """The bench's deck in ngspice's pipe mode: the models are read once,
    and each run alters the sources and runs its transient."""

    def __init__(self, text, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
        super().__init__(folder, f"{name}.sp", f"{name}.log", MARKER, ClearError)
        self.runs = 0
        self.exchange([], "loading the deck")

    def run(self, lines, names, what):
        """Values of the named measurements of one transient."""
        self.runs += 1
        return parse(self.exchange(lines + ["print " + " ".join(names), "destroy all"], what), names,
                     f"{self.where}: {what}")


def parse(lines, names, where):
    """Every named measurement from the lines of one run."""
    values, failed = {}, set()
    for line in lines:
        text = re.sub(r"^ngspice \d+ -> ", "", line.strip())
        match = FAILED.match(text)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
            continue
        if ERROR.search(text):
            raise ClearError(f"{where}: ngspice error: {text[:160]}")
        match = VALUE.match(text)
        if not match or match.group(1).lower() not in names:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ClearError(f"{where}: measurement {match.group(1)} is garbled: {text[:120]!r}") from None
    for name in names:
        if name in failed:
            raise ClearError(f"{where}: measurement {name} failed")
        if name not in values:
            raise ClearError(f"{where}: measurement {name} is missing from the ngspice output")
        if not math.isfinite(values[name]):
            raise ClearError(f"{where}: measurement {name} is not a finite number")
    return values


# ----------------------------------------------------------------------------
# Race: recovery and removal after a clear from held Q = 0 and Q = 1
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Race:
    kind: str                # recovery or removal
    t_slew: float            # s
    clr_slew: float          # s
    table: float             # s, the Liberty value

    @property
    def tried(self):
        """The gap at which the cell must work: the table moved by what it may miss by."""
        return self.table + allowance(self.table)


def race_timing(race, gap):
    """Edges of one trial: T rises HOLD after CLR, and CLR falls gap before
    T (recovery) or after it (removal), all between 50% points."""
    clr_ramp, t_ramp = ramp(race.clr_slew), ramp(race.t_slew)
    risen = START + clr_ramp / 2
    t_centre = risen + HOLD
    fall_centre = t_centre - gap if race.kind == "recovery" else t_centre + gap
    if fall_centre - clr_ramp / 2 < START + clr_ramp or t_centre - t_ramp / 2 < START + clr_ramp:
        raise ClearError(f"{race.kind} gap {gap * 1e12:.4g} ps does not fit the {HOLD * 1e9:g} ns hold")
    begins = min(t_centre - t_ramp / 2, fall_centre - clr_ramp / 2)
    reading = max(t_centre + t_ramp / 2, fall_centre + clr_ramp / 2) + WINDOW
    t_points = [(0.0, 0), (t_centre - t_ramp / 2, 0), (t_centre + t_ramp / 2, 1)]
    clr_points = [(0.0, 0), (START, 0), (START + clr_ramp, 1), (fall_centre - clr_ramp / 2, 1),
                  (fall_centre + clr_ramp / 2, 0)]
    return t_points, clr_points, begins, reading


def race_measures(nodes, start, begins, reading):
    """Each held cell's level before the clear, when the race begins and at
    the reading, and its peak from the race on."""
    lines, names = [], []
    for node in nodes:
        lines += [f"meas tran held_{node} find v({node}) at={start:.6g}",
                  f"meas tran cleared_{node} find v({node}) at={begins:.6g}",
                  f"meas tran end_{node} find v({node}) at={reading:.6g}",
                  f"meas tran peak_{node} max v({node}) from={begins:.6g} to={reading:.6g}"]
        names += [f"{what}_{node}" for what in ("held", "cleared", "end", "peak")]
    return lines, names


def race_lines(race, gap, vdd):
    t_points, clr_points, begins, reading = race_timing(race, gap)
    lines = [f"alter @vt[pwl] = [ {pwl(t_points, vdd)} ]", f"alter @vclr[pwl] = [ {pwl(clr_points, vdd)} ]",
             f"tran {STEP:g} {reading + STEP:.6g} 0 {STEP:g}"]
    measures, names = race_measures(RACE_CELLS, START, begins, reading)
    return lines + measures, names


def race_verdicts(race, values, vdd):
    """Whether each held cell works: a recovery toggles Q, and a removal
    leaves it at 0 without crossing half the supply. A cell that was not
    held or not cleared before the race is an error."""
    verdicts = {}
    for node, level in RACE_CELLS.items():
        held = values[f"held_{node}"]
        if abs(held - level * vdd) > HELD * vdd:
            raise ClearError(f"{node} is {held:.4g} V before CLR rises, not held at {level * vdd:g} V")
        cleared = values[f"cleared_{node}"]
        if cleared > LEVEL * vdd:
            raise ClearError(f"{node} is {cleared:.4g} V when the race begins, so the clear has not settled")
        end = values[f"end_{node}"]
        if race.kind == "recovery":
            verdicts[node] = end >= (1 - LEVEL) * vdd
        else:
            verdicts[node] = end <= LEVEL * vdd and values[f"peak_{node}"] < GLITCH * vdd
    return verdicts


def search(passes, missed):
    """Least passing gap past a missed one: the step doubles until a gap
    passes, then the bracket is halved; None past SPAN."""
    low, width = missed, FIRST_STEP
    while True:
        high = low + width
        if high - missed > SPAN:
            return None
        if passes(high):
            break
        low, width = high, 2 * width
    return narrow(passes, low, high)


def narrow(passes, low, high):
    """Halve a bracket from a missed value to a passing one down to RESOLUTION."""
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def races(constraints):
    found = []
    for kind in ("recovery", "removal"):
        table = constraints[kind]
        for i, t_slew in enumerate(table.index_1):
            for k, clr_slew in enumerate(table.index_2):
                found.append(Race(kind, t_slew * 1e-9, clr_slew * 1e-9, table.values[i][k] * 1e-9))
    return found


def run_races(session, constraints, vdd):
    rows, misses = [], 0
    for race in races(constraints):
        def trial(gap, race=race):
            lines, names = race_lines(race, gap, vdd)
            what = f"{race.kind} at T slew {race.t_slew * 1e9:g} ns, CLR slew {race.clr_slew * 1e9:g} ns, " \
                   f"gap {gap * 1e12:.4g} ps"
            return race_verdicts(race, session.run(lines, names, what), vdd)

        verdicts = trial(race.tried)
        notes = []
        for node, passed in verdicts.items():
            if passed:
                continue
            misses += 1
            found = search(lambda gap, node=node: trial(gap)[node], race.tried)
            where = f"from {found * 1e12:.2f} ps" if found is not None else f"nowhere within {SPAN * 1e9:g} ns"
            notes.append(f"held Q {RACE_CELLS[node]} works {where}")
        rows.append((race, verdicts, notes))
    return rows, misses


def race_report(rows, misses, title):
    lines = [title, f"CLR rises {HOLD * 1e9:g} ns before T, and each table value is tried moved by 5 % or 2 ps "
             f"towards more time",
             f"{'kind':<9} {'T slew':>7} {'CLR slew':>8} {'table ps':>9} {'tried ps':>9} {'held Q 0':>9} "
             f"{'held Q 1':>9}"]
    for race, verdicts, notes in rows:
        shown = " ".join(f"{'works' if verdicts[node] else 'misses':>9}" for node in RACE_CELLS)
        lines.append(f"{race.kind:<9} {race.t_slew * 1e9:7.4g} {race.clr_slew * 1e9:8.4g} "
                     f"{race.table * 1e12:9.2f} {race.tried * 1e12:9.2f} {shown}"
                     + ("  " + ", ".join(notes) if notes else ""))
    lines.append(f"{FIGURE} = {misses}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Transition: the clear arc from each held side state
# ----------------------------------------------------------------------------

def transition_lines(slew, load, reading, vdd):
    clr_ramp = ramp(slew)
    points = [(0.0, 0), (START, 0), (START + clr_ramp, 1)]
    lines = [f"alter @vclr[pwl] = [ {pwl(points, vdd)} ]", f"alter clow = {load:.6g}", f"alter chigh = {load:.6g}",
             f"tran {STEP:g} {reading + STEP:.6g} 0 {STEP:g}"]
    names = []
    for node in SIDE_STATES:
        lines += [f"meas tran held_{node} find v({node}) at={START:.6g}",
                  f"meas tran delay_{node} trig v(clr) val={vdd / 2:g} rise=1 targ v({node}) val={vdd / 2:g} fall=1",
                  f"meas tran slew_{node} trig v({node}) val={0.8 * vdd:g} fall=1 "
                  f"targ v({node}) val={0.2 * vdd:g} fall=1",
                  f"meas tran end_{node} find v({node}) at={reading:.6g}"]
        names += [f"{what}_{node}" for what in ("held", "delay", "slew", "end")]
    return lines, names


def side_figures(values, vdd):
    """(delay, transition) of each held side state, by the level of T."""
    found = {}
    for node, level in SIDE_STATES.items():
        held, end = values[f"held_{node}"], values[f"end_{node}"]
        if abs(held - vdd) > HELD * vdd:
            raise ClearError(f"{node} is {held:.4g} V before CLR rises, not held at {vdd:g} V")
        if end > HELD * vdd:
            raise ClearError(f"{node} is {end:.4g} V at the reading, not cleared")
        found[level] = (values[f"delay_{node}"], values[f"slew_{node}"])
    return found


def judge(delay, transition, measured):
    """A clear group against the side states that its when allows: the
    delay is the slowest state's, and the transition the largest of the
    states whose delays tie with it. Returns (passes, delay, transition)."""
    slowest = max(figures[0] for figures in measured.values())
    tied = [figures[1] for figures in measured.values() if figures[0] >= slowest - allowance(slowest)]
    largest = max(tied)
    passes = abs(delay - slowest) <= allowance(slowest) and abs(transition - largest) <= allowance(largest)
    return passes, slowest, largest


def run_transitions(session, clears, vdd):
    rows, misses = [], 0
    slews, loads = clears[0].delay.index_1, clears[0].delay.index_2
    for i, slew in enumerate(slews):
        for k, load in enumerate(loads):
            tables = [(clear, clear.delay.values[i][k] * 1e-9, clear.transition.values[i][k] * 1e-9)
                      for clear in clears]
            reading = START + ramp(slew * 1e-9) + 3 * max(delay + transition for _, delay, transition in tables) \
                + 0.5e-9
            lines, names = transition_lines(slew * 1e-9, load * 1e-12, reading, vdd)
            what = f"clear at CLR slew {slew:g} ns, load {load * 1e3:g} fF"
            measured = side_figures(session.run(lines, names, what), vdd)
            for clear, delay, transition in tables:
                passes, _, _ = judge(delay, transition, {level: measured[level] for level in clear.levels})
                misses += not passes
                rows.append((clear, slew, load, measured, delay, transition, passes))
    return rows, misses


def transition_report(rows, misses, title):
    lines = [title, "each clear group against the held side states, whose delay and transition it may miss "
             "by 5 % or 2 ps",
             f"{'group':<6} {'CLR slew':>8} {'load fF':>8} {'T low':>17} {'T high':>17} {'table':>17}  verdict",
             f"{'':<6} {'ns':>8} {'':>8} {'delay, slew ps':>17} {'delay, slew ps':>17} {'delay, slew ps':>17}"]
    for clear, slew, load, measured, delay, transition, passes in rows:
        group = "any T" if len(clear.levels) > 1 else ("T" if clear.levels[0] else "!T")
        shown = " ".join(f"{measured[level][0] * 1e12:8.2f} {measured[level][1] * 1e12:8.2f}" for level in (0, 1))
        lines.append(f"{group:<6} {slew:8.4g} {load * 1e3:8.4g} {shown} {delay * 1e12:8.2f} "
                     f"{transition * 1e12:8.2f}  {'works' if passes else 'misses'}")
    lines.append(f"{FIGURE} = {misses}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ClearError(f"{name} is not set; the bench runs under 'signoff sim' or 'signoff run'")
    return value


def run(bench):
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    name = BENCHES[bench]
    title = f"{name}: {CELL} at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}"
    constraints, clears = read_library(ROOT / "lib" / f"gals12t__{corner}.lib")
    text = deck(bench, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), title)
    with Session(text, folder, name) as session:
        if bench == "race":
            rows, misses = run_races(session, constraints, vdd)
            report = race_report(rows, misses, title)
        else:
            rows, misses = run_transitions(session, clears, vdd)
            report = transition_report(rows, misses, title)
    return report + f"\n{name}: {session.runs} runs"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m gals12t.clear {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        print(run(argv[0]))
    except (ClearError, OSError) as error:
        print(f"{BENCHES[argv[0]]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
