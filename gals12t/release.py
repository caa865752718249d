# ============================================================================
# release.py: Rendezvous clear width and release bench
# ============================================================================

import dataclasses
import os
import re
import sys
from pathlib import Path

from gals12t import clear, liberty_reader
from gals12t.clear import FIRST_STEP, GLITCH, HELD, LEVEL, SPAN, ClearError, Session, allowance, environment, pwl, ramp
from gals12t.specify import STANDARD_LOAD

ROOT = Path(__file__).resolve().parent.parent
CELL = "gals12t__rendezvous_1"
PORTS = ("A", "B", "CLR", "Z", "VGND", "VNB", "VPB", "VPWR")
DECK = ROOT / "benches" / "clear" / f"{CELL}.sp"
LOAD_CELL = "sky130_fd_sc_hd__inv_2"
LOAD_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
LOAD_NETLIST = ROOT / "build" / "extracted" / f"{LOAD_CELL}.spice"
BENCH = "rendezvous_clear"
FIGURE = "misses"

STEP       = 5e-12          # s, largest time step
START      = 0.2e-9         # s, start of CLR's rise
HOLD       = 5e-9           # s, from CLR's rise to the input's fall, 50% points
WINDOW     = 3e-9           # s, from the end of the last ramp to the reading
SLEW       = 50e-12         # s, 20% to 80% of every edge
TABLE_SLEW = 0.05           # ns, where every slew axis is read
TABLE_LOAD = STANDARD_LOAD  # pF
GUESS      = {"width": 150e-12, "recovery": 0.0, "removal": 0.0}    # s, start of a search without a table

RELATED     = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"
OUTPUT_LOAD = "related_out_total_output_net_capacitance"

WIDTH_CELLS = {"zwa": "A high", "zwb": "B high"}      # the input held high in each width cell
RACE_CELLS = {"zra": "A", "zrb": "B"}                 # the input that falls in each race cell


class ReleaseError(ClearError):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    kind: str                # width, recovery or removal
    related: str             # pin whose edge CLR is measured against
    timing_type: str
    table: float = None      # s, the Liberty value at the standard point; None without a group

    @property
    def name(self):
        return "CLR width" if self.kind == "width" else f"{self.kind} against {self.related}"

    @property
    def group(self):
        against = "" if self.related == "CLR" else f" against {self.related}"
        return f"{self.timing_type} group of CLR{against}"

    @property
    def tried(self):
        """The value at which the cell must work: the table moved by what it may miss by."""
        return None if self.table is None else self.table + allowance(self.table)


FIGURES = (Figure("width", "CLR", "min_pulse_width"),
           Figure("recovery", "A", "recovery_falling"), Figure("removal", "A", "removal_falling"),
           Figure("recovery", "B", "recovery_falling"), Figure("removal", "B", "removal_falling"))


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def templates_of(library):
    """The variables of every lu_table_template, in index order."""
    found = {}
    for group in library.children("lu_table_template"):
        try:
            name = group.name()
        except liberty_reader.LibertyError as error:
            raise ReleaseError(str(error)) from None
        numbers = sorted(int(key.split("_")[1]) for key in group.simple if re.fullmatch(r"variable_\d+", key))
        if not numbers or numbers != list(range(1, len(numbers) + 1)):
            raise ReleaseError(f"line {group.line}: template {name} does not number its variables from 1")
        found[name] = [group.attribute(f"variable_{number}") for number in numbers]
    return found


