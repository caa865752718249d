# ============================================================================
# test_clear_bench.py: tests of the T flip-flop clear benches
# ============================================================================

import re
from pathlib import Path

import pytest

from gals12t import clear
from gals12t.clear import ClearError, Race

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "gals12t__tt_025C_1v80.lib"
VDD = 1.8
PS = 1e-12


# ----------------------------------------------------------------------------
# Tolerance and tried gap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, allowed", [(0.0, 2), (39.9, 2), (40.0, 2), (40.2, 2.01), (-100.0, 5), (500.0, 25)])
def test_allowance_is_two_ps_or_five_percent(value, allowed):
    assert clear.allowance(value * PS) == pytest.approx(allowed * PS)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
@pytest.mark.parametrize("table, tried", [(-37.52, -35.52), (42.52, 44.646), (-176.4, -167.58)])
def test_tried_gap_gives_the_cell_more_time_on_either_sign(kind, table, tried):
    assert Race(kind, 1.5e-9, 0.01e-9, table * PS).tried == pytest.approx(tried * PS)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_trial_edges_keep_their_order_and_hold(kind):
    race = Race(kind, 1.5e-9, 0.01e-9, 42.5 * PS)
    t_points, clr_points, begins, reading = clear.race_timing(race, 42.5 * PS)
    t_centre = (t_points[1][0] + t_points[2][0]) / 2
    fall_centre = (clr_points[3][0] + clr_points[4][0]) / 2
    risen = (clr_points[1][0] + clr_points[2][0]) / 2
    assert t_centre - risen == pytest.approx(clear.HOLD)
    assert fall_centre - t_centre == pytest.approx(42.5 * PS if kind == "removal" else -42.5 * PS)
    assert begins == pytest.approx(min(t_points[1][0], clr_points[3][0]))
    assert reading == pytest.approx(max(t_points[2][0], clr_points[4][0]) + clear.WINDOW)


def test_gap_that_does_not_fit_the_hold_fails():
    with pytest.raises(ClearError, match="does not fit"):
        clear.race_timing(Race("recovery", 0.01e-9, 1.5e-9, 0.0), 4e-9)


# ----------------------------------------------------------------------------
# Race verdicts
# ----------------------------------------------------------------------------

def race_values(**changes):
    values = {"held_q0": 0.0, "held_q1": VDD, "cleared_q0": 0.0, "cleared_q1": 0.01,
              "end_q0": VDD, "end_q1": VDD, "peak_q0": VDD, "peak_q1": VDD}
    values.update(changes)
    return values


@pytest.mark.parametrize("end, works", [(0.9 * VDD - 0.001, False), (0.9 * VDD, True)])
def test_recovery_works_from_ninety_percent(end, works):
    race = Race("recovery", 0.01e-9, 0.01e-9, 100 * PS)
    verdicts = clear.race_verdicts(race, race_values(end_q1=end), VDD)
    assert verdicts == {"q0": True, "q1": works}


@pytest.mark.parametrize("end, peak, works", [(0.1 * VDD, 0.5 * VDD - 0.001, True),
                                              (0.1 * VDD + 0.001, 0.2, False),
                                              (0.0, 0.5 * VDD, False)])
def test_removal_works_low_and_without_a_glitch(end, peak, works):
    race = Race("removal", 0.01e-9, 0.01e-9, -100 * PS)
    verdicts = clear.race_verdicts(race, race_values(end_q0=end, peak_q0=peak, end_q1=0.0, peak_q1=0.0), VDD)
    assert verdicts == {"q0": works, "q1": True}


@pytest.mark.parametrize("changes, message", [
    ({"held_q1": 0.98 * VDD - 0.001}, "q1 is .* before CLR rises, not held"),
    ({"held_q0": 0.02 * VDD + 0.001}, "q0 is .* before CLR rises, not held"),
    ({"cleared_q1": 0.1 * VDD + 0.001}, "the clear has not settled"),
])
def test_cell_not_held_or_not_cleared_is_an_error(changes, message):
    with pytest.raises(ClearError, match=message):
        clear.race_verdicts(Race("recovery", 0.01e-9, 0.01e-9, 0.0), race_values(**changes), VDD)


# ----------------------------------------------------------------------------
# Search past a miss
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [5.3, 57.0, 300.0])
def test_search_finds_the_least_passing_gap(edge):
    tried = []

    def passes(gap):
        tried.append(gap)
        return gap >= edge * PS

    found = clear.search(passes, 0.0)
    assert edge * PS <= found <= edge * PS + clear.RESOLUTION
    assert len(tried) < 30


def test_search_gives_up_past_its_span():
    assert clear.search(lambda gap: False, 0.0) is None


