# ============================================================================
# garbled_equation.toml: report equation with a syntax error
# ============================================================================

[element]
name        = "garbled_equation"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = (A ^ B"]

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
