# ============================================================================
# schematic_fights.toml: Merge stages against a stage that fights
# ============================================================================

[element]
name        = "schematic_fights"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A ^ B"]

[gates]
stages = [
    "nor_out = !(A | B)",
    "Z       = !(nor_out | A & B)",
]

[[gates.schematic]]
path = "tests/cases/hazards/merge_fights.spice"
