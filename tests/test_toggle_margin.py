# ============================================================================
# test_toggle_margin.py: tests of the T flip-flop toggle-margin bench
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from gals12t import toggle
from gals12t.toggle import Change, Result, ToggleError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "toggle"
SCHEMATIC = ROOT / "cells" / "gals12t__tff_1" / "gals12t__tff_1.spice"
CHECK_DECK = ROOT / "benches" / "toggle" / "gals12t__tff_1.check.sp"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8
NS, PS = 1e-9, 1e-12


def needs_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


# ----------------------------------------------------------------------------
# Cell stand-in
# ----------------------------------------------------------------------------

# Each net of the stand-in starts at a level and toggles at each listed time
# (ns), where it crosses half the supply in the middle of a 10 ps ramp. The
# times come from a run at the fast corner without signoff's ngspice settings.
# tp is the last branch of the fork, and the fall of T from 1001 is the
# tightest change, 78.78 ps from tp to y1.
TIMELINE = {
    "tb": (1, [2.07137, 4.11032, 6.07139, 8.10979]),
    "tp": (0, [2.11493, 4.13334, 6.10480, 8.13377]),
    "m2": (1, [2.15832, 6.26544]),
    "y2": (0, [2.21493, 6.29239]),
    "n1": (1, [4.14909, 8.20505]),
    "y1": (0, [4.21212, 8.24290]),
    "q":  (0, [2.24989, 6.33589]),
}
RAMP = 10e-12


def waveform(level, times):
    points = [(0.0, level * VDD)]
    for time in sorted(times):
        points += [(time * NS - RAMP / 2, level * VDD), (time * NS + RAMP / 2, (1 - level) * VDD)]
        level = 1 - level
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def stand_in(folder, changes=None, ports="T CLR Q VGND VNB VPB VPWR"):
    """A cell whose inner nets are sources with the timeline's waveforms,
    changed by changes (net -> (level, times))."""
    timeline = {**TIMELINE, **(changes or {})}
    lines = [f".subckt gals12t__tff_1 {ports}"]
    for net, (level, times) in timeline.items():
        node = "Q" if net == "q" else net
        lines.append(f"V{net} {node} 0 PWL({waveform(level, times)})")
    lines += [".ends", ""]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(lines))
    return netlist


def environment(folder, netlist, header_text=f".param vdd={VDD}\n", vdd=VDD):
    header = folder / "header.spice"
    header.write_text(header_text)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "nokit_corner", "SIGNOFF_SEED": "1"}


def bench(folder, monkeypatch, changes=None):
    """The bench's printed lines on the stand-in."""
    needs_ngspice()
    for name, value in environment(folder, stand_in(folder, changes)).items():
        monkeypatch.setenv(name, value)
    return toggle.run().splitlines()


def figure(lines):
    found = [line for line in lines if line.startswith(f"{toggle.FIGURE} = ")]
    assert len(found) == 1, lines
    return float(found[0].split("=")[1])


def moved(net, index, time):
    """The timeline with one crossing of net moved to time (ns)."""
    level, times = TIMELINE[net]
    times = list(times)
    times[index] = time
    return {net: (level, times)}


# ----------------------------------------------------------------------------
# Margin on the stand-in
# ----------------------------------------------------------------------------

def test_stand_in_gives_the_tightest_change(tmp_path, monkeypatch):
    lines = bench(tmp_path, monkeypatch)
    assert figure(lines) == pytest.approx(78.78, abs=0.02)
    assert "least on T fall from 1001, from tp to y1" in lines


@pytest.mark.parametrize("margin", [19.99, 20.01])
def test_margin_next_to_the_limit_keeps_its_side(tmp_path, monkeypatch, margin):
    lines = bench(tmp_path, monkeypatch, moved("y1", 0, 4.13334 + margin / 1000))
    value = figure(lines)
    assert value == pytest.approx(margin, abs=0.005)
    assert (value < 20) == (margin < 20)


