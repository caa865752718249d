# ============================================================================
# consensus_full.toml: cover with its consensus term
# ============================================================================

[element]
name        = "consensus_full"
inputs      = ["A", "B", "C"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A & !C | B & C"]
cover  = ["F = A & !C | B & C | A & B"]
