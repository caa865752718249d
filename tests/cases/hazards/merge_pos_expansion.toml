# ============================================================================
# merge_pos_expansion.toml: Merge cover with complementary products
# ============================================================================

[element]
name        = "merge_pos_expansion"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

# (A | B) & (!A | !B) multiplied out, keeping A & !A and B & !B
[equations]
report = ["Z' = A ^ B"]
cover  = ["Z' = A & !A | A & !B | !A & B | B & !B"]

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
