# ============================================================================
# stage_undriven.toml: output with no stage driving it
# ============================================================================

[element]
name        = "stage_undriven"
inputs      = ["A", "B"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A & B"]

[gates]
stages = ["G = !(A & B)"]
