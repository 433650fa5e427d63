# ==========================================================================
# garbled.toml   targets file cut off inside a table header
# ==========================================================================

[margins]
binding = 0.15

[conditions
electrode_ff = 10.0
