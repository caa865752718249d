# ============================================================================
# test_characterise_constraints.py: races, trials and bracketed bisection
# ============================================================================

import dataclasses
import os
import stat
from pathlib import Path

import pytest

from gals12t.characterise import constraints, model, runs
from gals12t.characterise.constraints import Trial, boundary
from gals12t.characterise.model import CharacteriseError
from gals12t.sizing import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = Corner("tt_025C_1v80", "tt", 1.80, 25)
PS = 1e-12


def flop():
    return model.read("gals12t__tff_1", CASES / "tff.spice", CASES / "cells.lef",
                      ROOT / "cells" / "gals12t__tff_1" / "gals12t__tff_1.liberty.toml")


def counted(edge):
    """A pass function that passes from edge on, and counts its calls."""
    calls = []

    def passes(gap):
        calls.append(gap)
        return gap >= edge
    return passes, calls


# ----------------------------------------------------------------------------
# Races
# ----------------------------------------------------------------------------

def test_races_of_the_toggle():
    found = {(race.kind, race.pin, race.edge, dict(race.inputs)["T"], race.state): race
             for race in constraints.races(flop())}
    assert sorted(found) == sorted([
        ("recovery", "CLR", "fall", False, False), ("removal", "CLR", "fall", False, False),
        ("pulse", "T", "rise", False, False), ("pulse", "T", "rise", False, True),
        ("pulse", "T", "fall", True, False), ("pulse", "T", "fall", True, True),
        ("pulse", "CLR", "rise", False, True), ("pulse", "CLR", "rise", True, True)])
    recovery, removal = found[("recovery", "CLR", "fall", False, False)], found[("removal", "CLR", "fall", False, False)]
    assert recovery.first == ("CLR", "fall") and recovery.second == ("T", "rise")
    assert recovery.expected == (("Q", True),) and not recovery.stands
    assert removal.first == ("T", "rise") and removal.second == ("CLR", "fall")
    assert removal.expected == (("Q", False),) and removal.stands


def test_clear_pulse_on_a_cleared_output_is_no_race():
    assert not [race for race in constraints.races(flop())
                if race.pin == "CLR" and race.kind == "pulse" and not race.state]


def test_edge_from_the_level_it_ends_at_fails():
    with pytest.raises(CharacteriseError, match="T is already 1 before its rise"):
        constraints.sequence(flop(), {"T": True, "CLR": False}, False, [("T", "rise")])


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_boundary_inside_the_bracket():
    passes, calls = counted(123.4 * PS)
    high, low, count = boundary(passes, 0.0, 512 * PS)
    assert low < 123.4 * PS <= high and high - low <= constraints.RESOLUTION + 1e-18
    assert count == len(calls) == 2 + constraints.BISECTION


def test_bisection_stops_at_ten_steps():
    passes, calls = counted(0.5 * PS)
    high, low, count = boundary(passes, 0.0, 2000 * PS)
    assert count == 2 + constraints.BISECTION and high - low > constraints.RESOLUTION
    assert passes(high) and not passes(low)


def test_resolution_grows_with_the_gap():
    passes, _ = counted(1000 * PS)
    high, low, _ = boundary(passes, 1000 * PS, 400 * PS)
    assert high - low <= 0.01 * high and high - low > 0.5 * 0.01 * high


@pytest.mark.parametrize("edge", [-900 * PS, 900 * PS])
def test_bracket_is_moved_to_a_boundary_outside_it(edge):
    passes, calls = counted(edge)
    high, low, count = boundary(passes, 0.0, 100 * PS)
    assert low < edge <= high
    assert count == len(calls)


@pytest.mark.parametrize("edge, side", [(-5.001e-9, "passes"), (5.001e-9, "fails")])
def test_boundary_just_past_the_span_is_not_found(edge, side):
    passes, _ = counted(edge)
    with pytest.raises(CharacteriseError, match=f"no boundary found, every gap {side}"):
        boundary(passes, 0.0, 512 * PS)


