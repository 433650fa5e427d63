# ==========================================================================
# no_predicted.sizes.toml   sizes file written by hand, no predictions
# ==========================================================================

[csa]
current_ua = 2.5
cf_um      = 2.0
cl_um      = 5.0
