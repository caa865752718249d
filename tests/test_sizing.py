# ============================================================================
# test_sizing.py: tests of the logical-effort sizing study
# ============================================================================

import json
import math
from pathlib import Path

import pytest

from gals12t import sizing, spice
from gals12t.pcells import LayoutError
from gals12t.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
STUDY = ROOT / "build" / "sizing" / "study.json"


def log(name):
    return (CASES / name).read_text()


def sheet(name):
    return spice.read(CASES / f"{name}.spice")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_measurements_are_read_by_name():
    values = sizing.parse(log("measures.out"), ["buf_a_rise_1", "early_run_width_1"], "measures.out")
    assert values == {"buf_a_rise_1": pytest.approx(3.409989e-11), "early_run_width_1": pytest.approx(1.000301e-09)}


def test_missing_measurement_fails():
    with pytest.raises(SizingError, match="measurement buf_a_fall_1 is missing"):
        sizing.parse(log("measures.out"), ["buf_a_rise_1", "buf_a_fall_1"], "measures.out")


def test_measurement_that_never_crosses_fails():
    with pytest.raises(SizingError, match="early_run_width_2 never reached its threshold"):
        sizing.parse(log("failed.out"), ["early_run_width_1", "early_run_width_2"], "failed.out")


def test_garbled_value_fails():
    with pytest.raises(SizingError, match="early_run_width_1 is garbled"):
        sizing.parse(log("garbled.out"), ["early_run_width_1"], "garbled.out")


def test_aborted_run_fails_even_with_values():
    with pytest.raises(SizingError, match="Timestep too small"):
        sizing.parse(log("aborted.out"), ["early_run_width_1"], "aborted.out")


def test_empty_output_fails():
    with pytest.raises(SizingError, match="empty ngspice output"):
        sizing.parse("  \n", ["early_run_width_1"], "empty")


def test_measure_names_come_from_the_deck():
    deck = ".meas tran first trig v(a) val=half rise=1 targ v(b) val=half fall=1\n" \
           "* .meas tran commented integ i(v1)\n.MEAS TRAN Second when v(a)=half cross=1\n"
    assert sizing.measure_names(deck) == ["first", "second"]


def test_missing_extracted_netlist_names_the_command(tmp_path):
    with pytest.raises(SizingError, match="signoff extract signoff/gals12t.toml gals12t__inv_1"):
        sizing.netlists(tmp_path, {})


def test_corners_are_split_at_their_markers():
    text = ("x_width = 1.0e-09\n@@ corner ss_100C_1v60\n"
            "x_width = 2.0e-09\n@@ corner ss_n40C_1v60\n")
    found = sizing.split_corners(text, ["x_width"], ["ss_100C_1v60", "ss_n40C_1v60"], "log")
    assert found == {"ss_100C_1v60": {"x_width": 1e-9}, "ss_n40C_1v60": {"x_width": 2e-9}}


def test_corner_without_its_marker_fails():
    with pytest.raises(SizingError, match="run of ss_n40C_1v60 did not finish"):
        sizing.split_corners("x_width = 1.0e-09\n@@ corner ss_100C_1v60\nx_width = 2.0e-09\n",
                             ["x_width"], ["ss_100C_1v60", "ss_n40C_1v60"], "log")


def test_slow_corners_share_one_deck():
    groups = sizing.run_groups()
    assert [corner.name for corner in groups["ss_1v60"]] == ["ss_100C_1v60", "ss_n40C_1v60"]
    with pytest.raises(SizingError, match="share the model section"):
        sizing.deck([sizing.CORNERS[1], sizing.CORNERS[3]], ["common.sp"])


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SizingError, match="gals12t__inv_1.spice: schematic not found"):
        sizing.schematics(tmp_path)


def test_missing_bench_fails():
    with pytest.raises(SizingError, match="bench not found"):
        sizing.deck([sizing.TYPICAL], ["common.sp", "no_such_bench.sp"])


