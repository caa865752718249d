# ============================================================================
# graph_disabled.toml: excited output withdrawn by the other output
# ============================================================================

[element]
name        = "graph_disabled"
inputs      = ["A"]
outputs     = ["X", "Y"]
environment = "single-input change"

[equations]
report = ["X' = A & !Y", "Y' = A & !X"]

# Codes are A X Y.  After A rises both outputs are excited, and whichever
# moves first withdraws the other.
[graph]
initial = "000"

[graph.states]
"000" = ["100"]
"100" = ["110", "101"]
"110" = ["010"]
"101" = ["001"]
"010" = ["000"]
"001" = ["000"]
