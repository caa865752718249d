# ============================================================================
# cover_not_sop.toml: cover that is not a sum of products
# ============================================================================

[element]
name        = "cover_not_sop"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A ^ B"]
cover  = ["Z' = A ^ B"]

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
