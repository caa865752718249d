# ============================================================================
# test_release_bench.py: tests of the Rendezvous clear bench
# ============================================================================

import os
import shutil
from pathlib import Path

import pytest

from gals12t import clear, liberty_reader, release
from gals12t.clear import ClearError
from gals12t.liberty_reader import LibertyError
from gals12t.release import Figure, ReleaseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "release"
EXTRACTED = ROOT / "build" / "extracted" / "gals12t__rendezvous_1.spice"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8
PS = 1e-12


# ----------------------------------------------------------------------------
# Three-dimensional tables
# ----------------------------------------------------------------------------

CUBE = '''library ("cube") {
    cell ("probe") {
        pin ("CLR") {
            timing () {
                fall_constraint ("vio") {
                    index_1("0.1, 0.2");
                    index_2("1, 2, 3");
                    index_3("10, 20");
                    values("111, 112", "121, 122", "131, 132", "211, 212", "221, 222", "231, 232");
                }
            }
        }
    }
}
'''


def cube_of(text):
    library = liberty_reader.parse(text)
    return library.children("cell")[0].children("pin")[0].children("timing")[0].children("fall_constraint")[0].table


def test_three_index_table_is_read_with_index_2_fastest():
    cube = cube_of(CUBE)
    assert cube.indices == [[0.1, 0.2], [1, 2, 3], [10, 20]]
    assert cube.values[0][2] == [131, 132]
    assert cube.values[1][0] == [211, 212]


@pytest.mark.parametrize("old, new, message", [
    (', "231, 232");', ");", "5 value strings, expected 2 by 3"),
    ('"231, 232"', '"231, 232, 233"', "values are not 2 by 3 by 2"),
    ('index_2("1, 2, 3");', "", "index_3 but no index_2"),
    ('index_3("10, 20")', 'index_3("20, 10")', "does not increase"),
    ('"221, 222"', '"221, 2x2"', "'2x2' is not a number"),
])
def test_garbled_three_index_table_fails(old, new, message):
    assert old in CUBE
    with pytest.raises(LibertyError, match=message):
        cube_of(CUBE.replace(old, new, 1))


def test_lookup_is_exact_on_a_trilinear_function():
    first, second, third = [0.0, 1.0, 3.0], [0.0, 2.0], [0.0, 1.0, 5.0]
    function = lambda x, y, z: 1 + 2 * x - y + 0.5 * z + x * y * z
    values = [[[function(x, y, z) for z in third] for y in second] for x in first]
    for point in ([0.5, 1.5, 2.0], [3.0, 2.0, 5.0], [0.0, 0.0, 0.0], [2.0, 0.25, 4.5]):
        assert liberty_reader.multilinear([first, second, third], values, point) == pytest.approx(function(*point))


@pytest.mark.parametrize("point, label", [([3.0001, 1.0], "index_1 3.0001"), ([-0.0001, 1.0], "index_1 -0.0001"),
                                          ([1.0, 2.0001], "index_2 2.0001")])
def test_lookup_just_past_an_index_fails(point, label):
    with pytest.raises(LibertyError, match=f"{label} lies outside"):
        liberty_reader.multilinear([[0.0, 1.0, 3.0], [0.0, 2.0]], [[0, 0], [0, 0], [0, 0]], point)


def test_lookup_at_the_last_index_point_is_its_value():
    assert liberty_reader.multilinear([[0.0, 1.0, 3.0], [0.0, 2.0]], [[0, 1], [2, 3], [4, 5]], [3.0, 2.0]) == 5


# ----------------------------------------------------------------------------
# Liberty groups of the cell
# ----------------------------------------------------------------------------

# good.lib holds linear tables, so the lookup is exact. The removal against B
# is written on a template with the load first.
EXPECTED = {("width", "CLR"): 210.5, ("recovery", "A"): 38.5, ("removal", "A"): -18.25,
            ("recovery", "B"): 15.7, ("removal", "B"): -3.15}


def tables(figures):
    return {(figure.kind, figure.related): figure.table for figure in figures}


def written(tmp_path, old, new, count=1):
    text = (CASES / "good.lib").read_text()
    assert old in text
    path = tmp_path / "gals12t__tt_025C_1v80.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_good_file_gives_every_figure_at_the_standard_point():
    found = tables(release.read_library(CASES / "good.lib"))
    assert found == {key: pytest.approx(value * PS) for key, value in EXPECTED.items()}