# ----------------------------------------------------------------------------
# Capacitance and fit
# ----------------------------------------------------------------------------

def test_capacitance_is_charge_over_swing():
    found = sizing.capacitance({"cin_x_rise": -9e-15, "cin_x_fall": 8.1e-15}, "cin_x", 1.8)
    assert found["rise"] == pytest.approx(5e-15) and found["fall"] == pytest.approx(4.5e-15)
    assert found["mean"] == pytest.approx(4.75e-15)


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(SizingError, match="rise charge has the wrong sign"):
        sizing.capacitance({"cin_x_rise": 9e-15, "cin_x_fall": 8.1e-15}, "cin_x", 1.8)


def test_fit_recovers_tau_and_p_of_exact_lines():
    # d = tau (h + p) with tau 20 ps, p 0.5 rising and tau 15 ps, p 1.0 falling
    delays = {"rise": {h: 20e-12 * (h + 0.5) for h in (1, 2, 4, 8)},
              "fall": {h: 15e-12 * (h + 1.0) for h in (1, 2, 4, 8)}}
    fitted = sizing.fit(delays)
    assert fitted.tau["rise"] == pytest.approx(20e-12) and fitted.p["rise"] == pytest.approx(0.5)
    assert fitted.tau["fall"] == pytest.approx(15e-12) and fitted.p["fall"] == pytest.approx(1.0)
    assert fitted.tau["mean"] == pytest.approx(17.5e-12)
    assert fitted.p["mean"] == pytest.approx((10e-12 + 15e-12) / 2 / 17.5e-12)
    assert fitted.residual == pytest.approx(0, abs=1e-12)
    assert (fitted.low, fitted.high) == (1, 8)


def test_fit_needs_two_fanouts():
    with pytest.raises(SizingError, match="two fanouts"):
        sizing.fit({"rise": {4: 1e-10}, "fall": {4: 8e-11}})


def test_fit_needs_the_same_fanouts_on_both_edges():
    with pytest.raises(SizingError, match="different fanouts"):
        sizing.fit({"rise": {1: 4e-11, 2: 7e-11}, "fall": {1: 3e-11, 3: 6e-11}})


def test_fit_points_are_read_from_their_names():
    points = sizing.fit_points({"fit_rise_h4": 1.2e-10, "fit_fall_h4": 8e-11, "check_rise": 1e-10})
    assert points == {"rise": {4: 1.2e-10}, "fall": {4: 8e-11}}


def test_effort_just_past_the_fit_is_refused():
    fitted = sizing.Fit({"rise": 20e-12}, {"rise": 0.5}, 1, 16, 0.0)
    assert fitted.delay("rise", 16) == pytest.approx(20e-12 * 16.5)
    with pytest.raises(SizingError, match="outside the fit's range"):
        fitted.delay("rise", 16.01)
    with pytest.raises(SizingError, match="outside the fit's range"):
        fitted.delay("rise", 0)


# ----------------------------------------------------------------------------
# Stages and logical effort
# ----------------------------------------------------------------------------

def test_nor2_logical_effort_matches_the_ratio_formula():
    # matched NOR2: g = (1 + 2 gamma) / (1 + gamma) with gamma = 1.00 / 0.65
    nor = sizing.stage(sheet("nor2"), "Y")
    gamma = 1.0 / 0.65
    expected = (1 + 2 * gamma) / (1 + gamma)
    for edge in sizing.EDGES:
        assert nor.inputs["A"] / sizing.UNIT_WIDTH / nor.drive[edge] == pytest.approx(expected)


@pytest.mark.parametrize("name", ["stacks_ab", "stacks_ba"])
def test_worst_path_is_taken_in_either_order(name):
    current = sizing.stage(sheet(name), "Y")
    assert current.drive["fall"] == pytest.approx(0.5)          # B and C in series
    assert current.drive["rise"] == pytest.approx(1 / 3)
    assert current.through("fall", "A") == pytest.approx(0.9 / 0.65)
    assert current.through("fall", "C") == pytest.approx(0.5)


