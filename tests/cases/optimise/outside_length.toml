# ==========================================================================
# outside_length.toml   input length below the swept tables
# ==========================================================================

[margins]
binding = 0.15

[design]
linear_fc = 10.0

[conditions]
electrode_ff        = 10.0
wiring_in_ff        = 3.0
wiring_out_ff       = 2.0
cf_wiring_ff        = 0.2
comparator_in_ff    = 6.4
comparator_ua       = 1.0
x_v                 = 0.25
vfb_over_baseline_v = 0.3
vrst_v              = 2.0
release_ns          = 1000.0
gate_in_ff          = 0.36
slope_n             = 1.3
load_slope_n        = 1.3

[cap]
typ = 1.0
wcs = 1.1
bcs = 0.9

[variables]
current_ua    = [0.3, 3.3]
cf_um         = [1.14, 4.0]
input_gm_id   = [8.0, 26.0]
input_l       = [0.2, 0.3]
cascode_gm_id = [8.0, 24.0]
cascode_l     = [0.45, 3.0]
load_gm_id    = [2.5, 16.0]
load_l        = [0.4, 10.0]

[starts.middle]
current_ua    = 1.5
cf_um         = 1.8
input_gm_id   = 18.0
input_l       = 0.25
cascode_gm_id = 15.0
cascode_l     = 0.8
load_gm_id    = 8.0
load_l        = 3.0

[fixed.prio]
l = 0.45

[fixed.bias]
pullup_ua = 20.0

[bus]
aim_ns     = 10.0
width_um   = [0.3, 2.0]
length_um  = 0.45
wiring_ff  = 480.0
end_ff     = 10.0
drains     = 64
lines      = 7
return_ohm = 30.0

[bus.line_ohm]
typ = 939.0
wcs = 1099.0
bcs = 779.0

[bus.logic_ns]
tt      = 0.619
ss_hot  = 0.881
ff_cold = 0.431
