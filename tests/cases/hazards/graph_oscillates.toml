# ============================================================================
# graph_oscillates.toml: output that never settles after an input change
# ============================================================================

[element]
name        = "graph_oscillates"
inputs      = ["A"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A & !Z"]

# Codes are A Z.  With A high, Z is excited in both of its values.
[graph]
initial = "00"

[graph.states]
"00" = ["10"]
"10" = ["11"]
"11" = ["10"]
