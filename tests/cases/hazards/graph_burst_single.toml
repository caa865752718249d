# ============================================================================
# graph_burst_single.toml: two inputs moving in a single-input environment
# ============================================================================

[element]
name        = "graph_burst_single"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A & B | A & Z | B & Z"]

[graph]
initial = "000"

[graph.states]
"000" = ["110"]
"110" = ["111"]
"111" = ["001"]
"001" = ["000"]
