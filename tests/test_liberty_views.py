# ============================================================================
# test_liberty_views.py: limits of the committed Liberty files
# ============================================================================

from pathlib import Path

import pytest

from gals12t import liberty_reader
from gals12t.characterise import flow, tables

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
