# ============================================================================
# toggle.py: toggle-margin bench of the T flip-flop
# ============================================================================

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "toggle" / "gals12t__tff_1.sp"
CELL = "gals12t__tff_1"
BENCH = "tff_race"
FIGURE = "margin_ps"

CLEAR   = 0.5e-9            # s, start of CLR's fall
FIRST   = 2e-9              # s, start of T's first ramp
PERIOD  = 2e-9              # s, from one change of T to the next
GUARD   = 0.1e-9            # s, levels are read this long before the next change
STEP    = 1e-12             # s, largest time step
SETTLED = 0.1               # share of the supply within which a level has settled

PINS = {"T": "t", "CLR": "clr", "Q": "q", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
FORK = ("tb", "tp")

# n1 and m2 are not counted as state variables, because they drive no gate
# that the fork reaches. A late branch meets the feedback only at y1 or y2.
STATE = ("y1", "y2")
MARKER = f"{BENCH} finished"


class ToggleError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Changes of T
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Change:
    edge: str               # of T
    before: str             # T CLR y1 y2
    after: str
    excites: tuple          # state variables that the change moves
    stage: str              # gate of the excited loop, printed for reference

    def level(self, net, state):
        return int(state[2 + STATE.index(net)])

    def direction(self, net):
        if net == "tb":
            return "fall" if self.edge == "rise" else "rise"
        if net == "tp":
            return self.edge
        return "rise" if self.level(net, self.after) else "fall"

    @property
    def name(self):
        return f"T {self.edge} from {self.before}"


CHANGES = (
    Change("rise", "0000", "1001", ("y2",), "m2"),
    Change("fall", "1001", "0011", ("y1",), "n1"),
    Change("rise", "0011", "1010", ("y2",), "m2"),
    Change("fall", "1010", "0000", ("y1",), "n1"),
)


def window(index):
    start = FIRST + index * PERIOD
    return start, start + PERIOD - GUARD


def checkpoints():
    """Time and expected y1, y2 and Q before each change and after the last."""
    points = []
    for index, change in enumerate(CHANGES):
        points.append((window(index)[0] - GUARD, change.before))
    points.append((window(len(CHANGES) - 1)[1], CHANGES[-1].after))
    return [(time, {"y1": int(state[2]), "y2": int(state[3]), "q": int(state[3])}) for time, state in points]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def measures():
    lines = []
    for index, change in enumerate(CHANGES, 1):
        start, end = window(index - 1)
        span = f"from={start:g} to={end:g}"
        lines.append(f"* {change.name}")
        for net in FORK:
            lines.append(f".meas tran fork_{net}_{index} when v(xdut.{net})=half "
                         f"{change.direction(net)}=last {span}")
        for net in change.excites:
            lines.append(f".meas tran state_{net}_{index} when v(xdut.{net})=half "
                         f"{change.direction(net)}=1 {span}")
        lines.append(f".meas tran stage_{change.stage}_{index} when v(xdut.{change.stage})=half cross=1 {span}")
        for net in STATE:
            if net not in change.excites:
                extreme = "min" if change.level(net, change.before) else "max"
                lines.append(f".meas tran hold_{net}_{index} {extreme} v(xdut.{net}) {span}")
    lines.append("* settled levels")
    for point, (time, levels) in enumerate(checkpoints()):
        for net in levels:
            probe = "v(q)" if net == "q" else f"v(xdut.{net})"
            lines.append(f".meas tran level_{net}_{point} find {probe} at={time:g}")
    return lines


def instance(netlist):
    """The XDUT line, wired by the port names of the netlist's subcircuit."""
    text = Path(netlist).read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [line.split() for line in lines if re.match(rf"\s*\.subckt\s+{CELL}\b", line, re.I)]
    if len(heads) != 1:
        raise ToggleError(f"{netlist}: {len(heads)} subcircuits {CELL}, expected 1")
    ports = [word for word in heads[0][2:] if "=" not in word]
    unknown = [port for port in ports if port.upper() not in PINS]
    if unknown or sorted(port.upper() for port in ports) != sorted(PINS):
        raise ToggleError(f"{netlist}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PINS)}")
    return f"XDUT {' '.join(PINS[port.upper()] for port in ports)} {CELL}"


def deck(header, netlist, title):
    if not DECK.is_file():
        raise ToggleError(f"{DECK}: bench not found")
    stop = window(len(CHANGES) - 1)[1] + GUARD
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param clear={CLEAR:g} first={FIRST:g} period={PERIOD:g}",
        instance(netlist),
        "",
        DECK.read_text().rstrip(),
        "",
        "* ----------------------------------------------------------------------------",
        "* Measurements",
        "* ----------------------------------------------------------------------------",
        "",
        *measures(),
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"echo {MARKER}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(Error\b(?!: measure)|Fatal|ERROR)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to find definition|Could not find|unknown subckt|"
                   r"Too (few|many) parameters", re.I)
