# ============================================================================
# inconsistent_successor.toml: successor that changes two signals
# ============================================================================

[element]
name        = "inconsistent_successor"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A ^ B"]

[graph]
initial = "000"

[graph.states]
"000" = ["100", "010"]
"100" = ["111"]
"010" = ["011"]
"101" = ["001", "111"]
"011" = ["111", "001"]
"001" = ["000"]
"111" = ["110"]
"110" = ["010", "100"]
