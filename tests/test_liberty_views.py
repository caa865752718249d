# ============================================================================
# test_liberty_views.py: limits of the committed Liberty files
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gals12t import liberty_reader
from gals12t.characterise import flow, runs, tables

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {corner.name: corner for corner in flow.CORNERS}


def library(name):
    path = ROOT / "lib" / f"gals12t__{name}.lib"
    assert path.is_file(), f"{path} is missing; run 'make lib'"
    return liberty_reader.parse(path.read_text())


def outputs(group):
    for cell in group.children("cell"):
        for pin in cell.children("pin"):
            if pin.attribute("direction") == "output":
                yield cell, pin


@pytest.mark.parametrize("corner", list(CORNERS))
def test_operating_conditions_are_the_corner(corner):
    conditions = library(corner).children("operating_conditions")
    assert [group.name() for group in conditions] == [corner]
    assert float(conditions[0].attribute("voltage")) == pytest.approx(CORNERS[corner].vdd)
    assert float(conditions[0].attribute("temperature")) == pytest.approx(CORNERS[corner].temp)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_max_capacitance_is_where_the_transition_reaches_max_transition(corner):
    checked = 0
    for cell, pin in outputs(library(corner)):
        if pin.attribute("max_capacitance") is None:
            continue
        largest = float(pin.attribute("max_capacitance"))
        assert float(pin.attribute("max_transition")) == pytest.approx(tables.MAX_TRANSITION * 1e9)
        transitions = [group.table for timing in pin.children("timing")
                       for group in timing.groups if group.kind.endswith("_transition")]
        assert transitions, f"{cell.name()} {pin.name()} has no transition table"
        for table in transitions:
            assert table.index_2[-1] == pytest.approx(largest, rel=1e-6)
            assert table.index_1[-1] == pytest.approx(tables.MAX_TRANSITION * 1e9)
        worst = max(table.values[-1][-1] for table in transitions) * 1e-9
        flow.check_largest(f"{corner} {cell.name()} {pin.name()}", worst, largest * 1e-12)
        checked += 1
    assert checked >= 5


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_pin_capacitance_and_leakage_is_positive(corner):
    for cell in library(corner).children("cell"):
        for pin in cell.children("pin"):
            if pin.attribute("direction") == "input":
                for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert float(pin.attribute(name)) > 0, (cell.name(), pin.name(), name)
        for leakage in cell.children("leakage_power"):
            assert float(leakage.attribute("value")) > 0, cell.name()


# ----------------------------------------------------------------------------
# max_capacitance against a second simulation
# ----------------------------------------------------------------------------

MAX_LOAD_DECK = """* gals12t__inv_1 at its typical max_capacitance
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option num_threads=1 reltol=1e-4
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
xdut A Y VGND VNB VPB VPWR gals12t__inv_1
cload Y 0 {load}p
va A 0 pwl(0 0 1n 0 3.5n 1.8 20n 1.8 22.5n 0)
.control
tran 1p 40n 0 5p
meas tran fall_transition trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
meas tran rise_transition trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
print fall_transition rise_transition
quit
.endc
.end
"""


def test_inverter_at_max_capacitance_reaches_max_transition(tmp_path):
    """A deck of its own drives the extracted inverter with the largest
    slew (a 2.5 ns ramp) into the typical file's max_capacitance."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    cell = [cell for cell in library("tt_025C_1v80").children("cell") if cell.name() == "gals12t__inv_1"][0]
    pin = [pin for pin in cell.children("pin") if pin.name() == "Y"][0]
    load = float(pin.attribute("max_capacitance"))
    deck = tmp_path / "deck.sp"
    deck.write_text(MAX_LOAD_DECK.format(models=Path(os.environ["PDK_ROOT"]) / runs.MODELS,
                                         netlist=ROOT / "tests" / "fixtures" / "characterise" / "gals12t__inv_1.spice",
                                         load=load))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^(fall_transition|rise_transition) = (\S+)$", done.stdout, re.M))
    assert set(found) == {"fall_transition", "rise_transition"}, done.stdout[-2000:]
    worst = max(float(value) for value in found.values())
    flow.check_largest(f"gals12t__inv_1 at {load} pF", worst, load * 1e-12)
