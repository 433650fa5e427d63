# ==========================================================================
# predicted.sizes.toml   predictions of an optimiser run
# ==========================================================================

# The [predicted] tables as written by kospixelsizer size, without the sizes.

[predicted.tt]
gain_mv_fc  = 169.6
rise_ns     = 38.13
enc_e       = 75.53
pixel_ua    = 2.27
pedestal_fc = 0.00918
baseline_mv = 581.2
tau_ns      = 17.33
a0          = 650.8

[predicted.ss_hot]
gain_mv_fc  = 154.2
rise_ns     = 42.99
enc_e       = 86.13
pixel_ua    = 2.27
pedestal_fc = 0.009201
baseline_mv = 598.8
tau_ns      = 19.54
a0          = 514.6

[predicted.ff_cold]
gain_mv_fc  = 187.9
rise_ns     = 32.66
enc_e       = 63.57
pixel_ua    = 2.27
pedestal_fc = 0.008873
baseline_mv = 561.9
tau_ns      = 14.85
a0          = 828.2
