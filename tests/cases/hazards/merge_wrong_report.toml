# ============================================================================
# merge_wrong_report.toml: Merge graph against a wrong report equation
# ============================================================================

[element]
name        = "merge_wrong_report"
inputs      = ["A", "B"]
outputs     = ["Z"]
environment = "single-input change"

[equations]
report = ["Z' = A | B"]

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
