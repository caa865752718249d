# ============================================================================
# schematic_passgate.toml: Merge stages against a pass-gate XOR
# ============================================================================

[element]
name        = "schematic_passgate"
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
path = "tests/cases/hazards/merge_passgate.spice"
