# ============================================================================
# test_pipeline_tb.py: tests of the pipeline's gate-level testbench
# ============================================================================

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CASES = 45
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
FAILURE = re.compile(r"^FAIL power-up ([01x])([01x]), order ([\w-]+): (.*)$", re.M)


def tools():
    missing = [tool for tool in ("iverilog", "vvp", "make", "patch") if not shutil.which(tool)]
    if missing:
        pytest.fail(f"not on PATH: {' '.join(missing)}")


def copy(folder, fault=None):
    """The Makefile, netlist, testbench and cell models in folder, with fault applied."""
    tools()
    shutil.copy(ROOT / "Makefile", folder)
    for source in [*ROOT.glob("flow/pipeline/*.v"), *ROOT.glob("cells/*/*.v")]:
        target = folder / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    if fault:
        patch = (FAULTS / fault).read_text()
        assert patch.startswith("Deliberate test bug")
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], input=patch, text=True, check=True)
    return folder


def make(folder):
    return subprocess.run(["make", "-s", "-C", str(folder), "testbench"], capture_output=True, text=True)


def simulate(folder, **parameters):
    """Compile with parameter overrides and run, without make."""
    command = ["iverilog", "-g2012", "-o", str(folder / "tb.vvp")]
    command += [f"-Ppipeline_tb.{name.upper()}={value}" for name, value in parameters.items()]
    command += [str(folder / "flow/pipeline/pipeline_tb.v"), str(folder / "flow/pipeline/pipeline.v")]
    command += sorted(str(model) for model in folder.glob("cells/*/*.v"))
    subprocess.run(command, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], check=True, capture_output=True, text=True).stdout


def verdict(output):
    closing = CLOSING.findall(output)
    assert len(closing) == 1, f"expected one closing line in {output!r}"
    lines = [line for line in output.splitlines() if not line.startswith("stage ")]
    assert CLOSING.fullmatch(lines[-1]), f"the closing line is not the last: {lines[-1]!r}"
    passed, failed = map(int, closing[0])
    failures = FAILURE.findall(output)
    assert len(failures) == failed and passed + failed == CASES
    return passed, failures


# ----------------------------------------------------------------------------
# Clean run and broken inputs
# ----------------------------------------------------------------------------

