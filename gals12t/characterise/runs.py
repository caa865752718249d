# ============================================================================
# runs.py: ngspice decks of many transients after one model load
# ============================================================================

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

from gals12t.characterise.model import CharacteriseError, show
from gals12t.sizing import ERROR, SPICEINIT

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
OPTIONS = ".option num_threads=1 trtol=2 reltol=1e-4 chgtol=1e-16"
PROBE_OPTIONS = ".option num_threads=1"   # kit defaults: a probe only sizes the grid
PROBE_STEP = 100e-12             # s
MAX_STEP = 50e-12                # s, largest time step of every measured transient
EDGE = 20e-12                    # s, ramp of the edges that set up a state
START = 50e-12                   # s, first edge after the operating point
SLEW_SPAN = 0.6                  # 20% to 80% of a straight ramp
SETTLED = 0.02                   # share of the supply within which a level has settled
IDLE_LOAD = 1e-15                # F on the outputs of a cell that is not being run
PAD = 1e-3                       # s between the points that pad a waveform
LEAKAGE_HOLD = 100e-6            # s, hold of a leakage run
LEAKAGE_STEP = 10e-6             # s, largest time step of a leakage run
LEAKAGE_ABSTOL = 1e-15           # A

FAILED = re.compile(r"^\s*Error: measure\s+(\S+)|^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I)
VALUE = re.compile(r"^([a-z_]\w*)\s*=\s*(\S+)\s*$")
MARKER = "@@ run"


@dataclasses.dataclass
class Run:
    """One transient: a path of input vectors that sets up a state, then one
    measured edge on one pin, with a load on every output."""
    cell: object
    path: list                   # input vectors; the last is the state before the edge
    pin: str = None              # measured input, or None for a leakage run
    edge: str = None
    slew: float = 0.0            # s, 20% to 80%
    loads: dict = dataclasses.field(default_factory=dict)     # output -> F
    settle: float = 2e-9         # s, time given to each step
    hold: float = 0.0            # s, a leakage run's last state
    step: float = None           # s, largest time step if not the deck's
    moves: dict = dataclasses.field(default_factory=dict)     # output -> edge
    levels: dict = dataclasses.field(default_factory=dict)    # output -> level before
    finals: dict = dataclasses.field(default_factory=dict)    # output -> level after
    tag: object = None

    @property
    def ramp(self):
        return self.slew / SLEW_SPAN

    @property
    def start(self):
        return START + (len(self.path) - 1) * self.settle

    @property
    def stop(self):
        if self.pin is None:
            return self.start + self.hold
        return self.start + self.ramp + self.settle


def header(corner, netlists, options=OPTIONS):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    library = Path(root) / MODELS
    if not library.is_file():
        raise CharacteriseError(f"{library}: model library not found")
    lines = [f'.lib "{library}" {corner.section}', options, f".temp {corner.temp:g}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return lines


def waveform(run, pin):
    """PWL points of one input over the whole run."""
    level = run.path[0][pin]
    points = [(0.0, level)]
    for step, vector in enumerate(run.path[1:], 1):
        if vector[pin] != level:
            when = START + (step - 1) * run.settle
            points += [(when, level), (when + EDGE, vector[pin])]
            level = vector[pin]
    if pin == run.pin:
        target = run.edge == "rise"
        if target == level:
            raise CharacteriseError(f"{run.cell.name}: {pin} is already {int(level)} before its {run.edge}")
        points += [(run.start, level), (run.start + run.ramp, target)]
    return points


def padded(points, count, vdd):
    """PWL text of exactly count points, held at the last level, so that
    alter never changes the length of a source's vector within a deck."""
    last_time, last_level = points[-1]
    points = points + [(last_time + PAD * (index + 1), last_level) for index in range(count - len(points))]
    return " ".join(f"{time:.9g} {vdd if value else 0:g}" for time, value in points)


def instance(index, cell):
    """Each cell of a deck has supplies of its own, so that its energy and
    leakage are its own; the grounds are shared."""
    nets = [f"{port}_{index}" if port not in ("VGND", "VNB") else port for port in cell.ports]
    return f"x{index} " + " ".join(nets) + f" {cell.name}"


def circuit(cells, vdd, count):
    lines = ["vvgnd VGND 0 0", "vvnb VNB 0 0"]
    for index, cell in enumerate(cells):
        lines += [f"vvpwr_{index} VPWR_{index} 0 {vdd:g}", f"vvpb_{index} VPB_{index} 0 {vdd:g}"]
        lines.append(instance(index, cell))
        for pin in cell.inputs:
            lines.append(f"v{pin}_{index} {pin}_{index} 0 pwl({padded([(0.0, False)], count, vdd)})")
        for pin in cell.outputs:
            lines.append(f"c{pin}_{index} {pin}_{index} 0 1f")
    return lines


def measures(run, cells, vdd, step, count):
    """Control lines of one run and the names that it prints; every other
    cell of the deck is held still with its inputs low."""
    cell, lines, names = run.cell, [], []
    index = cells.index(cell)
    for other, each in enumerate(cells):
        for pin in each.inputs:
            shape = waveform(run, pin) if each is cell else [(0.0, False)]
            lines.append(f"alter @v{pin}_{other}[pwl] = [ {padded(shape, count, vdd)} ]")
        for pin in each.outputs:
            load = run.loads[pin] if each is cell else IDLE_LOAD
            lines.append(f"alter c{pin}_{other} = {load:.6g}")
    start, stop = run.start, run.stop
    if run.pin is None:
        lines.append(f"tran {LEAKAGE_STEP:.3g} {stop + LEAKAGE_STEP:.6g} 0 {LEAKAGE_STEP:.3g}")
        lines.append(f"meas tran i_pwr find i(vvpwr_{index}) at={stop:.6g}")
        lines.append(f"meas tran i_pb find i(vvpb_{index}) at={stop:.6g}")
        names += ["i_pwr", "i_pb"]
        for output in run.finals:
            lines.append(f"meas tran f_{output} find v({output}_{index}) at={stop:.6g}")
            names.append(f"f_{output}")
    else:
        # run a little past the window, so that a level read at its end is found
        step = run.step or step
        lines.append(f"tran {step:.3g} {stop + step:.6g} 0 {step:.3g}")
        node = f"{run.pin}_{index}"
        for output, level in run.levels.items():
            lines.append(f"meas tran l_{output} find v({output}_{index}) at={start:.6g}")
            names.append(f"l_{output}")
        for output, edge in run.moves.items():
            out = f"{output}_{index}"
            low, high = 0.2 * vdd, 0.8 * vdd
            first, second = (low, high) if edge == "rise" else (high, low)
            lines.append(f"meas tran d_{output} trig v({node}) val={vdd / 2:g} {run.edge}=1 td={start:.6g} "
                         f"targ v({out}) val={vdd / 2:g} {edge}=1 td={start:.6g}")
            lines.append(f"meas tran s_{output} trig v({out}) val={first:g} {edge}=1 td={start:.6g} "
                         f"targ v({out}) val={second:g} {edge}=1 td={start:.6g}")
            names += [f"d_{output}", f"s_{output}"]
        for output in run.finals:
            lines.append(f"meas tran f_{output} find v({output}_{index}) at={stop:.6g}")
            names.append(f"f_{output}")
        lines.append(f"meas tran e_pwr integ i(vvpwr_{index}) from={start:.6g} to={stop:.6g}")
        lines.append(f"meas tran e_pb integ i(vvpb_{index}) from={start:.6g} to={stop:.6g}")
        lines.append(f"meas tran q_in integ i(v{node}) from={start:.6g} to={stop:.6g}")
        names += ["e_pwr", "e_pb", "q_in"]
    names = [name.lower() for name in names]
    lines.append("print " + " ".join(names))
    lines.append("destroy all")
    return lines, names


def deck(corner, cells, runs, netlists, step=MAX_STEP, options=OPTIONS):
    lines = [f"* characterisation of {', '.join(cell.name for cell in cells)} at {corner.name}, "
             f"written by python -m gals12t.characterise", *header(corner, netlists, options)]
    count = max([len(waveform(run, pin)) for run in runs for pin in run.cell.inputs] + [1]) + 1
    lines += circuit(cells, corner.vdd, count)
    lines += [".control"]
    expected = []
    order = sorted(range(len(runs)), key=lambda number: runs[number].pin is None)
    if order != list(range(len(runs))):
        raise CharacteriseError("leakage runs must come last in a deck")
    for number, run in enumerate(runs):
        control, names = measures(run, cells, corner.vdd, step, count)
        # A node that a transistor holds only in subthreshold settles as 1/t,
        # and trapezoidal steps ring on it, so leakage is read at the end of a
        # long hold under Gear integration, with a current tolerance below
        # the picoampere leakage.
        if run.pin is None and (number == 0 or runs[number - 1].pin is not None):
            lines.append(f"option method=gear abstol={LEAKAGE_ABSTOL:g}")
        lines.append(f"echo {MARKER} {number}")
        lines += control
        expected.append(names)
    lines += [f"echo {MARKER} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# ----------------------------------------------------------------------------
# Running and reading
# ----------------------------------------------------------------------------

def describe(run):
    if run.pin is None:
        return f"{run.cell.name} leakage at {show(run.path[-1])}"
    loads = ", ".join(f"{output} {load * 1e15:.4g} fF" for output, load in run.loads.items())
    return (f"{run.cell.name} {run.pin} {run.edge} from {show(run.path[-1])}, "
            f"slew {run.slew * 1e9:.4g} ns, load {loads}")


def read_log(log, runs, expected, where):
    """Values of every run; a missing, failed or garbled measurement is an error."""
    if f"{MARKER} end" not in log:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise CharacteriseError(f"{where}: the deck did not finish: {tail}")
    parts = re.split(rf"^{MARKER} (\S+)\s*$", log, flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    results = []
    for number, (run, names) in enumerate(zip(runs, expected)):
        text = sections.get(str(number))
        if text is None:
            raise CharacteriseError(f"{where}: no output for run {number} ({describe(run)})")
        values, failed = {}, set()
        for line in text.splitlines():
            match = FAILED.match(line)
            if match:
                failed.add((match.group(1) or match.group(2)).lower())
                continue
            if ERROR.search(line):
                raise CharacteriseError(f"{where}: ngspice error in run {number} "
                                        f"({describe(run)}): {line.strip()[:160]}")
            match = VALUE.match(line.strip())
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CharacteriseError(f"{where}: run {number} ({describe(run)}): measurement "
                                            f"{match.group(1)} is garbled: {line.strip()[:80]!r}") from None
        for name in names:
            if name in failed:
                raise CharacteriseError(f"{where}: run {number} ({describe(run)}): measurement "
                                        f"{name} never crossed its threshold")
        for name in names:
            if name not in values:
                raise CharacteriseError(f"{where}: run {number} ({describe(run)}): measurement "
                                        f"{name} is missing from the ngspice output")
            if not math.isfinite(values[name]):
                raise CharacteriseError(f"{where}: run {number} ({describe(run)}): measurement "
                                        f"{name} is not a finite number")
        results.append(values)
    return results


def check_levels(run, values, vdd, where):
    """Outputs sit at their rails before the edge and after it."""
    for prefix, wanted, moment in (("l_", run.levels, "before the edge"), ("f_", run.finals, "at the end")):
        for output, level in wanted.items():
            value = values[f"{prefix}{output.lower()}"]
            if abs(value - (vdd if level else 0.0)) > SETTLED * vdd:
                raise CharacteriseError(f"{where}: {describe(run)}: {output} is {value:.3f} V {moment}, "
                                        f"expected {int(level)}")


def simulate(corner, cells, runs, netlists, folder, step=MAX_STEP, options=OPTIONS):
    """Run one deck in its own folder on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text, expected = deck(corner, cells, runs, netlists, step, options)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        # one stream, so that an error lands in the run that caused it
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    log = done.stdout
    where = folder / "ngspice.log"
    where.write_text(log)
    if done.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise CharacteriseError(f"{where}: ngspice exit code {done.returncode}: {tail}")
    results = read_log(log, runs, expected, where)
    for run, values in zip(runs, results):
        check_levels(run, values, corner.vdd, where)
    return results