def test_output_diffusion_counts_every_device_on_the_output():
    current = sizing.stage(sheet("nor2"), "Y")
    assert current.diffusion == 650 + 650 + 2000


def test_inner_net_differing_only_in_case_is_refused():
    with pytest.raises(LayoutError, match="nets CLR and clr differ only in case"):
        sheet("clash")


def test_finger_limits():
    good = spice.Schematic("good", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], {
        "XMN": spice.Device("XMN", "Y", "A", "VGND", "VNB", "nfet", 925, 150),
        "XMP": spice.Device("XMP", "Y", "A", "VPWR", "VPB", "pfet", 1255, 150),
        "XMM": spice.Device("XMM", "Y", "A", "VGND", "VNB", "nfet", 650, 150)})
    assert sizing.check_fingers(good) == []
    bad = spice.Schematic("bad", good.ports, {
        "XMN": spice.Device("XMN", "Y", "A", "VGND", "VNB", "nfet", 930, 150),
        "XMP": spice.Device("XMP", "Y", "A", "VPWR", "VPB", "pfet", 1260, 150),
        "XMM": spice.Device("XMM", "Y", "A", "VGND", "VNB", "nfet", 645, 150)})
    assert len(sizing.check_fingers(bad)) == 3


def test_pin_limit():
    def inverter(width):
        return spice.Schematic("pins", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], {
            "XMN": spice.Device("XMN", "Y", "A", "VGND", "VNB", "nfet", 940, 150),
            "XMP1": spice.Device("XMP1", "Y", "A", "VPWR", "VPB", "pfet", 1180, 150),
            "XMP2": spice.Device("XMP2", "Y", "A", "VPWR", "VPB", "pfet", width, 150)})
    assert sizing.pin_problems(inverter(1180)) == []
    assert "pin A has 3.305 um" in sizing.pin_problems(inverter(1185))[0]


def test_output_stage_grows_to_the_pin_limit_and_no_further():
    # a single stage into a large load is faster the larger it is, so the pin
    # limit (3.3 um on A and B, 2.65 um drawn) sets the scale
    fitted = sizing.Fit({"rise": 20e-12, "fall": 15e-12}, {"rise": 0.5, "fall": 1.0}, 1, 16, 0.0)
    model = sizing.Model(fitted, 2.46e-15, 14e-15)
    arcs = [sizing.Arc("a_rise", "nor2", "nor2", ("A", "Y"), "rise", 0.0),
            sizing.Arc("a_fall", "nor2", "nor2", ("A", "Y"), "fall", 0.0)]
    factor, _ = sizing.optimum(model, sheet("nor2"), "Y", arcs)
    assert 3300 / 2650 - 0.01 < factor <= 3300 / 2650


def test_split_takes_the_nearest_finger_count():
    assert sizing.split("nfet", 930) == (1, 925)
    assert sizing.split("nfet", 2220) == (3, 740)
    assert sizing.split("pfet", 1260) == (1, 1255)
    assert sizing.split("pfet", 2560) == (3, 855)
    assert sizing.split("nfet", 400) == (1, 650)


def test_same_size_tolerance():
    assert sizing.same_size((2, 1000), (2, 1050))
    assert not sizing.same_size((2, 1000), (2, 1055))
    assert not sizing.same_size((2, 1000), (3, 667))


def test_arcs_follow_the_schematics():
    cells = sizing.schematics(ROOT / "cells")
    for arc in sizing.ARCS:
        if arc.cell not in cells:
            continue
        current = sizing.resolve(arc, cells[arc.cell])
        for source, target in zip(current.path, current.path[1:]):
            if current.lumped and source == current.path[0]:
                continue
            assert source in sizing.stages(cells[arc.cell])[target].inputs, (arc.name, source, target)