# ----------------------------------------------------------------------------
# Clear groups against held side states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tied_delays_take_the_larger_transition_in_either_order(order):
    states = {0: (353.9 * PS, 133.7 * PS), 1: (353.6 * PS, 118.8 * PS)}
    measured = {level: states[level if order == (0, 1) else 1 - level] for level in (0, 1)}
    passes, slowest, largest = clear.judge(353.6 * PS, 118.2 * PS, measured)
    assert not passes
    assert slowest == pytest.approx(353.9 * PS)
    assert largest == pytest.approx(133.7 * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_gives_the_transition_when_delays_differ(order):
    states = {0: (400 * PS, 100 * PS), 1: (300 * PS, 150 * PS)}
    measured = {level: states[level if order == (0, 1) else 1 - level] for level in (0, 1)}
    passes, slowest, largest = clear.judge(400 * PS, 100 * PS, measured)
    assert passes
    assert (slowest, largest) == (pytest.approx(400 * PS), pytest.approx(100 * PS))


@pytest.mark.parametrize("delay, transition, passes", [
    (420 * PS, 105 * PS, True),
    (420.1 * PS, 100 * PS, False),
    (379.9 * PS, 100 * PS, False),
    (400 * PS, 105 * PS, True),
    (400 * PS, 94.9 * PS, False),
])
def test_table_may_miss_by_five_percent_or_two_ps(delay, transition, passes):
    assert clear.judge(delay, transition, {1: (400 * PS, 100 * PS)})[0] is passes


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def written(tmp_path, text):
    path = tmp_path / "gals12t__tt_025C_1v80.lib"
    path.write_text(text)
    return path


def in_cell(old, new):
    """The typical file with the first old in the T flip-flop's group replaced."""
    head, cell = TYPICAL.read_text().split('cell ("gals12t__tff_1")', 1)
    assert old in cell
    return head + 'cell ("gals12t__tff_1")' + cell.replace(old, new, 1)


def test_committed_typical_file_is_read():
    constraints, clears = clear.read_library(TYPICAL)
    assert set(constraints) == {"recovery", "removal"}
    assert constraints["removal"].index_1 == constraints["removal"].index_2 == [0.01, 0.5, 1.5]
    assert sorted(level for group in clears for level in group.levels) == [0, 1]
    assert len(clear.races(constraints)) == 18


def test_missing_file_fails(tmp_path):
    with pytest.raises(ClearError, match="cannot read the Liberty file"):
        clear.read_library(tmp_path / "nokit.lib")


def test_garbled_file_fails(tmp_path):
    text = TYPICAL.read_text()
    with pytest.raises(ClearError, match="is not a number"):
        clear.read_library(written(tmp_path, in_cell('values("', 'values("1x, ')))
    with pytest.raises(ClearError, match="is not closed"):
        clear.read_library(written(tmp_path, text[:len(text) // 2]))


def test_missing_removal_group_fails(tmp_path):
    text = in_cell("timing_type : removal_rising;", "timing_type : hold_rising;")
    with pytest.raises(ClearError, match="no removal_rising group against T"):
        clear.read_library(written(tmp_path, text))


def test_when_that_is_not_a_level_of_t_fails(tmp_path):
    text = in_cell('when : "!T";', 'when : "CLR";')
    with pytest.raises(ClearError, match="is not a level of T"):
        clear.read_library(written(tmp_path, text))


@pytest.mark.parametrize("old, new, covered", [('when : "!T";', 'when : "T";', r"\[1, 1\]"),
                                               ('when : "T";', "", r"\[0, 0, 1\]")])
def test_clear_groups_that_miss_or_repeat_a_level_of_t_fail(tmp_path, old, new, covered):
    with pytest.raises(ClearError, match=f"cover T levels {covered}"):
        clear.read_library(written(tmp_path, in_cell(old, new)))


def test_other_time_unit_fails(tmp_path):
    text = TYPICAL.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(ClearError, match="time unit '1ps'"):
        clear.read_library(written(tmp_path, text))


# ----------------------------------------------------------------------------
# ngspice output and netlist
# ----------------------------------------------------------------------------

def test_output_is_read_without_the_prompt():
    lines = ["ngspice 3 -> held_q0 = 1.2e-05", "end_q0 = 1.80000e+00"]
    assert clear.parse(lines, ["held_q0", "end_q0"], "run") == {"held_q0": 1.2e-05, "end_q0": 1.8}


@pytest.mark.parametrize("lines, message", [
    (["held_q0 = 0"], "end_q0 is missing"),
    (["held_q0 = 0", "end_q0 = 1.8.0"], "end_q0 is garbled"),
    (["held_q0 = 0", "Error: measure  end_q0  :", "end_q0 = 0"], "end_q0 failed"),
    (["held_q0 = 0", "end_q0 = nan"], "end_q0 is not a finite number"),
    (["Error: no such vector", "held_q0 = 0", "end_q0 = 0"], "ngspice error"),
])
def test_missing_failed_or_garbled_output_fails(lines, message):
    with pytest.raises(ClearError, match=message):
        clear.parse(lines, ["held_q0", "end_q0"], "run")


def test_netlist_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gals12t__tff_1 CLR T Q VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(ClearError, match="has ports CLR T Q"):
        clear.check_ports(netlist)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clear.main(["race"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert clear.main(["nokit"]) == 2
    assert re.search("usage", capsys.readouterr().err)
