# ============================================================================
# test_characterise_check.py: second decks against the characteriser
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gals12t.characterise import constraints, model
from gals12t.sizing import TYPICAL

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "characterise" / "gals12t__inv_1.check.sp"
LIBERTY = ROOT / "lib" / "gals12t__tt_025C_1v80.lib"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
CELL = "gals12t__inv_1"
SLEW = 0.05313              # ns, index_1
LOAD = 0.0135               # pF, index_2

# ----------------------------------------------------------------------------
# Figures and tolerances
# ----------------------------------------------------------------------------

TIMING = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
CAPACITANCE = ["rise_capacitance", "fall_capacitance", "capacitance"]
ENERGY = ["rise_power", "fall_power"]
FIGURES = TIMING + CAPACITANCE + ENERGY
UNITS = {**{name: "ns" for name in TIMING}, **{name: "pF" for name in CAPACITANCE},
         **{name: "pJ" for name in ENERGY}, "energy_sum": "pJ"}

TIMING_SHARE = 0.03
TIMING_FLOOR = 0.002        # ns
CAPACITANCE_SHARE = 0.05
ENERGY_SHARE = 0.05

# Each edge's energy is held only to a fifth of the sum, because a
# characteriser can split the energy between the edges differently.
EDGE_SHARE = 0.2


def tolerance(name, liberty):
    if name in TIMING:
        return max(TIMING_SHARE * abs(liberty[name]), TIMING_FLOOR)
    if name in CAPACITANCE:
        return CAPACITANCE_SHARE * abs(liberty[name])
    if name == "energy_sum":
        return ENERGY_SHARE * abs(liberty["energy_sum"])
    return EDGE_SHARE * abs(liberty["energy_sum"])


# ----------------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------------

class Deck:
    """The deck's printed figures, or the reason it gave none."""

    def __init__(self, figures=None, problem=None):
        self.figures = figures or {}
        self.problem = problem

    def __getitem__(self, name):
        if self.problem:
            pytest.fail(self.problem)
        return self.figures[name]


def simulate(folder):
    if not shutil.which("ngspice"):
        return Deck(problem="ngspice is not on PATH, so the cross-check deck cannot run")
    if not os.environ.get("PDK_ROOT"):
        return Deck(problem="PDK_ROOT is not set, so the deck finds no sky130A models")
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    if not models.is_file():
        return Deck(problem=f"no sky130A model library at {models}")

    # The include paths in the deck are relative to its own folder, so only
    # the working folder moves to the run folder.
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = folder / "gals12t__inv_1.check.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return Deck(problem=f"ngspice ended with status {result.returncode}, see {log}")

    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", result.stdout, re.MULTILINE)
        if len(lines) != 1:
            return Deck(problem=f"deck printed {len(lines)} lines for {name}, see {log}")
        try:
            value = float(lines[0])
        except ValueError:
            return Deck(problem=f"deck printed an unreadable {name}: {lines[0]!r}, see {log}")
        if not math.isfinite(value):
            return Deck(problem=f"deck printed a non-finite {name}: {lines[0]!r}, see {log}")
        figures[name] = value
    figures["energy_sum"] = figures["rise_power"] + figures["fall_power"]
    return Deck(figures)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("run"))


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

def groups(text, header):
    """Bodies of every group whose opening line matches header."""
    bodies = []
    for match in re.finditer(header + r"\s*\{", text):
        depth = 1
        position = match.end()
        while depth and position < len(text):
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        if depth:
            pytest.fail(f"unclosed group at {match.group(0)!r} in {LIBERTY.name}")
        bodies.append(text[match.end():position - 1])
    return bodies


def group(text, header, what):
    bodies = groups(text, header)
    if len(bodies) != 1:
        pytest.fail(f"{len(bodies)} groups for {what} in {LIBERTY.name}, expected 1")
    return bodies[0]


def attribute(text, name, what):
    values = re.findall(rf"^\s*{name}\s*:\s*([^;]+);", text, re.MULTILINE)
    if len(values) != 1:
        pytest.fail(f"{len(values)} values of {name} for {what} in {LIBERTY.name}, expected 1")
    return float(values[0])


def numbers(text):
    return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]


def position(index, value, what):
    matches = [k for k, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-6)]
    if len(matches) != 1:
        pytest.fail(f"{what} has no index value {value} in {LIBERTY.name}")
    return matches[0]


def entry(text, table, what):
    body = group(text, rf"\b{table}\s*\(\s*\"[^\"]*\"\s*\)", f"{what} {table}")
    first = re.search(r"index_1\s*\(\s*\"([^\"]*)\"\s*\)", body)
    second = re.search(r"index_2\s*\(\s*\"([^\"]*)\"\s*\)", body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.DOTALL)
    if not (first and second and values):
        pytest.fail(f"{what} {table} lacks index_1, index_2 or values in {LIBERTY.name}")
    rows = [numbers(row) for row in re.findall(r"\"([^\"]*)\"", values.group(1))]
    row = position(numbers(first.group(1)), SLEW, f"{what} {table} index_1")
    column = position(numbers(second.group(1)), LOAD, f"{what} {table} index_2")
    if len(rows) <= row or len(rows[row]) <= column:
        pytest.fail(f"{what} {table} has too few values in {LIBERTY.name}")
    return rows[row][column]


def related(bodies, pin, what):
    chosen = [body for body in bodies if re.search(rf"related_pin\s*:\s*\"{pin}\"", body)]
    if len(chosen) != 1:
        pytest.fail(f"{len(chosen)} {what} groups related to {pin} in {LIBERTY.name}, expected 1")
    return chosen[0]


@pytest.fixture(scope="module")
def liberty():
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty file at {LIBERTY}")
    return LIBERTY.read_text()


