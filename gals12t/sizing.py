# ============================================================================
# sizing.py: logical-effort sizing study of the gals12t cells
# ============================================================================

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from gals12t import spice, template
from gals12t.docs import table
from gals12t.pcells import DEVICES, LayoutError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_LIBERTY = ROOT / "lib" / "gals12t__tt_025C_1v80.lib"
BENCHES = ROOT / "benches" / "sizing"
# The continuous models that signoff and the characteriser simulate with
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
STEP, STOP = "10p", "16n"


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Corners and limits
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (
    Corner("tt_025C_1v80", "tt", 1.80, 25),
    Corner("ss_100C_1v60", "ss", 1.60, 100),
    Corner("ss_n40C_1v60", "ss", 1.60, -40),
    Corner("ff_n40C_1v95", "ff", 1.95, -40),
)
TYPICAL = CORNERS[0]

UNIT = {"nfet": 650, "pfet": 1000}              # nm, the unit inverter
UNIT_WIDTH = UNIT["nfet"] + UNIT["pfet"]
FINGER = {kind: (650, widest) for kind, widest in template.WIDEST_FINGER.items()}
PIN_UNITS = 2                                   # unit inverters per input pin
LOAD_INPUTS = 3                                 # kit inv_2 inputs in the standard load
END_LENGTH = 0.32                               # um of contacted diffusion past a gate
RUN_WINDOW = (0.5e-9, 3.0e-9)
UPSIZE = 0.15                                   # delay gain that justifies a larger inner stage
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80"
KIT_INV2 = {"rise": 4.642e-15, "fall": 4.276e-15, "mean": 4.459e-15}   # inv_2 input in LIBERTY
LIBERTY_TOLERANCE = 0.10
CHECK_TOLERANCE = 0.20
EDGES = ("rise", "fall")


def flip(edge):
    return "fall" if edge == "rise" else "rise"


# ----------------------------------------------------------------------------
# Cells and arcs
# ----------------------------------------------------------------------------

CELLS = (
    "gals12t__inv_1",
    "gals12t__buf_2",
    "gals12t__branch_1",
    "gals12t__merge_1",
    "gals12t__rendezvous_1",
    "gals12t__tff_1",
    "gals12t__transfer_1",
    "gals12t__dffdet_1",
    "gals12t__dff2_1",
    "gals12t__tie_1",
)
DRAWN = ("gals12t__inv_1", "gals12t__merge_1")

# Nets of a bench instance that differ from the bench_pin pattern
PINS = {
    "early": {"INIT": "transfer_init", "CLR": "transfer_clr", "DONE": "early_done",
              "RUN": "early_run", "COMPLETE": "early_complete"},
    "late":  {"INIT": "transfer_init", "CLR": "transfer_clr", "DONE": "late_done",
              "RUN": "late_run", "COMPLETE": "late_complete"},
}


@dataclasses.dataclass(frozen=True)
class Arc:
    name: str
    cell: str
    bench: str
    path: tuple
    edge: str                # edge of path[0]
    start: float             # s, before the input edge
    note: str = ""
    output_edge: str = ""    # lumped arcs only

    @property
    def lumped(self):
        """The first hop of a lumped arc runs through stages that the study does
        not follow, and only the stage driving the output stage is predicted."""
        return bool(self.output_edge)

    @property
    def edges(self):
        if self.lumped:
            return [self.edge, flip(self.output_edge), self.output_edge]
        edges = [self.edge]
        for _ in self.path[1:]:
            edges.append(flip(edges[-1]))
        return edges

    @property
    def output(self):
        return self.path[-1]


def resolve(arc, sheet):
    """A lumped arc with the output stage's input net filled in."""
    if not arc.lumped or arc.path[1] != "*":
        return arc
    return dataclasses.replace(arc, path=(arc.path[0], output_input(sheet, arc.output), arc.output))


ARCS = (
    Arc("inv_a_rise", "gals12t__inv_1", "inv", ("A", "Y"), "rise", 1e-9, "A rises"),
    Arc("inv_a_fall", "gals12t__inv_1", "inv", ("A", "Y"), "fall", 3e-9, "A falls"),
    Arc("buf_a_rise", "gals12t__buf_2", "buf", ("A", "ab", "X"), "rise", 1e-9, "A rises"),
    Arc("buf_a_fall", "gals12t__buf_2", "buf", ("A", "ab", "X"), "fall", 3e-9, "A falls"),
    Arc("branch_x1_rise", "gals12t__branch_1", "branch", ("A", "x1b", "X1"), "rise", 1e-9, "A rises"),
    Arc("branch_x1_fall", "gals12t__branch_1", "branch", ("A", "x1b", "X1"), "fall", 3e-9, "A falls"),
    Arc("branch_x2_rise", "gals12t__branch_1", "branch", ("A", "x2b", "X2"), "rise", 1e-9, "A rises"),
    Arc("branch_x2_fall", "gals12t__branch_1", "branch", ("A", "x2b", "X2"), "fall", 3e-9, "A falls"),
    Arc("merge_nor_rise", "gals12t__merge_1", "merge", ("A", "nor_out", "Z"), "rise", 1e-9, "A rises, B low"),
    Arc("merge_nor_fall", "gals12t__merge_1", "merge", ("A", "nor_out", "Z"), "fall", 3e-9, "A falls, B low"),
    Arc("merge_and_rise", "gals12t__merge_1", "merge", ("A", "Z"), "rise", 7e-9, "A rises, B high"),
    Arc("merge_and_fall", "gals12t__merge_1", "merge", ("A", "Z"), "fall", 9e-9, "A falls, B high"),
    Arc("rdv_b_rise", "gals12t__rendezvous_1", "rdv", ("B", "maj_n", "Z"), "rise", 2e-9, "B rises, A high"),
    Arc("rdv_b_fall", "gals12t__rendezvous_1", "rdv", ("B", "maj_n", "Z"), "fall", 4e-9, "B falls, A low"),
    Arc("rdv_clr_rise", "gals12t__rendezvous_1", "rdv", ("CLR", "Z"), "rise", 7e-9, "CLR rises"),
    Arc("tff_q_rise", "gals12t__tff_1", "tff", ("T", "tb", "tp", "m2", "Q"), "rise", 2e-9, "T rises, Q rises"),
    Arc("tff_q_fall", "gals12t__tff_1", "tff", ("T", "tb", "m2", "Q"), "rise", 6e-9, "T rises, Q falls"),
    Arc("transfer_run_1", "gals12t__transfer_1", "late", ("INIT", "rnor", "run_i", "runb", "RUN"),
        "rise", 2e-9, "INIT rises, first token"),
    Arc("transfer_run_2", "gals12t__transfer_1", "late", ("INIT", "run_i", "runb", "RUN"),
        "fall", 9e-9, "INIT falls, second token"),
    Arc("transfer_end_1", "gals12t__transfer_1", "late", ("qd", "run_i", "runb", "RUN"),
        "rise", 2e-9, "qd rises, end of the first token"),
    Arc("transfer_end_2", "gals12t__transfer_1", "late", ("qd", "rnor", "run_i", "runb", "RUN"),
        "fall", 9e-9, "qd falls, end of the second token"),
    Arc("transfer_done_1", "gals12t__transfer_1", "late",
        ("DONE", "u_tb", "u_tp", "u_m2", "u_y2", "c_n", "COMPLETE"), "rise", 2e-9,
        "DONE rises after the re-arm, first token"),
    Arc("transfer_done_2", "gals12t__transfer_1", "late",
        ("DONE", "u_tb", "u_m2", "u_y2", "c_n", "COMPLETE"), "rise", 9e-9,
        "DONE rises after the re-arm, second token"),
    Arc("transfer_rearm_1", "gals12t__transfer_1", "early", ("l_y1", "c_n", "COMPLETE"),
        "rise", 2e-9, "re-arm after an early DONE, first token"),
    Arc("transfer_rearm_2", "gals12t__transfer_1", "early", ("l_y1", "c_n", "COMPLETE"),
        "fall", 9e-9, "re-arm after an early DONE, second token"),
    Arc("det_rise_q_rise", "gals12t__dffdet_1", "det", ("CLK", "*", "Q"), "rise", 2e-9, "CLK rises, Q rises", "rise"),
    Arc("det_rise_q_fall", "gals12t__dffdet_1", "det", ("CLK", "*", "Q"), "rise", 6e-9, "CLK rises, Q falls", "fall"),
    Arc("det_fall_q_rise", "gals12t__dffdet_1", "det", ("CLK", "*", "Q"), "fall", 8e-9, "CLK falls, Q rises", "rise"),
    Arc("det_fall_q_fall", "gals12t__dffdet_1", "det", ("CLK", "*", "Q"), "fall", 12e-9, "CLK falls, Q falls", "fall"),
    Arc("dff2_q0_rise", "gals12t__dff2_1", "dff2", ("CLK", "*", "Q0"), "rise", 2e-9, "CLK rises, Q0 rises", "rise"),
    Arc("dff2_q0_fall", "gals12t__dff2_1", "dff2", ("CLK", "*", "Q0"), "rise", 6e-9, "CLK rises, Q0 falls", "fall"),
    Arc("dff2_q1_rise", "gals12t__dff2_1", "dff2", ("CLK", "*", "Q1"), "rise", 6e-9, "CLK rises, Q1 rises", "rise"),
    Arc("dff2_q1_fall", "gals12t__dff2_1", "dff2", ("CLK", "*", "Q1"), "rise", 10e-9, "CLK rises, Q1 falls", "fall"),
)


