# ============================================================================
# stage_not_cmos.toml: stage that is not one inverting CMOS stage
# ============================================================================

[element]
name        = "stage_not_cmos"
inputs      = ["A", "B"]
outputs     = ["F"]
environment = "single-input change"

[equations]
report = ["F = A & B"]

[gates]
stages = ["F = A & B"]