def table_value(group, templates, point):
    """The value of a table group at point (variable -> value), in s. The
    axes are taken from the group's template."""
    if len(group.arguments) != 1 or group.arguments[0] not in templates:
        raise ReleaseError(f"line {group.line}: {group.kind} has an unknown template {group.arguments}")
    variables = templates[group.arguments[0]]
    if group.table is None:
        raise ReleaseError(f"line {group.line}: {group.kind} is not a table of two or three indices")
    indices = group.table.indices
    if len(variables) != len(indices):
        raise ReleaseError(f"line {group.line}: {group.kind} has {len(indices)} indices and its template "
                           f"{group.arguments[0]} has {len(variables)} variables")
    if sorted(variables) != sorted(point):
        raise ReleaseError(f"line {group.line}: {group.kind} is indexed by {', '.join(variables)}, "
                           f"expected {', '.join(point)}")
    try:
        value = liberty_reader.multilinear(indices, group.table.values, [point[name] for name in variables],
                                           f"line {group.line}: {group.kind}", variables)
    except liberty_reader.LibertyError as error:
        raise ReleaseError(str(error)) from None
    return value * 1e-9


def read_library(path):
    """Every figure with its table value at the standard point, or None
    where the Liberty file has no group for it."""
    path = Path(path)
    library = clear.open_library(path)
    try:
        templates = templates_of(library)
    except ReleaseError as error:
        raise ReleaseError(f"{path}: {error}") from None
    pin = clear.pin_group(clear.cell_group(library, CELL), "CLR")
    found = {}
    for timing in pin.children("timing"):
        kind, related = timing.attribute("timing_type"), timing.attribute("related_pin")
        figure = next((figure for figure in FIGURES
                       if (figure.timing_type, figure.related) == (kind, related)), None)
        if figure is None:
            continue
        if figure in found:
            raise ReleaseError(f"{path}: line {timing.line}: a second {figure.group}")
        output = timing.attribute("related_output_pin")
        if output not in (None, "Z"):
            raise ReleaseError(f"{path}: line {timing.line}: related_output_pin is {output}, expected Z")
        edge = "rise_constraint" if figure.kind == "width" else "fall_constraint"
        tables = timing.children(edge)
        if len(tables) != 1:
            raise ReleaseError(f"{path}: line {timing.line}: {kind} group needs one {edge}, not {len(tables)}")
        point = {RELATED: TABLE_SLEW, CONSTRAINED: TABLE_SLEW, OUTPUT_LOAD: TABLE_LOAD}
        if figure.kind == "width":
            del point[CONSTRAINED]
        try:
            found[figure] = table_value(tables[0], templates, point)
        except ReleaseError as error:
            raise ReleaseError(f"{path}: {error}") from None
    return [dataclasses.replace(figure, table=found.get(figure)) for figure in FIGURES]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, title):
    if not DECK.is_file():
        raise ReleaseError(f"{DECK}: bench not found")
    if not LOAD_NETLIST.is_file():
        raise ReleaseError(f"{LOAD_NETLIST}: the standard load's netlist is missing; run make")
    clear.check_ports(netlist, CELL, PORTS)
    clear.check_ports(LOAD_NETLIST, LOAD_CELL, LOAD_PORTS)
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{LOAD_NETLIST}"',
                      "", DECK.read_text().rstrip(), "", ".end", ""])


# ----------------------------------------------------------------------------
# Width: a CLR pulse from held Z = 1
# ----------------------------------------------------------------------------

def width_timing(width):
    """CLR's points and the reading for a pulse of width between 50% points."""
    edge = ramp(SLEW)
    fall = START + edge / 2 + width
    if fall - edge / 2 < START + edge:
        raise ReleaseError(f"a CLR width of {width * 1e12:.4g} ps is shorter than its {edge * 1e12:.4g} ps ramps")
    points = [(0.0, 0), (START, 0), (START + edge, 1), (fall - edge / 2, 1), (fall + edge / 2, 0)]
    return points, fall + edge / 2 + WINDOW


def width_lines(width, vdd):
    points, reading = width_timing(width)
    lines = [f"alter @vclrw[pwl] = [ {pwl(points, vdd)} ]", f"tran {STEP:g} {reading + STEP:.6g} 0 {STEP:g}"]
    names = []
    for node in WIDTH_CELLS:
        lines += [f"meas tran held_{node} find v({node}) at={START:.6g}",
                  f"meas tran end_{node} find v({node}) at={reading:.6g}"]
        names += [f"held_{node}", f"end_{node}"]
    return lines, names


