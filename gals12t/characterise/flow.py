# ============================================================================
# flow.py: probe runs, table runs and library figures
# ============================================================================

import dataclasses
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from gals12t.characterise import constraints, model, runs, tables
from gals12t.characterise.model import CharacteriseError, cases, groups
from gals12t.characterise.runs import Run
from gals12t.sizing import CORNERS
PROBE_LOADS = (60e-15, 180e-15)          # F, loads that find the largest load
PROBE_SETTLE = (1.5e-9, 0.06e-9 / 1e-15) # s, and s per F, each step of a probe run
SETTLE_FACTOR = 2.5                      # settle time over the slowest response
SETTLE_FLOOR = 0.3e-9                    # s
CAPACITANCE_SLEW = 2                     # slew index of the pin capacitance runs
LOAD_TOLERANCE = 0.05                    # largest-load transition against the limit
GROUP_DEVICES = 16                       # transistors in one table deck of small cells
CORRECTIONS = 2                          # reruns of a cell at a refined largest load


@dataclasses.dataclass(frozen=True)
class Event:
    """One input edge from one stable state, with every output it moves."""
    pin: str
    edge: str
    inputs: tuple
    state: bool
    moves: tuple                 # (output, edge)

    def path(self, cell):
        return cell.path_to(dict(self.inputs), self.state)


def events(cell):
    found, quiet = cases(cell)
    moved = defaultdict(list)
    for case in found:
        moved[(case.pin, case.edge, case.inputs, case.state)].append((case.output, case.out_edge))
    result = [Event(pin, edge, inputs, state, tuple(moves))
              for (pin, edge, inputs, state), moves in moved.items()]
    result += [Event(case.pin, case.edge, case.inputs, case.state, ()) for case in quiet]
    return result


def event_run(cell, event, slew, loads, settle, tag):
    path = event.path(cell)
    before = path[-1]
    after = dict(before, **{event.pin: event.edge == "rise"})
    state_after = cell.after(before, event.pin, event.state)
    return Run(cell, path, event.pin, event.edge, slew, dict(loads), settle,
               moves=dict(event.moves), levels=cell.outputs_at(before, event.state),
               finals=cell.outputs_at(after, state_after), tag=tag)


# ----------------------------------------------------------------------------
# Probe: the largest load and the settle time of each cell
# ----------------------------------------------------------------------------

def probe_runs(cells):
    found = []
    for cell in cells:
        for event in events(cell):
            if not event.moves:
                continue
            for load in PROBE_LOADS:
                settle = PROBE_SETTLE[0] + PROBE_SETTLE[1] * load
                loads = {output: load for output in cell.outputs}
                run = event_run(cell, event, tables.SLEW_RANGE[1], loads, settle, (event, load))
                # a probe reads only the delay and the transition, so it may
                # end before the output has fully settled
                run.finals = {}
                found.append(run)
    return found


def probe_figures(cells, probe, values):
    """Largest load of each output, and a settle time line for each cell."""
    slowest = defaultdict(dict)      # cell -> output -> load -> transition
    response = defaultdict(dict)     # cell -> load -> delay plus transition
    for run, measured in zip(probe, values):
        event, load = run.tag
        for output, _ in event.moves:
            key = output.lower()
            transition, delay = measured[f"s_{key}"], measured[f"d_{key}"]
            table = slowest[run.cell.name].setdefault(output, {})
            table[load] = max(table.get(load, 0.0), transition)
            response[run.cell.name][load] = max(response[run.cell.name].get(load, 0.0), delay + transition)
    figures = {}
    for cell in cells:
        if cell.name not in response:
            continue
        largest = {output: tables.largest_load(list(points.items()))
                   for output, points in slowest[cell.name].items()}
        (low, low_time), (high, high_time) = sorted(response[cell.name].items())
        slope = max((high_time - low_time) / (high - low), 0.0)
        figures[cell.name] = {"largest": largest, "settle": (low_time - slope * low, slope)}
    return figures


