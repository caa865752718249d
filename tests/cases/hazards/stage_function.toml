# ============================================================================
# stage_function.toml: stages that compute another function than the table
# ============================================================================

[element]
name        = "stage_function"
inputs      = ["A", "B"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A | B"]

[gates]
stages = [
    "n = !(A & B)",
    "F = !n",
]
