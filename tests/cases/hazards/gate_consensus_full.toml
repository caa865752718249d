# ============================================================================
# gate_consensus_full.toml: AOI with its consensus product
# ============================================================================

[element]
name        = "gate_consensus_full"
inputs      = ["A", "B", "C"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A & !C | B & C | A & B"]

[gates]
stages = [
    "cb = !C",
    "fn = !(A & cb | B & C | A & B)",
    "F  = !fn",
]