def test_boundary_just_inside_the_span_is_found():
    passes, _ = counted(4.999e-9)
    high, low, _ = boundary(passes, 0.0, 512 * PS)
    assert low < 4.999e-9 <= high


def test_too_many_widenings_fail():
    passes, _ = counted(3e-9)
    with pytest.raises(CharacteriseError, match="no boundary found"):
        boundary(passes, 0.0, 1 * PS)


def test_reversed_bracket_fails():
    with pytest.raises(CharacteriseError, match="the bracket is the wrong way round"):
        boundary(lambda gap: gap <= 100 * PS, 100 * PS, 50 * PS, what="recovery")


def test_pulse_that_passes_at_its_floor_fails():
    with pytest.raises(CharacteriseError, match="no boundary found, every gap passes"):
        boundary(lambda gap: True, 10 * PS, 20 * PS, floor=constraints.SHORTEST)


def test_margin_is_two_picoseconds_or_two_percent():
    assert constraints.margined(50 * PS) == pytest.approx(52 * PS)
    assert constraints.margined(-50 * PS) == pytest.approx(-48 * PS)
    assert constraints.margined(99 * PS) == pytest.approx(101 * PS)
    assert constraints.margined(101 * PS) == pytest.approx(103.02 * PS)
    assert constraints.margined(-400 * PS) == pytest.approx(-392 * PS)


def test_greatest_entry_in_either_order():
    first, second = [1.0, 5.0, 2.0], [3.0, 4.0, 2.5]
    assert constraints.greatest(first, second) == [3.0, 5.0, 2.5]
    assert constraints.greatest(second, first) == [3.0, 5.0, 2.5]
    square, other = [[1.0, -2.0], [0.5, 3.0]], [[-1.0, -1.0], [0.7, 2.0]]
    assert constraints.greatest(square, other) == [[1.0, -1.0], [0.7, 3.0]]
    assert constraints.greatest(other, square) == [[1.0, -1.0], [0.7, 3.0]]
    with pytest.raises(CharacteriseError, match="differ in size"):
        constraints.greatest([1.0, 2.0], [1.0, 2.0, 3.0])


def test_guess_from_a_plane_through_three_neighbours():
    found = {(0, 0): 100 * PS, (0, 1): 250 * PS, (1, 0): 30 * PS}
    guess, width = constraints.guess_of(found, (1, 1), lambda point: (0, 0), "recovery")
    assert guess == pytest.approx(180 * PS) and width == constraints.NEAR_WIDTH


def test_guess_from_one_neighbour_widens_with_the_ramp():
    ramps = {(0, 0): (0.01e-9 / 0.6, 0.01e-9 / 0.6), (0, 1): (0.01e-9 / 0.6, 0.5e-9 / 0.6)}
    guess, width = constraints.guess_of({(0, 0): 100 * PS}, (0, 1), ramps.get, "recovery")
    assert guess == 100 * PS
    assert width == pytest.approx(constraints.NEAR_WIDTH + constraints.SLEW_SHARE * 0.49e-9 / 0.6)
    assert constraints.guess_of({}, (0, 0), ramps.get, "pulse") == (constraints.FIRST_GUESS["pulse"],
                                                                    constraints.FIRST_WIDTH)


def test_grid_search_follows_its_neighbours():
    truth = {(i, k): (100 + 150 * k - 40 * i) * PS for i in range(3) for k in range(3)}
    ramps = lambda point: (point[0] * 0.8e-9, point[1] * 0.8e-9)
    found, count = constraints.search_grid(lambda point, gap: gap >= truth[point], "recovery",
                                           list(truth), ramps, -constraints.SPAN, "grid")
    for point, value in truth.items():
        assert value <= found[point] <= value + max(constraints.RESOLUTION, 0.01 * abs(value)) + 1e-18
    assert count < 9 * (2 + constraints.BISECTION)


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

def race(kind="recovery"):
    return next(entry for entry in constraints.races(flop()) if entry.kind == kind)