# ----------------------------------------------------------------------------
# Transfer element
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("widths", [[1.0e-9, 1.2e-9], [1.2e-9, 1.0e-9]])
def test_narrower_and_wider_token_in_either_order(widths):
    assert sizing.narrower_wider(widths) == (1.0e-9, 1.2e-9)


def test_one_token_is_not_enough():
    with pytest.raises(SizingError, match="two consecutive tokens"):
        sizing.narrower_wider([1e-9])


def test_run_window_limits():
    assert sizing.run_problems("tt", 0.5e-9, 3.0e-9) == []
    assert sizing.run_problems("tt", 0.499e-9, 1e-9)
    assert sizing.run_problems("tt", 1e-9, 3.001e-9)


def events(**changes):
    values = {"clear_run": 0, "clear_complete": 0, "clear_l_y2": 0, "clear_l_y1": 1.8,
              "clear_u_y2": 0, "clear_u_y1": 1.8, "quiet_run_1": 0, "quiet_run_2": 0,
              "hold_complete": 1.8, "end_complete": 0}
    for token, start in ((1, 2e-9), (2, 9e-9)):
        values.update({f"init_{token}": start, f"run_rise_{token}": start + 0.4e-9,
                       f"l_y2_{token}": start + 0.6e-9, f"done_{token}": start + 0.8e-9,
                       f"u_y2_{token}": start + 1.0e-9, f"run_fall_{token}": start + 1.4e-9,
                       f"l_y1_{token}": start + 1.7e-9, f"complete_{token}": start + 2.0e-9})
    values.update(changes)
    return {f"early_{name}": value for name, value in values.items()}


def test_transfer_events_in_order_pass():
    assert sizing.behaviour(events(), 1.8) == []


def test_complete_before_the_rearm_is_reported():
    problems = sizing.behaviour(events(complete_1=3.5e-9), 1.8)
    assert any("token 1: COMPLETE" in problem for problem in problems)


def test_done_after_run_has_fallen_is_reported():
    problems = sizing.behaviour(events(done_2=10.5e-9), 1.8)
    assert any("hold-back is not exercised" in problem for problem in problems)


def test_uncleared_flip_flop_is_reported():
    problems = sizing.behaviour(events(clear_l_y1=0.3), 1.8)
    assert any("l_y1" in problem for problem in problems)


def test_late_done_before_the_rearm_is_reported():
    values = {"late_done_1": 4.6e-9, "late_l_y1_1": 3.9e-9, "late_done_2": 11.0e-9, "late_l_y1_2": 11.2e-9}
    problems = sizing.late_problems(values)
    assert len(problems) == 1 and problems[0].startswith("token 2")


# ----------------------------------------------------------------------------
# Figures of make sizing against a second source
# ----------------------------------------------------------------------------

def study():
    if not STUDY.is_file():
        pytest.fail(f"{STUDY} not found; run 'make sizing' first")
    return json.loads(STUDY.read_text())


def test_kit_input_capacitance_is_near_its_liberty_value():
    measured = study()["capacitance"]["inv2"]
    for edge in ("rise", "fall"):
        # pytest's default absolute tolerance of 1 pF would pass any figure in fF
        assert measured[edge] == pytest.approx(sizing.KIT_INV2[edge], rel=0.10, abs=0)

def test_predicted_stage_delay_matches_ngspice():
    """The unit inverter into the standard load, predicted from the fit and
    measured by its own bench (benches/sizing/check.sp) in make sizing."""
    check = study()["check"]
    rise, fall = check["rise"], check["fall"]
    for entry in (rise, fall):
        assert entry["measured"] == pytest.approx(entry["predicted"], rel=0.2)
    assert abs(rise["predicted"] - rise["measured"]) < abs(rise["predicted"] - fall["measured"])
    assert abs(fall["predicted"] - fall["measured"]) < abs(fall["predicted"] - rise["measured"])
    assert not math.isclose(rise["measured"], fall["measured"], rel_tol=0.2)


# ----------------------------------------------------------------------------
# Conclusions of the document
# ----------------------------------------------------------------------------

