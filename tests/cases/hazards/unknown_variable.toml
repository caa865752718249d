# ============================================================================
# unknown_variable.toml: report equation naming an unknown variable
# ============================================================================

[element]
name        = "unknown_variable"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A ^ C"]

[graph]
initial = "000"

[graph.states]
"000" = ["100", "010"]
"100" = ["101"]
"010" = ["011"]
"101" = ["001", "111"]
"011" = ["111", "001"]
"001" = ["000"]
"111" = ["110"]
"110" = ["010", "100"]