FAILED = re.compile(r"^\s*Error: measure\s+(\S+)|^\s*\.meas\w*\s+\w+\s+(\S+).*failed!", re.I)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)


def names():
    return [line.split()[2].lower() for line in measures() if line.startswith(".meas")]


def parse(log, where):
    """Every measurement of the deck from its ngspice log."""
    if not log.strip():
        raise ToggleError(f"{where}: empty ngspice log")
    if not any(line.strip() == MARKER for line in log.splitlines()):
        raise ToggleError(f"{where}: the run did not finish (no line '{MARKER}')")
    wanted = set(names())
    failed, values = set(), {}
    for line in log.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
            continue
        if ERROR.search(line):
            raise ToggleError(f"{where}: ngspice error: {line.strip()[:200]}")
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in values:
            raise ToggleError(f"{where}: measurement {name} is printed twice")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise ToggleError(f"{where}: measurement {name} is garbled: {line.strip()[:120]!r}") from None
    for name in names():
        if name in failed:
            raise ToggleError(f"{where}: measurement {name} failed, so its net never crossed half the supply")
        if name not in values:
            raise ToggleError(f"{where}: measurement {name} is missing from the ngspice log")
        if not math.isfinite(values[name]):
            raise ToggleError(f"{where}: measurement {name} is not a finite number")
    return values


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    change: Change
    start: float            # s
    fork: dict              # net -> last crossing, s
    state: dict             # net -> first crossing, s
    stage: float            # s

    @property
    def last_fork(self):
        return max(self.fork, key=self.fork.get)

    @property
    def first_state(self):
        return min(self.state, key=self.state.get)

    @property
    def margin(self):
        return self.state[self.first_state] - self.fork[self.last_fork]


def check_levels(values, vdd):
    """y1, y2 and Q at every checkpoint, and every state variable that a
    change must not move."""
    for point, (time, levels) in enumerate(checkpoints()):
        for net, level in levels.items():
            value = values[f"level_{net}_{point}"]
            if abs(value - level * vdd) > SETTLED * vdd:
                raise ToggleError(f"{net} is {value:.3g} V at {time * 1e9:g} ns, expected {level * vdd:g} V "
                                  f"(state {'after the clear' if point == 0 else CHANGES[point - 1].after})")
    for index, change in enumerate(CHANGES, 1):
        for net in STATE:
            if net in change.excites:
                continue
            value = values[f"hold_{net}_{index}"]
            if (value < vdd / 2) if change.level(net, change.before) else (value > vdd / 2):
                raise ToggleError(f"{net} crosses half the supply on {change.name}, "
                                  f"which must not move it (reaches {value:.3g} V)")


def results(values, vdd):
    check_levels(values, vdd)
    found = []
    for index, change in enumerate(CHANGES, 1):
        found.append(Result(change, window(index - 1)[0],
                            {net: values[f"fork_{net}_{index}"] for net in FORK},
                            {net: values[f"state_{net}_{index}"] for net in change.excites},
                            values[f"stage_{change.stage}_{index}"]))
    return found


def least(found):
    return min(found, key=lambda result: result.margin)


def report(found, title):
    lines = [title, "times in ps from the start of each ramp of T",
             f"{'change':<20} {'tb':>8} {'tp':>8} {'n1/m2':>8} {'y1/y2':>8} {'margin':>8}"]
    for result in found:
        times = [result.fork["tb"], result.fork["tp"], result.stage, result.state[result.first_state]]
        cells = " ".join(f"{(time - result.start) * 1e12:8.2f}" for time in times)
        lines.append(f"{result.change.name:<20} {cells} {result.margin * 1e12:8.2f}")
    tightest = least(found)
    lines.append(f"least on {tightest.change.name}, from {tightest.last_fork} to {tightest.first_state}")
    lines.append(f"{FIGURE} = {tightest.margin * 1e12:.6g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ToggleError(f"{name} is not set; the bench runs under 'signoff sim' or 'signoff run'")
    return value


def simulate(text, folder):
    folder = Path(folder)
    (folder / f"{BENCH}.sp").write_text(text)
    settings = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{BENCH}.sp"], cwd=folder, env=settings,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise ToggleError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    where = folder / "ngspice.log"
    where.write_text(log)
    if done.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise ToggleError(f"{where}: ngspice exit code {done.returncode}: {tail}")
    return log, where


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    title = (f"{BENCH}: {CELL} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
             f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), title)
    log, where = simulate(text, folder)
    return report(results(parse(log, where), vdd), title)


def main():
    try:
        print(run())
    except (ToggleError, OSError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
