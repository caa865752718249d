# ============================================================================
# consensus_missing_reversed.toml: consensus case in reverse order
# ============================================================================

[element]
name        = "consensus_missing_reversed"
inputs      = ["C", "B", "A"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = C & B | !C & A"]
cover  = ["F = C & B | !C & A"]