def test_clean_testbench_passes_every_case(tmp_path):
    result = make(copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert verdict(result.stdout) == (CASES, [])
    assert (tmp_path / "build/testbench/pipeline_tb.log").read_text().strip() == f"{CASES} passed, 0 failed"


def test_missing_model_fails_clearly(tmp_path):
    copy(tmp_path)
    (tmp_path / "cells/gals12t__rendezvous_1/gals12t__rendezvous_1.v").unlink()
    result = make(tmp_path)
    assert result.returncode != 0
    assert "Unknown module type: gals12t__rendezvous_1" in result.stderr
    assert not CLOSING.search(result.stdout)


def test_garbled_netlist_fails_clearly(tmp_path):
    copy(tmp_path)
    netlist = tmp_path / "flow/pipeline/pipeline.v"
    netlist.write_text(netlist.read_text().replace(".Z(request));", ".Z(request);"))
    result = make(tmp_path)
    assert result.returncode != 0
    assert "pipeline.v" in result.stderr and "error" in result.stderr
    assert not CLOSING.search(result.stdout)


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

def test_rendezvous_without_clear_fails_every_other_power_up(tmp_path):
    result = make(copy(tmp_path, "rendezvous_ignores_clear.patch"))
    assert result.returncode != 0
    passed, failures = verdict(result.stdout)
    assert passed == 5 and len(failures) == 40
    assert {(first, second) for first, second, _, _ in failures} == \
        set(itertools.product("01x", repeat=2)) - {("0", "0")}
    assert all(text.startswith("not idle after clear") for *_, text in failures)
    assert any("out_req 1 out_ack 0" in text for first, second, _, text in failures if (first, second) == ("0", "1"))


def test_acknowledge_without_merge_is_reported(tmp_path):
    result = make(copy(tmp_path, "ack0_without_merge.patch"))
    assert result.returncode != 0
    passed, failures = verdict(result.stdout)
    assert passed == 0
    reasons = {text.split(" ")[0] for *_, text in failures}
    assert reasons == {"stalled", "ack0"}
    assert all("ack0 toggled 32 times for 16 own and 16 other requests" in text
               for _, _, order, text in failures if order == "pairs")


def test_acknowledge_from_wrong_branch_loses_events(tmp_path):
    result = make(copy(tmp_path, "stage1_ack_from_own_branch.patch"))
    assert result.returncode != 0
    passed, failures = verdict(result.stdout)
    assert passed == 0
    lost = [re.search(r"with 32 sent, 32 acknowledged, (\d+) out", text) for *_, text in failures]
    assert all(lost) and all(int(found.group(1)) < 32 for found in lost)


def test_producers_without_turn_fire_the_skew_assertion(tmp_path):
    result = make(copy(tmp_path, "producer_ignores_turn.patch"))
    assert result.returncode != 0
    passed, failures = verdict(result.stdout)
    assert passed == 0
    skews = [text for *_, text in failures if "under two Merge delays (0.806 ns)" in text]
    assert len(skews) >= CASES // 2
    assert any(re.match(r"req[01] changed 0\.000 ns after", text) for text in skews)
    assert {text[:4] for text in skews} == {"req0", "req1"}


def test_parity_that_never_toggles_fails_every_case(tmp_path):
    result = make(copy(tmp_path, "parity_stuck.patch"))
    assert result.returncode != 0
    passed, failures = verdict(result.stdout)
    assert passed == 0
    assert all(re.match(r"parity 0 toggled 0 times at the end, after 16 rising out_req", text)
               for *_, text in failures)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# With zero-delay models an event is acknowledged in the time step that sends
# it, so the skew at a change of turn is the next producer's gap, at least
# 1.0 ns. Two Merge delays of 0.5 ns are exactly that and must pass.
@pytest.mark.parametrize("merge_delay, failed", [(0.5, 0), (0.5005, CASES)])
def test_skew_assertion_at_its_limit(tmp_path, merge_delay, failed):
    output = simulate(copy(tmp_path), merge_delay=merge_delay)
    passed, failures = verdict(output)
    assert len(failures) == failed
    assert all("changed 1.000 ns after" in text and "(1.001 ns)" in text for *_, text in failures)
    assert {text[:4] for *_, text in failures} == ({"req0", "req1"} if failed else set())


# Each event sent gives 6 port events: its request, its own acknowledge, the
# other acknowledge twice, out_req and out_ack, so 192 for 32.
@pytest.mark.parametrize("limit, failed", [(192, 0), (191, CASES)])
def test_event_limit_at_the_clean_count(tmp_path, limit, failed):
    passed, failures = verdict(simulate(copy(tmp_path), event_limit=limit))
    assert len(failures) == failed
    assert all(text.startswith(f"more than {limit} port events") for *_, text in failures)


# The consumer's longest delay, 6 ns, leaves at most 5 whole steps of 1 ns
# without a port event.
@pytest.mark.parametrize("steps, passed", [(6, CASES), (5, None)])
def test_quiet_limit_just_past_the_longest_wait(tmp_path, steps, passed):
    found, failures = verdict(simulate(copy(tmp_path), quiet_steps=steps))
    if passed is not None:
        assert found == passed
    else:
        assert failures and all(text.startswith("stalled for 5 steps") for *_, text in failures)


# ----------------------------------------------------------------------------
# Rendezvous model
# ----------------------------------------------------------------------------

LEVELS_BENCH = """
`timescale 1ns / 1ps
module levels;
  reg a, b, clr;
  wire z;
  integer index;
  reg [1:0] code [0:3];
  gals12t__rendezvous_1 dut (.A(a), .B(b), .CLR(clr), .Z(z));
  function value(input [1:0] level);
    value = level == 0 ? 1'b0 : level == 1 ? 1'b1 : 1'bx;
  endfunction
  initial begin
    for (index = 0; index < 81; index = index + 1) begin
      code[0] = index / 27 % 3; code[1] = index / 9 % 3; code[2] = index / 3 % 3; code[3] = index % 3;
      a = code[0] == 0 ? 1'b1 : 1'b0; b = value(code[1]); clr = value(code[2]); #1;
      dut.state = value(code[3]); #1;
      a = value(code[0]); #1;
      $display("LEVELS %b%b%b%b %b", a, b, clr, value(code[3]), z);
    end
  end
endmodule
"""


def resolved(a, b, clear, state):
    """Z' over every 0/1 choice for the unknowns: known only when all agree."""
    choices = [(0, 1) if level == "x" else (int(level),) for level in (a, b, clear, state)]
    values = {int(not c and (a and b or a and z or b and z)) for a, b, c, z in itertools.product(*choices)}
    return str(values.pop()) if len(values) == 1 else "x"


def test_rendezvous_model_against_every_resolution_of_unknowns(tmp_path):
    tools()
    bench = tmp_path / "levels.v"
    bench.write_text(LEVELS_BENCH)
    model = ROOT / "cells/gals12t__rendezvous_1/gals12t__rendezvous_1.v"
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "levels.vvp"), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "levels.vvp")], check=True, capture_output=True, text=True).stdout
    rows = re.findall(r"^LEVELS ([01x]{4}) ([01xz])$", output, re.M)
    assert len(rows) == 81 and len({inputs for inputs, _ in rows}) == 81
    for inputs, level in rows:
        assert level == resolved(*inputs), f"A B CLR Z = {inputs} gives {level}"
    table = dict(rows)
    assert table["1100"] == "1" and table["0011"] == "0" and table["1001"] == "1" and table["1000"] == "0"
    assert table["x101"] == "1" and table["x100"] == "x" and table["11x0"] == "x" and table["00x1"] == "0"
