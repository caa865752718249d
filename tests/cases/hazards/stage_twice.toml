# ============================================================================
# stage_twice.toml: net driven by two stages
# ============================================================================

[element]
name        = "stage_twice"
inputs      = ["A", "B"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A | B"]

[gates]
stages = [
    "n = !(A | B)",
    "n = !(B | A)",
    "F = !n",
]
