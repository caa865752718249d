# ============================================================================
# graph_free_output.toml: an output listed as a free input
# ============================================================================

[element]
name        = "graph_free_output"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A ^ B"]

[graph]
initial = "000"
free    = ["Z"]

[graph.states]
"000" = ["100", "010"]
"100" = ["101"]
"010" = ["011"]
"101" = ["001", "111"]
"011" = ["111", "001"]
"001" = ["000"]
"111" = ["110"]
"110" = ["010", "100"]
