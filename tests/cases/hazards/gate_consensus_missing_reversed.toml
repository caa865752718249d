# ============================================================================
# gate_consensus_missing_reversed.toml: the same AOI, inputs reversed
# ============================================================================

[element]
name        = "gate_consensus_missing_reversed"
inputs      = ["C", "B", "A"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = B & C | A & !C | A & B"]

[gates]
stages = [
    "F  = !fn",
    "fn = !(C & B | cb & A)",
    "cb = !C",
]