def test_trial_edges_are_placed_by_their_fifty_percent_points():
    entry = race("recovery")
    trial = Trial(entry, [{"T": False, "CLR": True}], 200 * PS, (0.5e-9, 0.01e-9), 1e-9, 1e-9)
    clear, toggle = trial.centres()
    assert toggle - clear == pytest.approx(200 * PS)
    assert clear - 0.5e-9 / 0.6 / 2 == pytest.approx(runs.START)
    points = dict(trial.waveform("CLR"))
    assert points[clear - 0.5e-9 / 1.2] == pytest.approx(1.0)
    assert points[clear + 0.5e-9 / 1.2] == pytest.approx(0.0, abs=1e-12)


def test_negative_gap_puts_the_second_edge_first():
    trial = Trial(race("recovery"), [{"T": False, "CLR": True}], -300 * PS, (0.01e-9, 0.01e-9), 1e-9, 1e-9)
    clear, toggle = trial.centres()
    assert toggle < clear and clear - toggle == pytest.approx(300 * PS)
    assert toggle - 0.01e-9 / 1.2 == pytest.approx(runs.START)


def test_pulse_narrower_than_its_ramps_is_a_triangle():
    entry = next(entry for entry in constraints.races(flop()) if entry.kind == "pulse" and entry.pin == "T")
    ramp = 1.5e-9 / 0.6
    trial = Trial(entry, [{"T": False, "CLR": True}, {"T": False, "CLR": False}], 0.5 * ramp,
                  (1.5e-9, 1.5e-9), 1e-9, 1e-9)
    peak = max(share for _, share in trial.waveform("T"))
    assert peak == pytest.approx(0.5)
    assert trial.waveform("T")[-1][1] == 0.0


def values(final, high=None, low=None, start=0.0):
    return {"a_q": start, "f_q": final, "hi_q": final if high is None else high,
            "lo_q": final if low is None else low}


def test_moving_output_passes_only_within_ten_percent_of_its_rail():
    trial = Trial(race("recovery"), [{"T": False, "CLR": True}], 0.0, (0.01e-9, 0.01e-9), 1e-9, 1e-9)
    assert constraints.verdict(trial, values(1.8 - 0.179), 1.8)
    assert not constraints.verdict(trial, values(1.8 - 0.181), 1.8)


def test_standing_output_fails_on_a_glitch_past_half():
    trial = Trial(race("removal"), [{"T": False, "CLR": True}], 0.0, (0.01e-9, 0.01e-9), 1e-9, 1e-9)
    assert constraints.verdict(trial, values(0.1, high=0.89), 1.8)
    assert not constraints.verdict(trial, values(0.1, high=0.91), 1.8)
    assert not constraints.verdict(trial, values(0.181), 1.8)


def test_output_not_settled_when_the_race_begins_is_an_error():
    trial = Trial(race("removal"), [{"T": False, "CLR": True}], 0.0, (0.01e-9, 0.01e-9), 1e-9, 1e-9)
    assert constraints.verdict(trial, values(0.1, start=0.179), 1.8)
    with pytest.raises(CharacteriseError, match="Q is 0.181 V when the race begins, not settled at 0"):
        constraints.verdict(trial, values(0.1, start=0.181), 1.8)


def rendezvous():
    return model.read("gals12t__rendezvous_1", CASES / "rendezvous.spice", CASES / "cells.lef",
                      CASES / "rendezvous_loaded.toml")


def test_statetable_clear_races_its_pulse_and_each_input_fall():
    found = [(entry.kind, entry.related, constraints.timing_type(entry), dict(entry.inputs), entry.expected,
              entry.stands) for entry in constraints.races(rendezvous())]
    both = {"A": True, "B": True, "CLR": True}
    assert found == [
        ("pulse", "CLR", "min_pulse_width", {"A": False, "B": True, "CLR": False}, (("Z", False),), False),
        ("pulse", "CLR", "min_pulse_width", {"A": True, "B": False, "CLR": False}, (("Z", False),), False),
        ("recovery", "A", "recovery_falling", both, (("Z", True),), False),
        ("removal", "A", "removal_falling", both, (("Z", False),), True),
        ("recovery", "B", "recovery_falling", both, (("Z", True),), False),
        ("removal", "B", "removal_falling", both, (("Z", False),), True)]