def settle_time(line, load):
    offset, slope = line
    return SETTLE_FLOOR + SETTLE_FACTOR * max(offset + slope * load, 0.0)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table_runs(cell, probe, standard):
    """Runs of one cell at one corner: every moving event over the grid,
    every event at the capacitance point, and every stable state held.
    The capacitance point is the standard load's column."""
    slews = tables.slews()
    every = events(cell)
    if any(event.moves for event in every) and not probe:
        raise CharacteriseError(f"{cell.name}: no probe figures for a cell with timing arcs")
    grids = {output: tables.loads(standard, largest) for output, largest in probe["largest"].items()} \
        if probe else {}
    column = grids[next(iter(grids))].index(tables.rounded(standard)) if grids else None
    found = []
    for event in every:
        points = ([(i, k) for i in range(tables.POINTS) for k in range(tables.POINTS)] if event.moves
                  else [(CAPACITANCE_SLEW, column)])
        for i, k in points:
            loads = {output: grid[k] for output, grid in grids.items()}
            settle = settle_time(probe["settle"], max(loads.values()))
            found.append(event_run(cell, event, slews[i], loads, settle, (event, i, k)))
    for inputs, state in cell.stable_states():
        settle = settle_time(probe["settle"], tables.LEAST_LOAD) if probe else 1e-9
        found.append(Run(cell, cell.path_to(inputs, state),
                         loads={output: tables.LEAST_LOAD for output in cell.outputs},
                         settle=settle, hold=runs.LEAKAGE_HOLD, finals=cell.outputs_at(inputs, state),
                         tag=("leakage", inputs, state)))
    return found, slews, grids, column


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def supply_energy(measured, vdd):
    """Energy drawn from VPWR and VPB over a run's window."""
    return -vdd * (measured["e_pwr"] + measured["e_pb"])


def leakage_figures(cell, found, vdd, where):
    leakage = []
    for run, measured in found:
        _, inputs, state = run.tag
        power = -vdd * (measured["i_pwr"] + measured["i_pb"])
        if power <= 0:
            raise CharacteriseError(f"{where}: {cell.name} leakage at {model.show(inputs)} is "
                                    f"{power:.3g} W, not positive")
        values = dict(inputs)
        if cell.state:
            values.update({output: level for output, level in cell.outputs_at(inputs, state).items()})
        leakage.append((values, power))
    return leakage


def figures(cell, corner, found, slews, grids, column, where):
    """Liberty figures of one cell from its table runs."""
    vdd = corner.vdd
    leaks = [(run, measured) for run, measured in found if run.pin is None]
    leakage = leakage_figures(cell, leaks, vdd, where)
    power_of = {(model.key(run.tag[1]), run.tag[2]): power for (run, _), (_, power) in zip(leaks, leakage)}
    # a cell without inputs has one state, given as the cell's figure alone
    result = {"leakage": leakage if cell.inputs else [],
              "cell_leakage": sum(power for _, power in leakage) / max(len(leakage), 1),
              "slews": slews, "loads": grids, "max_transition": tables.MAX_TRANSITION,
              "max_capacitance": {output: grid[-1] for output, grid in grids.items()},
              "capacitance": {}, "timing": {}, "energy": {}}
    if not cell.inputs:
        return result

    # per event and grid point
    measured_at = {}
    charges = defaultdict(lambda: defaultdict(list))
    for run, measured in found:
        if run.pin is None:
            continue
        event, i, k = run.tag
        after = dict(dict(event.inputs), **{event.pin: event.edge == "rise"})
        state_after = cell.after(dict(event.inputs), event.pin, event.state)
        window = run.stop - run.start
        energy = supply_energy(measured, vdd) - power_of[(model.key(after), state_after)] * window
        for output, edge in event.moves:
            if edge == "rise":
                energy -= run.loads[output] * vdd * vdd
        share = energy / len(event.moves) if event.moves else energy
        for output, edge in event.moves:
            key = output.lower()
            measured_at[(event, output, i, k)] = (measured[f"d_{key}"], measured[f"s_{key}"], share)
        if (i, k) == (CAPACITANCE_SLEW, column):
            sign = -1 if event.edge == "rise" else 1
            charge = sign * measured["q_in"]
            if charge <= 0:
                raise CharacteriseError(f"{where}: {runs.describe(run)}: input charge {charge:.3g} C "
                                        f"is not positive")
            charges[event.pin][event.edge].append(charge / vdd)
    for pin in cell.inputs:
        edges = {edge: sum(values) / len(values) for edge, values in charges[pin].items()}
        if set(edges) != {"rise", "fall"}:
            raise CharacteriseError(f"{where}: {cell.name} pin {pin} has no capacitance run of each edge")
        result["capacitance"][pin] = dict(edges, mean=(edges["rise"] + edges["fall"]) / 2)

    # timing groups, each entry from its slowest side state
    event_of = {(event.pin, event.edge, event.inputs, event.state): event for event, *_ in measured_at}
    for group in groups(cell):
        tables_of = {}
        for edge in group.edges():
            delays = [[0.0] * tables.POINTS for _ in range(tables.POINTS)]
            transitions = [[0.0] * tables.POINTS for _ in range(tables.POINTS)]
            for i in range(tables.POINTS):
                for k in range(tables.POINTS):
                    choices = []
                    for case in group.cases_for(edge):
                        event = matching(case, event_of, group.output)
                        delay, transition, _ = measured_at[(event, group.output, i, k)]
                        choices.append((event, delay, transition))
                    _, delays[i][k], transitions[i][k] = tables.slowest(choices)
            tables_of[edge] = (delays, transitions)
        result["timing"].setdefault(group.output, []).append((group, tables_of))

    # internal energy of each output and related pin, from the slowest side state
    for output in cell.outputs:
        for pin in cell.inputs:
            related = [key for key in measured_at if key[1] == output and key[0].pin == pin]
            if not related:
                continue
            energy = {}
            for edge in ("rise", "fall"):
                chosen = {key[0] for key in related if dict(key[0].moves)[output] == edge}
                if not chosen:
                    continue
                values = [[0.0] * tables.POINTS for _ in range(tables.POINTS)]
                for i in range(tables.POINTS):
                    for k in range(tables.POINTS):
                        entry = tables.slowest([(event, measured_at[(event, output, i, k)][0],
                                                 measured_at[(event, output, i, k)][2]) for event in chosen])
                        values[i][k] = entry[2]
                energy[edge] = values
            result["energy"].setdefault(output, {})[pin] = energy

    return result