def width_verdicts(values, vdd):
    """Whether the pulse clears each width cell: Z ends within LEVEL of 0.
    A cell not held at Z = 1 before CLR rises is an error."""
    verdicts = {}
    for node, state in WIDTH_CELLS.items():
        held = values[f"held_{node}"]
        if abs(held - vdd) > HELD * vdd:
            raise ReleaseError(f"{node} ({state}) is {held:.4g} V before CLR rises, not held at {vdd:g} V")
        verdicts[node] = values[f"end_{node}"] <= LEVEL * vdd
    return verdicts


# ----------------------------------------------------------------------------
# Race: the fall of CLR against the fall of A or B
# ----------------------------------------------------------------------------

def race_timing(offset):
    """Points of CLR and of the falling input, the start of the race and
    the reading, for CLR falling offset after the input (50% points)."""
    edge = ramp(SLEW)
    input_fall = START + edge / 2 + HOLD
    clear_fall = input_fall + offset
    if clear_fall - edge / 2 < START + edge:
        raise ReleaseError(f"CLR falling {offset * 1e12:.4g} ps after the input does not fit the "
                           f"{HOLD * 1e9:g} ns hold")
    input_points = [(0.0, 1), (input_fall - edge / 2, 1), (input_fall + edge / 2, 0)]
    clr_points = [(0.0, 0), (START, 0), (START + edge, 1), (clear_fall - edge / 2, 1), (clear_fall + edge / 2, 0)]
    begins = min(input_fall, clear_fall) - edge / 2
    reading = max(input_fall, clear_fall) + edge / 2 + WINDOW
    return input_points, clr_points, begins, reading


def race_lines(offset, vdd):
    input_points, clr_points, begins, reading = race_timing(offset)
    lines = [f"alter @vclrr[pwl] = [ {pwl(clr_points, vdd)} ]",
             f"alter @vra[pwl] = [ {pwl(input_points, vdd)} ]",
             f"alter @vrb[pwl] = [ {pwl(input_points, vdd)} ]",
             f"tran {STEP:g} {reading + STEP:.6g} 0 {STEP:g}"]
    measures, names = clear.race_measures(RACE_CELLS, START, begins, reading)
    return lines + measures, names


def race_verdicts(values, vdd):
    """Whether each race cell works as a recovery (Z ends within LEVEL of
    the supply) and as a removal (Z ends within LEVEL of 0 and stays below
    GLITCH). A cell not held at Z = 1 or not cleared is an error."""
    verdicts = {}
    for node, pin in RACE_CELLS.items():
        held = values[f"held_{node}"]
        if abs(held - vdd) > HELD * vdd:
            raise ReleaseError(f"{node} ({pin} falls) is {held:.4g} V before CLR rises, not held at {vdd:g} V")
        cleared = values[f"cleared_{node}"]
        if cleared > LEVEL * vdd:
            raise ReleaseError(f"{node} ({pin} falls) is {cleared:.4g} V when the race begins, "
                               f"so the clear has not settled")
        end = values[f"end_{node}"]
        verdicts[node] = {"recovery": end >= (1 - LEVEL) * vdd,
                          "removal": end <= LEVEL * vdd and values[f"peak_{node}"] < GLITCH * vdd}
    return verdicts


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def least(works, start, lowest):
    """Least working value by bisection between a failing and a working
    one, bracketed from start with a step that doubles: downwards to
    lowest when start works, else upwards (None past SPAN)."""
    if not works(start):
        return clear.search(works, start)
    high, width = start, FIRST_STEP
    while True:
        low = max(start - width, lowest)
        if not works(low):
            return clear.narrow(works, low, high)
        if low == lowest:
            raise ReleaseError(f"works at every value searched down to {lowest * 1e12:.4g} ps")
        high, width = low, 2 * width


