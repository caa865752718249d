# ============================================================================
# stage_loop.toml: feedback loop that no graph signal cuts
# ============================================================================

[element]
name        = "stage_loop"
inputs      = ["A"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A"]

[gates]
stages = [
    "p = !(A | q)",
    "q = !p",
    "F = !(p & A)",
]