def test_statetable_histories_reach_the_race_by_the_clear_or_an_input_under_it():
    entry = next(entry for entry in constraints.races(rendezvous()) if entry.kind == "removal")
    found = [(dict(history.history[0]), history.history[1], constraints.history_pin(history))
             for history in constraints.histories(rendezvous(), entry)]
    assert found == [({"A": True, "B": True, "CLR": False}, True, "CLR"),
                     ({"A": False, "B": True, "CLR": True}, False, "A"),
                     ({"A": True, "B": False, "CLR": True}, False, "B")]


def test_trial_loads_only_the_loaded_output():
    entry = next(entry for entry in constraints.races(rendezvous()) if entry.kind == "removal")
    trial = Trial(entry, [dict(entry.inputs)], 0.0, (0.01e-9, 0.01e-9), 1e-9, 1e-9, load=13.5e-15)
    lines, _ = constraints.control(trial, rendezvous(), 1.8, 12, 50e-12)
    assert "alter cZ_0 = 1.35e-14" in lines
    lines, _ = constraints.control(dataclasses.replace(trial, load=None), rendezvous(), 1.8, 12, 50e-12)
    assert "alter cZ_0 = 5e-16" in lines


def test_first_point_of_a_load_is_bracketed_from_the_load_before():
    ramps = {(0, 0, 1): (0.0, 0.0)}.get
    found = {(0, 0, 0): 40 * PS, (1, 0, 0): 55 * PS}
    assert constraints.guess_of(found, (0, 0, 1), ramps, "removal") == (40 * PS, constraints.FIRST_WIDTH)
    found[(0, 0, 1)] = -3 * PS
    guess, width = constraints.guess_of(found, (1, 0, 1), lambda point: (0.0, 0.0), "removal")
    assert guess == -3 * PS and width == constraints.NEAR_WIDTH


def test_loaded_cell_without_its_loads_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="its constraints need the loads of Z"):
        constraints.characterise(TYPICAL, rendezvous(), CASES / "rendezvous.spice", tmp_path, 1e-9, 1e-9)


def test_hold_of_a_loaded_history_takes_the_width_at_its_slew_and_load():
    entry = next(entry for entry in constraints.races(rendezvous()) if entry.kind == "removal")
    clear = constraints.histories(rendezvous(), entry)[0]
    widths = [[0.11e-9, 0.15e-9], [0.43e-9, 1.6e-9], [1.2e-9, 1.3e-9]]
    assert constraints.hold_of(rendezvous(), clear, widths, 1e-9, (1, 1)) == pytest.approx(1.6e-9)
    assert constraints.hold_of(rendezvous(), clear, widths, 1e-9, (1, 0)) == pytest.approx(1e-9)


# ----------------------------------------------------------------------------
# Histories of the clear
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_histories_reach_the_race_by_the_clear_then_the_clock(kind):
    found = constraints.histories(flop(), race(kind))
    assert [(dict(entry.history[0]), entry.history[1]) for entry in found] == [
        ({"T": False, "CLR": False}, False), ({"T": False, "CLR": False}, True),
        ({"T": True, "CLR": True}, False)]
    assert [constraints.history_pin(entry) for entry in found] == ["CLR", "CLR", "T"]
    assert all(entry.kind == kind and entry.inputs == race(kind).inputs for entry in found)
    assert not constraints.histories(flop(), found[0])


