# ============================================================================
# gate_consensus_missing.toml: AOI without its consensus product
# ============================================================================

[element]
name        = "gate_consensus_missing"
inputs      = ["A", "B", "C"]
outputs     = ["F"]
environment = "single-input change"

# The equation holds the consensus A & B, the stage does not, so a change
# of C with A = B = 1 passes between two products of the AOI.
[equations]
report = ["F = A & !C | B & C | A & B"]

[gates]
stages = [
    "cb = !C",
    "fn = !(A & cb | B & C)",
    "F  = !fn",
]