@pytest.mark.parametrize("tb, last", [(4.12334, "tp"), (4.14334, "tb")])
def test_last_fork_branch_is_taken_in_either_order(tmp_path, monkeypatch, tb, last):
    lines = bench(tmp_path, monkeypatch, moved("tb", 1, tb))
    assert f"least on T fall from 1001, from {last} to y1" in lines
    assert figure(lines) == pytest.approx((4.21212 - max(tb, 4.13334)) * 1000, abs=0.02)


def test_fork_branch_that_bounces_counts_its_last_crossing(tmp_path, monkeypatch):
    lines = bench(tmp_path, monkeypatch, {"tb": (1, [2.07137, 4.11032, 4.12, 4.15, 6.07139, 8.10979])})
    assert "least on T fall from 1001, from tb to y1" in lines
    assert figure(lines) == pytest.approx((4.21212 - 4.15) * 1000, abs=0.02)


def test_state_variable_is_taken_at_its_first_crossing(tmp_path, monkeypatch):
    lines = bench(tmp_path, monkeypatch, {"y1": (0, [4.19, 4.20, 4.21212, 8.24290])})
    assert figure(lines) == pytest.approx((4.19 - 4.13334) * 1000, abs=0.02)


@pytest.mark.parametrize("changes, tightest", [
    (moved("y2", 0, 2.11493 + 0.030), "T rise from 0000"),
    (moved("y1", 1, 8.13377 + 0.030), "T fall from 1010"),
])
def test_least_margin_is_taken_over_the_changes_in_either_order(tmp_path, monkeypatch, changes, tightest):
    lines = bench(tmp_path, monkeypatch, changes)
    assert any(line.startswith(f"least on {tightest},") for line in lines), lines
    assert figure(lines) == pytest.approx(30.0, abs=0.02)


@pytest.mark.parametrize("order", [("y1", "y2"), ("y2", "y1")])
def test_first_of_two_excited_state_variables_is_taken_in_either_order(order):
    change = Change("fall", "1001", "0011", ("y1", "y2"), "n1")
    early, late = order
    result = Result(change, 4 * NS, {"tb": 4.11 * NS, "tp": 4.13 * NS}, {early: 4.17 * NS, late: 4.19 * NS}, 4.15 * NS)
    assert result.first_state == early
    assert result.margin == pytest.approx(40 * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_of_two_results_is_taken_in_either_order(order):
    change = toggle.CHANGES[0]
    results = [Result(change, 2 * NS, {"tb": 2.07 * NS, "tp": 2.11 * NS}, {"y2": (2.11 + gap) * NS}, 2.15 * NS)
               for gap in (0.05, 0.08)]
    ordered = [results[index] for index in order]
    assert toggle.least(ordered) is results[0]


def test_ports_are_wired_by_name(tmp_path):
    netlist = stand_in(tmp_path, ports="VGND VNB VPB VPWR T CLR Q")
    assert toggle.instance(netlist) == "XDUT vgnd vgnd vpwr vpwr t clr q gals12t__tff_1"


def test_netlist_without_the_clear_port_fails(tmp_path):
    netlist = stand_in(tmp_path, ports="T Q VGND VNB VPB VPWR")
    with pytest.raises(ToggleError, match="has ports T Q VGND VNB VPB VPWR"):
        toggle.instance(netlist)


# ----------------------------------------------------------------------------
# Failures on the stand-in
# ----------------------------------------------------------------------------

def test_state_variable_that_never_moves_fails(tmp_path, monkeypatch):
    with pytest.raises(ToggleError, match="state_y1_2 failed, so its net never crossed half the supply"):
        bench(tmp_path, monkeypatch, {"y1": (0, []), "n1": (1, [])})


def test_output_that_does_not_toggle_fails(tmp_path, monkeypatch):
    with pytest.raises(ToggleError, match=r"q is .* at 3.9 ns, expected 1.8 V \(state 1001\)"):
        bench(tmp_path, monkeypatch, {"q": (0, [])})


def test_state_variable_that_the_change_must_hold_fails_when_it_moves(tmp_path, monkeypatch):
    with pytest.raises(ToggleError, match="y2 crosses half the supply on T fall from 1001"):
        bench(tmp_path, monkeypatch, {"y2": (0, [2.21493, 4.3, 4.4, 6.29239])})


def test_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    needs_ngspice()
    for name, value in environment(tmp_path, stand_in(tmp_path, {"q": (0, [])})).items():
        monkeypatch.setenv(name, value)
    assert toggle.main() == 1
    out, err = capsys.readouterr()
    assert toggle.FIGURE not in out
    assert err.startswith("tff_race: q is ")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ToggleError, match="SIGNOFF_DIR is not set"):
        toggle.run()


