# ==========================================================================
# garbled.toml   corner list that is not valid TOML
# ==========================================================================

[[corner]]
name    = "tt
process = "tt"
temp    = 27
