# ==========================================================================
# garbled.sizes.toml   sizes file with an unquoted string value
# ==========================================================================

[csa]
current_ua = 1.2
cf_um      = one and a half