def fake_ngspice(folder, text, code):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    program.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "Error: unknown subckt: xdut", 1))
    with pytest.raises(ToggleError, match="ngspice exit code 1: Error: unknown subckt"):
        toggle.simulate("* empty\n.end\n", tmp_path)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def parse_case(name):
    path = CASES / name
    return toggle.parse(path.read_text(), path)


def test_nominal_log_gives_its_margin():
    found = toggle.results(parse_case("nominal.out"), 1.95)
    tightest = toggle.least(found)
    assert tightest.change.name == "T fall from 1001"
    assert (tightest.last_fork, tightest.first_state) == ("tp", "y1")
    assert tightest.margin == pytest.approx(78.78 * PS, abs=0.01 * PS)
    assert [round(result.margin / PS, 2) for result in found] == [100.0, 78.78, 187.59, 109.13]


def test_empty_log_fails():
    with pytest.raises(ToggleError, match="empty ngspice log"):
        toggle.parse("  \n", "empty.out")


def test_unfinished_log_fails():
    with pytest.raises(ToggleError, match="the run did not finish"):
        parse_case("unfinished.out")


def test_garbled_value_fails():
    with pytest.raises(ToggleError, match="measurement state_y1_2 is garbled"):
        parse_case("garbled.out")


def test_value_printed_twice_fails():
    text = (CASES / "nominal.out").read_text().replace("tff_race finished",
                                                       "fork_tp_2 = 4.2e-09\ntff_race finished")
    with pytest.raises(ToggleError, match="fork_tp_2 is printed twice"):
        toggle.parse(text, "twice.out")


def test_missing_crossing_fails():
    with pytest.raises(ToggleError, match="state_y1_2 failed, so its net never crossed"):
        parse_case("never.out")


def test_missing_measurement_fails():
    text = (CASES / "nominal.out").read_text().replace("fork_tb_4           =   8.10979e-09\n", "")
    with pytest.raises(ToggleError, match="fork_tb_4 is missing"):
        toggle.parse(text, "short.out")


def test_ngspice_error_in_the_log_fails():
    text = "Error: no such vector xdut.tb\n" + (CASES / "nominal.out").read_text()
    with pytest.raises(ToggleError, match="ngspice error: Error: no such vector"):
        toggle.parse(text, "error.out")


def test_output_stuck_in_the_log_fails():
    with pytest.raises(ToggleError, match=r"q is 1.95 V at 7.9 ns, expected 0 V \(state 1010\)"):
        toggle.results(parse_case("stuck.out"), 1.95)


# ----------------------------------------------------------------------------
# Cross-check with a second deck
# ----------------------------------------------------------------------------

# The second deck drives T with pulses and writes the waveforms, which are
# read here by interpolation. Each entry is the start of a ramp of T (ns), the
# direction of tb and tp, and the state variable and gate that must move.
HAND = [
    (2.0, "fall", "rise", ("y2", "rise"), ("m2", "fall")),
    (4.0, "rise", "fall", ("y1", "rise"), ("n1", "fall")),
    (6.0, "fall", "rise", ("y2", "fall"), ("m2", "rise")),
    (8.0, "rise", "fall", ("y1", "fall"), ("n1", "rise")),
]
HAND_VDD = 1.95
AGREE = 0.1 * PS


