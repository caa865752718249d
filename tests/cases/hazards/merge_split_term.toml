# ============================================================================
# merge_split_term.toml: Merge cover split on the fed-back output
# ============================================================================

[element]
name        = "merge_split_term"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

# A & !B is split on Z, so the Z transition after A rises passes between
# two products.
[equations]
report = ["Z' = A ^ B"]
cover  = ["Z' = A & !B & !Z | A & !B & Z | !A & B"]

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