def liberty_figures(text):
    cell = group(text, rf"\bcell\s*\(\s*\"{CELL}\"\s*\)", f"cell {CELL}")
    input_pin = group(cell, r"\bpin\s*\(\s*\"A\"\s*\)", "pin A")
    output_pin = group(cell, r"\bpin\s*\(\s*\"Y\"\s*\)", "pin Y")
    timing = related(groups(output_pin, r"\btiming\s*\(\s*\)"), "A", "Y timing")
    power = related(groups(output_pin, r"\binternal_power\s*\(\s*\)"), "A", "Y internal_power")

    figures = {name: attribute(input_pin, name, "pin A") for name in CAPACITANCE}
    figures.update({name: entry(timing, name, "pin Y") for name in TIMING})
    figures.update({name: entry(power, name, "pin Y") for name in ENERGY})
    figures["energy_sum"] = figures["rise_power"] + figures["fall_power"]
    return figures


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def test_deck_prints_every_figure(deck, liberty):
    expected = liberty_figures(liberty)
    print()
    print(f"{'figure':<18} {'unit':<4} {'deck':>12} {'liberty':>12} {'difference':>12} {'tolerance':>12}")
    for name in FIGURES + ["energy_sum"]:
        print(f"{name:<18} {UNITS[name]:<4} {deck[name]:>12.6g} {expected[name]:>12.6g} "
              f"{deck[name] - expected[name]:>12.4g} {tolerance(name, expected):>12.4g}")


@pytest.mark.parametrize("name", TIMING + CAPACITANCE + ["energy_sum"])
def test_figure_matches_liberty(deck, liberty, name):
    expected = liberty_figures(liberty)
    assert abs(deck[name] - expected[name]) <= tolerance(name, expected), \
        f"{name}: deck {deck[name]:.6g}, Liberty {expected[name]:.6g} {UNITS[name]}"


@pytest.mark.parametrize("name", ENERGY)
def test_edge_energy_roughly_matches_liberty(deck, liberty, name):
    expected = liberty_figures(liberty)
    assert abs(deck[name] - expected[name]) <= tolerance(name, expected), \
        f"{name}: deck {deck[name]:.6g}, Liberty {expected[name]:.6g} pJ"


@pytest.mark.parametrize("rise, fall", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_edges_are_not_swapped(deck, liberty, rise, fall):
    expected = liberty_figures(liberty)
    margin = max(tolerance(rise, expected), tolerance(fall, expected))
    assert abs(deck[rise] - deck[fall]) > margin, f"{rise} and {fall} too close to tell apart"
    assert abs(deck[rise] - expected[fall]) > tolerance(fall, expected), f"deck {rise} matches Liberty {fall}"
    assert abs(deck[fall] - expected[rise]) > tolerance(rise, expected), f"deck {fall} matches Liberty {rise}"
    assert abs(deck[rise] - expected[rise]) <= tolerance(rise, expected)
    assert abs(deck[fall] - expected[fall]) <= tolerance(fall, expected)


# ----------------------------------------------------------------------------
# T flip-flop recovery
# ----------------------------------------------------------------------------

RECOVERY_DECK = ROOT / "tests" / "cases" / "characterise" / "gals12t__tff_1.recovery.sp"
FLOP = ROOT / "cells" / "gals12t__tff_1"
RECOVERY_SHARE = 0.02       # agreement of the two searches
RECOVERY_FLOOR = 2e-12      # s


def deck_recovery(folder):
    """The boundary that the second deck's own search finds, in s."""
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the recovery cross-check")
    result = subprocess.run(["ngspice", "-b", str(RECOVERY_DECK)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "recovery.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice ended with status {result.returncode}, see {folder / 'recovery.log'}"
    assert "bracket_low_passes" not in result.stdout and "bracket_high_fails" not in result.stdout, \
        "the deck's bracket does not hold the boundary"
    lines = re.findall(r"^recovery = (\S+)$", result.stdout, re.MULTILINE)
    assert len(lines) == 1, f"deck printed {len(lines)} recovery lines"
    return float(lines[0]) * 1e-9


def characteriser_recovery(folder):
    """The characteriser's passing gap at slews of 10 ps on both pins, read
    as the deck reads it, 2 ns after T's 50% point."""
    cell = model.read("gals12t__tff_1", FLOP / "gals12t__tff_1.spice", ROOT / "tests" / "cases" / "characterise" /
                      "cells.lef", FLOP / "gals12t__tff_1.liberty.toml")
    race = next(entry for entry in constraints.races(cell) if entry.kind == "recovery")
    path = cell.path_to(dict(race.inputs), race.state)
    window = 2e-9 - 0.01e-9 / 1.2
    with constraints.Session(TYPICAL, cell, FLOP / "gals12t__tff_1.spice", folder, 12) as session:
        high, low, _ = constraints.boundary(
            lambda gap: session.run(constraints.Trial(race, path, gap, (0.01e-9, 0.01e-9), 1e-9, window)),
            0.0, constraints.FIRST_WIDTH)
    return high, low


def test_recovery_matches_a_second_search(tmp_path):
    deck = deck_recovery(tmp_path)
    high, low = characteriser_recovery(tmp_path / "search")
    print(f"\nrecovery: deck {deck * 1e12:.2f} ps, characteriser {low * 1e12:.2f} to {high * 1e12:.2f} ps")
    assert abs(high - deck) <= max(RECOVERY_SHARE * abs(deck), RECOVERY_FLOOR)
    stated = constraints.margined(high)
    assert deck < stated <= deck + (stated - high) + RECOVERY_FLOOR

    # The boundary lies well clear of zero, so a swapped order of the edges
    # (the removal's) or a factor of 2 would be far outside the tolerance.
    assert deck > 50e-12