def node(arc, net, ports):
    if net in ports:
        return PINS.get(arc.bench, {}).get(net, f"{arc.bench}_{net}").lower()
    return f"x{arc.bench}.{net}".lower()


# ----------------------------------------------------------------------------
# Stages of a schematic
# ----------------------------------------------------------------------------

RAILS = spice.RAILS


@dataclasses.dataclass
class Stage:
    output: str
    devices: list
    inputs: dict             # gate net -> equivalent gate width, nm at L = 0.15
    drive: dict              # edge -> drive relative to the unit inverter
    diffusion: int           # nm of device width on the output net
    factor: float = 1.0
    known: dict = dataclasses.field(default_factory=dict)

    def scaled(self, factor):
        return Stage(self.output, self.devices, {net: width * factor for net, width in self.inputs.items()},
                     {edge: drive * factor for edge, drive in self.drive.items()},
                     self.diffusion * factor, self.factor * factor, self.known)

    def through(self, edge, net):
        """Drive on an edge through the paths that the switching input opens."""
        if (edge, net) not in self.known:
            self.known[edge, net] = drive(self, edge, net)
        return self.known[edge, net] * self.factor


def gate_width(device):
    """Width of L = 0.15 gate with the same area."""
    return device.width * device.length / 150


def channel_group(sheet, output):
    try:
        return spice.channel_group(sheet, output)
    except LayoutError as error:
        raise SizingError(str(error)) from None


def worst_path(devices, output, kind, through=None):
    """Largest series resistance, in 1/nm, from the output to the rail of one
    device kind, over the paths that hold a device gated by the net through
    (any path if it is None). Fingers (devices of one gate between the same
    nets) are joined first; devices of different gates are separate branches."""
    branches = {}
    for device in devices:
        if device.kind == kind:
            key = (frozenset(device.nets()), device.gate)
            branches[key] = branches.get(key, 0) + device.width
    worst = None

    def walk(net, seen, resistance, used):
        nonlocal worst
        for (nets, gate), width in branches.items():
            if net not in nets:
                continue
            other = next(iter(nets - {net}), net)
            now = used or gate == through
            if other == RAILS[kind]:
                if through is None or now:
                    total = resistance + 1 / width
                    worst = total if worst is None else max(worst, total)
            elif other not in seen and other not in RAILS.values():
                walk(other, seen | {other}, resistance + 1 / width, now)

    walk(output, {output}, 0.0, False)
    return worst


def drive(current, edge, through=None):
    """Drive of a stage on one output edge relative to the unit inverter,
    through the switching input where it is known."""
    kind = "nfet" if edge == "fall" else "pfet"
    resistance = worst_path(current.devices, current.output, kind, through)
    if resistance is None:
        raise SizingError(f"stage {current.output} has no {kind} path to {RAILS[kind]}"
                          + (f" through {through}" if through else ""))
    return 1 / (resistance * UNIT[kind])


def output_input(sheet, output):
    if output not in stages(sheet):
        raise SizingError(f"{sheet.name}: no stage drives {output}")
    inputs = sorted(stages(sheet)[output].inputs)
    if len(inputs) != 1:
        raise SizingError(f"{sheet.name}: the stage driving {output} reads {' '.join(inputs)}, "
                          "not one net")
    return inputs[0]


def stage(sheet, output):
    group = channel_group(sheet, output)
    if not group:
        raise SizingError(f"{sheet.name}: no device drives {output}")
    inputs = {}
    for device in group:
        inputs[device.gate] = inputs.get(device.gate, 0) + gate_width(device)
    diffusion = sum(device.width for device in group if output in device.nets())
    current = Stage(output, group, inputs, {}, diffusion)
    try:
        current.drive = {edge: drive(current, edge) for edge in EDGES}
    except SizingError as error:
        raise SizingError(f"{sheet.name}: {error}") from None
    return current


def stages(sheet):
    """Every stage of a schematic by its output net, worked out once."""
    key = id(sheet)
    if key not in STAGES or STAGES[key][0] is not sheet:
        STAGES[key] = (sheet, {output: stage(sheet, output) for output in sorted(spice.stage_outputs(sheet))})
    return STAGES[key][1]


STAGES = {}


def input_widths(sheet, net, scale=None):
    """Gate width on a net, summed over every stage of the cell."""
    scale = scale or {}
    return sum(current.inputs.get(net, 0) * scale.get(output, 1) for output, current in stages(sheet).items())


def fingers(devices):
    """Devices of one gate between the same nets, as (kind, gate, count, width in nm)."""
    groups = {}
    for device in devices:
        key = (device.kind, device.gate, frozenset(device.nets()))
        groups.setdefault(key, []).append(device.width)
    return [(kind, gate, len(widths), widths) for (kind, gate, _), widths in groups.items()]


def split(kind, width):
    """A total width as equal fingers on the 5 nm grid inside the finger
    limits, with the finger count whose total comes nearest the target."""
    least, most = FINGER[kind]
    choices = []
    for count in {max(1, math.ceil(width / most - 1e-9)), max(1, math.floor(width / most + 1e-9))}:
        finger = min(most, max(least, 5 * round(width / count / 5)))
        choices.append((abs(count * finger - width), count, finger))
    _, count, finger = min(choices)
    return count, finger


def same_size(drawn, chosen, tolerance=0.05):
    """Finger counts equal and total widths within the tolerance."""
    return drawn[0] == chosen[0] and abs(drawn[0] * drawn[1] / (chosen[0] * chosen[1]) - 1) <= tolerance


def check_fingers(sheet):
    problems = []
    for device in sheet.devices.values():
        least, most = FINGER[device.kind]
        if not least <= device.width <= most:
            problems.append(f"{sheet.name}: {device.name} finger {device.width / 1000:g} um outside "
                            f"{least / 1000:g} to {most / 1000:g} um")
    return problems


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^\s*(Error\b(?!: measure)|Fatal|ERROR)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to find definition|Could not find|unknown subckt|"
                   r"Too (few|many) parameters", re.I)
FAILED = re.compile(r"^\s*Error: measure\s+(\S+)|^\s*\.meas\w*\s+\w+\s+(\S+).*failed!", re.I)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)")


def measure_names(text):
    return [match.group(1).lower() for match in re.finditer(r"^\s*\.meas\w*\s+\w+\s+(\S+)", text, re.M | re.I)]


def parse(text, names, where):
    """Named .meas values from an ngspice log; anything missing or garbled is an error."""
    if not text.strip():
        raise SizingError(f"{where}: empty ngspice output")
    failed = set()
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
        elif ERROR.search(line):
            raise SizingError(f"{where}: ngspice error: {line.strip()[:200]}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SizingError(f"{where}: measurement {match.group(1)} is garbled: "
                                  f"{line.strip()[:120]!r}") from None
    for name in names:
        if name in failed:
            raise SizingError(f"{where}: measurement {name} never reached its threshold")
        if name not in values:
            raise SizingError(f"{where}: measurement {name} is missing from the ngspice output")
        if not math.isfinite(values[name]):
            raise SizingError(f"{where}: measurement {name} is not a finite number")
    return values


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    library = Path(root) / MODELS
    if not library.is_file():
        raise SizingError(f"{library}: model library not found")
    return [f'.lib "{library}" {corner.section}',
            ".option seed=1",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            ".param half={vdd/2}",
            '.include "netlists.spice"']


def netlists(extracted, cells):
    """Unit inverter and kit inv_2 as extracted, and the schematics with an
    estimate of their source and drain diffusion."""
    lines = []
    for name, rename in (("gals12t__inv_1", "unit_inverter"), ("sky130_fd_sc_hd__inv_2", None)):
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise SizingError(f"{path}: extracted netlist not found; run "
                              f"'signoff extract signoff/gals12t.toml {name}'")
        text = path.read_text()
        if f".subckt {name}" not in text:
            raise SizingError(f"{path}: no subcircuit {name}")
        if rename:
            text = re.sub(rf"^(\.subckt|\.ends)\s+{name}\b", rf"\1 {rename}", text, flags=re.M)
        lines += [text.rstrip(), ""]
    for name, sheet in cells.items():
        lines.append(f".subckt {name} {' '.join(sheet.ports)}")
        for device in sheet.devices.values():
            width, length = device.width / 1000, device.length / 1000
            area, perimeter = width * END_LENGTH, 2 * (width + END_LENGTH)
            lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                         f"{DEVICES[device.kind]} "
                         f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
                         f"pd={perimeter:.4g} ps={perimeter:.4g}")
        lines += [".ends", ""]
    return "\n".join(lines) + "\n"


def arc_measures(arc, sheet):
    arc = resolve(arc, sheet)
    lines = []
    edges = arc.edges
    for index in range(len(arc.path) - 1):
        source = node(arc, arc.path[index], sheet.ports)
        target = node(arc, arc.path[index + 1], sheet.ports)
        lines.append(f".meas tran {arc.name}_{index + 1} trig v({source}) val=half {edges[index]}=1 "
                     f"td={arc.start:g} targ v({target}) val=half {edges[index + 1]}=1 td={arc.start:g}")
    return lines


