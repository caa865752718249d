# ============================================================================
# test_characterise.py: tests of the characteriser
# ============================================================================

import json
import os
import stat
from pathlib import Path

import pytest

from gals12t.characterise import __main__ as command
from gals12t.characterise import benchmark, flow, liberty, model, runs, tables
from gals12t.characterise.model import CharacteriseError
from gals12t.characterise.runs import Run
from gals12t.sizing import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = Corner("tt_025C_1v80", "tt", 1.80, 25)


def cell(netlist="rendezvous.spice", description="rendezvous.toml", name="gals12t__rendezvous_1"):
    return model.read(name, CASES / netlist, CASES / "cells.lef", CASES / description)


def merge(description=None):
    if description is None:
        return model.read("gals12t__merge_1", CASES / "merge.spice", CASES / "cells.lef",
                          ROOT / "cells" / "gals12t__merge_1" / "gals12t__merge_1.liberty.toml")
    return model.read("gals12t__merge_1", CASES / "merge.spice", CASES / "cells.lef", CASES / description)


# ----------------------------------------------------------------------------
# Cell descriptions
# ----------------------------------------------------------------------------

def test_cell_is_read_with_its_pins_area_and_state():
    rendezvous = cell()
    assert rendezvous.inputs == ["A", "B", "CLR"]
    assert list(rendezvous.outputs) == ["Z"]
    assert rendezvous.state == "IQ" and rendezvous.clear == "CLR"
    assert rendezvous.area == pytest.approx(5.98 * 4.08)
    assert rendezvous.devices == 2


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(CharacteriseError, match=r"output Z: function \"A \^ Q\": unknown variable 'Q' at column 5"):
        merge("unknown_pin.toml")


def test_missing_netlist_fails():
    with pytest.raises(CharacteriseError, match="extracted netlist not found; run 'signoff extract"):
        model.read("gals12t__merge_1", CASES / "absent.spice", CASES / "cells.lef", None)