def test_series_of_words():
    assert sizing.series(["A"]) == "A"
    assert sizing.series(["A", "B"]) == "A and B"
    assert sizing.series(["A", "B", "C"]) == "A, B and C"


@pytest.mark.parametrize("fanout, words", [
    (5.81, "inside the fitted fanouts of 1 to 16 (an interpolation)"),
    (1, "inside the fitted fanouts of 1 to 16 (an interpolation)"),
    (16, "inside the fitted fanouts of 1 to 16 (an interpolation)"),
    (0.99, "under the fitted fanouts of 1 to 16 (an extrapolation)"),
    (16.01, "over the fitted fanouts of 1 to 16 (an extrapolation)"),
])
def test_check_fanout_is_placed_against_the_fit(fanout, words):
    assert sizing.fanout_position(fanout, 1, 16) == words


def test_offset_names_its_side():
    assert sizing.offset(1.0164, 1.0) == "1.64 % above"
    assert sizing.offset(0.999418, 1.0) == "0.0582 % below"
    assert sizing.offset(2.0, 2.0) == "equal to"


def test_difference_just_past_the_tolerance_either_way():
    assert sizing.outside({"rise": 0.10, "fall": -0.10}, 0.10) == []
    assert sizing.outside({"rise": 0.1001, "fall": -0.05}, 0.10) == ["rise"]
    assert sizing.outside({"rise": 0.05, "fall": -0.1001}, 0.10) == ["fall"]


def kit(**ratios):
    return {edge: sizing.KIT_INV2[edge] * ratios.get(edge, 1.0) for edge in ("rise", "fall", "mean")}


def test_liberty_is_cited_by_its_library_name():
    sentence = sizing.liberty_sentence(kit(fall=1.05))
    assert "library sky130_fd_sc_hd__tt_025C_1v80 gives" in sentence and ".lib" not in sentence
    assert sentence.endswith("5.00 % above it on the falling one, each inside 10 %.")


def test_liberty_figure_past_the_tolerance_is_named():
    sentence = sizing.liberty_sentence(kit(fall=0.899))
    assert sentence.endswith("10.1 % below it on the falling one, with the falling figure outside 10 %.")


def check(rise, fall, measured_rise, measured_fall):
    return {"rise": {"predicted": rise, "measured": measured_rise},
            "fall": {"predicted": fall, "measured": measured_fall}}


def test_check_that_holds():
    assert sizing.check_sentence(check(191e-12, 129e-12, 181e-12, 126e-12)) == "Both hold."


def test_check_delay_just_past_its_tolerance():
    assert sizing.check_sentence(check(100e-12, 60e-12, 120e-12, 60e-12)) == "Both hold."
    assert sizing.check_sentence(check(100e-12, 60e-12, 120.1e-12, 60e-12)) == \
        "The rising delay lies outside 20 % of its prediction."
    assert sizing.check_sentence(check(100e-12, 60e-12, 100e-12, 47.9e-12)) == \
        "The falling delay lies outside 20 % of its prediction."


def test_check_prediction_nearer_the_other_edge():
    assert sizing.check_sentence(check(100e-12, 80e-12, 85e-12, 68e-12)) == \
        "The falling prediction is nearer the other edge's measurement."
    assert sizing.check_sentence(check(100e-12, 95e-12, 96e-12, 99e-12)) == \
        "Each prediction is nearer the other edge's measurement."


def output(cell, gain, name="Y"):
    return {"cell": cell, "output": name, "gain": gain}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_shortening_in_either_order(order):
    outputs = [output("gals12t__tff_1", -0.05), output("gals12t__transfer_1", -0.10)][::order]
    assert sizing.largest_shortening(outputs)["cell"] == "gals12t__transfer_1"