def test_pulse_has_no_history():
    pulse = next(entry for entry in constraints.races(flop()) if entry.kind == "pulse")
    assert constraints.histories(flop(), pulse) == []


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_clear_rises_with_its_own_slew_a_hold_before_the_race(kind):
    held = constraints.histories(flop(), race(kind))[1]
    path = flop().path_to(dict(held.history[0]), held.history[1])
    slews = (1.5e-9, 0.01e-9) if held.first[0] == "CLR" else (0.01e-9, 1.5e-9)
    trial = Trial(held, path, 100 * PS, slews, 1e-9, 1e-9, 2e-9)
    rise = 1.5e-9 / 0.6
    assert trial.anchor == pytest.approx(trial.settled + rise / 2 + 2e-9)
    points = trial.waveform("CLR")
    assert dict(points)[trial.settled] == 0.0
    assert dict(points)[trial.settled + rise] == pytest.approx(1.0)
    clear, toggle = trial.centres()
    assert min(clear, toggle) - min(rise, 0.01e-9 / 0.6) / 2 >= trial.anchor - 1e-18


@pytest.mark.parametrize("width, settle, hold", [(150 * PS, 1e-9, 1e-9), (1.2e-9, 1e-9, 1.2e-9)])
def test_hold_covers_the_clear_of_a_moving_output(width, settle, hold):
    low, high, _ = constraints.histories(flop(), race("removal"))
    widths = [width, 0.0, 0.0]
    assert constraints.hold_of(flop(), low, widths, settle, 0) == width
    assert constraints.hold_of(flop(), high, widths, settle, 0) == pytest.approx(hold)


def test_hold_after_a_clock_edge_is_the_settle_time():
    clock = constraints.histories(flop(), race("removal"))[2]
    assert constraints.hold_of(flop(), clock, None, 1e-9, 0) == 1e-9


def test_clock_falls_under_the_clear_with_its_own_slew():
    clock = constraints.histories(flop(), race("recovery"))[2]
    trial = Trial(clock, [dict(clock.history[0])], 100 * PS, (0.01e-9, 0.5e-9), 1e-9, 1e-9, 1e-9)
    points = dict(trial.waveform("T"))
    assert points[trial.settled] == 1.0 and points[trial.settled + 0.5e-9 / 0.6] == pytest.approx(0.0)
    assert trial.anchor == pytest.approx(trial.settled + 0.5e-9 / 1.2 + 1e-9)


def test_history_two_inputs_away_is_refused():
    far = dataclasses.replace(race("removal"), history=((("T", True), ("CLR", False)), False))
    with pytest.raises(CharacteriseError, match="differs from the race's state in 2 inputs"):
        constraints.history_pin(far)


def test_hold_without_a_pulse_width_fails():
    low = constraints.histories(flop(), race("removal"))[0]
    with pytest.raises(CharacteriseError, match="no min_pulse_width of CLR"):
        constraints.hold_of(flop(), low, None, 1e-9, 0)


def worst_of(edges, found):
    """Boundaries of two histories that pass from their edges (s, by point)."""
    entry = race("removal")
    extra = constraints.histories(flop(), entry)[:2]
    calls = []

    def run(history, point, gap, hold):
        calls.append((history.history[1], point, gap))
        return gap >= edges[history.history[1]][point]

    holds = {(history, point): 0.0 for history in extra for point in found}
    worst, count = constraints.worst_history(run, extra, holds, found, "removal")
    return worst, count, calls


@pytest.mark.parametrize("order", [(False, True), (True, False)])
def test_worst_history_is_taken_in_either_order(order):
    late, early = order
    edges = {late: {(0, 0): 60 * PS}, early: {(0, 0): 45 * PS}}
    worst, count, calls = worst_of(edges, {(0, 0): 40 * PS})
    assert 60 * PS <= worst[(0, 0)] <= 60 * PS + constraints.RESOLUTION
    assert count == len(calls)


def test_history_that_passes_at_the_endless_boundary_costs_one_trial():
    edges = {False: {(0, 0): 30 * PS}, True: {(0, 0): 35 * PS}}
    worst, count, calls = worst_of(edges, {(0, 0): 40 * PS})
    assert worst == {(0, 0): 40 * PS}
    assert count == 2 and [gap for _, _, gap in calls] == [40 * PS, 40 * PS]


def test_history_just_past_the_endless_boundary_is_searched():
    edges = {False: {(0, 0): 40.2 * PS}, True: {(0, 0): 0.0}}
    worst, _, _ = worst_of(edges, {(0, 0): 40 * PS})
    assert 40.2 * PS <= worst[(0, 0)] <= 40.2 * PS + constraints.RESOLUTION


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