@pytest.mark.parametrize("netlist, message", [
    ("rendezvous.spice", "no '.subckt gals12t__merge_1' line"),
    ("no_ends.spice", "has no .ends line"),
    ("supplies.spice", "must end with VGND VNB VPB VPWR"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(CharacteriseError, match=message):
        model.read("gals12t__merge_1", CASES / netlist, CASES / "cells.lef", None)


def test_cell_missing_from_the_lef_fails():
    with pytest.raises(CharacteriseError, match="no MACRO gals12t__inv_1"):
        model.lef_area(CASES / "cells.lef", "gals12t__inv_1")


def test_pins_without_a_function_fail():
    with pytest.raises(CharacteriseError, match="pins A B Z but no outputs"):
        model.read("gals12t__merge_1", CASES / "merge.spice", CASES / "cells.lef", CASES / "absent.toml")


def test_statetable_merges_rows_first_input_first():
    rows = model.statetable(cell())
    assert (["-", "-", "H"], "L") in rows
    assert (["H", "L", "L"], "N") in rows and (["L", "H", "L"], "N") in rows
    assert (["H", "H", "L"], "H") in rows and (["L", "L", "L"], "L") in rows
    assert len(rows) == 5


def test_toggling_state_is_refused_by_the_statetable():
    toggle = cell(description="toggle.toml")
    with pytest.raises(CharacteriseError, match="IQ toggles at"):
        model.statetable(toggle)


def test_every_hold_state_is_reached_from_a_forced_state():
    rendezvous = cell()
    held = {"A": False, "B": True, "CLR": False}
    path = rendezvous.path_to(held, True)
    assert path[-1] == held
    assert rendezvous.settle(path[0], False) == rendezvous.settle(path[0], True)
    assert len(path) == 2


def test_xor_has_a_group_of_each_sense_for_each_input():
    found = [(group.pin, group.sense, group.kind) for group in model.groups(merge())]
    assert found == [("A", "positive_unate", "combinational"), ("A", "negative_unate", "combinational"),
                     ("B", "positive_unate", "combinational"), ("B", "negative_unate", "combinational")]


def test_clear_is_a_group_of_its_own_and_its_release_is_combinational():
    groups = [(group.pin, group.sense, group.kind, group.edges(), len(group.cases))
              for group in model.groups(cell()) if group.pin == "CLR"]
    assert groups == [("CLR", "negative_unate", "clear", ["fall"], 3),
                      ("CLR", "negative_unate", "combinational", ["rise"], 1)]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_slowest_side_state_is_picked_in_either_order():
    slow, fast = ("B=1", 30e-12, 9e-12), ("B=0", 20e-12, 12e-12)
    assert tables.slowest([slow, fast]) == slow
    assert tables.slowest([fast, slow]) == slow


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        tables.slowest([])


def test_loads_hold_the_standard_load_and_end_at_the_largest():
    grid = tables.loads(13.5e-15, 140e-15)
    assert len(grid) == 7 and grid[0] == 0.5e-15 and grid[-1] == pytest.approx(140e-15)
    assert 13.5e-15 in grid
    assert grid == sorted(grid)


def test_standard_load_past_the_largest_load_is_refused():
    with pytest.raises(CharacteriseError, match="must lie between"):
        tables.loads(13.5e-15, 13e-15)


def test_slews_span_the_library_range():
    assert tables.slews()[0] == 0.01e-9 and tables.slews()[-1] == 1.5e-9


def table():
    slews, loads = [0.01, 0.1, 1.5], [0.0005, 0.0135, 0.14]
    return tables.Table(slews, loads, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]])


def test_lookup_inside_the_table_interpolates():
    assert table().at(0.1, 0.0135) == pytest.approx(5.0)
    assert table().at(0.055, 0.0135) == pytest.approx(3.5)
    assert table().at(1.5, 0.14) == pytest.approx(9.0)


@pytest.mark.parametrize("slew, load, what", [
    (1.5001, 0.0135, "slew 1.5001 lies outside"),
    (0.0099, 0.0135, "slew 0.0099 lies outside"),
    (0.1, 0.1401, "load 0.1401 lies outside"),
    (0.1, 0.00049, "load 0.00049 lies outside"),
])
def test_lookup_just_past_the_table_is_refused(slew, load, what):
    with pytest.raises(CharacteriseError, match=what):
        table().at(slew, load)


def test_largest_load_between_two_probes():
    assert tables.largest_load([(50e-15, 0.5e-9), (150e-15, 1.5e-9)]) == pytest.approx(150e-15)
    assert tables.largest_load([(150e-15, 2.5e-9), (50e-15, 0.5e-9)]) == pytest.approx(100e-15)


def test_largest_load_past_the_probes_is_extended():
    assert tables.largest_load([(50e-15, 0.4e-9), (150e-15, 0.9e-9)]) == pytest.approx(270e-15)


def test_largest_load_needs_a_growing_transition():
    with pytest.raises(CharacteriseError, match="does not grow with load"):
        tables.largest_load([(50e-15, 0.9e-9), (150e-15, 0.9e-9)])
    with pytest.raises(CharacteriseError, match="two loads at least"):
        tables.largest_load([(50e-15, 0.9e-9)])


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def one_run():
    return [Run(merge(), [{"A": False, "B": False}], "A", "rise", 0.05e-9, {"Z": 13.5e-15})]


def test_measurement_that_never_crosses_fails():
    text = (CASES / "never.out").read_text()
    with pytest.raises(CharacteriseError, match="measurement d_z never crossed its threshold"):
        runs.read_log(text, one_run(), [["l_z", "d_z"]], "never.out")


def test_garbled_measurement_fails():
    text = (CASES / "garbled.out").read_text()
    with pytest.raises(CharacteriseError, match="measurement d_z is garbled"):
        runs.read_log(text, one_run(), [["l_z", "d_z"]], "garbled.out")


def test_unfinished_deck_fails():
    text = (CASES / "unfinished.out").read_text()
    with pytest.raises(CharacteriseError, match="the deck did not finish"):
        runs.read_log(text, one_run(), [["l_z", "d_z"]], "unfinished.out")


def test_missing_measurement_fails():
    text = "@@ run 0\nl_z = 0\n@@ run end\n"
    with pytest.raises(CharacteriseError, match="measurement d_z is missing"):
        runs.read_log(text, one_run(), [["l_z", "d_z"]], "missing")


def test_output_off_its_rail_before_the_edge_fails():
    run = one_run()[0]
    run.levels = {"Z": False}
    with pytest.raises(CharacteriseError, match="Z is 0.300 V before the edge, expected 0"):
        runs.check_levels(run, {"l_z": 0.3}, 1.8, "here")


def fake_ngspice(folder, text, code):
    """An ngspice on PATH that prints text and exits with code."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_failed_ngspice_run_fails(models, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(models / "bin", "Error: unknown subckt: x0", 1))
    with pytest.raises(CharacteriseError, match="ngspice exit code 1: Error: unknown subckt"):
        runs.simulate(TYPICAL, [merge()], one_run(), [CASES / "merge.spice"], models / "run")


def test_ngspice_error_inside_a_run_fails(models, monkeypatch):
    log = "@@ run 0\nError: no such vector v(z_0)\n@@ run end"
    monkeypatch.setenv("PATH", fake_ngspice(models / "bin", log, 0))
    with pytest.raises(CharacteriseError, match="ngspice error in run 0"):
        runs.simulate(TYPICAL, [merge()], one_run(), [CASES / "merge.spice"], models / "run")


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="model library not found"):
        runs.header(TYPICAL, [])


def test_deck_pads_every_waveform_to_one_length():
    rendezvous = cell()
    first = Run(rendezvous, rendezvous.path_to({"A": False, "B": True, "CLR": False}, True), "CLR", "rise",
                0.05e-9, {"Z": 13.5e-15}, settle=1e-9)
    second = Run(rendezvous, [{"A": False, "B": False, "CLR": True}], "CLR", "fall", 0.05e-9,
                 {"Z": 13.5e-15}, settle=1e-9)
    lengths = set()
    for run in (first, second):
        lines, _ = runs.measures(run, [rendezvous], 1.8, 20e-12, 6)
        lengths |= {len(line.split("[")[-1].split()) for line in lines if line.startswith("alter @v")}
    assert lengths == {6 * 2 + 1}


# ----------------------------------------------------------------------------
# Figures and the command line
# ----------------------------------------------------------------------------

def test_negative_leakage_fails():
    run = Run(merge(), [{"A": False, "B": False}], tag=("leakage", {"A": False, "B": False}, None))
    with pytest.raises(CharacteriseError, match="leakage at A=0 B=0 is .* not positive"):
        flow.leakage_figures(merge(), [(run, {"i_pwr": 1e-12, "i_pb": 0.0})], 1.8, "here")


def test_standard_load_comes_from_the_sizing_study(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(json.dumps({"standard_load": {"mean": 13.4734e-15}}))
    assert command.standard_load(path) == pytest.approx(13.5e-15)
    path.write_text(json.dumps({"standard_load": {"mean": 13.47}}))
    with pytest.raises(CharacteriseError, match="is not a capacitance in farads"):
        command.standard_load(path)
    path.write_text("{")
    with pytest.raises(CharacteriseError, match="no standard load"):
        command.standard_load(path)


def test_liberty_functions_use_liberty_operators():
    parsed = model.parse("!(A & B) | C ^ !D", ["A", "B", "C", "D"], "output Y", "cell")
    assert liberty.render(parsed) == "!(A&B)|(C^!D)"


# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------

def test_time_step_error_is_small(tmp_path):
    """The deck's largest time step against a step of 1 ps, on fast, middle
    and slow edges of the extracted inverter."""
    inverter = model.read("gals12t__inv_1", ROOT / "tests" / "fixtures" / "characterise" / "gals12t__inv_1.spice",
                          ROOT / "lef" / "gals12t.lef",
                          ROOT / "cells" / "gals12t__inv_1" / "gals12t__inv_1.liberty.toml")
    points = [(edge, slew, load) for edge in ("rise", "fall") for slew in (0.01e-9, 0.1225e-9, 1.5e-9)
              for load in (0.5e-15, 13.5e-15)]
    found = []
    for step in (runs.MAX_STEP, 1e-12):
        for edge, slew, load in points:
            before = {"A": edge == "fall"}
            found.append(Run(inverter, [before], "A", edge, slew, {"Y": load}, settle=2e-9, step=step,
                             moves={"Y": "fall" if edge == "rise" else "rise"},
                             levels={"Y": edge == "rise"}, finals={"Y": edge == "fall"}))
    values = runs.simulate(TYPICAL, [inverter], found, [inverter_netlist()], tmp_path)
    coarse, fine = values[:len(points)], values[len(points):]
    for point, rough, exact in zip(points, coarse, fine):
        for name in ("d_y", "s_y"):
            error = abs(rough[name] - exact[name])
            assert error <= max(0.01 * abs(exact[name]), 0.5e-12), (point, name, rough[name], exact[name])


def inverter_netlist():
    return ROOT / "tests" / "fixtures" / "characterise" / "gals12t__inv_1.spice"


@pytest.mark.parametrize("worst", [1.5e-9 * 0.949, 1.5e-9 * 1.051])
def test_largest_load_just_past_its_tolerance_fails(worst):
    with pytest.raises(CharacteriseError, match="not within 5% of 1.5 ns"):
        flow.check_largest("cell Y", worst, 140e-15)


@pytest.mark.parametrize("worst", [1.5e-9 * 0.951, 1.5e-9 * 1.049])
def test_largest_load_inside_its_tolerance_passes(worst):
    flow.check_largest("cell Y", worst, 140e-15)


def test_error_on_standard_error_lands_in_its_run(models, monkeypatch):
    folder = models / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\necho '@@ run 0'\necho 'doAnalyses: TRAN:  Timestep too small' >&2\n"
                       "echo 'l_z = 0'\necho '@@ run end'\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match="ngspice error in run 0 .*Timestep too small"):
        runs.simulate(TYPICAL, [merge()], one_run(), [CASES / "merge.spice"], models / "run")


def test_log_load_on_a_power_law_is_exact():
    # transition = 1.5 ns at 100 fF on t = k C^0.8
    points = [(load, 1.5e-9 * (load / 100e-15) ** 0.8) for load in (60e-15, 150e-15)]
    assert tables.log_load(points) == pytest.approx(100e-15)
    assert tables.log_load(points[::-1]) == pytest.approx(100e-15)


def test_log_load_needs_a_growing_transition():
    with pytest.raises(CharacteriseError, match="does not grow with load"):
        tables.log_load([(60e-15, 1.2e-9), (150e-15, 1.1e-9)])


def test_refined_load_only_for_a_missed_limit():
    grid = {"Y": [0.5e-15, 1e-15, 2e-15, 5e-15, 13.5e-15, 60e-15, 150e-15]}
    def result(last):
        transitions = [[0.0] * 7 for _ in range(6)] + [[0.1e-9, 0.1e-9, 0.1e-9, 0.1e-9, 0.2e-9, 0.9e-9, last]]
        return {"timing": {"Y": [(None, {"rise": ([], transitions)})]}}
    assert flow.refined(result(1.5e-9 * 1.04), grid) == {}
    assert set(flow.refined(result(1.5e-9 * 1.06), grid)) == {"Y"}
    assert flow.refined(result(1.5e-9 * 1.06), grid)["Y"] < 150e-15
    assert flow.refined(result(1.5e-9 * 0.94), grid)["Y"] > 150e-15


def test_output_reading_the_state_is_a_state_function():
    text = liberty.library(TYPICAL, [cell()], {"gals12t__rendezvous_1": {
        "leakage": [], "cell_leakage": 1e-11, "slews": tables.slews(), "loads": {}, "max_transition": 1.5e-9,
        "max_capacitance": {}, "capacitance": {pin: {"rise": 1e-15, "fall": 1e-15, "mean": 1e-15}
                                               for pin in ("A", "B", "CLR")},
        "timing": {}, "energy": {}}}, "test")
    assert 'state_function : "IQ";' in text
    assert 'statetable ("A B CLR", "IQ")' in text
    assert "- - H : - : L" in text and "H L L : - : N" in text


def test_leakage_run_checks_the_state_it_holds():
    rendezvous = cell()
    held = {"A": False, "B": True, "CLR": False}
    found, _, _, _ = flow.table_runs(rendezvous, {"largest": {"Z": 140e-15}, "settle": (1e-9, 0.0)}, 13.5e-15)
    leakage = [run for run in found if run.pin is None and run.tag[1] == held and run.tag[2]]
    assert len(leakage) == 1 and leakage[0].finals == {"Z": True}
    lines, names = runs.measures(leakage[0], [rendezvous], 1.8, runs.MAX_STEP, 6)
    assert "f_z" in names and any(line.startswith("meas tran f_Z find v(Z_0)") for line in lines)


# ----------------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------------

def test_projection_scales_runs_by_transistors():
    records = [{"deck": "probe", "runs": 44, "seconds": 20.0, "devices": 40},
               {"deck": "gals12t__merge_1", "runs": 100, "seconds": 18.0, "devices": 10},
               {"deck": "gals12t__rendezvous_1", "runs": 100, "seconds": 38.0, "devices": 20}]
    load, per_device, rows = benchmark.projection(records, [8.0, 8.0], 4)
    assert load == 8.0
    # (18 - 8) + (38 - 8) seconds over 100 * 10 + 100 * 20 run-transistors
    assert per_device == pytest.approx(40.0 / 3000)
    tff = dict((row[0], row) for row in rows)["gals12t__tff_1"]
    runs_per_corner = 4 * 49 + 36 * 8
    assert tff[1] == 39 and tff[4] == 4 * runs_per_corner
    assert tff[5] == pytest.approx(4 * (runs_per_corner * 39 * 40.0 / 3000 + 8.0))
    transfer = dict((row[0], row) for row in rows)["gals12t__transfer_1"]
    assert transfer[3] == 5 * 9 * 10


def test_projection_needs_a_table_deck():
    with pytest.raises(CharacteriseError, match="no table deck to fit"):
        benchmark.projection([{"deck": "probe", "runs": 44, "seconds": 20.0, "devices": 40}], [8.0], 4)


def test_transistors_are_counted_from_the_schematic():
    assert benchmark.devices_of("gals12t__tff_1") == 39
    with pytest.raises(CharacteriseError, match="schematic not found"):
        benchmark.devices_of("gals12t__nothing_1")


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------

def flop(description=None):
    path = CASES / description if description else ROOT / "cells" / "gals12t__tff_1" / "gals12t__tff_1.liberty.toml"
    return model.read("gals12t__tff_1", CASES / "tff.spice", CASES / "cells.lef", path)


def test_flip_flop_is_read_with_its_clock_and_clear():
    tff = flop()
    assert tff.flip_flop and tff.clock == "T" and tff.clear == "CLR"
    assert (tff.state, tff.complement) == ("IQ", "IQ_N")
    assert tff.inputs == ["T", "CLR"] and list(tff.outputs) == ["Q"]
    assert tff.area == pytest.approx(16.1 * 4.08)


@pytest.mark.parametrize("description, message", [
    ("tff_no_clock.toml", r"\[ff\] takes node, complement, clocked_on, next_state and clear"),
    ("tff_unknown_clock.toml", "clock pin CLK is not an input"),
    ("tff_both.toml", r"a cell has a \[state\] or an \[ff\], not both"),
    ("tff_held_port.toml", "held net 'Q' is a port or not a net name"),
    ("tff_held_garbled.toml", "held net y2"),
])
def test_garbled_flip_flop_description_fails(description, message):
    with pytest.raises(CharacteriseError, match=message):
        flop(description)


@pytest.mark.parametrize("inputs, state, levels", [
    ({"T": False, "CLR": False}, False, {"y1": False, "y2": False}),
    ({"T": False, "CLR": False}, True, {"y1": True, "y2": True}),
    ({"T": True, "CLR": False}, False, {"y1": True, "y2": False}),
    ({"T": True, "CLR": False}, True, {"y1": False, "y2": True}),
])
def test_held_nets_follow_the_clock_and_state(inputs, state, levels):
    assert flop().held_levels(inputs, state) == levels


def test_cell_without_held_nets_cannot_be_held():
    with pytest.raises(CharacteriseError, match=r"no \[held\] nets"):
        cell().held_levels({"A": False, "B": False, "CLR": False}, False)


def test_flip_flop_toggles_on_the_rising_clock_only():
    tff = flop()
    low = {"T": False, "CLR": False}
    assert tff.after(low, "T", False) is True and tff.after(low, "T", True) is False
    assert tff.after({"T": True, "CLR": False}, "T", True) is True
    assert tff.after({"T": False, "CLR": True}, "T", False) is False
    assert tff.after(low, "CLR", True) is False
    assert tff.after({"T": True, "CLR": True}, "CLR", False) is False


def test_flip_flop_holds_six_stable_states():
    states = [(inputs["T"], inputs["CLR"], state) for inputs, state in flop().stable_states()]
    assert sorted(states) == [(False, False, False), (False, False, True), (False, True, False),
                              (True, False, False), (True, False, True), (True, True, False)]


def test_flip_flop_state_is_reached_through_a_clock_edge():
    path = flop().path_to({"T": True, "CLR": False}, True)
    assert path == [{"T": False, "CLR": True}, {"T": False, "CLR": False}, {"T": True, "CLR": False}]


def test_flip_flop_arcs_are_a_rising_edge_and_a_clear_for_each_clock_level():
    found = [(group.pin, group.sense, group.kind, group.edges(), group.when,
              [dict(case.inputs)["T"] for case in group.cases]) for group in model.groups(flop())]
    assert found == [("T", "non_unate", "rising_edge", ["rise", "fall"], None, [False, False]),
                     ("CLR", "negative_unate", "clear", ["fall"], {"T": False}, [False]),
                     ("CLR", "negative_unate", "clear", ["fall"], {"T": True}, [True])]


def test_statetable_clear_stays_one_group():
    found = [(group.kind, group.when, len(group.cases)) for group in model.groups(cell())
             if group.pin == "CLR" and group.kind == "clear"]
    assert found == [("clear", None, 3)]


def test_clear_groups_are_written_with_their_when():
    clear_low, clear_high = [group for group in model.groups(flop()) if group.kind == "clear"]
    grid = [[0.3e-9] * 7 for _ in range(7)]
    figures = dict(flop_figures(), loads={"Q": [0.5e-15 * (index + 1) for index in range(7)]},
                   timing={"Q": [(clear_low, {"fall": (grid, grid)}), (clear_high, {"fall": (grid, grid)})]})
    text = liberty.library(TYPICAL, [flop()], {"gals12t__tff_1": figures}, "test")
    assert text.count("timing_type : clear;") == 2
    assert 'timing_type : clear;\n                when : "!T";' in text
    assert 'timing_type : clear;\n                when : "T";' in text


def flop_figures(constraints=None):
    return {"leakage": [], "cell_leakage": 1e-11, "slews": tables.slews(), "loads": {}, "max_transition": 1.5e-9,
            "max_capacitance": {}, "capacitance": {pin: {"rise": 1e-15, "fall": 1e-15, "mean": 1e-15}
                                                   for pin in ("T", "CLR")},
            "timing": {}, "energy": {}, "constraints": constraints or {},
            "constraint_slews": [0.01e-9, 0.5e-9, 1.5e-9]}


def test_flip_flop_liberty_has_an_ff_group_and_constraint_tables():
    recovery = [[0.11e-9, 0.28e-9, 0.49e-9], [0.03e-9, 0.19e-9, 0.40e-9], [0.01e-9, 0.17e-9, 0.38e-9]]
    text = liberty.library(TYPICAL, [flop()], {"gals12t__tff_1": flop_figures({
        "CLR": [("recovery_rising", "T", {"fall": recovery}),
                ("min_pulse_width", "CLR", {"rise": [0.09e-9, 0.41e-9, 1.15e-9]})],
        "T": [("min_pulse_width", "T", {"rise": [0.24e-9, 0.43e-9, 1.16e-9],
                                        "fall": [0.16e-9, 0.54e-9, 1.47e-9]})]})}, "test")
    assert 'ff ("IQ","IQ_N") {' in text
    assert 'clear : "CLR";' in text and 'clocked_on : "T";' in text and 'next_state : "!IQ";' in text
    assert 'clock : "true";' in text and 'function : "IQ";' in text and "state_function" not in text
    assert 'pin ("IQ")' not in text and "statetable" not in text
    # rows by T's slew, columns by CLR's, as the kit's vio_3_3_1 template
    assert ("timing_type : recovery_rising;\n                fall_constraint (\"vio_3_3_1\") {\n"
            "                    index_1(\"0.01, 0.5, 1.5\");\n                    index_2(\"0.01, 0.5, 1.5\");\n"
            "                    values(\"0.11, 0.28, 0.49\", \\\n") in text
    assert "variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;" in text
    assert text.count('timing_type : min_pulse_width;') == 2
    assert 'rise_constraint ("constraint_3_0_1") {\n                    index_1("0.01, 0.5, 1.5");\n' \
           '                    values("0.24, 0.43, 1.16");' in text


def test_loaded_output_must_be_the_state_node():
    assert cell(description="rendezvous_loaded.toml").loaded == "Z"
    assert cell().loaded is None
    with pytest.raises(CharacteriseError, match="loaded pin A is not an output"):
        cell(description="rendezvous_loaded_input.toml")
    with pytest.raises(CharacteriseError, match="loaded pin Z is '!IQ', not the state node IQ"):
        cell(description="rendezvous_loaded_inverted.toml")


def test_loaded_constraints_gain_a_load_axis():
    loaded = cell(description="rendezvous_loaded.toml")
    loads = [0.5e-15, 13.5e-15]
    recovery = [[[0.01e-9 * (3 * i + k) + 0.1e-9 * m for m in range(2)] for k in range(3)] for i in range(3)]
    figures = dict(flop_figures({"CLR": [("min_pulse_width", "CLR", {"rise": [[0.11e-9, 0.15e-9],
                                                                              [0.43e-9, 0.48e-9],
                                                                              [1.18e-9, 1.24e-9]]}),
                                         ("recovery_falling", "B", {"fall": recovery})]}),
                   constraint_loads=loads,
                   capacitance={pin: {"rise": 1e-15, "fall": 1e-15, "mean": 1e-15} for pin in ("A", "B", "CLR")})
    text = liberty.library(TYPICAL, [loaded], {"gals12t__rendezvous_1": figures}, "test")
    assert ('lu_table_template ("vio_3_3_2_1") {\n        variable_1 : related_pin_transition;\n'
            '        variable_2 : constrained_pin_transition;\n'
            '        variable_3 : related_out_total_output_net_capacitance;\n'
            '        index_1("1, 2, 3");\n        index_2("1, 2, 3");\n        index_3("1, 2");') in text
    assert ('lu_table_template ("constraint_3_2_1") {\n        variable_1 : related_pin_transition;\n'
            '        variable_2 : related_out_total_output_net_capacitance;') in text
    assert "vio_3_3_1" not in text and "constraint_3_0_1" not in text
    assert ('related_pin : "CLR";\n                related_output_pin : "Z";\n'
            '                timing_type : min_pulse_width;\n'
            '                rise_constraint ("constraint_3_2_1") {\n'
            '                    index_1("0.01, 0.5, 1.5");\n                    index_2("0.0005, 0.0135");\n'
            '                    values("0.11, 0.15", \\\n') in text
    # a string for each pair of slews, the constrained pin's fastest, by load within
    assert ('timing_type : recovery_falling;\n                fall_constraint ("vio_3_3_2_1") {\n'
            '                    index_1("0.01, 0.5, 1.5");\n                    index_2("0.01, 0.5, 1.5");\n'
            '                    index_3("0.0005, 0.0135");\n'
            '                    values("0, 0.1", \\\n                        "0.01, 0.11", \\\n') in text
    assert text.count('related_output_pin : "Z";') == 2


def test_library_without_constraints_has_no_constraint_templates():
    text = liberty.library(TYPICAL, [flop()], {"gals12t__tff_1": flop_figures()}, "test")
    assert "vio_3_3_1" not in text and "constraint_3_0_1" not in text