def test_template_variables_decide_the_axes(tmp_path):
    path = written(tmp_path, "variable_1 : related_out_total_output_net_capacitance;\n"
                   "        variable_2 : related_pin_transition;",
                   "variable_1 : related_pin_transition;\n"
                   "        variable_2 : related_out_total_output_net_capacitance;")
    found = tables(release.read_library(path))
    assert found[("removal", "B")] == pytest.approx(4.15 * PS)


def test_missing_group_is_left_without_a_table():
    found = tables(release.read_library(CASES / "missing.lib"))
    assert found.pop(("removal", "B")) is None
    assert all(value is not None for value in found.values())


def test_garbled_axes_fail():
    with pytest.raises(ReleaseError, match="line 61: fall_constraint is indexed by .*total_output_net_capacitance"):
        release.read_library(CASES / "garbled_axes.lib")


def test_standard_point_past_the_table_fails():
    with pytest.raises(ReleaseError, match="related_out_total_output_net_capacitance 0.0135 lies outside"):
        release.read_library(CASES / "outside.lib")


@pytest.mark.parametrize("old, new, message", [
    ('fall_constraint ("vio_3_3_3_1")', 'fall_constraint ("vio_3_3_5_1")', "unknown template"),
    ('rise_constraint ("constraint_3_3_1")', 'rise_constraint ("vio_3_3_3_1")', "2 indices and its template"),
    ('"0.3515, 0.3905, 0.8675", \\', '"0.3515, 0.3905", \\', "values are not 3 by 3"),
    ('"-0.0765, -0.0635, 0.0955", \\\n', "", "8 value strings"),
    ("timing_type : min_pulse_width;\n                rise_constraint",
     "timing_type : min_pulse_width;\n                fall_constraint", "needs one rise_constraint"),
    ('related_output_pin : "Z";', 'related_output_pin : "B";', "related_output_pin is B"),
    ("variable_2 : constrained_pin_transition;", "variable_4 : constrained_pin_transition;",
     "does not number its variables"),
])
def test_garbled_group_fails(tmp_path, old, new, message):
    with pytest.raises(ClearError, match=message):
        release.read_library(written(tmp_path, old, new))


def test_second_group_of_a_figure_fails(tmp_path):
    path = written(tmp_path, "timing_type : removal_falling;", "timing_type : recovery_falling;")
    with pytest.raises(ReleaseError, match="a second recovery_falling group of CLR against A"):
        release.read_library(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ClearError, match="cannot read the Liberty file"):
        release.read_library(tmp_path / "gals12t__tt_025C_1v80.lib")


def test_committed_typical_file_is_read():
    assert len(release.read_library(ROOT / "lib" / "gals12t__tt_025C_1v80.lib")) == 5


# ----------------------------------------------------------------------------
# Tried values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("table, tried", [(150.0, 157.5), (-2.5, -0.5), (-100.0, -95.0), (0.0, 2.0)])
def test_tried_value_gives_the_cell_more_time_on_either_sign(table, tried):
    assert Figure("removal", "B", "removal_falling", table * PS).tried == pytest.approx(tried * PS)


def test_figure_without_a_table_tries_nothing():
    assert Figure("width", "CLR", "min_pulse_width").tried is None


# ----------------------------------------------------------------------------
# Trial timing
# ----------------------------------------------------------------------------

def centre(points, index):
    return (points[index][0] + points[index + 1][0]) / 2


@pytest.mark.parametrize("offset", [-40 * PS, 0.0, 25 * PS])
def test_clear_falls_offset_after_the_input_and_five_ns_after_it_rose(offset):
    input_points, clr_points, begins, reading = release.race_timing(offset)
    assert centre(clr_points, 3) - centre(input_points, 1) == pytest.approx(offset)
    assert centre(input_points, 1) - centre(clr_points, 1) == pytest.approx(release.HOLD)
    assert begins == pytest.approx(min(input_points[1][0], clr_points[3][0]))
    assert reading == pytest.approx(max(input_points[2][0], clr_points[4][0]) + release.WINDOW)
    assert clr_points[2][0] - clr_points[1][0] == pytest.approx(release.SLEW / 0.6)


def test_offset_that_does_not_fit_the_hold_fails():
    with pytest.raises(ReleaseError, match="does not fit"):
        release.race_timing(-5 * 1e-9)


def test_width_is_between_fifty_percent_points():
    points, reading = release.width_timing(150 * PS)
    assert centre(points, 3) - centre(points, 1) == pytest.approx(150 * PS)
    assert reading == pytest.approx(points[4][0] + release.WINDOW)


