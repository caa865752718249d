# ============================================================================
# test_rules.py: tests of the rule table
# ============================================================================

from gals12t import rules
from gals12t.rules import Rule


def test_table_is_never_below_the_kit():
    assert rules.check_table() == []


def test_value_just_below_the_kit_is_reported():
    below = Rule("poly.spacing", "spacing", ("poly", "poly"), 0.21, 0.205, "bridging")
    equal = Rule("poly.spacing", "spacing", ("poly", "poly"), 0.21, 0.21, "bridging")
    assert rules.check_table([below]) == ["poly.spacing: project 0.205 under kit 0.21"]
    assert rules.check_table([equal]) == []


def test_second_enclosure_just_below_the_kit_is_reported():
    below = Rule("met1.enclosure", "enclosure", ("mcon", "met1"), 0.03, 0.04, "misalignment",
                 other=0.055, kit_other=0.06)
    assert rules.check_table([below]) == ["met1.enclosure: project 0.055 under kit 0.06"]


def test_every_rule_has_a_reason_and_known_layers():
    known = set(rules.LAYERS) | {"gate", "ndiff", "pdiff"}
    for rule in rules.TABLE:
        assert len(rule.reason.split()) >= 1
        assert set(rule.layers) <= known, rule.name