def worst(found):
    """The largest of the cells' least values, with its cell; None when
    a cell works at no value searched."""
    if None in found.values():
        return None, next(node for node, value in found.items() if value is None)
    node = max(found, key=found.get)
    return found[node], node


class Trials:
    """Runs of the session, each kept by its value, so that the searches
    of the several cells share them."""

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.widths, self.races = {}, {}

    def width(self, width):
        key = round(width * 1e15)
        if key not in self.widths:
            lines, names = width_lines(width, self.vdd)
            values = self.session.run(lines, names, f"CLR width {width * 1e12:.4g} ps")
            self.widths[key] = width_verdicts(values, self.vdd)
        return self.widths[key]

    def race(self, offset):
        key = round(offset * 1e15)
        if key not in self.races:
            lines, names = race_lines(offset, self.vdd)
            values = self.session.run(lines, names, f"CLR falling {offset * 1e12:.4g} ps after A and B")
            self.races[key] = race_verdicts(values, self.vdd)
        return self.races[key]

    def works(self, figure, value, node):
        if figure.kind == "width":
            return self.width(value)[node]
        offset = -value if figure.kind == "recovery" else value
        return self.race(offset)[node][figure.kind]


def measure(trials, figures):
    """(figure, least value, works at the tried value, notes) of each figure."""
    rows = []
    for figure in figures:
        start = GUESS[figure.kind] if figure.table is None else figure.table
        if figure.kind == "width":
            nodes, lowest = list(WIDTH_CELLS), ramp(SLEW)
        else:
            nodes, lowest = [node for node, pin in RACE_CELLS.items() if pin == figure.related], start - SPAN
        found = {}
        for node in nodes:
            found[node] = least(lambda value, node=node: trials.works(figure, value, node), max(start, lowest), lowest)
        value, _ = worst(found)

        notes = []
        if figure.kind == "width":
            notes = [f"{WIDTH_CELLS[node]} {picoseconds(width)}" if width is not None
                     else f"{WIDTH_CELLS[node]} nowhere within {SPAN * 1e9:g} ns" for node, width in found.items()]
        works = figure.tried is not None and all(trials.works(figure, figure.tried, node) for node in nodes)
        rows.append((figure, value, works, notes))
    return rows


# ----------------------------------------------------------------------------
# Report and run
# ----------------------------------------------------------------------------

def picoseconds(value):
    return "-" if value is None else f"{value * 1e12:.2f}"


def report(rows, title, library):
    misses = sum(not works for _, _, works, _ in rows)
    lines = [title, f"edges of {SLEW * 1e12:g} ps, Z into three inputs of {LOAD_CELL}, tables read at slews of "
             f"{TABLE_SLEW:g} ns and {TABLE_LOAD * 1e3:g} fF, each tried moved by 5 % or 2 ps towards more time",
             f"{'figure':<20} {'least ps':>9} {'table ps':>9} {'tried ps':>9}  verdict"]
    for figure, value, works, notes in rows:
        shown = picoseconds(value) if value is not None else "none"
        lines.append(f"{figure.name:<20} {shown:>9} {picoseconds(figure.table):>9} "
                     f"{picoseconds(figure.tried):>9}  {'works' if works else 'misses'}"
                     + ("  (" + ", ".join(notes) + ")" if notes else ""))
    for figure, _, _, _ in rows:
        if figure.table is None:
            lines.append(f"{figure.name}: {library} has no {figure.group}")
    lines.append(f"{FIGURE} = {misses}")
    return "\n".join(lines)


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    title = f"{BENCH}: {CELL} at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}"
    library = Path("lib") / f"gals12t__{corner}.lib"
    figures = read_library(ROOT / library)
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), title)
    with Session(text, folder, BENCH) as session:
        rows = measure(Trials(session, vdd), figures)
    return report(rows, title, library) + f"\n{BENCH}: {session.runs} runs"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m gals12t.release", file=sys.stderr)
        return 2
    try:
        print(run())
    except (ClearError, OSError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