def test_largest_shortening_skips_drawn_cells_and_inputs():
    outputs = [output("gals12t__merge_1", -0.5), output("gals12t__buf_2", None), output("gals12t__tff_1", -0.05)]
    assert sizing.largest_shortening(outputs)["cell"] == "gals12t__tff_1"
    assert sizing.largest_shortening(outputs[:2]) is None


def test_upsize_limit():
    assert sizing.upsize_sentence([output("gals12t__tff_1", -0.15, "Q")]) == \
        "In the cells sized here the largest shortening is 15.0 %, in gals12t__tff_1 (Q), " \
        "so every inner stage stays at the unit widths."
    assert sizing.upsize_sentence([output("gals12t__tff_1", -0.1501, "Q")]).endswith(
        "which calls for a larger inner stage.")
    assert "shortens no mean delay" in sizing.upsize_sentence([output("gals12t__tff_1", 0.02)])
    assert sizing.upsize_sentence([]).startswith("No cell sized here")


def arc_entry(predicted, measured, edge="rise", output="Q", driver=None, effort=2.0, lumped=False):
    arc = sizing.Arc("t", "gals12t__tff_1", "tff", ("T", "m2", output), "rise", 0.0,
                     output_edge=edge if lumped else "")
    stages = [{"effort": effort, "edge": edge, "delay": predicted, "measured": measured}]
    if driver is not None:
        stages.insert(0, {"effort": driver, "edge": sizing.flip(edge), "delay": 0.0, "measured": 0.0})
    return {"arc": arc, "stages": stages, "predicted": predicted, "measured": measured}


def test_arcs_under_their_prediction_are_counted():
    arcs = [arc_entry(100e-12, 90e-12), arc_entry(100e-12, 99e-12), arc_entry(100e-12, 100e-12),
            arc_entry(100e-12, 50e-12, lumped=True)]
    assert sizing.under_sentence(arcs).endswith(
        ", so 2 of the 3 arcs predicted over their whole path measure under the prediction.")
    assert sizing.under_sentence(arcs[1:]).endswith(
        ", yet only 1 of the 2 arcs predicted over their whole path measure under the prediction.")


def test_slow_output_stages_are_named_with_their_edge():
    arcs = [arc_entry(100e-12, 100.1e-12, "rise", driver=4.0), arc_entry(80e-12, 80e-12, "fall", driver=4.0),
            arc_entry(50e-12, 49e-12, "rise", output="QN")]
    assert sizing.slow_sentence(arcs) == (
        "The output stage measured slower than predicted is Q of gals12t__tff_1 (rising output only), "
        "and on each of these arcs the stage before the output stage has the higher effort.")


def test_output_stage_slow_on_some_arcs_of_one_edge():
    arcs = [arc_entry(100e-12, 101e-12, "rise", driver=4.0), arc_entry(100e-12, 99e-12, "rise", driver=4.0)]
    assert sizing.slow_sentence(arcs).startswith(
        "The output stage measured slower than predicted is Q of gals12t__tff_1 (on 1 of its 2 arcs), ")


def test_slow_output_stage_with_a_weaker_driver_is_counted():
    arcs = [arc_entry(100e-12, 110e-12, "rise", driver=4.0), arc_entry(80e-12, 90e-12, "fall", driver=1.0),
            arc_entry(50e-12, 60e-12, "fall", output="QN")]
    assert sizing.slow_sentence(arcs) == (
        "The output stages measured slower than predicted are Q of gals12t__tff_1 and QN of gals12t__tff_1, "
        "and on 1 of these 3 arcs the stage before the output stage has the higher effort.")
    assert sizing.slow_sentence([arc_entry(50e-12, 50e-12)]) == "No output stage is measured slower than predicted."


def test_late_done_against_the_rearm():
    assert sizing.late_words({1: 0.7e-9, 2: 0.2e-9}) == "after the re-arm on both tokens"
    assert sizing.late_words({1: 0.7e-9, 2: 0.0}) == "before the re-arm on the second token"
    assert sizing.late_words({1: -0.1e-9, 2: -0.2e-9}) == "before the re-arm on the first and second tokens"