def deck(corners, parts, extra=()):
    """One deck for corners that share a model section and a supply; each
    corner is a transient of its own after one load of the models, and a
    marker line closes its measurements in the log."""
    corners = list(corners)
    if len({(corner.section, corner.vdd) for corner in corners}) != 1:
        raise SizingError("corners of one deck must share the model section and the supply")
    lines = [f"* sizing deck at {', '.join(corner.name for corner in corners)}, written by python -m gals12t.sizing",
             *header(corners[0]), ""]
    for part in parts:
        path = BENCHES / part
        if not path.is_file():
            raise SizingError(f"{path}: bench not found")
        lines += [f"* ---- {part}", path.read_text().rstrip(), ""]
    lines += list(extra)
    lines += ["", ".control"]
    for index, corner in enumerate(corners):
        if index:
            lines.append(f"option temp={corner.temp:g}")
        lines += [f"tran {STEP} {STOP}", f"echo {MARKER} {corner.name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MARKER = "@@ corner"


def simulate(text, folder):
    """Run a deck in its own folder, one thread, and return the measurements
    of each of its corners."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    where = folder / "ngspice.log"
    where.write_text(log)
    if done.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SizingError(f"{where}: ngspice exit code {done.returncode}: {tail}")
    return split_corners(log, measure_names(text), re.findall(rf"^echo {MARKER} (\S+)$", text, re.M), where)


def split_corners(log, names, corners, where):
    """Measurements of each corner, from the log part that its marker closes."""
    parts, rest = {}, log
    for corner in corners:
        marker = f"{MARKER} {corner}"
        if marker not in rest:
            raise SizingError(f"{where}: the run of {corner} did not finish (no '{marker}' line)")
        text, rest = rest.split(marker, 1)
        parts[corner] = parse(text, names, f"{where} ({corner})")
    return parts


# ----------------------------------------------------------------------------
# Standard load and fit
# ----------------------------------------------------------------------------

def capacitance(values, name, vdd):
    """Input capacitance of each edge from the charge of its ramp."""
    rise, fall = -values[f"{name}_rise"] / vdd, values[f"{name}_fall"] / vdd
    for edge, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise SizingError(f"{name}: {edge} charge has the wrong sign ({value:.3g} F)")
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


@dataclasses.dataclass
class Fit:
    tau: dict                # edge or "mean" -> s
    p: dict
    low: float
    high: float
    residual: float          # largest deviation of a point from its line, relative

    def delay(self, edge, effort, parasitic=None):
        """Efforts under the lowest fanout are taken, since the parasitic term
        dominates there; efforts over the highest are refused."""
        if not 0 < effort <= self.high:
            raise SizingError(f"stage effort {effort:.3g} outside the fit's range, "
                              f"which ends at {self.high:g}")
        parasitic = self.p[edge] if parasitic is None else parasitic
        return self.tau[edge] * (effort + parasitic)


def line(points):
    if len({h for h, _ in points}) < 2:
        raise SizingError("a fit needs delays at two fanouts or more")
    count = len(points)
    mean_fanout = sum(h for h, _ in points) / count
    mean_delay = sum(d for _, d in points) / count
    slope = (sum((h - mean_fanout) * (d - mean_delay) for h, d in points)
             / sum((h - mean_fanout) ** 2 for h, _ in points))
    intercept = mean_delay - slope * mean_fanout
    if slope <= 0:
        raise SizingError(f"fitted tau {slope:.3g} s is not positive")
    residual = max(abs(d - (slope * h + intercept)) / d for h, d in points)
    return slope, intercept / slope, residual


def fit(delays):
    """tau and p of d = tau (h + p) from {edge: {h: delay}}, per edge and their mean."""
    tau, p, residual = {}, {}, 0.0
    fanouts = sorted(set(delays["rise"]) | set(delays["fall"]))
    if set(delays["rise"]) != set(delays["fall"]):
        raise SizingError("rise and fall delays are at different fanouts")
    mean = {h: (delays["rise"][h] + delays["fall"][h]) / 2 for h in fanouts}
    for edge, points in (("rise", delays["rise"]), ("fall", delays["fall"]), ("mean", mean)):
        tau[edge], p[edge], worst = line(sorted(points.items()))
        residual = max(residual, worst)
    return Fit(tau, p, fanouts[0], fanouts[-1], residual)


def fit_points(values):
    delays = {"rise": {}, "fall": {}}
    for name, value in values.items():
        match = re.fullmatch(r"fit_(rise|fall)_h(\d+)", name)
        if match:
            if value <= 0:
                raise SizingError(f"{name}: delay {value:.3g} s is not positive")
            delays[match.group(1)][int(match.group(2))] = value
    return delays


# ----------------------------------------------------------------------------
# Logical effort
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Model:
    fit: Fit
    unit: float              # F, input capacitance of the unit inverter
    load: float              # F, the standard load

    @property
    def per_nm(self):
        return self.unit / UNIT_WIDTH


def stage_delay(model, sheet, source, output, edge, scale=None, lumped=False):
    """Predicted delay of one stage, with its effort and parasitic delay. For a
    lumped hop only the last stage, the one driving the output net, counts."""
    scale = scale or {}
    if output not in stages(sheet):
        raise SizingError(f"{sheet.name}: no stage drives {output}")
    current = stages(sheet)[output]
    if lumped:
        source = sorted(current.inputs)[0]
    if source not in current.inputs:
        raise SizingError(f"{sheet.name}: {source} does not drive stage {output}")
    current = current.scaled(scale.get(output, 1))
    load = input_widths(sheet, output, scale) * model.per_nm
    if output in sheet.ports:
        load += model.load
    strength = current.drive[edge] if lumped else current.through(edge, source)
    effort = load / (strength * model.unit)
    parasitic = model.fit.p[edge] * current.diffusion / UNIT_WIDTH / strength
    logical = current.inputs[source] / UNIT_WIDTH / strength
    try:
        delay = model.fit.delay(edge, effort, parasitic)
    except SizingError as error:
        raise SizingError(f"{sheet.name}: stage {output} from {source}: {error}") from None
    return {"stage": output, "input": source, "edge": edge, "effort": effort, "logical": logical,
            "electrical": effort / logical, "parasitic": parasitic, "delay": delay, "lumped": lumped}


def predict(model, sheet, arc, scale=None):
    arc = resolve(arc, sheet)
    edges = arc.edges
    return [stage_delay(model, sheet, arc.path[index], arc.path[index + 1], edges[index + 1], scale,
                        arc.lumped and index == 0)
            for index in range(len(arc.path) - 1)]


def arc_delay(model, sheet, arc, scale=None):
    return sum(stage_entry["delay"] for stage_entry in predict(model, sheet, arc, scale))


def input_pins(sheet):
    """Ports that only reach gates; a port on a channel is an output."""
    channel = {net for device in sheet.devices.values() for net in device.nets()}
    gates = {device.gate for device in sheet.devices.values()}
    return [port for port in sheet.ports[:-4] if port in gates and port not in channel]


def pin_widths(sheet, scale=None):
    return {pin: input_widths(sheet, pin, scale) for pin in input_pins(sheet)}


def optimum(model, sheet, output, arcs, steps=100):
    """Scale of the output stage that gives the least mean delay of its arcs,
    inside the pin limit and the finger minimum."""
    group = stage(sheet, output)
    least = max(FINGER[kind][0] / sum(widths) for kind, _, _, widths in fingers(group.devices))
    limit = PIN_UNITS * UNIT_WIDTH
    best = None

    def mean(factor):
        scale = {output: factor}
        if any(width > limit + 1e-6 for width in pin_widths(sheet, scale).values()):
            return None
        try:
            return sum(arc_delay(model, sheet, arc, scale) for arc in arcs) / len(arcs)
        except SizingError:
            return None

    # coarse grid, then a fine one around the best point
    grid = [least * (1 + 7 * index / steps) for index in range(steps + 1)]
    for _ in range(2):
        for factor in grid:
            value = mean(factor)
            if value is not None and (best is None or value < best[1]):
                best = (factor, value)
        if best is None:
            break
        step = grid[1] - grid[0]
        grid = [max(least, best[0] + step * (index / steps * 2 - 1)) for index in range(steps + 1)]
    if best is None:
        raise SizingError(f"{sheet.name}: no size of stage {output} keeps every stage inside the fit")
    return best


def study_widths(group, factor):
    rows = []
    for kind, gate, count, widths in fingers(group.devices):
        rows.append((kind, gate, (count, widths[0]), split(kind, sum(widths) * factor)))
    return rows


def upsize_gain(model, sheet, arcs):
    """Relative change of the mean arc delay when the stage before the output
    stage is doubled, or None where that stage is an input stage at the pin
    limit or there is none."""
    # A flip-flop's driver sits in its latch, whose input the study does not follow
    if any(arc.lumped for arc in arcs):
        return None
    before = {resolve(arc, sheet).path[-2] for arc in arcs if len(arc.path) > 2}
    before -= set(sheet.ports)
    if not before:
        return None
    scale = {net: 2 for net in before}
    if any(width > PIN_UNITS * UNIT_WIDTH + 1e-6 for width in pin_widths(sheet, scale).values()):
        return None
    try:
        return (sum(arc_delay(model, sheet, arc, scale) for arc in arcs)
                / sum(arc_delay(model, sheet, arc) for arc in arcs) - 1)
    except SizingError:
        return None


# ----------------------------------------------------------------------------
# Transfer element
# ----------------------------------------------------------------------------

def narrower_wider(widths):
    if len(widths) < 2:
        raise SizingError("RUN needs two consecutive tokens")
    return min(widths), max(widths)


def behaviour(values, vdd):
    """Problems with the order of events of the two-token Transfer bench."""
    problems = []
    low, high = 0.1 * vdd, 0.9 * vdd
    value = lambda name: values[f"early_{name}"]
    for name, level in (("clear_run", 0), ("clear_complete", 0), ("clear_l_y2", 0), ("clear_l_y1", 1),
                        ("clear_u_y2", 0), ("clear_u_y1", 1)):
        if (value(name) > low) if level == 0 else (value(name) < high):
            problems.append(f"while CLR is high {name[6:]} is {value(name):.2f} V, expected {level}")
    next_token = {1: value("init_2"), 2: math.inf}
    for token in (1, 2):
        at = lambda name: value(f"{name}_{token}")
        order = [("INIT", at("init")), ("RUN rise", at("run_rise")), ("l_y2 toggle", at("l_y2")),
                 ("RUN fall", at("run_fall")), ("l_y1 re-arm", at("l_y1"))]
        for (first, when_first), (second, when_second) in zip(order, order[1:]):
            if not when_first < when_second:
                problems.append(f"token {token}: {second} at {when_second * 1e9:.3f} ns is not after "
                                f"{first} at {when_first * 1e9:.3f} ns")
        if not at("run_rise") < at("done") < at("u_y2"):
            problems.append(f"token {token}: DONE does not follow RUN or u_y2 does not follow DONE")
        if not at("done") < at("run_fall"):
            problems.append(f"token {token}: DONE rises after RUN has fallen, so the hold-back is not exercised")
        last = max(at("u_y2"), at("l_y1"))
        if not last < at("complete") < next_token[token]:
            problems.append(f"token {token}: COMPLETE at {at('complete') * 1e9:.3f} ns is not after "
                            f"both u_y2 and the re-arm ({last * 1e9:.3f} ns) and before the next token")
    if value("quiet_run_1") > low or value("quiet_run_2") > low:
        problems.append("RUN pulses again after a token has ended")
    if value("hold_complete") < high:
        problems.append("COMPLETE does not stay high between the tokens")
    if value("end_complete") > low:
        problems.append("COMPLETE does not return low after the second token")
    return problems


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def schematics(folder, names=CELLS):
    found = {}
    for name in names:
        path = Path(folder) / name / f"{name}.spice"
        if not path.is_file():
            raise SizingError(f"{path}: schematic not found")
        try:
            found[name] = spice.read(path)
        except LayoutError as error:
            raise SizingError(str(error)) from None
    return found


def unsized(folder):
    """Cells outside the study whose schematic holds no device."""
    names = sorted(path.name for path in Path(folder).iterdir()
                   if path.is_dir() and path.name not in CELLS and (path / f"{path.name}.spice").is_file())
    return [name for name, sheet in schematics(folder, names).items() if not sheet.devices]


def typical_parts(cells):
    parts = ["common.sp", "capacitance.sp", "fit.sp", "check.sp"]
    # Every cell with an arc has a bench, and the tie cell has neither.
    benched = [name for name in cells if any(arc.cell == name for arc in ARCS)]
    for name in benched:
        if not (BENCHES / f"{name}.sp").is_file():
            raise SizingError(f"{BENCHES / name}.sp: bench not found")
    parts += [f"{name}.sp" for name in benched]
    if "gals12t__transfer_1" in cells:
        parts.append("gals12t__transfer_1.late.sp")
    return parts


def run_all(out, cells, jobs):
    """Every deck, each in its own run folder; the typical one also holds the
    stage measurements of every arc."""
    arcs = [arc for arc in ARCS if arc.cell in cells]
    extra = ["* ---- stage delays of the arcs"]
    for arc in arcs:
        extra += arc_measures(arc, cells[arc.cell])
    decks = {TYPICAL.name: deck([TYPICAL], typical_parts(cells), extra)}
    if "gals12t__transfer_1" in cells:
        for name, group in run_groups().items():
            decks[name] = deck(group, ["common.sp", "gals12t__transfer_1.sp"])
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, text, Path(out) / name): name for name, text in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            results.update(future.result())
    return results


def run_groups():
    """The other corners by run folder, those that share models and supply together."""
    groups = {}
    for corner in CORNERS[1:]:
        groups.setdefault((corner.section, corner.vdd), []).append(corner)
    return {folder_name(group): group for group in groups.values()}


def folder_name(group):
    if len(group) == 1:
        return group[0].name
    return f"{group[0].section}_{group[0].vdd:.2f}".replace(".", "v")


def run_folder(corner):
    if corner is TYPICAL:
        return TYPICAL.name
    return next(name for name, group in run_groups().items() if corner in group)


def study(values, cells):
    """Every figure of the study from the measured values of each corner."""
    typical = values[TYPICAL.name]
    vdd = TYPICAL.vdd
    result = {"capacitance": {name: capacitance(typical, f"cin_{name}", vdd)
                              for name in ("inv2", "inv2_fo3", "inv1", "inv1_fo3", "sch_fo3")}}
    result["settled"] = {name: -typical[f"cin_{name}_settled"] / vdd for name in ("inv2", "inv1")}
    kit = result["capacitance"]["inv2"]
    unit = result["capacitance"]["inv1_fo3"]
    load = LOAD_INPUTS * kit["mean"]
    result["standard_load"] = {edge: LOAD_INPUTS * kit[edge] for edge in ("rise", "fall", "mean")}
    result["unit"] = unit

    points = fit_points(typical)
    fitted = fit(points)
    result["fit"] = {"points": points, "tau": fitted.tau, "p": fitted.p, "range": [fitted.low, fitted.high],
                     "residual": fitted.residual,
                     "strength": UNIT["pfet"] / UNIT["nfet"] * fitted.tau["rise"] / fitted.tau["fall"]}
    model = Model(fitted, unit["mean"], load)
    result["check"] = {edge: {"predicted": fitted.delay(edge, load / unit["mean"]),
                              "measured": typical[f"check_{edge}"]} for edge in EDGES}

    arcs, outputs = [], []
    for arc in ARCS:
        if arc.cell not in cells:
            continue
        sheet = cells[arc.cell]
        arc = resolve(arc, sheet)
        stage_delays = predict(model, sheet, arc)
        for index, entry in enumerate(stage_delays, 1):
            entry["measured"] = typical[f"{arc.name}_{index}"]
        arcs.append({"arc": arc, "stages": stage_delays,
                     "predicted": sum(entry["delay"] for entry in stage_delays),
                     "measured": sum(entry["measured"] for entry in stage_delays)})
    for name, sheet in cells.items():
        for output in sheet.ports[:-4]:
            own = [arc for arc in ARCS if arc.cell == name and arc.output == output]
            if not own or output not in spice.stage_outputs(sheet):
                continue
            group = stage(sheet, output)
            factor, mean = optimum(model, sheet, output, own)
            outputs.append({"cell": name, "output": output, "stage": group,
                            "factor": factor, "mean": mean,
                            "widths": study_widths(group, factor),
                            "gain": upsize_gain(model, sheet, own),
                            "pins": pin_widths(sheet)})
    result["arcs"], result["outputs"] = arcs, outputs

    runs = {}
    for corner in CORNERS:
        if corner.name in values and "early_run_width_1" in values[corner.name]:
            measured = values[corner.name]
            widths = [measured["early_run_width_1"], measured["early_run_width_2"]]
            runs[corner.name] = {"widths": widths, "range": narrower_wider(widths),
                                 "problems": behaviour(measured, corner.vdd)}
    result["run"] = runs
    result["late"], result["late_lead"] = [], {}
    if "late_done_1" in typical:
        result["late"] = late_problems(typical)
        result["late_lead"] = {token: typical[f"late_done_{token}"] - typical[f"late_l_y1_{token}"]
                               for token in (1, 2)}
    return result


def pin_problems(sheet):
    limit = PIN_UNITS * UNIT_WIDTH
    return [f"{sheet.name}: pin {pin} has {width / 1000:.3f} um of gate, over {limit / 1000:g} um"
            for pin, width in pin_widths(sheet).items() if width > limit + 1e-6]


def run_problems(corner, narrow, wide):
    if narrow < RUN_WINDOW[0] or wide > RUN_WINDOW[1]:
        return [f"{corner}: RUN {narrow * 1e9:.3f} to {wide * 1e9:.3f} ns, outside "
                f"{RUN_WINDOW[0] * 1e9:g} to {RUN_WINDOW[1] * 1e9:g} ns"]
    return []


def late_problems(values):
    """The late Transfer instance must see DONE after its re-arm, or its
    arcs are not the DONE arcs that the study reports."""
    return [f"token {token}: the late DONE at {values[f'late_done_{token}'] * 1e9:.3f} ns comes before "
            f"the re-arm at {values[f'late_l_y1_{token}'] * 1e9:.3f} ns"
            for token in (1, 2) if values[f"late_done_{token}"] <= values[f"late_l_y1_{token}"]]


def failures(result, cells):
    found = []
    for name, sheet in cells.items():
        found += check_fingers(sheet)
        found += pin_problems(sheet)
    for corner, entry in result["run"].items():
        found += run_problems(corner, *entry["range"])
        found += [f"{corner}: {problem}" for problem in entry["problems"]]
    found += [f"{TYPICAL.name}: {problem}" for problem in result.get("late", [])]
    for entry in result["outputs"]:
        if entry["cell"] in DRAWN:
            continue
        for kind, gate, drawn, chosen in entry["widths"]:
            if not same_size(drawn, chosen):
                found.append(f"{entry['cell']}: {entry['output']} {kind} on {gate} schematic "
                             f"{drawn[0]} x {drawn[1] / 1000:g} um, study {chosen[0]} x {chosen[1] / 1000:g} um")
    return found


# ----------------------------------------------------------------------------
# Results and document
# ----------------------------------------------------------------------------

def three(value):
    """Three significant digits, without an exponent in the usual ranges."""
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def fingers_text(size):
    count, width = size
    return f"{count} x {width / 1000:g}"


def widths_text(rows, which):
    return ", ".join(f"{'N' if kind == 'nfet' else 'P'} {gate} {fingers_text(row[which])}"
                     for kind, gate, *row in rows)


def record(result):
    """The study's figures as plain data, in SI units."""
    return {
        "capacitance": result["capacitance"],
        "settled": result["settled"],
        "standard_load": result["standard_load"],
        "unit": result["unit"],
        "fit": {key: value for key, value in result["fit"].items() if key != "points"}
        | {"points": {edge: {str(h): d for h, d in points.items()}
                      for edge, points in result["fit"]["points"].items()}},
        "check": result["check"],
        "arcs": [{"name": entry["arc"].name, "cell": entry["arc"].cell, "path": list(entry["arc"].path),
                  "edges": entry["arc"].edges, "note": entry["arc"].note,
                  "predicted": entry["predicted"], "measured": entry["measured"],
                  "stages": [{key: value for key, value in stage.items()} for stage in entry["stages"]]}
                 for entry in result["arcs"]],
        "outputs": [{"cell": entry["cell"], "output": entry["output"], "factor": entry["factor"],
                     "mean": entry["mean"], "gain": entry["gain"], "pins": entry["pins"],
                     "widths": [{"kind": kind, "gate": gate, "drawn": list(drawn), "study": list(chosen)}
                                for kind, gate, drawn, chosen in entry["widths"]]}
                    for entry in result["outputs"]],
        "run": {corner: {"widths": entry["widths"], "narrower": entry["range"][0], "wider": entry["range"][1],
                         "problems": entry["problems"]} for corner, entry in result["run"].items()},
    }


def gate_table(result, cells):
    """Logical effort and parasitic delay of every stage on an arc, through
    the arc's input."""
    seen, rows = set(), []
    for entry in result["arcs"]:
        arc = entry["arc"]
        for stage_entry in entry["stages"]:
            key = (arc.cell, stage_entry["stage"], stage_entry["input"], stage_entry["lumped"])
            if key in seen:
                continue
            seen.add(key)
            current = stages(cells[arc.cell])[stage_entry["stage"]]
            width = current.inputs[stage_entry["input"]] / UNIT_WIDTH
            strength = {edge: current.drive[edge] if stage_entry["lumped"]
                        else current.through(edge, stage_entry["input"]) for edge in EDGES}
            parasitic = {edge: result["fit"]["p"][edge] * current.diffusion / UNIT_WIDTH / strength[edge]
                         for edge in EDGES}
            rows.append((short(arc.cell), stage_entry["stage"], stage_entry["input"],
                         three(width / strength["rise"]), three(width / strength["fall"]),
                         three(parasitic["rise"]), three(parasitic["fall"])))
    return rows


RUN_COMMAND = "``make sizing`` (``python -m gals12t.sizing``)"
WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 6: "six", 8: "eight"}
EDGE_WORDS = {"rise": "rising", "fall": "falling", "mean": "mean"}
ORDINALS = {1: "first", 2: "second"}
SPEEDS = {"ss": "slow", "ff": "fast"}
KINDS = {"nfet": "NMOS", "pfet": "PMOS"}
FEMTO, PICO, NANO = 1e15, 1e12, 1e9