# Both decks run with the ngspice settings of signoff's own runs, so the
# crossings match those of 'signoff sim' at the fast corner.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


def spiceinit(folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def models():
    needs_ngspice()
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the decks find no sky130A models")
    path = Path(os.environ["PDK_ROOT"]) / MODELS
    if not path.is_file():
        pytest.fail(f"no sky130A model library at {path}")
    return path


def crossings(times, values, direction, start, end):
    half = HAND_VDD / 2
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        rising = before < half <= after
        falling = before > half >= after
        if (rising and direction == "rise") or (falling and direction == "fall"):
            time = times[index - 1] + (half - before) * (times[index] - times[index - 1]) / (after - before)
            if start <= time <= end:
                found.append(time)
    return found


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    models()
    folder = spiceinit(tmp_path_factory.mktemp("hand"))
    result = subprocess.run(["ngspice", "-b", str(CHECK_DECK)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    (folder / "check.out").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"second deck failed, see {folder / 'check.out'}"
    rows = [line.split() for line in (folder / "tff_check.txt").read_text().splitlines()]
    names = [name.removeprefix("v(").removesuffix(")").removeprefix("xdut.").lower() for name in rows[0][1:]]
    data = [[float(word) for word in row] for row in rows[1:]]
    times = [row[0] for row in data]
    return times, {name: [row[column + 1] for row in data] for column, name in enumerate(names)}


@pytest.fixture(scope="module")
def benched(tmp_path_factory):
    path = models()
    folder = spiceinit(tmp_path_factory.mktemp("bench"))
    header = f'.lib "{path}" ff\n.temp -40\n.param vdd={HAND_VDD}\n'
    settings = environment(folder, SCHEMATIC, header, HAND_VDD)
    text = toggle.deck(settings["SIGNOFF_HEADER"], SCHEMATIC, "cross-check at ff_n40C_1v95")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        log, where = toggle.simulate(text, folder)
    return toggle.results(toggle.parse(log, where), HAND_VDD)


def test_second_deck_reads_the_same_crossings(hand, benched):
    times, waves = hand
    for (start, tb, tp, (state, edge), (stage, stage_edge)), result in zip(HAND, benched):
        begin, end = start * NS, (start + 1.9) * NS
        read = {net: crossings(times, waves[net], direction, begin, end)
                for net, direction in (("tb", tb), ("tp", tp), (state, edge), (stage, stage_edge))}
        for net, found in read.items():
            assert len(found) == 1, f"{net} crosses {len(found)} times after {start} ns"
        assert result.fork["tb"] == pytest.approx(read["tb"][0], abs=AGREE)
        assert result.fork["tp"] == pytest.approx(read["tp"][0], abs=AGREE)
        assert result.state == {state: pytest.approx(read[state][0], abs=AGREE)}
        assert result.stage == pytest.approx(read[stage][0], abs=AGREE)
        margin = read[state][0] - max(read["tb"][0], read["tp"][0])
        assert result.margin == pytest.approx(margin, abs=AGREE)


def test_second_deck_sees_q_toggle_once_per_rise_of_t(hand):
    times, waves = hand
    counts = [(len(crossings(times, waves["q"], "rise", start * NS, (start + 1.9) * NS)),
               len(crossings(times, waves["q"], "fall", start * NS, (start + 1.9) * NS))) for start, *_ in HAND]
    assert counts == [(1, 0), (0, 0), (0, 1), (0, 0)]


def test_second_deck_agrees_on_the_least_margin(hand, benched):
    times, waves = hand
    margins = []
    for start, tb, tp, (state, edge), _ in HAND:
        begin, end = start * NS, (start + 1.9) * NS
        fork = max(crossings(times, waves["tb"], tb, begin, end)[-1], crossings(times, waves["tp"], tp, begin, end)[-1])
        margins.append(crossings(times, waves[state], edge, begin, end)[0] - fork)
    assert toggle.least(benched).margin == pytest.approx(min(margins), abs=AGREE)
    assert margins.index(min(margins)) == 1