def run(narrow, wide, problems=()):
    return {"range": (narrow, wide), "problems": list(problems)}


def test_run_window_sentence_at_and_past_its_limits():
    assert sizing.window_sentence({"tt": run(0.5e-9, 3.0e-9)}) == \
        "Every width lies inside the window of 0.5 to 3 ns."
    assert sizing.window_sentence({"tt": run(1e-9, 2e-9), "ff": run(0.499e-9, 1e-9)}) == \
        "The RUN width at ff lies outside the window of 0.5 to 3 ns."
    assert sizing.window_sentence({"ss": run(1e-9, 3.001e-9), "ff": run(0.499e-9, 1e-9)}) == \
        "The RUN widths at ss and ff lie outside the window of 0.5 to 3 ns."


def test_order_of_events_sentence():
    assert sizing.order_sentence({"tt": run(1e-9, 2e-9)}) == "The order of events holds at every corner."
    assert sizing.order_sentence({"tt": run(1e-9, 2e-9), "ss": run(1e-9, 2e-9, ["late"])}) == \
        "The order of events fails at ss."


def test_tie_cell_is_described_from_its_schematic():
    tie = spice.read(ROOT / "cells" / "gals12t__tie_1" / "gals12t__tie_1.spice")
    assert sizing.tie_sentences(tie) == [
        "gals12t__tie_1 holds one PMOS and one NMOS of the minimum width, 0.65 um, since it drives no edge.",
        "Its HI output reaches VPWR through the PMOS, whose gate is LO, and its LO output reaches VGND "
        "through the NMOS, whose gate is HI."]


def test_tie_device_off_its_rail_fails():
    tie = spice.Schematic("tie", ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"], {
        "XMN": spice.Device("XMN", "LO", "HI", "HI", "VNB", "nfet", 650, 150)})
    with pytest.raises(SizingError, match="XMN does not join VGND to an output"):
        sizing.tie_sentences(tie)


def test_cells_without_devices_are_found():
    assert sizing.unsized(ROOT / "cells") == ["gals12t__fill_1", "gals12t__fill_2", "gals12t__fill_4",
                                              "gals12t__fill_8", "gals12t__tap_2"]


def test_unreadable_cell_outside_the_study_fails(tmp_path):
    (tmp_path / "gals12t__odd_1").mkdir()
    (tmp_path / "gals12t__odd_1" / "gals12t__odd_1.spice").write_text("XM1 a b\n")
    with pytest.raises(SizingError, match="gals12t__odd_1"):
        sizing.unsized(tmp_path)


# ----------------------------------------------------------------------------
# Pin capacitance in unit inverters
# ----------------------------------------------------------------------------

def test_clear_pin_of_the_flip_flop_in_unit_inverters():
    # 7.362817 fF over the unit inverter's 2.677684 fF in the committed typical file
    assert sizing.pin_units(sizing.TYPICAL_LIBERTY, "gals12t__tff_1", "CLR") == pytest.approx(2.7497, abs=1e-4)
    assert sizing.pin_units(sizing.TYPICAL_LIBERTY, "gals12t__inv_1", "A") == 1.0


@pytest.mark.parametrize("cell, pin, message", [("gals12t__tff_1", "D", "no capacitance of gals12t__tff_1 pin D"),
                                                ("gals12t__nocell_1", "A", "no capacitance of gals12t__nocell_1")])
def test_pin_units_of_a_missing_pin_fails(cell, pin, message):
    with pytest.raises(SizingError, match=message):
        sizing.pin_units(sizing.TYPICAL_LIBERTY, cell, pin)


def test_pin_units_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SizingError, match="No such file"):
        sizing.pin_units(tmp_path / "none.lib", "gals12t__tff_1", "CLR")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n    cell ("gals12t__tff_1") {\n')
    with pytest.raises(SizingError, match="garbled.lib"):
        sizing.pin_units(garbled, "gals12t__tff_1", "CLR")
