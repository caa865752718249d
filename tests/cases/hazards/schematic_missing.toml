# ============================================================================
# schematic_missing.toml: stage list tied to a schematic that is not there
# ============================================================================

[element]
name        = "schematic_missing"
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
path = "tests/cases/hazards/absent_merge.spice"
