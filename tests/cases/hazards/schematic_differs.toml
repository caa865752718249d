# ============================================================================
# schematic_differs.toml: Merge stages against a miswired schematic
# ============================================================================

[element]
name        = "schematic_differs"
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
path = "tests/cases/hazards/merge_miswired.spice"
