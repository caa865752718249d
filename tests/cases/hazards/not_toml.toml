# ============================================================================
# not_toml.toml: specification that is not valid TOML
# ============================================================================

[element
name = "not_toml"