def slowest_at_largest_slew(result, output):
    """The slowest transition of an output at the largest input slew, at
    each load of its grid."""
    rows = [transitions[-1] for group, tables_of in result["timing"].get(output, [])
            for _, transitions in tables_of.values()]
    return [max(column) for column in zip(*rows)]


def refined(result, grids):
    """A better largest load for each output whose last column misses the
    limit by more than the tolerance, from the last two columns."""
    found = {}
    for output, grid in grids.items():
        row = slowest_at_largest_slew(result, output)
        if abs(row[-1] - tables.MAX_TRANSITION) > LOAD_TOLERANCE * tables.MAX_TRANSITION:
            found[output] = tables.log_load(list(zip(grid[-2:], row[-2:])))
    return found


def check_largest(where, worst, largest):
    """max_capacitance is the load at which the slowest transition, at the
    largest input slew, reaches max_transition."""
    if abs(worst - tables.MAX_TRANSITION) > LOAD_TOLERANCE * tables.MAX_TRANSITION:
        raise CharacteriseError(f"{where}: transition {worst * 1e9:.4g} ns at the largest load "
                                f"{largest * 1e15:.4g} fF, not within {LOAD_TOLERANCE:.0%} of "
                                f"{tables.MAX_TRANSITION * 1e9:g} ns")


def matching(case, event_of, output):
    event = event_of.get((case.pin, case.edge, case.inputs, case.state))
    if event is None:
        raise CharacteriseError(f"no run for {case.pin} {case.edge} from {model.show(case.before())} "
                                f"to {output}")
    return event


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def probe_job(corner, cells, netlists, folder):
    started = time.monotonic()
    probe = probe_runs(cells)
    values = runs.simulate(corner, cells, probe, netlists, folder, runs.PROBE_STEP, runs.PROBE_OPTIONS) \
        if probe else []
    return probe_figures(cells, probe, values), len(probe), time.monotonic() - started


def run_group(corner, group, probes, standard, netlists, folder):
    """Runs of a group of cells in one deck; every cell of the group is in
    the circuit of every run, so groups hold small cells only."""
    found, grids = [], {}
    for cell in group:
        runs_of, slews, grid, column = table_runs(cell, probes.get(cell.name), standard)
        found += [run for run in runs_of if run.pin is not None]
        grids[cell.name] = (runs_of, slews, grid, column)
    found += [run for cell in group for run in grids[cell.name][0] if run.pin is None]
    values = dict(zip(map(id, found), runs.simulate(corner, group, found, netlists, folder))) if found else {}
    results = {}
    for cell in group:
        runs_of, slews, grid, column = grids[cell.name]
        measured = [(run, values[id(run)]) for run in runs_of]
        results[cell.name] = (figures(cell, corner, measured, slews, grid, column, folder), len(runs_of), grid)
    return results


def table_job(corner, group, probes, standard, netlists, folder):
    """A group's tables; a cell whose largest load misses the transition
    limit is run again alone at a load found from its own last columns."""
    started = time.monotonic()
    probes = {name: dict(probe) for name, probe in probes.items()}
    results = run_group(corner, group, probes, standard, netlists, folder)
    for attempt in range(1, CORRECTIONS + 1):
        again = [cell for cell in group if refined(results[cell.name][0], results[cell.name][2])]
        for index, cell in enumerate(again):
            count = results[cell.name][1]
            probes[cell.name]["largest"] = dict(probes[cell.name]["largest"],
                                                **refined(results[cell.name][0], results[cell.name][2]))
            rerun = run_group(corner, [cell], probes, standard, [netlists[group.index(cell)]],
                              Path(folder) / f"again_{attempt}_{cell.name}")
            result, number, grid = rerun[cell.name]
            results[cell.name] = (result, count + number, grid)
    done = {}
    for cell in group:
        result, number, grid = results[cell.name]
        for output in grid:
            check_largest(f"{folder}: {cell.name} {output}", slowest_at_largest_slew(result, output)[-1],
                          grid[output][-1])
        done[cell.name] = (result, number)
    return done, time.monotonic() - started