def delay_line(sheet):
    """Stage count and channel length of the long-channel stages."""
    long = [current for current in stages(sheet).values()
            if all(device.length > 150 for device in current.devices)]
    lengths = {device.length for current in long for device in current.devices}
    if len(lengths) != 1:
        raise SizingError(f"{sheet.name}: delay line stages of lengths {sorted(lengths)}")
    return len(long), lengths.pop()


def prose(*sentences):
    """One paragraph, wrapped, with the blank line after it."""
    return textwrap.wrap(" ".join(sentences), 78, break_on_hyphens=False) + [""]


def heading(text):
    return [text, "=" * len(text), ""]


def short(cell):
    return cell.replace("gals12t__", "")


def series(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def capital(text):
    return text[:1].upper() + text[1:]


# ----------------------------------------------------------------------------
# Conclusions
# ----------------------------------------------------------------------------

def offset(value, reference):
    """Signed difference from a reference in words, such as '1.64 % above'."""
    change = (value / reference - 1) * 100
    if change == 0:
        return "equal to"
    return f"{three(abs(change))} % {'above' if change > 0 else 'below'}"


def outside(differences, tolerance):
    """Keys whose relative difference exceeds the tolerance either way."""
    return [key for key, difference in differences.items() if abs(difference) > tolerance]


def liberty_sentence(measured):
    mean, rise, fall = (measured[edge] for edge in ("mean", "rise", "fall"))
    differences = {edge: measured[edge] / KIT_INV2[edge] - 1 for edge in ("mean", "rise", "fall")}
    far = outside(differences, LIBERTY_TOLERANCE)
    limit = f"{LIBERTY_TOLERANCE * 100:g} %"
    if far:
        figures = "figure" if len(far) == 1 else "figures"
        verdict = f"with the {series(EDGE_WORDS[edge] for edge in far)} {figures} outside {limit}"
    else:
        verdict = f"each inside {limit}"
    return (f"The kit's Liberty library {LIBERTY} gives {three(KIT_INV2['mean'] * FEMTO)} fF per input, "
            f"and the measured figure is {offset(mean, KIT_INV2['mean'])} it, "
            f"{offset(rise, KIT_INV2['rise'])} it on the rising edge and "
            f"{offset(fall, KIT_INV2['fall'])} it on the falling one, {verdict}.")


def loaded_sentence(loaded, unloaded):
    """The kit cell's input with its output loaded against open."""
    sentence = f"With its output driving three inv_2 the kit cell's input is {three(loaded * FEMTO)} fF"
    if loaded < unloaded:
        return (sentence + ", because a loaded output moves less during the ramp and couples less "
                "charge back through the gate to drain capacitance.")
    return sentence + f", no less than the {three(unloaded * FEMTO)} fF with its output open."


def schematic_sentence(schematic, extracted):
    """The schematic unit inverter's input against the extracted one's."""
    sentence = f"The schematic inverter with its diffusion estimate has {three(schematic * FEMTO)} fF"
    if schematic < extracted:
        return sentence + ", because the extracted netlist also holds the wiring of the drawn cell."
    return sentence + ", no less than the extracted netlist with the wiring of the drawn cell."


def fanout_position(fanout, low, high):
    """Where a fanout lies against the fitted ones."""
    span = f"the fitted fanouts of {low:g} to {high:g}"
    if low <= fanout <= high:
        return f"inside {span} (an interpolation)"
    return f"{'under' if fanout < low else 'over'} {span} (an extrapolation)"


def check_sentence(check):
    """The check stage's delays against the two limits of its test."""
    measured = {edge: check[edge]["measured"] for edge in EDGES}
    predicted = {edge: check[edge]["predicted"] for edge in EDGES}
    far = outside({edge: measured[edge] / predicted[edge] - 1 for edge in EDGES}, CHECK_TOLERANCE)
    crossed = [edge for edge in EDGES
               if not abs(predicted[edge] - measured[edge]) < abs(predicted[edge] - measured[flip(edge)])]
    limit = f"{CHECK_TOLERANCE * 100:g} %"
    failures = []
    if len(far) == 1:
        failures.append(f"the {EDGE_WORDS[far[0]]} delay lies outside {limit} of its prediction")
    elif far:
        failures.append(f"both delays lie outside {limit} of their predictions")
    if len(crossed) == 1:
        failures.append(f"the {EDGE_WORDS[crossed[0]]} prediction is nearer the other edge's measurement")
    elif crossed:
        failures.append("each prediction is nearer the other edge's measurement")
    if not failures:
        return "Both hold."
    return capital(", and ".join(failures)) + "."


def largest_shortening(outputs):
    """The output whose doubled driver shortens the mean delay most, among
    the cells that the study sizes, or None."""
    inner = [entry for entry in outputs if entry["gain"] is not None and entry["cell"] not in DRAWN]
    return min(inner, key=lambda entry: entry["gain"], default=None)


def upsize_sentence(outputs):
    entry = largest_shortening(outputs)
    if entry is None:
        return "No cell sized here has a driver of its output stage that the study follows."
    shortening = -entry["gain"]
    where = f"{entry['cell']} ({entry['output']})"
    if shortening <= 0:
        return ("In the cells sized here a doubled driver shortens no mean delay, "
                "so every inner stage stays at the unit widths.")
    verdict = ("so every inner stage stays at the unit widths" if shortening <= UPSIZE
               else "which calls for a larger inner stage")
    return f"In the cells sized here the largest shortening is {three(shortening * 100)} %, in {where}, {verdict}."


def whole_arcs(arcs):
    """Arcs predicted over every stage of their path."""
    return [entry for entry in arcs if not entry["arc"].lumped]


def under_sentence(arcs):
    whole = whole_arcs(arcs)
    under = [entry for entry in whole if entry["measured"] < entry["predicted"]]
    start = ("The prediction uses the extracted unit inverter's tau, p and input capacitance, which "
             "include the drawn cell's wiring, while the schematics have none")
    count = f"{len(under)} of the {len(whole)} arcs predicted over their whole path measure under the prediction"
    if 2 * len(under) > len(whole):
        return f"{start}, so {count}."
    return f"{start}, yet only {count}."


def slow_outputs(arcs):
    """Output stages measured slower than predicted, in the order of the
    arcs, as (cell, output, output edges of the slow arcs, output edges of
    the other arcs, count of slow arcs whose driver has the higher effort)."""
    found = {}
    for entry in arcs:
        arc, last = entry["arc"], entry["stages"][-1]
        tally = found.setdefault((arc.cell, arc.output), {"slow": [], "fast": [], "steeper": 0})
        if last["measured"] > last["delay"]:
            tally["slow"].append(last["edge"])
            if len(entry["stages"]) > 1 and entry["stages"][-2]["effort"] > last["effort"]:
                tally["steeper"] += 1
        else:
            tally["fast"].append(last["edge"])
    return [(cell, output, tally["slow"], tally["fast"], tally["steeper"])
            for (cell, output), tally in found.items() if tally["slow"]]


def slow_sentence(arcs):
    found = slow_outputs(arcs)
    if not found:
        return "No output stage is measured slower than predicted."
    names = []
    for cell, output, slow, fast, _ in found:
        name = f"{output} of {cell}"
        if fast and not set(slow) & set(fast):
            name += f" ({EDGE_WORDS[slow[0]]} output only)"
        elif fast:
            name += f" (on {len(slow)} of its {len(slow) + len(fast)} arcs)"
        names.append(name)
    slow_count = sum(len(slow) for _, _, slow, _, _ in found)
    steeper = sum(count for *_, count in found)
    if steeper == slow_count:
        driver = "on each of these arcs the stage before the output stage has the higher effort"
    else:
        driver = (f"on {steeper} of these {slow_count} arcs the stage before the output stage "
                  "has the higher effort")
    if len(names) == 1:
        return f"The output stage measured slower than predicted is {names[0]}, and {driver}."
    return f"The output stages measured slower than predicted are {series(names)}, and {driver}."


def late_words(lead):
    """When the late instance's DONE rises against its re-arm, by token."""
    early = [token for token, time in sorted(lead.items()) if time <= 0]
    if not early:
        return "after the re-arm on both tokens" if len(lead) == 2 else "after the re-arm on every token"
    tokens = "token" if len(early) == 1 else "tokens"
    return f"before the re-arm on the {series(ORDINALS.get(token, str(token)) for token in early)} {tokens}"


def window_sentence(runs):
    low, high = (bound * NANO for bound in RUN_WINDOW)
    far = [corner for corner, entry in runs.items() if run_problems(corner, *entry["range"])]
    if not far:
        return f"Every width lies inside the window of {low:g} to {high:g} ns."
    if len(far) == 1:
        return f"The RUN width at {far[0]} lies outside the window of {low:g} to {high:g} ns."
    return f"The RUN widths at {series(far)} lie outside the window of {low:g} to {high:g} ns."


def order_sentence(runs):
    failed = [corner for corner, entry in runs.items() if entry["problems"]]
    if not failed:
        return "The order of events holds at every corner."
    return f"The order of events fails at {series(failed)}."


def tie_sentences(sheet):
    """Devices of the tie cell and the rail that reaches each output."""
    devices = sorted(sheet.devices.values(), key=lambda device: (device.kind != "pfet", device.name))
    counts = {kind: sum(device.kind == kind for device in devices) for kind in ("pfet", "nfet")}
    held = series(f"{WORDS.get(count, count)} {KINDS[kind]}" for kind, count in counts.items() if count)
    if all(device.width == FINGER[device.kind][0] for device in devices):
        size = f"of the minimum width, {FINGER['nfet'][0] / 1000:g} um"
    else:
        size = "of widths " + series(f"{device.width / 1000:g} um" for device in devices)
    paths = []
    for device in devices:
        output = next(iter(device.nets() - {RAILS[device.kind]}), None)
        if RAILS[device.kind] not in device.nets() or output not in sheet.ports:
            raise SizingError(f"{sheet.name}: {device.name} does not join {RAILS[device.kind]} to an output")
        paths.append(f"its {output} output reaches {RAILS[device.kind]} through the {KINDS[device.kind]}, "
                     f"whose gate is {device.gate}")
    return [f"{sheet.name} holds {held} {size}, since it drives no edge.",
            capital(", and ".join(paths)) + "."]


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def pin_units(path, cell, pin):
    """A pin's capacitance in a Liberty file, in the unit inverter's."""
    from gals12t import liberty_reader

    try:
        library = liberty_reader.parse(Path(path).read_text())
    except (OSError, liberty_reader.LibertyError) as error:
        raise SizingError(f"{path}: {error}") from None

    def capacitance(name, port):
        cells = [group for group in library.children("cell") if group.name() == name]
        pins = [group for group in cells[0].children("pin") if group.name() == port] if len(cells) == 1 else []
        value = pins[0].attribute("capacitance") if len(pins) == 1 else None
        try:
            return float(value)
        except (TypeError, ValueError):
            raise SizingError(f"{path}: no capacitance of {name} pin {port}") from None

    return capacitance(cell, pin) / capacitance("gals12t__inv_1", "A")


def introduction():
    typical = f"build/sizing/{TYPICAL.name}"
    others = []
    for name, group in run_groups().items():
        speed, section = SPEEDS.get(group[0].section, group[0].section), group[0].section
        if len(group) > 1:
            others.append(f"the {WORDS.get(len(group), len(group))} {speed} corners share one load of "
                          f"the {section} models in build/sizing/{name}")
        else:
            others.append(f"the {speed} corner runs in build/sizing/{name}")
    lines = ["..  Generated by python -m gals12t.sizing (make sizing) from the ngspice runs",
             "..  in build/sizing; do not edit.",
             "",
             "======================",
             "gals12t sizing study",
             "======================",
             ""]
    clear = pin_units(TYPICAL_LIBERTY, "gals12t__tff_1", "CLR")
    lines += prose(
        "Every output stage of the gals12t cells is sized by logical effort into the standard load,",
        f"from at most {WORDS.get(PIN_UNITS, PIN_UNITS)} unit inverters of gate width per input pin.",
        "The Liberty files give each pin's capacitance, and at the typical corner",
        f"({TYPICAL_LIBERTY.relative_to(ROOT)}) the CLR pin of gals12t__tff_1 carries",
        f"{clear:.2f} unit inverters.",
        f"The unit inverter is gals12t__inv_1 (NMOS {UNIT['nfet'] / 1000:.2f} um, "
        f"PMOS {UNIT['pfet'] / 1000:.2f} um, L = 0.15 um).",
        "Its delay parameters tau and p are fitted from ngspice on the netlist that",
        "``signoff extract signoff/gals12t.toml gals12t__inv_1`` writes,",
        "and every cell is then simulated from its schematic into the standard load.")
    lines += prose(
        f"Every figure below comes from one run of {RUN_COMMAND},",
        "which runs the decks in benches/sizing with the kit's continuous model library,",
        "the one that signoff and the characteriser simulate with",
        f"(``$PDK_ROOT/{MODELS}``), one thread per ngspice process.",
        f"The typical corner ({TYPICAL.section}, {TYPICAL.vdd:.2f} V, {TYPICAL.temp:g} C) runs in {typical}.",
        capital(", and ".join(others)) + ".")
    return lines


def standard_load_section(result):
    load, capacitances = result["standard_load"], result["capacitance"]
    count = WORDS.get(LOAD_INPUTS, LOAD_INPUTS)
    lines = heading("1. Standard load")
    lines += prose(
        f"The standard load is {count} inputs of sky130_fd_sc_hd__inv_2, on the netlist that",
        "``signoff extract signoff/gals12t.toml sky130_fd_sc_hd__inv_2`` writes.",
        "Each input is ramped by an ideal source over 83.3 ps (50 ps from 20 % to 80 %),",
        "and the charge that the source delivers during the ramp, divided by the swing,",
        "is the input capacitance of that edge.",
        "The kit cell is taken with its output open, as it sits in the benches' standard load.",
        f"The table below gives the figures of the typical run (build/sizing/{TYPICAL.name},",
        "deck benches/sizing/capacitance.sp), with the kit's Liberty value beside them.")
    names = {"inv2": ("sky130_fd_sc_hd__inv_2", "open"), "inv2_fo3": ("sky130_fd_sc_hd__inv_2", "three inv_2"),
             "inv1": ("gals12t__inv_1, extracted", "open"), "inv1_fo3": ("gals12t__inv_1, extracted", "three inv_1"),
             "sch_fo3": ("gals12t__inv_1, schematic", "three inv_1")}
    rows = [("Cell", "Output load", "Rise (fF)", "Fall (fF)", "Mean (fF)")]
    for key, (cell, output) in names.items():
        value = capacitances[key]
        rows.append((cell, output, *(three(value[edge] * FEMTO) for edge in ("rise", "fall", "mean"))))
    rows.append(("sky130_fd_sc_hd__inv_2, Liberty", "",
                 *(three(KIT_INV2[edge] * FEMTO) for edge in ("rise", "fall", "mean"))))
    rows.append(("standard load", "", *(three(load[edge] * FEMTO) for edge in ("rise", "fall", "mean"))))
    lines += table(rows)
    lines += prose(
        f"The standard load is {three(load['mean'] * FEMTO)} fF, {count} times the mean of the two edges.",
        liberty_sentence(capacitances["inv2"]),
        loaded_sentence(capacitances["inv2_fo3"]["mean"], capacitances["inv2"]["mean"]),
        "The charge of the rising input over the whole transition, ramp and settling, which",
        "depends only on the end states, gives",
        f"{three(result['settled']['inv2'] * FEMTO)} fF for inv_2 and {three(result['settled']['inv1'] * FEMTO)} fF",
        "for the unit inverter.")
    return lines


def unit_inverter_section(result):
    fitted, load, unit = result["fit"], result["standard_load"], result["unit"]
    low, high = fitted["range"]
    fanout = load["mean"] / unit["mean"]
    lines = heading("2. Unit inverter")
    lines += prose(
        "The input capacitance of the extracted unit inverter, driving three of its own, is",
        f"{three(unit['mean'] * FEMTO)} fF.",
        "This is the unit of every logical effort and fanout below.",
        schematic_sentence(result["capacitance"]["sch_fo3"]["mean"], unit["mean"]))
    lines += prose(
        "The delay of one stage is d = tau (g h + p), with g = 1 for the inverter.",
        "tau and p are fitted by least squares to the delays of chains of the extracted unit inverter,",
        "three stages of fanout h each, where the third stage is measured from 50 % of its input",
        "to 50 % of its output, so that its input edge comes from a stage of the same fanout",
        "(deck benches/sizing/fit.sp, typical run).",
        "The measured delays are given below.")
    rows = [("Fanout h", "Rise (ps)", "Fall (ps)")]
    points = fitted["points"]
    for point in sorted(points["rise"]):
        rows.append((f"{point:g}", three(points["rise"][point] * PICO), three(points["fall"][point] * PICO)))
    lines += table(rows)
    lines += prose("The fitted parameters are given below, for each output edge and for the mean of the two.")
    rows = [("Edge", "tau (ps)", "p")]
    for edge in ("rise", "fall", "mean"):
        rows.append((edge, three(fitted["tau"][edge] * PICO), three(fitted["p"][edge])))
    lines += table(rows)
    lines += prose(
        f"No point lies more than {three(fitted['residual'] * 100)} % from its line.",
        f"The study refuses a stage effort above the highest fanout, {high:g},",
        "and takes efforts under the lowest one from the same line, since the parasitic term",
        "dominates there.",
        "The ratio of the two edges' tau, scaled by the unit's PMOS to NMOS width ratio,",
        f"gives a PMOS to NMOS strength ratio of {three(fitted['strength'])}.")
    lines += prose(
        "As a check, the extracted unit inverter drives the standard load, a fanout of",
        f"{three(fanout)} that lies {fanout_position(fanout, low, high)},",
        "from two stages of fanout 6 (deck benches/sizing/check.sp, typical run).",
        "``tests/test_sizing.py::test_predicted_stage_delay_matches_ngspice`` requires each measured",
        f"delay within {CHECK_TOLERANCE * 100:g} % of its prediction, and each prediction nearer its own",
        "edge's measurement than the other edge's.",
        check_sentence(result["check"]),
        "The predicted and measured delays are given below.")
    rows = [("Output edge", "Predicted (ps)", "Measured (ps)", "Measured / predicted")]
    for edge in EDGES:
        entry = result["check"][edge]
        rows.append((edge, three(entry["predicted"] * PICO), three(entry["measured"] * PICO),
                     three(entry["measured"] / entry["predicted"])))
    lines += table(rows)
    return lines


def logical_effort_section(result, cells):
    lines = heading("3. Logical effort of the gates")
    lines += prose(
        "The logical effort g of each gate input and the parasitic delay p of each stage come",
        "from the schematic widths by the usual ratio formula, for each output edge apart.",
        "A stage's drive on an edge is the conductance of its weakest series path to the rail",
        "through the switching input, with the fingers of one gate joined, relative to the unit",
        f"inverter's NMOS ({UNIT['nfet'] / 1000:.2f} um) or PMOS ({UNIT['pfet'] / 1000:.2f} um).",
        f"g is the input's gate width over the unit's {UNIT_WIDTH / 1000:.2f} um, divided by that drive.",
        "p is the fitted p of the edge, scaled by the device width on the output net over the unit's",
        "and divided by the drive.",
        "The fitted tau of each edge carries the difference in strength between PMOS and NMOS,",
        "so no separate strength ratio enters.",
        "Long-channel gates count with their gate area.",
        "The table below lists every stage on a measured arc, with its input on that arc.")
    rows = [("Cell", "Stage", "Input", "g rise", "g fall", "p rise", "p fall")] + gate_table(result, cells)
    lines += table(rows)
    return lines


def output_stages_section(result, cells):
    limit = PIN_UNITS * UNIT_WIDTH / 1000
    lines = heading("4. Output stages")
    lines += prose(
        "Each output stage is scaled, as in the schematic, to the size that gives the least mean",
        "predicted delay over the cell's arcs to that output, with the rest of the cell as it is.",
        "The scale is bounded by the finger minimum and by the pin limit of",
        f"{limit:g} um of L = 0.15 gate per input pin.",
        "The study's widths split the scaled width into equal fingers on the 5 nm grid,",
        f"from {FINGER['nfet'][0] / 1000:g} um up to {FINGER['nfet'][1] / 1000:g} um (NMOS)",
        f"or {FINGER['pfet'][1] / 1000:g} um (PMOS),",
        "the widest fingers that the template's bands hold, with the finger count whose",
        "total comes nearest.",
        "The table below gives the schematic's and the study's widths in fingers (count x um).")
    rows = [("Cell", "Output", "Device", "Schematic", "Study")]
    for entry in result["outputs"]:
        for kind, gate, drawn, chosen in entry["widths"]:
            rows.append((short(entry["cell"]), entry["output"], f"{KINDS[kind]} on {gate}",
                         fingers_text(drawn), fingers_text(chosen)))
    lines += table(rows)
    lines += prose(
        "The scale of each output stage against the schematic's, and the mean predicted delay",
        "of its arcs at the study's size, are given below.",
        "The last column gives the change of that mean delay when the stage that drives the",
        "output stage is doubled, where that driver is an inner stage whose input the study follows",
        "(an input stage is held by the pin limit, and a flip-flop's driver sits in its latch).")
    rows = [("Cell", "Output", "Scale", "Mean delay (ps)", "Driver", "Driver doubled (%)")]
    for entry in result["outputs"]:
        arcs = [arc_entry["arc"] for arc_entry in result["arcs"]
                if arc_entry["arc"].cell == entry["cell"] and arc_entry["arc"].output == entry["output"]]
        drivers = ", ".join(sorted({arc.path[-2] for arc in arcs if len(arc.path) > 2}))
        gain = "" if entry["gain"] is None else three(entry["gain"] * 100)
        rows.append((short(entry["cell"]), entry["output"], three(entry["factor"]),
                     three(entry["mean"] * PICO), drivers, gain))
    lines += table(rows)
    for entry in result["outputs"]:
        cell = entry["cell"]
        if all(same_size(drawn, chosen) for _, _, drawn, chosen in entry["widths"]):
            continue
        if cell == "gals12t__inv_1":
            lines += prose("gals12t__inv_1 is the unit by definition and stays as drawn.",
                           f"With its input allowed {WORDS.get(PIN_UNITS, PIN_UNITS)} units, the study would make it",
                           f"{three(entry['factor'])} times the unit.")
        elif cell in DRAWN:
            lines += prose(f"The output stage of {cell} ({entry['output']}) differs from the study's",
                           f"by the scale {three(entry['factor'])}.",
                           "It is drawn, and the drawn cell is left as it is.")
        else:
            lines += prose(f"The output stage of {cell} ({entry['output']}) differs from the study's",
                           f"by the scale {three(entry['factor'])}, and its schematic must take the study's widths.")
    lines += prose(
        f"Inner stages are kept at the unit inverter's widths per device (NMOS {UNIT['nfet'] / 1000:.2f} um,",
        f"PMOS {UNIT['pfet'] / 1000:.2f} um) unless doubling the stage that drives an output stage",
        f"shortens the mean delay by more than {UPSIZE * 100:g} %.",
        upsize_sentence(result["outputs"]))
    rows = [("Cell", "Pin widths (um of gate)")]
    for name, sheet in cells.items():
        widths = pin_widths(sheet)
        if widths:
            rows.append((short(name), ", ".join(f"{pin} {three(width / 1000)}" for pin, width in widths.items())))
    lines += prose(f"The gate width on each input pin is given below, against the limit of {limit:g} um.")
    lines += table(rows)
    return lines


def arcs_section(result):
    lines = heading("5. Arcs")
    lines += prose(
        "Every cell is simulated from its schematic in the typical run.",
        "Each input is driven by a unit inverter that also drives three more (a fanout of 4 to 5),",
        "fed by another from an ideal 50 ps ramp, and each output is loaded by the standard load",
        f"({WORDS.get(LOAD_INPUTS, LOAD_INPUTS)} extracted inv_2).",
        "Each device is given the source and drain area of a contacted end region",
        f"({END_LENGTH:g} um past the gate), as Magic extracts it for the unit inverter.",
        "The schematics have no wiring.",
        *(["The DONE arcs of gals12t__transfer_1 come from a second instance whose DONE follows RUN",
           f"by about 2.5 ns, {late_words(result['late_lead'])}",
           "(benches/sizing/gals12t__transfer_1.late.sp)."] if result.get("late_lead") else []))
    lines += prose(
        "The table below gives, for each arc, its path, the effort g h of each stage in order,",
        "and the delay from 50 % of the input to 50 % of the output, predicted by",
        "d = tau (g h + p) summed over the stages and measured.",
        "In the flip-flops the path from CLK to the output stage's input (shown as a star)",
        "runs through the clock buffer and the latches, which the study does not follow,",
        "so only the last two stages have an effort and only the output stage is predicted.")
    rows = [("Cell", "Arc", "Path", "Efforts", "Predicted (ps)", "Measured (ps)")]
    for entry in result["arcs"]:
        arc = entry["arc"]
        if arc.lumped:
            path = f"{arc.path[0]} > * > {arc.path[1]} > {arc.path[2]}"
            predicted = "(" + three(entry["stages"][-1]["delay"] * PICO) + ")"
        else:
            path = " > ".join(arc.path)
            predicted = three(entry["predicted"] * PICO)
        efforts = " ".join(three(stage_entry["effort"]) for stage_entry in entry["stages"])
        rows.append((short(arc.cell), arc.note, path, efforts, predicted, three(entry["measured"] * PICO)))
    lines += table(rows)
    lines += prose("The predicted and measured delays of the output stage alone are given below.")
    rows = [("Cell", "Arc", "Stage", "Edge", "Effort", "Predicted (ps)", "Measured (ps)")]
    for entry in result["arcs"]:
        arc, last = entry["arc"], entry["stages"][-1]
        rows.append((short(arc.cell), arc.note, f"{last['input']} > {last['stage']}", last["edge"],
                     three(last["effort"]), three(last["delay"] * PICO), three(last["measured"] * PICO)))
    lines += table(rows)
    lines += prose(
        under_sentence(result["arcs"]),
        "A stage whose input edge is faster or slower than that of a stage of its own effort,",
        "as in the fit's chains, is faster or slower than predicted.",
        slow_sentence(result["arcs"]))
    return lines


def run_pulse_section(result, cells):
    count, length = delay_line(cells["gals12t__transfer_1"])
    lines = heading("6. RUN pulse")
    lines += prose(
        f"The delay line of gals12t__transfer_1 is {WORDS.get(count, count)} inverters of "
        f"NMOS {UNIT['nfet'] / 1000:.2f} um",
        f"and PMOS {UNIT['pfet'] / 1000:.2f} um at L = {length / 1000:.2f} um.",
        "Its bench (benches/sizing/gals12t__transfer_1.sp) clears the element, then passes two",
        "tokens, INIT rising and then falling, with DONE a copy of RUN delayed by a",
        "long-channel inverter pair and two unit inverters, so that DONE rises while RUN is high.",
        "The RUN width is measured between RUN's 50 % points on the schematic at every corner.",
        "The two tokens end on opposite edges of qd, so the narrower and the wider are given below,",
        "with the run folder of each.")
    rows = [("Corner", "Run folder", "Narrower (ns)", "Wider (ns)", "Order of events")]
    for corner in CORNERS:
        if corner.name not in result["run"]:
            continue
        entry = result["run"][corner.name]
        rows.append((corner.name, f"build/sizing/{run_folder(corner)}", three(entry["range"][0] * NANO),
                     three(entry["range"][1] * NANO), "pass" if not entry["problems"] else "fail"))
    lines += table(rows)
    lines += prose(
        window_sentence(result["run"]),
        "The order of events is checked for each token.",
        "RUN must rise after INIT, l_y2 must toggle while RUN is high, l_y1 must re-arm after RUN",
        "has fallen, DONE must rise while RUN is high and u_y2 must follow it, and COMPLETE must",
        "toggle after both u_y2 and the re-arm and before the next token.",
        "The check also covers the cleared state while CLR is high (RUN, COMPLETE and both y2",
        "low, both y1 high), RUN staying low between and after the tokens, and COMPLETE holding",
        "its level between them.",
        order_sentence(result["run"]))
    return lines


def other_cells_section(cells, empty):
    lines = heading("7. Cells without a study")
    sentences = []
    if "gals12t__tie_1" in cells:
        sentences += tie_sentences(cells["gals12t__tie_1"])
    if len(empty) == 1:
        sentences.append(f"{empty[0]} holds no transistors and has nothing to size.")
    elif empty:
        sentences.append(f"{series(empty)} hold no transistors and have nothing to size.")
    if sentences:
        lines += prose(*sentences)
    return lines


def document(result, cells, empty=()):
    lines = introduction()
    lines += standard_load_section(result)
    lines += unit_inverter_section(result)
    lines += logical_effort_section(result, cells)
    lines += output_stages_section(result, cells)
    lines += arcs_section(result)
    if "gals12t__transfer_1" in cells:
        lines += run_pulse_section(result, cells)
    lines += other_cells_section(cells, list(empty))
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(result):
    fit_result = result["fit"]
    yield f"standard load = {three(result['standard_load']['mean'] * FEMTO)} fF " \
          f"(rise {three(result['standard_load']['rise'] * FEMTO)}, fall {three(result['standard_load']['fall'] * FEMTO)})"
    yield f"unit inverter input = {three(result['unit']['mean'] * FEMTO)} fF"
    for edge in ("rise", "fall", "mean"):
        yield f"fit {edge:4} tau = {three(fit_result['tau'][edge] * PICO)} ps, p = {three(fit_result['p'][edge])}"
    for edge in EDGES:
        entry = result["check"][edge]
        yield f"check {edge:4} predicted {three(entry['predicted'] * PICO)} ps, measured {three(entry['measured'] * PICO)} ps"
    for entry in result["outputs"]:
        yield (f"{entry['cell']:22} {entry['output']:8} schematic {widths_text(entry['widths'], 0)}; "
               f"study {widths_text(entry['widths'], 1)}")
    for entry in result["arcs"]:
        yield (f"{entry['arc'].name:18} predicted {three(entry['predicted'] * PICO):>6} ps, "
               f"measured {three(entry['measured'] * PICO):>6} ps")
    for corner, entry in result["run"].items():
        verdict = "pass" if not entry["problems"] else "fail"
        yield (f"RUN {corner}: {three(entry['range'][0] * NANO)} to {three(entry['range'][1] * NANO)} ns, "
               f"order of events {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gals12t.sizing",
                                     description="Logical-effort sizing study of the gals12t cells.")
    parser.add_argument("--out", default="build/sizing", help="folder for the run folders and results")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cells' sources")
    parser.add_argument("--doc", help="write the study document here")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        cells = schematics(arguments.cells)
        text = netlists(arguments.extracted, cells)
        for name in [TYPICAL.name, *run_groups()]:
            (out / name).mkdir(parents=True, exist_ok=True)
            (out / name / "netlists.spice").write_text(text)
        empty = unsized(arguments.cells)
        values = run_all(out, cells, max(1, arguments.jobs))
        result = study(values, cells)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    for line in summary(result):
        print(line)
    (out / "study.json").write_text(json.dumps(record(result), indent=1, default=str) + "\n")
    found = failures(result, cells)
    for problem in found:
        print(f"sizing: {problem}", file=sys.stderr)
    if found:
        return 1
    if arguments.doc:
        Path(arguments.doc).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.doc).write_text(document(result, cells, empty))
        print(f"written {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