def test_width_shorter_than_its_ramps_fails():
    with pytest.raises(ReleaseError, match="shorter than its"):
        release.width_timing(80 * PS)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def width_values(**changes):
    values = {"held_zwa": VDD, "held_zwb": VDD, "end_zwa": 0.0, "end_zwb": 0.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("end, works", [(0.1 * VDD, True), (0.1 * VDD + 0.001, False)])
def test_width_works_when_z_ends_within_ten_percent_of_ground(end, works):
    assert release.width_verdicts(width_values(end_zwb=end), VDD) == {"zwa": True, "zwb": works}


@pytest.mark.parametrize("held, fails", [(0.98 * VDD + 0.001, False), (0.98 * VDD - 0.001, True)])
def test_width_cell_not_held_is_an_error(held, fails):
    if fails:
        with pytest.raises(ReleaseError, match="zwa .* not held"):
            release.width_verdicts(width_values(held_zwa=held), VDD)
    else:
        assert release.width_verdicts(width_values(held_zwa=held), VDD)["zwa"]


def race_values(**changes):
    values = {"held_zra": VDD, "held_zrb": VDD, "cleared_zra": 0.0, "cleared_zrb": 0.0,
              "end_zra": 0.0, "end_zrb": 0.0, "peak_zra": 0.0, "peak_zrb": 0.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("end, peak, recovery, removal", [
    (0.9 * VDD, VDD, True, False),
    (0.9 * VDD - 0.001, VDD, False, False),
    (0.1 * VDD, 0.5 * VDD - 0.001, False, True),
    (0.1 * VDD + 0.001, 0.2, False, False),
    (0.0, 0.5 * VDD, False, False),
])
def test_race_verdicts_at_each_limit(end, peak, recovery, removal):
    verdicts = release.race_verdicts(race_values(end_zrb=end, peak_zrb=peak), VDD)
    assert verdicts == {"zra": {"recovery": False, "removal": True}, "zrb": {"recovery": recovery, "removal": removal}}


@pytest.mark.parametrize("changes, message", [
    ({"held_zrb": 0.98 * VDD - 0.001}, "zrb .* not held"),
    ({"cleared_zra": 0.1 * VDD + 0.001}, "zra .* the clear has not settled"),
])
def test_race_cell_not_held_or_not_cleared_is_an_error(changes, message):
    with pytest.raises(ReleaseError, match=message):
        release.race_verdicts(race_values(**changes), VDD)


def test_race_cell_cleared_to_ten_percent_is_judged():
    assert release.race_verdicts(race_values(cleared_zra=0.1 * VDD), VDD)["zra"]["removal"]


@pytest.mark.parametrize("found, expected", [({"zwa": 151 * PS, "zwb": 144 * PS}, (151 * PS, "zwa")),
                                             ({"zwa": 144 * PS, "zwb": 151 * PS}, (151 * PS, "zwb")),
                                             ({"zwa": None, "zwb": 151 * PS}, (None, "zwa")),
                                             ({"zwa": 151 * PS, "zwb": None}, (None, "zwb"))])
def test_width_figure_is_the_larger_of_the_two_cells_in_either_order(found, expected):
    assert release.worst(found) == expected


def test_missing_or_garbled_measurement_fails():
    with pytest.raises(ClearError, match="end_zwb is missing"):
        clear.parse(["held_zwa = 1.8", "end_zwa = 0", "held_zwb = 1.8"], list(width_values()), "run")
    with pytest.raises(ClearError, match="peak_zra is garbled"):
        clear.parse([f"{name} = 0" for name in race_values() if name != "peak_zra"] + ["peak_zra = 0.1.2"],
                    list(race_values()), "run")


# ----------------------------------------------------------------------------
# Search and figures on a stand-in
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start", [0.0, 300 * PS, -200 * PS])
def test_least_brackets_from_either_side(start):
    runs = []

    def works(value):
        runs.append(value)
        return value >= 57.3 * PS

    found = release.least(works, start, start - clear.SPAN)
    assert 57.3 * PS <= found <= 57.3 * PS + clear.RESOLUTION
    assert len(runs) < 30


def test_working_everywhere_down_to_the_floor_fails():
    with pytest.raises(ReleaseError, match="works at every value"):
        release.least(lambda value: True, 150 * PS, 83 * PS)


class StandIn:
    """Trials of a cell whose least values are given by figure and cell."""

    def __init__(self, edges):
        self.edges = edges

    def works(self, figure, value, node):
        return value >= self.edges[(figure.kind, node)]


EDGES = {("width", "zwa"): 151 * PS, ("width", "zwb"): 144 * PS,
         ("recovery", "zra"): 21.3 * PS, ("removal", "zra"): -21.0 * PS,
         ("recovery", "zrb"): 2.7 * PS, ("removal", "zrb"): -2.5 * PS}


def figures(width=None, recovery=None, removal=None):
    return [Figure("width", "CLR", "min_pulse_width", width),
            Figure("recovery", "A", "recovery_falling", 21 * PS),
            Figure("removal", "A", "removal_falling", -21 * PS),
            Figure("recovery", "B", "recovery_falling", recovery),
            Figure("removal", "B", "removal_falling", removal)]


@pytest.mark.parametrize("width, works", [(143.9, True), (143.7, False)])
def test_width_table_just_inside_and_past_its_allowance(width, works):
    rows = release.measure(StandIn(EDGES), figures(width * PS, 2.7 * PS, -2.5 * PS))
    figure, value, verdict, notes = rows[0]
    assert value == pytest.approx(151 * PS, abs=clear.RESOLUTION)
    assert verdict is works
    assert notes[1].startswith("B high 144")


@pytest.mark.parametrize("removal, works", [(-4.5, True), (-4.51, False)])
def test_removal_table_just_inside_and_past_its_allowance(removal, works):
    rows = release.measure(StandIn(EDGES), figures(160 * PS, 2.7 * PS, removal * PS))
    assert [verdict for _, _, verdict, _ in rows] == [True, True, True, True, works]


def test_figure_without_a_group_is_a_miss_with_its_line():
    rows = release.measure(StandIn(EDGES), figures(160 * PS, None, -2.5 * PS))
    assert rows[3][1] == pytest.approx(2.7 * PS, abs=clear.RESOLUTION)
    assert rows[3][2] is False
    lines = release.report(rows, "title", "lib/gals12t__tt_025C_1v80.lib").splitlines()
    assert "recovery against B: lib/gals12t__tt_025C_1v80.lib has no recovery_falling group of CLR against B" in lines
    assert lines[-1] == "misses = 1"


# ----------------------------------------------------------------------------
# Deck and running outside signoff
# ----------------------------------------------------------------------------

def test_missing_load_netlist_names_it_and_make(tmp_path, monkeypatch):
    monkeypatch.setattr(release, "LOAD_NETLIST", tmp_path / "sky130_fd_sc_hd__inv_2.spice")
    with pytest.raises(ReleaseError, match=r"sky130_fd_sc_hd__inv_2.spice: .* is missing; run make"):
        release.deck(tmp_path / "header.spice", EXTRACTED, "title")


def test_netlist_ports_in_another_order_fail(tmp_path, monkeypatch):
    load = tmp_path / "sky130_fd_sc_hd__inv_2.spice"
    load.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(release, "LOAD_NETLIST", load)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gals12t__rendezvous_1 B A CLR Z VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(ClearError, match="has ports B A CLR"):
        release.deck(tmp_path / "header.spice", netlist, "title")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert release.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_arguments_are_refused(capsys):
    assert release.main(["race"]) == 2
    assert "usage" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Deck on the extracted cell at tt_025C_1v80
# ----------------------------------------------------------------------------

# Runs with the ngspice settings of signoff's own runs
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


def test_deck_clears_and_races_on_the_extracted_cell(tmp_path, monkeypatch):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the deck finds no sky130A models")
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    if not models.is_file():
        pytest.fail(f"no sky130A model library at {models}")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{models}" tt\n.temp 25\n.param vdd={VDD}\n')
    text = release.deck(header, EXTRACTED, "rendezvous clear at tt_025C_1v80")
    with release.Session(text, tmp_path, "rendezvous_clear") as session:
        trials = release.Trials(session, VDD)
        assert trials.width(300 * PS) == {"zwa": True, "zwb": True}
        assert trials.width(100 * PS) == {"zwa": False, "zwb": False}
        assert trials.race(300 * PS) == {node: {"recovery": False, "removal": True} for node in ("zra", "zrb")}
        assert trials.race(-300 * PS) == {node: {"recovery": True, "removal": False} for node in ("zra", "zrb")}
        trials.race(300 * PS)
    assert session.runs == 4
