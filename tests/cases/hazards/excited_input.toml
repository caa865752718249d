# ============================================================================
# excited_input.toml: input change while the output is excited
# ============================================================================

[element]
name        = "excited_input"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A ^ B"]

[graph]
initial = "000"

[graph.states]
"000" = ["100", "010"]
"100" = ["101", "110"]
"010" = ["011"]
"101" = ["001", "111"]
"011" = ["111", "001"]
"001" = ["000"]
"111" = ["110"]
"110" = ["010", "100"]