def fake_ngspice(folder, printed, dies=False):
    """An ngspice in pipe mode that answers each echo and prints fixed text
    for each print command, or ends at the first transient."""
    folder.mkdir()
    program = folder / "ngspice"
    death = '    tran*) echo "doAnalyses: cannot go on"; exit 1 ;;\n' if dies else ""
    program.write_text("#!/bin/sh\nwhile IFS= read -r line; do\n  case \"$line\" in\n"
                       f"{death}"
                       "    echo*) echo \"${line#echo }\" ;;\n"
                       f"    print*) printf '%s\\n' '{printed}' ;;\n"
                       "    quit) exit 0 ;;\n  esac\ndone\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def one_trial(models, monkeypatch, printed, dies=False):
    monkeypatch.setenv("PATH", fake_ngspice(models / "bin", printed, dies))
    tff = flop()
    trial = Trial(race("recovery"), [{"T": False, "CLR": True}], 0.0, (0.01e-9, 0.01e-9), 1e-9, 1e-9)
    with constraints.Session(TYPICAL, tff, CASES / "tff.spice", models / "run", 12) as session:
        return session.run(trial)


def test_session_reads_a_passing_trial(models, monkeypatch):
    assert one_trial(models, monkeypatch, "a_q = 0\nf_q = 1.8\nhi_q = 1.8\nlo_q = 0")


def test_garbled_measurement_fails(models, monkeypatch):
    with pytest.raises(CharacteriseError, match="measurement f_q is garbled"):
        one_trial(models, monkeypatch, "a_q = 0\nf_q = 1.8x\nhi_q = 1.8\nlo_q = 0")


def test_missing_measurement_fails(models, monkeypatch):
    with pytest.raises(CharacteriseError, match="measurement lo_q is missing or failed"):
        one_trial(models, monkeypatch, "a_q = 0\nf_q = 1.8\nhi_q = 1.8")


def test_failed_measurement_fails(models, monkeypatch):
    with pytest.raises(CharacteriseError, match="measurement f_q is missing or failed"):
        one_trial(models, monkeypatch, "a_q = 0\nError: measure  f_q  find(AT) : out of interval\n"
                                       "hi_q = 1.8\nlo_q = 0")


def test_ngspice_ending_during_a_trial_fails(models, monkeypatch):
    with pytest.raises(CharacteriseError, match="ngspice ended during .*recovery of CLR fall to T.*cannot go on"):
        one_trial(models, monkeypatch, "", dies=True)


def test_held_session_solves_its_operating_point_at_the_held_nets(models, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_ngspice(models / "bin", "a_q = 0"))
    netlist = tmp_path / "tff.spice"
    netlist.write_text(".subckt gals12t__tff_1 T CLR Q VGND VNB VPB VPWR\nX1 y1 y2 VGND VNB n\n.ends\n")
    with constraints.Session(TYPICAL, flop(), netlist, models / "run", 12, held={"y1": True, "y2": False}):
        pass
    assert ".ic v(x0.y1)=1.8 v(x0.y2)=0\n.end" in (models / "run" / "deck.sp").read_text()


def test_held_net_missing_from_the_netlist_fails(models, tmp_path):
    netlist = tmp_path / "tff.spice"
    netlist.write_text(".subckt gals12t__tff_1 T CLR Q VGND VNB VPB VPWR\nX1 y1 VGND VNB n\n.ends\n")
    with pytest.raises(CharacteriseError, match="no net y2 to hold gals12t__tff_1 at"):
        constraints.Session(TYPICAL, flop(), netlist, models / "run", 12, held={"y1": True, "y2": False})


def test_waveform_longer_than_the_deck_allows_fails():
    with pytest.raises(CharacteriseError, match="a waveform of 3 points does not fit 2"):
        constraints.padded([(0, 0), (1e-9, 1), (2e-9, 0)], 2, 1.8)
