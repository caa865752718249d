# ============================================================================
# test_hazards.py: tests of the hazard study
# ============================================================================

import pathlib

import pytest

from gals12t import hazards
from gals12t.hazards import prove
from gals12t.hazards.__main__ import main

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hazards"
MERGE = ROOT / "cells" / "gals12t__merge_1" / "gals12t__merge_1.hazard.toml"


def found(result, target, kind):
    element = result.element
    return {(tuple(sorted(element.named(start).items())), tuple(sorted(element.named(end).items())))
            for start, end in result.hazards[target, kind]}


def terms(cover):
    return {frozenset(product) for product in cover}


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def test_merge_passes(capsys):
    result = hazards.study(hazards.load(MERGE))
    assert terms(result.derived["Z"]) == {frozenset({("A", True), ("B", False)}),
                                          frozenset({("A", False), ("B", True)})}
    assert result.report["Z"] is None and result.graph["Z"] is None
    assert all(not result.hazards["Z", kind] for kind in hazards.KINDS)
    assert sorted(result.element.stable) == ["000", "011", "101", "110"]
    assert result.counts == {("Z", "static-1"): 2, ("Z", "static-0"): 2, ("Z", "dynamic"): 8}
    assert result.passed

    assert main([str(MERGE)]) == 0
    output = capsys.readouterr().out
    assert "Z' = !A & B | A & !B" in output and "result: pass" in output


def test_merge_against_wrong_report():
    result = hazards.study(hazards.load(CASES / "merge_wrong_report.toml"))
    assert result.report["Z"] == "110"
    assert not result.passed
    assert main([str(CASES / "merge_wrong_report.toml")]) == 1


def test_merge_complementary_products():
    result = hazards.study(hazards.load(CASES / "merge_pos_expansion.toml"))
    assert result.graph["Z"] is None
    assert len(result.hazards["Z", "dynamic"]) == 8
    assert ("000", "100") in result.hazards["Z", "dynamic"]
    assert not result.hazards["Z", "static-1"] and not result.hazards["Z", "static-0"]


def test_merge_split_product():
    result = hazards.study(hazards.load(CASES / "merge_split_term.toml"))
    assert result.graph["Z"] is None
    assert result.hazards["Z", "static-1"] == [("100", "101")]
    assert main([str(CASES / "merge_split_term.toml")]) == 1


def test_cover_flag(capsys):
    assert main([str(MERGE), "--cover", "Z' = A & !B & !Z | A & !B & Z | !A & B"]) == 1
    assert "A=1 B=0 Z=0 -> Z=1" in capsys.readouterr().out
    assert main([str(MERGE), "--cover", "Z' = !A & B | A & !B"]) == 0


# ----------------------------------------------------------------------------
# Consensus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["consensus_missing.toml", "consensus_missing_reversed.toml"])
def test_missing_consensus_is_static_1(name):
    result = hazards.study(hazards.load(CASES / name))
    low = (("A", 1), ("B", 1), ("C", 0))
    high = (("A", 1), ("B", 1), ("C", 1))
    assert found(result, "F", "static-1") == {(low, high), (high, low)}
    assert not result.hazards["F", "static-0"] and not result.hazards["F", "dynamic"]
    assert terms(result.derived["F"]) == {frozenset({("A", True), ("C", False)}),
                                          frozenset({("B", True), ("C", True)}),
                                          frozenset({("A", True), ("B", True)})}
    assert main([str(CASES / name)]) == 1


def test_consensus_term_passes():
    result = hazards.study(hazards.load(CASES / "consensus_full.toml"))
    assert result.passed


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, problem", [
    ("garbled_equation.toml",       "expected ), found 'end' at column 12"),
    ("unknown_variable.toml",       "unknown variable 'C'"),
    ("inconsistent_successor.toml", "successor 111 of state 100 changes 2 signals"),
    ("excited_input.toml",          "input B changes in state 100 while Z is excited"),
    ("cover_not_sop.toml",          "is not a sum of products"),
    ("not_toml.toml",               "not valid TOML"),
    ("missing.toml",                "file not found"),
])
def test_errors(name, problem, capsys):
    path = CASES / name
    with pytest.raises(hazards.SpecError, match=problem.replace("(", r"\(").replace(")", r"\)")):
        hazards.load(path)
    assert main([str(path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and str(path) in error and problem in error


def test_rlimit_hit_fails(capsys):
    element = hazards.load(MERGE)
    with pytest.raises(hazards.Undecided, match="resource limit"):
        hazards.study(element, rlimit=1)
    with pytest.raises(hazards.Undecided):
        prove.hazards(element, hazards.derive(element, "Z"), "dynamic", 1, "the dynamic check")
    assert main([str(MERGE), "--rlimit", "1"]) == 2
    assert "could not decide" in capsys.readouterr().err