def constraint_job(corner, cell, probe, netlist, folder, standard):
    """Recovery, removal and pulse width tables of one cell, with the loads
    of their load axis (None for a cell whose state is not an output)."""
    started = time.monotonic()
    if not probe:
        raise CharacteriseError(f"{cell.name}: no probe figures for a cell with constraints")
    window = settle_time(probe["settle"], tables.LEAST_LOAD)
    loads = tables.loads(standard, probe["largest"][cell.loaded]) if cell.loaded else None
    found, boundaries, count = constraints.characterise(
        corner, cell, netlist, folder, window, window, loads=loads,
        settle_of=lambda load: settle_time(probe["settle"], load))
    return found, boundaries, count, time.monotonic() - started, loads


def groups_of(cells, limit=GROUP_DEVICES):
    """Cells packed into decks, the largest first; a cell over the limit
    has a deck of its own."""
    packed = []
    for cell in sorted(cells, key=lambda cell: -cell.devices):
        for group in packed:
            if sum(member.devices for member in group) + cell.devices <= limit:
                group.append(cell)
                break
        else:
            packed.append([cell])
    return packed


def characterise(cells, corners, extracted, out, standard, jobs, report=print):
    """Figures of every cell at every corner: a probe deck per corner, then
    table decks of cell groups, spread over a pool of workers with the
    largest groups first."""
    out = Path(out)
    logic = [cell for cell in cells if cell.inputs]
    netlist = {cell.name: Path(extracted) / f"{cell.name}.spice" for cell in cells}
    started = time.monotonic()
    count, records = 0, []
    results = {corner.name: {cell.name: {} for cell in cells} for corner in corners}
    packed = groups_of([cell for cell in cells if cell.logic])
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        probes = {pool.submit(probe_job, corner, logic, [netlist[cell.name] for cell in logic],
                              out / corner.name / "probe"): corner
                  for corner in corners}
        work, searches = {}, {}
        for future in as_completed(probes):
            corner = probes[future]
            probed, number, seconds = future.result()
            count += number
            records.append({"deck": "probe", "corner": corner.name, "runs": number, "seconds": seconds,
                            "devices": sum(cell.devices for cell in logic)})
            report(f"characterise {'probe':24} {corner.name:14} {number:5} runs {seconds:7.1f} s")
            for cell in cells:
                if constraints.races(cell):
                    folder = out / corner.name / f"{cell.name.split('__')[-1]}_constraints"
                    searches[pool.submit(constraint_job, corner, cell, probed.get(cell.name),
                                         netlist[cell.name], folder, standard)] = (corner, cell)
            for group in packed:
                folder = out / corner.name / "_".join(cell.name.split("__")[-1] for cell in group)
                work[pool.submit(table_job, corner, group, probed, standard,
                                 [netlist[cell.name] for cell in group], folder)] = corner
        found = {}
        for future in as_completed(searches):
            corner, cell = searches[future]
            tables_of, _, number, seconds, loads = future.result()
            found[(corner.name, cell.name)] = (tables_of, loads)
            count += number
            records.append({"deck": f"{cell.name} constraints", "corner": corner.name, "runs": number,
                            "seconds": seconds, "devices": cell.devices})
            report(f"characterise {cell.name + ' constraints':24} {corner.name:14} {number:5} runs {seconds:7.1f} s")
        for future in as_completed(work):
            corner = work[future]
            done, seconds = future.result()
            records.append({"deck": " ".join(done), "corner": corner.name, "seconds": seconds,
                            "runs": sum(number for _, number in done.values()),
                            "devices": sum(cell.devices for cell in cells if cell.name in done)})
            for name, (result, number) in done.items():
                tables_of, loads = found.get((corner.name, name), ({}, None))
                results[corner.name][name] = dict(result, constraints=tables_of, constraint_loads=loads,
                                                  constraint_slews=list(constraints.SLEWS))
                count += number
                report(f"characterise {name:24} {corner.name:14} {number:5} runs {seconds:7.1f} s")
    return results, count, time.monotonic() - started, records
