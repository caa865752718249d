# ============================================================================
# consensus_missing.toml: cover without its consensus term
# ============================================================================

[element]
name        = "consensus_missing"
inputs      = ["A", "B", "C"]
outputs     = ["F"]
environment = "single-input change"

# A change of C with A = B = 1 passes between the two products.
[equations]
report = ["F = A & !C | B & C"]
cover  = ["F = A & !C | B & C"]
